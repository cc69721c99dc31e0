# =============================================================================
# characterise.py -- block runs for the lane codes and model figures
# =============================================================================

import numpy as np

from lenmodo import ammeters, measure, spice, waveform
from lenmodo.stimulus import CLOCK_PERIOD, CLOCK_START, QUADRATURE, clock_sources, pwl, reset_source, step_points

STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


# =============================================================================
# Pair DC levels, reference and VDRV current
# =============================================================================

SHORT_TAP_BELOW_MM = 15       # channels shorter than this use the reference's short tap


def short_tap(length):
    """True where rx_reference takes its tap at the 8 mm mid-level."""
    return length < SHORT_TAP_BELOW_MM


def dc_deck(corner, length):
    """Both drivers held static into the pads, terminations and the ladder."""
    pair = f"channel_pair_{length}mm"
    short = corner.vdd if short_tap(length) else 0.0
    return f"""lenmodo pair levels, {length} mm
{spice.includes(corner, channel=(pair,))}

Vdd      vdd     0       {{vdd}}
Vdrv     vdrv    0       {{vdrv}}
Xvgl     vgl     vdrv    vdd 0   tx_gate_bias
Va       a_s     0       dc 0
Vab      ab_s    0       dc {{vdd}}
Vb       b_s     0       dc 0
Vbb      bb_s    0       dc {{vdd}}
Ra       a_s     a       300
Rab      ab_s    ab      300
Rb       b_s     b       300
Rbb      bb_s    bb      300
Vcode    code    0       dc 0

{driver_instance("X0", {"a": "a", "ab": "ab", "b": "b", "bb": "bb", "pad": "near0", **CODE_ZERO})}
{driver_instance("X1", {"a": "b", "ab": "bb", "b": "a", "bb": "ab", "pad": "near1", **CODE_ZERO})}
Xpad0    near0 vdd 0       pad_esd
Xpad1    near1 vdd 0       pad_esd
Xterm0   near0 near1 0     pi_termination
Xpair    near0 near1 far0 far1 0 vss_rx {pair}
Xpad2    far0 vdd_rx vss_rx pad_esd
Xpad3    far1 vdd_rx vss_rx pad_esd
Xterm1   far0 far1 vss_rx  pi_termination

Vdd_rx   vdd_rx  vss_rx  {{vdd}}
Vdrv_rx  vdrv_rx vss_rx  {{vdrv}}
Vshort   short   vss_rx  dc {short}
Xref     vdrv_rx short vref vdd_rx vss_rx rx_reference

.control
set num_threads=1
{state_blocks(corner.vdd)}
.endc
.end
"""


def state_blocks(vdd):
    """One operating point for each pair state, printed as figures."""
    blocks = []
    for index, (a, b) in enumerate(STATES):
        blocks.append(f"""alter va dc = {vdd * a}
alter vab dc = {vdd * (1 - a)}
alter vb dc = {vdd * b}
alter vbb dc = {vdd * (1 - b)}
op
let far0_level = v(far0) - v(vss_rx)
let far1_level = v(far1) - v(vss_rx)
let reference = v(vref) - v(vss_rx)
let pair_current = -i(vdrv)
echo "far0_{index} = $&far0_level"
echo "far1_{index} = $&far1_level"
echo "vref_{index} = $&reference"
echo "ipair_{index} = $&pair_current"
destroy all""")
    return "\n".join(blocks)


def pair_levels(corner, length):
    """Far-end levels of each wire for the four pair states, and the pair's current.

    State index is 2a + b, where wire 0 carries a and wire 1 carries b.
    """
    found, _ = spice.run(dc_deck(corner, length), corner.folder, f"levels{length}")
    levels = {}
    for index, (a, b) in enumerate(STATES):
        far0, far1, vref, current = spice.need(
            found, f"far0_{index}", f"far1_{index}", f"vref_{index}", f"ipair_{index}")
        levels[(a, b)] = {"far": (far0, far1), "vref": vref, "current": current}

    low = [max(levels[state]["far"][wire] for state in STATES if state[wire] == 0) for wire in (0, 1)]
    high = [min(levels[state]["far"][wire] for state in STATES if state[wire] == 1) for wire in (0, 1)]
    for wire in (0, 1):
        if high[wire] <= low[wire]:
            raise RuntimeError(f"wire {wire}: no DC eye ({1e3 * low[wire]:.1f} mV low, "
                               f"{1e3 * high[wire]:.1f} mV high)")
    return {
        "low": low,
        "high": high,
        "mid": [(low[wire] + high[wire]) / 2 for wire in (0, 1)],
        "vref": levels[(0, 0)]["vref"],
        "short": short_tap(length),
        "states": levels,
    }


# =============================================================================
# Slicer trim at the data levels
# =============================================================================

def decision(where):
    """ngspice lines that read one decision from q and qb at the end of a run.

    one and zero are set for clean full-swing levels, and a reading that is
    neither stops the run with an Error line that says where.
    """
    return "\n".join(["  let q_end = v(q)[length(v(q)) - 1]",
                      "  let qb_end = v(qb)[length(v(qb)) - 1]",
                      "  let one = (q_end gt 0.8 * $supply) * (qb_end lt 0.2 * $supply)",
                      "  let zero = (q_end lt 0.2 * $supply) * (qb_end gt 0.8 * $supply)",
                      "  if one + zero eq 0",
                      f'    echo "Error: no clean decision {where}"',
                      "    quit 1",
                      "  end"])


def flip_deck(corner, level, edge, short=False):
    """Seven-step search for the largest trim code at which a level reads as a one.

    edge selects the slicer's clock: 'ck' rises at 0.15 ns, 'ckb' is the same
    edge seen through the other phase of the wire's clock pair.
    """
    return f"""lenmodo slicer flip code, level {level:.5f} V
{spice.includes(corner)}

Vdd   vdd  0 {{vdd}}
Vdrv  vdrv 0 {{vdrv}}
Vcks  cks  0 pulse({{vdd}} 0 0.1n 40p 40p 600p 2n)
Xckb  cks  0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

Vin   ins  0 {level:.6f}
Rterm ins  inp 38
Xpad  inp  vdd 0 pad_esd
Vshort short 0 dc {corner.vdd if short else 0.0}
Xref  vdrv short vref vdd 0 rx_reference

V6 k6 0 0
V5 k5 0 0
V4 k4 0 0
V3 k3 0 0
V2 k2 0 0
V1 k1 0 0
V0 k0 0 0
Xdac  k6 k5 k4 k3 k2 k1 k0 trimp trimn vdd 0 rx_trim_dac
Xslc  inp vref ck trimp trimn q qb vdd 0 rx_slicer
Cw_q  q 0 5f

.control
set num_threads=1
set supply = {corner.vdd}

* Seven trials over u = code + 64, largest weight first. A trial that still
* reads a one keeps its weight, so u ends on the largest code that reads a one.
set u = 0
set weight = 64
repeat 7
  let trial = $u + $weight
  let code = trial - 64
  set trial_text = "$&trial"
  set code_text = "$&code"
  let magnitude = abs(code)
  let bit = $supply * (code lt 0)
  alter v6 dc = bit
{magnitude_bits()}
  tran 2p 1.0n
{decision("at trim code $code_text")}
  if one eq 1
    set u = $trial_text
  end
  let half = $weight / 2
  set weight = "$&half"
  destroy all
end
let flip = $u - 64
echo "flip_code = $&flip"
.endc
.end
"""


