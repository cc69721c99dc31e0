# =============================================================================
# test_fext.py -- far-end crosstalk measurement tests
# =============================================================================

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import pytest

from lenmodo import fext, spice
from lenmodo.fext import (CODES, PROBES, SCHEDULE, Schedule, VictimFext, best_codes, code_sources, driver_lines,
                          driver_view, fext_ratio, fext_score, level_ratios, model_table, neighbour_codes, plot,
                          read_results, read_run, same_sign_of, same_sign_part, settled_level, steady_window,
                          subcircuit_ports, summary, sweep_codes, sweep_comparison, victim_fext, victim_sources,
                          worse_signed, worse_victim, worse_wires, write_results)

CASES    = Path(__file__).parent / "cases" / "fext"

STEP     = 1e-12
PERIOD   = 1e-9
EDGE     = 50e-12
FIRST    = 3e-9                # first rising edge of the aggressor
PERIODS  = 8                   # toggling periods; one more rising edge goes high for good
END      = 16e-9
STRETCH  = Schedule(low=(1e-9, 2e-9), high=(14e-9, 15e-9), period=PERIOD)

LOW, HIGH       = 0.100, 0.150     # aggressor far-end levels
QUIET_LOW       = 0.090            # victim with its partner low
QUIET_HIGH      = 0.092            # victim with its partner high (static crosstalk)


def time_axis(end=END):
    return np.arange(0, end + STEP / 2, STEP)


def aggressor(t, periods=PERIODS, period=PERIOD, first=FIRST):
    """Trapezoid toggling 1010 between LOW and HIGH, edges centred on whole periods."""
    state = np.zeros_like(t)
    for k in range(periods + 1):
        rise = first + k * period
        state += np.clip((t - rise) / EDGE + 0.5, 0, 1)
        if k < periods:
            fall = rise + period / 2
            state -= np.clip((t - fall) / EDGE + 0.5, 0, 1)
    return LOW + (HIGH - LOW) * state


def triangle(t, centre, height, width=60e-12):
    return height * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)


def victim(t, rise_pulse=-3e-3, fall_pulse=5e-3, periods=PERIODS, extra=(), edge_pulses=(), first=FIRST,
           quiet=QUIET_LOW):
    """Static crosstalk following the aggressor, with pulses at its edges.

    extra holds (centre, height) pulses added on top, and edge_pulses holds
    (offset, height) pulses added after every rising and every falling edge.
    """
    static = quiet + (QUIET_HIGH - QUIET_LOW) * (aggressor(t, periods, first=first) - LOW) / (HIGH - LOW)
    v = static.copy()
    for k in range(periods):
        rise, fall = first + k * PERIOD, first + (k + 0.5) * PERIOD
        v += triangle(t, rise, rise_pulse) + triangle(t, fall, fall_pulse)
        for offset, height in edge_pulses:
            v += triangle(t, rise + offset, height) + triangle(t, fall + offset, height)
    for centre, height in extra:
        v += triangle(t, centre, height)
    return v


def from_edge(time, phase):
    """Distance from time to the nearest aggressor edge at phase periods after a rising edge."""
    edges = FIRST + (np.arange(PERIODS + 1) + phase) * PERIOD
    return np.abs(edges - time).min()


# start-up pulses in the first three periods and a large one on the final step
START_UP = ((FIRST, -20e-3), (FIRST + 1.5e-9, 12e-3), (FIRST + 2e-9, -9e-3),
            (FIRST + PERIODS * PERIOD, -9e-3))


# =============================================================================
# Known answers
# =============================================================================

def test_quiet_level_is_mean_of_both_partner_states():
    t = time_axis()
    result = victim_fext(t, victim(t), aggressor(t), STRETCH)
    assert result.low == pytest.approx(QUIET_LOW, abs=1e-9)
    assert result.high == pytest.approx(QUIET_HIGH, abs=1e-9)
    assert result.quiet == pytest.approx(0.091, abs=1e-9)


