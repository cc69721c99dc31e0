lenmodo receive clock delay over its 64 codes
* =============================================================================
* rxclock_delay.sp -- coded clock delay: range, steps, duty and insertion
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

Vbench  vdd    0  {vdd}
Vdly    vddc   0  {vdd}
Vmux    vdd_m  0  {vdd}
Vss     vss    0  0

* -----------------------------------------------------------------------------
* receiver-like source: copies of the receiver's last two stages
* -----------------------------------------------------------------------------
Vs     s    0  pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
XS4n   a4   s    vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4p   a4   s    vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS5n   ck   a4   vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS5p   ck   a4   vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
Cw_ck  ck   vss  5f

* quadrature input of the wire multiplexers, never selected here
Vq     sq   0  pulse(0 {vdd} 0.75n 40p 40p 460p 1n)
XQn    ckq  sq   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQp    ckq  sq   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* delay under test, code pins from static levels through 1 kohm
* -----------------------------------------------------------------------------
Vc5    c5   0  dc 0
Vc4    c4   0  dc 0
Vc3    c3   0  dc 0
Vc2    c2   0  dc 0
Vc1    c1   0  dc 0
Vc0    c0   0  dc 0
Rc5    c5   code5  1k
Rc4    c4   code4  1k
Rc3    c3   code3  1k
Rc2    c2   code2  1k
Rc1    c1   code1  1k
Rc0    c0   code0  1k

Xdut   ck code5 code4 code3 code2 code1 code0 q vddc vss  rx_clock_delay

* -----------------------------------------------------------------------------
* load as in rx_slice: the dividers' select and both wires' multiplexers
* -----------------------------------------------------------------------------
* Each multiplexer output carries a slicer's clock input (7 fF).
Xdmux  q q   vss ckd ckdb vdd_m vss  rx_clock_mux
Xm0    q ckq vss ck0 ckb0 vdd_m vss  rx_clock_mux
Xm1    q ckq vss ck1 ckb1 vdd_m vss  rx_clock_mux
Cl0    ckd  vss  7f
Cl1    ckdb vss  7f
Cl2    ck0  vss  7f
Cl3    ckb0 vss  7f
Cl4    ck1  vss  7f
Cl5    ckb1 vss  7f

.control
set num_threads=1
option klu

let supply = @vbench[dc]
let half = supply / 2
let rise = vector(64)
let fall = vector(64)
let high = vector(64)
let current = vector(64)

* Each code runs from its own operating point. The first edge through the
* chain gives the whole number of periods, the edges after 4 ns the phase.
let code = 0
while code < 64
  let b5 = supply * (floor(code / 32) % 2)
  let b4 = supply * (floor(code / 16) % 2)
  let b3 = supply * (floor(code / 8) % 2)
  let b2 = supply * (floor(code / 4) % 2)
  let b1 = supply * (floor(code / 2) % 2)
  let b0 = supply * (code % 2)
  alter vc5 dc = $&b5
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  tran 5p 7n

  meas tran in_first when v(ck)=$&half rise=1
  meas tran q_first when v(q)=$&half rise=1 td=$&in_first
  meas tran in_rise when v(ck)=$&half rise=1 td=4n
  meas tran in_fall when v(ck)=$&half fall=1 td=$&in_rise
  meas tran q_rise when v(q)=$&half rise=1 td=$&in_rise
  meas tran q_fall when v(q)=$&half fall=1 td=$&in_fall
  meas tran q_rise0 when v(q)=$&half rise=1 td=4n
  meas tran q_fall0 when v(q)=$&half fall=1 td=$&q_rise0
  meas tran supply_i avg i(vdly) from=4n to=6n

  let phase_r = q_rise - in_rise
  let phase_f = q_fall - in_fall
  let periods_r = floor((q_first - in_first - phase_r) / 1n + 0.5)
  let periods_f = floor((q_first - in_first - phase_f) / 1n + 0.5)
  let delay_r = phase_r + periods_r * 1n
  let delay_f = phase_f + periods_f * 1n
  let high_time = q_fall0 - q_rise0
  let const.rise[code] = delay_r
  let const.fall[code] = delay_f
  let const.high[code] = high_time
  let const.current[code] = -supply_i
  echo "code $&code: rise $&delay_r fall $&delay_f high $&high_time"

  setplot const
  destroy all
  let code = code + 1
end

* -----------------------------------------------------------------------------
* figures
* -----------------------------------------------------------------------------
let delay = (rise + fall) / 2
let steps = delay[1,63] - delay[0,62]
let steps_rise = rise[1,63] - rise[0,62]
let steps_fall = fall[1,63] - fall[0,62]
let range_ps = (delay[63] - delay[0]) * 1e12
let lsb_ps = range_ps / 63
let step_max_ps = vecmax(steps) * 1e12
let step_min_ps = vecmin(steps) * 1e12
let min_rise = vecmin(steps_rise)
let min_fall = vecmin(steps_fall)
let step_min_edge_ps = ((min_rise lt min_fall) * min_rise + (min_rise ge min_fall) * min_fall) * 1e12
let duty_change_ps = (vecmax(high) - vecmin(high)) * 1e12
let duty_error_ps = high[0] * 1e12 - 500
let insertion_ps = delay[0] * 1e12
let insertion_rise_ps = rise[0] * 1e12
let insertion_fall_ps = fall[0] * 1e12
let current_code0_ua = current[0] * 1e6
let current_code63_ua = current[63] * 1e6

print range_ps lsb_ps step_max_ps step_min_ps step_min_edge_ps
print duty_change_ps duty_error_ps
print insertion_ps insertion_rise_ps insertion_fall_ps
print current_code0_ua current_code63_ua
.endc
.end
