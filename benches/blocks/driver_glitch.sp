lenmodo quiet wire's glitch from its own exchange on the 30 mm pair
* =============================================================================
* driver_glitch.sp -- same-sign glitch of a quiet wire on the 30 mm pair
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.
*
* Wire 0 is held quiet, low and then high, while wire 1 toggles 1010. The
* quiet wire's deviation from its mean is aligned at the partner's
* mid-crossing after a rising and after a falling edge. Half their sum keeps
* its sign on both kinds of edge and no modal code cancels it; half their
* difference is the crosstalk that the code trains away.

* -----------------------------------------------------------------------------
* gate-low rail at the low level's 2 % point, through a bias source's impedance
* -----------------------------------------------------------------------------
* The deck sees no corner name, so the value is picked by the supply (1.71,
* 1.80 or 1.89 V). It is the gate voltage at which a unit with its source at the
* low pad level carries 2 % of its current.
.param vgl_set = {vdd > 1.85 ? 0.981 : (vdd < 1.75 ? 0.892 : 0.959)}
.param vgl_shift = 0

.include $ROOT/channel/channel_pair_30mm.spice

* -----------------------------------------------------------------------------
* supplies, 0.4 V rail through the package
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

* -----------------------------------------------------------------------------
* data through 300 ohm, partner toggling 1010 with 40 ps edges
* -----------------------------------------------------------------------------
Va      a_s   0     dc 0
Vab     ab_s  0     dc {vdd}
Vb      b_s   0     pulse(0 {vdd} 300p 40p 40p 460p 1n)
Vbb     bb_s  0     pulse({vdd} 0 300p 40p 40p 460p 1n)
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
* quiet wire 0 and partner wire 1
* -----------------------------------------------------------------------------
X1      a ab b bb code4 code3 code2 code1 code0 w0n vdrv vgl vdd 0  tx_driver
X2      b bb a ab code4 code3 code2 code1 code0 w1n vdrv vgl vdd 0  tx_driver

* -----------------------------------------------------------------------------
* near end, 30 mm channel, far end on its own ground
* -----------------------------------------------------------------------------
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

* codes of the runs
let codes = vector(4)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 8
let codes[3] = 16
let ncodes = 4
let worst_far = 0
let worst_near = 0
let worst_flip = 0
let worst_far0 = 0
let worst_near0 = 0

* The partner's third period is taken, by when the line has settled.
let t_rise = 3.3e-9
let t_fall = 3.8e-9
let t_end = 5.0e-9
let before = 100
let after = 450
let dt = 1e-12