def magnitude_bits():
    lines = []
    for position in range(5, -1, -1):
        lines += [f"  let bit = floor(magnitude / {2 ** position})",
                  f"  let magnitude = magnitude - {2 ** position} * bit",
                  f"  let bit = $supply * bit",
                  f"  alter v{position} dc = bit"]
    return "\n".join(lines)


TRIM_FULL_SCALE = 63


def flip_code(corner, level, name, short=False):
    found, _ = spice.run(flip_deck(corner, level, "ck", short), corner.folder, name)
    (code,) = spice.need(found, "flip_code")
    if abs(code) >= TRIM_FULL_SCALE:
        raise RuntimeError(f"{name}: trim search ended at full scale ({code:+.0f})")
    return int(code)


def trim_codes(corner, levels):
    """Each slicer's code: the mean of its flip codes at the low and high levels.

    The code is returned as the DAC's 7-bit word, sign in bit 6, with the
    largest flip code magnitude, which sets the reach left for slicer offset.
    """
    codes, report, reach = {}, [], 0
    for wire in (0, 1):
        for slicer in ("e", "o"):
            low = flip_code(corner, levels["low"][wire], f"trim_w{wire}{slicer}_low", levels["short"])
            high = flip_code(corner, levels["high"][wire], f"trim_w{wire}{slicer}_high", levels["short"])
            signed = int(round((low + high) / 2))
            codes[(wire, slicer)] = dac_word(signed)
            reach = max(reach, abs(low), abs(high))
            report.append(f"wire {wire} slicer {slicer}: flips at {low:+d} (low level) and "
                          f"{high:+d} (high level), code {signed:+d}")
    return codes, report, reach


def dac_word(signed):
    if not -63 <= signed <= 63:
        raise RuntimeError(f"trim code {signed} outside the DAC's range")
    return (64 if signed < 0 else 0) | abs(signed)


# =============================================================================
# Edge, crossing and search arithmetic
# =============================================================================



def step_crossing(t, v, start, settled, fraction=0.5, name="step"):
    """First crossing after start of the level fraction of the way from v(start) to v(settled).

    Returns the crossing time and the signed step v(settled) - v(start). The
    crossing is taken in the direction of the step, so a bump that moves away
    from the final level first is passed over.
    """
    try:
        t, v = waveform.checked_waveform(t, v)
        waveform.check_window(t, start, settled)
    except ValueError as failure:
        raise RuntimeError(f"{name}: {failure}") from failure
    before, after = np.interp([start, settled], t, v)
    step = after - before
    if step == 0:
        raise RuntimeError(f"{name}: no step between {start:.4g} s and {settled:.4g} s")

    level = before + fraction * step
    inside = (t >= start) & (t <= settled)
    rising, falling = measure.crossings(t[inside], v[inside], level)
    found = rising if step > 0 else falling
    if found.size == 0:
        raise RuntimeError(f"{name}: no crossing of {level:.6g} between {start:.4g} s and {settled:.4g} s")
    return float(found[0]), float(step)


def edge_time(t, v, start, settled, name="step"):
    """10-90 % time of the step that starts at start and has settled by settled."""
    first, _ = step_crossing(t, v, start, settled, 0.1, name)
    last, _ = step_crossing(t, v, start, settled, 0.9, name)
    if last <= first:
        raise RuntimeError(f"{name}: the 90 % crossing does not follow the 10 % crossing")
    return last - first


def bisection(name, low, high, trials):
    """Final bracket of a bisection, replayed from its trials.

    trials holds (value, decision) in order. A decision of 1 moves the upper
    bound down to the trial and a decision of 0 moves the lower bound up, and
    each trial must lie in the middle of the bracket of its turn. A bracket
    that still touches a starting bound means the answer may lie outside it.
    """
    if not low < high:
        raise RuntimeError(f"{name}: empty search range {low:.6g} to {high:.6g}")
    if not trials:
        raise RuntimeError(f"{name}: no trials")
    # ngspice prints six digits, so a trial is matched within 1e-5 of the bounds' size.
    start_low, start_high = low, high
    tolerance = 1e-5 * max(abs(low), abs(high), high - low)
    for index, (value, decision) in enumerate(trials):
        middle = (low + high) / 2
        if not np.isfinite(value) or abs(value - middle) > tolerance:
            raise RuntimeError(f"{name}: trial {index} at {value:.9g}, the bisection expects {middle:.9g}")
        if decision == 1:
            high = middle
        elif decision == 0:
            low = middle
        else:
            raise RuntimeError(f"{name}: trial {index} decided {decision!r}, 0 or 1 expected")
    if low == start_low or high == start_high:
        raise RuntimeError(f"{name}: search hit its bound ({start_low:.6g} to {start_high:.6g})")
    return low, high


def printed_trials(found, name, count, *extra):
    """(value, decision) of each trial that a deck printed, and any extra columns."""
    rows = []
    for index in range(count):
        keys = [f"{name}_value_{index}", f"{name}_decision_{index}"]
        keys += [f"{name}_{column}_{index}" for column in extra]
        rows.append(spice.need(found, *keys))
    trials = [(value, decision) for value, decision, *_ in rows]
    columns = [np.array([row[2 + k] for row in rows]) for k in range(len(extra))]
    return trials, columns


# =============================================================================
# Driver ports and sub-driver probes
# =============================================================================

# tx_driver_straps in port order, and the deck's nets for its supply ports. A
# port added to the driver is one entry in each, and one source in the decks.
DRIVER_PORTS    = ("a", "ab", "b", "bb", "code4", "code3", "code2", "code1", "code0",
                   "pad", "vdrv", "vgl", "vdd", "vss")
DRIVER_SUPPLIES = {"vdrv": "vdrv", "vgl": "vgl", "vdd": "vdd", "vss": "0"}
CODE_ZERO       = {f"code{bit}": "code" for bit in range(5)}
DRIVER_CELL     = "tx_driver"
STRAPS_CELL     = "tx_driver_straps"
PROBED          = "_probed"

# Sub-driver units by their gate nets, which LVS keeps in the extracted view.
UNIT_GATES = {"E0": "e0_g", "E1": "e1_g", "O0": "o0_g", "O1": "o1_g"}
UNITS      = tuple(UNIT_GATES)


def driver_instance(name, nets, cell=STRAPS_CELL):
    """Instance line of the driver with its ports on the named nets, supplies on the deck's rails."""
    nets = {**DRIVER_SUPPLIES, **nets}
    missing = [port for port in DRIVER_PORTS if port not in nets]
    if missing:
        raise ValueError(f"{name}: no net given for driver port {missing[0]}")
    return f"{name:<8} {' '.join(nets[port] for port in DRIVER_PORTS)}  {cell}"


