serializer_divider -- reset phase and edge delays of tx_clock_divider
* =============================================================================
* serializer_divider.sp -- reset phase and edge delays of tx_clock_divider
* =============================================================================

* Models, corner parameters (vdd) and the cells are supplied by signoff sim.

Vdiv   vdiv   0 {vdd}
Vbench vbench 0 {vdd}

* -----------------------------------------------------------------------------
* 1 GHz clock and reset
* -----------------------------------------------------------------------------
Vck   ckr  0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
Vckb  ckbr 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
Xckbuf  ckr  0 0 vbench vbench ck  sky130_fd_sc_hd__buf_4
Xckbbuf ckbr 0 0 vbench vbench ckb sky130_fd_sc_hd__buf_4
Xckx1   ck  0 0 vbench vbench ckb sky130_fd_sc_hd__inv_2
Xckx2   ckb 0 0 vbench vbench ck  sky130_fd_sc_hd__inv_2

* released, asserted again while running, released again
Vrst rstr 0 pwl(0 {vdd} 8n {vdd} 8.04n 0 20.3n 0 20.34n {vdd} 26.7n {vdd} 26.74n 0)
Xrstbuf rstr 0 0 vbench vbench rst sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* divider and the clock loads of one serializer
* -----------------------------------------------------------------------------
Xdiv ck ckb rst ck500 ck500b ck250 ck250b vdiv 0 tx_clock_divider

Xl84a 0 0 ck250 ck250b o1 vdiv 0 tx_latch_mux
Xl84b 0 0 ck250 ck250b o2 vdiv 0 tx_latch_mux
Xl84c 0 0 ck250 ck250b o3 vdiv 0 tx_latch_mux
Xl84d 0 0 ck250 ck250b o4 vdiv 0 tx_latch_mux
Xl42a 0 0 ck500 ck500b o5 vdiv 0 tx_latch_mux
Xl42b 0 0 ck500 ck500b o6 vdiv 0 tx_latch_mux

* launch flops of the word on ck250
Xf0 ck250 0 0 0 vbench vbench f0 sky130_fd_sc_hd__dfxtp_1
Xf1 ck250 0 0 0 vbench vbench f1 sky130_fd_sc_hd__dfxtp_1
Xf2 ck250 0 0 0 vbench vbench f2 sky130_fd_sc_hd__dfxtp_1
Xf3 ck250 0 0 0 vbench vbench f3 sky130_fd_sc_hd__dfxtp_1
Xf4 ck250 0 0 0 vbench vbench f4 sky130_fd_sc_hd__dfxtp_1
Xf5 ck250 0 0 0 vbench vbench f5 sky130_fd_sc_hd__dfxtp_1
Xf6 ck250 0 0 0 vbench vbench f6 sky130_fd_sc_hd__dfxtp_1
Xf7 ck250 0 0 0 vbench vbench f7 sky130_fd_sc_hd__dfxtp_1

* -----------------------------------------------------------------------------
* run and figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 36n 0 2p
let half = 0.5 * v(vdiv)[0]

* ck rising edges from the one that first sees rst low to the first ck250 edge
meas tran rst_fall1 when v(rst)=$&half fall=1
meas tran rst_fall2 when v(rst)=$&half fall=2
meas tran rst_rise2 when v(rst)=$&half rise=1 td=12n
meas tran ck_first1 when v(ck)=$&half rise=1 td=$&rst_fall1
meas tran ck_first2 when v(ck)=$&half rise=1 td=$&rst_fall2
meas tran c250_first1 when v(ck250)=$&half rise=1 td=$&rst_fall1
meas tran c250_first2 when v(ck250)=$&half rise=1 td=$&rst_fall2
meas tran c500_first1 when v(ck500)=$&half rise=1 td=$&rst_fall1
let ck250_edge_after_reset = floor((c250_first1 - ck_first1) / 1e-9 + 0.5) + 1
let ck250_edge_after_second_reset = floor((c250_first2 - ck_first2) / 1e-9 + 0.5) + 1
let ck500_edge_after_reset = floor((c500_first1 - ck_first1) / 1e-9 + 0.5) + 1

* outputs held while reset is asserted, from three cycles after it rises
let held_from = rst_rise2 + 3e-9
meas tran held_ck250_max max v(ck250) from=$&held_from to=26.5n
meas tran held_ck500_max max v(ck500) from=$&held_from to=26.5n
meas tran held_ck250b_min min v(ck250b) from=$&held_from to=26.5n

* edge delays from the ck rising edge, steady running
meas tran ck_ref when v(ck)=$&half rise=1 td=14n
meas tran t500r when v(ck500)=$&half rise=1 td=$&ck_ref
meas tran t500bf when v(ck500b)=$&half fall=1 td=$&ck_ref
meas tran t250r when v(ck250)=$&half rise=1 td=$&ck_ref
meas tran t250bf when v(ck250b)=$&half fall=1 td=$&ck_ref
let ck500_rise_delay_ps = (t500r - ck_ref) * 1e12
let ck500b_fall_delay_ps = (t500bf - ck_ref) * 1e12
let ck250_rise_delay_ps = (t250r - ck_ref) * 1e12
let ck250b_fall_delay_ps = (t250bf - ck_ref) * 1e12

let ck500_complement_skew_ps = ck500b_fall_delay_ps - ck500_rise_delay_ps
let ck250_complement_skew_ps = ck250b_fall_delay_ps - ck250_rise_delay_ps

* mean current over one ck250 period
meas tran idiv avg i(Vdiv) from=16n to=20n
let divider_current_ua = -idiv/1u

print ck250_edge_after_reset ck250_edge_after_second_reset ck500_edge_after_reset
print held_ck250_max held_ck500_max held_ck250b_min
print ck500_rise_delay_ps ck500b_fall_delay_ps ck250_rise_delay_ps ck250b_fall_delay_ps
print ck500_complement_skew_ps ck250_complement_skew_ps divider_current_ua
.endc

.end