def test_peak_of_known_pulses():
    # falling-edge pulses of +5 mV sit on the quiet level; an error of the quiet
    # level or a signed peak would give 6 mV or 3 mV
    t = time_axis()
    result = victim_fext(t, victim(t, extra=START_UP), aggressor(t), STRETCH)
    assert result.peak == pytest.approx(5e-3, abs=2e-6)
    assert FIRST + 3 * PERIOD < result.time < FIRST + PERIODS * PERIOD
    assert from_edge(result.time, 0.5) < 2e-12


def test_negative_pulses_count_by_size():
    t = time_axis()
    result = victim_fext(t, victim(t, rise_pulse=-7e-3, fall_pulse=2e-3), aggressor(t), STRETCH)
    assert result.peak == pytest.approx(7e-3, abs=2e-6)
    assert from_edge(result.time, 0.0) < 2e-12


def test_window_skips_start_up_and_final_step():
    t = time_axis()
    start, stop = steady_window(t, aggressor(t), LOW, HIGH, PERIOD, STRETCH.low[1], skip=3)
    assert start == pytest.approx(FIRST + 3 * PERIOD - PERIOD / 4, abs=1e-13)
    assert stop == pytest.approx(FIRST + PERIODS * PERIOD - PERIOD / 4, abs=1e-13)


def test_start_up_before_low_stretch_ignored():
    # a wrong latch state at the operating point: both wires high until 0.6 ns
    t = time_axis()
    start_up = (t < 0.6e-9).astype(float)
    victim_wave = victim(t) + 0.03 * start_up
    aggressor_wave = aggressor(t) + (HIGH - LOW) * start_up
    result = victim_fext(t, victim_wave, aggressor_wave, STRETCH)
    assert result.peak == pytest.approx(5e-3, abs=2e-6)
    assert result.window[0] == pytest.approx(FIRST + 3 * PERIOD - PERIOD / 4, abs=1e-13)


def test_code_bits_in_order():
    # code 13 is 01101: code0, code2 and code3 high
    sources = [line.split() for line in code_sources(13, 1.8) if line.startswith("V")]
    assert [(words[0], words[-1]) for words in sources] == [
        ("Vcode0", "1.8"), ("Vcode1", "0.0"), ("Vcode2", "1.8"), ("Vcode3", "1.8"), ("Vcode4", "0.0")]


# =============================================================================
# Same-sign part
# =============================================================================

def test_same_sign_part_of_known_pulses():
    # -3 mV on rising and +5 mV on falling edges: same-sign +1 mV at the crossing;
    # a sum without the half gives 2, a sign-changing part -4, a swapped sign -1
    t = time_axis()
    result = victim_fext(t, victim(t, extra=START_UP), aggressor(t), STRETCH)
    assert result.same_sign == pytest.approx(1e-3, abs=2e-6)
    assert abs(result.same_sign_at) < 2e-12


def test_same_sign_part_after_the_edge():
    # a -2 mV dip 40 ps after both kinds of edge, with +-4 mV that changes sign at the crossing
    t = time_axis()
    wave = victim(t, rise_pulse=4e-3, fall_pulse=-4e-3, edge_pulses=((40e-12, -2e-3),))
    result = victim_fext(t, wave, aggressor(t), STRETCH)
    assert result.same_sign == pytest.approx(-2e-3, abs=2e-6)
    assert result.same_sign_at == pytest.approx(40e-12, abs=1.5e-12)
    assert result.peak == pytest.approx(4e-3, abs=2e-6)


def test_static_crosstalk_leaves_no_same_sign_part():
    t = time_axis()
    result = victim_fext(t, victim(t, rise_pulse=0.0, fall_pulse=0.0), aggressor(t), STRETCH)
    assert abs(result.same_sign) < 1e-6
    assert result.peak == pytest.approx(1e-3, abs=2e-6)


def test_same_sign_part_needs_both_edges():
    t = time_axis()
    with pytest.raises(ValueError, match="both kinds"):
        same_sign_part(t, np.zeros_like(t), [5e-9, 6e-9], [])


def test_same_sign_part_outside_the_data_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="outside the data"):
        same_sign_part(t, np.zeros_like(t), [5e-9], [END])