def unit_source(unit):
    return f"vunit_{unit.lower()}"


def probe_units(cell):
    """Text of a copy of the driver with a 0 V source between each unit and the pad, and the units.

    A sub-driver device is a transistor with one diffusion on the VDRV port, the
    other on the pad port and its gate on a unit's gate net, and a device with
    both diffusions on the pad and its gate on that net (a gate-only finger)
    belongs to the same unit. Extracted devices carry Magic's names, so only
    their connections are read. Returns the text and the device names of each
    unit.
    """
    where = f"subcircuit {cell.name}"
    for port in ("vdrv", "pad"):
        if port not in cell.ports:
            raise RuntimeError(f"{where} has no {port} port")
    units = {net: unit for unit, net in UNIT_GATES.items()}
    nets = set(cell.ports)
    for _, line in cell.body:
        nets.update(field.lower() for field in line.split()[1:] if "=" not in field)

    # The pad side is probed, because the gate charge that a unit's gate-source
    # capacitance moves on each edge enters the pad there and not at the drain.
    found = {unit: [] for unit in UNITS}
    body = []
    for number, line in cell.body:
        fields = line.split()
        transistor = fields[0][0].lower() in "xm" and len(fields) > 5 and "fet" in fields[5].lower()
        if transistor:
            drain, gate, source = (field.lower() for field in fields[1:4])
            ends = {drain, source}
            if ends == {"vdrv", "pad"} and gate not in units:
                raise RuntimeError(f"{where}, line {number}: {fields[0]} joins VDRV to the pad with "
                                   f"its gate on {gate}, not on a sub-driver gate net")
            if ends == {"vdrv", "pad"} or (ends == {"pad"} and gate in units):
                unit = units[gate]
                for position in (1, 3):
                    if fields[position].lower() == "pad":
                        fields[position] = f"pad_{unit.lower()}"
                if "vdrv" in ends:
                    found[unit].append(fields[0])
        body.append(" ".join(fields))

    for unit, devices in found.items():
        if not devices:
            raise RuntimeError(f"{where}: no sub-driver device of unit {unit} (drain on vdrv, gate on "
                               f"{UNIT_GATES[unit]}, source on the pad)")
        for net in (f"pad_{unit.lower()}", unit_source(unit)):
            if net in nets:
                raise RuntimeError(f"{where}: net {net} exists, so unit {unit} can't be probed")

    lines = [f".subckt {cell.name}{PROBED} {' '.join(cell.ports)}", *body]
    lines += [f"{unit_source(unit)} pad_{unit.lower()} pad 0" for unit in UNITS]
    lines.append(f".ends {cell.name}{PROBED}")
    return "\n".join(lines) + "\n", {unit: tuple(devices) for unit, devices in found.items()}


def probe_straps(straps):
    """Copy of tx_driver_straps on the probed driver, and the cell's instance, pad and VDRV nets."""
    where = f"subcircuit {straps.name}"
    if tuple(straps.ports) != DRIVER_PORTS:
        raise RuntimeError(f"{where} has ports {' '.join(straps.ports)}, the decks expect "
                           f"{' '.join(DRIVER_PORTS)}")
    body, cells = [], []
    for number, line in straps.body:
        fields = line.split()
        if fields[0][0].lower() == "x" and fields[-1].lower() == DRIVER_CELL:
            fields[-1] = DRIVER_CELL + PROBED
            cells.append((fields[0].lower(), [field.lower() for field in fields[1:-1]]))
        body.append(" ".join(fields))
    if len(cells) != 1:
        raise RuntimeError(f"{where} holds {len(cells)} instances of {DRIVER_CELL}, one expected")
    name, nodes = cells[0]
    if len(nodes) != len(DRIVER_PORTS):
        raise RuntimeError(f"{where}: {name} has {len(nodes)} nodes, {DRIVER_CELL} has {len(DRIVER_PORTS)} ports")
    ports = dict(zip(DRIVER_PORTS, nodes))
    text = "\n".join([f".subckt {straps.name}{PROBED} {' '.join(straps.ports)}", *body,
                      f".ends {straps.name}{PROBED}"]) + "\n"
    return text, name, ports["pad"], ports["vdrv"]


def probed_driver(corner):
    """The corner's driver, schematic or extracted, copied with unit probes into the run folder.

    Returns the file and, for an instance name, the vectors of its unit currents,
    pad and VDRV nets.
    """
    cells = ammeters.netlist_subcircuits(corner.netlist)
    if DRIVER_CELL not in cells:
        raise RuntimeError(f"{corner.netlist} holds no {DRIVER_CELL}")
    straps = ammeters.netlist_subcircuits(spice.ROOT / "blocks" / f"{STRAPS_CELL}.spice")
    if STRAPS_CELL not in straps:
        raise RuntimeError(f"blocks/{STRAPS_CELL}.spice holds no {STRAPS_CELL}")
    driver_text, _ = probe_units(cells[DRIVER_CELL])
    straps_text, inner, pad, vdrv = probe_straps(straps[STRAPS_CELL])

    path = corner.folder / "driver_probed.spice"
    path.write_text(f"* {DRIVER_CELL} of {corner.netlist.name} with a 0 V source from each unit to the pad, "
                    "written by lenmodo/characterise.py\n\n" + driver_text + "\n" + straps_text)

    def vectors(instance):
        def node(net):
            return net if net in DRIVER_PORTS else f"{instance}.{net}"
        found = {unit: f"i(v.{instance}.{inner}.{unit_source(unit)})" for unit in UNITS}
        found.update(pad=f"v({node(pad)})", vdrv=f"v({node(vdrv)})")
        return found
    return path, vectors


# =============================================================================
# Unit edges and modal delay per code at the pads
# =============================================================================

# The bits step through all eight edges of a pair, each once, from state 00:
# every unit turns on and off with the driver's other data bit low and high.
# Each wire's final multiplexer, on the bench's CKQ, sends its bit at 2 Gb/s,
# so the units see the true and complement edges that they see in the lane.
EDGES         = (("a", 1), ("b", 1), ("a", 0), ("b", 0), ("b", 1), ("a", 1), ("b", 0), ("a", 0))
BIT_TIME      = CLOCK_PERIOD / 2
FIRST_SLOT    = CLOCK_START + QUADRATURE          # CKQ's first rising source edge
LEAD_SLOTS    = 4                                 # bits of state 00 before the first edge
MUX_LATENCY   = 1                                 # bits from a data input to the output
SLOTS_PER_EDGE = 2                                # the driver's own delay reaches 300 ps at ss
EDGE_FIRST    = FIRST_SLOT + (LEAD_SLOTS + MUX_LATENCY) * BIT_TIME
EDGE_SPACING  = SLOTS_PER_EDGE * BIT_TIME
EDGE_LEAD     = 150e-12                           # window of an edge from this ahead of its clock
DATA_EDGE     = 60e-12
MUX_PARITY    = 1                                 # slots whose bit d0 carries, odd or even
MODAL_STOP    = EDGE_FIRST + (len(EDGES) + 1) * EDGE_SPACING
UNIT_STEP     = 1e-12            # grid of the unit edges
UNIT_SETTLED  = 0.03             # largest move of a settled edge over its last 30 ps, of the edge
UNIT_SWING    = 1e-3             # S, least conductance change of a switching unit

