droop bench -- 0.4 V rail of eight encoded drivers on PRBS7
* =============================================================================
* droop.sp -- VDRV ripple of the bus through the package
* =============================================================================

.include $ROOT/blocks/tx_driver_straps.spice
.include $ROOT/channel/channel_pair_30mm.spice

* -----------------------------------------------------------------------------
* supplies, 0.4 V rail through the package
* -----------------------------------------------------------------------------
Vdd     vdd      0         {vdd}
Vpkg    pkg      0         {vdrv}
Rpkg    pkg      pkgl      0.1
Lpkg    pkgl     vdrv_die  0.5n

* decoupling, one vdrv_decap a wire
Xdecap0 vdrv_die 0  vdrv_decap
Xdecap1 vdrv_die 0  vdrv_decap
Xdecap2 vdrv_die 0  vdrv_decap
Xdecap3 vdrv_die 0  vdrv_decap
Xdecap4 vdrv_die 0  vdrv_decap
Xdecap5 vdrv_die 0  vdrv_decap
Xdecap6 vdrv_die 0  vdrv_decap
Xdecap7 vdrv_die 0  vdrv_decap

* gate-low rail of the sub-drivers, one for the bus
Xvgl    vgl      vdrv_die  vdd  0  tx_gate_bias

* -----------------------------------------------------------------------------
* 2 GHz bit clock
* -----------------------------------------------------------------------------
* A NAND ring of two 250 ps transitions, so every edge falls on exact event
* times. The analog start ramp is converted once and only releases the ring.
Vstart  start_a  0  pwl(0 0 100p 0 140p {vdd})
Astart  [start_a] [start] start_bridge
Aring   [start bit_clock] bit_clock ring

.model start_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model ring         d_nand(rise_delay=250p fall_delay=250p)

* -----------------------------------------------------------------------------
* PRBS7 data, x^7 + x^6 + 1
* -----------------------------------------------------------------------------
* One Fibonacci register a wire. Register r0..r6 holds the next seven bits and
* r0 is sent, so each register starts from the seven bits of the lane's
* sequence (seed 1111111, sent first) at its own shift. Wire w of pair p is
* shifted by 16p + 64w bits, the shifts of the lane bench's own pair and of
* the three pairs it draws as currents. XSPICE flops and gates take 1 ns of
* delay unless told, which would hold a bit for three clock periods.
.model flop0        d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model flop1        d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model feedback     d_xor(rise_delay=1p fall_delay=1p)
.model data_bridge  dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)

* True and complement come from one flop's outputs and edges, and enter the
* drivers through 300 ohm, an estimate of the final multiplexer's output.
* pair 0 wire 0, shift 0, seed 1111111
A00r0  d00r1  bit_clock NULL NULL d00r0  d00n   flop1
A00r1  d00r2  bit_clock NULL NULL d00r1  NULL   flop1
A00r2  d00r3  bit_clock NULL NULL d00r2  NULL   flop1
A00r3  d00r4  bit_clock NULL NULL d00r3  NULL   flop1
A00r4  d00r5  bit_clock NULL NULL d00r4  NULL   flop1
A00r5  d00r6  bit_clock NULL NULL d00r5  NULL   flop1
A00r6  d00f   bit_clock NULL NULL d00r6  NULL   flop1
A00x   [d00r0 d00r1] d00f  feedback
A00o   [d00r0 d00n] [q00_s q00b_s]  data_bridge
Rq00   q00_s  q00   300
Rq00b  q00b_s q00b  300

* pair 0 wire 1, shift 64, seed 0001110
A01r0  d01r1  bit_clock NULL NULL d01r0  d01n   flop0
A01r1  d01r2  bit_clock NULL NULL d01r1  NULL   flop0
A01r2  d01r3  bit_clock NULL NULL d01r2  NULL   flop0
A01r3  d01r4  bit_clock NULL NULL d01r3  NULL   flop1
A01r4  d01r5  bit_clock NULL NULL d01r4  NULL   flop1
A01r5  d01r6  bit_clock NULL NULL d01r5  NULL   flop1
A01r6  d01f   bit_clock NULL NULL d01r6  NULL   flop0
A01x   [d01r0 d01r1] d01f  feedback
A01o   [d01r0 d01n] [q01_s q01b_s]  data_bridge
Rq01   q01_s  q01   300
Rq01b  q01b_s q01b  300