# =============================================================================
# Worse victim, ratio and best code
# =============================================================================

@pytest.mark.parametrize("peaks, expected", [
    ({0: 3e-3, 1: 5e-3}, (1, 5e-3)),
    ({0: 5e-3, 1: 3e-3}, (0, 5e-3)),
])
def test_worse_victim_either_order(peaks, expected):
    assert worse_victim(peaks) == expected


def test_worse_victim_of_measured_waveforms():
    t = time_axis()
    small = victim_fext(t, victim(t, fall_pulse=4e-3), aggressor(t), STRETCH).peak
    large = victim_fext(t, victim(t, fall_pulse=6e-3), aggressor(t), STRETCH).peak
    assert worse_victim({0: small, 1: large}) == (1, large)
    assert worse_victim({0: large, 1: small}) == (0, large)
    assert large == pytest.approx(6e-3, abs=2e-6)


def test_worse_victim_refuses_missing_peak():
    with pytest.raises(ValueError, match="victim 1"):
        worse_victim({0: 3e-3, 1: float("nan")})


@pytest.mark.parametrize("values, expected", [
    ({"a": -3e-3, "b": 2e-3}, ("a", -3e-3)),
    ({"a": 2e-3, "b": -3e-3}, ("b", -3e-3)),
    ({"a": 1e-3, "b": 0.5e-3}, ("a", 1e-3)),
])
def test_worse_signed_keeps_sign_in_either_order(values, expected):
    assert worse_signed(values) == expected


def test_worse_signed_refuses_missing_value():
    with pytest.raises(ValueError, match="b"):
        worse_signed({"a": 1e-3, "b": None})
    with pytest.raises(ValueError, match="no values"):
        worse_signed({})


def test_ratio():
    assert fext_ratio(2e-3, 8e-3) == pytest.approx(0.25)
    with pytest.raises(ValueError, match="code-zero"):
        fext_ratio(2e-3, 0.0)


def fake_result(peak, same_sign=-1e-3):
    return VictimFext(peak, 10e-9, 0.09, 0.0905, 0.0895, (6e-9, 11e-9), same_sign, 20e-12)


def measured_row(low0, low1, high0, high1, same=(-1e-3, -1e-3, -1e-3, -1e-3)):
    return {"low": {0: fake_result(low0, same[0]), 1: fake_result(low1, same[1])},
            "high": {0: fake_result(high0, same[2]), 1: fake_result(high1, same[3])}}


@pytest.mark.parametrize("row, table, wires", [
    (measured_row(3e-3, 4e-3, 6e-3, 5e-3), {"low": 4e-3, "high": 6e-3}, {"low": 1, "high": 0}),
    (measured_row(4e-3, 3e-3, 5e-3, 6e-3), {"low": 4e-3, "high": 6e-3}, {"low": 0, "high": 1}),
])
def test_worse_wire_at_each_level(row, table, wires):
    found, worse = worse_wires({7: row})
    assert found == {7: table}
    assert worse == {7: wires}


def test_worse_wire_needs_both_levels():
    row = measured_row(3e-3, 4e-3, 6e-3, 5e-3)
    del row["high"]
    with pytest.raises(ValueError, match="victim high"):
        worse_wires({7: row})


@pytest.mark.parametrize("same, expected", [
    ((-1e-3, 0.5e-3, 2e-3, -0.2e-3), (("high", 0), 2e-3)),
    ((0.5e-3, -2.5e-3, 2e-3, -0.2e-3), (("low", 1), -2.5e-3)),
])
def test_same_sign_takes_worse_wire_and_level(same, expected):
    assert same_sign_of({5: measured_row(1e-3, 1e-3, 1e-3, 1e-3, same)}, 5) == expected


def test_ratio_is_the_worse_of_both_levels():
    # trained worse over code-zero worse would give 3/10; the high victim's own ratio is 0.5
    table = {0: {"low": 10e-3, "high": 4e-3}, 6: {"low": 3e-3, "high": 2e-3}}
    assert level_ratios(table, 6) == {"low": pytest.approx(0.3), "high": pytest.approx(0.5)}
    assert fext_score(table, 6) == ("high", pytest.approx(0.5))
    swapped = {code: {"low": row["high"], "high": row["low"]} for code, row in table.items()}
    assert fext_score(swapped, 6) == ("low", pytest.approx(0.5))


