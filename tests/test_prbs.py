# =============================================================================
# test_prbs.py -- PRBS7 pattern and comparison tests
# =============================================================================

import numpy as np
import pytest

from lenmodo.prbs import INVALID, compare_bits, prbs7


def register_prbs7(count, seed):
    """PRBS7 from a 7-bit shift register, one bit at a time."""
    register = seed
    bits = []
    for _ in range(count):
        bits.append((register >> 6) & 1)
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F
    return bits


# =============================================================================
# Pattern
# =============================================================================

def test_first_bits_of_default_seed():
    # Seed 0x7F sends 1111111 first. Then b[n] = b[n-6] ^ b[n-7]:
    # b7..b12 = 1^1 = 0, b13 = b7 ^ b6 = 0 ^ 1 = 1, b14 = b8 ^ b7 = 0, b15 = b9 ^ b8 = 0.
    expected = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert prbs7(16).tolist() == expected
    assert register_prbs7(16, 0x7F) == expected


def test_seed_is_sent_msb_first():
    # 0x01 sends 0000001 first, then b7..b11 = 0, b12 = b6 ^ b5 = 1, b13 = b7 ^ b6 = 1,
    # b14 = b8 ^ b7 = 0, b15 = b9 ^ b8 = 0
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16, seed=0x01).tolist() == expected


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x5A])
def test_matches_shift_register(seed):
    assert prbs7(400, seed=seed).tolist() == register_prbs7(400, seed)


def test_period_is_127():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))
    assert bits[:127].sum() == 64


def test_seed_zero_refused():
    with pytest.raises(ValueError, match="seed"):
        prbs7(10, seed=0)


# =============================================================================
# Comparison
# =============================================================================

def test_clean_stream():
    sent = prbs7(200)
    result = compare_bits(sent, sent)
    assert (result.errors, result.bits, result.lag, result.stuck) == (0, 200, 0, None)


def test_single_flipped_bit():
    sent = prbs7(200)
    received = sent.copy()
    received[150] ^= 1
    result = compare_bits(sent, received)
    assert (result.errors, result.bits, result.lag) == (1, 200, 0)


@pytest.mark.parametrize("lag", [9, -9])
def test_lag_found(lag):
    sent = prbs7(300)
    if lag > 0:
        received = np.concatenate([np.zeros(lag, dtype=int), sent])
    else:
        received = sent[-lag:]
    result = compare_bits(sent, received)
    assert (result.errors, result.lag) == (0, lag)
    assert result.bits == 300 + min(lag, 0)


def test_lag_outside_range_gives_errors():
    sent = prbs7(300)
    received = np.concatenate([np.zeros(20, dtype=int), sent])
    result = compare_bits(sent, received, lags=range(-10, 11))
    assert result.errors > 50


def test_lags_wider_than_period_refused():
    sent = prbs7(300)
    with pytest.raises(ValueError, match="repeats every 127 bits"):
        compare_bits(sent, sent, lags=range(0, 128))


def test_one_period_of_lags_accepted():
    sent = prbs7(300)
    received = np.concatenate([np.zeros(100, dtype=int), sent])
    result = compare_bits(sent, received, lags=range(0, 127))
    assert (result.errors, result.bits, result.lag) == (0, 300, 100)


def test_invalid_and_missing_bits_are_errors():
    sent = prbs7(200)
    received = sent.tolist()
    received[10] = INVALID
    received[40] = None
    received[41] = 0.5
    result = compare_bits(sent, received)
    assert (result.errors, result.lag) == (3, 0)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_stream_reported(level):
    sent = prbs7(200)
    received = np.full(200, level)
    received[5] = INVALID
    result = compare_bits(sent, received)
    assert result.stuck == level
    assert result.lag is None
    assert result.errors == result.bits == 200


def test_all_invalid_stream_reported():
    result = compare_bits(prbs7(200), [INVALID] * 200)
    assert result.stuck == INVALID
    assert result.errors == 200


def test_too_few_overlapping_bits():
    sent = prbs7(200)
    with pytest.raises(ValueError, match="compares 127 bits"):
        compare_bits(sent, sent[:100])


def test_constant_sent_stream_refused():
    with pytest.raises(ValueError, match="single value"):
        compare_bits(np.zeros(200, dtype=int), np.zeros(200, dtype=int))


def test_no_received_stream():
    with pytest.raises(ValueError, match="no received"):
        compare_bits(prbs7(200), None)
