# =============================================================================
# lane.py -- transistor lane bench, PRBS7 through pads and channel
# =============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from lenmodo import ammeters, characterise, dies, logicbench, measure, plots, prbs, spice, waveform
from lenmodo.fext import VIEW_TITLES, driver_view
from lenmodo.timing import gate_charge
from lenmodo.model import Link, fold
from lenmodo.stimulus import (CLOCK_PERIOD, clock_sources, pwl, reset_source, static_source,
                              step_points)

UI            = 500e-12
WORD_PERIOD   = 4e-9
WORD_BITS     = 8
WIRE_RATE     = 2e9
LANE_RATE     = 2 * WIRE_RATE

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

WORDS          = 18            # words sent on each wire
WIRE_SHIFTS    = (0, 64)       # PRBS7 start of wires 0 and 1
OTHER_SHIFTS   = ((16, 80), (32, 96), (48, 112))   # the three pairs on VDRV alone
PRBS_SEED      = prbs.PRBS7_SEED

TX_RESET_END   = 8e-9
RX_RESET_END   = 14e-9
FIRST_WORD     = 9e-9          # first launch edge at or after this time
LAUNCH_DELAY   = 300e-12       # word bit change after its ck250 edge
DATA_EDGE      = 60e-12
DRAIN          = 12e-9         # time after the last launch for the pipeline to empty
SETTLE         = 20e-9         # start of the measured window
MAX_STEP       = 20e-12
LABEL_OVERLAP  = 64            # least overlap of the slicer-input samples with the sent bits

# quadrature run: the victim on its quadrature clock, its partner toggling 1010
QUADRATURE_VARIABLE = "LENMODO_LANE_QUADRATURE"
QUADRATURE_RESULTS  = "quadrature_offset.txt"
QUADRATURE_WORDS    = 10
VICTIM, PARTNER     = 0, 1
MIN_INSTANTS        = 16

DECAPS_ON_BUS  = 8             # one vdrv_decap a wire of the bus
PARENTS        = ("tx_serializer", "tx_slice", "rx_wire", "rx_slice")

# word-clock capture of the deserializer outputs, after each ck250 rising edge,
# and the nominal time from a word's last decision to its ck250 edge (half a
# period to the capture edge, one more to the word, and the divider's delay)
CAPTURE_DELAY  = 2e-9
RX_LATENCY     = 1.95e-9

# launch edge to the word's first bit at the pad, for the other pairs' currents
TX_LATENCY     = 3.7e-9

# bench supplies charged to the lane: top-level net, current vector, sign
# against a source's (a sense source carries the load current positive), weight
CHARGED = (
    ("vdd_tx",   "i(vdd_tx)",    1, 1.0),
    ("vdd_rx",   "i(vdd_rx)",    1, 1.0),
    ("vdrv0",    "i(vsense0)",  -1, 1.0),
    ("vdrv1",    "i(vsense1)",  -1, 1.0),
    ("vdd_txc",  "i(vdd_txc)",   1, 0.25),
    ("vdd_rxc",  "i(vdd_rxc)",   1, 0.25),
    ("vdrvc",    "i(vsensec)",  -1, 0.25),
    ("vdrv_rx",  "i(vdrv_rx)",   1, 1.0),
)
RAIL_NETS      = ("vdrv0", "vdrv1", "vdrvc")      # at v(vdrv_die)
RECEIVE_RAIL   = "vdrv_rx"                        # at the corner's vdrv
ENERGY_CLOSURE = 0.005                            # groups against the total, relative

# energy groups: name, leaf cell, supply pin (None for all), an instance on the path (None for any)
ENERGY_GROUPS = (
    ("sub_drivers",               "tx_driver_straps", "vdrv", None),
    ("tx_driver_vdd",             "tx_driver_straps", "vdd",  None),
    ("tx_latch_mux",              "tx_latch_mux",     None,   None),
    ("tx_final_mux",              "tx_final_mux",     None,   None),
    ("tx_clock_divider",          "tx_clock_divider", None,   None),
    ("tx_clock_delay",            "tx_clock_delay",   None,   None),
    ("tx_clock_driver_vdd",       "tx_clock_driver",  "vdd",  None),
    ("tx_clock_driver_vdrv",      "tx_clock_driver",  "vdrv", None),
    ("tx_gate_bias",              "tx_gate_bias",     None,   None),
    ("tx_pads",                   "pad_esd",          None,   "xtx"),
    ("rx_pads",                   "pad_esd",          None,   "xrx"),
    ("rx_reference",              "rx_reference",     None,   None),
    ("rx_clock_receiver",         "rx_clock_receiver", None,  None),
    ("rx_clock_delay_in_phase",   "rx_clock_delay",   None,   "xdlyi"),
    ("rx_clock_delay_quadrature", "rx_clock_delay",   None,   "xdlyq"),
    ("rx_clock_mux",              "rx_clock_mux",     None,   None),
    ("rx_clock_divider",          "rx_clock_divider", None,   None),
    ("rx_slicer",                 "rx_slicer",        None,   None),
    ("rx_trim_dac",               "rx_trim_dac",      None,   None),
    ("rx_deserializer",           "rx_deserializer",  None,   None),
)

PAD_DIODES     = spice.pad_diodes_without_series_resistance(
    [f"x{die}.xpad{pad}" for die in ("tx", "rx") for pad in ("0", "1", "c")])
OP_NODES_MIN   = 1000          # node voltages expected from the operating point


# =============================================================================
# Sources
# =============================================================================

