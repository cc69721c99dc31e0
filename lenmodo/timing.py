# =============================================================================
# timing.py -- clock launch, receive path and coded delay figures
# =============================================================================

import math

from lenmodo import spice
from lenmodo.stimulus import CLOCK_PERIOD, clock_sources

CODES          = 64
PERIODS        = 4            # clock periods averaged in each launch and path figure
SPREAD_LIMIT   = 5e-12        # largest spread allowed between those periods
SETTLE         = 24e-9        # the clock receivers' and the replica's bias settles by then
GATE_EDGES_PER_PERIOD = 16    # sub-driver gate edges a period, pair toggling in phase
CODE_STEP      = "10p"        # time step of the code sweep
CODE_CLOCK_START = 0.1e-9     # first clock edge of each code's run
FIRST_EDGE     = 4            # edge measured at code 0, three ahead of it
PROBE_STOP     = 7e-9         # window of code 0, past its fourth edge at any corner
STEP_MARGIN    = 50e-12       # step allowed for in choosing the next code's edge
STOP_MARGIN    = 300e-12      # window of each code past the previous code's last edge


# =============================================================================
# Arithmetic on printed figures
# =============================================================================

def number(found, name):
    """A figure that the run printed, or an error that names it."""
    if name not in found:
        raise RuntimeError(f"figure {name} was not printed")
    value = found[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuntimeError(f"figure {name} is not a finite number: {value!r}")
    return float(value)


def series(found, name, count):
    return [number(found, f"{name}_{k}") for k in range(count)]


def steady(values, name, spread=SPREAD_LIMIT):
    """Mean of a figure taken over several periods that must agree."""
    if not values:
        raise RuntimeError(f"{name}: no periods measured")
    low, high = min(values), max(values)
    if high - low > spread:
        raise RuntimeError(f"{name}: periods disagree by {1e12 * (high - low):.2f} ps "
                           f"(more than {1e12 * spread:.1f} ps)")
    return sum(values) / len(values)


def edge_mean(rising, falling, name):
    """Mean of the rising-edge and falling-edge figures, period by period.

    The forwarded clock's duty cycle still settles while the receiver's bias
    charges, which moves the two edges apart but leaves their mean in place,
    so only the mean of each period must agree with the others.
    """
    if len(rising) != len(falling):
        raise RuntimeError(f"{name}: {len(rising)} rising and {len(falling)} falling edges")
    return steady([(r + f) / 2 for r, f in zip(rising, falling)], name)


def code_delays(rising, falling):
    """Delay of each code less code zero's, from the rising and falling edge delays."""
    if len(rising) != CODES or len(falling) != CODES:
        raise RuntimeError(f"clock delay: {len(rising)} rising and {len(falling)} falling "
                           f"edge delays, {CODES} of each expected")
    delays = [(r + f) / 2 for r, f in zip(rising, falling)]
    for code, value in enumerate(delays):
        if not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"clock delay: code {code} delay is not a positive number: {value!r}")
    return [value - delays[0] for value in delays]


def duty_change(high_times):
    """Largest change of the output high time over the codes."""
    if len(high_times) != CODES:
        raise RuntimeError(f"clock delay: {len(high_times)} high times, {CODES} expected")
    for code, value in enumerate(high_times):
        if not math.isfinite(value) or not 0 < value < CLOCK_PERIOD:
            raise RuntimeError(f"clock delay: code {code} high time is not within a period: {value!r}")
    return max(high_times) - min(high_times)


# =============================================================================
# Transmitting die: data and forwarded-clock launch
# =============================================================================

