lenmodo exchange of two sub-drivers of a quiet wire
* =============================================================================
* driver_exchange.sp -- gate edges and current sum of the quiet wire's exchange
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.
*
* Wire 0 is held low while b rises and falls, so its E1 unit turns on as O1
* turns off and back. The sub-driver currents are read from the devices. The
* pads see both pi terminations in place of the line, as the lane's modal
* deck does, so the currents settle within the window.

* -----------------------------------------------------------------------------
* gate-low rail at the low level's 2 % point, through a bias source's impedance
* -----------------------------------------------------------------------------
* The deck sees no corner name, so the value is picked by the supply (1.71,
* 1.80 or 1.89 V). It is the gate voltage at which a unit with its source at the
* low pad level carries 2 % of its current.
.param vgl_set = {vdd > 1.85 ? 0.981 : (vdd < 1.75 ? 0.892 : 0.959)}
.param vgl_shift = 0

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vpkg    pkg   0     {vdrv}
Rpkg    pkg   pkgl  0.1
Lpkg    pkgl  vdrv  0.5n
Xdecap0 vdrv  0     vdrv_decap
Xdecap1 vdrv  0     vdrv_decap
Vgl     vgls  0     {vgl_set + vgl_shift}
Rgl     vgls  vgl   5
Cgl     vgl   0     100p
Vgl0    vgl   vgl0  0
Vgl1    vgl   vgl1  0

* -----------------------------------------------------------------------------
* data through 300 ohm, b rising at 200 ps and falling at 700 ps
* -----------------------------------------------------------------------------
Va      a_s   0     dc 0
Vab     ab_s  0     dc {vdd}
Vb      b_s   0     pulse(0 {vdd} 200p 40p 40p 460p 1n)
Vbb     bb_s  0     pulse({vdd} 0 200p 40p 40p 460p 1n)
Ra      a_s   a     300
Rab     ab_s  ab    300
Rb      b_s   b     300
Rbb     bb_s  bb    300

* -----------------------------------------------------------------------------
* quiet wire 0 and partner wire 1 at code zero, both pi terminations
* -----------------------------------------------------------------------------
X1      a ab b bb 0 0 0 0 0 w0n vdrv vgl0 vdd 0  tx_driver
X2      b bb a ab 0 0 0 0 0 w1n vdrv vgl1 vdd 0  tx_driver
Xpad0   w0n vdd 0      pad_esd
Xpad1   w1n vdd 0      pad_esd
Xtermn  w0n w1n 0      pi_termination
Xtermf  w0n w1n 0      pi_termination

.control
set num_threads=1
setplot new
set res = $curplot
option reltol=1e-6
save all @m.x1.xe1d.msky130_fd_pr__nfet_01v8[id] @m.x1.xo1d.msky130_fd_pr__nfet_01v8[id] @m.x1.xe0d.msky130_fd_pr__nfet_01v8[id]

* -----------------------------------------------------------------------------
* off-current of a unit at VGL, low and high level
* -----------------------------------------------------------------------------
* E1 off against E1 on at the same level of the quiet wire (a low, then high)
op
set tp = $curplot
strcmp same $tp $res
if $same = 0
  echo Error: no operating point
  quit 1
end
setplot $res
let vddv = {$tp}.vdd
let vglv = {$tp}.vgl
destroy $tp
let unit = vector(4)
let pads = vector(4)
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
  setplot $res
  let unit[s] = {$tp}.@m.x1.xe1d.msky130_fd_pr__nfet_01v8[id]
  let pads[s] = {$tp}.w0n
  destroy $tp
  let s = s + 1
end
let off_low = 100 * unit[0] / unit[1]
let off_high = 100 * unit[2] / unit[3]
let unit_current = unit[1]
if (unit[1] < 1e-4) | (unit[3] < 1e-4)
  echo Error: an on-unit carries no current
  quit 1
end
let level_low = 1000 * pads[0]
let level_high = 1000 * pads[2]
echo off_low_pct = $&off_low
echo off_high_pct = $&off_high
echo level_low_mv = $&level_low
echo level_high_mv = $&level_high

* -----------------------------------------------------------------------------
* exchange on the edges of b, wire 0 low
* -----------------------------------------------------------------------------
* the transient starts from a fresh circuit under KLU at the default tolerance
reset
option klu
save all @m.x1.xe1d.msky130_fd_pr__nfet_01v8[id] @m.x1.xo1d.msky130_fd_pr__nfet_01v8[id]
tran 0.5p 1.2n
set tp = $curplot
strcmp same $tp $res
if $same = 0
  echo Error: transient failed
  quit 1
end
linearize v(x1.e1_g) v(x1.o1_g) i(vdd) @m.x1.xe1d.msky130_fd_pr__nfet_01v8[id] @m.x1.xo1d.msky130_fd_pr__nfet_01v8[id] i(vgl0) i(vgl1)
set tl = $curplot
let ion = {$res}.unit_current
let vglv = {$res}.vglv
let vddv = {$res}.vddv
let ie1 = @m.x1.xe1d.msky130_fd_pr__nfet_01v8[id]
let io1 = @m.x1.xo1d.msky130_fd_pr__nfet_01v8[id]
let total = ie1 + io1

* windows of 400 ps from each source edge, 0.5 ps a point
let n = 800
let i_r = 400
let j_r = i_r + n - 1
let i_f = 1400
let j_f = i_f + n - 1
let tot_r = total[$&i_r,$&j_r]
let tot_f = total[$&i_f,$&j_f]
let ends = (total[i_r] + total[j_r] + total[i_f] + total[j_f]) / 4
let same = (tot_r + tot_f) / 2 - ends
let dip_unit_ps = 0.5 * n * mean(same) / ion
let dip_peak_pct = 100 * vecmin(same) / ion
let bump_peak_pct = 100 * vecmax(same) / ion
let end_error = 100 * abs(total[j_r] - total[i_f]) / ion

