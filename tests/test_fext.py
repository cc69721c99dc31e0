# =============================================================================
# test_fext.py -- far-end crosstalk measurement tests
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import pytest

from lenmodo import fext, spice
from lenmodo.fext import (CODES, PROBES, Schedule, VictimFext, code_sources, fext_ratio, least_code,
                          plot, read_results, read_run, settled_level, steady_window, victim_fext,
                          worse_victim, write_results)

STEP     = 1e-12
PERIOD   = 1e-9
EDGE     = 50e-12
FIRST    = 3e-9                # first rising edge of the aggressor
PERIODS  = 8                   # toggling periods; one more rising edge goes high for good
END      = 16e-9
SCHEDULE = Schedule(low=(1e-9, 2e-9), high=(14e-9, 15e-9), period=PERIOD)

LOW, HIGH       = 0.100, 0.150     # aggressor far-end levels
QUIET_LOW       = 0.090            # victim with its partner low
QUIET_HIGH      = 0.092            # victim with its partner high (static crosstalk)


def time_axis():
    return np.arange(0, END + STEP / 2, STEP)


def aggressor(t, periods=PERIODS, period=PERIOD):
    """Trapezoid toggling 1010 between LOW and HIGH, edges centred on whole periods."""
    state = np.zeros_like(t)
    for k in range(periods + 1):
        rise = FIRST + k * period
        state += np.clip((t - rise) / EDGE + 0.5, 0, 1)
        if k < periods:
            fall = rise + period / 2
            state -= np.clip((t - fall) / EDGE + 0.5, 0, 1)
    return LOW + (HIGH - LOW) * state


def triangle(t, centre, height, width=60e-12):
    return height * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)


def victim(t, rise_pulse=-3e-3, fall_pulse=5e-3, periods=PERIODS, extra=()):
    """Static crosstalk following the aggressor, with pulses at its edges.

    extra holds (centre, height) pulses added on top.
    """
    static = QUIET_LOW + (QUIET_HIGH - QUIET_LOW) * (aggressor(t, periods) - LOW) / (HIGH - LOW)
    v = static.copy()
    for k in range(periods):
        v += triangle(t, FIRST + k * PERIOD, rise_pulse)
        v += triangle(t, FIRST + (k + 0.5) * PERIOD, fall_pulse)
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
    result = victim_fext(t, victim(t), aggressor(t), SCHEDULE)
    assert result.low == pytest.approx(QUIET_LOW, abs=1e-9)
    assert result.high == pytest.approx(QUIET_HIGH, abs=1e-9)
    assert result.quiet == pytest.approx(0.091, abs=1e-9)


def test_peak_of_known_pulses():
    # falling-edge pulses of +5 mV sit on the quiet level; an error of the quiet
    # level or a signed peak would give 6 mV or 3 mV
    t = time_axis()
    result = victim_fext(t, victim(t, extra=START_UP), aggressor(t), SCHEDULE)
    assert result.peak == pytest.approx(5e-3, abs=2e-6)
    assert FIRST + 3 * PERIOD < result.time < FIRST + PERIODS * PERIOD
    assert from_edge(result.time, 0.5) < 2e-12


def test_negative_pulses_count_by_size():
    t = time_axis()
    result = victim_fext(t, victim(t, rise_pulse=-7e-3, fall_pulse=2e-3), aggressor(t), SCHEDULE)
    assert result.peak == pytest.approx(7e-3, abs=2e-6)
    assert from_edge(result.time, 0.0) < 2e-12


def test_window_skips_start_up_and_final_step():
    t = time_axis()
    start, stop = steady_window(t, aggressor(t), LOW, HIGH, PERIOD, SCHEDULE.low[1], skip=3)
    assert start == pytest.approx(FIRST + 3 * PERIOD - PERIOD / 4, abs=1e-13)
    assert stop == pytest.approx(FIRST + PERIODS * PERIOD - PERIOD / 4, abs=1e-13)


def test_start_up_before_low_stretch_ignored():
    # a wrong latch state at the operating point: both wires high until 0.6 ns
    t = time_axis()
    start_up = (t < 0.6e-9).astype(float)
    victim_wave = victim(t) + 0.03 * start_up
    aggressor_wave = aggressor(t) + (HIGH - LOW) * start_up
    result = victim_fext(t, victim_wave, aggressor_wave, SCHEDULE)
    assert result.peak == pytest.approx(5e-3, abs=2e-6)
    assert result.window[0] == pytest.approx(FIRST + 3 * PERIOD - PERIOD / 4, abs=1e-13)


