# =============================================================================
# test_lane_quadrature.py -- receive clock tree and quadrature offset
# =============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lenmodo import ammeters, characterise, lane, spice

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"
UI     = lane.UI


# -----------------------------------------------------------------------------
# Lane deck from the committed blocks
# -----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "standard_cells", lambda folder: Path(folder) / "standard_cells.spice")
    leaves = [path for path in sorted(BLOCKS.glob("*.spice"))
              if path.stem not in lane.PARENTS and path.stem != "tx_driver_straps"]
    netlist = tmp_path / "leaves.spice"
    netlist.write_text("".join(f".include {path}\n" for path in leaves))
    return SimpleNamespace(name="tt", vdd=1.8, vdrv=0.4, folder=tmp_path, netlist=netlist,
                           header=tmp_path / "header.spice")


def deck_of(corner, **options):
    codes = {"modal": 8, "in_phase": 18, "quadrature": 40,
             "trim": {(wire, slicer): 0 for wire in (0, 1) for slicer in ("e", "o")}}
    timing = {"launch_edges": 9e-9 + 4e-9 * np.arange(3), "tx_latency": lane.TX_LATENCY}
    currents = {"pair": {state: 4e-3 for state in characterise.STATES}, "edge": 40e-12, "gate_charge": 20e-15}
    deck, *_ = lane.lane_deck(corner, 30, codes, timing, currents, **options)
    return deck


def faults_of(deck, corner):
    parents, ports = lane.deck_subcircuits(deck, corner.netlist)
    return lane.receive_clock_faults(deck, parents, ports)


def test_lane_deck_has_no_source_on_a_receive_clock(corner):
    tree, faults = faults_of(deck_of(corner), corner)
    assert faults == []
    for net in ("xrx.ckr", "cki_rx", "xrx.ckq", "xrx.xw0.ck", "xrx.xw1.ckb", "ck250e", "ck250o"):
        assert net in tree, net


def test_quadrature_deck_selects_the_victim_alone(corner):
    deck = deck_of(corner, bits=[np.zeros(24, int), np.arange(24) % 2], select=(True, False))
    assert faults_of(deck, corner)[1] == []
    assert "Vsel0 sel0_s vss_rx dc 1.8" in deck
    assert "Vsel1 sel1_s vss_rx dc 0.0" in deck


def test_source_on_the_clock_tree_fails(corner):
    deck = deck_of(corner).replace("\n.control", "\nVforce cki_rx vss_rx dc 0\n.control", 1)
    _, faults = faults_of(deck, corner)
    assert len(faults) == 1 and "vforce" in faults[0] and "cki_rx" in faults[0]
    with pytest.raises(RuntimeError, match="vforce"):
        lane.check_receive_clocks(deck, corner.netlist)


def test_bench_quadrature_clock_fails(corner):
    """The quadrature delay fed from a buffered bench pulse, as the slice once had it."""
    deck = deck_of(corner)
    copy = corner.folder / "rx_slice_metered.spice"
    text = copy.read_text()
    assert "xdlyq ckr " in text
    copy.write_text(text.replace("xdlyq ckr ", "xdlyq ckq_bench ")
                    .replace(".subckt rx_slice pad0 pad1 padc", ".subckt rx_slice pad0 pad1 padc ckq_bench"))
    deck = deck.replace("Xrx far0 far1 farc", "Xrx far0 far1 farc ckq_rx").replace("\n.control", (
        "\nVckq_rx ckq_rx_s vss_rx pulse(0 1.8 0.75n 40p 40p 460p 1n)"
        "\nRckq_rx ckq_rx_s ckq_rx_r 50"
        "\nXckq_rx_buf ckq_rx_r vss_rx vss_rx vdd_rxb vdd_rxb ckq_rx sky130_fd_sc_hd__clkbuf_4"
        "\n.control"), 1)
    # the delay on the bench clock, and the three multiplexers behind it
    _, faults = faults_of(deck, corner)
    assert len(faults) == 5
    assert "xrx.xdlyq" in faults[0] and "ckq_rx" in faults[0]
    assert sum("takes ckq from xrx.ckq" in fault for fault in faults) == 3
    assert sum("xrx.xqmux (rx_clock_mux) takes cki from xrx.ckq" in fault for fault in faults) == 1


def test_deck_without_the_receiving_die_fails(corner):
    deck = deck_of(corner)
    parents, ports = lane.deck_subcircuits(deck, corner.netlist)
    lines = [line for line in deck.splitlines() if not line.startswith("Xrx ")]
    with pytest.raises(RuntimeError, match="0 instances of rx_slice"):
        lane.receive_clock_faults("\n".join(lines), parents, ports)
    del ports["rx_clock_delay"]
    with pytest.raises(RuntimeError, match="no ports known for rx_clock_delay"):
        lane.receive_clock_faults(deck, parents, ports)


def test_unparsed_line_fails():
    lines = ammeters.logical_lines("title\nVa a 0 1\nWsw a b c d model\n", "deck")[1:]
    with pytest.raises(ValueError, match="unparsed"):
        lane.flatten(lines, {}, "deck")


# -----------------------------------------------------------------------------
# Quadrature offset
# -----------------------------------------------------------------------------

def toggle(first=3.1e-9, count=40, step=1e-12, swing=0.04, mid=0.11):
    """A wire toggling every UI with 100 ps linear edges centred on first + k UI."""
    t = np.arange(0.0, first + (count + 1) * UI, step)
    crossings = first + UI * np.arange(count)
    v = np.full(t.size, mid - swing / 2)
    for k, centre in enumerate(crossings):
        sign = 1 if k % 2 == 0 else -1
        ramp = np.clip((t - centre) / 100e-12 + 0.5, 0.0, 1.0)
        v += sign * swing * ramp
    return t, v, crossings, mid


def test_offset_of_instants_late_and_early():
    t, v, crossings, mid = toggle()
    late = crossings[4:-4] + 37e-12
    assert lane.quadrature_offset(t, v, mid, late)[0] == pytest.approx(37e-12, abs=0.05e-12)
    early = crossings[4:-4] - 60e-12
    assert lane.quadrature_offset(t, v, mid, early)[0] == pytest.approx(-60e-12, abs=0.05e-12)


def test_offset_spread_of_rising_and_falling_instants():
    t, v, crossings, mid = toggle()
    instants = crossings[4:-4] + np.where(np.arange(crossings.size - 8) % 2 == 0, 10e-12, -14e-12)
    offset, spread = lane.quadrature_offset(t, v, mid, instants)
    assert offset == pytest.approx(-2e-12, abs=0.05e-12)
    assert spread == pytest.approx(24e-12, abs=0.05e-12)


def test_offset_needs_a_toggling_wire_and_enough_instants():
    t, v, crossings, mid = toggle()
    instants = crossings[4:-4] + 5e-12
    with pytest.raises(ValueError, match="does not cross"):
        lane.quadrature_offset(t, np.full(t.size, 0.1), mid, instants)
    with pytest.raises(ValueError, match="once a UI"):
        t2, v2, _, _ = toggle()
        slow = np.interp(t2, 2 * t2, v2)             # the same wave at half the rate
        lane.quadrature_offset(t2, slow, mid, instants)
    with pytest.raises(ValueError, match="sampling instants"):
        lane.quadrature_offset(t, v, mid, instants[:3])
    with pytest.raises(ValueError, match="sampling instants"):
        lane.quadrature_offset(t, v, mid, np.append(instants, np.nan))
