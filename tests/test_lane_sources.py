# =============================================================================
# test_lane_sources.py -- bench sources of the pairs the lane leaves out
# =============================================================================

import numpy as np
import pytest

from lenmodo import lane


def test_gate_edges_four_for_each_changing_bit():
    a = [0, 1, 1, 0, 0]
    b = [0, 0, 1, 1, 1]
    assert list(lane.gate_edges(a, b)) == [0, 4, 4, 4, 0]
    assert list(lane.gate_edges(b, a)) == [0, 4, 4, 4, 0]
    assert list(lane.gate_edges([0, 1, 0], [1, 0, 1])) == [0, 8, 8]


def test_gate_edges_steady_bits_move_nothing():
    assert not lane.gate_edges([1] * 6, [0] * 6).any()


def test_gate_edges_rejects_garbled_bits():
    with pytest.raises(ValueError):
        lane.gate_edges([0, 2, 1], [0, 0, 1])
    with pytest.raises(ValueError):
        lane.gate_edges([0, 1], [0, 1, 1])


def test_gate_sources_carry_the_charge_of_every_turn_off():
    charge, edge = 20e-15, 40e-12
    launch = np.array([10e-9, 14e-9])
    lines = lane.other_pair_gate_sources(charge, edge, launch, 3e-9)
    assert len(lines) == 1 + len(lane.OTHER_SHIFTS)
    count = len(launch) * lane.WORD_BITS
    for line, (shift0, shift1) in zip(lines[1:], lane.OTHER_SHIFTS):
        assert line.split()[1:3] == ["0", "vgl"]
        values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
        t, i = np.array(values[0::2]), np.array(values[1::2])
        expected = charge * lane.gate_edges(lane.wire_bits(shift0, count),
                                            lane.wire_bits(shift1, count)).sum()
        assert np.trapezoid(i, t) == pytest.approx(expected, rel=1e-3)