def test_ratio_needs_code_zero_and_both_levels():
    with pytest.raises(ValueError, match="code 0"):
        fext_score({6: {"low": 3e-3, "high": 2e-3}}, 6)
    with pytest.raises(ValueError, match="victim high"):
        fext_score({0: {"low": 10e-3}, 6: {"low": 3e-3, "high": 2e-3}}, 6)


def test_best_code_by_worse_level():
    # code 12 is best for the low victim, code 14 for the high one; the worse of both is least at 13
    table = {code: {"low": 1e-3 * (1 + abs(code - 12)), "high": 1e-3 * (1 + abs(code - 14))}
             for code in range(CODES)}
    assert best_codes(table)[:3] == [13, 12, 14]
    assert best_codes(table, [12, 13, 14])[0] == 13


def test_best_code_tie_goes_low():
    table = {0: {"low": 4e-3, "high": 4e-3}, 1: {"low": 2e-3, "high": 2e-3}, 2: {"low": 2e-3, "high": 2e-3}}
    assert best_codes(table, [1, 2]) == [1, 2]


@pytest.mark.parametrize("code, expected", [(0, [0, 1]), (5, [4, 5, 6]), (31, [30, 31])])
def test_neighbour_codes_clipped(code, expected):
    assert neighbour_codes(code) == expected


@pytest.mark.parametrize("code", [32, -1, 2.5, True])
def test_neighbour_codes_refuse_non_codes(code):
    with pytest.raises(ValueError, match="modal code"):
        neighbour_codes(code)


@pytest.mark.parametrize("below, above, offset", [(3e-3, 5e-3, -1), (5e-3, 3e-3, 1), (4.5e-3, 4.5e-3, 0)])
def test_summary_best_code_offset(below, above, offset):
    table = {0: {"low": 10e-3, "high": 8e-3}, 7: {"low": below, "high": 1e-3},
             8: {"low": 4e-3, "high": 2e-3}, 9: {"low": above, "high": 1e-3}}
    found = summary(table, -0.6e-3, 8)
    assert found["best_code_offset"] == offset
    assert found["fext_ratio"] == pytest.approx(0.4)
    assert found["fext_ratio_level"] == 0
    assert found["fext_ratio_below"] == pytest.approx(below / 10e-3)
    assert found["fext_ratio_above"] == pytest.approx(above / 10e-3)
    assert found["same_sign_mv"] == pytest.approx(-0.6)
    assert found["fext_trained_mv"] == pytest.approx(4.0)


def test_summary_at_code_zero_has_no_code_below():
    table = {0: {"low": 10e-3, "high": 8e-3}, 1: {"low": 9e-3, "high": 8.8e-3}}
    found = summary(table, 1e-3, 0)
    assert "fext_ratio_below" not in found
    assert found["fext_ratio_above"] == pytest.approx(1.1)
    assert found["best_code_offset"] == 0


def test_summary_refuses_missing_same_sign():
    table = {0: {"low": 10e-3, "high": 8e-3}, 1: {"low": 9e-3, "high": 8.8e-3}}
    with pytest.raises(ValueError, match="same-sign"):
        summary(table, float("nan"), 0)


# =============================================================================
# Failures
# =============================================================================

def test_victim_that_never_settles_fails():
    t = time_axis()
    drifting = victim(t) + 1e-3 * np.clip(t - 12e-9, 0, None) / 1e-9
    with pytest.raises(ValueError, match="never settles"):
        victim_fext(t, drifting, aggressor(t), STRETCH)


def test_settled_level_outside_data_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="outside the data"):
        settled_level(t, victim(t), (15e-9, 17e-9))


def test_quiet_aggressor_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="aggressor swings"):
        victim_fext(t, victim(t), np.full_like(t, LOW), STRETCH)


