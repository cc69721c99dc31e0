# =============================================================================
# test_channel.py -- channel model and its ngspice ladders
# =============================================================================

import math
import shutil

import numpy as np
import pytest

from lenmodo import channel
from lenmodo.channel import (
    CHANNEL_DIR, F_REF, clock_trace, coupled_pair, ladder_netlist, lossless_impedance,
    measure_ladder_abcd, measure_ladder_pulse, modal_abcd, modal_loss_db, modal_s21,
    phase_delay, pulse_response,
)

LADDERS = [("pair", 8), ("pair", 30), ("clock", 8), ("clock", 30)]
LINES   = {"pair": coupled_pair, "clock": clock_trace}

PULSE_TOLERANCE = 0.02       # of the model's peak
DELAY_TOLERANCE = 0.5e-12    # s
LOSS_TOLERANCE  = 0.1        # dB, ladder against model
TARGET_LOSS_DB  = {8: 1.5, 30: 5.0}
TARGET_SLACK_DB = 0.2
MAX_LOSS_RATIO  = 1.10


def ladder_id(case):
    return f"{case[0]}_{case[1]}mm"


@pytest.fixture(scope="module")
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the ladders cannot be checked"


@pytest.fixture(scope="module")
def ladder_abcd(ngspice, tmp_path_factory):
    """Modal ABCD of every committed ladder, measured once."""
    found = {}
    for name, length_mm in LADDERS:
        folder = tmp_path_factory.mktemp(f"abcd_{name}_{length_mm}")
        found[(name, length_mm)] = measure_ladder_abcd(LINES[name](), length_mm, folder)
    return found


def at_reference(f, values):
    index = np.flatnonzero(np.isclose(f, F_REF, rtol=1e-6))
    assert index.size == 1, "the ac sweep missed 1 GHz"
    return values[index[0]]


# =============================================================================
# Ladders against the model
# =============================================================================

def test_committed_ladders_match_generator():
    for name, length_mm in LADDERS:
        line = LINES[name]()
        path = CHANNEL_DIR / f"{channel.ladder_name(line, length_mm)}.spice"
        assert path.is_file(), f"{path} is missing"
        assert path.read_text() == ladder_netlist(line, length_mm)[0], \
            f"{path.name} differs from the generator's output"


@pytest.mark.parametrize("case", LADDERS, ids=ladder_id)
def test_ladder_pulse_matches_fft(ngspice, tmp_path, case):
    # Source and load per wire are the mode's lossless impedance (60, 40 or 50 ohm),
    # the pulse 500 ps wide at half height with 50 ps linear edges, 1 V on each wire
    # with the mode's sign.
    name, length_mm = case
    line = LINES[name]()
    measured = measure_ladder_pulse(line, length_mm, tmp_path)
    for mode, (t, v) in measured.items():
        z = lossless_impedance(line, mode)
        t_model, v_model = pulse_response(line, mode, length_mm * 1e-3, z, z)
        reference = np.interp(t, t_model, v_model)
        peak = v_model.max()
        error = np.max(np.abs(v - reference)) / peak
        print(f"{name} {length_mm} mm {mode}: peak {peak:.4f} V, ladder error {error:.2%} of peak")
        assert t[-1] >= 3.9e-9, "the transient stopped early"
        assert error <= PULSE_TOLERANCE


@pytest.mark.parametrize("case", LADDERS, ids=ladder_id)
def test_ladder_delay_and_loss_match_model(ladder_abcd, case):
    name, length_mm = case
    line = LINES[name]()
    length = length_mm * 1e-3
    f, result = ladder_abcd[case]
    for mode, (a, b, c, d) in result.items():
        z = lossless_impedance(line, mode)
        theta = np.arccosh(at_reference(f, a))
        delay_ladder = theta.imag / (2 * np.pi * F_REF)
        delay_model = phase_delay(line, mode)[0] * length
        loss_ladder = -20 * np.log10(abs(at_reference(f, 2 / (a + b / z + c * z + d))))
        loss_model = modal_loss_db(line, mode, length)[0]
        print(f"{name} {length_mm} mm {mode}: delay {delay_ladder * 1e12:.3f} ps "
              f"(model {delay_model * 1e12:.3f}), loss {loss_ladder:.3f} dB (model {loss_model:.3f})")
        assert abs(delay_ladder - delay_model) <= DELAY_TOLERANCE
        assert abs(loss_ladder - loss_model) <= LOSS_TOLERANCE

        # whole band, and the DC resistance at the bottom of the sweep
        model = modal_s21(line, mode, length, f)
        ladder = 2 / (a + b / z + c * z + d)
        assert np.max(np.abs(20 * np.log10(np.abs(ladder / model)))) <= LOSS_TOLERANCE
        r_dc = channel.modal_rlgc(line, mode, 0.0)[0].real[0] * length
        assert b[0].real == pytest.approx(r_dc, rel=0.01)


