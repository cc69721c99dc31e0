serializer_latch -- setup and hold of the serializer latches
* =============================================================================
* serializer_latch.sp -- setup and hold of the serializer latches
* =============================================================================

* Models, corner parameters (vdd) and the cells are supplied by signoff sim.

* Offsets of the data edges from the nominal closing edges, one per test:
* final mux latch 0 setup and latch 1 hold, latch-mux latch 0 setup and
* latch 1 hold, each with rising (r) and falling (f) data
.param fsr=200p fsf=200p fhr=100p fhf=100p lsr=200p lsf=200p lhr=100p lhf=100p

Vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* clocks
* -----------------------------------------------------------------------------
* 1 GHz for the final mux (falls near 3.08 ns, rises near 3.58 ns)
Vck   ckr  0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
Vckb  ckbr 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
Xckbuf  ckr  0 0 vdd vdd ck  sky130_fd_sc_hd__buf_4
Xckbbuf ckbr 0 0 vdd vdd ckb sky130_fd_sc_hd__buf_4
Xckx1   ck  0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
Xckx2   ckb 0 0 vdd vdd ck  sky130_fd_sc_hd__inv_2

* 500 MHz for the latch-mux (falls near 5.5 ns, rises near 6.5 ns)
Vc5   c5r  0 pulse(0 {vdd} 0.48n 50p 50p 0.95n 2n)
Vc5b  c5br 0 pulse({vdd} 0 0.48n 50p 50p 0.95n 2n)
Xc5buf  c5r  0 0 vdd vdd c5  sky130_fd_sc_hd__buf_2
Xc5bbuf c5br 0 0 vdd vdd c5b sky130_fd_sc_hd__buf_2
Xc5x1   c5  0 0 vdd vdd c5b sky130_fd_sc_hd__inv_1
Xc5x2   c5b 0 0 vdd vdd c5  sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* final mux, latch 0 setup: d0 moves before the falling edge near 3.1 ns
* -----------------------------------------------------------------------------
Vfsr  fsr_s  0 pwl(0 0      {3.1n-fsr} 0      {3.1n-fsr+40p} {vdd})
Vfsf  fsf_s  0 pwl(0 {vdd}  {3.1n-fsf} {vdd}  {3.1n-fsf+40p} 0)
Xfsrb fsr_s 0 0 vdd vdd fsr_d sky130_fd_sc_hd__buf_1
Xfsfb fsf_s 0 0 vdd vdd fsf_d sky130_fd_sc_hd__buf_1
Xfsr  fsr_d 0   ck ckb fsr_q fsr_qb vdd 0 tx_final_mux
Xfsf  fsf_d vdd ck ckb fsf_q fsf_qb vdd 0 tx_final_mux

* final mux, latch 1 hold: d1 moves after the rising edge near 3.6 ns
Vfhr  fhr_s  0 pwl(0 0      {3.6n+fhr} 0      {3.6n+fhr+40p} {vdd})
Vfhf  fhf_s  0 pwl(0 {vdd}  {3.6n+fhf} {vdd}  {3.6n+fhf+40p} 0)
Xfhrb fhr_s 0 0 vdd vdd fhr_d sky130_fd_sc_hd__buf_1
Xfhfb fhf_s 0 0 vdd vdd fhf_d sky130_fd_sc_hd__buf_1
Xfhr  vdd fhr_d ck ckb fhr_q fhr_qb vdd 0 tx_final_mux
Xfhf  0   fhf_d ck ckb fhf_q fhf_qb vdd 0 tx_final_mux

* inputs of two tx_driver blocks on each output, estimate
Cfsr1 fsr_q 0 20f
Cfsr2 fsr_qb 0 20f
Cfsf1 fsf_q 0 20f
Cfsf2 fsf_qb 0 20f
Cfhr1 fhr_q 0 20f
Cfhr2 fhr_qb 0 20f
Cfhf1 fhf_q 0 20f
Cfhf2 fhf_qb 0 20f

* -----------------------------------------------------------------------------
* latch-mux, latch 0 setup near 5.5 ns and latch 1 hold near 6.5 ns
* -----------------------------------------------------------------------------
Vlsr  lsr_s  0 pwl(0 0      {5.5n-lsr} 0      {5.5n-lsr+50p} {vdd})
Vlsf  lsf_s  0 pwl(0 {vdd}  {5.5n-lsf} {vdd}  {5.5n-lsf+50p} 0)
Vlhr  lhr_s  0 pwl(0 0      {6.5n+lhr} 0      {6.5n+lhr+50p} {vdd})
Vlhf  lhf_s  0 pwl(0 {vdd}  {6.5n+lhf} {vdd}  {6.5n+lhf+50p} 0)
Xlsrb lsr_s 0 0 vdd vdd lsr_d sky130_fd_sc_hd__buf_1
Xlsfb lsf_s 0 0 vdd vdd lsf_d sky130_fd_sc_hd__buf_1
Xlhrb lhr_s 0 0 vdd vdd lhr_d sky130_fd_sc_hd__buf_1
Xlhfb lhf_s 0 0 vdd vdd lhf_d sky130_fd_sc_hd__buf_1
Xlsr  lsr_d 0   c5 c5b lsr_q vdd 0 tx_latch_mux
Xlsf  lsf_d vdd c5 c5b lsf_q vdd 0 tx_latch_mux
Xlhr  vdd lhr_d c5 c5b lhr_q vdd 0 tx_latch_mux
Xlhf  0   lhf_d c5 c5b lhf_q vdd 0 tx_latch_mux

