lenmodo forwarded clock path against its transmit replica
* =============================================================================
* rxclock_path.sp -- receiver clock path against tx_clock_delay
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

.include $ROOT/channel/channel_clock_30mm.spice

* -----------------------------------------------------------------------------
* supplies, one per measured block
* -----------------------------------------------------------------------------
Vbench  vdd    0  {vdd}
Vrcv    vdd_r  0  {vdd}
Vcdl    vdd_l  0  {vdd}
Vmux    vdd_m  0  {vdd}
Vdly    vdd_t  0  {vdd}
Vdrv    vdrv   0  {vdrv}
Vss     vss    0  0
Xvgl    vgl    vdrv  vdd  vss  tx_gate_bias

* -----------------------------------------------------------------------------
* bench clocks, 1 GHz with 40 ps edges through kit inverters
* -----------------------------------------------------------------------------
* CKQ leads CKI by a quarter period; the receiver's quadrature clock is a plain
* full-swing copy, since only its load on the multiplexers matters here.
Vcki   si   0  pulse({vdd} 0 0.5n 40p 40p 460p 1n)
Vckib  sib  0  pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Vckq   sq   0  pulse({vdd} 0 0.25n 40p 40p 460p 1n)
Vckqb  sqb  0  pulse(0 {vdd} 0.25n 40p 40p 460p 1n)
Vckr   sr   0  pulse({vdd} 0 0.75n 40p 40p 460p 1n)
XI1n  cki   si   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1p  cki   si   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI2n  ckib  sib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2p  ckib  sib  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI3n  ckq   sq   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3p  ckq   sq   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI4n  ckqb  sqb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4p  ckqb  sqb  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI5n  ckqr  sr   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI5p  ckqr  sr   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* forwarded clock: driver, 30 mm trace, receiver
* -----------------------------------------------------------------------------
Xclk    cki ckib padt vdrv vgl vdd vss  tx_clock_driver
Xpadt   padt vdd vss     pad_esd
Xtermt  padt vss         clock_termination
Xtrace  padt padr vss vss  channel_clock_30mm
Xpadr   padr vdd vss     pad_esd
Xtermr  padr vss         clock_termination

Xrcv    padr ckrx vdd_r vss  rx_clock_receiver
Xcdl    ckrx vss vss vss vss vss vss ckdl vdd_l vss  rx_clock_delay

* two wire multiplexers in operation and the dividers' select
Xmux0   ckdl ckqr vss ck0 ckb0 vdd_m vss  rx_clock_mux
Xmux1   ckdl ckqr vss ck1 ckb1 vdd_m vss  rx_clock_mux
Xmuxd   ckdl ckdl vss ckd ckdb vdd_m vss  rx_clock_mux

* next stages: one slicer on each clock, the two word-clock dividers
Vinp    inp  0  0.21
Vinm    inm  0  0.2
Xdac    vss vss vss vss vss vss vss trimp trimn vdd vss  rx_trim_dac
Xs0e    inp inm ck0  trimp trimn s0e s0eb vdd vss  rx_slicer
Xs0o    inp inm ckb0 trimp trimn s0o s0ob vdd vss  rx_slicer
Xs1e    inp inm ck1  trimp trimn s1e s1eb vdd vss  rx_slicer
Xs1o    inp inm ckb1 trimp trimn s1o s1ob vdd vss  rx_slicer
Xdive   ckdb ckd vss d5e d2e vdd vss  rx_clock_divider
Xdivo   ckd ckdb vss d5o d2o vdd vss  rx_clock_divider

* -----------------------------------------------------------------------------
* transmit replica on CKQ, loaded by two final multiplexers and the divider
* -----------------------------------------------------------------------------
Xdly    ckq ckqb q qb vdd_t vss  tx_clock_delay
Xfm0    vdd vss q qb f0 f0b vdd vss  tx_final_mux
Xfm1    vdd vss q qb f1 f1b vdd vss  tx_final_mux
Xtdiv   q qb vss t5 t5b t2 t2b vdd vss  tx_clock_divider

.control
set num_threads=1
tran 2p 54n

* levels: pad average over whole periods, CMOS mid-rail
meas tran padavg avg v(padr) from=40n to=50n
meas tran padpp pp v(padr) from=40n to=50n
let half = vdd_r[0] / 2
let t0 = 40n

