# =============================================================================
# test_characterise.py -- edge, crossing and search arithmetic of the block runs
# =============================================================================

import numpy as np
import pytest

from pathlib import Path

from lenmodo import ammeters, characterise
from lenmodo.characterise import (DRIVER_PORTS, EDGE_SPACING, MOVED, UNITS, bisection, dac_word,
                                  driver_instance, edge_states, edge_time, flip_instant,
                                  mid_time, modal_delay_per_code, mode_delays, pi_resistances,
                                  mux_sources, printed_trials, probe_straps, probe_units, sampling_figures, slot_bits,
                                  step_crossing, trim_alters, trim_figures, unit_edges, unit_progress,
                                  wave_file)

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = Path(__file__).resolve().parent / "cases" / "model_driver_extracted.spice"


def ramp(t, start, duration, low, high):
    """Linear step from low to high that begins at start and takes duration."""
    return low + (high - low) * np.clip((t - start) / duration, 0.0, 1.0)


T = np.arange(0.0, 1000.5, 0.5) * PS


# =============================================================================
# Step crossings and edges
# =============================================================================

def test_mid_crossing_of_rising_ramp():
    v = ramp(T, 200 * PS, 100 * PS, 0.1, 0.3)
    time, step = step_crossing(T, v, 100 * PS, 500 * PS)
    assert time == pytest.approx(250 * PS, abs=0.01 * PS)
    assert step == pytest.approx(0.2)


def test_crossing_fraction_of_falling_ramp():
    v = ramp(T, 200 * PS, 100 * PS, 0.3, 0.1)
    time, step = step_crossing(T, v, 100 * PS, 500 * PS, fraction=0.1)
    assert time == pytest.approx(210 * PS, abs=0.01 * PS)
    assert step == pytest.approx(-0.2)


def test_crossing_passes_over_a_bump_away_from_the_final_level():
    # dips 50 mV below the start before rising: the first rising crossing counts
    v = ramp(T, 200 * PS, 100 * PS, 0.1, 0.3) - 0.05 * np.exp(-(((T - 150 * PS) / (20 * PS)) ** 2))
    time, _ = step_crossing(T, v, 100 * PS, 500 * PS)
    assert time == pytest.approx(250 * PS, abs=0.05 * PS)


def test_crossing_without_step_fails():
    with pytest.raises(RuntimeError, match="no step"):
        step_crossing(T, np.full(T.size, 0.2), 100 * PS, 500 * PS, name="flat")


def test_crossing_outside_the_data_fails():
    with pytest.raises(RuntimeError, match="outside"):
        step_crossing(T, ramp(T, 200 * PS, 100 * PS, 0, 1), 100 * PS, 2000 * PS)


def test_crossing_of_garbled_waveform_fails():
    v = ramp(T, 200 * PS, 100 * PS, 0, 1)
    v[300] = np.nan
    with pytest.raises(RuntimeError, match="garbled.*not finite"):
        step_crossing(T, v, 100 * PS, 500 * PS, name="garbled")


@pytest.mark.parametrize("low, high", [(0.0, 1e-3), (1e-3, 0.0)])
def test_edge_time_is_eighty_percent_of_a_linear_ramp(low, high):
    v = ramp(T, 200 * PS, 100 * PS, low, high)
    assert edge_time(T, v, 100 * PS, 500 * PS) == pytest.approx(80 * PS, abs=0.01 * PS)


def test_edge_time_of_a_slower_ramp_doubles():
    v = ramp(T, 200 * PS, 200 * PS, 0.0, 1e-3)
    assert edge_time(T, v, 100 * PS, 500 * PS) == pytest.approx(160 * PS, abs=0.01 * PS)


# =============================================================================
# Bisection
# =============================================================================

def run_search(threshold, low, high, count):
    """Trials as a deck prints them: 1 where the trial lies above the threshold."""
    trials = []
    for _ in range(count):
        middle = (low + high) / 2
        above = int(middle > threshold)
        trials.append((float(f"{middle:.6g}"), above))
        low, high = (low, middle) if above else (middle, high)
    return trials


@pytest.mark.parametrize("threshold", [0.0123, -0.0456])
def test_bisection_brackets_the_threshold(threshold):
    low, high = bisection("search", -0.08, 0.08, run_search(threshold, -0.08, 0.08, 12))
    assert low < threshold < high
    assert high - low == pytest.approx(0.16 / 2 ** 12)