# Units that an edge of each bit moves: driver, unit and polarity (the odd unit
# on the complement input moves against the bit).
MOVED = {"a": (("x0", "E0", 1), ("x1", "E1", 1), ("x0", "O0", 1), ("x1", "O1", -1)),
         "b": (("x1", "E0", 1), ("x0", "E1", 1), ("x1", "O0", 1), ("x0", "O1", -1))}


def edge_states():
    """Each edge's start time, moving bit, direction and the other bit's value."""
    bits, found = {"a": 0, "b": 0}, []
    for index, (bit, level) in enumerate(EDGES):
        if bits[bit] == level:
            raise RuntimeError(f"edge {index} does not change bit {bit}")
        other = "b" if bit == "a" else "a"
        found.append((EDGE_FIRST + index * EDGE_SPACING, bit, level == 1, bits[other]))
        bits[bit] = level
    if any(bits.values()):
        raise RuntimeError("the edges do not return the pair to state 00")
    return found


def slot_bits(bit):
    """The bit of every slot from the first clock edge, state 00 before and after the edges."""
    values, value = [0] * LEAD_SLOTS, 0
    for moving, level in EDGES:
        if moving == bit:
            value = level
        values += [value] * SLOTS_PER_EDGE
    return values + [0, 0]


def mux_sources(wire, bit, vdd):
    """d0 and d1 of one wire's final multiplexer, each changing in the middle of the other's slot."""
    lines = []
    for port, parity in (("d0", MUX_PARITY), ("d1", 1 - MUX_PARITY)):
        times, levels = [], []
        for slot, value in enumerate(slot_bits(bit)):
            if slot % 2 == parity:
                times.append(FIRST_SLOT + (slot - 0.5) * BIT_TIME - DATA_EDGE / 2)
                levels.append(vdd * value)
        name = f"w{wire}{port}"
        lines += [f"V{name} {name}_s 0 {pwl(step_points(times, levels, DATA_EDGE, 0.0))}",
                  f"R{name} {name}_s {name} 1k"]
    return lines


# Codes of the modal run: zero, each bit alone and full code
MODAL_MEASURED          = (0, 1, 2, 4, 8, 16, 31)
SUPERPOSITION_TOLERANCE = 1.5e-12