* pair 1 wire 0, shift 16, seed 0001100
A10r0  d10r1  bit_clock NULL NULL d10r0  d10n   flop0
A10r1  d10r2  bit_clock NULL NULL d10r1  NULL   flop0
A10r2  d10r3  bit_clock NULL NULL d10r2  NULL   flop0
A10r3  d10r4  bit_clock NULL NULL d10r3  NULL   flop1
A10r4  d10r5  bit_clock NULL NULL d10r4  NULL   flop1
A10r5  d10r6  bit_clock NULL NULL d10r5  NULL   flop0
A10r6  d10f   bit_clock NULL NULL d10r6  NULL   flop0
A10x   [d10r0 d10r1] d10f  feedback
A10o   [d10r0 d10n] [q10_s q10b_s]  data_bridge
Rq10   q10_s  q10   300
Rq10b  q10b_s q10b  300

* pair 1 wire 1, shift 80, seed 1011010
A11r0  d11r1  bit_clock NULL NULL d11r0  d11n   flop1
A11r1  d11r2  bit_clock NULL NULL d11r1  NULL   flop0
A11r2  d11r3  bit_clock NULL NULL d11r2  NULL   flop1
A11r3  d11r4  bit_clock NULL NULL d11r3  NULL   flop1
A11r4  d11r5  bit_clock NULL NULL d11r4  NULL   flop0
A11r5  d11r6  bit_clock NULL NULL d11r5  NULL   flop1
A11r6  d11f   bit_clock NULL NULL d11r6  NULL   flop0
A11x   [d11r0 d11r1] d11f  feedback
A11o   [d11r0 d11n] [q11_s q11b_s]  data_bridge
Rq11   q11_s  q11   300
Rq11b  q11b_s q11b  300

* pair 2 wire 0, shift 32, seed 1110010
A20r0  d20r1  bit_clock NULL NULL d20r0  d20n   flop1
A20r1  d20r2  bit_clock NULL NULL d20r1  NULL   flop1
A20r2  d20r3  bit_clock NULL NULL d20r2  NULL   flop1
A20r3  d20r4  bit_clock NULL NULL d20r3  NULL   flop0
A20r4  d20r5  bit_clock NULL NULL d20r4  NULL   flop0
A20r5  d20r6  bit_clock NULL NULL d20r5  NULL   flop1
A20r6  d20f   bit_clock NULL NULL d20r6  NULL   flop0
A20x   [d20r0 d20r1] d20f  feedback
A20o   [d20r0 d20n] [q20_s q20b_s]  data_bridge
Rq20   q20_s  q20   300
Rq20b  q20b_s q20b  300

* pair 2 wire 1, shift 96, seed 1000110
A21r0  d21r1  bit_clock NULL NULL d21r0  d21n   flop1
A21r1  d21r2  bit_clock NULL NULL d21r1  NULL   flop0
A21r2  d21r3  bit_clock NULL NULL d21r2  NULL   flop0
A21r3  d21r4  bit_clock NULL NULL d21r3  NULL   flop0
A21r4  d21r5  bit_clock NULL NULL d21r4  NULL   flop1
A21r5  d21r6  bit_clock NULL NULL d21r5  NULL   flop1
A21r6  d21f   bit_clock NULL NULL d21r6  NULL   flop0
A21x   [d21r0 d21r1] d21f  feedback
A21o   [d21r0 d21n] [q21_s q21b_s]  data_bridge
Rq21   q21_s  q21   300
Rq21b  q21b_s q21b  300

* pair 3 wire 0, shift 48, seed 1101010
A30r0  d30r1  bit_clock NULL NULL d30r0  d30n   flop1
A30r1  d30r2  bit_clock NULL NULL d30r1  NULL   flop1
A30r2  d30r3  bit_clock NULL NULL d30r2  NULL   flop0
A30r3  d30r4  bit_clock NULL NULL d30r3  NULL   flop1
A30r4  d30r5  bit_clock NULL NULL d30r4  NULL   flop0
A30r5  d30r6  bit_clock NULL NULL d30r5  NULL   flop1
A30r6  d30f   bit_clock NULL NULL d30r6  NULL   flop0
A30x   [d30r0 d30r1] d30f  feedback
A30o   [d30r0 d30n] [q30_s q30b_s]  data_bridge
Rq30   q30_s  q30   300
Rq30b  q30b_s q30b  300

