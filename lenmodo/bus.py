# =============================================================================
# bus.py -- eight-wire bus as a multiconductor line
# =============================================================================

from dataclasses import dataclass, field
from functools import cached_property

import numpy as np

from lenmodo import channel
from lenmodo.channel import _frequencies, _length

NEIGHBOUR_COUPLING = 0.03     # L between adjacent wires of adjacent pairs, over L11
BUS_PAIRS          = 4


# =============================================================================
# Bus
# =============================================================================

@dataclass(frozen=True)
class Bus:
    """Coupled pairs side by side, wire 1 of pair k next to wire 0 of pair k + 1.

    Each pair keeps its own L, C and R matrices. Between neighbouring wires of
    neighbouring pairs the bus adds a scaled copy of the pair's mutual terms,
    scale = coupling L11 / L12, so that L_n = coupling L11 and C_n / C12 and
    R_n / R12 equal L_n / L12. The neighbour coupling is then a weaker copy of
    the pair's own microstrip coupling, with its own FEXT.
    """

    pair:     channel.Line = field(default_factory=channel.coupled_pair)
    pairs:    int = BUS_PAIRS
    coupling: float = NEIGHBOUR_COUPLING

    name = "bus"

    def __post_init__(self):
        if self.pair.wires != 2:
            raise ValueError("a bus is built from two-wire pairs")
        if not (isinstance(self.pairs, int) and self.pairs >= 1):
            raise ValueError(f"a bus needs one or more pairs, got {self.pairs!r}")
        if not (np.isfinite(self.coupling) and 0 <= self.coupling < 0.5):
            raise ValueError(f"neighbour coupling must lie from 0 to 0.5, got {self.coupling}")

    @property
    def wires(self):
        return 2 * self.pairs

    @property
    def r_dc(self):
        return self.pair.r_dc

    @property
    def tan_delta(self):
        return self.pair.tan_delta

    @property
    def scale(self):
        """Neighbour terms over the pair's own mutual terms."""
        return self.coupling * self.pair.inductance[0, 0] / self.pair.inductance[0, 1]

    def _spread(self, pair_matrix):
        matrix = np.zeros((self.wires, self.wires))
        for k in range(self.pairs):
            matrix[2 * k:2 * k + 2, 2 * k:2 * k + 2] = pair_matrix
        mutual = self.scale * pair_matrix[0, 1]
        for k in range(self.pairs - 1):
            matrix[2 * k + 1, 2 * k + 2] = matrix[2 * k + 2, 2 * k + 1] = mutual
        return matrix

    @cached_property
    def inductance(self):
        return self._spread(self.pair.inductance)

    @cached_property
    def capacitance(self):
        return self._spread(self.pair.capacitance)

    @cached_property
    def resistance_shape(self):
        return self._spread(self.pair.resistance_shape)

    def series_impedance(self, f):
        """Z(f) matrix per metre, shape (len(f), n, n)."""
        f = np.atleast_1d(_frequencies(f))
        z_int = channel.internal_impedance(f, self.r_dc)
        return (z_int[:, None, None] * self.resistance_shape
                + 2j * np.pi * f[:, None, None] * self.inductance)

    def shunt_admittance(self, f):
        """Y(f) matrix per metre on the Maxwell C matrix."""
        f = np.atleast_1d(_frequencies(f))
        response = channel.dielectric_response(f, self.tan_delta)
        return 2j * np.pi * f[:, None, None] * response[:, None, None] * self.capacitance


# =============================================================================
# Modes of a multiconductor line
# =============================================================================
# The functions below take any line with wires, series_impedance(f) and
# shunt_admittance(f): a Bus, or a channel.Line of one or two wires.

def modes(line, f):
    """Eigenvalues (gamma squared) and voltage eigenvectors of Z(f) Y(f).

    Returns gamma of shape (len(f), n), with Re(gamma) >= 0 and Im(gamma) > 0 on a
    lossless line, and T of shape (len(f), n, n) with one mode a column.
    """
    f = np.atleast_1d(_frequencies(f))
    product = line.series_impedance(f) @ line.shunt_admittance(f)
    squared, vectors = np.linalg.eig(product)
    gamma = np.sqrt(squared)
    backward = (gamma.real < 0) | ((gamma.real <= 1e-12 * np.abs(gamma)) & (gamma.imag < 0))
    return np.where(backward, -gamma, gamma), vectors


def characteristic_admittance(line, f):
    """Yc = Z^-1 T Gamma T^-1, shape (len(f), n, n); zero at DC on a line without G."""
    f = np.atleast_1d(_frequencies(f))
    gamma, vectors = modes(line, f)
    z = line.series_impedance(f)
    return np.linalg.solve(z, vectors * gamma[:, None, :]) @ np.linalg.inv(vectors)


def characteristic_impedance(line, f):
    """Zc = Yc^-1, shape (len(f), n, n); needs f above zero."""
    f = np.atleast_1d(_frequencies(f))
    if np.any(f == 0):
        raise ValueError("the characteristic impedance needs a frequency above zero")
    return np.linalg.inv(characteristic_admittance(line, f))


def _x_coth(x):
    """x coth(x), an even function of x, finite at zero and for large |x|."""
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    safe = np.where(safe.real < 0, -safe, safe)
    e = np.exp(-2 * safe)
    return np.where(small, 1 + x * x / 3, safe * (1 + e) / (-np.expm1(-2 * safe)))


def _x_csch(x):
    """x csch(x), an even function of x, finite at zero and falling for large |x|."""
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    safe = np.where(safe.real < 0, -safe, safe)
    return np.where(small, 1 - x * x / 6, 2 * safe * np.exp(-safe) / (-np.expm1(-2 * safe)))


def admittance_parameters(line, length, f):
    """Y matrix of the 2n ports (near wires, then far wires), currents into the line.

    Y11 = Y22 = Z^-1 T diag(gamma l coth(gamma l)) T^-1 / l and
    Y12 = Y21 = -Z^-1 T diag(gamma l csch(gamma l)) T^-1 / l, which equal
    Yc T coth(Gamma l) T^-1 and -Yc T csch(Gamma l) T^-1 and stay exact at DC,
    where they reduce to the inverse of the resistance matrix.
    """
    length = _length(length)
    f = np.atleast_1d(_frequencies(f))
    n = line.wires
    z = line.series_impedance(f)
    if np.any(np.abs(np.linalg.det(z)) == 0):
        raise ValueError(f"{line.name}: the series impedance is singular (a lossless line at DC)")
    gamma, vectors = modes(line, f)
    inverse = np.linalg.inv(vectors)
    z_inverse_t = np.linalg.solve(z, vectors) / length
    x = gamma * length
    own = z_inverse_t @ (_x_coth(x)[:, :, None] * inverse)
    through = -z_inverse_t @ (_x_csch(x)[:, :, None] * inverse)

    ports = np.empty((f.size, 2 * n, 2 * n), dtype=complex)
    ports[:, :n, :n] = own
    ports[:, n:, n:] = own
    ports[:, :n, n:] = through
    ports[:, n:, :n] = through
    return ports


def s_parameters(line, length, f, z_ref=50.0):
    """S matrix of the bus's 2n ports, as the channel's, from the bus admittance above."""
    return channel.s_parameters(line, length, f, z_ref, admittance=admittance_parameters)