def wire_bits(shift, count):
    return np.roll(prbs.prbs7(count + 127, PRBS_SEED), -shift)[:count]


def word_sources(bits, launch_edges, wire, vdd):
    """Serializer inputs from PWL sources through 1 kohm, changing like launch flops.

    Each word bit changes LAUNCH_DELAY after its ck250 rising edge, where a
    flip-flop of the word logic would change it.
    """
    lines = [f"* wire {wire} words, launched on ck250"]
    count = len(launch_edges)
    words = bits[: count * WORD_BITS].reshape(count, WORD_BITS)
    change = launch_edges + LAUNCH_DELAY
    for position in range(WORD_BITS):
        node = f"w{wire}d{position}"
        points = step_points(change, vdd * words[:, position], DATA_EDGE, 0.0)
        lines.append(f"V{node} {node}_s 0 {pwl(points)}")
        lines.append(f"R{node} {node}_s {node} 1k")
    return lines


def other_pair_sources(currents, edge, launch_edges, latency):
    """The three pairs not simulated, as their VDRV current under shifted PRBS7."""
    lines = ["* other pairs of the bus, drawn from VDRV"]
    count = len(launch_edges) * WORD_BITS
    start = launch_edges[0] + latency
    times = start + UI * np.arange(count)
    for index, (shift0, shift1) in enumerate(OTHER_SHIFTS):
        a = wire_bits(shift0, count)
        b = wire_bits(shift1, count)
        levels = np.array([currents[(int(x), int(y))] for x, y in zip(a, b)])
        points = step_points(times, levels, edge, currents[(0, 0)])
        lines.append(f"Ipair{index + 1} vdrv_die 0 {pwl(points)}")
    return lines


def gate_edges(a, b):
    """Sub-driver gate edges of a pair at each bit boundary, from both wires' bits.

    Each bit drives two gates of its own wire and two of its partner's, so
    every change of a bit moves four gates.
    """
    a, b = np.asarray(a, dtype=int), np.asarray(b, dtype=int)
    if a.shape != b.shape or a.ndim != 1 or np.any((a != 0) & (a != 1)) or np.any((b != 0) & (b != 1)):
        raise ValueError("gate edges need two equal bit sequences of zeros and ones")
    edges = np.zeros(a.size, dtype=int)
    for bits in (a, b):
        edges += 4 * (np.diff(bits, prepend=bits[0]) != 0)
    return edges


def other_pair_gate_sources(charge, edge, launch_edges, latency):
    """The three pairs not simulated, as the charge that their gate edges put into VGL."""
    lines = ["* other pairs of the bus, gate charge into VGL"]
    count = len(launch_edges) * WORD_BITS
    times = launch_edges[0] + latency + UI * np.arange(count)
    for index, (shift0, shift1) in enumerate(OTHER_SHIFTS):
        moves = gate_edges(wire_bits(shift0, count), wire_bits(shift1, count))
        points = [(0.0, 0.0)]
        for time, number in zip(times, moves):
            if number:
                points += [(time - edge, 0.0), (time, number * charge / edge), (time + edge, 0.0)]
        lines.append(f"Igate{index + 1} 0 vgl {pwl(points)}")
    return lines


# =============================================================================
# Lane deck
# =============================================================================

def metered_parents(corner):
    """Run-time copies of the parents with an ammeter on each leaf's supply pins.

    The leaves' ports come from the netlist that the corner simulates and from
    the drawn driver's wrapper; blocks/ keeps the parents as they are.
    """
    parents = {}
    for name in PARENTS:
        path = spice.ROOT / "blocks" / f"{name}.spice"
        found = ammeters.subcircuits(path.read_text(), path)
        if name not in found:
            raise RuntimeError(f"{path}: subcircuit {name} not found")
        parents[name] = found[name]
    leaves = ammeters.netlist_subcircuits(corner.netlist)
    leaves.update(ammeters.netlist_subcircuits(spice.ROOT / "blocks" / "tx_driver_straps.spice"))
    paths, meters = ammeters.write_copies(corner.folder, parents, leaves)
    return parents, paths, meters