def test_aggressor_at_wrong_rate_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="apart"):
        steady_window(t, aggressor(t, periods=5, period=2 * PERIOD), LOW, HIGH, PERIOD, STRETCH.low[1])


def test_too_few_periods_fail():
    t = time_axis()
    with pytest.raises(ValueError, match="whole toggling periods"):
        steady_window(t, aggressor(t, periods=5), LOW, HIGH, PERIOD, STRETCH.low[1], skip=3, least=3)


# =============================================================================
# Wave files and deck
# =============================================================================

def wave_file(tmp_path, columns, end=END):
    t = time_axis(end)[::10]
    values = {"v(far0)": victim(t), "v(far1)": aggressor(t), "v(vss_far)": np.full_like(t, -0.01),
              "v(pad0)": np.zeros_like(t), "v(pad1)": np.zeros_like(t), "v(vdrv)": np.full_like(t, 0.4)}
    values["v(far0)"] += values["v(vss_far)"]
    values["v(far1)"] += values["v(vss_far)"]
    path = tmp_path / "fext_w0_low_c00.txt"
    rows = [" ".join(["time"] + columns)]
    rows += [" ".join(f"{x:.12e}" for x in [t[k]] + [values[name][k] for name in columns])
             for k in range(t.size)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_run_file_read(tmp_path):
    result = read_run(wave_file(tmp_path, PROBES), 0, "low", STRETCH)
    assert result.peak == pytest.approx(5e-3, abs=2e-5)
    assert result.same_sign == pytest.approx(1e-3, abs=2e-5)
    assert result.quiet == pytest.approx(0.091, abs=1e-6)


def test_run_file_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match=r"no column v\(far1\)"):
        read_run(wave_file(tmp_path, [name for name in PROBES if name != "v(far1)"]), 0, "low", STRETCH)


def test_run_file_cut_short_fails(tmp_path):
    with pytest.raises(ValueError, match="outside the data"):
        read_run(wave_file(tmp_path, PROBES, end=14.5e-9), 0, "low", STRETCH)


def source_points(lines, name):
    line = next(line for line in lines if line.startswith(f"V{name} "))
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_partner_holds_each_level_across_its_window():
    lines = fext.partner_sources(1, 1.8)
    d0, d1 = source_points(lines, "w1d0"), source_points(lines, "w1d1")
    changes = [t for points in (d0, d1) for (t, v), (_, after) in zip(points, points[1:]) if v != after]
    for window, level in ((SCHEDULE.low, 0.0), (SCHEDULE.high, 1.8)):
        # no data change from 2.5 ns before a settle window to its last edge time
        assert not [t for t in changes if window[0] - 2.5e-9 <= t < window[1] - fext.DATA_EDGE]
        assert np.interp(window[0], *zip(*d0)) == level and np.interp(window[0], *zip(*d1)) == level
    middle = (SCHEDULE.low[1] + SCHEDULE.high[0]) / 2
    assert np.interp(middle, *zip(*d0)) == 1.8 and np.interp(middle, *zip(*d1)) == 0
    assert SCHEDULE.high[1] <= fext.STOP


@pytest.mark.parametrize("level, value", [("low", "0.0"), ("high", "1.8")])
def test_victim_held_at_its_level(level, value):
    sources = [line.split() for line in victim_sources(0, level, 1.8) if line.startswith("V")]
    assert [(words[0], words[-1]) for words in sources] == [("Vw0d0", value), ("Vw0d1", value)]


def test_driver_lines_of_the_present_driver():
    ports = subcircuit_ports((spice.ROOT / "blocks" / "tx_driver_straps.spice").read_text(), "tx_driver_straps")
    bias = subcircuit_ports((spice.ROOT / "blocks" / "tx_gate_bias.spice").read_text(), "tx_gate_bias")
    assert driver_lines(ports, bias) == [
        "Xdrv0   q0 q0b q1 q1b code4 code3 code2 code1 code0 pad0 vdrv vgl vdd 0  tx_driver_straps",
        "Xdrv1   q1 q1b q0 q0b code4 code3 code2 code1 code0 pad1 vdrv vgl vdd 0  tx_driver_straps",
        "Xbias   vgl vdrv vdd 0  tx_gate_bias"]