* input of the final-mux latch on each output, estimate
Clsr lsr_q 0 3f
Clsf lsf_q 0 3f
Clhr lhr_q 0 3f
Clhf lhf_q 0 3f

* -----------------------------------------------------------------------------
* bisection of every offset at once
* -----------------------------------------------------------------------------
* A setup test passes when the new value reaches q and a hold test when the
* old value stays. Each step halves the interval of all eight tests.
.control
set num_threads=1
let lo = vector(8)
let hi = vector(8)
let lo[0] = -100e-12
let lo[1] = -100e-12
let lo[2] = -300e-12
let lo[3] = -300e-12
let lo[4] = -100e-12
let lo[5] = -100e-12
let lo[6] = -400e-12
let lo[7] = -400e-12
let hi[0] = 450e-12
let hi[1] = 450e-12
let hi[2] = 300e-12
let hi[3] = 300e-12
let hi[4] = 800e-12
let hi[5] = 800e-12
let hi[6] = 400e-12
let hi[7] = 400e-12
let lo_start = lo
let window = vector(8)*0 + 1
let step = 0
while step lt 11
  let mid = (lo + hi) / 2
  let m0 = mid[0]
  let m1 = mid[1]
  let m2 = mid[2]
  let m3 = mid[3]
  let m4 = mid[4]
  let m5 = mid[5]
  let m6 = mid[6]
  let m7 = mid[7]
  alterparam fsr = $&m0
  alterparam fsf = $&m1
  alterparam fhr = $&m2
  alterparam fhf = $&m3
  alterparam lsr = $&m4
  alterparam lsf = $&m5
  alterparam lhr = $&m6
  alterparam lhf = $&m7
  reset
  tran 1p 7.6n 0 2p
  let half = 0.5 * v(vdd)[0]

  * closing edges, measured at the latches' own clocks
  meas tran cki_fall when v(xfsr.cki)=$&half fall=3
  meas tran cki_rise when v(xfhr.cki)=$&half rise=4
  meas tran c5_fall when v(c5)=$&half fall=3
  meas tran c5_rise when v(c5)=$&half rise=4

  * data edges at the latch inputs
  meas tran t_fsr when v(fsr_d)=$&half rise=1
  meas tran t_fsf when v(fsf_d)=$&half fall=1
  meas tran t_fhr when v(fhr_d)=$&half rise=1
  meas tran t_fhf when v(fhf_d)=$&half fall=1
  meas tran t_lsr when v(lsr_d)=$&half rise=1
  meas tran t_lsf when v(lsf_d)=$&half fall=1
  meas tran t_lhr when v(lhr_d)=$&half rise=1
  meas tran t_lhf when v(lhf_d)=$&half fall=1

  * outputs in the middle of the selected half cycle
  let s_f0 = cki_fall + 450e-12
  let s_f1 = cki_rise + 450e-12
  let s_l0 = c5_fall + 500e-12
  let s_l1 = c5_rise + 500e-12
  meas tran q_fsr find v(fsr_q) at=$&s_f0
  meas tran q_fsf find v(fsf_q) at=$&s_f0
  meas tran q_fhr find v(fhr_q) at=$&s_f1
  meas tran q_fhf find v(fhf_q) at=$&s_f1
  meas tran q_lsr find v(lsr_q) at=$&s_l0
  meas tran q_lsf find v(lsf_q) at=$&s_l0
  meas tran q_lhr find v(lhr_q) at=$&s_l1
  meas tran q_lhf find v(lhf_q) at=$&s_l1

  * pass flags: setup needs the new value, hold the old one
  let pass = vector(8)
  let pass[0] = q_fsr gt half
  let pass[1] = q_fsf lt half
  let pass[2] = q_fhr lt half
  let pass[3] = q_fhf gt half
  let pass[4] = q_lsr gt half
  let pass[5] = q_lsf lt half
  let pass[6] = q_lhr lt half
  let pass[7] = q_lhf gt half

  * measured interval between data edge and closing edge
  let span = vector(8)
  let span[0] = cki_fall - t_fsr
  let span[1] = cki_fall - t_fsf
  let span[2] = t_fhr - cki_rise
  let span[3] = t_fhf - cki_rise
  let span[4] = c5_fall - t_lsr
  let span[5] = c5_fall - t_lsf
  let span[6] = t_lhr - c5_rise
  let span[7] = t_lhf - c5_rise

  let k = 0
  while k lt 8
    if pass[k] gt 0.5
      let hi[k] = mid[k]
      let window[k] = span[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  let step = step + 1
end

* smallest passing interval of each test, in ps
let final_setup_rise_ps = window[0] * 1e12
let final_setup_fall_ps = window[1] * 1e12
let final_hold_rise_ps = window[2] * 1e12
let final_hold_fall_ps = window[3] * 1e12
let mux_setup_rise_ps = window[4] * 1e12
let mux_setup_fall_ps = window[5] * 1e12
let mux_hold_rise_ps = window[6] * 1e12
let mux_hold_fall_ps = window[7] * 1e12
print final_setup_rise_ps final_setup_fall_ps final_hold_rise_ps final_hold_fall_ps
print mux_setup_rise_ps mux_setup_fall_ps mux_hold_rise_ps mux_hold_fall_ps

* A test that never passed has no window, and one that never failed has its
* edge outside the bracket.
let never_passed = 0
let never_failed = 0
let k = 0
while k lt 8
  let never_passed = never_passed + (window[k] ge 1)
  let never_failed = never_failed + (lo[k] eq lo_start[k])
  let k = k + 1
end
if never_passed + never_failed gt 0
  echo "Error: $&never_passed tests never passed and $&never_failed never failed in their brackets"
  quit 1
end
.endc

.end