@pytest.mark.parametrize("threshold", [0.09, -0.09])
def test_bisection_that_hits_its_bound_fails(threshold):
    with pytest.raises(RuntimeError, match="hit its bound"):
        bisection("search", -0.08, 0.08, run_search(threshold, -0.08, 0.08, 12))


def test_bisection_with_a_trial_off_the_middle_fails():
    trials = run_search(0.0123, -0.08, 0.08, 12)
    trials[3] = (trials[3][0] + 1e-3, trials[3][1])
    with pytest.raises(RuntimeError, match="trial 3"):
        bisection("search", -0.08, 0.08, trials)


def test_bisection_with_an_unclear_decision_fails():
    trials = run_search(0.0123, -0.08, 0.08, 12)
    trials[5] = (trials[5][0], 0.5)
    with pytest.raises(RuntimeError, match="trial 5 decided"):
        bisection("search", -0.08, 0.08, trials)


def test_bisection_without_trials_fails():
    with pytest.raises(RuntimeError, match="no trials"):
        bisection("search", -0.08, 0.08, [])


def test_printed_trials_read_in_order():
    found = {"s_value_0": 0.0, "s_decision_0": 1, "s_cross_0": 3e-10,
             "s_value_1": -0.04, "s_decision_1": 0, "s_cross_1": 2e-10}
    trials, (crossings,) = printed_trials(found, "s", 2, "cross")
    assert trials == [(0.0, 1), (-0.04, 0)]
    assert crossings == pytest.approx([3e-10, 2e-10])


def test_wave_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RuntimeError, match="modal_3.txt"):
        wave_file(tmp_path / "modal_3.txt", ["v(near0)"])
    path = tmp_path / "modal_4.txt"
    path.write_text(" time v(near0)\n 0.0 0.17\n 1e-12 oops\n")
    with pytest.raises(RuntimeError, match="modal_4.txt.*oops"):
        wave_file(path, ["v(near0)"])


def test_printed_trials_name_a_missing_figure():
    found = {"s_value_0": 0.0, "s_decision_0": 1, "s_value_1": -0.04}
    with pytest.raises(RuntimeError, match="s_decision_1"):
        printed_trials(found, "s", 2)


# =============================================================================
# Slicer figures
# =============================================================================

def test_offset_is_positive_when_the_threshold_sits_above_vref():
    figures = trim_figures(0.112, {0: 0.1135, 32: 0.1647, -32: 0.0597})
    assert figures["slicer_offset"] == pytest.approx(1.5e-3)
    assert figures["trim_step_positive"] == pytest.approx(1.6e-3)
    assert figures["trim_step_negative"] == pytest.approx(1.68125e-3)


def test_offset_is_negative_when_the_threshold_sits_below_vref():
    figures = trim_figures(0.112, {0: 0.1113, 32: 0.1621, -32: 0.0575})
    assert figures["slicer_offset"] == pytest.approx(-0.7e-3)


def test_trim_codes_with_swapped_sign_fail():
    with pytest.raises(RuntimeError, match="right way"):
        trim_figures(0.112, {0: 0.1113, 32: 0.0575, -32: 0.1621})


def test_trim_words_of_the_probed_codes():
    assert dac_word(32) == 0b0100000
    assert dac_word(-32) == 0b1100000
    assert trim_alters(-32, 1.8)[6] == "alter v6 dc = 1.8"
    assert trim_alters(32, 1.8)[6] == "alter v6 dc = 0.0"


def test_flip_instant_takes_the_last_lag_and_the_clock():
    trials = [(430e-12, 0), (530e-12, 1), (480e-12, 1)]
    crossings = np.array([437e-12, 536.5e-12, 486.6e-12])
    clocks = np.full(3, 365e-12)
    instant = flip_instant("step", trials, crossings, clocks, 430e-12, 480e-12)
    assert instant == pytest.approx(455e-12 + 6.6e-12 - 365e-12, abs=1e-15)


def test_flip_instant_without_a_crossing_fails():
    trials = [(430e-12, 0), (530e-12, 1)]
    with pytest.raises(RuntimeError, match="not found"):
        flip_instant("step", trials, np.array([437e-12, -1.0]), np.full(2, 365e-12), 430e-12, 530e-12)


