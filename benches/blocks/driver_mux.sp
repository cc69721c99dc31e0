driver_mux bench -- modal delay of the encoded driver behind its final multiplexers
* =============================================================================
* driver_mux.sp -- encoded pair driver behind its final multiplexers, with
*                  pads, terminations and channel
* =============================================================================
*
* The driver bench (benches/driver.sp) with each driver fed by its own
* tx_final_mux. It runs at the crossed corners (crossed.toml), and its rows
* are the driver bench's: modal range at least 20 ps and steps at most 3 ps.
*
* Each driver is fed as tx_slice feeds it: by its own tx_final_mux, whose q
* and qb drive a and ab, and the partner's b and bb. The multiplexers take a
* 1 GHz clock through kit clock inverters and their data from kit buffers,
* so the driver sees their real edges and the skew of q against qb.
*
* Modal delay of an edge is the mid-crossing of the odd-mode pad voltage
* (w0n - w1n) minus that of the even-mode pad voltage ((w0n + w1n) / 2). Each
* mode's mid-level lies halfway between its own values at the clock edge that
* launches the bit and 1.5 ns later, just before the next launch. Eight edges
* are taken at every code, three bits (1.5 ns) apart, so that each bit rises
* and falls once with its partner low and once with its partner high, and the
* launches alternate between the multiplexers' two clock phases. On a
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
Vbench  vdd_bench 0 {vdd}
Vpkg    pkg   0     {vdrv}
Rpkg    pkg   pkgl  0.1
Lpkg    pkgl  vdrv  0.5n
Xdecap0 vdrv  0     vdrv_decap
Xdecap1 vdrv  0     vdrv_decap

* gate-low rail of the sub-drivers
Xvgl    vgl   vdrv  vdd   0  tx_gate_bias

* -----------------------------------------------------------------------------
* 1 GHz clock, sine sources through kit clock inverters
* -----------------------------------------------------------------------------
* Sine sources, which set no time-step breakpoints: several transients with
* 60 ps trapezoidal clock edges stopped with the time step too small at a
* clock source edge. ck rises at 0.25, 1.25, 2.25 ... ns and falls half a
* period later, with about 65 ps edges from the sines' slope. While ck is
* high q carries latch 1 (d1, taken at the rising edge), while it is low
* latch 0 (d0, taken at the falling edge).
Vck     ck_s  0     sin({vdd/2} {vdd/2} 1G 0 0 90)
Vckb    ckb_s 0     sin({vdd/2} {vdd/2} 1G 0 0 270)
Xckinv  ck_s  0 0 vdd_bench vdd_bench ck   sky130_fd_sc_hd__clkinv_4
Xckbinv ckb_s 0 0 vdd_bench vdd_bench ckb  sky130_fd_sc_hd__clkinv_4

* -----------------------------------------------------------------------------
* data through kit buffers
* -----------------------------------------------------------------------------
*                    (a, b): 00 -> 10 -> 11 -> 01 -> 00 -> 01 -> 11 -> 10 -> 00
* launched at 0.72, 2.22, 3.72 ... 11.22 ns, on the falling, rising,
* falling ... clock edge. For each launch the latch that the edge selects
* gets the new bit 450 ps before it, as soon as it opens, and the other latch
* 50 ps after it.
Vd00    d00_s 0     pwl(0 0 0.25n 0 0.31n {vdd} 3.25n {vdd} 3.31n 0 8.25n 0 8.31n {vdd} 11.25n {vdd} 11.31n 0)
Vd01    d01_s 0     pwl(0 0 0.75n 0 0.81n {vdd} 3.75n {vdd} 3.81n 0 7.75n 0 7.81n {vdd} 10.75n {vdd} 10.81n 0)
Vd10    d10_s 0     pwl(0 0 2.25n 0 2.31n {vdd} 5.25n {vdd} 5.31n 0 6.25n 0 6.31n {vdd} 9.25n {vdd} 9.31n 0)
Vd11    d11_s 0     pwl(0 0 1.75n 0 1.81n {vdd} 4.75n {vdd} 4.81n 0 6.75n 0 6.81n {vdd} 9.75n {vdd} 9.81n 0)
Rd00    d00_s d00_r 50
Rd01    d01_s d01_r 50
Rd10    d10_s d10_r 50
Rd11    d11_s d11_r 50
Xd00    d00_r 0 0 vdd_bench vdd_bench d00  sky130_fd_sc_hd__buf_2
Xd01    d01_r 0 0 vdd_bench vdd_bench d01  sky130_fd_sc_hd__buf_2
Xd10    d10_r 0 0 vdd_bench vdd_bench d10  sky130_fd_sc_hd__buf_2
Xd11    d11_r 0 0 vdd_bench vdd_bench d11  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* final multiplexers, one a wire
* -----------------------------------------------------------------------------
Xmux0   d00 d01 ck ckb q0 q0b vdd 0  tx_final_mux
Xmux1   d10 d11 ck ckb q1 q1b vdd 0  tx_final_mux

* A held latch's state is undecided at DC, and an operating point that put a
* held 1 on q stopped one transient at its first step, so the transients
* start from latches that hold the low bits of both inputs.
.ic v(xmux0.y0)=0 v(xmux0.y1)=0 v(xmux1.y0)=0 v(xmux1.y1)=0

* The multiplexers reach the driver inputs through 1 mohm. For the DC levels
* they are cut off and static sources drive the inputs instead, because a
* multiplexer's output at DC is the state of a held latch.
Rqa     q0    a     1m
Rqab    q0b   ab    1m
Rqb     q1    b     1m
Rqbb    q1b   bb    1m
Va      a_s   0     dc 0
Vab     ab_s  0     dc {vdd}
Vb      b_s   0     dc 0
Vbb     bb_s  0     dc {vdd}
Rsa     a_s   a     1e12
Rsab    ab_s  ab    1e12
Rsb     b_s   b     1e12
Rsbb    bb_s  bb    1e12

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

* static sources on the driver inputs, multiplexers cut off
alter rqa = 1e12
alter rqab = 1e12
alter rqb = 1e12
alter rqbb = 1e12
alter rsa = 1m
alter rsab = 1m
alter rsb = 1m
alter rsbb = 1m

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
  let starts[k] = 0.72e-9 + 1.5e-9 * k
  let k = k + 1
end
let settled = 1.5e-9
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
  * is reset before every code, which also drops the options and puts the
  * multiplexers back on the driver inputs. The transients
  * run under KLU, because the default solver reorders badly on some codes and
  * a run then takes minutes. The operating points above stay on the default.
  * Single codes stopped at an edge with the time step too small (code 23 at
  * ff, code 20 at ff_slow_passives), so the charge tolerance is set far
  * below the default. A tighter reltol alone stopped on another code. Behind
  * the multiplexers' sharper edges the trapezoidal rule still stopped in the
  * ladder (code 0 at ff), and Gear's method then stopped in tx_gate_bias
  * (code 0 at ff on another multiplexer), which a 1e12 ohm shunt on every
  * node runs through.
  reset
  option reltol=1e-3
  option klu
  option chgtol=1e-16
  option method=gear
  option rshunt=1e12
  alter vc4 dc = $&c4
  alter vc3 dc = $&c3
  alter vc2 dc = $&c2
  alter vc1 dc = $&c1
  alter vc0 dc = $&c0

  tran 5p 12.73n
  set tp = $curplot
  strcmp same $tp $res
  if $same = 0
    echo Error: transient failed at code $&code
    quit 1
  end
  let last_time = vecmax(time)
  if last_time < 12.72e-9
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
