slicer_reference -- reference divider, output impedance and kickback ripple
* =============================================================================
* slicer_reference.sp -- reference level, impedance and four-slicer ripple
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

.param vh = {0.28*vdrv + 20m}
.param vl = {0.28*vdrv - 20m}

* supplies
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdrv}

* reference, with a test current for its output impedance
Xref  vdrv 0 vref vdd 0 rx_reference
Itest 0 vref dc 0 ac 1

* clock and complement: 40 ps source edges into kit inverters, rising edges
* 250 ps into each 500 ps bit
Vcks  cks  0 pulse({vdd} 0 0.22n 40p 40p 460p 1n)
Vcbs  cbs  0 pulse(0 {vdd} 0.22n 40p 40p 460p 1n)
XCKn  ck   cks 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKp  ck   cks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XCBn  ckb  cbs 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCBp  ckb  cbs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* Two wires at +-20 mV about the nominal reference, 2 Gb/s. The patterns are
* bits 0 to 79 and 40 to 119 of PRBS7 (x^7 + x^6 + 1, all-ones seed).
Vw0   ins0 0 pwl(
+ 0n {vh} 3.47n {vh} 3.53n {vl} 6.47n {vl} 6.53n {vh} 6.97n {vh} 7.03n {vl} 9.47n {vl}
+ 9.53n {vh} 10.47n {vh} 10.53n {vl} 12.47n {vl} 12.53n {vh} 12.97n {vh} 13.03n {vl}
+ 13.47n {vl} 13.53n {vh} 13.97n {vh} 14.03n {vl} 15.47n {vl} 15.53n {vh} 17.47n {vh}
+ 17.53n {vl} 18.47n {vl} 18.53n {vh} 18.97n {vh} 19.03n {vl} 20.47n {vl} 20.53n {vh}
+ 20.97n {vh} 21.03n {vl} 21.47n {vl} 21.53n {vh} 22.47n {vh} 22.53n {vl} 23.47n {vl}
+ 23.53n {vh} 24.97n {vh} 25.03n {vl} 25.47n {vl} 25.53n {vh} 25.97n {vh} 26.03n {vl}
+ 26.47n {vl} 26.53n {vh} 26.97n {vh} 27.03n {vl} 27.97n {vl} 28.03n {vh} 30.47n {vh}
+ 30.53n {vl} 30.97n {vl} 31.03n {vh} 31.47n {vh} 31.53n {vl} 33.47n {vl} 33.53n {vh}
+ 34.97n {vh} 35.03n {vl} 36.47n {vl} 36.53n {vh} 36.97n {vh} 37.03n {vl} 37.97n {vl}
+ 38.03n {vh} 38.47n {vh} 38.53n {vl} 39.47n {vl} 39.53n {vh}
+ )
Vw1   ins1 0 pwl(
+ 0n {vl} 0.47n {vl} 0.53n {vh} 0.97n {vh} 1.03n {vl} 1.47n {vl} 1.53n {vh} 2.47n {vh}
+ 2.53n {vl} 3.47n {vl} 3.53n {vh} 4.97n {vh} 5.03n {vl} 5.47n {vl} 5.53n {vh} 5.97n {vh}
+ 6.03n {vl} 6.47n {vl} 6.53n {vh} 6.97n {vh} 7.03n {vl} 7.97n {vl} 8.03n {vh} 10.47n {vh}
+ 10.53n {vl} 10.97n {vl} 11.03n {vh} 11.47n {vh} 11.53n {vl} 13.47n {vl} 13.53n {vh}
+ 14.97n {vh} 15.03n {vl} 16.47n {vl} 16.53n {vh} 16.97n {vh} 17.03n {vl} 17.97n {vl}
+ 18.03n {vh} 18.47n {vh} 18.53n {vl} 19.47n {vl} 19.53n {vh} 20.47n {vh} 20.53n {vl}
+ 20.97n {vl} 21.03n {vh} 21.97n {vh} 22.03n {vl} 22.47n {vl} 22.53n {vh} 22.97n {vh}
+ 23.03n {vl} 23.47n {vl} 23.53n {vh} 24.47n {vh} 24.53n {vl} 24.97n {vl} 25.03n {vh}
+ 26.97n {vh} 27.03n {vl} 27.47n {vl} 27.53n {vh} 28.47n {vh} 28.53n {vl} 29.97n {vl}
+ 30.03n {vh} 30.97n {vh} 31.03n {vl} 31.47n {vl} 31.53n {vh} 31.97n {vh} 32.03n {vl}
+ 32.97n {vl} 33.03n {vh} 33.47n {vh} 33.53n {vl} 33.97n {vl} 34.03n {vh} 35.47n {vh}
+ 35.53n {vl} 35.97n {vl} 36.03n {vh} 37.47n {vh} 37.53n {vl} 38.47n {vl} 38.53n {vh}
+ 39.47n {vh} 39.53n {vl}
+ )
Rt0   ins0 pad0 76
Rt1   ins1 pad1 76
Xpad0 pad0 vdd 0 pad_esd
Xpad1 pad1 vdd 0 pad_esd