def test_flip_instant_with_a_moving_clock_fails():
    trials = [(430e-12, 0), (530e-12, 1)]
    with pytest.raises(RuntimeError, match="clock edge moves"):
        flip_instant("step", trials, np.array([437e-12, 537e-12]), np.array([365e-12, 367e-12]),
                     430e-12, 530e-12)


@pytest.mark.parametrize("order", [0, 1, 2, 3])
def test_sampling_instant_and_aperture_in_any_order(order):
    items = [((True, 20e-3), 78e-12), ((True, 2e-3), 68e-12),
             ((False, 20e-3), 80e-12), ((False, 2e-3), 77e-12)]
    items = items[order:] + items[:order]
    figures = sampling_figures(dict(items))
    assert figures["slicer_sample_delay"] == pytest.approx(79e-12)
    assert figures["slicer_aperture"] == pytest.approx(12e-12)


# =============================================================================
# Terminations
# =============================================================================

def test_pi_resistances_from_common_and_differential_currents():
    shunt, bridge, level, delta = 76.0, 320.0, 0.2, 0.05
    common = level / shunt
    plus = (level + delta) / shunt + 2 * delta / bridge
    minus = (level - delta) / shunt - 2 * delta / bridge
    assert pi_resistances(level, delta, common, plus, minus) == pytest.approx((76.0, 320.0))


def test_pi_resistances_with_swapped_wires_fail():
    level, delta = 0.2, 0.05
    plus = (level + delta) / 76 + 2 * delta / 320
    minus = (level - delta) / 76 - 2 * delta / 320
    with pytest.raises(RuntimeError, match="bridge"):
        pi_resistances(level, delta, level / 76, minus, plus)


def test_pi_resistances_without_current_fail():
    with pytest.raises(RuntimeError, match="common mode"):
        pi_resistances(0.2, 0.05, 0.0, 1e-3, 1e-3)


# =============================================================================
# Delay per code
# =============================================================================

def test_delay_per_code_is_the_edge_mean_with_code_zero_kept():
    delays = np.array([[-2.0, 7.0, -4.0, 7.0], [-1.0, 8.0, -3.0, 8.0], [0.5, 9.0, -1.5, 9.5]]) * PS
    assert modal_delay_per_code(delays) == pytest.approx([2.0 * PS, 3.0 * PS, 4.375 * PS], abs=1e-16)


def test_delay_that_falls_with_the_code_fails_naming_it():
    delays = np.array([[0.0] * 4, [2.0] * 4, [1.5] * 4, [3.0] * 4]) * PS
    with pytest.raises(RuntimeError, match="code 2"):
        modal_delay_per_code(delays)


def test_delay_of_one_code_fails():
    with pytest.raises(RuntimeError, match="shape"):
        modal_delay_per_code(np.zeros((1, 4)))


# =============================================================================
# Driver ports and unit probes
# =============================================================================

def test_driver_instance_follows_the_port_order():
    nets = {"a": "a", "ab": "ab", "b": "b", "bb": "bb", "pad": "near0",
            **{f"code{bit}": "code" for bit in range(5)}}
    line = driver_instance("X0", nets)
    assert line.split()[1:] == ["a", "ab", "b", "bb"] + ["code"] * 5 + ["near0", "vdrv", "vgl", "vdd", "0",
                                                                        "tx_driver_straps"]
    with pytest.raises(ValueError, match="driver port pad"):
        driver_instance("X0", {key: net for key, net in nets.items() if key != "pad"})


def driver_cell(path):
    return ammeters.netlist_subcircuits(path)["tx_driver"]


@pytest.mark.parametrize("path, expected", [
    (ROOT / "blocks" / "tx_driver.spice", {"E0": ("XE0D",), "E1": ("XE1D",), "O0": ("XO0D",), "O1": ("XO1D",)}),
    (EXTRACTED, {"E0": ("X35",), "E1": ("X33",), "O0": ("X36", "X37"), "O1": ("X32",)}),
])
def test_units_are_found_by_their_connections(path, expected):
    text, found = probe_units(driver_cell(path))
    assert found == expected
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XxVv"}
    for unit, devices in expected.items():
        net = f"pad_{unit.lower()}"
        assert lines[f"vunit_{unit.lower()}"][1:4] == [net, "pad", "0"]
        for device in devices:
            assert net in lines[device][1:4:2] and "vdrv" in lines[device][1:4:2]
    assert text.splitlines()[0].split()[:2] == [".subckt", "tx_driver_probed"]
    assert sum(line.split()[1:4].count("pad") for line in text.splitlines()
               if line[:1] in "Xx" and "fet" in line) == 0


