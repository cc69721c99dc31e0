# =============================================================================
# test_characterise.py -- edge, crossing and search arithmetic of the block runs
# =============================================================================

import numpy as np
import pytest

from lenmodo.characterise import (bisection, dac_word, edge_time, flip_instant,
                                  gate_skews, modal_delay_per_code, pi_resistances, printed_trials,
                                  sampling_figures, step_crossing, trim_alters, trim_figures,
                                  wave_file)

PS = 1e-12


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
# Mode skews at the pads
# =============================================================================

def gate(start, rising=True, duration=40 * PS, vdd=1.8):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return ramp(T, start, duration, low, high)


@pytest.mark.parametrize("delay", [5 * PS, -3 * PS, 0.0])
def test_gate_skew_of_a_delayed_odd_gate(delay):
    skews = gate_skews(T, [gate(300 * PS + delay)], [gate(300 * PS)], [100 * PS], 350 * PS)
    assert skews == pytest.approx([delay], abs=0.01 * PS)


def test_gate_skew_on_falling_gates_keeps_its_sign():
    skews = gate_skews(T, [gate(307 * PS, rising=False)], [gate(300 * PS, rising=False)],
                       [100 * PS], 350 * PS)
    assert skews == pytest.approx([7 * PS], abs=0.01 * PS)


def test_gate_skews_of_two_edges_keep_their_order():
    odd = [gate(202 * PS), gate(609 * PS, rising=False)]
    even = [gate(200 * PS), gate(600 * PS, rising=False)]
    skews = gate_skews(T, odd, even, [100 * PS, 500 * PS], 350 * PS)
    assert skews == pytest.approx([2 * PS, 9 * PS], abs=0.01 * PS)


def test_gates_switching_opposite_ways_fail_naming_the_edge():
    with pytest.raises(RuntimeError, match="edge 0: the odd and even gates switch opposite ways"):
        gate_skews(T, [gate(300 * PS, rising=False)], [gate(300 * PS)], [100 * PS], 350 * PS)


def test_a_gate_that_never_switches_fails_naming_it():
    with pytest.raises(RuntimeError, match="edge 0, odd gate"):
        gate_skews(T, [np.full(T.size, 1.8)], [gate(300 * PS)], [100 * PS], 350 * PS)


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

def test_delay_per_code_is_the_edge_mean_less_code_zero():
    delays = np.array([[-2.0, 7.0, -4.0, 7.0], [-1.0, 8.0, -3.0, 8.0], [0.5, 9.0, -1.5, 9.5]]) * PS
    assert modal_delay_per_code(delays) == pytest.approx([0.0, 1.0 * PS, 2.375 * PS], abs=1e-16)
    assert modal_delay_per_code(delays)[0] == 0.0


def test_delay_that_falls_with_the_code_fails_naming_it():
    delays = np.array([[0.0] * 4, [2.0] * 4, [1.5] * 4, [3.0] * 4]) * PS
    with pytest.raises(RuntimeError, match="code 2"):
        modal_delay_per_code(delays)


def test_delay_of_one_code_fails():
    with pytest.raises(RuntimeError, match="shape"):
        modal_delay_per_code(np.zeros((1, 4)))