* four slicers on the reference, trim code zero
Vz    zero 0 0
Xd0e  zero zero zero zero zero zero zero tp0e tn0e vdd 0 rx_trim_dac
Xd0o  zero zero zero zero zero zero zero tp0o tn0o vdd 0 rx_trim_dac
Xd1e  zero zero zero zero zero zero zero tp1e tn1e vdd 0 rx_trim_dac
Xd1o  zero zero zero zero zero zero zero tp1o tn1o vdd 0 rx_trim_dac
Xs0e  pad0 vref ck  tp0e tn0e q0e qb0e vdd 0 rx_slicer
Xs0o  pad0 vref ckb tp0o tn0o q0o qb0o vdd 0 rx_slicer
Xs1e  pad1 vref ck  tp1e tn1e q1e qb1e vdd 0 rx_slicer
Xs1o  pad1 vref ckb tp1o tn1o q1o qb1o vdd 0 rx_slicer
C0e   q0e 0 5f
C0o   q0o 0 5f
C1e   q1e 0 5f
C1o   q1o 0 5f

.control
set num_threads=1

* =============================================================================
* Level and current
* =============================================================================
op
let reference_mv = 1e3*v(vref)
let reference_ratio = v(vref)/v(vdrv)
let reference_idrv_ua = -1e6*i(vdrv)
echo "reference_mv = $&reference_mv"
echo "reference_ratio = $&reference_ratio"
echo "reference_idrv_ua = $&reference_idrv_ua"
destroy all

* =============================================================================
* Output impedance
* =============================================================================
ac dec 10 1k 10g
meas ac zout_1k find vm(vref) at=1k
meas ac zout_1g find vm(vref) at=1g
let z707 = zout_1k/sqrt(2)
meas ac f3db when vm(vref)=$&z707 fall=1
let reference_zout_kohm = 1e-3*zout_1k
let reference_zout_1ghz_ohm = zout_1g
let reference_corner_mhz = 1e-6*f3db
echo "reference_zout_kohm = $&reference_zout_kohm"
echo "reference_zout_1ghz_ohm = $&reference_zout_1ghz_ohm"
echo "reference_corner_mhz = $&reference_corner_mhz"
destroy all

* =============================================================================
* Kickback ripple with four slicers on PRBS data, after 10 ns of settling
* =============================================================================
tran 2p 40n
meas tran ref_static find v(vref) at=0.2n
meas tran ref_max max v(vref) from=10n to=40n
meas tran ref_min min v(vref) from=10n to=40n
meas tran ref_mean avg v(vref) from=10n to=40n
let reference_ripple_pp_mv = 1e3*(ref_max - ref_min)
let reference_kick_shift_mv = 1e3*(ref_mean - ref_static)
echo "reference_ripple_pp_mv = $&reference_ripple_pp_mv"
echo "reference_kick_shift_mv = $&reference_kick_shift_mv"
.endc

.end