let level = 0
while level < 2
  let ci = 0
  while ci < ncodes
    let code = codes[ci]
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
    let va_dc = vddv * level
    let vab_dc = vddv - va_dc

    * ngspice finds a false operating point of the ladder after a transient,
    * so the circuit is reset before every run
    reset
    option klu
    alter vc4 dc = $&c4
    alter vc3 dc = $&c3
    alter vc2 dc = $&c2
    alter vc1 dc = $&c1
    alter vc0 dc = $&c0
    alter va dc = $&va_dc
    alter vab dc = $&vab_dc
    tran 1p $&t_end
    set tp = $curplot
    strcmp same $tp $res
    if $same = 0
      echo Error: transient failed at code $&code
      quit 1
    end
    linearize v(w0f) v(w1f) v(w0n) v(w1n)
    set tl = $curplot

    * partner's mid-crossings at each end, a failed measurement left at -1 s
    let t_r0 = {$res}.t_rise
    let t_f0 = {$res}.t_fall
    let t_from = t_r0 - 200e-12
    let t_to = t_from + 1e-9
    let far_hi = 10
    let far_lo = 10
    let near_hi = 10
    let near_lo = 10
    meas tran far_hi max v(w1f) from=$&t_from to=$&t_to > /dev/null
    meas tran far_lo min v(w1f) from=$&t_from to=$&t_to > /dev/null
    meas tran near_hi max v(w1n) from=$&t_from to=$&t_to > /dev/null
    meas tran near_lo min v(w1n) from=$&t_from to=$&t_to > /dev/null
    let far_mid = (far_hi + far_lo) / 2
    let near_mid = (near_hi + near_lo) / 2
    let tr_far = -1
    let tf_far = -1
    let tr_near = -1
    let tf_near = -1
    meas tran tr_near when v(w1n)=near_mid rise=1 td=$&t_r0 > /dev/null
    meas tran tf_near when v(w1n)=near_mid fall=1 td=$&t_f0 > /dev/null
    meas tran tr_far when v(w1f)=far_mid rise=1 td=$&t_r0 > /dev/null
    meas tran tf_far when v(w1f)=far_mid fall=1 td=$&t_f0 > /dev/null
    let missing = (tr_far lt 0) + (tf_far lt 0) + (tr_near lt 0) + (tf_near lt 0) + (far_hi gt 5) + (near_hi gt 5)
    if missing > 0
      echo Error: partner crossing not found at code $&code
      quit 1
    end

    * aligned windows, deviation from the mean over one period
    let n_before = {$res}.before
    let n_after = {$res}.after
    let dt = {$res}.dt
    let far = v(w0f)
    let near = v(w0n)
    let i_p = floor(tr_far / dt + 0.5)
    let j_p = i_p + 999
    let i_r = i_p - n_before
    let j_r = i_p + n_after
    let i_f = floor(tf_far / dt + 0.5) - n_before
    let j_f = i_f + n_before + n_after
    let quiet = mean(far[$&i_p,$&j_p])
    let rise_far = far[$&i_r,$&j_r] - quiet
    let fall_far = far[$&i_f,$&j_f] - quiet
    let i_p = floor(tr_near / dt + 0.5)
    let j_p = i_p + 999
    let i_r = i_p - n_before
    let j_r = i_p + n_after
    let i_f = floor(tf_near / dt + 0.5) - n_before
    let j_f = i_f + n_before + n_after
    let quiet = mean(near[$&i_p,$&j_p])
    let rise_near = near[$&i_r,$&j_r] - quiet
    let fall_near = near[$&i_f,$&j_f] - quiet
    let same_far = 1000 * (rise_far + fall_far) / 2
    let same_near = 1000 * (rise_near + fall_near) / 2
    let flip_far = 1000 * (rise_far - fall_far) / 2
    let sf = vecmax(abs(same_far))
    let sn = vecmax(abs(same_near))
    let fl = vecmax(abs(flip_far))
    let sf_lo = vecmin(same_far)
    let sf_hi = vecmax(same_far)
    let sn_lo = vecmin(same_near)
    let sn_hi = vecmax(same_near)
    setplot $res
    let sf = {$tl}.sf
    let sn = {$tl}.sn
    let fl = {$tl}.fl
    let sf_lo = {$tl}.sf_lo
    let sf_hi = {$tl}.sf_hi
    let sn_lo = {$tl}.sn_lo
    let sn_hi = {$tl}.sn_hi
    destroy $tl
    destroy $tp
    echo victim $&level code $&code same-sign far $&sf_lo $&sf_hi near $&sn_lo $&sn_hi flipping far $&fl mV
    let name_code = code
    if level = 0
      echo same_far_low_code$&name_code = $&sf
    else
      echo same_far_high_code$&name_code = $&sf
    end
    if sf > worst_far
      let worst_far = sf
    end
    if sn > worst_near
      let worst_near = sn
    end
    if (code = 0) & (fl > worst_flip)
      let worst_flip = fl
    end
    if (code = 0) & (sf > worst_far0)
      let worst_far0 = sf
    end
    if (code = 0) & (sn > worst_near0)
      let worst_near0 = sn
    end
    let ci = ci + 1
  end
  let level = level + 1
end

echo same_sign_far_code0_mv = $&worst_far0
echo same_sign_near_code0_mv = $&worst_near0
echo same_sign_far_mv = $&worst_far
echo same_sign_near_mv = $&worst_near
echo flip_far_code0_mv = $&worst_flip
quit 0
.endc

.end
