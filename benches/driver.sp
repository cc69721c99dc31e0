driver bench -- modal delay, levels and static crosstalk of the encoded driver
* =============================================================================
* driver.sp -- encoded pair driver with pads, terminations and channel
* =============================================================================
*
* Modal delay of an edge is the mid-crossing of the odd-mode pad voltage
* (w0n - w1n) minus that of the even-mode pad voltage ((w0n + w1n) / 2). Each
* mode's mid-level lies halfway between its own values at the edge's source
* step and 650 ps later, since the driver's own delay reaches 300 ps at ss.
* Eight edges are taken at every code, 700 ps apart, so that each bit rises
* and falls once with its partner low and once with its partner high. On a
* partner-high edge the two wires sit at different levels, so part of the
* even units' step appears in the odd mode. The range is the smallest of the
* eight (code 31 minus code 0), the step figures the worst adjacent-code step
* over all eight. The levels are DC operating points at the near-end pads in
* the four states of the pair, and the static crosstalk is the largest change
* of a wire's level when its partner's bit flips.

* -----------------------------------------------------------------------------
* supplies, 0.4 V rail through the package
* -----------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vpkg    pkg   0     {vdrv}
Rpkg    pkg   pkgl  0.1
Lpkg    pkgl  vdrv  0.5n
Xdecap0 vdrv  0     vdrv_decap
Xdecap1 vdrv  0     vdrv_decap

* gate-low rail of the sub-drivers
Xvgl    vgl   vdrv  vdd   0  tx_gate_bias

* -----------------------------------------------------------------------------
* data, 40 ps edges through an estimate of the final multiplexer's output
* -----------------------------------------------------------------------------
*                       (a, b): 00 -> 10 -> 11 -> 01 -> 00 -> 01 -> 11 -> 10 -> 00
Va      a_s   0     dc 0      pwl(0 0 50p 0 90p {vdd} 1450p {vdd} 1490p 0 3550p 0 3590p {vdd} 4950p {vdd} 4990p 0)
Vab     ab_s  0     dc {vdd}  pwl(0 {vdd} 50p {vdd} 90p 0 1450p 0 1490p {vdd} 3550p {vdd} 3590p 0 4950p 0 4990p {vdd})
Vb      b_s   0     dc 0      pwl(0 0 750p 0 790p {vdd} 2150p {vdd} 2190p 0 2850p 0 2890p {vdd} 4250p {vdd} 4290p 0)
Vbb     bb_s  0     dc {vdd}  pwl(0 {vdd} 750p {vdd} 790p 0 2150p 0 2190p {vdd} 2850p {vdd} 2890p 0 4250p 0 4290p {vdd})
Ra      a_s   a     300
Rab     ab_s  ab    300
Rb      b_s   b     300
Rbb     bb_s  bb    300

* -----------------------------------------------------------------------------
* modal code, static
* -----------------------------------------------------------------------------
Vc4     c4_s  0     dc 0
Vc3     c3_s  0     dc 0
Vc2     c2_s  0     dc 0
Vc1     c1_s  0     dc 0
Vc0     c0_s  0     dc 0
Rc4     c4_s  code4 1k
Rc3     c3_s  code3 1k
Rc2     c2_s  code2 1k
Rc1     c1_s  code1 1k
Rc0     c0_s  code0 1k

* -----------------------------------------------------------------------------
* drivers of the pair, partner inputs exchanged, with the drawn straps
* -----------------------------------------------------------------------------
.include $ROOT/blocks/tx_driver_straps.spice
X1      a ab b bb code4 code3 code2 code1 code0 w0n vdrv vgl vdd 0  tx_driver_straps
X2      b bb a ab code4 code3 code2 code1 code0 w1n vdrv vgl vdd 0  tx_driver_straps

* -----------------------------------------------------------------------------
* near end, 30 mm channel, far end on its own ground
* -----------------------------------------------------------------------------
.include $ROOT/channel/channel_pair_30mm.spice

Xpad0   w0n vdd 0      pad_esd
Xpad1   w1n vdd 0      pad_esd
Xtermn  w0n w1n 0      pi_termination

Xline   w0n w1n w0f w1f 0 retf  channel_pair_30mm

