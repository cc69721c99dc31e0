slicer_trim -- input-referred trim shift of every code
* =============================================================================
* slicer_trim.sp -- trim DAC transfer seen at the slicer input
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

* supplies
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdrv}

* clock: 40 ps source edges into a kit inverter, one rising edge near 0.13 ns
* and a long high phase, so that inputs within a microvolt still settle
Vcks  cks  0 pulse({vdd} 0 0.1n 40p 40p 900p 2n)
XCKn  ck   cks 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKp  ck   cks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* wire level through a 76 ohm termination onto the pad
Vin   ins  0 0.112
Rterm ins  inp 76
Xpad  inp  vdd 0 pad_esd

* reference
Xref  vdrv 0 vref vdd 0 rx_reference

* trim code, sign bit first
V6    k6 0 0
V5    k5 0 0
V4    k4 0 0
V3    k3 0 0
V2    k2 0 0
V1    k1 0 0
V0    k0 0 0
Xdac  k6 k5 k4 k3 k2 k1 k0 trimp trimn vdd 0 rx_trim_dac

* slicer, q loaded by a deserializer input estimate
Xslc  inp vref ck trimp trimn q qb vdd 0 rx_slicer
Cdes  q 0 5f

.control
set num_threads=1

op
let vsup = v(vdd)
set vsupv = "$&vsup"
let vr = v(vref)
set vrefv = "$&vr"
* the pad sits below the source by the ESD leakage times 76 ohm
let drop = v(ins) - v(inp)
set dropv = "$&drop"
destroy all

* flip points by signed code at index code + 63, and the flip of -0 (code6
* set, magnitude zero)
setplot const
let flip = 0*vector(127)
let negzero = 0
let ends = 0*vector(2)
let failures = 0

* Codes in the order 0, 1 .. 63, -1 .. -63, -0. Each search brackets the
* point predicted from the last step and bisects seven times (31 uV). A flip
* outside the bracket is searched again over 24 mV, and fails after that.
let k = 0
while k lt 128
  if k eq 0
    let code = 0
    let negative = 0
    let centre = 0
    let span = 0.15
  end
  if (k gt 0) and (k lt 64)
    let code = k
    let negative = 0
  end
  if (k gt 63) and (k lt 127)
    let code = 63 - k
    let negative = 1
  end
  if k eq 127
    let code = 0
    let negative = 1
    let centre = flip[63]
  end
  if (k eq 1) or (k eq 64)
    let centre = flip[63] + 1.55e-3*(code)
  end
  if ((k gt 1) and (k lt 64)) or ((k gt 64) and (k lt 127))
    let last = code + 63 - 1 + 2*negative
    let before = code + 63 - 2 + 4*negative
    let centre = 2*flip[last] - flip[before]
  end
  if k gt 0
    let span = 2e-3
  end

  * sign and magnitude onto the code sources
  let m = abs(code)
  let b = $vsupv*negative
  alter v6 dc = b
  let b = floor(m/32)
  let m = m - 32*b
  let b = b*$vsupv
  alter v5 dc = b
  let b = floor(m/16)
  let m = m - 16*b
  let b = b*$vsupv
  alter v4 dc = b
  let b = floor(m/8)
  let m = m - 8*b
  let b = b*$vsupv
  alter v3 dc = b
  let b = floor(m/4)
  let m = m - 4*b
  let b = b*$vsupv
  alter v2 dc = b
  let b = floor(m/2)
  let m = m - 2*b
  let b = b*$vsupv
  alter v1 dc = b
  let b = m*$vsupv
  alter v0 dc = b

  let attempt = 0
  let found = 0
  while (found eq 0) and (attempt lt 2)
    let lo = centre - span
    let hi = centre + span
    let steps = 7 + 7*(k eq 0) + 3*attempt
    let n = 0
    while n lt steps
      let mid = (lo + hi)/2
      let level = $vrefv + mid + $dropv
      alter vin dc = level
      tran 2p 1.0n
      let ends[0] = v(q)[length(v(q))-1]
      let ends[1] = v(qb)[length(v(qb))-1]
      destroy all
      let one = (ends[0] gt 0.8*$vsupv) * (ends[1] lt 0.2*$vsupv)
      let zero = (ends[0] lt 0.2*$vsupv) * (ends[1] gt 0.8*$vsupv)
      if (one + zero) eq 0
        echo "Error: no clean decision at code $&code, offset $&mid V"
        let failures = failures + 1
      end
      if one eq 1
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let found = (lo gt centre - span) and (hi lt centre + span)
    let attempt = attempt + 1
    let span = 12e-3
  end
  if found eq 0
    echo "Error: no flip within 12 mV of the prediction at code $&code"
    let failures = failures + 1
  end
  if k lt 127
    let flip[code + 63] = (lo + hi)/2
  else
    let negzero = (lo + hi)/2
  end
  let k = k + 1
end

* shifts from code 0, figures in mV and LSB
let shift = 1e3*(flip - flip[63])
let step = shift[1,126] - shift[0,125]
let lsb = (shift[126] - shift[0])/126
let dnl = step/lsb - 1
let trim_offset_code0_mv = 1e3*flip[63]
let trim_shift_negzero_mv = 1e3*(negzero - flip[63])
let trim_fs_pos_mv = shift[126]
let trim_fs_neg_mv = -shift[0]
let trim_lsb_pos_mv = shift[126]/63
let trim_lsb_neg_mv = -shift[0]/63
let trim_lsb_mv = lsb
let trim_step_min_mv = vecmin(step)
let trim_step_max_mv = vecmax(step)
let trim_monotonic = vecmin(step) gt 0
let trim_dnl_max_lsb = vecmax(abs(dnl))
let trim_search_errors = failures

echo "trim_offset_code0_mv = $&trim_offset_code0_mv"
echo "trim_shift_negzero_mv = $&trim_shift_negzero_mv"
echo "trim_fs_pos_mv = $&trim_fs_pos_mv"
echo "trim_fs_neg_mv = $&trim_fs_neg_mv"
echo "trim_lsb_pos_mv = $&trim_lsb_pos_mv"
echo "trim_lsb_neg_mv = $&trim_lsb_neg_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_monotonic = $&trim_monotonic"
echo "trim_dnl_max_lsb = $&trim_dnl_max_lsb"
echo "trim_search_errors = $&trim_search_errors"

* shift against signed code, for the datasheet
let signed_code = vector(127) - 63
set nobreak
print signed_code shift > slicer_trim_shift.txt
.endc

.end