* gate crossings at 10, 50 and 90 % of the swing, and current crossings at half
let g10 = vglv + 0.1 * (vddv - vglv)
let g50 = vglv + 0.5 * (vddv - vglv)
let g90 = vglv + 0.9 * (vddv - vglv)
let t_r = 200e-12
let t_f = 700e-12
meas tran e1r10 when v(x1.e1_g)=g10 rise=1 td=$&t_r > /dev/null
meas tran e1r50 when v(x1.e1_g)=g50 rise=1 td=$&t_r > /dev/null
meas tran e1r90 when v(x1.e1_g)=g90 rise=1 td=$&t_r > /dev/null
meas tran o1f90 when v(x1.o1_g)=g90 fall=1 td=$&t_r > /dev/null
meas tran o1f50 when v(x1.o1_g)=g50 fall=1 td=$&t_r > /dev/null
meas tran o1f10 when v(x1.o1_g)=g10 fall=1 td=$&t_r > /dev/null
meas tran e1f90 when v(x1.e1_g)=g90 fall=1 td=$&t_f > /dev/null
meas tran e1f50 when v(x1.e1_g)=g50 fall=1 td=$&t_f > /dev/null
meas tran e1f10 when v(x1.e1_g)=g10 fall=1 td=$&t_f > /dev/null
meas tran o1r10 when v(x1.o1_g)=g10 rise=1 td=$&t_f > /dev/null
meas tran o1r50 when v(x1.o1_g)=g50 rise=1 td=$&t_f > /dev/null
meas tran o1r90 when v(x1.o1_g)=g90 rise=1 td=$&t_f > /dev/null
let e1_on = ie1[j_r]
let o1_on = io1[j_f]
let e1_half = e1_on / 2
let o1_half = o1_on / 2
meas tran ie1r when ie1=e1_half rise=1 td=$&t_r > /dev/null
meas tran io1f when io1=o1_half fall=1 td=$&t_r > /dev/null
meas tran ie1f when ie1=e1_half fall=1 td=$&t_f > /dev/null
meas tran io1r when io1=o1_half rise=1 td=$&t_f > /dev/null
let rise_edge = 1e12 * (e1r90 - e1r10)
let fall_edge = 1e12 * (e1f10 - e1f90)
let gate_skew_b_rise = 1e12 * (o1f50 - e1r50)
let gate_skew_b_fall = 1e12 * (e1f50 - o1r50)
let current_skew_b_rise = 1e12 * (io1f - ie1r)
let current_skew_b_fall = 1e12 * (ie1f - io1r)

* charge into VGL per falling gate and its peak, wire 0 on one edge of b
let ig = -i(vgl0)
let ig_r = ig[$&i_r,$&j_r]
let ig_f = ig[$&i_f,$&j_f]
let q_rise_fc = 1e15 * 0.5e-12 * n * mean(ig_r)
let q_fall_fc = 1e15 * 0.5e-12 * n * mean(ig_f)
let ig_peak_ma = 1000 * vecmax(abs(ig))
let ig2 = -i(vgl1)
let ig2_r = ig2[$&i_r,$&j_r]
let ig2_f = ig2[$&i_f,$&j_f]
let q2_rise_fc = 1e15 * 0.5e-12 * n * mean(ig2_r)
let q2_fall_fc = 1e15 * 0.5e-12 * n * mean(ig2_f)
let ig2_peak_ma = 1000 * vecmax(abs(ig2))

* supply energy of both drivers' predrivers over one period of b, per edge
let ivdd = -i(vdd)
let i_p = 400
let j_p = 2399
let ivdd_p = ivdd[$&i_p,$&j_p]
let energy_edge = 1e15 * vddv * 0.5e-12 * 2000 * mean(ivdd_p) / 2

echo gate 10/50/90 E1 rising $&e1r10 $&e1r50 $&e1r90 O1 falling $&o1f90 $&o1f50 $&o1f10
echo gate 10/50/90 E1 falling $&e1f90 $&e1f50 $&e1f10 O1 rising $&o1r10 $&o1r50 $&o1r90
echo unit current $&ion A, wire 0 charge into VGL $&q_rise_fc fC (b rising) $&q_fall_fc fC (b falling)
echo wire 1 charge into VGL $&q2_rise_fc fC (two gates rising) $&q2_fall_fc fC (two gates falling)
echo gate_rise_ps = $&rise_edge
echo gate_fall_ps = $&fall_edge
echo gate_skew_b_rise_ps = $&gate_skew_b_rise
echo gate_skew_b_fall_ps = $&gate_skew_b_fall
echo current_skew_b_rise_ps = $&current_skew_b_rise
echo current_skew_b_fall_ps = $&current_skew_b_fall
echo exchange_dip_unit_ps = $&dip_unit_ps
echo exchange_dip_pct = $&dip_peak_pct
echo exchange_bump_pct = $&bump_peak_pct
echo exchange_end_error_pct = $&end_error
echo vgl_charge_fc = $&q_fall_fc
echo vgl_peak_wire0_ma = $&ig_peak_ma
echo vgl_peak_wire1_ma = $&ig2_peak_ma
echo vgl_charge_wire1_fc = $&q2_fall_fc
echo vgl_charge_wire1_rise_fc = $&q2_rise_fc
echo vdd_energy_edge_fj = $&energy_edge
quit 0
.endc

.end