def edge_chain(name, start, stops, count=PERIODS, first=SETTLE):
    """ngspice lines that follow one clock edge through a chain of nodes.

    start is (node, direction); each stop is (expression, level, direction), and
    a level of None takes the mid-point of the stop's values 30 ps before and
    400 ps after the previous stop, which suits a current step launched there.
    Each stop is the first crossing after the previous one, so a path longer
    than half a period is followed edge by edge. The figure printed for period
    k is the time from the start edge to the last stop.
    """
    node, direction = start
    lines = []
    for k in range(count):
        begin = first + k * CLOCK_PERIOD
        lines.append(f"meas tran {name}_s{k} when v({node})=$&half {direction}=1 td={begin:.4e}")
        previous = f"{name}_s{k}"
        for index, (expression, level, edge) in enumerate(stops):
            stop = f"{name}_p{k}_{index}"
            if level is None:
                lines += [f"let {stop}_a = {previous} - 30p",
                          f"let {stop}_b = {previous} + 400p",
                          f"meas tran {stop}_lo find {expression} at=$&{stop}_a",
                          f"meas tran {stop}_hi find {expression} at=$&{stop}_b",
                          f"let {stop}_mid = ({stop}_lo + {stop}_hi) / 2",
                          f"meas tran {stop} when {expression}=$&{stop}_mid {edge}=1 td=$&{stop}_a"]
            else:
                lines.append(f"meas tran {stop} when {expression}={level} {edge}=1 td=$&{previous}")
            previous = stop
        lines += [f"let {name}_{k} = {previous} - {name}_s{k}",
                  f'echo "{name}_{k} = $&{name}_{k}"']
    return lines


