driver alone bench -- modal range of the drawn driver into kit resistors
* =============================================================================
* driver_alone.sp -- modal range of the drawn driver into kit resistors
* =============================================================================
*
* Two pairs share the data, one at code zero and one at full code. Each pair
* drives the shunts and bridge of the near-end termination, drawn here from the
* kit's resistors, and has its own 0.4 V rail through the package. The range
* is the shift of the odd-mode pad voltage's mid-crossing from code zero to
* full code, for a rising and a falling edge of a with b low. Only the odd
* units move the odd mode on such an edge, and the even mode, which the other
* driver bench subtracts, is left out here because the drawn driver's even
* mode pauses near its mid-level, where a crossing jumps.

* The gate-low rail's block is not drawn, so its schematic is included here.
.include $ROOT/blocks/tx_gate_bias.spice

* supplies
Vdd     vdd    0      {vdd}
Vpkga   pkga   0      {vdrv}
Rpkga   pkga   pkgla  0.1
Lpkga   pkgla  vdrva  0.5n
Vpkgb   pkgb   0      {vdrv}
Rpkgb   pkgb   pkglb  0.1
Lpkgb   pkglb  vdrvb  0.5n
Xvgla   vgla   vdrva  vdd  0  tx_gate_bias
Xvglb   vglb   vdrvb  vdd  0  tx_gate_bias

* data, 40 ps edges through an estimate of the final multiplexer's output
Va      a_s    0      dc 0      pwl(0 0 50p 0 90p {vdd} 1000p {vdd} 1040p 0)
Vab     ab_s   0      dc {vdd}  pwl(0 {vdd} 50p {vdd} 90p 0 1000p 0 1040p {vdd})
Ra      a_s    a      300
Rab     ab_s   ab     300
Rb      b      0      300
Rbb     bb     vdd    300

* pair at code zero
XA0     a ab b bb 0 0 0 0 0 w0a vdrva vgla vdd 0  tx_driver
XA1     b bb a ab 0 0 0 0 0 w1a vdrva vgla vdd 0  tx_driver

* pair at full code
XB0     a ab b bb vdd vdd vdd vdd vdd w0b vdrvb vglb vdd 0  tx_driver
XB1     b bb a ab vdd vdd vdd vdd vdd w1b vdrvb vglb vdd 0  tx_driver

* terminations from the kit's poly, as the slice's near end
XRA1    w0a 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRA2    w0a 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRA3    w1a 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRA4    w1a 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRA5    w0a w1a 0  sky130_fd_pr__res_high_po w=5.73 l=4.37
XRB1    w0b 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRB2    w0b 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRB3    w1b 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRB4    w1b 0   0  sky130_fd_pr__res_high_po w=5.73 l=1.40
XRB5    w0b w1b 0  sky130_fd_pr__res_high_po w=5.73 l=4.37
Cpa0    w0a 0  200f
Cpa1    w1a 0  200f
Cpb0    w0b 0  200f
Cpb1    w1b 0  200f

.control
set num_threads=1
option klu
tran 2p 1700p

let odda  = v(w0a) - v(w1a)
let oddb  = v(w0b) - v(w1b)

* rising edge from 50 ps, falling edge from 1 ns, each settled 600 ps on
let failed = 0
let range = vector(2)
let starts = vector(2)
let starts[0] = 50e-12
let starts[1] = 1000e-12
let k = 0
while k < 2
  let t_from = starts[k]
  let t_to = t_from + 600e-12
  let crossing = vector(2)
  let j = 0
  foreach mode odda oddb
    let v_from = 10
    let v_to = 10
    meas tran v_from find $mode at=$&t_from > /dev/null
    meas tran v_to find $mode at=$&t_to > /dev/null
    let failed = failed + (v_from gt 5) + (v_to gt 5) + (abs(v_to - v_from) lt 0.01)
    let v_mid = (v_from + v_to) / 2
    let t_mid = -1
    meas tran t_mid when $mode=v_mid cross=1 td=$&t_from > /dev/null
    let failed = failed + (t_mid lt 0)
    let crossing[j] = t_mid
    let j = j + 1
  end
  let range[k] = 1e12 * (crossing[1] - crossing[0])
  let k = k + 1
end
if failed > 0
  echo Error: an odd-mode level or crossing was not found
  quit 1
end
echo rising and falling ranges in ps: $&range
let modal_range_ps = vecmin(range)
print modal_range_ps
quit 0
.endc
.end
