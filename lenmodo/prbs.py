# =============================================================================
# prbs.py -- PRBS7 pattern and bit-stream comparison
# =============================================================================

from typing import NamedTuple

import numpy as np

PRBS7_PERIOD = 127
PRBS7_SEED   = 0x7F
MIN_OVERLAP  = 127
LAGS         = range(-63, 64)

INVALID = -1


def prbs7(count, seed=PRBS7_SEED):
    """PRBS7 (x^7 + x^6 + 1) as an int array of 0 and 1.

    The seed is the 7-bit register of a Fibonacci LFSR, sent first and MSB first.
    Every later bit obeys b[n] = b[n-6] XOR b[n-7].
    """
    if not 0 < seed < 2**7:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    period = [(seed >> (6 - k)) & 1 for k in range(7)]
    for n in range(7, PRBS7_PERIOD):
        period.append(period[n - 6] ^ period[n - 7])

    return np.resize(np.array(period, dtype=int), count)


# =============================================================================
# Comparison with the sent stream
# =============================================================================

class Comparison(NamedTuple):
    errors: int
    bits:   int
    lag:    int | None
    stuck:  int | None


def received_bits(received):
    """Received bits as an int array, with None and any non-logic value as INVALID."""
    if received is None:
        raise ValueError("no received bit stream")

    values = [INVALID if bit is None else bit for bit in received]
    bits = np.array(values, dtype=float)
    if bits.ndim != 1:
        raise ValueError("received bits must be a flat sequence")

    clean = (bits == 0) | (bits == 1)
    return np.where(clean, bits, INVALID).astype(int)


def compare_bits(sent, received, lags=LAGS, min_overlap=MIN_OVERLAP):
    """Errors of a received stream against the sent one at its best alignment.

    At lag L, received[k + L] is compared with sent[k] wherever both exist, so a
    positive lag means the received stream starts L bits late. The lag with the
    fewest errors is kept, the first in order on a tie. Lags that compare fewer
    than min_overlap bits are not tried. An invalid received bit (INVALID or None)
    is an error at every lag.

    The lags must span less than the period of a repeating sent stream (127 bits
    of PRBS7), because two lags a period apart both align, and the one comparing
    fewer bits could leave an error out.

    A received stream whose valid bits all hold one value carries no alignment.
    It is returned with stuck set to that value (INVALID when no bit is valid),
    lag None, and every bit compared at lag zero counted as an error.
    """
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.isin(sent, (0, 1)).all():
        raise ValueError("sent bits must be a flat sequence of 0 and 1")
    if sent.size == 0 or np.all(sent == sent[0]):
        raise ValueError("sent stream holds a single value and cannot be aligned")
    sent = sent.astype(int)
    received = received_bits(received)

    # lags within one period
    lags = list(lags)
    if not lags:
        raise ValueError("no lags to try")
    span = max(lags) - min(lags)
    for period in range(1, min(span, sent.size - 1) + 1):
        if np.array_equal(sent[period:], sent[:-period]):
            raise ValueError(f"sent stream repeats every {period} bits, within the lag span of {span}")

    # stuck stream
    valid = received[received != INVALID]
    if valid.size == 0 or np.all(valid == valid[0]):
        bits = min(sent.size, received.size)
        if bits < min_overlap:
            raise ValueError(f"only {bits} bits to compare, {min_overlap} needed")
        stuck = int(valid[0]) if valid.size else INVALID
        return Comparison(errors=bits, bits=bits, lag=None, stuck=stuck)

    # lag search
    best = None
    for lag in lags:
        first = max(0, -lag)
        last = min(sent.size, received.size - lag)
        bits = last - first
        if bits < min_overlap:
            continue

        errors = int(np.count_nonzero(sent[first:last] != received[first + lag:last + lag]))
        if best is None or errors < best.errors:
            best = Comparison(errors=errors, bits=bits, lag=lag, stuck=None)

    if best is None:
        raise ValueError(
            f"no lag from {min(lags)} to {max(lags)} compares {min_overlap} bits "
            f"({sent.size} sent, {received.size} received)")
    return best