def test_code_bits_in_order():
    # code 13 is 01101: code0, code2 and code3 high
    sources = [line.split() for line in code_sources(13, 1.8) if line.startswith("V")]
    assert [(words[0], words[-1]) for words in sources] == [
        ("Vcode0", "1.8"), ("Vcode1", "0.0"), ("Vcode2", "1.8"), ("Vcode3", "1.8"), ("Vcode4", "0.0")]


# =============================================================================
# Worse victim, ratio and least code
# =============================================================================

@pytest.mark.parametrize("peaks, expected", [
    ({0: 3e-3, 1: 5e-3}, (1, 5e-3)),
    ({0: 5e-3, 1: 3e-3}, (0, 5e-3)),
])
def test_worse_victim_either_order(peaks, expected):
    assert worse_victim(peaks) == expected


def test_worse_victim_of_measured_waveforms():
    t = time_axis()
    small = victim_fext(t, victim(t, fall_pulse=4e-3), aggressor(t), SCHEDULE).peak
    large = victim_fext(t, victim(t, fall_pulse=6e-3), aggressor(t), SCHEDULE).peak
    assert worse_victim({0: small, 1: large}) == (1, large)
    assert worse_victim({0: large, 1: small}) == (0, large)
    assert large == pytest.approx(6e-3, abs=2e-6)


def test_worse_victim_refuses_missing_peak():
    with pytest.raises(ValueError, match="victim 1"):
        worse_victim({0: 3e-3, 1: float("nan")})


def test_ratio():
    assert fext_ratio(2e-3, 8e-3) == pytest.approx(0.25)
    with pytest.raises(ValueError, match="code-zero"):
        fext_ratio(2e-3, 0.0)


def test_least_code_takes_worse_victim():
    table = {code: {0: 1e-3 * (1 + abs(code - 12)), 1: 1e-3 * (1 + abs(code - 14))}
             for code in range(CODES)}
    assert least_code(table) == 13


# =============================================================================
# Failures
# =============================================================================

def test_victim_that_never_settles_fails():
    t = time_axis()
    drifting = victim(t) + 1e-3 * np.clip(t - 12e-9, 0, None) / 1e-9
    with pytest.raises(ValueError, match="never settles"):
        victim_fext(t, drifting, aggressor(t), SCHEDULE)


def test_settled_level_outside_data_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="outside the data"):
        settled_level(t, victim(t), (15e-9, 17e-9))


def test_quiet_aggressor_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="aggressor swings"):
        victim_fext(t, victim(t), np.full_like(t, LOW), SCHEDULE)


def test_aggressor_at_wrong_rate_fails():
    t = time_axis()
    with pytest.raises(ValueError, match="apart"):
        steady_window(t, aggressor(t, periods=5, period=2 * PERIOD), LOW, HIGH, PERIOD, SCHEDULE.low[1])


def test_too_few_periods_fail():
    t = time_axis()
    with pytest.raises(ValueError, match="whole toggling periods"):
        steady_window(t, aggressor(t, periods=5), LOW, HIGH, PERIOD, SCHEDULE.low[1], skip=3, least=3)


def wave_file(tmp_path, columns):
    t = time_axis()[::10]
    values = {"v(far0)": victim(t), "v(far1)": aggressor(t), "v(vss_far)": np.zeros_like(t),
              "v(pad0)": np.zeros_like(t), "v(pad1)": np.zeros_like(t), "v(vdrv)": np.full_like(t, 0.4)}
    path = tmp_path / "fext_w0_c00.txt"
    rows = [" ".join(["time"] + columns)]
    rows += [" ".join(f"{x:.12e}" for x in [t[k]] + [values[name][k] for name in columns])
             for k in range(t.size)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_run_file_read(tmp_path):
    result = read_run(wave_file(tmp_path, PROBES), 0, SCHEDULE)
    assert result.peak == pytest.approx(5e-3, abs=2e-6)


def test_run_file_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match=r"no column v\(far1\)"):
        read_run(wave_file(tmp_path, [name for name in PROBES if name != "v(far1)"]), 0, SCHEDULE)


# =============================================================================
# Results file and plot
# =============================================================================

def sweep_table():
    return {code: {0: 1e-3 * (2 + abs(code - 11)), 1: 1e-3 * (2.5 + abs(code - 11))} for code in range(CODES)}


def test_results_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    write_results(path, "tt", sweep_table())
    corner, table = read_results(path)
    assert corner == "tt"
    assert table[11] == {0: pytest.approx(2e-3), 1: pytest.approx(2.5e-3)}
    assert least_code(table) == 11