def modal_deck(corner, probed, vectors):
    """The pair's probed drivers behind their final multiplexers into pads and two pi terminations.

    The second pi termination stands in for the matched line. Each code's unit
    currents, pad and VDRV nets, and wire 0's output current go to modal_CODE.txt.
    """
    vdd = corner.vdd
    lines = [f"lenmodo unit edges and modal delay per code at the pads, corner {corner.name}",
             spice.includes(corner), f".include {probed}", "",
             "Vdd      vdd     0       {vdd}",
             "Vdd_bench vdd_bench 0    {vdd}",
             "Vdrv     vdrv    0       {vdrv}",
             "Xvgl     vgl     vdrv    vdd 0   tx_gate_bias"]
    lines += clock_sources(vdd)
    lines += mux_sources(0, "a", vdd) + mux_sources(1, "b", vdd)
    lines += ["Xmux0    w0d0 w0d1 ckq ckqb a ab vdd 0  tx_final_mux",
              "Xmux1    w1d0 w1d1 ckq ckqb b bb vdd 0  tx_final_mux"]
    for bit in range(4, -1, -1):
        lines += [f"Vc{bit}      c{bit}_s    0       dc 0", f"Rc{bit}      c{bit}_s    code{bit}   1k"]
    codes = {f"code{bit}": f"code{bit}" for bit in range(5)}
    cell = STRAPS_CELL + PROBED
    lines += ["",
              driver_instance("X0", {"a": "a", "ab": "ab", "b": "b", "bb": "bb", "pad": "drv0", **codes}, cell),
              driver_instance("X1", {"a": "b", "ab": "bb", "b": "a", "bb": "ab", "pad": "drv1", **codes}, cell),
              "Vout0    drv0    near0   0",
              "Vout1    drv1    near1   0",
              "Xpad0    near0 vdd 0       pad_esd",
              "Xpad1    near1 vdd 0       pad_esd",
              "Xterm0   near0 near1 0     pi_termination",
              "Xterm1   near0 near1 0     pi_termination"]

    probes = [vector for driver in ("x0", "x1") for vector in vectors(driver).values()] + ["i(vout0)"]

    # wrdata needs twelve digits: source breakpoints leave steps of a femtosecond
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12",
              *spice.pad_diodes_without_series_resistance(["xpad0", "xpad1"]),
              "option klu"]
    for code in MODAL_MEASURED:
        lines += [f"alter vc{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
        lines += [f"tran 5p {MODAL_STOP:.4e}",
                  f"wrdata modal_{code}.txt " + " ".join(probes),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def wave_file(path, names):
    """Columns of a wrdata file that a run wrote, or an error naming the file."""
    try:
        return waveform.read_wrdata(path, names)
    except (OSError, ValueError) as failure:
        raise RuntimeError(f"run output {path} can't be used: {failure}") from failure


def unit_progress(t, current, drain, pad, start, name):
    """Fraction of its edge that a unit has made, on a 1 ps grid over one edge spacing from start.

    The unit's conductance, its drain current over drain less pad voltage, is
    taken, so the pad's own movement on a switching wire does not bend the edge.
    """
    try:
        t, current = waveform.checked_waveform(t, current)
        _, drain = waveform.checked_waveform(t, drain)
        _, pad = waveform.checked_waveform(t, pad)
    except ValueError as failure:
        raise RuntimeError(f"{name}: {failure}") from failure
    grid = start + np.arange(int(round(EDGE_SPACING / UNIT_STEP)) + 1) * UNIT_STEP
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise RuntimeError(f"{name}: the run ends before the edge has settled")
    across = np.interp(grid, t, drain) - np.interp(grid, t, pad)
    if np.min(across) < 10e-3:
        raise RuntimeError(f"{name}: drain within {1e3 * np.min(across):.1f} mV of the pad")
    conductance = np.interp(grid, t, current) / across
    swing = conductance[-1] - conductance[0]
    if abs(swing) < UNIT_SWING:
        raise RuntimeError(f"{name}: the unit's conductance moves {1e3 * swing:.3f} mS, it does not switch")
    progress = (conductance - conductance[0]) / swing
    tail = progress[-int(round(30e-12 / UNIT_STEP)):]
    if np.ptp(tail) > UNIT_SETTLED:
        raise RuntimeError(f"{name}: the edge still moves {100 * np.ptp(tail):.1f} % over its last 30 ps")
    return progress, swing


def mid_time(progress, name):
    """First crossing of half way, s after the start of the grid."""
    above = np.flatnonzero(progress >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise RuntimeError(f"{name}: no crossing of half way")
    k = above[0]
    return (k - 1 + (0.5 - progress[k - 1]) / (progress[k] - progress[k - 1])) * UNIT_STEP


def edge_units(data, vectors, name):
    """Progress of every moved unit on each edge: {(edge, driver, unit): progress}.

    An edge's units must switch the way the bit and their polarity say.
    """
    found = {}
    for index, (start, bit, rising, other) in enumerate(edge_states()):
        for driver, unit, polarity in MOVED[bit]:
            where = f"{name}, edge {index} ({bit} {'rising' if rising else 'falling'}), {driver} {unit}"
            names = vectors(driver)
            progress, swing = unit_progress(data["time"], data[names[unit]], data[names["vdrv"]],
                                            data[names["pad"]], start - EDGE_LEAD, where)
            turning_on = rising == (polarity > 0)
            if (swing > 0) != turning_on:
                raise RuntimeError(f"{where}: the unit turns {'off' if turning_on else 'on'}, "
                                   f"{'on' if turning_on else 'off'} expected")
            found[(index, driver, unit)] = progress
    return found


def mode_delays(progress, name):
    """Odd less even mid-crossing of each edge, s: the odd units' mean progress against the even units'."""
    delays = []
    for index, (_, bit, _, _) in enumerate(edge_states()):
        moved = MOVED[bit]
        odd = np.mean([progress[(index, driver, unit)] for driver, unit, _ in moved if unit[0] == "O"], axis=0)
        even = np.mean([progress[(index, driver, unit)] for driver, unit, _ in moved if unit[0] == "E"], axis=0)
        delays.append(mid_time(odd, f"{name}, edge {index}, odd units")
                      - mid_time(even, f"{name}, edge {index}, even units"))
    return np.array(delays)


def unit_edges(progress):
    """Each unit's fraction on around its edges, both drivers averaged, and the grid's first instant.

    Keys are on0, on1, off0 and off1, the digit being the driver's other data
    bit. Time zero is the mean mid-crossing of E0's edges with that bit low.
    """
    shapes, mids = {}, []
    for unit in UNITS:
        shapes[unit] = {}
        for on in (True, False):
            for other in (0, 1):
                taken = []
                for index, (_, bit, rising, level) in enumerate(edge_states()):
                    for driver, moved, polarity in MOVED[bit]:
                        if moved == unit and level == other and (rising == (polarity > 0)) == on:
                            taken.append(progress[(index, driver, unit)])
                if len(taken) != 2:
                    raise RuntimeError(f"unit {unit}: {len(taken)} edges {'on' if on else 'off'} with the "
                                       f"other bit {other}, two expected")
                mean = np.mean(taken, axis=0)
                shapes[unit][f"{'on' if on else 'off'}{other}"] = mean if on else 1 - mean
                if unit == "E0" and other == 0:
                    mids.append(mid_time(mean, f"unit E0 {'on' if on else 'off'}"))
    start = -float(np.mean(mids))
    return {unit: {key: [float(v) for v in values] for key, values in edges.items()}
            for unit, edges in shapes.items()}, start


def binary_delays(measured):
    """Per-edge delays of all 32 codes from code zero, each bit's own code and full code.

    Each bit switches its own units of the bank, so a code's delay is code
    zero's plus the added delay of each bit it sets. Full code, measured too,
    must land within SUPERPOSITION_TOLERANCE of its sum on every edge.
    """
    missing = [code for code in MODAL_MEASURED if code not in measured]
    if missing:
        raise RuntimeError(f"modal delay of code {missing[0]} was not measured")
    zero = np.asarray(measured[0], dtype=float)
    added = [np.asarray(measured[1 << bit], dtype=float) - zero for bit in range(5)]
    delays = np.array([zero + sum(added[bit] for bit in range(5) if (code >> bit) & 1) for code in range(32)])
    error = np.max(np.abs(delays[31] - np.asarray(measured[31], dtype=float)))
    print(f"modal delay at full code against the sum of its bits: {1e12 * error:.2f} ps at worst")
    if error > SUPERPOSITION_TOLERANCE:
        raise RuntimeError(f"full code's modal delay lies {1e12 * error:.2f} ps from the sum of its bits, "
                           f"more than {1e12 * SUPERPOSITION_TOLERANCE:.1f} ps")
    return delays


def modal_runs(corner):
    """Per-edge modal delays at the pads of every code, (32, edges) in s, the unit edges and the driver's edge.

    Code zero, each bit's own code and full code are simulated, and the others
    are their sums (binary_delays). The unit edges come from code zero. The
    driver's edge is the mean 10-90 % time of wire 0's output current on the
    rising and falling steps of a with b low, where two of its units switch
    together.
    """
    probed, vectors = probed_driver(corner)
    deck, probes = modal_deck(corner, probed, vectors)
    spice.run(deck, corner.folder, "modal")
    measured = {}
    for code in MODAL_MEASURED:
        data = wave_file(corner.folder / f"modal_{code}.txt", probes)
        progress = edge_units(data, vectors, f"modal code {code}")
        measured[code] = mode_delays(progress, f"modal code {code}")
        if code == 0:
            edges, start = unit_edges(progress)
            steps = [index for index, (_, bit, _, other) in enumerate(edge_states()) if bit == "a" and other == 0]
            driver_edge = float(np.mean([
                edge_time(data["time"], data["i(vout0)"], edge_states()[index][0] - EDGE_LEAD,
                          edge_states()[index][0] - EDGE_LEAD + EDGE_SPACING,
                          name=f"wire 0 output current, edge {index}")
                for index in steps]))
    return binary_delays(measured), {"unit_edges": edges, "unit_edge_start": start, "unit_edge_step": UNIT_STEP,
                                     "driver_edge": driver_edge}


def modal_delay_per_code(delays):
    """Mean over the edges of each code, code zero's offset kept, checked to rise with the code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] < 2:
        raise RuntimeError(f"modal delays of shape {delays.shape}, codes by edges expected")
    mean = delays.mean(axis=1)
    falling = np.flatnonzero(np.diff(mean) <= 0)
    if falling.size:
        code = int(falling[0])
        raise RuntimeError(f"the driver's modal delay is not monotonic: code {code + 1} reads "
                           f"{1e12 * mean[code + 1]:.2f} ps after {1e12 * mean[code]:.2f} ps at code {code}")
    return mean


# =============================================================================
# Driver output current against pad voltage
# =============================================================================

PAD_STEPS = 64                # pad voltage steps from 0 V to VDRV


def driver_iv_deck(corner):
    """One driver at code zero with its pad forced, swept in each input state."""
    vdd = corner.vdd
    step = corner.vdrv / PAD_STEPS
    lines = [f"lenmodo driver output current against pad voltage, corner {corner.name}",
             spice.includes(corner), "",
             "Vdd      vdd     0       {vdd}",
             "Vdrv     vdrv    0       {vdrv}",
             "Xvgl     vgl     vdrv    vdd 0   tx_gate_bias",
             "Vcode    code    0       dc 0"]
    for name in ("a", "ab", "b", "bb"):
        lines += [f"V{name}       {name}_s     0       dc 0", f"R{name}       {name}_s     {name}       300"]
    lines += [driver_instance("X0", {"a": "a", "ab": "ab", "b": "b", "bb": "bb", "pad": "pad", **CODE_ZERO}),
              "Xpad     pad vdd 0  pad_esd",
              "Vpad     pad     0       dc 0",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    for state in STATES:
        a, b = state
        lines += [f"alter va dc = {vdd * a}", f"alter vab dc = {vdd * (1 - a)}",
                  f"alter vb dc = {vdd * b}", f"alter vbb dc = {vdd * (1 - b)}",
                  f"dc vpad 0 {corner.vdrv + step / 2:.6g} {step:.6g}",
                  "let driver = -i(vdrv)",
                  f"wrdata driver_iv_{a}{b}.txt driver",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_curves(corner):
    """driver_pad_volts and driver_current: current from VDRV into the pad in each state."""
    spice.run(driver_iv_deck(corner), corner.folder, "driver_iv")
    volts, currents = None, {}
    for a, b in STATES:
        path = corner.folder / f"driver_iv_{a}{b}.txt"
        data = wave_file(path, ["driver"])
        sweep = data[next(name for name in data if name != "driver")]
        if volts is None:
            volts = sweep
        elif sweep.shape != volts.shape or np.any(np.abs(sweep - volts) > 1e-9):
            raise RuntimeError(f"{path}: pad voltages differ from those of state 00")
        currents[f"{a}{b}"] = [float(value) for value in data["driver"]]

    step = corner.vdrv / PAD_STEPS
    if abs(volts[0]) > 1e-9 or abs(volts[-1] - corner.vdrv) > step / 2 or np.any(np.diff(volts) <= 0):
        raise RuntimeError(f"driver sweep runs {volts[0]:.4g} V to {volts[-1]:.4g} V, not 0 to "
                           f"{corner.vdrv:.4g} V upwards")
    if currents["00"][0] <= 0 or currents["11"][0] <= currents["00"][0]:
        raise RuntimeError("driver current with the pad at 0 V does not grow from state 00 to 11")
    return {"driver_pad_volts": [float(value) for value in volts], "driver_current": currents}


# =============================================================================
# Terminations and pad capacitance
# =============================================================================

DIFFERENTIAL  = 50e-3         # V, each wire's offset in the differential drive
PAD_FREQUENCY = 1e9           # Hz


def passive_deck(corner):
    level = corner.vdrv / 2
    return f"""lenmodo terminations and pad capacitance, corner {corner.name}
{spice.includes(corner)}

Vdd      vdd     0       {{vdd}}
Vcm0     cm0     0       dc {level:.6g}
Vcm1     cm1     0       dc {level:.6g}
Xcm      cm0 cm1 0       pi_termination
Vdm0     dm0     0       dc {level + DIFFERENTIAL:.6g}
Vdm1     dm1     0       dc {level - DIFFERENTIAL:.6g}
Xdm      dm0 dm1 0       pi_termination
Vck      ck      0       dc {level:.6g}
Xck      ck 0            clock_termination
Vpad     pad     0       dc {level:.6g} ac 1
Xpad     pad vdd 0       pad_esd

.control
set num_threads=1
op
let common = -i(vcm0)
let common1 = -i(vcm1)
let differential0 = -i(vdm0)
let differential1 = -i(vdm1)
let clock = -i(vck)
echo "common_current = $&common"
echo "common_current1 = $&common1"
echo "differential_current0 = $&differential0"
echo "differential_current1 = $&differential1"
echo "clock_current = $&clock"
destroy all
ac lin 1 {PAD_FREQUENCY:.6g} {PAD_FREQUENCY:.6g}
let capacitance = imag(-i(vpad)) / (2 * pi * {PAD_FREQUENCY:.6g})
echo "pad_capacitance = $&capacitance"
.endc
.end
"""


def pi_resistances(level, delta, common, differential0, differential1):
    """Shunt and bridge of a pi termination from its currents at two operating points.

    common is each wire's current with both wires at level, and differential0
    and differential1 the wires' currents at level + delta and level - delta.
    """
    if common <= 0:
        raise RuntimeError(f"pi termination draws {common:.4g} A in common mode")
    shunt = level / common
    bridge_current = (differential0 - differential1) / 2 - delta / shunt
    if bridge_current <= 0:
        raise RuntimeError(f"pi termination bridge carries {bridge_current:.4g} A in differential mode")
    return shunt, 2 * delta / bridge_current


def passive_figures(corner):
    """termination_shunt, termination_bridge, clock_termination and pad_capacitance."""
    found, _ = spice.run(passive_deck(corner), corner.folder, "passives")
    common, common1, differential0, differential1, clock, capacitance = spice.need(
        found, "common_current", "common_current1", "differential_current0", "differential_current1",
        "clock_current", "pad_capacitance")
    if abs(common1 - common) > 1e-3 * abs(common):
        raise RuntimeError(f"pi termination wires draw {common:.6g} A and {common1:.6g} A in common mode")
    level = corner.vdrv / 2
    shunt, bridge = pi_resistances(level, DIFFERENTIAL, common, differential0, differential1)
    if clock <= 0:
        raise RuntimeError(f"clock termination draws {clock:.4g} A")
    if not 10e-15 < capacitance < 2e-12:
        raise RuntimeError(f"pad capacitance of {capacitance:.4g} F is not credible")
    return {"termination_shunt": shunt, "termination_bridge": bridge,
            "clock_termination": level / clock, "pad_capacitance": capacitance}


# =============================================================================
# Reference taps
# =============================================================================

def reference_deck(corner):
    return f"""lenmodo reference taps, corner {corner.name}
{spice.includes(corner)}

Vdd      vdd     0       {{vdd}}
Vdrv     vdrv    0       {{vdrv}}
Vshort   short   0       dc 0
Xref     vdrv short vref vdd 0 rx_reference

.control
set num_threads=1
op
let tap = v(vref)
echo "reference_long = $&tap"
destroy all
alter vshort dc = {corner.vdd}
op
let tap = v(vref)
echo "reference_short = $&tap"
.endc
.end
"""


def reference_figures(corner):
    """reference_long and reference_short: rx_reference's output at each tap."""
    found, _ = spice.run(reference_deck(corner), corner.folder, "reference")
    long_tap, short_tap = spice.need(found, "reference_long", "reference_short")
    if not 0 < long_tap < short_tap < corner.vdrv:
        raise RuntimeError(f"reference taps of {long_tap:.4g} V (long) and {short_tap:.4g} V "
                           f"(short) are not in order below VDRV")
    return {"reference_long": long_tap, "reference_short": short_tap}


# =============================================================================
# Slicer threshold, trim steps and timing
# =============================================================================

THRESHOLD_RANGE  = 80e-3       # V, each side of vref
THRESHOLD_TRIALS = 12
TRIM_PROBE       = 32          # codes each way from zero for the trim steps
CLOCK_DELAY      = 0.3e-9      # source edge of the slicer clock, through one inverter
DECISION_TIME    = 0.85e-9     # from the clock edge to the reading of q
STEP_SWING       = 20e-3       # V, input before a step, each side of the threshold
OVERDRIVES       = (20e-3, 2e-3)
STEP_RANGE       = 200e-12     # s, each side of the clock edge
STEP_TRIALS      = 10
STEP_EDGE        = 40e-12
STEP_CENTRE      = CLOCK_DELAY + 130e-12


def slicer_bench(corner):
    """Slicer, trim DAC at code zero and reference, the wire's level through 38 ohm onto a pad."""
    code_sources = "\n".join(f"V{bit}    k{bit}   0 0" for bit in range(6, -1, -1))
    return f"""{spice.includes(corner)}

Vdd   vdd  0 {{vdd}}
Vdrv  vdrv 0 {{vdrv}}
Vcks  cks  0 pulse({{vdd}} 0 {CLOCK_DELAY:.4e} 40p 40p 0.9n 4n)
Xckb  cks  0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

Vin   ins  0 dc {corner.vdrv * 0.28:.6f}
Rterm ins  inp 38
Xpad  inp  vdd 0 pad_esd
Vshort short 0 dc 0
Xref  vdrv short vref vdd 0 rx_reference

{code_sources}
Xdac  k6 k5 k4 k3 k2 k1 k0 trimp trimn vdd 0 rx_trim_dac
Xslc  inp vref ck trimp trimn q qb vdd 0 rx_slicer
Cw_q  q 0 5f
"""


def trim_alters(code, vdd):
    """alter lines that set the DAC word of a signed trim code."""
    word = dac_word(code)
    return [f"alter v{bit} dc = {vdd * ((word >> bit) & 1)}" for bit in range(7)]


def threshold_deck(corner):
    """Input level at which the slicer flips, at trim codes 0, +32 and -32.

    Each search halves a range of vref +-80 mV twelve times. A trial reads a
    one above the threshold, which moves the upper bound down.
    """
    stop = CLOCK_DELAY + 0.05e-9 + DECISION_TIME
    lines = [f"lenmodo slicer threshold, corner {corner.name}",
             slicer_bench(corner),
             ".control", "set num_threads=1", f"set supply = {corner.vdd}",
             "op",
             "let reference = v(vref)",
             "let drop = v(ins) - v(inp)",
             'echo "threshold_reference = $&reference"',
             'echo "threshold_drop = $&drop"',
             'set reference = "$&reference"',
             'set drop = "$&drop"',
             "destroy all",
             "setplot const"]
    # Results pass through a vector of the const plot, which destroy all keeps.
    lines += ["let result = vector(2)"]
    for code in (0, TRIM_PROBE, -TRIM_PROBE):
        name = threshold_name(code)
        lines += trim_alters(code, corner.vdd)
        lines += [f"let low = {-THRESHOLD_RANGE}", f"let high = {THRESHOLD_RANGE}", "let trial = 0",
                  f"repeat {THRESHOLD_TRIALS}",
                  "  let middle = (low + high) / 2",
                  "  let level = $reference + $drop + middle",
                  "  alter vin dc = $&level",
                  f"  tran 5p {stop:.4e}",
                  decision(f"in {name} trial $&trial"),
                  "  let result[0] = one",
                  "  destroy all",
                  "  let decided = result[0]",
                  f'  echo "{name}_value_$&trial = $&middle"',
                  f'  echo "{name}_decision_$&trial = $&decided"',
                  *bisection_step("decided")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisection_step(flag):
    """ngspice lines that close one trial of a bisection loop and the loop itself.

    A trial whose flag is 1 moves the upper bound down to the middle, any other
    the lower bound up.
    """
    return [f"  if {flag} eq 1",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  let trial = trial + 1",
            "end"]


def threshold_name(code):
    return f"threshold_{'p' if code > 0 else 'n' if code < 0 else ''}{abs(code)}"


def trim_figures(reference, thresholds, probe=TRIM_PROBE):
    """slicer_offset, trim_step_positive and trim_step_negative from three thresholds.

    thresholds maps the trim codes 0, +probe and -probe to the input level at
    which the slicer flips. A positive code must raise the threshold.
    """
    zero, positive, negative = thresholds[0], thresholds[probe], thresholds[-probe]
    step_positive = (positive - zero) / probe
    step_negative = (zero - negative) / probe
    if step_positive <= 0 or step_negative <= 0:
        raise RuntimeError(f"trim codes do not move the threshold the right way: {1e3 * negative:.3f}, "
                           f"{1e3 * zero:.3f} and {1e3 * positive:.3f} mV at codes -{probe}, 0 and +{probe}")
    return {"slicer_offset": zero - reference, "trim_step_positive": step_positive,
            "trim_step_negative": step_negative}


def slicer_thresholds(corner):
    """The reference, the input drop of the pad, and the slicer's threshold at each probed code."""
    found, _ = spice.run(threshold_deck(corner), corner.folder, "slicer_threshold")
    reference, drop = spice.need(found, "threshold_reference", "threshold_drop")
    thresholds = {}
    for code in (0, TRIM_PROBE, -TRIM_PROBE):
        name = threshold_name(code)
        trials, _ = printed_trials(found, name, THRESHOLD_TRIALS)
        low, high = bisection(f"slicer threshold at trim code {code:+d}", -THRESHOLD_RANGE,
                              THRESHOLD_RANGE, trials)
        thresholds[code] = reference + (low + high) / 2
    return reference, drop, thresholds


def step_name(rising, overdrive):
    return f"step_{'rise' if rising else 'fall'}_{1e3 * overdrive:.0f}mv"


def timing_deck(corner, threshold, drop):
    """Step time at which the slicer's decision flips, for each step direction and overdrive.

    A step runs from 20 mV on one side of the threshold to the overdrive on the
    other. Each search halves +-200 ps around the clock edge ten times, and a
    trial that still reads the old value moves the upper bound down. Each trial
    also prints where the pad crosses the threshold and the clock's mid-crossing.
    """
    stop = CLOCK_DELAY + 0.05e-9 + DECISION_TIME
    centre = STEP_CENTRE
    lines = [f"lenmodo slicer sampling instant, corner {corner.name}",
             slicer_bench(corner),
             ".control", "set num_threads=1", f"set supply = {corner.vdd}", "setplot const",
             "let result = vector(3)"]
    for rising in (True, False):
        for overdrive in OVERDRIVES:
            name = step_name(rising, overdrive)
            sign = 1 if rising else -1
            before = threshold + drop - sign * STEP_SWING
            after = threshold + drop + sign * overdrive
            wanted = "one" if rising else "zero"
            lines += [f"let low = {centre - STEP_RANGE:.6e}", f"let high = {centre + STEP_RANGE:.6e}",
                      "let trial = 0",
                      f"repeat {STEP_TRIALS}",
                      "  let middle = (low + high) / 2",
                      f"  let ramp_start = middle - {STEP_EDGE / 2:.4e}",
                      f"  let ramp_end = middle + {STEP_EDGE / 2:.4e}",
                      f"  alter vin pwl = [ 0 {before:.6f} $&ramp_start {before:.6f} $&ramp_end {after:.6f} ]",
                      f"  tran 5p {stop:.4e}",
                      "  let t_cross = -1",
                      "  let t_clock = -1",
                      f"  meas tran t_cross when v(inp)={threshold:.6f} cross=1 > /dev/null",
                      f"  meas tran t_clock when v(ck)={corner.vdd / 2:.6f} rise=1 > /dev/null",
                      decision(f"in {name} trial $&trial"),
                      f"  let result[0] = 1 - {wanted}",
                      "  let result[1] = t_cross",
                      "  let result[2] = t_clock",
                      "  destroy all",
                      "  let late = result[0]",
                      "  let crossed = result[1]",
                      "  let clocked = result[2]",
                      f'  echo "{name}_value_$&trial = $&middle"',
                      f'  echo "{name}_decision_$&trial = $&late"',
                      f'  echo "{name}_cross_$&trial = $&crossed"',
                      f'  echo "{name}_clock_$&trial = $&clocked"',
                      *bisection_step("late")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_instant(name, trials, crossings, clocks, low, high):
    """Pad threshold crossing of the step at which the decision flips, from the clock edge.

    The crossing lags the step's source time by the pad's RC and the part of
    the ramp below the threshold. The clock's kick on the pad moves that lag by
    about a picosecond from trial to trial, so the last trial's lag is taken,
    because it lies nearest the flip.
    """
    values = np.array([value for value, _ in trials])
    if np.any(crossings < 0) or np.any(clocks < 0):
        raise RuntimeError(f"{name}: a threshold or clock crossing was not found")
    lag = crossings - values
    if np.any(lag < -STEP_EDGE) or np.any(lag > 3 * STEP_EDGE):
        raise RuntimeError(f"{name}: the pad crosses the threshold {1e12 * lag.min():.1f} to "
                           f"{1e12 * lag.max():.1f} ps from the step's middle")
    if np.ptp(clocks) > 0.5e-12:
        raise RuntimeError(f"{name}: the clock edge moves by {1e12 * np.ptp(clocks):.2f} ps between trials")
    return (low + high) / 2 + float(lag[-1]) - float(np.mean(clocks))


def sampling_figures(instants):
    """slicer_sample_delay and slicer_aperture from the flip instants of each step.

    instants maps (rising, overdrive) to the flip instant from the clock edge.
    The sampling instant is the mean of the rising and falling flips at the
    largest overdrive, and the aperture the spread of all the flips.
    """
    largest = max(overdrive for _, overdrive in instants)
    rising, falling = instants[(True, largest)], instants[(False, largest)]
    values = list(instants.values())
    return {"slicer_sample_delay": (rising + falling) / 2,
            "slicer_aperture": max(values) - min(values)}


def slicer_figures(corner):
    """slicer_offset, trim steps, slicer_sample_delay and slicer_aperture at trim code zero."""
    reference, drop, thresholds = slicer_thresholds(corner)
    figures = trim_figures(reference, thresholds)

    found, _ = spice.run(timing_deck(corner, thresholds[0], drop), corner.folder, "slicer_timing")
    instants = {}
    for rising in (True, False):
        for overdrive in OVERDRIVES:
            name = step_name(rising, overdrive)
            label = f"slicer {'rising' if rising else 'falling'} step, {1e3 * overdrive:.0f} mV overdrive"
            trials, (crossings, clocks) = printed_trials(found, name, STEP_TRIALS, "cross", "clock")
            low, high = bisection(label, STEP_CENTRE - STEP_RANGE, STEP_CENTRE + STEP_RANGE, trials)
            instants[(rising, overdrive)] = flip_instant(label, trials, crossings, clocks, low, high)
    figures.update(sampling_figures(instants))
    return figures


# =============================================================================
# Figures of each die
# =============================================================================

def transmit_figures(corner):
    """The transmitting die's figures that the driver, pad and termination runs give."""
    delays, edges = modal_runs(corner)
    figures = {"corner": corner.name, "vdd": corner.vdd, "vdrv": corner.vdrv}
    figures.update(driver_curves(corner))
    figures.update(edges)
    figures["modal_delay"] = [float(value) for value in modal_delay_per_code(delays)]
    figures.update(passive_figures(corner))
    return figures


def receive_figures(corner):
    """The receiving die's figures that the reference, slicer, pad and termination runs give."""
    figures = {"corner": corner.name, "vdd": corner.vdd, "vdrv": corner.vdrv}
    figures.update(passive_figures(corner))
    figures.update(reference_figures(corner))
    figures.update(slicer_figures(corner))
    return figures


# =============================================================================
# Transmit word clock after reset
# =============================================================================

def word_clock_deck(corner, reset_end, stop):
    lines = [f"lenmodo transmit word clock after reset",
             spice.includes(corner, ("tx_serializer",)),
             "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}"]
    lines += clock_sources(corner.vdd)
    lines += reset_source("rst", "rst", reset_end, corner.vdd)
    lines += ["Xdelay ckq ckqb ckd ckdb vdd 0 tx_clock_delay",
              "Xdiv ckd ckdb rst ck500 ck500b ck250 ck250b vdd 0 tx_clock_divider",
              "Xser0 0 0 0 0 0 0 0 0 ckd ckdb ck500 ck500b ck250 ck250b q0 q0b vdd 0 tx_serializer",
              "Xser1 0 0 0 0 0 0 0 0 ckd ckdb ck500 ck500b ck250 ck250b q1 q1b vdd 0 tx_serializer",
              "Cw_q0 q0 0 17f", "Cw_q0b q0b 0 17f", "Cw_q1 q1 0 17f", "Cw_q1b q1b 0 17f",
              ".control", "set num_threads=1", "option klu",
              f"tran 10p {stop:.3e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata word_clock.txt v(ck250)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def word_clock_edges(corner, reset_end, first, count, period=4e-9):
    """Rising edges of the transmit word clock from the first one at or after first."""
    stop = first + 2 * period + 1e-9
    spice.run(word_clock_deck(corner, reset_end, stop), corner.folder, "word_clock")
    data = waveform.read_wrdata(corner.folder / "word_clock.txt", ["v(ck250)"])
    rising, _ = measure.crossings(data["time"], data["v(ck250)"], corner.vdd / 2)
    rising = rising[rising > reset_end]
    if rising.size < 2 or np.any(np.abs(np.diff(rising) - period) > 50e-12):
        raise RuntimeError(f"transmit word clock does not run at {period * 1e9:.0f} ns after reset")
    start = rising[rising >= first - 50e-12][0]
    return start + period * np.arange(count)
