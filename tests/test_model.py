# =============================================================================
# test_model.py -- link model: driver, eyes, crosstalk, training, timing
# =============================================================================

from dataclasses import asdict, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lenmodo import channel, model, parameters, prbs
from lenmodo.model import Budget, Link, TrainingError
from lenmodo.parameters import ParameterError

CASES     = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "model_tt_synthetic.json"
LOSSLESS  = dict(pair=channel.coupled_pair(r_dc=0.0, tan_delta=0.0),
                 clock=channel.clock_trace(r_dc=0.0, tan_delta=0.0))
UI        = model.UI

# Switched-triode driver of the synthetic curves through the 30 mm ladder in
# ngspice (doc/notes/model.md, section 6): peak FEXT of victim 0 at three codes,
# and the PRBS7 eye of wire 0 at the model's eye centre with code 12.
LADDER_FEXT_MV = {0: 4.367, 7: 0.994, 12: 3.216}
LADDER_EYE_MV  = 42.95


@pytest.fixture(scope="module")
def dies():
    return parameters.read(SYNTHETIC)


@pytest.fixture(scope="module")
def link(dies):
    return Link(*dies)


def ideal_dies(dies, offset, even, odd, bridge=240.0, **receive):
    """Dies with a current-source driver (flat curves) and matched lossless terminations.

    Wire 0 sources offset + even (a + b) + odd (a - b), 1 fF pads, pi terminations
    of the lossless pair (60 ohm, 240 ohm bridge) and 50 ohm on the clock.
    """
    transmit, rx = dies
    volts = (-0.6, 0.0, 0.6)
    currents = {f"{a}{b}": [offset + even * (a + b) + odd * (a - b)] * 3 for a in (0, 1) for b in (0, 1)}
    ends = dict(termination_shunt=60.0, termination_bridge=bridge, clock_termination=50.0,
                pad_capacitance=1e-15)
    transmit = replace(transmit, driver_pad_volts=volts, driver_current=currents,
                       modal_delay=tuple(k * 1e-12 for k in range(32)), **ends)
    return transmit, replace(rx, **ends, **receive)


@pytest.fixture
def full_band(monkeypatch):
    """The lossless lines' linear ramps have corners whose spectrum reaches past the
    model's band, so these cases open the band to the Nyquist frequency."""
    monkeypatch.setattr(model, "BAND", 0.5 / model.TIME_STEP)


# =============================================================================
# Lossless line and known crosstalk
# =============================================================================

def test_matched_lossless_pair_passes_each_mode_with_its_delay(dies, full_band):
    cases = (("even", 1e-3, 0.0, 30.0, 6.7e-9), ("odd", 0.0, 1e-3, 20.0, 6.3e-9))
    for mode, even, odd, impedance, delay in cases:
        link = Link(*ideal_dies(dies, 1e-3, even, odd), **LOSSLESS)
        pulse = link.bit_responses(0)[0]
        expected = impedance * 1e-3
        for wire, sign in ((0, 1), (1, 1 if mode == "even" else -1)):
            t, v = link.time, sign * pulse[wire]
            plateau = np.interp(30e-3 * delay + UI / 2, t, v)
            assert plateau == pytest.approx(expected, rel=2e-3), f"{mode} mode, wire {wire}"
            rising = t[np.flatnonzero((v[:-1] < expected / 2) & (v[1:] >= expected / 2))[0]]
            assert rising == pytest.approx(30e-3 * delay, abs=1e-12), f"{mode} mode, wire {wire}"


def test_fext_of_a_known_skew_has_both_signs(dies, full_band):
    # Mode voltages 30 ohm x 1 mA and 20 ohm x 1.5 mA are equal, so the partner's
    # far-end step is 60 mV and the quiet victim sees only the skew:
    # (V/2)(skew/tr) = 30 mV x 12 ps / 75 ps, negative on a rising edge while the
    # odd mode leads, positive when the modal delay overshoots by 12 ps.
    link = Link(*ideal_dies(dies, 1e-3, 1e-3, 1.5e-3), **LOSSLESS)
    expected = 0.030 * 12e-12 / (60e-12 / 0.8)
    waves = link.quiet_victim_waveforms([0, 24]) - np.array(link.quiet_levels())[None, :, None]
    rising = slice(100, 300)
    for victim in (0, 1):
        assert waves[0, victim, rising].min() == pytest.approx(-expected, rel=0.01)
        assert waves[0, victim, rising].max() == pytest.approx(0.0, abs=0.01 * expected)
        assert waves[1, victim, rising].max() == pytest.approx(expected, rel=0.01)
        assert waves[1, victim, rising].min() == pytest.approx(0.0, abs=0.01 * expected)
    assert link.fext(0).worse == pytest.approx(expected, rel=0.01)
    assert link.fext(12).worse < 0.01 * expected

    # the same crosstalk in the pulses of the peak-distortion eye: b's pulse at wire 0
    for code, sign in ((0, -1), (24, 1)):
        pulse = link.bit_responses(code)[1, 0]
        edge = (link.time > 100e-12) & (link.time < 300e-12)
        assert sign * pulse[edge][np.argmax(np.abs(pulse[edge]))] == pytest.approx(expected, rel=0.01)
    assert np.max(np.abs(link.bit_responses(12)[1, 0])) < 0.01 * expected