* ten periods from t0
* The path takes more than a period, so each edge is followed through the
* receiver output, the delay's parity node (flip) and its output in turn.
* The receiver and the parity node invert.
let n = 1
let acc_rxr = 0
let acc_rxf = 0
let acc_txr = 0
let acc_txf = 0
let acc_hi = 0
let acc_hq = 0
let acc_skr = 0
let acc_skf = 0
let acc_sqr = 0
let acc_sqf = 0
while n <= 10
  meas tran pr when v(padr)=$&padavg rise=$&n td=$&t0
  meas tran pf when v(padr)=$&padavg fall=$&n td=$&t0
  meas tran xr1 when v(ckrx)=$&half fall=1 td=$&pr
  meas tran xr2 when v(xcdl.flip)=$&half rise=1 td=$&xr1
  meas tran xr3 when v(ckdl)=$&half fall=1 td=$&xr2
  meas tran cf when v(ck0)=$&half fall=1 td=$&xr3
  meas tran xf1 when v(ckrx)=$&half rise=1 td=$&pf
  meas tran xf2 when v(xcdl.flip)=$&half fall=1 td=$&xf1
  meas tran xf3 when v(ckdl)=$&half rise=1 td=$&xf2
  meas tran cr when v(ck0)=$&half rise=1 td=$&xf3
  meas tran cr2 when v(ck0)=$&half rise=1 td=$&cf
  meas tran cf2 when v(ck0)=$&half fall=1 td=$&cr
  let early = cf - 100p
  meas tran br when v(ckb0)=$&half rise=1 td=$&early
  let early = cr - 100p
  meas tran bf when v(ckb0)=$&half fall=1 td=$&early
  meas tran ir when v(ckq)=$&half rise=$&n td=$&t0
  meas tran if when v(ckq)=$&half fall=$&n td=$&t0
  meas tran qr when v(q)=$&half rise=1 td=$&ir
  meas tran qf when v(q)=$&half fall=1 td=$&if
  let early = qr - 100p
  meas tran qbf when v(qb)=$&half fall=1 td=$&early
  let early = qf - 100p
  meas tran qbr when v(qb)=$&half rise=1 td=$&early
  meas tran qf2 when v(q)=$&half fall=1 td=$&qr
  let acc_rxr = acc_rxr + (cf - pr)
  let acc_rxf = acc_rxf + (cr - pf)
  let acc_txr = acc_txr + (qr - ir)
  let acc_txf = acc_txf + (qf - if)
  let acc_hi = acc_hi + (cf2 - cr)
  let acc_hq = acc_hq + (qf2 - qr)
  let acc_skr = acc_skr + (bf - cr)
  let acc_skf = acc_skf + (br - cf)
  let acc_sqr = acc_sqr + (qbf - qr)
  let acc_sqf = acc_sqf + (qbr - qf)
  let n = n + 1
end

let rx_rise_ps = acc_rxr / 10 * 1e12
let rx_fall_ps = acc_rxf / 10 * 1e12
let tx_rise_ps = acc_txr / 10 * 1e12
let tx_fall_ps = acc_txf / 10 * 1e12
let rx_delay_ps = (rx_rise_ps + rx_fall_ps) / 2
let tx_delay_ps = (tx_rise_ps + tx_fall_ps) / 2
let difference_ps = rx_delay_ps - tx_delay_ps
let ck_duty_error_ps = acc_hi / 10 * 1e12 - 500
let q_duty_error_ps = acc_hq / 10 * 1e12 - 500
let ck_skew_rise_ps = acc_skr / 10 * 1e12
let ck_skew_fall_ps = acc_skf / 10 * 1e12
let q_skew_rise_ps = acc_sqr / 10 * 1e12
let q_skew_fall_ps = acc_sqf / 10 * 1e12
let pad_pp_mv = padpp * 1e3
let pad_mean_mv = padavg * 1e3

* supply currents over whole periods
meas tran i_rcv avg i(Vrcv) from=40n to=50n
meas tran i_cdl avg i(Vcdl) from=40n to=50n
meas tran i_mux avg i(Vmux) from=40n to=50n
meas tran i_dly avg i(Vdly) from=40n to=50n
let receiver_ua = -i_rcv * 1e6
let clock_delay_ua = -i_cdl * 1e6
let mux_each_ua = -i_mux / 3 * 1e6
let delay_ua = -i_dly * 1e6

print pad_pp_mv pad_mean_mv
print rx_rise_ps rx_fall_ps rx_delay_ps
print tx_rise_ps tx_fall_ps tx_delay_ps
print difference_ps
print ck_duty_error_ps ck_skew_rise_ps ck_skew_fall_ps
print q_duty_error_ps q_skew_rise_ps q_skew_fall_ps
print receiver_ua clock_delay_ua mux_each_ua delay_ua
.endc
.end