def test_channel_figures(ladder_abcd, capsys):
    pair, clock = coupled_pair(), clock_trace()
    report = []
    for length_mm in (8, 30):
        length = length_mm * 1e-3
        model = channel.mode_average_loss_db(pair, length)[0]
        f, result = ladder_abcd[("pair", length_mm)]
        ladder = np.mean([
            -20 * np.log10(abs(at_reference(f, 2 / (a + b / z + c * z + d))))
            for mode, (a, b, c, d) in result.items()
            for z in [lossless_impedance(pair, mode)]
        ])
        ratio = channel.modal_loss_ratio(pair, length)[0]
        skew = channel.modal_skew(pair, length)[0]
        dc = channel.dc_far_to_near(pair, length, 76.0, 329.0)
        report.append(
            f"{length_mm} mm: loss at 1 GHz, mode average {model:.3f} dB (ladder {ladder:.3f}), "
            f"odd/even ratio {ratio:.3f}, skew {skew * 1e12:.2f} ps, clock "
            f"{modal_loss_db(clock, 'single', length)[0]:.3f} dB, DC far/near in 76/329 ohm pi "
            f"{dc['even']:.3f} even {dc['odd']:.3f} odd")
        assert abs(model - TARGET_LOSS_DB[length_mm]) <= TARGET_SLACK_DB
        assert abs(ladder - TARGET_LOSS_DB[length_mm]) <= TARGET_SLACK_DB
        assert ratio <= MAX_LOSS_RATIO

    impedances = {mode: channel.mode_impedance(pair, mode)[0] for mode in pair.modes}
    clock_impedance = channel.mode_impedance(clock, "single")[0]
    report.append(f"1 GHz mode impedances: even {impedances['even']:.2f} ohm, odd {impedances['odd']:.2f} "
                  f"ohm, clock {clock_impedance:.2f} ohm")
    with capsys.disabled():
        print("\nchannel model (analytic RLGC), ladders in ngspice:")
        for text in report:
            print("  " + text)
    assert 70 < impedances["even"] < 82 and 47 < impedances["odd"] < 56


# =============================================================================
# Model functions with known answers
# =============================================================================

def lossless_pair():
    return coupled_pair(r_dc=0.0, tan_delta=0.0)


def test_lossless_line_delay_and_impedance():
    line = lossless_pair()
    f = np.array([1e8, 1e9, 5e9])
    for mode, (impedance, delay) in channel.PAIR_MODES.items():
        assert phase_delay(line, mode, f) == pytest.approx(delay, rel=1e-9)
        assert channel.characteristic_impedance(line, mode, f) == pytest.approx(impedance, rel=1e-9)
    assert channel.modal_skew(line, 30e-3)[0] == pytest.approx(12e-12, rel=1e-9)


def test_matched_lossless_line_passes_everything():
    line = lossless_pair()
    f = np.linspace(1e8, 1e10, 7)
    s21 = modal_s21(line, "odd", 30e-3, f)
    assert np.abs(s21) == pytest.approx(1.0, abs=1e-9)
    assert np.angle(s21 * np.exp(2j * np.pi * f * 6.3e-9 * 30e-3)) == pytest.approx(0.0, abs=1e-9)


def test_line_in_its_own_impedance_shows_propagation_constant():
    line = coupled_pair()
    f = np.array([3e8, 1e9, 4e9])
    zc = channel.characteristic_impedance(line, "even", f)
    gamma = channel.propagation_constant(line, "even", f)
    h = channel.transfer(line, "even", 30e-3, f, zc, zc)
    assert h == pytest.approx(0.5 * np.exp(-gamma * 30e-3), rel=1e-9)


def test_four_port_agrees_with_modes_and_is_lossless_when_it_should_be():
    f = np.array([5e8, 2e9])
    s = channel.s_parameters(lossless_pair(), 30e-3, f, 50.0)
    for k in range(f.size):
        assert s[k].conj().T @ s[k] == pytest.approx(np.eye(4), abs=1e-9)

    line = coupled_pair()
    for mode, sign in (("even", 1), ("odd", -1)):
        z = lossless_impedance(line, mode)
        s = channel.s_parameters(line, 30e-3, f, z)
        assert s[:, 2, 0] + sign * s[:, 2, 1] == pytest.approx(modal_s21(line, mode, 30e-3, f), rel=1e-9)


