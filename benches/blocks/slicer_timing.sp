slicer_timing -- slicer clock-to-q, sensitivity, kickback and supply current
* =============================================================================
* slicer_timing.sp -- slicer speed, sensitivity, kickback and current
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

* supplies, the slicer on its own source
Vdds  vdds 0 {vdd}
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdrv}

* clock: 1 GHz, 40 ps source edges into a kit inverter, rising near 0.15 ns
Vcks  cks  0 pulse({vdd} 0 0.1n 40p 40p 460p 1n)
XCKn  ckd  cks 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKp  ckd  cks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Vckp  ckd  ck  0

* Wire level: base, plus a step to the previous bit's level that ends during
* the first reset phase, plus an alternating pattern for the current run.
Vbase base 0 0.112
Vpre  pre  0 0
Vshp  shape 0 pulse(1 0 0.75n 100p 100p 10n 20n)
Valt  alt  0 0
Vsqr  square 0 pulse(1 -1 0.75n 100p 100p 0.9n 2n)
Bwire ins  0 v = v(base) + v(pre)*v(shape) + v(alt)*v(square)
Rterm ins  inp 76
Xpad  inp  vdd 0 pad_esd

* reference
Xref  vdrv 0 vref vdd 0 rx_reference

* trim code zero
V6    k6 0 0
V5    k5 0 0
V4    k4 0 0
V3    k3 0 0
V2    k2 0 0
V1    k1 0 0
V0    k0 0 0
Xdac  k6 k5 k4 k3 k2 k1 k0 trimp trimn vdd 0 rx_trim_dac

* slicer, q loaded by a deserializer input estimate
Xslc  inp vref ck trimp trimn q qb vdds 0 rx_slicer
Cdes  q 0 5f

.control
set num_threads=1

op
let vsup = v(vdd)
set vsupv = "$&vsup"
let vr = v(vref)
set vrefv = "$&vr"
let drop = v(base) - v(inp)
set dropv = "$&drop"
let idrv = -1e6*i(vdrv)
set idrvv = "$&idrv"
destroy all

setplot const
let ends = 0*vector(2)
let failures = 0

* =============================================================================
* Threshold at code zero: single decisions read 450 ps after the edge, the
* side that leads counts, 18 bisections over +-150 mV
* =============================================================================
let lo = -0.15
let hi = 0.15
let n = 0
while n lt 18
  let mid = (lo + hi)/2
  let level = $vrefv + mid + $dropv
  alter vbase dc = level
  tran 2p 0.6n
  let ends[0] = v(q)[length(v(q))-1]
  let ends[1] = v(qb)[length(v(qb))-1]
  destroy all
  if ends[0] gt ends[1]
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let threshold = (lo + hi)/2
let slicer_offset_mv = 1e3*threshold
echo "slicer_offset_mv = $&slicer_offset_mv"

* =============================================================================
* Hysteresis: threshold after a -20 mV bit less the threshold after a +20 mV
* bit, 14 bisections over +-2 mV each, decision read at 1.75 ns
* =============================================================================
let after = 0*vector(2)
let p = 0
while p lt 2
  let lo = threshold - 2e-3
  let hi = threshold + 2e-3
  let n = 0
  while n lt 14
    let mid = (lo + hi)/2
    let level = $vrefv + mid + $dropv
    let previous = 20e-3*(2*p - 1) + threshold - mid
    alter vbase dc = level
    alter vpre dc = previous
    tran 2p 1.75n
    let ends[0] = v(q)[length(v(q))-1]
    let ends[1] = v(qb)[length(v(qb))-1]
    destroy all
    if ends[0] gt ends[1]
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let after[p] = (lo + hi)/2
  let p = p + 1
end
let slicer_hysteresis_uv = 1e6*(after[0] - after[1])
echo "slicer_hysteresis_uv = $&slicer_hysteresis_uv"

* =============================================================================
* Clock-to-q, each input after a -+20 mV bit of the other sign, from the
* threshold that follows such a bit
* =============================================================================
let ckq = 0*vector(4)
let inputs = vector(4)
let inputs[0] = 2e-3
let inputs[1] = -2e-3
let inputs[2] = 20e-3
let inputs[3] = -20e-3
let j = 0
while j lt 4
  let vd = inputs[j]
  let centre = after[0]*(vd gt 0) + after[1]*(vd lt 0)
  let level = $vrefv + centre + $dropv + vd
  let previous = -20e-3*(vd gt 0) + 20e-3*(vd lt 0) + threshold - centre - vd
  alter vbase dc = level
  alter vpre dc = previous
  tran 1p 1.75n
  meas tran tck when v(ck)=$vsupv/2 rise=2
  meas tran tq when v(q)=$vsupv/2 cross=1 td=1.0n
  let ckq[j] = 1e12*(tq - tck)
  let ends[0] = v(q)[length(v(q))-1]
  destroy all
  if ((ends[0] gt $vsupv/2) ne (vd gt 0))
    echo "Error: wrong decision for $&vd V"
    let failures = failures + 1
  end
  let j = j + 1