def test_driver_lines_with_gate_low_rail():
    ports = subcircuit_ports((CASES / "straps_vgl.spice").read_text(), "tx_driver_straps")
    assert ports[-5:] == ["pad", "vdrv", "vgl", "vdd", "vss"]
    bias = subcircuit_ports((CASES / "netlist_extracted.spice").read_text(), "tx_gate_bias")
    lines = driver_lines(ports, bias)
    assert lines[1] == "Xdrv1   q1 q1b q0 q0b code4 code3 code2 code1 code0 pad1 vdrv vgl vdd 0  tx_driver_straps"
    assert lines[2] == "Xbias   vgl vdrv vdd 0  tx_gate_bias"


def test_driver_with_gate_low_rail_needs_the_bias():
    ports = subcircuit_ports((CASES / "straps_vgl.spice").read_text(), "tx_driver_straps")
    with pytest.raises(ValueError, match="tx_gate_bias"):
        driver_lines(ports)
    with pytest.raises(ValueError, match="no subcircuit tx_gate_bias"):
        subcircuit_ports((CASES / "netlist_schematic.spice").read_text(), "tx_gate_bias")


def test_driver_port_without_net_fails():
    with pytest.raises(ValueError, match="port vref"):
        driver_lines(["a", "ab", "b", "bb", "pad", "vref", "vdd", "vss"])


@pytest.mark.parametrize("name, view", [("netlist_extracted.spice", "extracted"),
                                        ("netlist_schematic.spice", "schematic")])
def test_driver_view_from_netlist(name, view):
    assert driver_view(CASES / name) == view


def test_driver_view_without_driver_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* tx_final_mux\n.subckt tx_final_mux d0 d1 ck ckb q qb vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="no tx_driver"):
        driver_view(path)


# =============================================================================
# Model figures
# =============================================================================

def stub_model(monkeypatch, table):
    def fext_table(corner, codes, length_mm=30):
        return {code: table[code] for code in codes if code in table}
    monkeypatch.setitem(sys.modules, "lenmodo.model", SimpleNamespace(fext_table=fext_table))


def test_model_table_read(monkeypatch):
    stub_model(monkeypatch, {0: {"low": 8e-3, "high": 6e-3, "same_sign": -0.5e-3},
                             4: {"low": 2e-3, "high": 3e-3, "same_sign": 0.2e-3}})
    table, same = model_table(FakeCorner(), [0, 4])
    assert table == {0: {"low": 8e-3, "high": 6e-3}, 4: {"low": 2e-3, "high": 3e-3}}
    assert same == {0: -0.5e-3, 4: 0.2e-3}
    assert fext_score(table, 4) == ("high", pytest.approx(0.5))


def test_model_without_fext_table_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "lenmodo.model", SimpleNamespace(fext_figures=lambda corner: (4, 8e-3, 2e-3)))
    with pytest.raises(RuntimeError, match="fext_table"):
        model_table(FakeCorner(), [0, 4])


def test_model_that_cannot_import_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "lenmodo.model", None)
    with pytest.raises(RuntimeError, match="model"):
        model_table(FakeCorner(), [0])


@pytest.mark.parametrize("row, message", [
    (None, "no row for code 4"),
    ({"low": 2e-3, "same_sign": 0.0}, "no high at code 4"),
    ({"low": 2e-3, "high": float("nan"), "same_sign": 0.0}, "high FEXT at code 4"),
    ({"low": -2e-3, "high": 1e-3, "same_sign": 0.0}, "low FEXT at code 4"),
    ({"low": 2e-3, "high": 1e-3, "same_sign": "n/a"}, "same-sign part at code 4"),
])
def test_model_garbled_row_fails(monkeypatch, row, message):
    table = {0: {"low": 8e-3, "high": 6e-3, "same_sign": -0.5e-3}}
    if row is not None:
        table[4] = row
    stub_model(monkeypatch, table)
    with pytest.raises(ValueError, match=message):
        model_table(FakeCorner(), [0, 4])