def test_gate_only_fingers_join_their_unit():
    text, _ = probe_units(driver_cell(ROOT / "blocks" / "tx_driver.spice"))
    finger = next(line.split() for line in text.splitlines() if line.startswith("XE0X"))
    assert finger[1:4] == ["pad_e0", "e0_g", "pad_e0"]


def test_a_missing_unit_fails_naming_it():
    cell = driver_cell(EXTRACTED)
    body = [(number, line) for number, line in cell.body if not line.startswith("X32 ")]
    with pytest.raises(RuntimeError, match="unit O1"):
        probe_units(cell._replace(body=body))


def test_a_device_on_vdrv_and_the_pad_with_a_foreign_gate_fails():
    cell = driver_cell(EXTRACTED)
    body = cell.body + [(99, "X99 vdrv net_7 pad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15")]
    with pytest.raises(RuntimeError, match="line 99: X99 .* net_7"):
        probe_units(cell._replace(body=body))


def test_straps_copy_names_the_cell_nets():
    straps = ammeters.netlist_subcircuits(ROOT / "blocks" / "tx_driver_straps.spice")["tx_driver_straps"]
    text, inner, pad, vdrv = probe_straps(straps)
    assert (inner, pad, vdrv) == ("xcell", "pad_cell", "vdrv_cell")
    assert "tx_driver_probed" in text and text.splitlines()[0].split()[2:] == list(DRIVER_PORTS)
    with pytest.raises(RuntimeError, match="ports"):
        probe_straps(straps._replace(ports=straps.ports + ("vgl",)))


# =============================================================================
# Unit edges and pad-timed modal delay
# =============================================================================

def test_the_edges_visit_all_eight_once():
    states = edge_states()
    kinds = {(bit, rising, other) for _, bit, rising, other in states}
    assert len(states) == len(kinds) == 8
    assert np.allclose(np.diff([start for start, *_ in states]), EDGE_SPACING)


def test_slot_bits_follow_the_edges():
    a, b = slot_bits("a"), slot_bits("b")
    lead = characterise.LEAD_SLOTS
    assert a[:lead] == b[:lead] == [0] * lead and a[-1] == b[-1] == 0
    slots = characterise.SLOTS_PER_EDGE
    held = lead + 8 * slots
    assert a[lead:held] == [bit for bit in a[lead:held:slots] for _ in range(slots)]
    assert list(zip(a[lead:held:slots], b[lead:held:slots])) == [(1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1),
                                                                 (1, 0), (0, 0)]


def test_multiplexer_inputs_change_away_from_their_own_slots():
    lines = mux_sources(0, "a", 1.8)
    for port, parity in (("d0", characterise.MUX_PARITY), ("d1", 1 - characterise.MUX_PARITY)):
        line = next(line for line in lines if line.startswith(f"Vw0{port}"))
        values = [float(v) for v in line[line.index("pwl(") + 4:-1].split()]
        changes = np.array(values[2::4])
        slots = (changes + characterise.DATA_EDGE / 2 - characterise.FIRST_SLOT) / characterise.BIT_TIME + 0.5
        assert np.allclose(slots, np.round(slots)) and np.all(np.round(slots) % 2 == parity)


GRID = np.arange(0.0, 3000.25, 0.25) * PS


def unit_wave(start, mid, length=40 * PS, on=True, pad_move=0.0):
    """Drain, pad and current of a unit whose conductance ramps linearly, pad moving with it."""
    fraction = np.clip((GRID - (start + mid)) / length + 0.5, 0, 1)
    fraction = fraction if on else 1 - fraction
    conductance = 1 / 70 * fraction
    pad = 0.17 + pad_move * np.clip((GRID - (start + mid)) / length + 0.5, 0, 1)
    drain = np.full(GRID.size, 0.39)
    return conductance * (drain - pad), drain, pad


def test_unit_progress_is_the_conductance_not_the_current():
    current, drain, pad = unit_wave(100 * PS, 150 * PS, pad_move=0.09)
    progress, swing = unit_progress(GRID, current, drain, pad, 100 * PS, "unit")
    assert swing == pytest.approx(1 / 70)
    assert mid_time(progress, "unit") == pytest.approx(150 * PS, abs=0.05 * PS)
    assert progress[150 - 10] == pytest.approx(0.25, abs=0.01)