def lane_deck(corner, length, codes, timing, currents, nodesets=(), bits=None, select=(False, False)):
    vdd, vdrv = corner.vdd, corner.vdrv
    pair = f"channel_pair_{length}mm"
    trace = f"channel_clock_{length}mm"
    edges = timing["launch_edges"]
    stop = edges[-1] + DRAIN
    parents, copies, meters = metered_parents(corner)

    lines = [f"lenmodo lane, {length} mm, corner {corner.name}",
             spice.includes(corner, (), (pair, trace)),
             *[f".include {path}" for path in copies], ""]

    lines += ["* transmitting die, ground 0",
              "Vdd_tx     vdd_tx     0  {vdd}",
              "Vdd_txc    vdd_txc    0  {vdd}",
              "Vdd_bench  vdd_bench  0  {vdd}",
              "Vdrv_pkg   vdrv_pkg   0  {vdrv}",
              "Rdrv_pkg   vdrv_pkg   vdrv_l    0.1",
              "Ldrv_pkg   vdrv_l     vdrv_die  0.5n"]
    lines += [f"Xdecap{k} vdrv_die 0 vdrv_decap" for k in range(DECAPS_ON_BUS)]
    lines += ["Vsense0 vdrv_die vdrv0 0", "Vsense1 vdrv_die vdrv1 0", "Vsensec vdrv_die vdrvc 0"]
    lines += other_pair_sources(currents["pair"], currents["edge"], edges, timing["tx_latency"])
    lines += other_pair_gate_sources(currents["gate_charge"], currents["edge"], edges, timing["tx_latency"])
    lines += clock_sources(vdd)
    lines += reset_source("rst_tx", "rst_tx", TX_RESET_END, vdd)
    modal = codes["modal"]
    for bit in range(5):
        lines += static_source(f"code{bit}", f"code{bit}", vdd * ((modal >> bit) & 1))
    if bits is None:
        bits = [wire_bits(shift, len(edges) * WORD_BITS) for shift in WIRE_SHIFTS]
    for wire in (0, 1):
        lines += word_sources(bits[wire], edges, wire, vdd)

    data = " ".join(f"w{wire}d{k}" for wire in (0, 1) for k in range(WORD_BITS))
    transmit = (f"Xtx {data} cki ckib ckq ckqb rst_tx code4 code3 code2 code1 code0 "
                "pad0 pad1 padc ck250 vdrv0 vdrv1 vdrvc vgl vdd_tx vdd_txc 0 tx_slice")
    lines += ["", "* transmit slice", transmit]

    lines += ["", "* channel; each far return is the ground of its receiver",
              f"Xpair pad0 pad1 far0 far1 0 vss_rx {pair}",
              f"Xtrace padc farc 0 vss_rxc {trace}"]

    lines += ["", "* receiving die, ground vss_rx",
              "Vdd_rx   vdd_rx   vss_rx   {vdd}",
              "Vdd_rxc  vdd_rxc  vss_rxc  {vdd}",
              "Vdrv_rx  vdrv_rx_s vss_rx  {vdrv}",
              "Rdrv_rx  vdrv_rx_s vdrv_rx 0.1",
              "Vdd_rxb  vdd_rxb  vss_rx   {vdd}"]
    lines += reset_source("rst_rx", "rst_rx", RX_RESET_END, vdd, "vss_rx", "vdd_rxb")
    short = vdd if characterise.short_tap(length) else 0.0
    lines += static_source("short", "short", short, "vss_rx")
    for wire in (0, 1):
        lines += static_source(f"sel{wire}", f"sel{wire}", vdd if select[wire] else 0.0, "vss_rx")
        for slicer in ("e", "o"):
            code = codes["trim"][(wire, slicer)]
            for bit in range(7):
                level = vdd * ((code >> bit) & 1)
                lines += static_source(f"t{wire}{slicer}{bit}", f"t{wire}{slicer}{bit}", level, "vss_rx")

    trims = " ".join(f"t{wire}{slicer}{bit}" for wire in (0, 1) for slicer in ("e", "o")
                     for bit in range(6, -1, -1))
    outputs = " ".join(f"q{wire}{slicer}{bit}" for wire in (0, 1) for slicer in ("e", "o")
                       for bit in range(3, -1, -1))
    for name, code in (("ci", codes["in_phase"]), ("cq", codes["quadrature"])):
        for bit in range(6):
            lines += static_source(f"{name}{bit}", f"{name}{bit}", vdd * ((code >> bit) & 1), "vss_rxc")

    delays = " ".join(f"{name}{bit}" for name in ("ci", "cq") for bit in range(5, -1, -1))
    receive = (f"Xrx far0 far1 farc sel0 sel1 rst_rx short {delays} {trims} {outputs} "
               "cki_rx ck250e ck250o vdrv_rx vdd_rx vdd_rxc vss_rx vss_rxc rx_slice")
    lines += [receive]
    supplies = ammeters.probes([ammeters.instance(transmit, "lane deck"),
                                ammeters.instance(receive, "lane deck")], parents, meters)

    probes = ["v(far0)", "v(far1)", "v(vss_rx)",
              "v(xrx.xw0.ck)", "v(xrx.xw0.ckb)", "v(xrx.xw1.ck)", "v(xrx.xw1.ckb)",
              "v(ck250e)", "v(ck250o)", "v(vdrv_die)",
              "i(vdd_tx)", "i(vdd_txc)", "i(vsense0)", "i(vsense1)", "i(vsensec)",
              "i(vdd_rx)", "i(vdd_rxc)", "i(vdrv_rx)"]
    probes += [f"v(q{wire}{slicer}{bit})" for wire in (0, 1) for slicer in ("e", "o")
               for bit in range(4)]
    probes += [probe.vector for probe in supplies]

    lines += list(nodesets)

    # twelve digits of time keep femtosecond steps after breakpoints apart
    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(probes),
              *PAD_DIODES,
              "option klu",
              f"tran {MAX_STEP:.1e} {stop:.4e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata lane.txt " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stop, supplies


# =============================================================================
# Receive clock tree
# =============================================================================

# clock cells of the receiving die: clock inputs and the clock outputs they drive
RECEIVE_CLOCK_CELLS = {
    "rx_clock_receiver": (("pad",), ("cki",)),
    "rx_clock_delay":    (("ck",), ("q",)),
    "rx_clock_mux":      (("cki", "ckq"), ("ck", "ckb")),
    "rx_clock_divider":  (("ck", "ckb"), ("ck500", "ck250")),
    "rx_slicer":         (("ck",), ()),
    "rx_deserializer":   (("ck500", "ck250"), ()),
}
RECEIVE_SLICE   = "rx_slice"
SOURCES         = "vibefgh"         # first letters of the elements that force a net
ELEMENTS        = SOURCES + "rlcdmq"