Vddf    vddf  retf  {vdd}
Xpad2   w0f vddf retf  pad_esd
Xpad3   w1f vddf retf  pad_esd
Xtermf  w0f w1f retf   pi_termination

.control
set num_threads=1
setplot new
set res = $curplot

* tight operating points, the crosstalk is a difference of two
option reltol=1e-6

* -----------------------------------------------------------------------------
* DC levels for the four states of (a, b)
* -----------------------------------------------------------------------------
op
set tp = $curplot
strcmp same $tp $res
if $same = 0
  echo Error: no operating point
  quit 1
end
setplot $res
let vddv = {$tp}.vdd
destroy $tp

* state s: a = floor(s/2), b = s mod 2; wire 0 carries a, wire 1 carries b
let lev = vector(8)
let idrv = vector(4)
let s = 0
while s < 4
  let bit_a = floor(s / 2)
  let bit_b = s - 2 * bit_a
  let va_dc = vddv * bit_a
  let vb_dc = vddv * bit_b
  let vab_dc = vddv - va_dc
  let vbb_dc = vddv - vb_dc
  alter va dc = $&va_dc
  alter vab dc = $&vab_dc
  alter vb dc = $&vb_dc
  alter vbb dc = $&vbb_dc
  op
  set tp = $curplot
  strcmp same $tp $res
  if $same = 0
    echo Error: no operating point in state $&s
    quit 1
  end
  setplot $res
  let lev[2*s] = {$tp}.w0n
  let lev[2*s+1] = {$tp}.w1n
  let idrv[s] = -{$tp}.vpkg#branch
  destroy $tp
  let s = s + 1
end

let zeros = vector(4)
let zeros[0] = lev[0]
let zeros[1] = lev[2]
let zeros[2] = lev[1]
let zeros[3] = lev[5]
let ones = vector(4)
let ones[0] = lev[4]
let ones[1] = lev[6]
let ones[2] = lev[3]
let ones[3] = lev[7]
let level_low  = 1000 * vecmax(zeros)
let level_high = 1000 * vecmin(ones)
let xt = vector(4)
let xt[0] = abs(lev[0] - lev[2])
let xt[1] = abs(lev[4] - lev[6])
let xt[2] = abs(lev[1] - lev[5])
let xt[3] = abs(lev[3] - lev[7])
let crosstalk = 1000 * vecmax(xt)
let i_wire = 1000 * mean(idrv) / 2

* -----------------------------------------------------------------------------
* modal delay over the 32 codes, eight edges a run
* -----------------------------------------------------------------------------
let edges = 8
let starts = vector(edges)
let k = 0
while k < edges
  let starts[k] = 50e-12 + 700e-12 * k
  let k = k + 1