def test_uncoupled_bus_equals_four_pairs(dies):
    link = Link(*dies, coupling=0.0)
    pair = link.bit_responses(5)
    whole = link.bit_responses(5, on_bus=True)
    peak = np.abs(pair).max()
    for k in range(4):
        own = slice(2 * k, 2 * k + 2)
        assert np.max(np.abs(whole[own, own] - pair)) < 1e-9 * peak
        others = [w for w in range(8) if w // 2 != k]
        assert np.max(np.abs(whole[own][:, others])) < 1e-9 * peak


def test_neighbouring_pairs_cost_the_inner_wires(link):
    heights, _ = link.peak_distortion(link.trained_code)
    best = heights.max(axis=1)
    assert best[0] == pytest.approx(best[7], abs=1e-6)
    assert max(best[1:7]) < best[0] - 0.3e-3
    assert link.bus_eye().wire in range(1, 7)


# =============================================================================
# Sub-driver units and the quiet wire's exchange
# =============================================================================

def ramp_edges(off_lead=0.0, on_lead=0.0, step=0.5e-12, span=50e-12, length=75e-12):
    """unit_edges of mirrored linear ramps, the off or on edges of every unit moved earlier."""
    time = np.arange(-span, span + step / 2, step)
    def ramp(lead):
        return np.clip((time + lead) / length + 0.5, 0.0, 1.0)
    edges = {"on0": ramp(on_lead), "on1": ramp(on_lead), "off0": 1 - ramp(off_lead), "off1": 1 - ramp(off_lead)}
    return {unit: {name: tuple(values) for name, values in edges.items()} for unit in parameters.UNITS}


def test_synthetic_units_are_mirrored_ramps_of_the_driver_edge(dies):
    transmit, _ = dies
    assert transmit.unit_edges is not None
    ramps = ramp_edges()
    for unit in parameters.UNITS:
        for name in parameters.UNIT_EDGES:
            assert np.allclose(transmit.unit_edges[unit][name], ramps[unit][name], atol=1e-12)


def test_mirrored_units_leave_no_same_sign_part(dies):
    link = Link(*dies, driver="linear")
    assert np.max(np.abs(link.same_sign([0, 7, 20]))) < 1e-9
    assert np.max(np.abs(link.same_sign([0, 7], level=1))) < 1e-9


def exchange_estimate(link, lead):
    """Far-end same-sign part of a turn-off that leads by lead: each partner edge
    loses the charge of the unit turning off for lead, O1 on one edge and E1 on
    the other, spread over the 75 ps ramp, through the far-end DC transimpedance."""
    drive, dc = link.driver.source, link.pair_transfer[0].real
    return -dc[0, 0] * (drive.even + drive.odd) / 2 * lead / 75e-12


def test_early_turn_off_leaves_a_same_sign_dip(dies):
    transmit, receive = dies
    parts = {}
    for lead in (2e-12, 4e-12, -2e-12):
        link = Link(replace(transmit, unit_edges=ramp_edges(off_lead=lead)), receive, driver="linear")
        parts[lead] = link.same_sign([0, 7])
    estimate = exchange_estimate(link, 2e-12)
    assert estimate < 0
    for victim in (0, 1):
        assert 0.75 * estimate > parts[2e-12][0, victim] > 1.1 * estimate
        assert parts[4e-12][0, victim] == pytest.approx(2 * parts[2e-12][0, victim], rel=0.05)
        assert parts[-2e-12][0, victim] == pytest.approx(-parts[2e-12][0, victim], rel=0.02)
        assert parts[2e-12][1, victim] == pytest.approx(parts[2e-12][0, victim], rel=0.05)


def test_early_turn_on_leaves_a_same_sign_bump(dies):
    transmit, receive = dies
    link = Link(replace(transmit, unit_edges=ramp_edges(on_lead=2e-12)), receive, driver="linear")
    part = link.same_sign([0])[0]
    assert np.all(part > 0) and part[0] == pytest.approx(-exchange_estimate(link, 2e-12), rel=0.25)


def test_the_exchange_is_counted_once_in_the_crosstalk(dies):
    # The dip adds to the peak crosstalk at the code of least crosstalk, where the
    # sign-flipping part no longer hides it, and it shows in the bus pulses.
    transmit, receive = dies
    mirrored = Link(*dies, driver="linear")
    early = Link(replace(transmit, unit_edges=ramp_edges(off_lead=4e-12)), receive, driver="linear")
    dip = -early.same_sign([11])[0, 0]
    assert early.fext(11).worse - mirrored.fext(11).worse == pytest.approx(dip, rel=0.3)
    pulse = early.bit_responses(11)[1, 0] - mirrored.bit_responses(11)[1, 0]
    assert pulse.min() < -0.5 * dip / 2


def test_code_zero_offset_is_kept(dies):
    # A set whose odd units already carry 3 ps at code zero in their edges keeps
    # those 3 ps: the odd units move by modal_delay less its code-zero value.
    transmit, receive = dies
    offset = tuple(value + 3e-12 for value in transmit.modal_delay)
    shifted = Link(replace(transmit, modal_delay=offset), receive)
    plain = Link(*dies)
    assert np.allclose(shifted.fext_table([0, 9]), plain.fext_table([0, 9]), atol=1e-12)
    assert shifted._odd_shift(9) == pytest.approx(9 * 1.16e-12, abs=1e-18)


def test_garbled_or_missing_unit_edges_fail(dies):
    transmit, receive = dies
    edges = transmit.unit_edges

    missing = {unit: value for unit, value in edges.items() if unit != "O1"}
    with pytest.raises(ParameterError, match="unit_edges needs the units"):
        Link(replace(transmit, unit_edges=missing), receive)

    garbled = dict(edges, E1=dict(edges["E1"], off0=edges["E1"]["off0"][:40] + (float("nan"),)
                                  + edges["E1"]["off0"][41:]))
    with pytest.raises(ParameterError, match=r"unit_edges\[E1\]\[off0\]\[40\] is not finite"):
        Link(replace(transmit, unit_edges=garbled), receive)

    unsettled = dict(edges, O0=dict(edges["O0"], on1=tuple(0.5 * v for v in edges["O0"]["on1"])))
    with pytest.raises(ParameterError, match=r"unit_edges\[O0\]\[on1\] runs from 0.000 to 0.500"):
        Link(replace(transmit, unit_edges=unsettled), receive)

    longer = dict(edges, O1=dict(edges["O1"], off1=edges["O1"]["off1"] + (0.0,) * 10))
    with pytest.raises(ParameterError, match=r"unit_edges\[O1\]\[off1\] holds 211 values, 201 expected"):
        Link(replace(transmit, unit_edges=longer), receive)

    with pytest.raises(ParameterError, match="unit_edge_step is missing"):
        Link(replace(transmit, unit_edge_step=None), receive)

    with pytest.raises(ParameterError, match="modal_delay reads 60.0 ps at code zero"):
        Link(replace(transmit, modal_delay=tuple(v + 60e-12 for v in transmit.modal_delay)), receive)


def test_a_set_without_unit_edges_switches_on_ramps(dies):
    transmit, receive = dies
    old = Link(replace(transmit, unit_edge_start=None, unit_edge_step=None, unit_edges=None), receive)
    assert np.allclose(old.fext_table([0, 7]), Link(*dies).fext_table([0, 7]), atol=2e-6)


# =============================================================================
# Picking a worst
# =============================================================================

def test_worst_is_picked_in_either_order():
    assert model.worst_wire([0.031, 0.029, 0.033]) == 1
    assert model.worst_wire([0.029, 0.031, 0.033]) == 0
    assert model.worst_wire([0.033, 0.031, 0.029]) == 2
    assert model.worse_victim([1.2e-3, 2.5e-3]) == 1
    assert model.worse_victim([2.5e-3, 1.2e-3]) == 0
    assert model.pick_least([2, 4, 9]) == 0
    assert model.pick_least([9, 4, 2]) == 2


def test_a_tie_of_codes_picks_its_centre():
    assert model.pick_least([5, 0, 0, 0, 0, 0, 3]) == 3
    assert model.pick_least([5, 0, 0, 0, 0, 3]) == 3
    assert model.pick_least([0, 0, 1, 0, 0, 0, 1]) == 4
    assert model.pick_least([0, 0, 1, 0, 0]) == 1
    assert model.pick_least([7] * 32) == 16


# =============================================================================
# Training
# =============================================================================

def quadrature_deviations(link, training):
    """Worse victim's and worse level's deviation from its quiet level at the quadrature instants, V."""
    instants = training.sample_phase + np.array([0, UI])
    found = []
    for level in (0, 1):
        waves = link.quiet_victim_waveforms(range(32), level)
        quiet = link.quiet_levels(level)
        found.append([max(abs(link._sample(waves[code, victim], instants) - quiet[victim]).max()
                          for victim in (0, 1)) for code in range(32)])
    return np.max(found, axis=0)


@pytest.mark.parametrize("driver", model.DRIVERS)
def test_modal_training_finds_least_deviation(dies, driver):
    link = Link(*dies, driver=driver)
    training = link.training
    deviations = quadrature_deviations(link, training)
    step = link.receive.trim_step_positive
    print(f"\n{driver} driver: least deviation at code {np.argmin(deviations)}, trained code {training.code}, "
          f"deviations {training.deviations}")
    # the flip points are read to a quarter code and tie within a quarter code, so
    # the code lies among those whose deviation is within one trim code of the least
    tied = np.flatnonzero(deviations <= deviations.min() + step)
    assert tied[0] <= training.code <= tied[-1]
    assert training.code == model.pick_least(model.smoothed(np.array(training.deviations) * 8),
                                             tolerance=model.TIE_DEVIATION)
    assert np.array_equal(np.max(training.levels, axis=0), training.deviations)
    assert training.noise_floor == 2
    assert training.deviations[-1] > training.deviations[training.code] + 2
    low = link.fext(training.code, 0).worse / link.fext(0, 0).worse
    high = link.fext(training.code, 1).worse / link.fext(0, 1).worse
    assert link.fext_ratio() == pytest.approx(max(low, high))


@pytest.mark.parametrize("noise", (0.0, 1e-3))
def test_a_same_sign_glitch_moves_the_trained_code(dies, noise):
    # Turning every unit off 8 ps early leaves a dip of about 3.3 mV on both
    # partner edges, which no code cancels. It takes the deviation's least to a
    # lower code, and training follows it there.
    transmit, receive = dies
    quiet = Budget(slicer_noise=noise)
    mirrored = Link(*dies, budget=quiet)
    glitch = Link(replace(transmit, unit_edges=ramp_edges(off_lead=8e-12)), receive, budget=quiet)
    assert glitch.same_sign([0])[0, 0] < -3e-3
    plain, dipped = mirrored.training, glitch.training
    deviations = quadrature_deviations(glitch, dipped)
    assert int(np.argmin(deviations)) < int(np.argmin(quadrature_deviations(mirrored, plain)))
    assert dipped.code < plain.code
    assert abs(dipped.code - int(np.argmin(deviations))) <= 1


def test_the_flip_point_is_read_from_the_count():
    # 13/128 of a quarter code a one past half of 64 samples, to the nearest
    assert model.MODAL_SAMPLES == 64
    assert model.flip_point(10, 32) == 40
    assert model.flip_point(10, 42) == 41
    assert model.flip_point(10, 22) == 39
    assert model.flip_point(10, 64) == 43
    assert model.flip_point(10, 0) == 37
    assert model.flip_point(-3, 52) == -10
    assert model.flip_point(-3, 12) == -14


def test_the_search_reads_a_known_flip_point(link):
    # no noise: the search ends on the highest code below the level, and the
    # last step's count, all or none, reads three quarters either way from it
    rng = np.random.default_rng(0)
    step = link.receive.trim_step_positive
    for code in (-20, 3, 11):
        level = link.trim_threshold(code) + 0.4 * step
        found, point = link.search_flip(level, code - 8, 4, 0.0, rng)
        assert int(found) == code
        assert int(point) in (4 * code + 1, 4 * code + 3)

    # 1 mV rms: the count reads the level to about a quarter code; a count taken
    # most of a code from the flip has left its linear part and reads 0.13 code high
    # at a quarter code (5.38, 5.53 and 5.75 over 400 searches)
    levels = link.trim_threshold(5) + np.array([0.25, 0.5, 0.75]) * step
    _, points = link.search_flip(np.repeat(levels, 400).reshape(3, 400), -3, 4, 1e-3, rng)
    assert points.mean(axis=1) / 4 == pytest.approx([5.25, 5.5, 5.75], abs=0.15)
    assert np.all(np.diff(points.mean(axis=1)) > 0.5)


def test_the_search_takes_the_larger_deviation_either_way(link):
    # The victim's two slicers deviate 3 and 1 trim codes from its quiet level,
    # in both orders and with both signs; the deviation is read in eighths.
    rng = np.random.default_rng(0)
    step = link.receive.trim_step_positive
    quiet = link.trim_threshold(10) + 0.5 * step
    held = np.array([quiet - 0.5 * step, quiet + 0.5 * step])[:, None, None] * np.ones((2, 300, 2))
    offset = np.full((300, 2), link.quiet_code(quiet) - 1)
    for first, second in ((3, -1), (-1, 3), (-3, 1), (1, -3)):
        samples = quiet + np.array([first, second]) * step * np.ones((1, 300, 2))
        deviations, sums = link.search_deviation(samples, held, offset, 1e-3, rng)
        assert sums.mean() / 8 == pytest.approx(10.5, abs=0.1)
        assert deviations.max(axis=-1).mean() / 8 == pytest.approx(3, abs=0.2)
        assert deviations[..., np.argmin(np.abs([first, second]))].mean() / 8 == pytest.approx(1, abs=0.2)


def test_the_least_code_and_its_tie(dies):
    assert model.pick_least([5, 3, 1, 4, 6]) == 2
    assert model.pick_least([6, 4, 1, 3, 5]) == 2
    assert model.TIE_DEVIATION == 0 and model.DEAD_DEVIATION == 16
    # within the tolerance ties, one more does not
    assert model.pick_least([20, 13, 15, 14, 20], tolerance=2) == 2
    assert model.pick_least([20, 13, 16, 14, 15, 20], tolerance=2) == 4
    assert model.pick_least([20, 15, 14, 16, 13, 20], tolerance=2) == 2
    assert model.pick_least([10, 12, 13, 10], tolerance=2) == 1
    assert model.pick_least([10, 12, 12, 10], tolerance=2) == 2
    assert model.pick_least([9, 2, 3, 3, 9, 9], tolerance=1) == 2
    assert model.pick_least([9, 9, 3, 3, 2, 9], tolerance=1) == 3
    assert model.pick_least([4, 2, 9, 3, 3, 3, 9], tolerance=1) == 4
    with pytest.raises(ValueError):
        model.pick_least([])
    with pytest.raises(ValueError):
        model.pick_least([1.0, float("nan")])


def test_the_deviations_are_smoothed_over_neighbouring_codes():
    # 1, 2, 1 with the end codes repeated past the ends
    assert model.smoothed([1, 2, 3]).tolist() == [5, 8, 11]
    assert model.smoothed([4, 0, 0, 0, 8]).tolist() == [12, 4, 0, 8, 24]
    assert model.smoothed([7]).tolist() == [28]

    # a lone dip of one code loses to the broad least, in both orders
    curve = [20, 9, 20, 14, 12, 11, 12, 14, 20]
    assert model.pick_least(curve) == 1
    assert model.pick_least(model.smoothed(curve)) == 5
    assert model.pick_least(model.smoothed(curve[::-1])) == 3
    with pytest.raises(ValueError):
        model.smoothed([])
    with pytest.raises(ValueError):
        model.smoothed([[1, 2], [3, 4]])


def test_quadrature_error_moves_the_training_samples(link):
    late = link.train(sample_offset=20e-12)
    assert late.sample_phase == pytest.approx(np.mod(link.training.sample_phase + 20e-12, UI), abs=1e-15)
    assert abs(late.code - link.trained_code) <= 3
    # half a UI from the crossing the partner moves the victim by half a trim code
    # at most, within the two codes that call an aggressor dead
    with pytest.raises(TrainingError, match="dead aggressor"):
        link.train(sample_offset=-UI / 2)


def test_quadrature_code_takes_the_in_phase_table(link):
    # both delays take the restored clock, so a code's quadrature instant is its in-phase instant
    code, crossing = link.quadrature_code()
    instants = link._instants()
    assert abs(model.fold(instants[code] - crossing)) <= np.max(np.diff(instants)) / 2
    assert abs(model.fold(crossing - link.eye_centre)) > 0.4 * UI
    assert link.training.sample_phase == pytest.approx(np.mod(instants[code], UI), abs=1e-15)


def test_switched_driver_follows_the_ladder(link):
    table = link.fext_table(list(LADDER_FEXT_MV))[:, 0]
    for (code, expected), found in zip(LADDER_FEXT_MV.items(), table):
        assert found * 1e3 == pytest.approx(expected, abs=0.25), f"code {code}"
    assert int(np.argmin(link.fext_table().max(axis=1))) in (6, 7, 8)
    assert link.pattern_eye(code=12).heights[0] * 1e3 == pytest.approx(LADDER_EYE_MV, abs=0.3)


def test_a_dead_aggressor_fails_training(dies):
    # Each wire's driver carries only its own bit and no code delays it, the wires
    # do not couple and the bridges are 100 kohm, so the victim moves by microvolts
    # and, without noise, no code moves a victim by one trim code.
    uncoupled = channel.Line("pair", {"even": (60.0, 6.5e-9), "odd": (60.0, 6.5e-9)}, return_fraction=0.0)
    transmit, receive = ideal_dies(dies, 2e-3, 0.5e-3, 0.5e-3, bridge=1e5)
    link = Link(replace(transmit, modal_delay=(0.0,) * 32), receive, budget=Budget(slicer_noise=0.0),
                pair=uncoupled)
    quiet = link.quiet_levels()[0]
    assert link.fext_table().max() < 0.05e-3
    assert link.trim_threshold(link.quiet_code(quiet)) - quiet > 2 * link.fext(0).worse
    with pytest.raises(TrainingError, match="dead aggressor: wire 0"):
        link.train()
    noisy = Link(replace(transmit, modal_delay=(0.0,) * 32), receive, pair=uncoupled)
    with pytest.raises(TrainingError, match="dead aggressor"):
        noisy.train()

    live = Link(*dies, budget=Budget(slicer_noise=0.0)).train()
    assert max(live.deviations) > 3


def test_the_dead_aggressor_floor_is_two_trim_codes(link, monkeypatch):
    # deviations (codes, levels, victims, slicers) in eighths, victim 1 heard by wire 0
    def searched(loudest, victim):
        def search(samples, held, offset, noise, rng):
            deviations = np.full(samples.shape, 40)
            deviations[:, :, victim] = 0
            deviations[7, 1, victim, 0] = loudest
            return deviations, np.zeros(samples.shape[1:], dtype=int)
        return search

    for victim in (0, 1):
        monkeypatch.setattr(link, "search_deviation", searched(model.DEAD_DEVIATION, victim))
        with pytest.raises(TrainingError, match=f"dead aggressor: wire {1 - victim}"):
            link.train()
        monkeypatch.setattr(link, "search_deviation", searched(model.DEAD_DEVIATION + 1, victim))
        assert link.train().deviations[7] == 5


# =============================================================================
# Timing
# =============================================================================

def test_sampling_offset_of_a_known_link(dies, full_band):
    # Lossless matched lines, equal mode voltages and no noise, so training delays
    # the odd mode by the whole 12 ps skew and data edges cross the threshold
    # 201 ps after launch: the eye centre lies 451 ps after the data launch. The
    # clock reaches its far pad after 6.5 ps/mm x 30 mm = 195 ps, so the sampling
    # instant is 400 + 195 + 500 + 30 - 250 - 700 - 451 + 9 k ps from the centre.
    quiet = Budget(slicer_noise=0.0)
    link = Link(*ideal_dies(dies, 1e-3, 1e-3, 1.5e-3), budget=quiet, **LOSSLESS)
    assert link.trained_code == 12
    assert link.clock_arrival == pytest.approx(195e-12, abs=0.2e-12)
    assert link.eye_centre == pytest.approx(451e-12, abs=0.2e-12)
    assert link.sampling_offset(31) == pytest.approx(3e-12, abs=0.3e-12)
    assert link.sampling_offset(0) == pytest.approx(224e-12, abs=0.3e-12)
    assert link.sampling_offset(33) == pytest.approx(21e-12, abs=0.3e-12)
    assert link.clock_code() == 31

    later = Link(*ideal_dies(dies, 1e-3, 1e-3, 1.5e-3, receive_path=520e-12), budget=quiet, **LOSSLESS)
    assert later.sampling_offset(31) == pytest.approx(23e-12, abs=0.3e-12)
    assert later.clock_code() == 28


def test_clock_code_tie_takes_the_lower_code(dies):
    delays = tuple(9e-12 * min(k, 30) for k in range(64))
    link = Link(*ideal_dies(dies, 1e-3, 1e-3, 1.5e-3, clock_delay=delays), **LOSSLESS)
    assert link.sampling_offset(30) == link.sampling_offset(40)
    assert link.clock_code() == 30


# =============================================================================
# Synthetic corner
# =============================================================================

def test_synthetic_figures(link, dies):
    figures = link.figures()
    print("\nsynthetic typical corner:")
    for name, value in figures.items():
        print(f"  {name} = {value:.4g}")
    assert figures["level_low_near_mv"] == pytest.approx(173.5, abs=1.0)
    assert figures["level_high_near_mv"] == pytest.approx(266.0, abs=1.0)
    assert 40 < figures["pattern_eye_height_mv"] < 46
    # MODAL holds the worse level's deviation least, so the trained code keeps the
    # worse level's ratio near its least over the codes (0.578 at code 10, 0.612 at
    # code 9), and the quiet-low ratio alone is 0.490 there (0.383 at code 9)
    low, high = link.fext_table(level=0).max(axis=1), link.fext_table(level=1).max(axis=1)
    assert figures["fext_ratio"] < np.maximum(low / low[0], high / high[0]).min() + 0.05
    assert figures["fext_ratio_low"] < 0.5
    assert figures["fext_ratio"] == pytest.approx(max(figures["fext_ratio_low"], figures["fext_ratio_high"]))
    assert figures["bus_ber_log10"] < -12
    assert abs(figures["sample_offset_ps"]) <= 4.5

    linear = Link(*dies, driver="linear")
    assert linear.dc_levels() == link.dc_levels()
    assert linear.pattern_eye(code=12).height > link.pattern_eye(code=12).height


def test_budget_items(link):
    budget = link.budget
    assert budget.q == pytest.approx(7.034, abs=1e-3)
    deterministic, window = link.timing_window()
    assert deterministic == pytest.approx(9e-12 + 15e-12 + (15e-12 + 4e-12) / 2 + 10e-12, rel=1e-9)
    assert window == pytest.approx(deterministic + budget.q * 2e-12, rel=1e-9)
    fixed, whole = link.voltage_budget()
    assert fixed == pytest.approx(1.55e-3 + 2 * link.nonlinearity() + link.droop_line(), rel=1e-9)
    assert whole == pytest.approx(fixed + 2 * budget.q * 1e-3, rel=1e-9)
    eye = link.bus_eye()
    assert eye.height == pytest.approx(eye.raw_height - whole, rel=1e-9)
    assert eye.droop == pytest.approx(link.droop_line())
    # the synthetic units are ideal switches, which carry nothing when off
    assert abs(eye.off_current) < 1e-9


# =============================================================================
# Crosstalk in the eye
# =============================================================================

def test_crosstalk_enters_the_height_once_at_the_instant(link):
    code = link.trained_code
    isi, instants = link.isi_heights(code)
    heights, same = link.peak_distortion(code)
    crosstalk = link.crosstalk(code, instants)
    assert np.array_equal(instants, same)
    assert np.allclose(heights, isi - crosstalk, atol=1e-15)
    assert np.all(crosstalk >= 0)

    # the partner's part is the largest lift of a victim held low plus the largest
    # drop of a victim held high, at that instant, over its PRBS7 pattern
    deviation = link.partner_deviations(code)
    k = int(np.argmax(isi.min(axis=0)))
    phase = int(round(np.mod(instants[k], UI) / model.TIME_STEP)) % link.samples_per_ui
    expected = max(deviation[0, 0, :, phase].max(), 0) + max(-deviation[0, 1, :, phase].min(), 0)
    assert link.partner_crosstalk(code, instants[k:k + 1])[0, 0] == pytest.approx(expected, rel=1e-12)
    neighbours = link.neighbour_crosstalk(code)
    assert crosstalk[0, k] == pytest.approx(expected + neighbours[0, k], rel=1e-12)

    # at the eye centre the partner's crosstalk is a millivolt or two, well under its peak
    eye = link.bus_eye()
    assert 0.2e-3 < eye.crosstalk < link.fext(code).worse + neighbours.max()
    assert eye.height < eye.raw_height


def test_crosstalk_jitter_is_the_threshold_deviation_over_the_slope(link):
    eye = link.bus_eye()
    code = eye.code
    crossing = eye.centre + UI / 2
    deviation = link.partner_deviations(code)
    phase = int(round(np.mod(crossing, UI) / model.TIME_STEP)) % link.samples_per_ui
    partner = np.abs(deviation[:, :, :, phase]).max()
    slope = link.edge_slope(code)
    assert 2e9 > slope > 1e8           # tens of mV in tens of ps
    jitter = link.crosstalk_jitter(code, crossing)
    assert jitter >= partner / slope
    assert jitter < 1.5 * partner / slope + 5e-12
    assert eye.width == pytest.approx(eye.isi_width - 2 * jitter / UI, abs=1e-9)


def test_a_same_sign_glitch_costs_width_through_the_threshold(dies):
    # The exchange's dip sits on the partner's edges, where the victim crosses its
    # threshold, so it moves the edges and leaves the centre alone.
    transmit, receive = dies
    plain = Link(*dies)
    loud = Link(replace(transmit, unit_edges=ramp_edges(off_lead=8e-12)), receive)
    quiet_eye, loud_eye = plain.bus_eye(code=7), loud.bus_eye(code=7)
    assert loud_eye.crosstalk_jitter > quiet_eye.crosstalk_jitter + 1e-12
    assert loud_eye.width < quiet_eye.width - 2e-12 / UI
    assert abs(loud_eye.crosstalk - quiet_eye.crosstalk) < 0.5e-3


# =============================================================================
# Rail droop and off-current
# =============================================================================

def test_rail_ripple_of_a_known_current():
    # 10 mA peak of sine at 10 MHz and at the 159 MHz resonance of 0.5 nH with 2 nF
    samples = 200000
    t = np.arange(samples) * model.TIME_STEP
    for frequency in (10e6, 1 / (2 * np.pi * np.sqrt(0.5e-9 * 2e-9))):
        cycles = round(frequency * samples * model.TIME_STEP)
        current = 0.03 + 10e-3 * np.sin(2 * np.pi * cycles * t / (samples * model.TIME_STEP))
        f = cycles / (samples * model.TIME_STEP)
        w = 2 * np.pi * f
        package = 0.1 + 1j * w * 0.5e-9
        decoupling = 0.5 + 1 / (1j * w * 2e-9)
        expected = 2 * 10e-3 * abs(package * decoupling / (package + decoupling))
        assert np.ptp(model.rail_ripple(current)) == pytest.approx(expected, rel=1e-3)
        assert np.ptp(model.rail_ripple(2 * current)) == pytest.approx(2 * expected, rel=1e-3)
    # more current, lower rail
    step = np.where(t < t[-1] / 2, 0.0, 10e-3)
    ripple = model.rail_ripple(step)
    assert ripple[samples // 2 + 2000] < ripple[samples // 2 - 1] - 0.5e-3


def test_droop_line_of_the_synthetic_link(link):
    droop = link.rail_droop
    assert droop.peak_to_peak == pytest.approx(droop.sag + droop.rise, rel=1e-9)
    assert abs(np.mean(droop.volts)) < 1e-9
    near = link.dc_levels()["near"]
    assert 8 * near[(0, 0)][0] / 60 < droop.current < 8 * near[(1, 1)][0] / 40
    far = link.dc_levels()["far"]
    line = (far[(1, 1)][0] * droop.sag + far[(0, 0)][0] * droop.rise) / 0.4
    assert link.droop_line() == pytest.approx(line, rel=1e-12)
    assert 0.2 * droop.peak_to_peak < line < 0.4 * droop.peak_to_peak


# VDRV peak-to-peak of the droop bench (eight extracted drivers on PRBS7, the
# package network and the decoupling, clean-clone CI run) at each corner, mV
DROOP_BENCH_MV = {"tt": 6.26, "ss": 6.42, "ff": 6.32}
CI_SUPPLY_MA   = {"tt": 34.15, "ss": 25.61, "ff": 42.76}


@pytest.mark.parametrize("corner", sorted(DROOP_BENCH_MV))
def test_rail_droop_against_the_droop_bench(corner):
    # The same run's model bench wrote the parameters (tests/cases/model_ci_*.json).
    transmit, receive = parameters.read(CASES / f"model_ci_{corner}.json")
    link = Link(transmit, receive)
    droop = link.rail_droop
    print(f"\n{corner}: model {1e3 * droop.peak_to_peak:.2f} mV, bench {DROOP_BENCH_MV[corner]} mV, "
          f"current {1e3 * droop.current:.2f} mA against {CI_SUPPLY_MA[corner]} mA")
    assert droop.current * 1e3 == pytest.approx(CI_SUPPLY_MA[corner], rel=0.01)
    assert droop.peak_to_peak * 1e3 == pytest.approx(DROOP_BENCH_MV[corner], rel=0.35)


def test_off_current_of_known_units(dies):
    # Flat curves built from units: B of all four off, E and O on. The off units
    # of a zero carry 2 B_E + B_O, the one's B_O, with B split like E and O.
    transmit, receive = ideal_dies(dies, 0.0, 0.0, 0.0)
    even, odd, off = 2e-3, 2.5e-3, 0.9e-3
    state = {"00": off + odd, "01": off + even, "10": off + even + 2 * odd, "11": off + 2 * even + odd}
    volts = (-0.6, 0.0, 0.6)
    curves = {name: [value] * 3 for name, value in state.items()}
    link = Link(replace(transmit, driver_pad_volts=volts, driver_current=curves), receive)
    found = link.off_current
    share = off / (2 * (even + odd))
    assert found.low == pytest.approx(share * (2 * even + odd), rel=1e-6)
    assert found.high == pytest.approx(share * odd, rel=1e-6)
    assert found.fraction == pytest.approx(share * even / (even + share * even), rel=1e-6)
    dc = link.pair_transfer[0].real
    assert found.line == pytest.approx((dc[0, 0] + dc[0, 1]) * share * 2 * even, rel=1e-6)
    assert found.line > 0

    none = Link(replace(transmit, driver_pad_volts=volts,
                        driver_current={name: [value - off] * 3 for name, value in state.items()}), receive)
    assert abs(none.off_current.line) < 1e-12


def test_the_gate_bias_current_is_not_the_pads(dies):
    # With the pad at VDRV no unit conducts, so a current common to the four
    # curves there is tx_gate_bias's draw from the rail and leaves the levels alone.
    transmit, receive = dies
    plain = Link(*dies)
    drawn = {state: [value + 0.13e-3 for value in values] for state, values in transmit.driver_current.items()}
    biased = Link(replace(transmit, driver_current=drawn), receive)
    assert biased.rail_draw == pytest.approx(0.13e-3, rel=1e-9)
    assert plain.rail_draw == 0.0
    for state, volts in plain.dc_levels()["near"].items():
        assert biased.dc_levels()["near"][state] == pytest.approx(volts, abs=1e-9)
    drawn["11"][-1] += 0.05e-3
    with pytest.raises(ParameterError, match="pad at VDRV"):
        Link(replace(transmit, driver_current=drawn), receive).dc_levels()


@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_off_current_of_the_drawn_driver(corner):
    link = Link(*parameters.read(CASES / f"model_ci_{corner}.json"))
    found = link.off_current
    assert 0.02 < found.fraction < 0.15
    assert 1e-3 < found.line < 10e-3
    assert found.low > 2 * found.high


# =============================================================================
# Bathtub
# =============================================================================

def test_gaussian_noise_alone_gives_the_q_function():
    margins = np.array([3e-3, 5e-3, 8e-3, 12e-3])
    found = model.side_error(np.zeros((4, 1)), [], margins, 1e-3)
    expected = [model.log10_q_tail(m / 1e-3) * np.log(10) for m in margins]
    assert np.allclose(found, expected, rtol=1e-4)
    # past the double's floor the log stays finite
    assert model.side_error(np.zeros((1, 1)), [], np.array([60e-3]), 1e-3)[0] == pytest.approx(
        model.log10_q_tail(60.0) * np.log(10), rel=1e-3)


def test_a_two_level_cursor_splits_the_q_function():
    margins = np.array([6e-3, 8e-3])
    cursor = np.array([4e-3, 2e-3])
    found = model.side_error(np.zeros((2, 1)), [cursor], margins, 1e-3)
    for index in range(2):
        low, high = margins[index] - cursor[index] / 2, margins[index] + cursor[index] / 2
        expected = np.log(0.5 * model.q_tail(low / 1e-3) + 0.5 * model.q_tail(high / 1e-3))
        assert found[index] == pytest.approx(expected, rel=1e-3)
    # the partner's constant push moves the margin by itself, both signs
    for push in (-1.5e-3, 1.5e-3):
        moved = model.side_error(np.full((1, 1), push), [], np.array([6e-3]), 1e-3)[0]
        assert moved == pytest.approx(np.log(model.q_tail((6e-3 + push) / 1e-3)), rel=1e-3)
    # and without noise only the closed patterns count
    closed = model.side_error(np.array([[-7e-3, 0.0, 0.0, 0.0]]), [], np.array([6e-3]), 0.0)[0]
    assert closed == pytest.approx(np.log(0.25))


def test_bathtub_of_the_synthetic_link(link):
    tub = link.bathtub()
    eye = link.bus_eye()
    assert tub.ber_log10 == eye.ber_log10
    assert tub.log10_ber.shape == (8, tub.offsets.size)
    assert -200 < tub.ber_log10 < -12
    # walls: far from the centre the BER climbs to about one half
    assert tub.log10_ber[:, [0, -1]].max() > -3
    inside = np.abs(tub.offsets) <= tub.window + 1e-15
    assert tub.ber_log10 == pytest.approx(tub.log10_ber[:, inside].max())
    # more noise, more errors
    noisy = Link(*parameters.read(SYNTHETIC), budget=Budget(slicer_noise=1.5e-3))
    assert noisy.bathtub().ber_log10 > tub.ber_log10 + 10


# =============================================================================
# Model error of the lane
# =============================================================================

def lane_case(heights):
    """Slicer inputs of two wires whose e and o instants see their own eye heights, V."""
    step, ui = 1e-12, 500e-12
    count = 300
    sent = [np.resize(np.roll(prbs.prbs7(prbs.PRBS7_PERIOD), -64 * wire), count) for wire in (0, 1)]
    t = np.arange(int((count + 4) * ui / step)) * step
    data = {"time": t, "v(vss_rx)": np.zeros(t.size)}
    results = {"edges": {}, "pad": {}, "threshold": {}}
    delay = 30e-12
    for wire in (0, 1):
        slot = np.clip(((t - ui) // ui).astype(int), 0, count - 1)
        half = np.where(slot % 2 == 0, heights["e"][wire], heights["o"][wire]) / 2
        pad = 0.1 + np.where(sent[wire][slot] == 1, half, -half)
        results["pad"][wire] = pad
        results["threshold"][wire] = 0.1
        edges = ui + np.arange(count) * ui + ui / 2 - delay
        for pin, parity in (("ck", 0), ("ckb", 1)):
            clock = np.zeros(t.size)
            for edge in edges[parity::2]:
                clock[(t >= edge) & (t < edge + ui / 2)] = 1.8
            data[f"v(xrx.xw{wire}.{pin})"] = clock
        results["edges"][wire] = edges[2:-2] + delay
    return data, results, sent


@pytest.mark.parametrize("order", ("e low", "o low"))
def test_model_error_is_signed_for_each_phase(order):
    from lenmodo import lane
    low, high = (0.030, 0.040) if order == "e low" else (0.040, 0.030)
    heights = {"e": (low + 0.002, low), "o": (high, high + 0.004)}
    data, results, sent = lane_case(heights)
    asked = {}

    class Model:
        receive = SimpleNamespace(slicer_sample_delay=30e-12)

        def sampling_offset(self, code):
            asked["in_phase"] = code
            return 12e-12

        def pattern_eye(self, phase, code):
            asked["phase"], asked["modal"] = phase, code
            return SimpleNamespace(height=0.036)

    figures = lane.model_error(Model(), {"in_phase": 17, "modal": 9}, data, results, sent, 1.8)
    assert asked == {"in_phase": 17, "phase": 12e-12, "modal": 9}
    expected = {phase: 100 * (0.036 - min(found)) / min(found) for phase, found in heights.items()}
    assert figures["model_error_e_pct"] == pytest.approx(expected["e"], abs=0.01)
    assert figures["model_error_o_pct"] == pytest.approx(expected["o"], abs=0.01)
    worse = expected["e"] if order == "e low" else expected["o"]
    assert worse > 0
    assert figures["model_error_pct"] == pytest.approx(worse, abs=0.01)
    assert set(figures) == {"model_error_pct", "model_error_e_pct", "model_error_o_pct"}
    other = expected["o"] if order == "e low" else expected["e"]
    assert other < 0


def test_model_error_of_a_model_that_reads_low_is_negative():
    from lenmodo import lane
    heights = {"e": (0.040, 0.042), "o": (0.041, 0.044)}
    data, results, sent = lane_case(heights)

    class Model:
        receive = SimpleNamespace(slicer_sample_delay=30e-12)

        def sampling_offset(self, code):
            return 0.0

        def pattern_eye(self, phase, code):
            return SimpleNamespace(height=0.030)

    figures = lane.model_error(Model(), {"in_phase": 3, "modal": 0}, data, results, sent, 1.8)
    assert figures["model_error_e_pct"] == pytest.approx(-25.0, abs=0.01)
    assert figures["model_error_pct"] == pytest.approx(100 * (0.030 - 0.041) / 0.041, abs=0.01)


# =============================================================================
# Missing or garbled input
# =============================================================================

def test_garbled_driver_input_fails(dies):
    transmit, receive = dies
    curves = dict(transmit.driver_current)

    broken = dict(curves, **{"01": curves["01"][:5] + (float("nan"),) + curves["01"][6:]})
    with pytest.raises(ParameterError, match=r"driver_current\[01\]\[5\] is not finite"):
        Link(replace(transmit, driver_current=broken), receive)

    missing = {state: curve for state, curve in curves.items() if state != "11"}
    with pytest.raises(ParameterError, match="driver_current needs the states"):
        Link(replace(transmit, driver_current=missing), receive)

    with pytest.raises(ParameterError, match="modal_delay holds 31 values"):
        Link(replace(transmit, modal_delay=transmit.modal_delay[:31]), receive)

    with pytest.raises(ParameterError, match="clock_delay holds 63 values"):
        Link(transmit, replace(receive, clock_delay=receive.clock_delay[:63]))


def test_curves_that_miss_the_levels_fail(dies):
    transmit, receive = dies
    short = {state: curve[:11] for state, curve in transmit.driver_current.items()}
    link = Link(replace(transmit, driver_pad_volts=transmit.driver_pad_volts[:11], driver_current=short),
                receive)
    with pytest.raises(ParameterError, match=r"driver_current\[00\]: the DC solution .* outside driver_pad_volts"):
        link.driver

    rising = {state: list(curve[::-1][:-1]) + [0.0] for state, curve in transmit.driver_current.items()}
    link = Link(replace(transmit, driver_current=rising), receive)
    with pytest.raises(ParameterError, match="rises with the pad voltage"):
        link.driver

    reversed_curves = {state: curve[::-1] for state, curve in transmit.driver_current.items()}
    with pytest.raises(ParameterError, match="pad at VDRV"):
        Link(replace(transmit, driver_current=reversed_curves), receive).driver


def test_corner_figures_come_from_the_block_runs(dies, monkeypatch, tmp_path):
    from lenmodo import characterise, timing

    transmit, receive = (asdict(die) for die in dies)
    corner = SimpleNamespace(name="tt", folder=tmp_path)
    monkeypatch.setattr(characterise, "transmit_figures", lambda corner: dict(transmit))
    monkeypatch.setattr(characterise, "receive_figures", lambda corner: dict(receive))
    monkeypatch.setattr(timing, "transmit_timing", lambda corner: {})
    monkeypatch.setattr(timing, "receive_timing", lambda corner, length=30: {})
    monkeypatch.setattr(model, "_LINKS", {})
    link = Link(*dies)
    code, untrained, trained = model.fext_figures(corner)
    assert code == link.trained_code
    assert (untrained, trained) == (link.fext(0).worse, link.fext(code).worse)
    assert (tmp_path / "parameters.json").is_file()

    monkeypatch.setattr(characterise, "receive_figures",
                        lambda corner: {k: v for k, v in receive.items() if k != "receive_path"})
    monkeypatch.setattr(model, "_LINKS", {})
    with pytest.raises(ParameterError, match="receive_path is missing"):
        model.fext_figures(corner)


def test_fext_table_of_a_corner(dies, monkeypatch, tmp_path):
    from lenmodo import characterise, timing

    transmit, receive = (asdict(die) for die in dies)
    corner = SimpleNamespace(name="tt", folder=tmp_path)
    monkeypatch.setattr(model, "_LINKS", {})
    monkeypatch.setattr(characterise, "transmit_figures", lambda corner: dict(transmit))
    monkeypatch.setattr(characterise, "receive_figures", lambda corner: dict(receive))
    monkeypatch.setattr(timing, "transmit_timing", lambda corner: {})
    monkeypatch.setattr(timing, "receive_timing", lambda corner, length=30: {})
    link = Link(*dies)
    table = model.fext_table(corner, [0, 7])
    assert list(table) == [0, 7] and set(table[0]) == {"low", "high", "same_sign"}
    assert table[7]["low"] == link.fext(7).worse
    assert table[7]["high"] == link.fext(7, level=1).worse
    same = link.same_sign([0])[0]
    assert table[0]["same_sign"] == same[np.argmax(np.abs(same))]
    assert table[0]["high"] != table[0]["low"]
    assert len(model.fext_sweep(corner)) == parameters.MODAL_CODES
    with pytest.raises(ValueError, match="modal code"):
        model.fext_table(corner, [32])


def test_wrong_arguments_fail(dies):
    transmit, receive = dies
    with pytest.raises(ParameterError, match="transmit must be a TransmitDie"):
        Link(receive, receive)
    with pytest.raises(ParameterError, match="channel length"):
        Link(transmit, receive, length_mm=0)
    with pytest.raises(ValueError, match="driver model"):
        Link(transmit, receive, driver="ideal")
    link = Link(transmit, receive)
    with pytest.raises(ValueError, match="modal code"):
        link.fext(32)
    with pytest.raises(ValueError, match="clock code"):
        link.sampling_offset(64)


def test_receiving_die_from_another_file(dies, tmp_path, capsys):
    transmit, receive = dies
    slow = replace(receive, receive_path=receive.receive_path + 200e-12)
    other = tmp_path / "slow.json"
    parameters.write(other, transmit, slow)
    model.main([str(SYNTHETIC), "--receive", str(other)])
    crossed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    model.main([str(SYNTHETIC)])
    same = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # Each quadrature code lands within half a step of the crossing, and
    # 5 ps of sampling phase moves the least-FEXT code by one here.
    assert abs(int(crossed["modal_code"]) - int(same["modal_code"])) <= 1
    assert crossed["clock_code"] != same["clock_code"]