def test_results_garbled_line_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    write_results(path, "tt", sweep_table())
    lines = path.read_text().splitlines()
    lines[5] = "tt,4,2.0,x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 6"):
        read_results(path)


def test_results_missing_code_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    table = sweep_table()
    del table[31]
    write_results(path, "tt", table)
    with pytest.raises(ValueError, match="31 codes"):
        read_results(path)


def test_results_file_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_results(tmp_path / "absent.csv")


def test_plot_is_small(tmp_path):
    path = tmp_path / "sweep.csv"
    write_results(path, "tt", sweep_table())
    output = tmp_path / "fext.png"
    plot([path], output)
    assert 0 < output.stat().st_size < 100_000


# =============================================================================
# Bench figures
# =============================================================================

class FakeCorner:
    name, process, vdd, vdrv, temp = "tt", "tt", 1.8, 0.4, 25.0
    folder = Path("run")


def fake_result(peak):
    return VictimFext(peak, 10e-9, 0.09, 0.0905, 0.0895, (6e-9, 11e-9))


def test_bench_prints_ratio_of_worse_victims(monkeypatch, capsys):
    measured = {0: {0: fake_result(9e-3), 1: fake_result(10e-3)},
                13: {0: fake_result(2.5e-3), 1: fake_result(2e-3)}}
    monkeypatch.setattr(fext.spice, "corner_from_environment", lambda: FakeCorner())
    monkeypatch.setattr(fext, "model_figures", lambda corner: (12, 8e-3, 1.6e-3))
    monkeypatch.setattr(fext.logicbench, "train", lambda parameters, length, folder: {
        "reached": "READY", "status": {}, "modal": [13, 11, 11, 11]})
    monkeypatch.setattr(fext, "measure_codes", lambda corner, codes: (
        {code: measured[code] for code in codes}, 30.0))
    assert fext.main([]) == 0
    found = spice.figures(capsys.readouterr().out)
    assert found["trained_code"] == 13
    assert found["model_trained_code"] == 12
    assert found["fext_code0_mv"] == pytest.approx(10.0)
    assert found["fext_trained_mv"] == pytest.approx(2.5)
    assert found["fext_ratio"] == pytest.approx(0.25)
    assert found["model_fext_code0_mv"] == pytest.approx(8.0)
    assert found["model_fext_trained_mv"] == pytest.approx(1.6)
    assert found["model_fext_ratio"] == pytest.approx(0.2)


def test_bench_fails_where_the_logic_does_not_train(monkeypatch):
    monkeypatch.setattr(fext.spice, "corner_from_environment", lambda: FakeCorner())
    monkeypatch.setattr(fext, "model_figures", lambda corner: (12, 8e-3, 1.6e-3))
    monkeypatch.setattr(fext.logicbench, "train", lambda parameters, length, folder: {
        "reached": "FAIL", "status": {"cause": "dead wire"}, "modal": [0, 0, 0, 0]})
    with pytest.raises(RuntimeError, match="FAIL"):
        fext.main([])


def test_bench_without_model_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "lenmodo.model", None)
    with pytest.raises(RuntimeError, match="model"):
        fext.model_figures(FakeCorner())


def test_model_code_out_of_range_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "lenmodo.model",
                        SimpleNamespace(fext_figures=lambda corner: (32, 8e-3, 1e-3)))
    with pytest.raises(ValueError, match="trained code 32"):
        fext.model_figures(FakeCorner())


def test_sweep_prints_least_code_of_worse_victims(monkeypatch, capsys, tmp_path):
    # victim 1 is worse at code 0, victim 0 at code 2, so each code takes its own worse victim
    measured = {code: {0: fake_result(peak0), 1: fake_result(peak1)}
                for code, (peak0, peak1) in enumerate([(9e-3, 10e-3), (6e-3, 5e-3), (3e-3, 2e-3),
                                                        (4e-3, 4.5e-3)] + [(20e-3, 20e-3)] * 28)}
    corner = FakeCorner()
    corner.folder = tmp_path
    monkeypatch.setattr(fext, "measure_codes", lambda corner, codes: (
        {code: measured[code] for code in codes}, 30.0))
    assert fext.sweep(corner, "sweep.csv") == 0
    found = spice.figures(capsys.readouterr().out)
    assert found["least_code"] == 2
    assert found["fext_code0_mv"] == pytest.approx(10.0)
    assert found["fext_least_mv"] == pytest.approx(3.0)
    assert found["fext_least_ratio"] == pytest.approx(0.3)
    assert (tmp_path / "sweep.csv").is_file()