end
let settled = 650e-12
let dly = vector(32 * edges)
let edge = vector(edges)
let code = 0
while code < 32

  * code bits
  let rest = code
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  let c4 = vddv * bit4
  let c3 = vddv * bit3
  let c2 = vddv * bit2
  let c1 = vddv * bit1
  let c0 = vddv * bit0

  * After a transient, ngspice solves the ladder's coupled inductors to a false
  * operating point (pads near 0.21 V instead of 0.17 V at tt), so the circuit
  * is reset before every code, which also drops the options. The transients
  * run under KLU, because the default solver reorders badly on some codes and
  * a run then takes minutes. The operating points above stay on the default.
  * Single codes stopped at an edge with the time step too small (code 23 at
  * ff, code 20 at ff_slow_passives), so the charge tolerance is set far
  * below the default. A tighter reltol alone stopped on another code.
  reset
  option reltol=1e-3
  option klu
  option chgtol=1e-16
  alter vc4 dc = $&c4
  alter vc3 dc = $&c3
  alter vc2 dc = $&c2
  alter vc1 dc = $&c1
  alter vc0 dc = $&c0

  tran 5p 5.66n
  set tp = $curplot
  strcmp same $tp $res
  if $same = 0
    echo Error: transient failed at code $&code
    quit 1
  end
  let last_time = vecmax(time)
  if last_time < 5.65e-9
    echo Error: transient stopped at $&last_time s at code $&code
    quit 1
  end
  let odd = v(w0n) - v(w1n)
  let even = (v(w0n) + v(w1n)) / 2

  * levels and mode crossings, a failed measurement left at 10 V or -1 s
  let crossing = vector(16)
  let step_size = vector(16)
  let failed = 0
  let k = 0
  while k < 8
    let t_from = {$res}.starts[k]
    let t_to = t_from + {$res}.settled
    let odd_from = 10
    let odd_to = 10
    let even_from = 10
    let even_to = 10
    meas tran odd_from find odd at=$&t_from > /dev/null
    meas tran odd_to find odd at=$&t_to > /dev/null
    meas tran even_from find even at=$&t_from > /dev/null
    meas tran even_to find even at=$&t_to > /dev/null
    let odd_mid = (odd_from + odd_to) / 2
    let even_mid = (even_from + even_to) / 2
    let t_odd = -1
    let t_even = -1
    meas tran t_odd when odd=odd_mid cross=1 td=$&t_from > /dev/null
    meas tran t_even when even=even_mid cross=1 td=$&t_from > /dev/null
    let failed = failed + (odd_from gt 5) + (odd_to gt 5) + (even_from gt 5) + (even_to gt 5)
    let failed = failed + (t_odd lt 0) + (t_even lt 0)
    let crossing[2*k] = t_odd - t_from
    let crossing[2*k+1] = t_even - t_from
    let step_size[2*k] = abs(odd_to - odd_from)
    let step_size[2*k+1] = abs(even_to - even_from)
    let k = k + 1
  end
  setplot $res
  let failures = {$tp}.failed
  let tv = {$tp}.crossing
  let swing = {$tp}.step_size
  destroy $tp

  if failures > 0
    echo Error: a mode level or crossing was not found at code $&code
    quit 1
  end
  if vecmin(swing) < 0.01
    echo Error: a mode step below 10 mV at code $&code
    quit 1
  end
  let k = 0
  while k < edges
    let edge[k] = 1e12 * (tv[2*k] - tv[2*k+1])
    let dly[edges*code+k] = edge[k]
    let k = k + 1
  end
  echo code $&code modal delay in ps: $&edge
  let code = code + 1
end

* -----------------------------------------------------------------------------
* range and steps, worst of the eight edges
* -----------------------------------------------------------------------------
let range = vector(edges)
let zero = vector(edges)
let step_max = -1e9
let step_min = 1e9
let e = 0
while e < edges
  let range[e] = dly[31*edges+e] - dly[e]
  let zero[e] = abs(dly[e])
  let code = 1
  while code < 32
    let step = dly[edges*code+e] - dly[edges*code-edges+e]
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
    let code = code + 1
  end
  let e = e + 1
end
let modal_range = vecmin(range)
let code0_delay = vecmax(zero)

echo mean VDRV current per wire over the four states: $&i_wire mA
echo modal_range_ps = $&modal_range
echo modal_step_ps = $&step_max
echo modal_step_min_ps = $&step_min
echo code0_delay_ps = $&code0_delay

* each edge, in the order of the data pattern
let r = range[0]
let z = dly[0]
echo range_a_rise_b_low_ps = $&r
echo code0_a_rise_b_low_ps = $&z
let r = range[1]
let z = dly[1]
echo range_b_rise_a_high_ps = $&r
echo code0_b_rise_a_high_ps = $&z
let r = range[2]
let z = dly[2]
echo range_a_fall_b_high_ps = $&r
echo code0_a_fall_b_high_ps = $&z
let r = range[3]
let z = dly[3]
echo range_b_fall_a_low_ps = $&r
echo code0_b_fall_a_low_ps = $&z
let r = range[4]
let z = dly[4]
echo range_b_rise_a_low_ps = $&r
echo code0_b_rise_a_low_ps = $&z
let r = range[5]
let z = dly[5]
echo range_a_rise_b_high_ps = $&r
echo code0_a_rise_b_high_ps = $&z
let r = range[6]
let z = dly[6]
echo range_b_fall_a_high_ps = $&r
echo code0_b_fall_a_high_ps = $&z
let r = range[7]
let z = dly[7]
echo range_a_fall_b_low_ps = $&r
echo code0_a_fall_b_low_ps = $&z
echo level_low_mv = $&level_low
echo level_high_mv = $&level_high
echo static_crosstalk_mv = $&crosstalk
quit 0
.endc

.end