def transmit_deck(corner):
    vdd = corner.vdd
    lines = ["lenmodo transmit launch timing",
             spice.includes(corner, channel=("channel_pair_30mm", "channel_clock_30mm")), "",
             "Vdd       vdd       0  {vdd}",
             "Vdd_bench vdd_bench 0  {vdd}",
             "Vdrv      vdrv      0  {vdrv}",
             "Vsense0   vdrv      vdrv0  0",
             "Vsense1   vdrv      vdrv1  0",
             "Vsensec   vdrv      vdrvc  0",
             "Xvgl      vgl_bias  vdrv   vdd 0  tx_gate_bias",
             "Vsgl      vgl_bias  vgl    0"]
    lines += clock_sources(vdd)
    lines += ["",
              "* last-stage clock through the replica, loaded as in tx_slice",
              "Xdelay  ckq ckqb ckd ckdb vdd 0  tx_clock_delay",
              "Xdiv    ckd ckdb 0 ck500 ck500b ck250 ck250b vdd 0  tx_clock_divider",
              "Xmux0   vdd 0 ckd ckdb q0 q0b vdd 0  tx_final_mux",
              "Xmux1   vdd 0 ckd ckdb q1 q1b vdd 0  tx_final_mux",
              "",
              "* the pair, partner inputs exchanged, code zero",
              "Xdrv0   q0 q0b q1 q1b 0 0 0 0 0 pad0 vdrv0 vgl vdd 0  tx_driver_straps",
              "Xdrv1   q1 q1b q0 q0b 0 0 0 0 0 pad1 vdrv1 vgl vdd 0  tx_driver_straps",
              "Xpad0   pad0 vdd 0  pad_esd",
              "Xpad1   pad1 vdd 0  pad_esd",
              "Xterm0  pad0 pad1 0  pi_termination",
              "Xpair   pad0 pad1 far0 far1 0 0  channel_pair_30mm",
              "Xpad2   far0 vdd 0  pad_esd",
              "Xpad3   far1 vdd 0  pad_esd",
              "Xterm1  far0 far1 0  pi_termination",
              "",
              "* forwarded clock",
              "Xclk    cki ckib padc vdrvc vgl_bias vdd 0  tx_clock_driver",
              "Xpadc   padc vdd 0  pad_esd",
              "Xtermc  padc 0  clock_termination",
              "Xtrace  padc farc 0 0  channel_clock_30mm",
              "Xpadf   farc vdd 0  pad_esd",
              "Xtermf  farc 0  clock_termination",
              "",
              ".control",
              "set num_threads=1",
              *spice.pad_diodes_without_series_resistance(["xpad0", "xpad1", "xpad2", "xpad3", "xpadc", "xpadf"]),
              "option klu",
              f"tran 5p {SETTLE + (PERIODS + 2) * CLOCK_PERIOD:.4e}",
              f"let half = {vdd / 2:.6g}"]
    # Every CKQ edge launches a bit. The replica's duty cycle settles slowly at
    # ss, which moves the two launches apart but not their mean. At ss
    # the bit launched by a falling ckd can still be on its way after the next
    # rising ckd, so each stop names its direction: q0 and the driver current
    # fall after a rising ckd and rise after a falling one.
    # Launches are timed from the bench's clock sources ahead of their buffers, as
    # the lane drives the same buffers with the same loads; the buffered CKQ lags
    # the buffered CKI by 21 ps more than the sources' quarter period at tt.
    lines += edge_chain("data_launch_rise", ("ckq_s", "rise"),
                        [("v(ckd)", "$&half", "rise"), ("v(q0)", "$&half", "fall"),
                         ("i(vsense0)", None, "fall")])
    lines += edge_chain("data_launch_fall", ("ckq_s", "fall"),
                        [("v(ckd)", "$&half", "fall"), ("v(q0)", "$&half", "rise"),
                         ("i(vsense0)", None, "rise")])
    lines += edge_chain("clock_launch", ("cki_s", "rise"),
                        [("v(xclk.q)", "$&half", "cross"), ("i(vsensec)", None, "cross")])
    # Both wires toggle together, so all four gates of each wire move on every
    # edge. A rising gate pushes charge into VGL and a falling one draws a
    # smaller charge out of it, and their mean is what the lane's other pairs take.
    window = (SETTLE, SETTLE + PERIODS * CLOCK_PERIOD)
    lines += [f"meas tran vgl_current avg i(vsgl) from={window[0]:.4e} to={window[1]:.4e}",
              f"let gate_charge = -vgl_current * {CLOCK_PERIOD:.4e} / {GATE_EDGES_PER_PERIOD}",
              'echo "gate_charge = $&gate_charge"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_charge(corner):
    """Mean charge that one sub-driver gate edge puts into VGL, C, from the transmit run."""
    path = corner.folder / "transmit_timing.log"
    if not path.is_file():
        raise RuntimeError(f"{path}: the transmit timing run is missing")
    charge, = spice.need(spice.figures(path.read_text(errors="replace")), "gate_charge")
    if not 1e-15 < charge < 1e-12:
        raise RuntimeError(f"gate charge of {charge:.3e} C an edge into VGL is not a sub-driver's")
    return charge


def transmit_timing(corner):
    """data_launch and clock_launch of the transmitting die at one corner.

    data_launch is the mean of the launches from the rising and the falling CKQ
    edge, each timed from its own edge.
    """
    found, _ = spice.run(transmit_deck(corner), corner.folder, "transmit_timing")
    return {
        "data_launch": edge_mean(series(found, "data_launch_rise", PERIODS),
                                 series(found, "data_launch_fall", PERIODS), "data_launch"),
        "clock_launch": steady(series(found, "clock_launch", PERIODS), "clock_launch"),
    }


# =============================================================================
# Receiving die: forwarded clock path and the coded delay
# =============================================================================

def receive_path_deck(corner, length=30):
    vdd = corner.vdd
    trace = f"channel_clock_{length}mm"
    lines = ["lenmodo receive clock path",
             spice.includes(corner, channel=(trace,)), "",
             "Vdd       vdd       0  {vdd}",
             "Vdd_bench vdd_bench 0  {vdd}",
             "Vdrv      vdrv      0  {vdrv}"]
    lines += clock_sources(vdd)
    lines += ["",
              f"* forwarded clock from its driver over the {length} mm trace",
              "Xvgl    vgl vdrv vdd 0  tx_gate_bias",
              "Xclk    cki ckib padt vdrv vgl vdd 0  tx_clock_driver",
              "Xpadt   padt vdd 0  pad_esd",
              "Xtermt  padt 0  clock_termination",
              f"Xtrace  padt padr 0 0  {trace}",
              "Xpadr   padr vdd 0  pad_esd",
              "Xtermr  padr 0  clock_termination",
              "",
              "* receive path as in rx_slice, both coded delays at code zero",
              "* Each multiplexer output carries a slicer's clock input (7 fF).",
              "Xrcv    padr ckr vdd 0  rx_clock_receiver",
              "Xdly    ckr 0 0 0 0 0 0 ckd vdd 0  rx_clock_delay",
              "Xdlyq   ckr 0 0 0 0 0 0 ckqd vdd 0  rx_clock_delay",
              "Xdmux   ckd ckd 0 ckv ckvb vdd 0  rx_clock_mux",
              "Xmux0   ckd ckqd 0 ck0 ckb0 vdd 0  rx_clock_mux",
              "Xmux1   ckd ckqd 0 ck1 ckb1 vdd 0  rx_clock_mux",
              *[f"Cl{k}    {node} 0  7f" for k, node in enumerate(("ckv", "ckvb", "ck0", "ckb0", "ck1", "ckb1"))],
              "",
              ".control",
              "set num_threads=1",
              *spice.pad_diodes_without_series_resistance(["xpadt", "xpadr"]),
              "option klu",
              f"tran 5p {SETTLE + (PERIODS + 2) * CLOCK_PERIOD:.4e}",
              f"let half = {vdd / 2:.6g}",
              f"meas tran pad_mean avg v(padr) from={SETTLE:.4e} to={SETTLE + PERIODS * CLOCK_PERIOD:.4e}"]
    # The receiver and the delay's parity node invert; the delay and the multiplexer do not.
    for name, pad, edges in (("path_rise", "rise", ("fall", "rise", "fall", "fall")),
                             ("path_fall", "fall", ("rise", "fall", "rise", "rise"))):
        for k in range(PERIODS):
            lines += [f"meas tran {name}_s{k} when v(padr)=$&pad_mean {pad}=1 td={SETTLE + k * CLOCK_PERIOD:.4e}",
                      f"meas tran {name}_a{k} when v(ckr)=$&half {edges[0]}=1 td=$&{name}_s{k}",
                      f"meas tran {name}_b{k} when v(xdly.flip)=$&half {edges[1]}=1 td=$&{name}_a{k}",
                      f"meas tran {name}_c{k} when v(ckd)=$&half {edges[2]}=1 td=$&{name}_b{k}",
                      f"meas tran {name}_d{k} when v(ck0)=$&half {edges[3]}=1 td=$&{name}_c{k}",
                      f"let {name}_{k} = {name}_d{k} - {name}_s{k}",
                      f'echo "{name}_{k} = $&{name}_{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(6)]


def code_run(code, vdd):
    """ngspice lines of one code: a rising and a falling clock edge through the delay.

    The edges are the $edge-th of the run, and the run stops at $stop_time.
    q starts low with ck, so its n-th edges answer the clock's n-th. From this
    code's delay the lines set both for the next code: the first edge that
    enters at least one delay after the first clock edge, so that the chain is
    full as in steady clocking, and a window to its falling output edge plus
    a margin.
    """
    lines = [f"alter vc{bit} dc = {level:.6g}" for bit, level in enumerate(code_bits(code, vdd))]
    lines += [f"tran {CODE_STEP} $stop_time",
              f"meas tran in_rise_{code} when v(ck)=$&half rise=$edge",
              f"meas tran in_fall_{code} when v(ck)=$&half fall=$edge",
              f"meas tran q_rise_{code} when v(q)=$&half rise=$edge",
              f"meas tran q_fall_{code} when v(q)=$&half fall=$edge",
              f"let delay_rise = q_rise_{code} - in_rise_{code}",
              f"let delay_fall = q_fall_{code} - in_fall_{code}",
              f"let high_time = q_fall_{code} - q_rise_{code}",
              f'echo "rise_{code} = $&delay_rise"',
              f'echo "fall_{code} = $&delay_fall"',
              f'echo "high_{code} = $&high_time"',
              f"let next_edge = floor((delay_rise + {STEP_MARGIN:.4e}) / {CLOCK_PERIOD:.4e}) + 2",
              f"let next_stop = {CODE_CLOCK_START:.4e} + (next_edge - 0.5) * {CLOCK_PERIOD:.4e}"
              f" + delay_fall + {STOP_MARGIN:.4e}",
              'set edge = "$&next_edge"',
              'set stop_time = "$&next_stop"',
              "destroy all"]
    return lines


def clock_delay_deck(corner):
    """rx_clock_delay over its 64 codes in one ngspice run, each from its own operating point.

    The clock edges launched ahead of the measured one are still in the chain
    while it passes and couple into the shared code lines, so the measured
    edge enters only after the first edge has had time to leave. A first edge
    from the operating point reads up to 3 ps slow at ss. Code 0 is measured
    on the fourth edge over a long window, and each later code as the code
    before it sets, so a delay that grows by more than STOP_MARGIN from one
    code to the next fails its measurement.
    """
    vdd = corner.vdd
    runs = [f"set edge = {FIRST_EDGE}", f'set stop_time = "{PROBE_STOP:.4e}"']
    for code in range(CODES):
        runs += code_run(code, vdd)
    lines = ["lenmodo coded clock delay per code",
             spice.includes(corner), "",
             "Vdd   vdd  0  {vdd}",
             "* receiver-like source: copies of the receiver's last two stages",
             f"Vs    s    0  pulse(0 {vdd:.6g} {CODE_CLOCK_START:.4e} 40p 40p 460p 1n)",
             "XS4n  a4 s  0 0     sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "XS4p  a4 s  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
             "XS5n  ck a4 0 0     sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
             "XS5p  ck a4 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58",
             *[f"Vc{bit}  c{bit} 0  dc 0\nRc{bit}  c{bit} code{bit}  1k" for bit in range(6)],
             "Xdly  ck code5 code4 code3 code2 code1 code0 q vdd 0  rx_clock_delay",
             "* load as in rx_slice, each multiplexer output with a slicer's clock input",
             "Xdmux q q 0 ckv ckvb vdd 0  rx_clock_mux",
             "Xmux0 q 0 0 ck0 ckb0 vdd 0  rx_clock_mux",
             "Xmux1 q 0 0 ck1 ckb1 vdd 0  rx_clock_mux",
             *[f"Cl{k}  {node} 0  7f" for k, node in enumerate(("ckv", "ckvb", "ck0", "ckb0", "ck1", "ckb1"))],
             "",
             ".control",
             "set num_threads=1",
             "option klu",
             f"let half = {vdd / 2:.6g}",
             *runs,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receive_timing(corner, length=30):
    """receive_path, clock_delay and clock_duty_change of the receiving die at one corner.

    receive_path is the mean of the rising-edge and falling-edge delays from the
    clock pad's crossing of its own average to the in-phase slicer clock. It is
    taken over the run's channel length (mm), because the clock's amplitude at
    the pad sets the receiver's delay (about 30 ps less at 80 mV than at 50 mV).
    """
    found, _ = spice.run(receive_path_deck(corner, length), corner.folder, "receive_path")
    path = edge_mean(series(found, "path_rise", PERIODS), series(found, "path_fall", PERIODS),
                     "receive_path")

    found, _ = spice.run(clock_delay_deck(corner), corner.folder, "clock_delay")
    rising = series(found, "rise", CODES)
    falling = series(found, "fall", CODES)
    return {
        "receive_path": path,
        "clock_delay": code_delays(rising, falling),
        "clock_duty_change": duty_change(series(found, "high", CODES)),
    }