end
let slicer_ckq_2mv_ps = vecmax(ckq[0,1])
let slicer_ckq_20mv_ps = vecmax(ckq[2,3])
let ckq_2mv_rise = ckq[0]
let ckq_2mv_fall = ckq[1]
let ckq_20mv_rise = ckq[2]
let ckq_20mv_fall = ckq[3]
echo "slicer_ckq_2mv_rise_ps = $&ckq_2mv_rise"
echo "slicer_ckq_2mv_fall_ps = $&ckq_2mv_fall"
echo "slicer_ckq_20mv_rise_ps = $&ckq_20mv_rise"
echo "slicer_ckq_20mv_fall_ps = $&ckq_20mv_fall"
echo "slicer_ckq_2mv_ps = $&slicer_ckq_2mv_ps"
echo "slicer_ckq_20mv_ps = $&slicer_ckq_20mv_ps"

* =============================================================================
* Sensitivity: smallest input beyond the threshold, after a 20 mV bit of the
* other sign, that puts q on the right side within 500 ps of the clock edge.
* Ten bisections on a log scale from 1 uV to 20 mV, each polarity.
* =============================================================================
let sens = 0*vector(2)
let p = 0
while p lt 2
  let polarity = 1 - 2*p
  let lo = ln(1e-6)
  let hi = ln(20e-3)
  let n = 0
  while n lt 11
    let mid = (lo + hi)/2
    if n eq 0
      let mid = hi
    end
    let vd = polarity*exp(mid)
    let level = $vrefv + after[p] + $dropv + vd
    let previous = -20e-3*polarity + threshold - after[p] - vd
    alter vbase dc = level
    alter vpre dc = previous
    tran 1p 1.75n
    meas tran tck when v(ck)=$vsupv/2 rise=2
    let t500 = tck + 500e-12
    meas tran qlate find v(q) at=$&t500
    let ends[0] = qlate
    destroy all
    let right = (ends[0] gt $vsupv/2) eq (polarity gt 0)
    if n eq 0
      if right eq 0
        echo "Error: 20 mV is not resolved within 500 ps"
        let failures = failures + 1
      end
    else
      if right eq 1
        let hi = mid
      else
        let lo = mid
      end
    end
    let n = n + 1
  end
  let sens[p] = exp(hi)
  let p = p + 1
end
let slicer_sensitivity_uv = 1e6*vecmax(sens)
let sens_pos = 1e6*sens[0]
let sens_neg = 1e6*sens[1]
echo "slicer_sensitivity_pos_uv = $&sens_pos"
echo "slicer_sensitivity_neg_uv = $&sens_neg"
echo "slicer_sensitivity_uv = $&slicer_sensitivity_uv"

* =============================================================================
* Kickback and clock load: steady +20 mV input, 1 GHz clock
* =============================================================================
let level = $vrefv + threshold + $dropv + 20e-3
alter vbase dc = level
alter vpre dc = 0
tran 1p 4.2n
meas tran inp_before find v(inp) at=3.1n
meas tran inp_max max v(inp) from=3.1n to=4.1n
meas tran inp_min min v(inp) from=3.1n to=4.1n
meas tran ref_max max v(vref) from=2.1n to=4.1n
meas tran ref_min min v(vref) from=2.1n to=4.1n
meas tran ck_rise integ i(vckp) from=3.0n to=3.45n
meas tran ck_fall integ i(vckp) from=3.45n to=4.0n
let kick_up = 1e3*(inp_max - inp_before)
let kick_down = 1e3*(inp_before - inp_min)
let slicer_kick_pad_mv = kick_up*(kick_up ge kick_down) + kick_down*(kick_down gt kick_up)
let slicer_kick_pad_pp_mv = 1e3*(inp_max - inp_min)
let slicer_kick_ref_pp_mv = 1e3*(ref_max - ref_min)
let slicer_ck_cap_ff = 1e15*(ck_rise - ck_fall)/(2*$vsupv)
echo "slicer_kick_pad_mv = $&slicer_kick_pad_mv"
echo "slicer_kick_pad_pp_mv = $&slicer_kick_pad_pp_mv"
echo "slicer_kick_ref_pp_mv = $&slicer_kick_ref_pp_mv"
echo "slicer_ck_cap_ff = $&slicer_ck_cap_ff"
destroy all

* =============================================================================
* Slicer supply current, +-20 mV bits alternating at 1 GHz
* =============================================================================
let level = $vrefv + threshold + $dropv
alter vbase dc = level
alter valt dc = 20e-3
tran 1p 4.2n
meas tran charge integ i(vdds) from=2.1n to=4.1n
let slicer_idd_ua = -1e6*charge/2e-9
echo "slicer_idd_ua = $&slicer_idd_ua"
destroy all

* =============================================================================
* Static currents: trim DAC at full scale, reference
* =============================================================================
alter v5 dc = $vsupv
alter v4 dc = $vsupv
alter v3 dc = $vsupv
alter v2 dc = $vsupv
alter v1 dc = $vsupv
alter v0 dc = $vsupv
op
let trim_dac_idd_ua = -1e6*i(vdd)
echo "trim_dac_idd_ua = $&trim_dac_idd_ua"
destroy all
echo "reference_idrv_ua = $idrvv"
echo "timing_search_errors = $&failures"
.endc

.end