* pair 3 wire 1, shift 112, seed 1110011
A31r0  d31r1  bit_clock NULL NULL d31r0  d31n   flop1
A31r1  d31r2  bit_clock NULL NULL d31r1  NULL   flop1
A31r2  d31r3  bit_clock NULL NULL d31r2  NULL   flop1
A31r3  d31r4  bit_clock NULL NULL d31r3  NULL   flop0
A31r4  d31r5  bit_clock NULL NULL d31r4  NULL   flop0
A31r5  d31r6  bit_clock NULL NULL d31r5  NULL   flop1
A31r6  d31f   bit_clock NULL NULL d31r6  NULL   flop1
A31x   [d31r0 d31r1] d31f  feedback
A31o   [d31r0 d31n] [q31_s q31b_s]  data_bridge
Rq31   q31_s  q31   300
Rq31b  q31b_s q31b  300

* -----------------------------------------------------------------------------
* modal code zero
* -----------------------------------------------------------------------------
Vcode   code_s   0     dc 0
Rcode   code_s   code  1k

* -----------------------------------------------------------------------------
* encoded drivers with straps, partner inputs exchanged
* -----------------------------------------------------------------------------
Xdrv00  q00 q00b q01 q01b code code code code code pad00 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv01  q01 q01b q00 q00b code code code code code pad01 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv10  q10 q10b q11 q11b code code code code code pad10 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv11  q11 q11b q10 q10b code code code code code pad11 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv20  q20 q20b q21 q21b code code code code code pad20 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv21  q21 q21b q20 q20b code code code code code pad21 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv30  q30 q30b q31 q31b code code code code code pad30 vdrv_die vgl vdd 0  tx_driver_straps
Xdrv31  q31 q31b q30 q30b code code code code code pad31 vdrv_die vgl vdd 0  tx_driver_straps

* -----------------------------------------------------------------------------
* near ends, 30 mm pairs, far ends on the receiving die's ground
* -----------------------------------------------------------------------------
Xpad00  pad00 vdd 0          pad_esd
Xpad01  pad01 vdd 0          pad_esd
Xpad10  pad10 vdd 0          pad_esd
Xpad11  pad11 vdd 0          pad_esd
Xpad20  pad20 vdd 0          pad_esd
Xpad21  pad21 vdd 0          pad_esd
Xpad30  pad30 vdd 0          pad_esd
Xpad31  pad31 vdd 0          pad_esd
Xtermn0 pad00 pad01 0        pi_termination
Xtermn1 pad10 pad11 0        pi_termination
Xtermn2 pad20 pad21 0        pi_termination
Xtermn3 pad30 pad31 0        pi_termination

Xline0  pad00 pad01 far00 far01 0 vss_rx  channel_pair_30mm
Xline1  pad10 pad11 far10 far11 0 vss_rx  channel_pair_30mm
Xline2  pad20 pad21 far20 far21 0 vss_rx  channel_pair_30mm
Xline3  pad30 pad31 far30 far31 0 vss_rx  channel_pair_30mm

Vdd_rx  vdd_rx vss_rx        {vdd}
Xfar00  far00 vdd_rx vss_rx  pad_esd
Xfar01  far01 vdd_rx vss_rx  pad_esd
Xfar10  far10 vdd_rx vss_rx  pad_esd
Xfar11  far11 vdd_rx vss_rx  pad_esd
Xfar20  far20 vdd_rx vss_rx  pad_esd
Xfar21  far21 vdd_rx vss_rx  pad_esd
Xfar30  far30 vdd_rx vss_rx  pad_esd
Xfar31  far31 vdd_rx vss_rx  pad_esd
Xtermf0 far00 far01 vss_rx   pi_termination
Xtermf1 far10 far11 vss_rx   pi_termination
Xtermf2 far20 far21 vss_rx   pi_termination
Xtermf3 far30 far31 vss_rx   pi_termination

.control
set num_threads=1
save v(vdrv_die) i(vpkg) v(vgl)
+ v(pad00) v(pad01) v(pad10) v(pad11) v(pad20) v(pad21) v(pad30) v(pad31)
+ v(xdrv00.vdrv_cell) v(xdrv01.vdrv_cell) v(xdrv10.vdrv_cell) v(xdrv11.vdrv_cell)
+ v(xdrv20.vdrv_cell) v(xdrv21.vdrv_cell) v(xdrv30.vdrv_cell) v(xdrv31.vdrv_cell)

* The kit's pad diodes carry about 1e-11 ohm of series resistance, whose
* stamps stop KLU with "timestep too small". Zeroing it moves no figure.
foreach pad xpad00 xpad01 xpad10 xpad11 xpad20 xpad21 xpad30 xpad31 xfar00 xfar01 xfar10 xfar11 xfar20 xfar21 xfar30 xfar31
  altermod {$pad}.xd1:ndiode rs=0
  altermod {$pad}.xd2:pdiode rs=0
