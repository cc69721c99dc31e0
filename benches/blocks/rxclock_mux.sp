lenmodo receive clock multiplexer
* =============================================================================
* rxclock_mux.sp -- multiplexer delay, duty, skew and input load
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

Vdd    vdd   0  {vdd}
Vm0    vdd0  0  {vdd}
Vss    vss   0  0

* -----------------------------------------------------------------------------
* in-phase and quadrature clocks through a copy of the receiver's output stage
* -----------------------------------------------------------------------------
* Each clock carries the other two multiplexer inputs and the route (70 fF).
Vsi   si   0  pulse({vdd} 0 0.5n 40p 40p 460p 1n)
Vsq   sq   0  pulse({vdd} 0 0.75n 40p 40p 460p 1n)
XIn   cki  si  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XIp   cki  si  vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
XQn   ckq  sq  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQp   ckq  sq  vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
Cli   cki  0  70f
Clq   ckq  0  70f

* -----------------------------------------------------------------------------
* in operation (select low) and in training (select high), each into two slicers
* -----------------------------------------------------------------------------
Xop    cki ckq vss ck0 ckb0 vdd0 vss  rx_clock_mux
Xtr    cki ckq vdd ck1 ckb1 vdd  vss  rx_clock_mux

Vinp   inp  0  0.21
Vinm   inm  0  0.2
Xdac   vss vss vss vss vss vss vss trimp trimn vdd vss  rx_trim_dac
Xs0e   inp inm ck0  trimp trimn s0 s0b vdd vss  rx_slicer
Xs0o   inp inm ckb0 trimp trimn s1 s1b vdd vss  rx_slicer
Xs1e   inp inm ck1  trimp trimn s2 s2b vdd vss  rx_slicer
Xs1o   inp inm ckb1 trimp trimn s3 s3b vdd vss  rx_slicer

* -----------------------------------------------------------------------------
* input charge: a full-swing ramp on one pin, the others held
* -----------------------------------------------------------------------------
Vr0    r0  0  pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
Vr1    r1  0  pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
Vr2    r2  0  pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
Vr3    r3  0  pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
Xc0    r0 vss vss a0 a0b vdd vss  rx_clock_mux
Xc1    r1 vss vdd a1 a1b vdd vss  rx_clock_mux
Xc2    r2 r2  vss a2 a2b vdd vss  rx_clock_mux
Xc3    vss vss r3 a3 a3b vdd vss  rx_clock_mux
Ca0    a0  0  7f
Ca0b   a0b 0  7f
Ca1    a1  0  7f
Ca1b   a1b 0  7f
Ca2    a2  0  7f
Ca2b   a2b 0  7f

.control
set num_threads=1
tran 1p 32n
let half = v(vdd)[0] / 2

let acc_r = 0
let acc_f = 0
let acc_h = 0
let acc_hi = 0
let acc_sr = 0
let acc_sf = 0
let acc_q = 0
let k = 1
while k <= 10
  meas tran ir when v(cki)=$&half rise=$&k td=6n
  meas tran if when v(cki)=$&half fall=1 td=$&ir
  meas tran cr when v(ck0)=$&half rise=1 td=$&ir
  meas tran cf when v(ck0)=$&half fall=1 td=$&if
  let early = cf - 100p
  meas tran br when v(ckb0)=$&half rise=1 td=$&early
  let early = cr - 100p
  meas tran bf when v(ckb0)=$&half fall=1 td=$&early
  meas tran qr when v(ckq)=$&half rise=$&k td=6n
  meas tran tr when v(ck1)=$&half rise=1 td=$&qr
  let acc_r = acc_r + (cr - ir)
  let acc_f = acc_f + (cf - if)
  let acc_h = acc_h + (cf - cr)
  let acc_hi = acc_hi + (if - ir)
  let acc_sr = acc_sr + (bf - cr)
  let acc_sf = acc_sf + (br - cf)
  let acc_q = acc_q + (tr - qr)
  let k = k + 1
end
let delay_rise_ps = acc_r / 10 * 1e12
let delay_fall_ps = acc_f / 10 * 1e12
let quadrature_rise_ps = acc_q / 10 * 1e12
let duty_added_ps = (acc_h - acc_hi) / 10 * 1e12
let ck_duty_error_ps = acc_h / 10 * 1e12 - 500
let skew_rise_ps = acc_sr / 10 * 1e12
let skew_fall_ps = acc_sf / 10 * 1e12
meas tran supply avg i(Vm0) from=6n to=16n
let current_ua = -supply * 1e6

* input capacitance from the charge of one full-swing step
meas tran q0 integ i(Vr0) from=19.9n to=29.9n
meas tran q1 integ i(Vr1) from=19.9n to=29.9n
meas tran q2 integ i(Vr2) from=19.9n to=29.9n
meas tran q3 integ i(Vr3) from=19.9n to=29.9n
let cki_selected_ff = -q0 / v(vdd)[0] * 1e15
let cki_idle_ff = -q1 / v(vdd)[0] * 1e15
let cki_both_inputs_ff = -q2 / v(vdd)[0] * 1e15
let sel_ff = -q3 / v(vdd)[0] * 1e15

print delay_rise_ps delay_fall_ps quadrature_rise_ps
print ck_duty_error_ps duty_added_ps skew_rise_ps skew_fall_ps current_ua
print cki_selected_ff cki_idle_ff cki_both_inputs_ff sel_ff
.endc
.end
