lenmodo forwarded clock receiver against input amplitude
* =============================================================================
* rxclock_receiver.sp -- receiver duty, delay and pad load
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

.param f0 = 1g
.param level = 0.105

* -----------------------------------------------------------------------------
* stand-in forwarded clock: a sinusoid through the trace's 50 ohm into the pad
* -----------------------------------------------------------------------------
* The source amplitude is scaled by the termination divider (63.8 / 113.8), so
* the pad sees 30, 50 and 80 mV peak-to-peak around 105 mV.
.subckt clock_in pad vdd vss amp=0.05
Vs   src  vss  sin({level * 113.8 / 63.8} {amp / 2 * 113.8 / 63.8} {f0})
Rs   src  pad  50
Xp   pad  vdd vss  pad_esd
Xt   pad  vss      clock_termination
.ends clock_in

* receiver with its three multiplexer loads, as in the receive slice
.subckt rx_under_test pad cki vddr vdd vss
Xr    pad cki vddr vss  rx_clock_receiver
Xm0   cki vss vss m0 m0b vdd vss  rx_clock_mux
Xm1   cki vss vss m1 m1b vdd vss  rx_clock_mux
Xmd   cki cki vss md mdb vdd vss  rx_clock_mux
Cl0   m0  vss  7f
Cl1   m0b vss  7f
Cl2   m1  vss  7f
Cl3   m1b vss  7f
Cl4   md  vss  7f
Cl5   mdb vss  7f
.ends rx_under_test

Vdd   vdd  0  {vdd}
Vr30  vr30 0  {vdd}
Vr50  vr50 0  {vdd}
Vr80  vr80 0  {vdd}
Vss   vss  0  0

Xin30  p30 vdd vss  clock_in amp=0.03
Xin50  p50 vdd vss  clock_in amp=0.05
Xin80  p80 vdd vss  clock_in amp=0.08
X30    p30 c30 vr30 vdd vss  rx_under_test
X50    p50 c50 vr50 vdd vss  rx_under_test
X80    p80 c80 vr80 vdd vss  rx_under_test

* small-signal pad load of the receiver alone
Vac    pac  0  dc {level} ac 1
Xac    pac cac vdd vss  rx_clock_receiver
Cac    cac  0  80f

.control
set num_threads=1

* pad admittance at 1 GHz, receiver and its route estimate
ac lin 1 1g 1g
let pad_cap_ff = imag(-i(Vac)) / (2 * pi * 1e9) * 1e15
let pad_res_kohm = 1 / real(-i(Vac)) / 1e3
print pad_cap_ff pad_res_kohm

tran 1p 50n
let half = v(vdd)[0] / 2
foreach a 30 50 80
  meas tran mid avg v(p$a) from=30n to=50n
  meas tran swing pp v(p$a) from=30n to=50n
  let acc_d = 0
  let acc_h = 0
  let k = 1
  while k <= 10
    meas tran pr when v(p$a)=$&mid rise=$&k td=34n
    meas tran cf when v(c$a)=$&half fall=1 td=$&pr
    meas tran cr when v(c$a)=$&half rise=1 td=$&cf
    meas tran cf2 when v(c$a)=$&half fall=1 td=$&cr
    let acc_d = acc_d + (cf - pr)
    let acc_h = acc_h + (cf2 - cr)
    let k = k + 1
  end
  let delay_ps_$a = acc_d / 10 * 1e12
  let duty_error_ps_$a = acc_h / 10 * 1e12 - 500
  let pad_pp_mv_$a = swing * 1e3
  meas tran supply avg i(Vr$a) from=30n to=50n
  let current_ua_$a = -supply * 1e6
  print pad_pp_mv_$a delay_ps_$a duty_error_ps_$a current_ua_$a
end
.endc
.end
