# =============================================================================
# test_lane_energy.py -- lane energy groups on the slice's own parents
# =============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lenmodo import ammeters, lane

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"
CORNER = SimpleNamespace(vdd=1.8, vdrv=0.4)
WINDOW = (5e-9, 15e-9)


def slice_probes(tmp_path):
    """Ammeters of tx_slice and rx_slice as the lane deck places them, leaves from blocks/."""
    parents, leaves = {}, {}
    for path in BLOCKS.glob("*.spice"):
        found = ammeters.netlist_subcircuits(path)
        (parents if path.stem in lane.PARENTS else leaves).update(found)
    parents = {name: parents[name] for name in lane.PARENTS}
    _, meters = ammeters.write_copies(tmp_path, parents, leaves)
    data = " ".join(f"w{wire}d{k}" for wire in (0, 1) for k in range(8))
    transmit = (f"Xtx {data} cki ckib ckq ckqb rst_tx code4 code3 code2 code1 code0 "
                "pad0 pad1 padc ck250 vdrv0 vdrv1 vdrvc vgl vdd_tx vdd_txc 0 tx_slice")
    receive = ("Xrx far0 far1 farc sel0 sel1 rst_rx short " + " ".join(f"n{k}" for k in range(56))
               + " cki_rx ck250e ck250o vdrv_rx vdd_rx vdd_rxc vss_rx vss_rxc rx_slice")
    top = [ammeters.instance(transmit, "deck"), ammeters.instance(receive, "deck")]
    return ammeters.probes(top, parents, meters)


def one_milliamp_each(supplies):
    """Every leaf pin drawing 1 mA, and the bench sources carrying the sums."""
    t = np.linspace(0, 20e-9, 201)
    data = {"time": t, "v(vdrv_die)": np.full(t.size, 0.4)}
    drawn = {net: 0.0 for net, *_ in lane.CHARGED}
    for probe in supplies:
        data[probe.vector] = np.full(t.size, 1e-3)
        drawn[probe.supply] += 1e-3
    for net, vector, sign, _ in lane.CHARGED:
        data[vector] = np.full(t.size, -sign * drawn[net])
    return data


def test_groups_of_the_slice(tmp_path):
    supplies = slice_probes(tmp_path)
    total, parts = lane.lane_energy(one_milliamp_each(supplies), CORNER, supplies, WINDOW)
    assert list(parts) == [name for name, *_ in lane.ENERGY_GROUPS]
    # 1 mA for a pin, over 4 Gb/s: 0.1 pJ/bit at 0.4 V, 0.45 at 1.8 V, a quarter on the clock supplies
    assert parts["sub_drivers"] == pytest.approx(2 * 0.1)
    assert parts["tx_driver_vdd"] == pytest.approx(2 * 0.45)
    assert parts["tx_latch_mux"] == pytest.approx(12 * 0.45)
    assert parts["tx_clock_driver_vdrv"] == pytest.approx(0.25 * 0.1)
    assert parts["tx_pads"] == pytest.approx(2 * 0.45 + 0.25 * 0.45)
    assert parts["rx_reference"] == pytest.approx(0.1 + 0.45)
    assert parts["rx_clock_delay_in_phase"] == pytest.approx(0.25 * 0.45)
    assert parts["rx_clock_mux"] == pytest.approx(3 * 0.45 + 0.25 * 0.45)   # the quadrature load on the clock supply
    assert parts["rx_slicer"] == pytest.approx(4 * 0.45)
    assert total == pytest.approx(sum(parts.values()))


def test_source_current_off_the_ammeters_fails(tmp_path):
    supplies = slice_probes(tmp_path)
    data = one_milliamp_each(supplies)
    data["i(vdd_rx)"] = data["i(vdd_rx)"] - 1e-3
    with pytest.raises(ValueError, match="add up to"):
        lane.lane_energy(data, CORNER, supplies, WINDOW)


def test_pin_in_no_group_fails(tmp_path):
    supplies = slice_probes(tmp_path)
    supplies[0] = supplies[0]._replace(cell="tx_unknown")
    with pytest.raises(RuntimeError, match="falls in 0 energy groups"):
        lane.lane_energy(one_milliamp_each(supplies), CORNER, supplies, WINDOW)


def test_pin_on_an_uncharged_supply_fails(tmp_path):
    supplies = slice_probes(tmp_path)
    data = one_milliamp_each(supplies)
    supplies[0] = supplies[0]._replace(supply="vdd_bench")
    with pytest.raises(RuntimeError, match="vdd_bench, which the lane's energy does not charge"):
        lane.lane_energy(data, CORNER, supplies, WINDOW)