end

* -----------------------------------------------------------------------------
* transient, one PRBS7 period after start-up
* -----------------------------------------------------------------------------
* The window opens at 12 ns, about seven decay times of the package loop
* (0.6 ohm of package and decoupling resistance in 0.5 nH gives 1.7 ns), so
* the step from the seed states' current to the mean has died out. The rail
* repeats every 127 bits after that, so one period holds every peak.
let ui = 500e-12
let window_from = 12e-9
let window_to = window_from + 127 * ui

option klu
tran 20p 76n
let last = length(time) - 1
let t_end = time[last]
if t_end < window_to
  echo Error: transient ended at $&t_end s before the window closed
  quit 1
end

* -----------------------------------------------------------------------------
* rail at the drivers' VDRV pins, a failed measurement left negative
* -----------------------------------------------------------------------------
let rail_pp = -1
let rail_mean = -1
let rail_min = -1
let current = 1
meas tran rail_pp pp v(vdrv_die) from=$&window_from to=$&window_to > /dev/null
meas tran rail_mean avg v(vdrv_die) from=$&window_from to=$&window_to > /dev/null
meas tran rail_min min v(vdrv_die) from=$&window_from to=$&window_to > /dev/null
meas tran current avg i(vpkg) from=$&window_from to=$&window_to > /dev/null
if rail_pp <= 0 | rail_mean <= 0 | rail_min <= 0 | current >= 0
  echo Error: a rail or supply current measurement failed
  quit 1
end

* -----------------------------------------------------------------------------
* inside the straps, worst driver
* -----------------------------------------------------------------------------
let cell_pp = 0
foreach driver xdrv00 xdrv01 xdrv10 xdrv11 xdrv20 xdrv21 xdrv30 xdrv31
  let ripple = -1
  meas tran ripple pp v({$driver}.vdrv_cell) from=$&window_from to=$&window_to > /dev/null
  if ripple <= 0
    echo Error: no rail ripple measured inside $driver
    quit 1
  end
  if ripple > cell_pp
    let cell_pp = ripple
  end
end

* -----------------------------------------------------------------------------
* gate-low rail, PRBS7 against the steady seed states of the operating point
* -----------------------------------------------------------------------------
let vgl_pp = -1
let vgl_mean = -1
meas tran vgl_pp pp v(vgl) from=$&window_from to=$&window_to > /dev/null
meas tran vgl_mean avg v(vgl) from=$&window_from to=$&window_to > /dev/null
let vgl_steady = v(vgl)[0]
if vgl_pp <= 0 | vgl_mean <= 0 | vgl_steady <= 0
  echo Error: a gate-low rail measurement failed
  quit 1
end

* -----------------------------------------------------------------------------
* near-end swing, every wire must carry data
* -----------------------------------------------------------------------------
* A wire whose register or bridge stalls leaves the rail quiet and the droop
* too small, so every near-end pad must swing by 50 mV or more.
let swing_min = 10
foreach pad pad00 pad01 pad10 pad11 pad20 pad21 pad30 pad31
  let swing = -1
  meas tran swing pp v($pad) from=$&window_from to=$&window_to > /dev/null
  if swing < 0.05
    echo Error: $pad swings by only $&swing V and its data is not running
    quit 1
  end
  if swing < swing_min
    let swing_min = swing
  end
end

let rail_pp_mv = 1000 * rail_pp
let rail_mean_mv = 1000 * rail_mean
let rail_min_mv = 1000 * rail_min
let cell_rail_pp_mv = 1000 * cell_pp
let pad_swing_min_mv = 1000 * swing_min
let supply_current_ma = -1000 * current
let vgl_mv = 1000 * vgl_steady
let vgl_pp_mv = 1000 * vgl_pp
let vgl_shift_mv = 1000 * (vgl_mean - vgl_steady)
echo rail_pp_mv = $&rail_pp_mv
echo rail_mean_mv = $&rail_mean_mv
echo rail_min_mv = $&rail_min_mv
echo cell_rail_pp_mv = $&cell_rail_pp_mv
echo pad_swing_min_mv = $&pad_swing_min_mv
echo supply_current_ma = $&supply_current_ma
echo vgl_mv = $&vgl_mv
echo vgl_pp_mv = $&vgl_pp_mv
echo vgl_shift_mv = $&vgl_shift_mv
quit 0
.endc

.end