def test_abcd_is_reciprocal_and_matches_modes():
    line = coupled_pair()
    f = np.array([0.0, 1e9])
    matrix = channel.abcd(line, 8e-3, f)
    a_even = modal_abcd(line, "even", 8e-3, f)[0]
    assert (matrix[:, 0, 0] + matrix[:, 0, 1]) == pytest.approx(a_even, rel=1e-12)
    for k in range(f.size):
        assert np.linalg.det(matrix[k]) == pytest.approx(1.0, abs=1e-9)


def test_dc_far_to_near_by_hand():
    line = coupled_pair()
    even = 76.0 / (76.0 + 1.2 * 1.93 * 30)
    odd_load = 1 / (1 / 76.0 + 2 / 329.0)
    odd = odd_load / (odd_load + 0.8 * 1.93 * 30)
    ratios = channel.dc_far_to_near(line, 30e-3, 76.0, 329.0)
    assert ratios["even"] == pytest.approx(even, rel=1e-9)
    assert ratios["odd"] == pytest.approx(odd, rel=1e-9)
    assert channel.pi_termination(76.0, 51.5)[1] == pytest.approx(319.51, abs=0.01)


def test_pulse_through_matched_lossless_line_is_delayed_half_source():
    line = lossless_pair()
    t, v = pulse_response(line, "even", 30e-3, 60.0, 60.0, width=500e-12, edge=50e-12, start=100e-12)
    delay = 6.7e-9 * 30e-3
    shifted = t - delay
    expected = 0.5 * (np.clip((shifted - 100e-12) / 50e-12, 0, 1) - np.clip((shifted - 600e-12) / 50e-12, 0, 1))
    assert np.max(np.abs(v - expected)) < 2e-3


def test_causal_fit_holds_the_skin_law_at_1ghz():
    z = channel.internal_impedance(F_REF)
    target = channel.target_internal_impedance(F_REF)
    assert z == pytest.approx(target, rel=2e-6)
    assert channel.internal_impedance(0.0) == pytest.approx(channel.R_DC, rel=1e-12)
    assert channel.dielectric_response(F_REF) == pytest.approx(1 - 0.02j, abs=1e-6)
    assert channel.dielectric_response(F_REF, tan_delta=0.0) == pytest.approx(1.0, abs=1e-12)


def test_stored_fit_tables_are_the_fit():
    band = np.logspace(7.5, 10, 20)
    skin = channel.fit_skin_branches()
    assert channel.internal_impedance(band, branches=skin) == \
        pytest.approx(channel.internal_impedance(band), rel=1e-4)
    c_inf, debye = channel.fit_debye_branches()
    assert channel.dielectric_response(band, c_inf=c_inf, branches=debye) == \
        pytest.approx(channel.dielectric_response(band), rel=1e-5)


def test_ladder_cells_are_short():
    for name, length_mm in LADDERS:
        line = LINES[name]()
        cells = channel.cell_count(line, length_mm * 1e-3)
        slowest = max(phase_delay(line, mode)[0] for mode in line.modes)
        assert slowest * length_mm * 1e-3 / cells <= channel.CELL_DELAY


# =============================================================================
# Bad input
# =============================================================================

def test_bad_arguments_fail_clearly():
    line = coupled_pair()
    with pytest.raises(ValueError, match="no mode 'common'"):
        phase_delay(line, "common")
    with pytest.raises(ValueError, match="length must be positive"):
        modal_abcd(line, "even", -1e-3, [1e9])
    with pytest.raises(ValueError, match="not negative"):
        channel.propagation_constant(line, "odd", [-1e9])
    with pytest.raises(ValueError, match="width > edge"):
        pulse_response(line, "even", 8e-3, 60, 60, width=40e-12, edge=50e-12)
    with pytest.raises(ValueError, match="z_even > z_odd"):
        channel.pi_termination(40.0, 60.0)
    with pytest.raises(ValueError, match="even number"):
        ladder_netlist(line, 8, loss_every=3)
    with pytest.raises(ValueError, match="positive impedance"):
        channel.Line("broken", {"even": (0.0, 6.7e-9)})
    assert math.isfinite(channel.figures()["skew_30mm_ps"])


def test_missing_ladder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="ladder not found"):
        measure_ladder_abcd(clock_trace(), 8, tmp_path / "run", ladder_dir=tmp_path)


def test_garbled_ladder_fails(ngspice, tmp_path):
    name = channel.ladder_name(clock_trace(), 8)
    text = (CHANNEL_DIR / f"{name}.spice").read_text()
    garbled = text.replace("\nLw_3 w_3 w_4 ", "\nLw_3 w_3 w_4 x", 1)
    assert garbled != text
    (tmp_path / f"{name}.spice").write_text(garbled)
    with pytest.raises(RuntimeError, match="ngspice run abcd failed"):
        measure_ladder_abcd(clock_trace(), 8, tmp_path / "run", ladder_dir=tmp_path)