# =============================================================================
# Results file and plot
# =============================================================================

def sweep_measured():
    return {code: measured_row(1e-3 * (2 + abs(code - 11)), 1e-3 * (2.5 + abs(code - 11)),
                               1e-3 * (3 + abs(code - 12)), 1e-3 * (2.8 + abs(code - 12)),
                               (-1e-3, -1.5e-3, 3e-3, 0.2e-3))
            for code in range(CODES)}


def sweep_model():
    table = {code: {"low": 1e-3 * (1.5 + abs(code - 13)), "high": 1e-3 * (2 + abs(code - 13))}
             for code in range(CODES)}
    return table, {code: -0.2e-3 for code in range(CODES)}


def write_sweep(path, codes=range(CODES), view="extracted"):
    measured = {code: row for code, row in sweep_measured().items() if code in codes}
    write_results(path, "tt", view, measured, *sweep_model())


def test_results_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path)
    result = read_results(path)
    assert (result.corner, result.view) == ("tt", "extracted")
    assert result.table[11] == {"low": pytest.approx(2.5e-3), "high": pytest.approx(4e-3)}
    assert result.same_sign[11] == {"low": pytest.approx(-1.5e-3), "high": pytest.approx(3e-3)}
    assert result.model[13] == {"low": pytest.approx(1.5e-3), "high": pytest.approx(2e-3)}


def test_sweep_comparison_known_answer(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path)
    comparison = sweep_comparison(read_results(path))
    # transistors 1 mV above the model from code 13 up (victim low) and 2 mV (high);
    # same-sign part with the victim low -1.5 against -0.2 mV (the victim-high +3 mV is not the model's)
    assert comparison["differences"]["low"] == pytest.approx(3.0e-3)
    assert comparison["differences"]["high"] == pytest.approx(2.0e-3)
    assert comparison["differences"]["same_sign"] == pytest.approx(1.3e-3)
    # code 12 scores 0.259 (victim low) against 0.267 at code 11 (victim high)
    assert comparison["best"] == [12, 11]
    assert comparison["model_best"] == [13, 12]


def test_results_garbled_line_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 1)[0] + ",x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 6"):
        read_results(path)


def test_results_missing_code_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path, codes=range(CODES - 1))
    with pytest.raises(ValueError, match="31 codes"):
        read_results(path)
    assert sorted(read_results(path, complete=False).table) == list(range(CODES - 1))


def test_results_unknown_view_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path, view="drawn")
    with pytest.raises(ValueError, match="driver view"):
        read_results(path)


def test_results_file_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_results(tmp_path / "absent.csv")


def test_plot_is_small(tmp_path):
    paths = [tmp_path / "tt.csv", tmp_path / "ss.csv"]
    for path in paths:
        write_sweep(path)
    output = tmp_path / "fext.png"
    plot(paths, output)
    assert 0 < output.stat().st_size < 150_000


# =============================================================================
# Bench figures
# =============================================================================

class FakeCorner:
    name, process, vdd, vdrv, temp = "tt", "tt", 1.8, 0.4, 25.0
    folder = Path("run")
    netlist = CASES / "netlist_extracted.spice"


def bench_fakes(monkeypatch, measured, model, reached="READY", modal=13):
    monkeypatch.setattr(fext.spice, "corner_from_environment", lambda: FakeCorner())
    monkeypatch.setattr(fext, "model_table", lambda corner, codes: model)
    monkeypatch.setattr(fext.logicbench, "train", lambda parameters, length, folder: {
        "reached": reached, "status": {"cause": "dead wire"}, "modal": [modal, 11, 11, 11]})
    monkeypatch.setattr(fext, "measure_codes", lambda corner, codes, victims=fext.WIRES: (
        {code: measured[code] for code in codes}, 30.0))
    monkeypatch.delenv(fext.SWEEP_VARIABLE, raising=False)
    monkeypatch.delenv(fext.CODES_VARIABLE, raising=False)


