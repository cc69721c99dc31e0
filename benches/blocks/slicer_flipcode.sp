slicer_flipcode -- trim code at which the slicer decision flips
* =============================================================================
* slicer_flipcode.sp -- trim code search at one input level
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

.param level = 0.112

* supplies
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdrv}

* clock: 40 ps source edges into a kit inverter, one rising edge near 0.13 ns
* and a long high phase, so that inputs within a microvolt still settle
Vcks  cks  0 pulse({vdd} 0 0.1n 40p 40p 900p 2n)
XCKn  ck   cks 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKp  ck   cks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* wire level through a 76 ohm termination onto the pad
Vin   ins  0 {level}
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
let vi = v(inp)
set vrefv = "$&vr"
set vinv = "$&vi"
echo "input level $vinv V, reference $vrefv V"
destroy all

* Seven-bit search over u = code + 64, most significant trial first. A trial
* that still decides 1 keeps its bit, so u ends on the largest code at which
* the input reads above the threshold.
set u = 0
set weight = 64
set failed = 0
repeat 7
  let trial = $u + $weight
  let code = trial - 64
  set trialv = "$&trial"
  set codev = "$&code"

  * sign and magnitude onto the code sources
  let m = abs(code)
  let b = $vsupv*(code lt 0)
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

  * one decision, read 850 ps after the clock edge while ck is still high
  tran 2p 1.0n
  let qe = v(q)[length(v(q))-1]
  let qbe = v(qb)[length(v(qb))-1]
  let one = (qe gt 0.8*$vsupv) * (qbe lt 0.2*$vsupv)
  let zero = (qe lt 0.2*$vsupv) * (qbe gt 0.8*$vsupv)
  let readable = one + zero
  if readable eq 0
    echo "Error: no clean decision at code $codev (q $&qe V, qb $&qbe V)"
    set failed = 1
  end
  if one eq 1
    set u = $trialv
  end
  destroy all
  let half = $weight/2
  set weight = "$&half"
end

let result = $u - 64
if $failed eq 0
  if $u eq 0
    echo "Error: the input reads below the threshold even at code -63"
  end
  if $u eq 127
    echo "Error: the input reads above the threshold even at code 63"
  end
  if ($u gt 0) and ($u lt 127)
    echo "flip_code = $&result"
  end
end
.endc

.end