def flatten(lines, subcircuits, where, path=(), ports=None):
    """Leaf instances and elements of a netlist, with hierarchical net names.

    Instances of a cell in subcircuits are expanded. Returns leaves as
    (path, cell, nets) and elements as (path, name, first two nets).
    """
    ports = ports or {}
    leaves, elements = [], []

    def net(name):
        name = name.lower()
        if name in ports:
            return ports[name]
        return name if name == "0" or not path else ".".join(path) + "." + name

    for number, line in lines:
        place = f"{where}, line {number}"
        kind = line[0].lower()
        if kind == "x":
            found = ammeters.instance(line, place)
            nets = tuple(net(node) for node in found.nodes)
            inner = subcircuits.get(found.cell)
            if inner is None:
                leaves.append((path + (found.name,), found.cell, nets))
                continue
            if len(inner.ports) != len(nets):
                raise ValueError(f"{place}: {found.name} gives {len(nets)} nodes to {found.cell}, "
                                 f"which has {len(inner.ports)} ports")
            more = flatten(inner.body, subcircuits, found.cell, path + (found.name,),
                           dict(zip(inner.ports, nets)))
            leaves += more[0]
            elements += more[1]
        elif kind in ELEMENTS:
            fields = line.split()
            if len(fields) < 3:
                raise ValueError(f"{place}: element without two nodes: '{line[:60]}'")
            elements.append((path, fields[0].lower(), (net(fields[1]), net(fields[2]))))
        else:
            raise ValueError(f"{place}: unparsed line '{line[:60]}'")
    return leaves, elements


def deck_subcircuits(deck, netlist):
    """The parents that a lane deck includes, and the port names of every leaf cell."""
    parents = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0].lower() != ".include":
            continue
        path = Path(fields[1])
        if path.stem.removesuffix("_metered") in PARENTS:
            parents.update(ammeters.subcircuits(path.read_text(), path))
    missing = set(PARENTS) - set(parents)
    if missing:
        raise RuntimeError(f"lane deck: no parent subcircuit {', '.join(sorted(missing))} included")
    leaves = ammeters.netlist_subcircuits(netlist)
    return parents, {name: cell.ports for name, cell in leaves.items()}


def receive_clock_faults(deck, parents, leaf_ports):
    """Every clock of the receiving die that does not come from its clock pad.

    The tree grows from the clock receiver's pad through the receiving die's
    clock cells. A clock input of one of those cells that the tree never
    reaches, and a source on any net of the tree, are faults. Returns the
    tree's nets and the faults as sentences.
    """
    netlist = deck.split("\n.control")[0]
    top = [(number, line) for number, line in ammeters.logical_lines(netlist, "lane deck")[1:]
           if not line.startswith(".")]
    instances = [ammeters.instance(line, "lane deck") for _, line in top if line[0] in "xX"]
    slices = [found.name for found in instances if found.cell == RECEIVE_SLICE]
    if len(slices) != 1:
        raise RuntimeError(f"lane deck: {len(slices)} instances of {RECEIVE_SLICE}, one expected")
    leaves, elements = flatten(top, parents, "lane deck")

    cells = []
    for path, cell, nets in leaves:
        if path[0] != slices[0] or cell not in RECEIVE_CLOCK_CELLS:
            continue
        if cell not in leaf_ports:
            raise RuntimeError(f"lane deck: no ports known for {cell}")
        pins = dict(zip(leaf_ports[cell], nets))
        inputs, outputs = RECEIVE_CLOCK_CELLS[cell]
        cells.append((".".join(path), cell, [(pin, pins[pin]) for pin in inputs], [pins[pin] for pin in outputs]))
    missing = set(RECEIVE_CLOCK_CELLS) - {cell for _, cell, _, _ in cells}
    if missing:
        raise RuntimeError(f"lane deck: the receiving die has no {', '.join(sorted(missing))}")

    tree = {net for _, cell, inputs, _ in cells if cell == "rx_clock_receiver" for _, net in inputs}
    grown = True
    while grown:
        grown = False
        for _, _, inputs, outputs in cells:
            if any(net in tree for _, net in inputs) and not set(outputs) <= tree:
                tree.update(outputs)
                grown = True

    faults = [f"{name} ({cell}) takes {pin} from {net}, which the clock pad does not drive"
              for name, cell, inputs, _ in cells for pin, net in inputs if net not in tree]
    faults += [f"source {'.'.join(path + (element,))} is on {net} of the receive clock tree"
               for path, element, nets in elements if element[0] in SOURCES for net in nets if net in tree]
    return tree, faults


def check_receive_clocks(deck, netlist):
    parents, leaf_ports = deck_subcircuits(deck, netlist)
    tree, faults = receive_clock_faults(deck, parents, leaf_ports)
    if faults:
        raise RuntimeError("a clock of the receiving die does not come from its clock pad: " + "; ".join(faults))
    print(f"receive clock tree: {len(tree)} nets from the clock pad, no source on any of them")


def operating_point(deck, folder, name):
    """The deck's operating point on the default solver, as nodesets for the KLU run.

    KLU fails on some operating points of this deck (ff), and the nodesets also
    start the transient from the latch states that the default solver finds.
    """
    netlist = deck.split(".control\n")[0]
    control = [".control", "set num_threads=1", *PAD_DIODES, "op", "option numdgt=12",
               "print all > operating_point.txt", ".endc", ".end"]
    path = Path(folder) / "operating_point.txt"
    path.unlink(missing_ok=True)
    spice.run(netlist + "\n".join(control) + "\n", folder, name)
    if not path.is_file():
        raise RuntimeError(f"{path}: operating point not written")
    nodesets = []
    for line in path.read_text().splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            raise RuntimeError(f"{path}: unparsed line '{line[:60]}'")
        node, value = fields[0].strip(), float(fields[1])
        if "#" not in node:
            nodesets.append(f".nodeset v({node})={value:.12g}")
    if len(nodesets) < OP_NODES_MIN:
        raise RuntimeError(f"{path}: {len(nodesets)} node voltages, at least {OP_NODES_MIN} expected")
    return nodesets


