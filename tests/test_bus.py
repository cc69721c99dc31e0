# =============================================================================
# test_bus.py -- eight-wire bus as a multiconductor line
# =============================================================================

import numpy as np
import pytest

from lenmodo import bus, channel
from lenmodo.bus import Bus

LENGTH = 30e-3
BAND   = np.array([0.0, 1e6, 3e8, 1e9, 4e9, 2e10])


def lossless_pair():
    return channel.coupled_pair(r_dc=0.0, tan_delta=0.0)


# =============================================================================
# Reduction to the pair model
# =============================================================================

def test_pair_matches_the_channel_model():
    pair = channel.coupled_pair()
    ours = bus.admittance_parameters(pair, LENGTH, BAND)
    theirs = channel.admittance_parameters(pair, LENGTH, BAND)
    scale = np.abs(theirs).max(axis=(1, 2))[:, None, None]
    assert np.max(np.abs(ours - theirs) / scale) < 1e-12

    s_ours = bus.s_parameters(pair, LENGTH, BAND, [50, 60, 70, 80])
    s_theirs = channel.s_parameters(pair, LENGTH, BAND, [50, 60, 70, 80])
    assert np.max(np.abs(s_ours - s_theirs)) < 1e-12


def test_one_pair_bus_is_the_pair():
    pair = channel.coupled_pair()
    ours = bus.admittance_parameters(Bus(pairs=1), LENGTH, BAND)
    assert ours == pytest.approx(channel.admittance_parameters(pair, LENGTH, BAND), rel=1e-12)


def test_uncoupled_bus_is_four_pairs():
    pair = bus.admittance_parameters(channel.coupled_pair(), LENGTH, BAND)
    whole = bus.admittance_parameters(Bus(coupling=0.0), LENGTH, BAND)
    ports = lambda k: [2 * k, 2 * k + 1, 8 + 2 * k, 8 + 2 * k + 1]
    for k in range(4):
        assert np.max(np.abs(whole[:, ports(k)][:, :, ports(k)] - pair)) < 1e-12 * np.abs(pair).max()
        for j in range(4):
            if j != k:
                assert np.max(np.abs(whole[:, ports(k)][:, :, ports(j)])) < 1e-12 * np.abs(pair).max()


def test_pair_modes_and_impedances():
    pair = channel.coupled_pair()
    f = np.array([3e8, 1e9, 4e9])
    zc = bus.characteristic_impedance(pair, f)
    for mode, vector in pair.vectors.items():
        expected = channel.characteristic_impedance(pair, mode, f)
        assert zc @ vector == pytest.approx(expected[:, None] * vector, rel=1e-10)
    gamma, _ = bus.modes(pair, f)
    for mode in pair.modes:
        expected = channel.propagation_constant(pair, mode, f)
        assert np.min(np.abs(gamma - expected[:, None]), axis=1) == pytest.approx(0, abs=1e-9 * abs(expected).max())


# =============================================================================
# Neighbour coupling
# =============================================================================

def test_neighbour_terms_are_a_scaled_copy_of_the_pair():
    line = Bus()
    pair = line.pair
    assert line.inductance[1, 2] == pytest.approx(0.03 * pair.inductance[0, 0], rel=1e-12)
    scale = line.inductance[1, 2] / pair.inductance[0, 1]
    assert line.capacitance[1, 2] == pytest.approx(scale * pair.capacitance[0, 1], rel=1e-12)
    assert line.resistance_shape[1, 2] == pytest.approx(scale * pair.resistance_shape[0, 1], rel=1e-12)

    # only wire 1 of pair k touches wire 0 of pair k + 1
    for matrix in (line.inductance, line.capacitance, line.resistance_shape):
        assert matrix[0, 2] == matrix[0, 3] == matrix[1, 3] == matrix[0, 7] == 0
        assert matrix[3, 4] == matrix[5, 6] == matrix[1, 2] != 0
        assert matrix[2, 3] == matrix[0, 1]
        assert np.all(np.diag(matrix) == matrix[0, 0])
        assert np.array_equal(matrix, matrix.T)


def test_bus_is_reciprocal_and_passive():
    f = np.array([1e8, 1e9, 5e9])
    s = bus.s_parameters(Bus(), LENGTH, f, 50.0)
    assert np.max(np.abs(s - np.transpose(s, (0, 2, 1)))) < 1e-12
    assert np.max(np.linalg.svd(s, compute_uv=False)) < 1.0

    lossless = bus.s_parameters(Bus(lossless_pair()), LENGTH, f, 50.0)
    for k in range(f.size):
        assert lossless[k].conj().T @ lossless[k] == pytest.approx(np.eye(16), abs=1e-9)


# =============================================================================
# Known answers and bad input
# =============================================================================

def test_matched_lossless_line_delays_and_passes():
    trace = channel.clock_trace(r_dc=0.0, tan_delta=0.0)
    f = np.array([1e8, 1e9, 7e9])
    s = bus.s_parameters(trace, LENGTH, f, 50.0)
    assert np.abs(s[:, 1, 0]) == pytest.approx(1.0, abs=1e-9)
    assert np.abs(s[:, 0, 0]) == pytest.approx(0.0, abs=1e-9)
    assert np.angle(s[:, 1, 0] * np.exp(2j * np.pi * f * 6.5e-9 * LENGTH)) == pytest.approx(0.0, abs=1e-9)


def test_dc_is_the_resistance_matrix():
    line = Bus()
    y = bus.admittance_parameters(line, LENGTH, [0.0])[0]
    resistance = line.r_dc * line.resistance_shape * LENGTH
    assert y[:8, :8] == pytest.approx(np.linalg.inv(resistance), rel=1e-12)
    assert y[:8, 8:] == pytest.approx(-np.linalg.inv(resistance), rel=1e-12)


def test_bad_arguments_fail_clearly():
    with pytest.raises(ValueError, match="singular"):
        bus.admittance_parameters(lossless_pair(), LENGTH, [0.0])
    with pytest.raises(ValueError, match="length must be positive"):
        bus.admittance_parameters(Bus(), -1.0, [1e9])
    with pytest.raises(ValueError, match="not negative"):
        bus.admittance_parameters(Bus(), LENGTH, [-1e9])
    with pytest.raises(ValueError, match="neighbour coupling"):
        Bus(coupling=float("nan"))
    with pytest.raises(ValueError, match="one or more pairs"):
        Bus(pairs=0)
    with pytest.raises(ValueError, match="two-wire pairs"):
        Bus(channel.clock_trace())
    with pytest.raises(ValueError, match="port impedances"):
        bus.s_parameters(Bus(), LENGTH, [1e9], 0.0)
    with pytest.raises(ValueError, match="above zero"):
        bus.characteristic_impedance(Bus(), [0.0])
