serializer_dcd -- 1010 pattern through one tx_serializer
* =============================================================================
* serializer_dcd.sp -- 1010 pattern, duty cycle and q/qb skew
* =============================================================================

* Models, corner parameters (vdd) and the cells are supplied by signoff sim.

.include $ROOT/blocks/tx_serializer.spice

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
* The serializer and its divider have their own source, so their mean current
* is read alone
Vser   vser   0 {vdd}
Vbench vbench 0 {vdd}

* -----------------------------------------------------------------------------
* 1 GHz clock
* -----------------------------------------------------------------------------
* Weak cross-coupled inverters align the two kit buffer outputs, which
* otherwise differ by their rise and fall delays
Vck   ckr  0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
Vckb  ckbr 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
Xckbuf  ckr  0 0 vbench vbench cksrc  sky130_fd_sc_hd__buf_4
Xckbbuf ckbr 0 0 vbench vbench ckbsrc sky130_fd_sc_hd__buf_4
Xckx1   cksrc  0 0 vbench vbench ckbsrc sky130_fd_sc_hd__inv_2
Xckx2   ckbsrc 0 0 vbench vbench cksrc  sky130_fd_sc_hd__inv_2

* current probes for the clock input capacitance
Vick  cksrc  ck  0
Vickb ckbsrc ckb 0

* -----------------------------------------------------------------------------
* reset and constant word
* -----------------------------------------------------------------------------
Vrst rstr 0 pwl(0 {vdd} 8n {vdd} 8.04n 0)
Xrstbuf rstr 0 0 vbench vbench rst sky130_fd_sc_hd__buf_1

* word 1010 1010 (d0 first), launched by flops on ck250
Xf0 ck250 vbench 0 0 vbench vbench d0 sky130_fd_sc_hd__dfxtp_1
Xf1 ck250 0      0 0 vbench vbench d1 sky130_fd_sc_hd__dfxtp_1
Xf2 ck250 vbench 0 0 vbench vbench d2 sky130_fd_sc_hd__dfxtp_1
Xf3 ck250 0      0 0 vbench vbench d3 sky130_fd_sc_hd__dfxtp_1
Xf4 ck250 vbench 0 0 vbench vbench d4 sky130_fd_sc_hd__dfxtp_1
Xf5 ck250 0      0 0 vbench vbench d5 sky130_fd_sc_hd__dfxtp_1
Xf6 ck250 vbench 0 0 vbench vbench d6 sky130_fd_sc_hd__dfxtp_1
Xf7 ck250 0      0 0 vbench vbench d7 sky130_fd_sc_hd__dfxtp_1

* -----------------------------------------------------------------------------
* divider, serializer and load
* -----------------------------------------------------------------------------
Xdiv ck ckb rst ck500 ck500b ck250 ck250b vser 0 tx_clock_divider
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck500 ck500b ck250 ck250b q qb vser 0 tx_serializer

* inputs of two tx_driver blocks on each output, estimate
Cdrv_q  q  0 20f
Cdrv_qb qb 0 20f

* -----------------------------------------------------------------------------
* run and figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5p 20.6n 0 1p

meas tran vsup avg v(vser) from=16n to=20n
let half = vsup/2
let lo20 = 0.2*vsup
let hi80 = 0.8*vsup

* input clock duty for reference
meas tran ck_rise when v(ck)=$&half rise=1 td=17n
meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
let ck_high_ps = (ck_fall-ck_rise)*1e12

* one period of q, its edges and the matching qb edges
meas tran q_rise1  when v(q)=$&half  rise=1 td=17n
meas tran q_fall1  when v(q)=$&half  fall=1 td=$&q_rise1
meas tran q_rise2  when v(q)=$&half  rise=1 td=$&q_fall1
meas tran qb_fall1 when v(qb)=$&half fall=1 td=17n
meas tran qb_rise1 when v(qb)=$&half rise=1 td=$&qb_fall1
let q_high_ps = (q_fall1-q_rise1)*1e12
let q_low_ps = (q_rise2-q_fall1)*1e12
let dcd_ps = q_high_ps-q_low_ps
let skew_rise_ps = (q_rise1-qb_fall1)*1e12
let skew_fall_ps = (q_fall1-qb_rise1)*1e12

meas tran q_tr trig v(q) val=$&lo20 rise=1 td=17n targ v(q) val=$&hi80 rise=1 td=17n
meas tran q_tf trig v(q) val=$&hi80 fall=1 td=17n targ v(q) val=$&lo20 fall=1 td=17n
let edge_rise_ps = q_tr*1e12
let edge_fall_ps = q_tf*1e12

* mean current, 1010 at 2 Gb/s
meas tran iser avg i(Vser) from=16n to=20n
let energy_1010_pj_bit = -iser*vsup/2e9*1e12

print ck_high_ps q_high_ps q_low_ps dcd_ps skew_rise_ps skew_fall_ps edge_rise_ps edge_fall_ps energy_1010_pj_bit

* An edge of q or qb within a few ps of 17 ns would pair edges of different
* bits, so the figures must lie near their expected values.
let unpaired = (abs(skew_rise_ps) gt 50) + (abs(skew_fall_ps) gt 50) + (edge_rise_ps le 0) + (edge_fall_ps le 0)
let unpaired = unpaired + (abs(dcd_ps) gt 100)
if unpaired gt 0
  echo "Error: q and qb edges of different bits were paired"
  quit 1
end
.endc

.end