# =============================================================================
# Figures
# =============================================================================

def rising_edges(t, v, level):
    rising, _ = measure.crossings(t, v, level)
    return rising


def received_stream(data, wire, vdd, window):
    """Deserialized bits of one wire in decision order.

    Each word bit is tied to the slicer clock edge that decided it: the nominal
    deserializer latency points near the edge, and the nearest edge of that
    slicer's clock is taken. A bit that finds no edge within a quarter period, or
    two bits on one edge, void the run.
    """
    t = data["time"]
    vss = data["v(vss_rx)"]
    times, bits, spans = [], [], []
    for slicer, word_clock, pin in (("e", "v(ck250e)", "ck"), ("o", "v(ck250o)", "ckb")):
        word_edges = rising_edges(t, data[word_clock] - vss, vdd / 2)
        word_edges = word_edges[(word_edges > window[0]) & (word_edges + CAPTURE_DELAY < t[-1])]
        slicer_edges = rising_edges(t, data[f"v(xrx.xw{wire}.{pin})"] - vss, vdd / 2)
        for position in range(4):
            sampled = waveform.sample_logic(t, data[f"v(q{wire}{slicer}{position})"] - vss,
                                            word_edges + CAPTURE_DELAY, vdd)
            nominal = word_edges - RX_LATENCY - (3 - position) * CLOCK_PERIOD
            nearest = np.abs(nominal[:, None] - slicer_edges[None, :]).argmin(axis=1)
            decided = slicer_edges[nearest]
            if np.any(np.abs(decided - nominal) > CLOCK_PERIOD / 4):
                raise RuntimeError(f"wire {wire}: a deserialized bit has no slicer edge near its "
                                   "nominal decision time")
            times.append(decided)
            bits.append(sampled)
        if word_edges.size == 0:
            raise RuntimeError(f"wire {wire}: slicer {slicer} delivered no word")
        ours = np.concatenate(times[-4:])
        spans.append((ours.min(), ours.max()))

    # Only the span that both slicers cover interleaves bit by bit; a word that
    # one slicer delivered alone at either end would drop every other bit.
    start = max(first for first, _ in spans) - CLOCK_PERIOD / 2
    stop = min(last for _, last in spans) + CLOCK_PERIOD / 2
    times = np.concatenate(times)
    bits = np.concatenate(bits)
    if np.unique(times).size != times.size:
        raise RuntimeError(f"wire {wire}: two deserialized bits map to one slicer decision")
    order = np.argsort(times)
    times, bits = times[order], bits[order]
    kept = (times >= start - CLOCK_PERIOD / 4) & (times <= stop + CLOCK_PERIOD / 4)
    times, bits = times[kept], bits[kept]
    gaps = np.diff(times)
    if gaps.size == 0 or np.any(np.abs(gaps - UI) > UI / 4):
        raise RuntimeError(f"wire {wire}: the deserialized bits are not one a UI apart")
    return times, bits


def lane_figures(data, corner, levels, window, sent, decision_delay):
    """Bit errors and eye figures of both wires.

    The eye is read at the slicers' sampling instants: each clock edge at the
    slicer pins plus the slicer's own delay from its clock edge to the instant
    that decides, as the slicer runs at the same corner measured it.
    """
    vdd = corner.vdd
    t = data["time"]
    vss = data["v(vss_rx)"]
    results = {"errors": {}, "bits": {}, "height": {}, "width": {}, "offset": {},
               "pad": {}, "edges": {}, "threshold": {}}

    for wire in (0, 1):
        decided, bits = received_stream(data, wire, vdd, window)
        comparison = prbs.compare_bits(sent[wire], bits, lags=range(-20, 107))
        if comparison.stuck is not None:
            print(f"wire {wire}: received stream stuck at {comparison.stuck}")
        results["errors"][wire] = comparison.errors
        results["bits"][wire] = comparison.bits

        pad = data[f"v(far{wire})"] - vss
        threshold = levels["mid"][wire]
        clock_edges = np.sort(np.concatenate([
            rising_edges(t, data[f"v(xrx.xw{wire}.{pin})"] - vss, vdd / 2) for pin in ("ck", "ckb")]))
        clock_edges = clock_edges[(clock_edges > window[0]) & (clock_edges < window[1])]
        instants = clock_edges + decision_delay

        # The sampled slicer input only labels each instant with its sent bit, so
        # a shorter overlap than the bit comparison's is enough. A lag that leaves
        # a quarter of the samples on the wrong side is no alignment at all.
        analog = (np.interp(instants, t, pad) > threshold).astype(int)
        alignment = prbs.compare_bits(sent[wire], analog, lags=range(-20, 107),
                                      min_overlap=LABEL_OVERLAP)
        if alignment.lag is None:
            raise RuntimeError(f"wire {wire}: the slicer input never changes level")
        if alignment.errors > alignment.bits // 4:
            raise RuntimeError(f"wire {wire}: the slicer input samples match the sent bits at no "
                               f"lag ({alignment.errors} of {alignment.bits} apart at best)")
        index = np.arange(analog.size) - alignment.lag
        inside = (index >= 0) & (index < sent[wire].size)
        height = measure.eye_height(t, pad, instants[inside], sent[wire][index[inside]])
        width, centre = measure.eye_width(t, pad, threshold, UI, *window)
        offset = measure.sample_offset(instants, centre, UI)

        print(f"wire {wire}: {comparison.errors} errors in {comparison.bits} bits (lag {comparison.lag}), "
              f"eye {1e3 * height:.1f} mV by {width:.3f} UI, sampling instant {offset:+.1f} ps from centre, "
              f"threshold {1e3 * threshold:.1f} mV")
        results["height"][wire] = height
        results["width"][wire] = width
        results["offset"][wire] = offset
        results["pad"][wire] = pad
        results["edges"][wire] = instants
        results["threshold"][wire] = threshold

    return results