def test_bench_prints_worse_level_ratio_and_neighbours(monkeypatch, capsys):
    measured = {0: measured_row(9e-3, 10e-3, 6e-3, 5e-3),
                12: measured_row(2.6e-3, 2.2e-3, 2.5e-3, 2.0e-3),
                13: measured_row(2.5e-3, 2e-3, 3e-3, 2.4e-3, (-0.3e-3, 0.2e-3, -0.9e-3, 0.5e-3)),
                14: measured_row(3.5e-3, 3.2e-3, 3.3e-3, 3.1e-3)}
    model = ({code: {"low": 1e-3 * (1 + abs(code - 15)), "high": 1e-3 * (1.2 + abs(code - 15))}
              for code in range(CODES)}, {code: -0.1e-3 * code for code in range(CODES)})
    bench_fakes(monkeypatch, measured, model)
    assert fext.main([]) == 0
    found = spice.figures(capsys.readouterr().out)
    assert found["trained_code"] == 13
    assert found["fext_code0_mv"] == pytest.approx(10.0)
    assert found["fext_ratio_low"] == pytest.approx(0.25)
    assert found["fext_ratio_high"] == pytest.approx(0.5)
    assert found["fext_ratio"] == pytest.approx(0.5)
    assert found["fext_ratio_level"] == 1
    assert found["fext_ratio_wire"] == 0
    assert found["same_sign_mv"] == pytest.approx(-0.9)
    assert found["same_sign_low_mv"] == pytest.approx(-0.3)
    assert found["same_sign_high_mv"] == pytest.approx(-0.9)
    assert found["best_code_offset"] == -1
    assert found["fext_ratio_below"] == pytest.approx(2.5 / 6)
    assert found["model_fext_ratio"] == pytest.approx(3.2 / 16.2)
    assert found["model_same_sign_mv"] == pytest.approx(-1.3)
    assert found["model_best_code_offset"] == 1
    assert found["model_least_code"] == 15
    assert found["transients"] == 8


def test_bench_fails_where_the_logic_does_not_train(monkeypatch):
    bench_fakes(monkeypatch, {}, ({}, {}), reached="FAIL")
    with pytest.raises(RuntimeError, match="FAIL"):
        fext.main([])


def test_bench_without_model_fails(monkeypatch):
    bench_fakes(monkeypatch, {}, ({}, {}))
    monkeypatch.setattr(fext, "model_table", model_table)
    monkeypatch.setitem(sys.modules, "lenmodo.model", SimpleNamespace())
    with pytest.raises(RuntimeError, match="fext_table"):
        fext.main([])


def test_sweep_prints_best_codes_and_differences(monkeypatch, capsys, tmp_path):
    corner = FakeCorner()
    corner.folder = tmp_path
    measured = sweep_measured()
    monkeypatch.setattr(fext, "model_table", lambda corner, codes: sweep_model())
    monkeypatch.setattr(fext, "measure_codes", lambda corner, codes, victims=fext.WIRES: (
        {code: measured[code] for code in codes}, 30.0))
    assert fext.sweep(corner, "sweep.csv") == 0
    found = spice.figures(capsys.readouterr().out)
    assert found["least_code"] == 12
    assert found["second_code"] == 11
    assert found["model_least_code"] == 13
    assert found["largest_difference_low_mv"] == pytest.approx(3.0)
    assert found["largest_difference_mv"] == pytest.approx(3.0)
    assert found["transients"] == 128
    assert read_results(tmp_path / "sweep.csv").view == "extracted"


def test_partial_sweep_codes():
    assert sweep_codes("4,5, 6") == [0, 4, 5, 6]
    with pytest.raises(ValueError, match="not a list"):
        sweep_codes("4;5")
    with pytest.raises(ValueError, match="besides code 0"):
        sweep_codes("0")
    with pytest.raises(ValueError, match="besides code 0"):
        sweep_codes("4,32")


def test_codes_without_sweep_fail(monkeypatch):
    bench_fakes(monkeypatch, {}, ({}, {}))
    monkeypatch.setenv(fext.CODES_VARIABLE, "4,5")
    with pytest.raises(ValueError, match="without a sweep"):
        fext.main([])