def test_a_unit_that_does_not_switch_or_settle_fails():
    current, drain, pad = unit_wave(100 * PS, 150 * PS)
    with pytest.raises(RuntimeError, match="does not switch"):
        unit_progress(GRID, 1e-3 * current, drain, pad, 100 * PS, "unit")
    slow, drain, pad = unit_wave(100 * PS, characterise.EDGE_SPACING - 100 * PS, length=300 * PS)
    with pytest.raises(RuntimeError, match="still moves"):
        unit_progress(GRID, slow, drain, pad, 100 * PS, "unit")
    current[800] = np.nan
    with pytest.raises(RuntimeError, match="unit: .*not finite"):
        unit_progress(GRID, current, drain, pad, 100 * PS, "unit")


def ramp_progress(mid, length=40 * PS):
    return np.clip((np.arange(351) * PS - mid) / length + 0.5, 0, 1)


def edge_progress(odd_late=0.0, early_off=0.0, e0_mid=150 * PS):
    """Progress of every moved unit: odd units late by odd_late, units turning off early by early_off."""
    progress = {}
    for index, (_, bit, rising, _) in enumerate(edge_states()):
        for driver, unit, polarity in MOVED[bit]:
            on = rising == (polarity > 0)
            mid = e0_mid + (odd_late if unit[0] == "O" else 0.0) - (0.0 if on else early_off)
            progress[(index, driver, unit)] = ramp_progress(mid)
    return progress


@pytest.mark.parametrize("late", [3 * PS, -1.5 * PS])
def test_mode_delay_is_the_odd_units_against_the_even_units(late):
    assert mode_delays(edge_progress(odd_late=late), "code") == pytest.approx([late] * 8, abs=0.01 * PS)


def test_mode_delay_holds_the_exchange_of_the_partner_wire():
    # On every edge one odd unit turns on while the other turns off, and both
    # even units move with the bit. With turn-off 2 ps ahead of turn-on the odd
    # units cross 1 ps ahead on rising edges and 1 ps behind on falling ones.
    delays = mode_delays(edge_progress(early_off=2 * PS), "code")
    expected = [(-1 if rising else 1) * PS for _, _, rising, _ in edge_states()]
    assert delays == pytest.approx(expected, abs=0.01 * PS)


def test_unit_edges_are_centred_on_e0_and_keep_the_turn_off_lead():
    edges, start = unit_edges(edge_progress(early_off=2 * PS))
    assert set(edges) == set(UNITS) and set(edges["O1"]) == {"on0", "on1", "off0", "off1"}
    assert start == pytest.approx(-149 * PS, abs=0.01 * PS)
    time = start + np.arange(351) * PS
    on, off = np.array(edges["O1"]["on0"]), np.array(edges["O1"]["off1"])
    assert off[0] == 1 and off[-1] == 0 and on[0] == 0 and on[-1] == 1
    assert np.interp(0.5, on, time) == pytest.approx(1 * PS, abs=0.01 * PS)
    assert np.interp(0.5, off[::-1], time[::-1]) == pytest.approx(-1 * PS, abs=0.01 * PS)


def test_unit_edges_without_both_drivers_fail():
    progress = edge_progress()
    del progress[(0, "x0", "E0")]
    with pytest.raises(KeyError):
        unit_edges(progress)


# =============================================================================
# Modal delay of every code from its bits
# =============================================================================

def bit_measurements(step=1e-12, offset=0.3e-12):
    """Four edges whose delay adds step * 2^bit for each bit, edges offset apart."""
    edges = offset * np.arange(4)
    return {code: edges + step * code for code in characterise.MODAL_MEASURED}


def test_binary_delays_sum_the_bits():
    delays = characterise.binary_delays(bit_measurements())
    assert delays.shape == (32, 4)
    assert delays[21] == pytest.approx(0.3e-12 * np.arange(4) + 21e-12)
    assert delays[0] == pytest.approx(0.3e-12 * np.arange(4))


def test_binary_delays_full_code_off_its_sum_fails():
    measured = bit_measurements()
    measured[31] = measured[31] + np.array([0, 0, 2e-12, 0])
    with pytest.raises(RuntimeError, match="sum of its bits"):
        characterise.binary_delays(measured)


def test_binary_delays_missing_bit_fails():
    measured = bit_measurements()
    del measured[8]
    with pytest.raises(RuntimeError, match="code 8"):
        characterise.binary_delays(measured)