def quadrature_offset(t, pad, threshold, instants, ui=UI, min_instants=MIN_INSTANTS):
    """Sampling instants against the nearest threshold crossing of a toggling wire.

    Returns the mean offset and the spread (largest less smallest), s, positive
    when the instants are late. The wire must cross its threshold once a UI
    around every instant.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < min_instants or not np.isfinite(instants).all():
        raise ValueError(f"{instants.size} sampling instants, at least {min_instants} finite ones needed")
    rising, falling = measure.crossings(t, pad, threshold)
    crossings = np.sort(np.concatenate([rising, falling]))
    crossings = crossings[(crossings > instants.min() - ui) & (crossings < instants.max() + ui)]
    if crossings.size < 2:
        raise ValueError("the toggling wire does not cross its threshold around the sampling instants")
    if np.any(np.abs(np.diff(crossings) - ui) > ui / 4):
        raise ValueError("the toggling wire does not cross its threshold once a UI")
    nearest = np.abs(instants[:, None] - crossings[None, :]).argmin(axis=1)
    offsets = instants - crossings[nearest]
    if np.any(np.abs(offsets) > ui / 2):
        raise ValueError("a sampling instant lies more than half a UI from every crossing")
    return float(offsets.mean()), float(offsets.max() - offsets.min())


# =============================================================================
# Set-up from block runs at this corner
# =============================================================================

def lane_setup(corner, length):
    levels = characterise.pair_levels(corner, length)
    print(f"far-end levels from a DC solve of the drivers, pads, terminations and ladder: "
          f"{1e3 * levels['low'][0]:.1f} and {1e3 * levels['high'][0]:.1f} mV on wire 0, "
          f"{1e3 * levels['low'][1]:.1f} and {1e3 * levels['high'][1]:.1f} mV on wire 1, "
          f"reference {1e3 * levels['vref']:.1f} mV at its {'short' if levels['short'] else 'long'}-channel tap")

    # every code from the logic, trained on the model of this corner's block runs
    transmit, receive = dies.characterised(corner, length)
    link = Link(transmit, receive, length)
    trained = logicbench.train(corner.folder / dies.PARAMETER_FILE, length, corner.folder)
    if trained["reached"] != "READY":
        raise RuntimeError(f"the logic ended in {trained['reached']} on the model: {trained['status']}")
    modal, in_phase, quadrature = trained["modal"][0], trained["in_phase"], trained["quadrature"]
    print(f"codes from the logic (both sequencer halves, Icarus) trained on the link model of this "
          f"corner's block runs at {length} mm:")
    print(f"  modal code {modal} from MODAL on pair 0 (pairs {' '.join(map(str, trained['modal']))}); "
          f"the model's own training rule gives {link.trained_code}")
    print(f"  in-phase clock code {in_phase} from PHASE (UI {trained['ui_codes']} codes), predicted "
          f"sampling offset {1e12 * link.sampling_offset(in_phase):+.1f} ps from the model's eye centre")
    print(f"  quadrature clock code {quadrature} from CROSSING")

    trim, reach = {}, 0
    for wire in (0, 1):
        for index, slicer in enumerate(("e", "o")):
            number = 2 * wire + index
            signed = trained["trim"][number]
            flips = (trained["low"][number] + 1, trained["high"][number] + 1)
            trim[(wire, slicer)] = characterise.dac_word(signed)
            reach = max(reach, *map(abs, flips))
            print(f"  trim of wire {wire} slicer {slicer} {signed:+d} from OFFSET, flips at {flips[0]:+d} "
                  f"(low level) and {flips[1]:+d} (high level)")
    print(f"trim_reach_left_codes = {characterise.TRIM_FULL_SCALE - reach}")

    currents = {"pair": {state: levels["states"][state]["current"] for state in characterise.STATES},
                "edge": transmit.driver_edge, "gate_charge": gate_charge(corner)}
    timing = {"launch_edges": characterise.word_clock_edges(corner, TX_RESET_END, FIRST_WORD, WORDS),
              "tx_latency": TX_LATENCY}
    codes = {"modal": modal, "trim": trim, "in_phase": in_phase, "quadrature": quadrature}
    return codes, levels, currents, timing, link


def net_voltage(net, corner, data):
    if net in RAIL_NETS:
        return data["v(vdrv_die)"]
    if net == RECEIVE_RAIL:
        return corner.vdrv
    return corner.vdd


def lane_energy(data, corner, supplies, window):
    """Energy per bit of the lane and of each group, in pJ/bit, from the same run.

    The total comes from the bench's supply sources and the groups from the
    ammeters on the leaves, with the same voltages and weights, so the groups
    must add up to the total. Every ammeter belongs to exactly one group.
    """
    t = data["time"]
    weights = {net: weight for net, _, _, weight in CHARGED}
    total = measure.energy_per_bit(
        t, [(net_voltage(net, corner, data), sign * data[vector], weight)
            for net, vector, sign, weight in CHARGED], *window, LANE_RATE)

    groups = {name: [] for name, *_ in ENERGY_GROUPS}
    for probe in supplies:
        place = ".".join(probe.path) + "." + probe.pin
        matches = [name for name, cell, pin, within in ENERGY_GROUPS
                   if probe.cell == cell and pin in (None, probe.pin) and within in (None, *probe.path)]
        if len(matches) != 1:
            raise RuntimeError(f"{place} ({probe.cell}) falls in {len(matches)} energy groups, one expected")
        if probe.supply not in weights:
            raise RuntimeError(f"{place} draws from {probe.supply}, which the lane's energy does not charge")
        groups[matches[0]].append((net_voltage(probe.supply, corner, data), -data[probe.vector],
                                   weights[probe.supply]))
    parts = measure.energy_breakdown(t, groups, total, *window, LANE_RATE, ENERGY_CLOSURE)
    return total, parts


def model_error(link, codes, data, results, sent, vdd):
    """Model's eye against the lane's for each slicer phase, signed percent of the lane's.

    The model's pattern eye is taken at the model's own predicted sampling
    instant for the lane's in-phase code, and the lane's eye at the instants of
    each slicer phase alone (the e slicers on ck, the o slicers on ckb), worst
    wire. Positive when the model reads high. Returns the figures by name,
    model_error_pct being the worse phase's error with its sign. The agreement
    row's lone maximum holds a negative figure to its magnitude, so a model
    that reads low by more than the limit still fails it.
    """
    offset = link.sampling_offset(codes["in_phase"])
    predicted = link.pattern_eye(phase=offset, code=codes["modal"]).height
    delay = link.receive.slicer_sample_delay
    t = data["time"]
    vss = data["v(vss_rx)"]

    heights = {"e": [], "o": []}
    for wire in (0, 1):
        instants, pad, threshold = results["edges"][wire], results["pad"][wire], results["threshold"][wire]
        analog = (np.interp(instants, t, pad) > threshold).astype(int)
        alignment = prbs.compare_bits(sent[wire], analog, lags=range(-20, 107), min_overlap=LABEL_OVERLAP)
        if alignment.lag is None:
            raise RuntimeError(f"wire {wire}: the slicer input never changes level")
        index = np.arange(analog.size) - alignment.lag
        inside = (index >= 0) & (index < sent[wire].size)
        distance = [np.min(np.abs(instants[:, None] - (rising_edges(t, data[f"v(xrx.xw{wire}.{pin})"] - vss,
                                                                     vdd / 2) + delay)[None, :]), axis=1)
                    for pin in ("ck", "ckb")]
        on_ck = distance[0] < distance[1]
        for phase, taken in (("e", inside & on_ck), ("o", inside & ~on_ck)):
            heights[phase].append(measure.eye_height(t, pad, instants[taken], sent[wire][index[taken]]))

    figures = {}
    for phase, found in heights.items():
        height = min(found)
        error = 100 * (predicted - height) / abs(height)
        print(f"model pattern eye at the model's own instant ({1e12 * offset:+.1f} ps from its eye centre, "
              f"in-phase code {codes['in_phase']}): {1e3 * predicted:.2f} mV against {1e3 * height:.2f} mV "
              f"on transistors, slicers {phase}")
        figures[f"model_error_{phase}_pct"] = error
    worse = max(figures.values(), key=abs)
    return {"model_error_pct": worse, **figures}


# =============================================================================
# Main
# =============================================================================

def child_cpu_seconds():
    """User and system CPU of the ngspice runs that this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def quadrature_run(corner, length, codes, levels, currents, timing, link):
    """The victim's slicers on the quadrature clock at CROSSING's code, against its toggling partner.

    The victim stays quiet low as in MODAL, and the quadrature instant, each
    edge of its slicers' clock plus the slicer's decision delay, is timed
    against the partner's far-end crossings of its mid-level in the same run.
    """
    timing = {**timing, "launch_edges": timing["launch_edges"][:QUADRATURE_WORDS]}
    count = QUADRATURE_WORDS * WORD_BITS
    bits = [None, None]
    bits[VICTIM] = np.zeros(count, dtype=int)
    bits[PARTNER] = np.arange(count) % 2
    select = tuple(wire == VICTIM for wire in (0, 1))

    deck, probes, stop, _ = lane_deck(corner, length, codes, timing, currents, bits=bits, select=select)
    check_receive_clocks(deck, corner.netlist)
    before = child_cpu_seconds()
    nodesets = operating_point(deck, corner.folder, f"lane{length}_quadrature_op")
    deck, probes, stop, _ = lane_deck(corner, length, codes, timing, currents, nodesets, bits=bits, select=select)
    spice.run(deck, corner.folder, f"lane{length}_quadrature")
    transient_cpu = child_cpu_seconds() - before
    data = waveform.read_wrdata(corner.folder / "lane.txt", probes)

    t = data["time"]
    vss = data["v(vss_rx)"]
    window = (max(SETTLE, RX_RESET_END + 4e-9), stop - 1e-9)
    decision_delay = link.receive.slicer_sample_delay
    edges = np.sort(np.concatenate([rising_edges(t, data[f"v(xrx.xw{VICTIM}.{pin})"] - vss, corner.vdd / 2)
                                    for pin in ("ck", "ckb")]))
    instants = edges[(edges > window[0]) & (edges < window[1])] + decision_delay
    partner = data[f"v(far{PARTNER})"] - vss
    offset, spread = quadrature_offset(t, partner, levels["mid"][PARTNER], instants)

    _, crossing = link.quadrature_code()
    predicted = float(fold(link._instants()[codes["quadrature"]] - crossing))
    print(f"wire {VICTIM} on its quadrature clock (code {codes['quadrature']}, in-phase code {codes['in_phase']}), "
          f"quiet low; wire {PARTNER} toggling 1010 on the in-phase clock")
    print(f"{instants.size} quadrature instants (slicer clock edges plus {1e12 * decision_delay:.1f} ps) against "
          f"the partner's far-end crossings of {1e3 * levels['mid'][PARTNER]:.1f} mV: {1e12 * offset:+.1f} ps, "
          f"spread {1e12 * spread:.1f} ps; the model puts code {codes['quadrature']} {1e12 * predicted:+.1f} ps "
          f"from its crossing")
    figures = [f"cpu_seconds_transient = {transient_cpu:.1f}",
               f"in_phase_code = {codes['in_phase']}",
               f"quadrature_code = {codes['quadrature']}",
               f"quadrature_model_offset_ps = {1e12 * predicted:.1f}",
               f"quadrature_spread_ps = {1e12 * spread:.1f}",
               f"quadrature_offset_ps = {1e12 * offset:.1f}"]
    print("\n".join(figures))

    # signoff judges no row on this run, so its figures also go to a file that make looks for
    (corner.folder / QUADRATURE_RESULTS).write_text("\n".join(figures) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--length", type=int, choices=(8, 30), required=True)
    # signoff starts the bench without arguments, so it asks for this run through the environment
    parser.add_argument("--quadrature", action="store_true",
                        help=f"victim on its quadrature clock, partner toggling (or set {QUADRATURE_VARIABLE})")
    args = parser.parse_args(argv)

    corner = spice.corner_from_environment()
    print(f"lane{args.length} at corner {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C, vdrv {corner.vdrv} V")

    codes, levels, currents, timing, link = lane_setup(corner, args.length)
    if args.quadrature or os.environ.get(QUADRATURE_VARIABLE):
        return quadrature_run(corner, args.length, codes, levels, currents, timing, link)

    deck, probes, stop, supplies = lane_deck(corner, args.length, codes, timing, currents)
    check_receive_clocks(deck, corner.netlist)
    before = child_cpu_seconds()
    nodesets = operating_point(deck, corner.folder, f"lane{args.length}_op")
    deck, probes, stop, supplies = lane_deck(corner, args.length, codes, timing, currents, nodesets)
    spice.run(deck, corner.folder, f"lane{args.length}")
    transient_cpu = child_cpu_seconds() - before
    data = waveform.read_wrdata(corner.folder / "lane.txt", probes)

    count = len(timing["launch_edges"]) * WORD_BITS
    sent = [wire_bits(shift, count) for shift in WIRE_SHIFTS]
    window = (max(SETTLE, RX_RESET_END + 4e-9), stop - 1e-9)
    decision_delay = link.receive.slicer_sample_delay
    print(f"slicer decision {1e12 * decision_delay:.1f} ps after its clock edge (slicer runs at {corner.name})")
    results = lane_figures(data, corner, levels, window, sent, decision_delay)

    t = data["time"]
    plots.eye_plot(corner.folder / f"eye_lane{args.length}.png", t,
                   [results["pad"][wire] for wire in (0, 1)],
                   [results["edges"][wire] for wire in (0, 1)],
                   [results["threshold"][wire] for wire in (0, 1)], UI, window,
                   f"lane{args.length}, corner {corner.name}, {VIEW_TITLES[driver_view(corner.netlist)]}, "
                   f"{min(results['bits'].values())} bits a wire")
    energy, parts = lane_energy(data, corner, supplies, window)

    total_cpu = child_cpu_seconds()
    print(f"cpu_seconds_transient = {transient_cpu:.1f}")
    print(f"cpu_seconds_total = {total_cpu:.1f}")
    print(f"cpu_seconds_per_bit = {total_cpu / (2 * count):.3f}")
    print(f"bits_simulated = {2 * count}")
    print(f"prbs_seed = {PRBS_SEED}")
    for wire, shift in enumerate(WIRE_SHIFTS):
        print(f"prbs_shift_wire{wire} = {shift}")
    print(f"bit_errors = {sum(results['errors'].values())}")
    print(f"wire_bits = {min(results['bits'].values())}")
    height = measure.worst(results['height'], 'min')[1]
    print(f"eye_height_mv = {1e3 * height:.2f}")
    for name, value in model_error(link, codes, data, results, sent, corner.vdd).items():
        print(f"{name} = {value:.2f}")
    print(f"eye_width_ui = {measure.worst(results['width'], 'min')[1]:.4f}")
    print(f"sample_offset_ps = {measure.worst(results['offset'], 'abs')[1]:.1f}")
    print(f"energy_pj_bit = {energy:.3f}")
    print(f"energy by group from {len(supplies)} leaf supply pins, with the clock path at a quarter "
          f"(the other pairs' sources, the decoupling and the bench's buffers are not charged to the lane)")
    for name, value in parts.items():
        print(f"energy_{name}_pj_bit = {value:.4f}")
    print(f"energy_groups_sum_pj_bit = {sum(parts.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:   # ParameterError is a ValueError
        print(f"Error: {failure}")
        sys.exit(1)
