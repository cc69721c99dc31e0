# =============================================================================
# model.py -- link model: driver, bus, eyes, crosstalk and training
# =============================================================================

import argparse
import math
import time
from dataclasses import asdict, dataclass
from functools import cached_property
from typing import NamedTuple

import numpy as np

from lenmodo import bus, channel, parameters, prbs
from lenmodo.characterise import short_tap
from lenmodo.parameters import ParameterError, ReceiveDie, TransmitDie

UI              = 500e-12
QUADRATURE      = 250e-12      # CKQ after CKI at the bench
TIME_STEP       = 1e-12
WINDOW          = 64 * UI      # every pulse response must settle within it
LEAD            = 1e-9         # launch mid-step of a pulse response, into its array
BAND            = 100e9        # transfers computed up to here, zero above
DC_FREQUENCY    = 1.0          # Hz, stands in for DC so that a lossless line solves
RAMP_10_90      = 0.8          # 10-90 % time over the length of a linear ramp

PRBS_SHIFTS     = (0, 64)      # PRBS7 start of wires 0 and 1, as in the lane
TRAINING_SEED   = 1
TRIM_CODES      = 63           # magnitude of the sign and 6-bit trim DAC

# MODAL as the logic runs it; flip points in quarter trim codes, deviations in eighths
MODAL_SAMPLES   = 64           # decisions of each slicer a search step (16 word cycles)
QUIET_SEARCH    = (8, 4)       # codes below OFFSET's code, bits: 16 codes
FIRST_SEARCH    = (16, 5)      # modal code 0, codes below the quiet level: 32 codes
TRACK_SEARCH    = (2, 2)       # later codes, below the last flip code: 4 codes
QUARTER_WEIGHT  = 13           # 128ths of a quarter code a one; 1 mV rms gives 40 ones a code
QUARTER_SHIFT   = 7
TIE_DEVIATION   = 0            # smoothed sums: equal sums alone tie
DEAD_DEVIATION  = 16           # eighths: an aggressor at or below at every code is dead
DEVIATION_LIMIT = 255          # eighths, the register's saturation

# package and decoupling of VDRV, as the droop bench holds them
PACKAGE_RESISTANCE    = 0.1        # ohm
PACKAGE_INDUCTANCE    = 0.5e-9     # H
DECOUPLING            = 8 * 250e-12   # F, one vdrv_decap a wire
DECOUPLING_RESISTANCE = 4.0 / 8       # ohm, each vdrv_decap's series poly in parallel
DROOP_PAIR_SHIFT      = 16         # PRBS7 bits between pairs, as in the droop bench
DROOP_WIRE_SHIFT      = 64         # PRBS7 bits between the wires of a pair

BATHTUB_BIN     = 0.05e-3      # V, grid of the deterministic distributions
BATHTUB_STEP    = 2            # time steps between the bathtub's instants
LOG_Q_STEP      = 1e-3         # grid of the tabulated log Q

DC_ITERATIONS   = 100
DC_TOLERANCE    = 1e-12        # V, Newton step at convergence
DC_STEP_LIMIT   = 0.05         # V, largest Newton step
SWITCH_ITERATIONS = 200
SWITCH_TOLERANCE  = 1e-9       # V, largest change of a pad voltage at convergence

DRIVERS     = ("switched", "linear")
STATES      = parameters.STATES
PAIR_STATES = tuple((int(s[0]), int(s[1])) for s in STATES)


class TrainingError(RuntimeError):
    """MODAL ends in FAIL."""


# =============================================================================
# Budget
# =============================================================================

@dataclass(frozen=True)
class Budget:
    slicer_noise:      float = 1.0e-3     # V rms at the slicer input
    random_jitter:     float = 2.0e-12    # s rms of the sampling clock
    phase_error:       float = 15e-12     # s after training, beyond one rx_clock_delay step
    duty_cycle_error:  float = 15e-12     # s of the clock path, beyond rx_clock_delay's own change
    target_ber:        float = 1e-12

    def __post_init__(self):
        for name in ("slicer_noise", "random_jitter", "phase_error", "duty_cycle_error"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"budget item {name} must be finite and not negative, got {value}")
        if not 0 < self.target_ber < 0.5:
            raise ValueError(f"target BER must lie between 0 and 0.5, got {self.target_ber}")

    @property
    def q(self):
        return q_inverse(self.target_ber)


def q_tail(x):
    """Gaussian tail probability Q(x)."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def log10_q_tail(x):
    """log10 Q(x), by its asymptotic series where Q underflows."""
    if x < 30:
        return math.log10(q_tail(x))
    series = 1 - 1 / x**2 + 3 / x**4 - 15 / x**6
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


_LOG_Q_GRID = np.arange(-40.0, 80.0 + LOG_Q_STEP / 2, LOG_Q_STEP)
_LOG_Q_TABLE = np.array([log10_q_tail(x) for x in _LOG_Q_GRID]) * math.log(10)


def log_q(x):
    """Natural log of Q(x) for an array, from a table, linear beyond its top end."""
    x = np.asarray(x, dtype=float)
    top = _LOG_Q_GRID[-1]
    inside = np.interp(np.minimum(x, top), _LOG_Q_GRID, _LOG_Q_TABLE)
    slope = -top
    return np.where(x > top, inside + slope * (x - top) - (x - top) ** 2 / 2, inside)


def log_sum(values, axis=-1):
    """log of the sum of exp(values) along an axis, -inf where every term is."""
    values = np.asarray(values, dtype=float)
    peak = np.max(values, axis=axis, keepdims=True)
    finite = np.where(np.isfinite(peak), peak, 0.0)
    with np.errstate(divide="ignore"):
        total = np.log(np.sum(np.exp(values - finite), axis=axis, keepdims=True)) + finite
    return np.squeeze(np.where(np.isfinite(peak), total, -np.inf), axis=axis)


def shifted(p, shifts):
    """Each row of p moved by its own whole number of bins, zero filled."""
    columns = np.arange(p.shape[-1])
    source = columns[None, :] - np.asarray(shifts)[:, None]
    inside = (source >= 0) & (source < p.shape[-1])
    return np.where(inside, np.take_along_axis(p, np.clip(source, 0, p.shape[-1] - 1), axis=-1), 0.0)


def two_point(p, amplitudes, step):
    """Each row of p convolved with plus and minus half its cursor, equally likely."""
    half = np.rint(np.asarray(amplitudes) / (2 * step)).astype(int)
    return 0.5 * (shifted(p, half) + shifted(p, -half))


def log_error(p, margin, sigma, step):
    """log P(margin + v + noise < 0) with v on the grid of p (centred) and Gaussian noise.

    p is (instants, bins) with bin 0 at -(bins // 2) steps; margin is one a row.
    """
    bins = p.shape[-1]
    volts = (np.arange(bins) - bins // 2) * step
    distance = np.asarray(margin)[:, None] + volts[None, :]
    with np.errstate(divide="ignore"):
        weights = np.log(p)
    if sigma > 0:
        return log_sum(weights + log_q(distance / sigma))
    return log_sum(np.where(distance < 0, weights, -np.inf))


def side_error(partner, cursors, margin, sigma, step=BATHTUB_BIN):
    """Natural log of the probability that one side of the eye is read wrong, each instant.

    partner is (instants, patterns), the partner's deviation in each of its
    equally likely patterns, signed so that a negative value closes the eye;
    cursors are (instants,) amplitudes, each a bit that adds plus or minus
    half of it with equal chance; margin is (instants,), the distance of the
    side's mean from the threshold less its deterministic items. Gaussian
    noise of sigma is added to the convolution of all of them.
    """
    partner = np.atleast_2d(np.asarray(partner, dtype=float))
    cursors = [np.asarray(values, dtype=float) for values in cursors]
    reach = np.abs(partner).max() + (np.sum(np.abs(cursors), axis=0).max() / 2 if cursors else 0.0)
    bins = 2 * int(np.ceil(reach / step)) + 3
    p = np.zeros((partner.shape[0], bins))
    index = np.rint(partner / step).astype(int) + bins // 2
    np.add.at(p, (np.repeat(np.arange(partner.shape[0]), partner.shape[1]), index.ravel()),
              1.0 / partner.shape[1])
    for values in cursors:
        p = two_point(p, values, step)
    return log_error(p, margin, sigma, step)


def rail_impedance(f):
    """VDRV at the drivers against their current, ohm: the package across the decoupling."""
    omega = 2j * np.pi * np.asarray(f, dtype=float)
    package = PACKAGE_RESISTANCE + omega * PACKAGE_INDUCTANCE
    decoupling = DECOUPLING_RESISTANCE + 1 / (omega * DECOUPLING)
    return package * decoupling / (package + decoupling)


def rail_ripple(current):
    """Rail less its mean for a periodic current drawn from it, one period on the time step."""
    current = np.asarray(current, dtype=float)
    f = np.fft.rfftfreq(current.size, TIME_STEP)
    f[0] = DC_FREQUENCY
    return -np.fft.irfft(np.fft.rfft(current - current.mean()) * rail_impedance(f), current.size)


def q_inverse(probability):
    """x with Q(x) = probability, by bisection."""
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q_tail(middle) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# =============================================================================
# Helpers
# =============================================================================

def fold(x, period=UI):
    """x folded into (-period/2, period/2]."""
    y = np.mod(x, period)
    return np.where(y > period / 2, y - period, y)


def circular_mean(phases, period=UI):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases) / period)))
    return float(np.mod(angle * period / (2 * np.pi), period))


def worst_wire(heights):
    """Index of the lowest eye height, the first on a tie."""
    heights = np.asarray(heights, dtype=float)
    if heights.ndim != 1 or heights.size == 0 or not np.isfinite(heights).all():
        raise ValueError("eye heights must be finite, one a wire")
    return int(np.argmin(heights))


def worse_victim(peaks):
    """Index of the larger crosstalk peak, the first on a tie."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or peaks.size == 0 or not np.isfinite(peaks).all():
        raise ValueError("crosstalk peaks must be finite, one a victim")
    return int(np.argmax(peaks))


def pick_least(values, tolerance=0):
    """Code of least value; every code within tolerance of it ties, and the centre of the
    longest run of tied codes is kept (the first of equal runs, the later of two middles)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
        raise ValueError("values must be a flat list of finite numbers, one a code")
    tied = np.flatnonzero(values <= values.min() + tolerance)
    runs = np.split(tied, np.flatnonzero(np.diff(tied) > 1) + 1)
    longest = max(runs, key=len)
    return int(longest[len(longest) // 2])


def smoothed(values):
    """Each code's value summed 1, 2, 1 with its neighbours, the end codes repeated past the ends."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a flat list of numbers, one a code")
    padded = np.concatenate([values[:1], values, values[-1:]])
    return padded[:-2] + 2 * padded[1:-1] + padded[2:]


def flip_point(trim, ones):
    """Trim code where half the samples read one, in quarter codes, from one search step's count.

    The count's excess over half moves the point from the step's code by 13/128
    of a quarter code a one, rounded to the nearest, up to three quarters either way.
    """
    excess = np.asarray(ones) - MODAL_SAMPLES // 2
    return 4 * np.asarray(trim) + ((excess * QUARTER_WEIGHT + (1 << (QUARTER_SHIFT - 1))) >> QUARTER_SHIFT)


def open_centre(heights):
    """Index of the middle of the open span (heights above zero) around the highest."""
    low = high = int(np.argmax(heights))
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    while high < heights.size - 1 and heights[high + 1] > 0:
        high += 1
    return (low + high) // 2


def pulse_spectrum(f, edge):
    """Unit pulse with mid-steps at 0 and UI and linear ramps of full length edge."""
    return UI * np.sinc(f * UI) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * UI)


def crossing_times(t, v, level):
    """Crossings of v through level in both directions, linearly interpolated."""
    above = v > level
    k = np.flatnonzero(above[:-1] != above[1:])
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def widest_gap(phases, period=UI):
    """Widest gap between crossings folded into one period, as (width, centre)."""
    phases = np.sort(np.mod(phases, period))
    if phases.size == 0:
        raise ValueError("the waveform never crosses its threshold")
    gaps = np.diff(np.append(phases, phases[0] + period))
    widest = int(np.argmax(gaps))
    return float(gaps[widest]), float(np.mod(phases[widest] + gaps[widest] / 2, period))


# =============================================================================
# Driver
# =============================================================================

class Curve:
    """One I-V curve of tx_driver, current into the pad against pad voltage."""

    def __init__(self, state, volts, amps):
        self.state = state
        self.volts = np.asarray(volts, dtype=float)
        self.amps = np.asarray(amps, dtype=float)
        self.slopes = np.gradient(self.amps, self.volts)

    def current(self, v):
        """Current and the slope of its segment, extended linearly past the ends."""
        volts, amps = self.volts, self.amps
        segment = int(np.clip(np.searchsorted(volts, v) - 1, 0, volts.size - 2))
        chord = (amps[segment + 1] - amps[segment]) / (volts[segment + 1] - volts[segment])
        return float(amps[segment] + chord * (v - volts[segment])), float(chord)

    def conductance(self, v):
        """Output conductance at a DC solution, checked to lie on the curve."""
        if not self.volts[0] <= v <= self.volts[-1]:
            raise ParameterError(
                f"driver_current[{self.state}]: the DC solution {v * 1e3:.1f} mV lies outside "
                f"driver_pad_volts ({self.volts[0] * 1e3:.1f} to {self.volts[-1] * 1e3:.1f} mV)")
        slope = float(np.interp(v, self.volts, self.slopes))
        if slope > 0:
            raise ParameterError(
                f"driver_current[{self.state}] rises with the pad voltage near {v * 1e3:.1f} mV, "
                "so the driver has no output conductance there")
        return -slope


def solve_dc(curves, load):
    """Pad voltages where each curve's current equals the load's, by Newton.

    load is the real admittance matrix seen from the pads.
    """
    volts = np.full(len(curves), np.mean([c.volts.mean() for c in curves]))
    for _ in range(DC_ITERATIONS):
        parts = [c.current(v) for c, v in zip(curves, volts)]
        current = np.array([p[0] for p in parts])
        chord = np.array([p[1] for p in parts])
        step = np.linalg.solve(np.diag(chord) - load, load @ volts - current)
        step = np.clip(step, -DC_STEP_LIMIT, DC_STEP_LIMIT)
        volts = volts + step
        if np.max(np.abs(step)) < DC_TOLERANCE:
            return volts
    names = ", ".join(c.state for c in curves)
    raise ParameterError(f"driver_current[{names}]: the DC solve did not converge in {DC_ITERATIONS} steps")


@dataclass(frozen=True)
class Drive:
    """offset + even (a + b) + odd (a_d - b_d) + product a b on wire 0, the mirror on wire 1."""

    offset:  float
    even:    float
    odd:     float
    product: float

    @classmethod
    def from_states(cls, value):
        """From wire 0's value in each state (a, b)."""
        offset = value[(0, 0)]
        odd = (value[(1, 0)] - value[(0, 1)]) / 2
        even = (value[(1, 0)] + value[(0, 1)]) / 2 - offset
        product = value[(1, 1)] - value[(1, 0)] - value[(0, 1)] + offset
        return cls(offset, even, odd, product)

    def units(self, e0, e1, o0, o1):
        """A wire's value from the fraction on of each of its units.

        With whole bits E0 = a, E1 = b, O0 = a_d and O1 = 1 - b_d on wire 0, so
        the odd part o (a_d - b_d) becomes o (O0 + O1) less o.
        """
        return (self.offset - self.odd + self.even * (e0 + e1) + self.odd * (o0 + o1)
                + self.product * e0 * e1)

    @property
    def fitted(self):
        """Least-squares fit without the product term: a b = -1/4 + (a + b)/2, +-1/4 off."""
        return Drive(self.offset - self.product / 4, self.even + self.product / 2, self.odd, 0.0)


@dataclass(frozen=True)
class PairDriver:
    """Both drivers of a pair as Norton sources, from a DC solve of the four curves.

    The linear driver has one conductance, the mean of the four states' slopes.
    The switched driver's conductance follows the bits like its source current.
    """

    conductance:          float     # S, linear driver
    source:               Drive     # A, linear driver
    switched_conductance: Drive     # S
    switched_source:      Drive     # A
    near:                 dict      # (a, b) -> near-end DC volts of both wires


@dataclass(frozen=True)
class ClockDriver:
    """Clock driver in states 00 (low) and 11 (high), linear and switched."""

    conductance:          float     # S, mean of both states
    source:               tuple     # A, low and high with the mean conductance
    switched_conductance: tuple     # S, low and high
    switched_source:      tuple     # A, low and high


class UnitEdge:
    """Fraction of one sub-driver unit that is on around one of its edges.

    Time runs from the edge's launch instant. Before the first sample the unit
    holds its old state and after the last one its new state.
    """

    def __init__(self, time, fraction, on):
        self.time = np.asarray(time, dtype=float)
        self.fraction = np.asarray(fraction, dtype=float)
        self.on = bool(on)

    @classmethod
    def ramp(cls, length, on, step=0.5e-12):
        """Linear edge of full length centred on the launch instant."""
        time = np.arange(-length, length + step / 2, step)
        fraction = np.clip(time / length + 0.5, 0.0, 1.0)
        return cls(time, fraction if on else 1 - fraction, on)

    def residual(self, tau):
        """The edge less an ideal step at tau = 0, zero outside its samples."""
        tau = np.asarray(tau, dtype=float)
        inside = (tau >= self.time[0]) & (tau <= self.time[-1])
        step = (tau[inside] >= 0) if self.on else (tau[inside] < 0)
        residual = np.zeros(tau.shape)
        residual[inside] = np.interp(tau[inside], self.time, self.fraction) - step
        return residual

    def slope_spectrum(self, f):
        """Spectrum of the edge's slope, +1 (on) or -1 (off) at DC."""
        first, last = (0.0, 1.0) if self.on else (1.0, 0.0)
        values = np.concatenate([[first], self.fraction, [last]])
        times = np.concatenate([[self.time[0]], (self.time[:-1] + self.time[1:]) / 2, [self.time[-1]]])
        return np.exp(-2j * np.pi * np.outer(f, times)) @ np.diff(values)


def unit_pulse_spectrum(on, off, f):
    """Spectrum of a unit on for one UI: its on edge at 0 and its off edge at UI."""
    return (on.slope_spectrum(f) + off.slope_spectrum(f) * np.exp(-2j * np.pi * f * UI)) / (2j * np.pi * f)


# =============================================================================
# Networks
# =============================================================================

def end_admittance(f, wires, shunt, bridge, pad, conductance=0.0):
    """Shunts, pi bridges, driver conductance and pads of one end, (len(f), n, n)."""
    y = np.eye(wires) * (1 / shunt + conductance)
    if bridge is not None:
        for k in range(0, wires, 2):
            y[k, k] += 1 / bridge
            y[k + 1, k + 1] += 1 / bridge
            y[k, k + 1] = y[k + 1, k] = -1 / bridge
    return y[None] + 2j * np.pi * np.asarray(f)[:, None, None] * pad * np.eye(wires)


def network_transfer(line, length, f, near, far):
    """Near-end then far-end volts per ampere into each near-end node, (len(f), 2n, n)."""
    n = line.wires
    y = bus.admittance_parameters(line, length, f)
    y[:, :n, :n] += near
    y[:, n:, n:] += far
    drive = np.zeros((len(f), 2 * n, n))
    drive[:, :n, :] = np.eye(n)
    return np.linalg.solve(y, drive)


def reduced_load(line, length, near, far):
    """Real admittance seen from the near-end pads at DC, and the far-over-near matrix."""
    n = line.wires
    y = bus.admittance_parameters(line, length, [DC_FREQUENCY])[0]
    far_block = y[n:, n:] + far
    through = -np.linalg.solve(far_block, y[n:, :n])
    load = y[:n, :n] + near + y[:n, n:] @ through
    return load.real, through.real


# =============================================================================
# Figures
# =============================================================================

class PatternEye(NamedTuple):
    height:     float      # V, worst wire at the phase asked for
    heights:    tuple      # V, each wire
    width:      float      # UI, worst wire
    widths:     tuple      # UI, each wire
    centre:     float      # s after the data launch mid-step, modulo the UI
    thresholds: tuple      # V, mid of each wire's DC levels
    code:       int


class BusEye(NamedTuple):
    height:        float   # V, worst wire, after both budgets
    width:         float   # UI, worst wire, after both budgets
    wire:          int
    raw_height:    float   # V, worst wire over the timing window before the voltage budget
    heights:       tuple   # V, each wire over the timing window before the voltage budget
    centre:        float   # s after the data launch mid-step, modulo the UI
    window:        float   # s, half-width of the timing window
    voltage:       float   # V, voltage budget taken off
    nonlinearity:  float   # V, driver nonlinearity on each side
    ber_log10:     float   # worst wire, worst instant of the deterministic window, from the bathtub
    code:          int
    crosstalk:     float   # V, crosstalk at the instant where the height is taken, worst wire
    crosstalk_jitter: float  # s, crosstalk at the threshold over the edge's slope, each side
    isi_width:     float   # UI, worst wire, before the crosstalk jitter
    droop:         float   # V, swing that the rail droop takes, both sides together
    off_current:   float   # V, swing that the off units take, held in the measured levels


class RailDroop(NamedTuple):
    volts:          np.ndarray  # V, rail less its mean over one PRBS7 period
    peak_to_peak:   float       # V
    sag:            float       # V, mean less lowest
    rise:           float       # V, highest less mean
    current:        float       # A, mean drawn by the eight wires


class OffCurrent(NamedTuple):
    line:      float       # V at the far end, the zero's off units less the one's
    fraction:  float       # even unit's off-current over its on-current, low level
    low:       float       # A, off units of a zero (three)
    high:      float       # A, off unit of a one


class Bathtub(NamedTuple):
    offsets:    np.ndarray  # s from the eye centre
    log10_ber:  np.ndarray  # (wires, instants), random jitter included
    window:     float       # s, deterministic half-window of the sampling clock
    ber_log10:  float       # worst wire, worst instant of the window
    wire:       int


class Fext(NamedTuple):
    victims: tuple         # V, wire 0 quiet and wire 1 quiet
    worse:   float         # V


class Training(NamedTuple):
    code:             int
    deviations:       tuple     # trim codes, worse victim, level and slicer, one a modal code
    levels:           tuple     # (quiet low, quiet high), worse victim and slicer, each one a code
    noise_floor:      float     # trim codes at or below which an aggressor is dead
    quiet_codes:      tuple     # trim codes, ((victim 0, victim 1) low, (victim 0, victim 1) high), both slicers' mean
    quadrature_code:  int
    sample_phase:     float     # s after the data launch mid-step, modulo the UI


# =============================================================================
# Link
# =============================================================================

class Link:
    """One bus from a transmitting die to a receiving die, each at its own corner."""

    def __init__(self, transmit, receive, length_mm=30, budget=None, driver="switched",
                 pair=None, clock=None, coupling=bus.NEIGHBOUR_COUPLING):
        if not isinstance(transmit, TransmitDie):
            raise ParameterError("transmit must be a TransmitDie")
        if not isinstance(receive, ReceiveDie):
            raise ParameterError("receive must be a ReceiveDie")
        self.transmit = parameters.transmit_die(asdict(transmit))
        self.receive = parameters.receive_die(asdict(receive))
        if isinstance(length_mm, bool) or not isinstance(length_mm, (int, float)) \
                or not (math.isfinite(length_mm) and length_mm > 0):
            raise ParameterError(f"channel length must be a positive number of mm, got {length_mm!r}")
        if driver not in DRIVERS:
            raise ValueError(f"driver model must be one of {', '.join(DRIVERS)}, got {driver!r}")
        self.length_mm = float(length_mm)
        self.length = self.length_mm * 1e-3
        self.budget = budget or Budget()
        self.driver_model = driver
        self.pair_line = pair or channel.coupled_pair()
        self.clock_line = clock or channel.clock_trace()
        self.bus_line = bus.Bus(self.pair_line, coupling=coupling)
        self.edge = self.transmit.driver_edge / RAMP_10_90
        if self.edge >= UI / 2:
            raise ParameterError(f"driver_edge {self.transmit.driver_edge * 1e12:.1f} ps is too slow "
                                 "for a 500 ps bit")

        self.count = int(round(WINDOW / TIME_STEP))
        self.samples_per_ui = int(round(UI / TIME_STEP))
        self.time = np.arange(self.count) * TIME_STEP - LEAD
        full = np.fft.rfftfreq(self.count, TIME_STEP)
        self.frequencies = full[full <= BAND].copy()
        self.frequencies[0] = DC_FREQUENCY
        self._responses = {}
        self._networks = {}

    # -------------------------------------------------------------------------
    # Ends and drivers
    # -------------------------------------------------------------------------

    def _ends(self, wires, f, conductance=0.0, pads=True):
        tx, rx = self.transmit, self.receive
        if wires == 1:
            near = end_admittance(f, 1, tx.clock_termination, None, tx.pad_capacitance * pads, conductance)
            far = end_admittance(f, 1, rx.clock_termination, None, rx.pad_capacitance * pads)
        else:
            near = end_admittance(f, wires, tx.termination_shunt, tx.termination_bridge,
                                  tx.pad_capacitance * pads, conductance)
            far = end_admittance(f, wires, rx.termination_shunt, rx.termination_bridge,
                                 rx.pad_capacitance * pads)
        return near, far

    def _curves(self):
        tx = self.transmit
        return {state: Curve(state, tx.driver_pad_volts, np.asarray(tx.driver_current[state]) - self.rail_draw)
                for state in STATES}

    @cached_property
    def rail_draw(self):
        """Current of the driver curves with the pad at VDRV, A, which is not the pad's.

        No unit has any voltage across it there, so what the run draws from
        VDRV is tx_gate_bias's own current, the same in every state, and it is
        taken off every curve. A sweep that stops short of VDRV draws none.
        """
        tx = self.transmit
        if abs(tx.driver_pad_volts[-1] - tx.vdrv) > 1e-6:
            return 0.0
        values = np.array([tx.driver_current[state][-1] for state in STATES])
        if np.ptp(values) > 1e-6 + 0.01 * np.max(np.abs(values)):
            raise ParameterError("driver_current differs between the states with the pad at VDRV "
                                 f"({', '.join(f'{1e6 * v:.1f}' for v in values)} uA), where no unit conducts")
        return float(values.mean())

    @cached_property
    def _pair_dc(self):
        near, far = self._ends(2, [0.0], pads=False)
        return reduced_load(self.pair_line, self.length, near[0].real, far[0].real)

    @cached_property
    def driver(self):
        curves = self._curves()
        load, _ = self._pair_dc
        near, slopes = {}, {}
        for a, b in PAIR_STATES:
            volts = solve_dc([curves[f"{a}{b}"], curves[f"{b}{a}"]], load)
            near[(a, b)] = tuple(float(v) for v in volts)
            slopes[(a, b)] = curves[f"{a}{b}"].conductance(volts[0])
            curves[f"{b}{a}"].conductance(volts[1])
        conductance = float(np.mean(list(slopes.values())))

        # wire 0 source current in each state, with the mean and with its own conductance
        current = {s: curves[f"{s[0]}{s[1]}"].current(near[s][0])[0] for s in PAIR_STATES}
        linear = {s: current[s] + conductance * near[s][0] for s in PAIR_STATES}
        switched = {s: current[s] + slopes[s] * near[s][0] for s in PAIR_STATES}
        return PairDriver(conductance, Drive.from_states(linear), Drive.from_states(slopes),
                          Drive.from_states(switched), near)

    @cached_property
    def unit_edges(self):
        """{unit: {(on, other bit): UnitEdge}} from the measured edges, or mirrored ramps without them."""
        tx = self.transmit
        edges = {}
        for unit in parameters.UNITS:
            edges[unit] = {}
            for name in parameters.UNIT_EDGES:
                on, other = name.startswith("on"), int(name[-1])
                if tx.unit_edges is None:
                    edges[unit][(on, other)] = UnitEdge.ramp(self.edge, on)
                else:
                    fraction = tx.unit_edges[unit][name]
                    time = tx.unit_edge_start + np.arange(len(fraction)) * tx.unit_edge_step
                    edges[unit][(on, other)] = UnitEdge(time, fraction, on)
        return edges

    @cached_property
    def clock_driver(self):
        curves = self._curves()
        near, far = self._ends(1, [0.0], pads=False)
        load, _ = reduced_load(self.clock_line, self.length, near[0].real, far[0].real)
        levels = [solve_dc([curves[state]], load)[0] for state in ("00", "11")]
        slopes = [curves[state].conductance(v) for state, v in zip(("00", "11"), levels)]
        current = [curves[state].current(v)[0] for state, v in zip(("00", "11"), levels)]
        conductance = float(np.mean(slopes))
        linear = tuple(float(i + conductance * v) for i, v in zip(current, levels))
        if linear[1] <= linear[0]:
            raise ParameterError("driver_current[11] does not drive the clock above driver_current[00]")
        switched = tuple(float(i + g * v) for i, g, v in zip(current, slopes, levels))
        return ClockDriver(conductance, linear, tuple(slopes), switched)

    # -------------------------------------------------------------------------
    # Periodic steady state
    # -------------------------------------------------------------------------

    def bit_waveform(self, bits, shift=0.0):
        """Repeating bits with linear edges, mid-steps at n UI + shift, one period."""
        bits = np.asarray(bits, dtype=float)
        samples = bits.size * self.samples_per_ui
        f = np.fft.rfftfreq(samples, TIME_STEP)
        harmonics = np.fft.fft(bits)[np.arange(f.size) % bits.size]
        spectrum = pulse_spectrum(f, self.edge) * np.exp(-2j * np.pi * f * shift) * harmonics
        return np.fft.irfft(spectrum / TIME_STEP, samples)

    def unit_waveform(self, unit, bits, other, shift=0.0):
        """Fraction on of one unit over one period of repeating bits, edges at n UI + shift.

        Each edge is the unit's measured edge for its direction and for the
        driver's other data bit in the same slot.
        """
        bits, other = np.asarray(bits, dtype=int), np.asarray(other, dtype=int)
        period = bits.size * UI
        t = np.arange(bits.size * self.samples_per_ui) * TIME_STEP
        slot = np.floor((t - shift) / UI + 1e-9).astype(int) % bits.size
        wave = bits[slot].astype(float)
        for k in np.flatnonzero(bits != np.roll(bits, 1)):
            edge = self.unit_edges[unit][(bool(bits[k]), int(other[k]))]
            wave += edge.residual(fold(t - k * UI - shift, period))
        return wave

    def _odd_shift(self, code):
        """Odd units' delay at a code beyond code zero's, which their measured edges hold."""
        return self._modal_delay(code) - self.transmit.modal_delay[0]

    def unit_waves(self, a_bits, b_bits, codes):
        """Fraction on of E0, E1, O0 and O1 of both wires, each (codes, wires, samples).

        Wire 0's units follow a, b, a_d and not b_d, and wire 1's b, a, b_d and
        not a_d, where d marks the modal delay of the code.
        """
        a, b = np.asarray(a_bits, dtype=int), np.asarray(b_bits, dtype=int)
        even = {"E0": np.stack([self.unit_waveform("E0", a, b), self.unit_waveform("E0", b, a)]),
                "E1": np.stack([self.unit_waveform("E1", b, a), self.unit_waveform("E1", a, b)])}
        odd = {"O0": [], "O1": []}
        for code in codes:
            shift = self._odd_shift(code)
            odd["O0"].append([self.unit_waveform("O0", a, b, shift), self.unit_waveform("O0", b, a, shift)])
            odd["O1"].append([self.unit_waveform("O1", 1 - b, a, shift),
                              self.unit_waveform("O1", 1 - a, b, shift)])
        count = len(odd["O0"])
        waves = {unit: np.broadcast_to(wave, (count,) + wave.shape) for unit, wave in even.items()}
        waves.update({unit: np.array(wave) for unit, wave in odd.items()})
        return waves

    def _network(self, line, samples, conductance):
        key = (line.wires, samples)
        if key not in self._networks:
            f = np.fft.rfftfreq(samples, TIME_STEP)
            f = f[f <= BAND].copy()
            f[0] = DC_FREQUENCY
            near, far = self._ends(line.wires, f, conductance)
            self._networks[key] = network_transfer(line, self.length, f, near, far)
        return self._networks[key]

    def steady_state(self, line, source, conductance, mean):
        """Near-end and far-end volts of a periodic drive, each (..., wires, samples).

        source and conductance are the Norton currents and conductances against
        time over one period. The network holds the mean conductance, and the
        rest of the conductance is solved by iteration as a current, (conductance
        - mean) times the pad voltage, which converges because it is a small part
        of the load. A conductance of None holds the mean throughout.
        """
        samples = source.shape[-1]
        transfer = self._network(line, samples, mean)
        bins = transfer.shape[0]
        wires = line.wires

        def solve(current):
            spectrum = np.fft.rfft(current, axis=-1)[..., :bins]
            volts = np.einsum("fvn,...nf->...vf", transfer, spectrum)
            full = np.zeros(volts.shape[:-1] + (samples // 2 + 1,), dtype=complex)
            full[..., :bins] = volts
            return np.fft.irfft(full, samples, axis=-1)

        volts = solve(source)
        if conductance is not None:
            for _ in range(SWITCH_ITERATIONS):
                update = solve(source - (conductance - mean) * volts[..., :wires, :])
                change = np.max(np.abs(update - volts))
                volts = update
                if change < SWITCH_TOLERANCE:
                    break
            else:
                raise ParameterError("the switched driver's conductance swings too far for the "
                                     f"steady-state iteration ({SWITCH_ITERATIONS} steps)")
        return volts[..., :wires, :], volts[..., wires:, :]

    def pair_steady_state(self, a_bits, b_bits, codes, model=None):
        """Near-end and far-end volts of the pair alone on repeating bits, (codes, wires, samples).

        Time zero is the launch mid-step of bit 0. model names the driver model,
        the link's own by default.
        """
        model = model or self.driver_model
        if model not in DRIVERS:
            raise ValueError(f"driver model must be one of {', '.join(DRIVERS)}, got {model!r}")
        driver = self.driver
        units = self.unit_waves(a_bits, b_bits, list(codes))
        if model == "switched":
            source = driver.switched_source.units(**self._unit_arguments(units))
            conductance = driver.switched_conductance.units(**self._unit_arguments(units))
        else:
            source = driver.source.units(**self._unit_arguments(units))
            conductance = None
        return self.steady_state(self.pair_line, source, conductance, driver.conductance)

    @staticmethod
    def _unit_arguments(units):
        return {unit.lower(): wave for unit, wave in units.items()}

    def _modal_delay(self, code):
        if isinstance(code, bool) or not (isinstance(code, (int, np.integer))
                                          and 0 <= code < parameters.MODAL_CODES):
            raise ValueError(f"modal code must be 0 to {parameters.MODAL_CODES - 1}, got {code!r}")
        return self.transmit.modal_delay[code]

    @staticmethod
    def _closed(wave):
        """Time axis and samples of one period with the first sample repeated at the end."""
        t = np.arange(wave.shape[-1] + 1) * TIME_STEP
        return t, np.concatenate([wave, wave[..., :1]], axis=-1)

    def _sample(self, wave, instants):
        t, closed = self._closed(wave)
        return np.interp(np.mod(instants, t[-1]), t, closed)

    def _crossings(self, wave, level):
        t, closed = self._closed(wave)
        return crossing_times(t, closed, level)

    # -------------------------------------------------------------------------
    # Pulse responses of the linear driver
    # -------------------------------------------------------------------------

    @cached_property
    def pair_transfer(self):
        near, far = self._ends(2, self.frequencies, self.driver.conductance)
        return network_transfer(self.pair_line, self.length, self.frequencies, near, far)[:, 2:, :]

    @cached_property
    def bus_transfer(self):
        wires = self.bus_line.wires
        near, far = self._ends(wires, self.frequencies, self.driver.conductance)
        return network_transfer(self.bus_line, self.length, self.frequencies, near, far)[:, wires:, :]

    @cached_property
    def _unit_pulses(self):
        """Spectrum of each unit's one-UI pulse with the other bit low; O1's is the pulse it turns off for."""
        f, edges = self.frequencies, self.unit_edges
        pulses = {unit: unit_pulse_spectrum(edges[unit][(True, 0)], edges[unit][(False, 0)], f)
                  for unit in ("E0", "E1", "O0")}
        pulses["O1"] = -unit_pulse_spectrum(edges["O1"][(False, 0)], edges["O1"][(True, 0)], f)
        return pulses

    def bit_responses(self, code, on_bus=False, fitted=False):
        """Far-end volts of every bit's unit pulse at every far-end wire, (bits, wires, time).

        The linear driver drives the pulse, launched with its mid-step at time
        zero. Bit 2k is a of pair k and bit 2k + 1 is its b, so a wire's own bit
        has the wire's index. With fitted, the drive is the least-squares fit
        without the product term.
        """
        key = (code, on_bus, fitted)
        if key not in self._responses:
            transfer = self.bus_transfer if on_bus else self.pair_transfer
            drive = self.driver.source.fitted if fitted else self.driver.source
            f = self.frequencies
            pulses = self._unit_pulses
            late = np.exp(-2j * np.pi * f * self._odd_shift(code))
            own = drive.even * pulses["E0"] + drive.odd * pulses["O0"] * late
            partner = drive.even * pulses["E1"] - drive.odd * pulses["O1"] * late
            wires = transfer.shape[-1]
            currents = np.zeros((wires, wires, f.size), dtype=complex)
            for k in range(0, wires, 2):
                currents[k, k] = currents[k + 1, k + 1] = own
                currents[k, k + 1] = currents[k + 1, k] = partner
            spectra = np.einsum("fwn,bnf->bwf", transfer, currents) * np.exp(-2j * np.pi * f * LEAD)
            full = np.zeros(spectra.shape[:-1] + (self.count // 2 + 1,), dtype=complex)
            full[..., :f.size] = spectra
            self._responses[key] = np.fft.irfft(full / TIME_STEP, self.count)
        return self._responses[key]

    # -------------------------------------------------------------------------
    # DC levels
    # -------------------------------------------------------------------------

    def dc_levels(self):
        """Near-end and far-end DC volts of both wires in each pair state (a, b)."""
        _, through = self._pair_dc
        near = self.driver.near
        return {"near": dict(near),
                "far": {state: tuple(float(v) for v in through @ near[state]) for state in PAIR_STATES}}

    def thresholds(self):
        """Mid of each wire's four far-end DC levels."""
        far = self.dc_levels()["far"]
        return tuple(float(np.mean([far[s][w] for s in PAIR_STATES])) for w in (0, 1))

    # -------------------------------------------------------------------------
    # Pattern eye of the pair
    # -------------------------------------------------------------------------

    def pair_waveforms(self, code, model=None):
        """Far-end volts of the pair alone on PRBS7, one period from bit 0's launch, and the bits."""
        bits = np.array([np.roll(prbs.prbs7(prbs.PRBS7_PERIOD), -shift) for shift in PRBS_SHIFTS])
        _, far = self.pair_steady_state(bits[0], bits[1], [code], model)
        return far[0], bits

    def pattern_eye(self, phase=0.0, code=None, model=None):
        """PRBS7 eye of the pair alone, height at a sampling phase from the eye centre."""
        code = self.trained_code if code is None else code
        waves, bits = self.pair_waveforms(code, model)
        thresholds = self.thresholds()

        crossings = [self._crossings(waves[w], thresholds[w]) for w in (0, 1)]
        widths = [widest_gap(found)[0] / UI for found in crossings]
        _, centre = widest_gap(np.concatenate(crossings))

        # main cursor: the UI in which a bit's own pulse peaks at the eye centre
        own = self.bit_responses(code)[0, 0]
        slots = np.arange(self.count // self.samples_per_ui)
        main = int(slots[np.argmax(np.interp(centre + slots * UI, self.time, own))])

        instants = centre + phase + (np.arange(bits.shape[1]) + main) * UI
        heights = []
        for wire in (0, 1):
            samples = self._sample(waves[wire], instants)
            heights.append(float(samples[bits[wire] == 1].min() - samples[bits[wire] == 0].max()))
        worst = worst_wire(heights)
        return PatternEye(heights[worst], tuple(heights), min(widths), tuple(widths), centre,
                          thresholds, code)

    # -------------------------------------------------------------------------
    # Peak-distortion eye of the bus
    # -------------------------------------------------------------------------

    def timing_window(self):
        """Half-width of the sampling window, s: its deterministic part and the whole."""
        rx, budget = self.receive, self.budget
        step = float(np.max(np.abs(np.diff(rx.clock_delay))))
        deterministic = (step + budget.phase_error
                         + (budget.duty_cycle_error + rx.clock_duty_change) / 2
                         + rx.slicer_aperture / 2)
        return deterministic, deterministic + budget.q * budget.random_jitter

    @cached_property
    def _nonlinearity(self):
        dc = self.pair_transfer[0].real
        product = abs(self.driver.source.product) / 4 * abs(dc[0, 0] + dc[0, 1])
        if self.driver_model == "linear":
            return product
        code = self.trained_code
        lost = max(self._own_eye(code, "linear", level) - self._own_eye(code, "switched", level)
                   for level in (0, 1)) / 2
        return max(product, lost)

    def _own_eye(self, code, model, level):
        """PRBS7 eye height of wire 0 at the eye centre with its partner held at level, V."""
        bits = np.roll(prbs.prbs7(prbs.PRBS7_PERIOD), -PRBS_SHIFTS[0])
        _, far = self.pair_steady_state(bits, np.full(bits.size, level), [code], model)
        own = self.bit_responses(code)[0, 0]
        slots = np.arange(self.count // self.samples_per_ui)
        centre = self.eye_centre
        main = int(slots[np.argmax(np.interp(centre + slots * UI, self.time, own))])
        samples = self._sample(far[0, 0], centre + (np.arange(bits.size) + main) * UI)
        return float(samples[bits == 1].min() - samples[bits == 0].max())

    def nonlinearity(self):
        """Driver nonlinearity on each side of the eye, V.

        The pulses of the peak-distortion eye come from the linear driver fitted
        without the product term, which leaves each level within a quarter of the
        product term. With the switched driver the item is the larger of that and
        half the eye height that the switched conductance costs a wire on PRBS7
        with its partner held low or high, so that none of the partner's
        crosstalk, which the switched driver gives in full, is counted here.
        """
        return self._nonlinearity

    def voltage_budget(self):
        """Taken off the eye height, V: its deterministic part and the whole.

        Residual offset and driver nonlinearity count on each side of the eye,
        the rail droop once for both sides, and the slicer noise at the target
        BER on each side. The crosstalk is not here: it enters the height at
        each instant (peak_distortion), and the off units' current is held in
        the measured levels.
        """
        deterministic = sum(self._voltage_sides())
        return deterministic, deterministic + 2 * self.budget.q * self.budget.slicer_noise

    def _voltage_sides(self):
        """Deterministic voltage items of the one side and of the zero side, V."""
        rx, tx = self.receive, self.transmit
        offset = max(rx.trim_step_positive, rx.trim_step_negative) / 2
        far = self.dc_levels()["far"]
        droop = self.rail_droop
        one = offset + self.nonlinearity() + far[(1, 1)][0] / tx.vdrv * droop.sag
        zero = offset + self.nonlinearity() + far[(0, 0)][0] / tx.vdrv * droop.rise
        return one, zero

    def droop_line(self):
        """Swing that the rail droop takes, V: the one's level at the lowest rail and the
        zero's at the highest, each level taken in proportion to VDRV."""
        far = self.dc_levels()["far"]
        droop = self.rail_droop
        return (far[(1, 1)][0] * droop.sag + far[(0, 0)][0] * droop.rise) / self.transmit.vdrv

    # -------------------------------------------------------------------------
    # Rail droop and off-current
    # -------------------------------------------------------------------------

    def pair_currents(self, a_bits, b_bits, code):
        """Current of both drivers into their pads on repeating bits, (wires, samples), A."""
        units = self._unit_arguments(self.unit_waves(a_bits, b_bits, [code]))
        driver = self.driver
        source = driver.switched_source.units(**units)
        conductance = driver.switched_conductance.units(**units)
        near, _ = self.steady_state(self.pair_line, source, conductance, driver.conductance)
        return (source - conductance * near)[0]

    @cached_property
    def rail_droop(self):
        """VDRV at the drivers, eight wires on PRBS7 at code zero as in the droop bench.

        Each wire's pull-up carries its pad current from the rail, and the rail
        sits behind the package's resistance and inductance with the
        decoupling's capacitance and series resistance across it. Wire w of
        pair p starts its PRBS7 16 p + 64 w bits on.
        """
        sequence = prbs.prbs7(prbs.PRBS7_PERIOD)
        total = 0.0
        for pair in range(self.bus_line.wires // 2):
            first = DROOP_PAIR_SHIFT * pair
            a, b = (np.roll(sequence, -(first + DROOP_WIRE_SHIFT * wire)) for wire in (0, 1))
            total = total + self.pair_currents(a, b, 0).sum(axis=0)
        volts = rail_ripple(total)
        return RailDroop(volts, float(np.ptp(volts)), float(-volts.min()), float(volts.max()),
                         float(total.mean()))

    @cached_property
    def off_current(self):
        """Swing that the off units' current takes at the far end, from the driver's curves.

        At a pad voltage the four curves split into the units' parts, all four
        units off (B), an even unit on (E) and an odd unit on (O): state 00 is
        B + O, 01 is B + E, 10 is B + E + 2 O and 11 is B + 2 E + O. B is
        shared between the units in proportion to E and O. A zero has E0, E1
        and O0 off at the low level, a one O1 at the high level, and their
        difference goes to the far end through both wires together.
        """
        curves = self._curves()
        near = self.driver.near

        def parts(volts):
            current = {state: curves[state].current(volts)[0] for state in STATES}
            odd = (current["10"] - current["01"]) / 2
            even = (current["11"] - current["00"]) / 2
            off = current["00"] - odd
            return off * even / (2 * (even + odd)), off * odd / (2 * (even + odd)), even

        even_off, odd_off, even_on = parts(near[(0, 0)][0])
        low = 2 * even_off + odd_off
        high = parts(near[(1, 1)][0])[1]
        dc = self.pair_transfer[0].real
        return OffCurrent(float((dc[0, 0] + dc[0, 1]) * (low - high)), float(even_off / (even_on + even_off)),
                          float(low), float(high))

    # -------------------------------------------------------------------------
    # Peak-distortion eye of the bus
    # -------------------------------------------------------------------------

    def _cursor_instants(self, code):
        """First sample of the two-UI span of instants, one UI before the bus's own pulses peak."""
        responses = self.bit_responses(code, on_bus=True, fitted=True)
        wires = responses.shape[0]
        own = responses[np.arange(wires), np.arange(wires)]
        return int(np.argmax(own.mean(axis=0))) - self.samples_per_ui

    def _cursors(self, code, start):
        """Every bit's cursors at the UI of instants from start, (bits, wires, cursors, instants)."""
        responses = self.bit_responses(code, on_bus=True, fitted=True)
        wires = responses.shape[0]
        return np.roll(responses, -start, axis=-1).reshape(wires, wires, -1, self.samples_per_ui)

    def isi_heights(self, code):
        """Each wire's own-pulse peak-distortion height against the sampling instant, (wires, instants).

        The instants span one UI either side of the peak of the bus's own
        pulses, in seconds after the data launch mid-step.
        """
        first = self._cursor_instants(code)
        heights = []
        for start in (first, first + self.samples_per_ui):
            cursors = self._cursors(code, start)
            wires = cursors.shape[0]
            own = cursors[np.arange(wires), np.arange(wires)]
            heights.append(own[:, 0] - np.abs(own[:, 1:]).sum(axis=1))
        instants = self.time[first] + np.arange(2 * self.samples_per_ui) * TIME_STEP
        return np.concatenate(heights, axis=1), instants

    def _neighbour_bits(self, wire, wires):
        pair = wire // 2
        return [bit for bit in range(wires) if bit // 2 != pair]

    def neighbour_crosstalk(self, code):
        """Peak distortion of the other pairs' bits on each wire, (wires, instants), V."""
        first = self._cursor_instants(code)
        parts = []
        for start in (first, first + self.samples_per_ui):
            cursors = self._cursors(code, start)
            wires = cursors.shape[0]
            parts.append(np.array([np.abs(cursors[self._neighbour_bits(wire, wires), wire]).sum(axis=(0, 1))
                                   for wire in range(wires)]))
        return np.concatenate(parts, axis=1)

    def partner_deviations(self, code):
        """Each quiet victim's far-end deviation from its quiet level, partner on PRBS7.

        Shape (victims, levels, bits, instants of one UI). The switched driver
        holds every unit with its own edges, so the exchange glitch is in it
        once. Bit n's instant k lies k time steps after its launch mid-step.
        """
        key = ("partner", code)
        if key not in self._responses:
            sequence = prbs.prbs7(prbs.PRBS7_PERIOD)
            found = np.zeros((2, 2, sequence.size, self.samples_per_ui))
            for level in (0, 1):
                quiet = self.quiet_levels(level)
                steady = np.full(sequence.size, level)
                for victim, (a, b) in enumerate(((steady, sequence), (sequence, steady))):
                    _, far = self.pair_steady_state(a, b, [code])
                    found[victim, level] = (far[0, victim] - quiet[victim]).reshape(sequence.size, -1)
            self._responses[key] = found
        return self._responses[key]

    def _at_instants(self, values, instants):
        """Values of one UI (..., instants of one UI) at instants after the launch, modulo the UI."""
        index = np.rint(np.mod(instants, UI) / TIME_STEP).astype(int) % self.samples_per_ui
        return values[..., index]

    def partner_crosstalk(self, code, instants):
        """Closure of the eye by the partner at each instant, (victims, instants), V.

        A zero is lifted by the most that the partner pushes a victim held low,
        and a one pulled down by the most that it pulls a victim held high.
        """
        deviation = self.partner_deviations(code)
        lift = np.maximum(deviation[:, 0].max(axis=1), 0.0)
        drop = np.maximum(-deviation[:, 1].min(axis=1), 0.0)
        return self._at_instants(lift + drop, instants)

    def crosstalk(self, code, instants=None):
        """Closure of each wire's eye by all seven aggressors at each instant, (wires, instants), V."""
        if instants is None:
            _, instants = self.isi_heights(code)
        neighbours = self.neighbour_crosstalk(code)
        partner = self.partner_crosstalk(code, instants)
        wires = neighbours.shape[0]
        return neighbours + partner[np.arange(wires) % 2]

    def peak_distortion(self, code):
        """Each wire's worst-case height against the sampling instant, (wires, instants).

        The main cursor is taken at each instant, every other cursor of the
        wire's own bit counts against it, and the crosstalk of all seven
        aggressors at that instant is taken off once.
        """
        isi, instants = self.isi_heights(code)
        return isi - self.crosstalk(code, instants), instants

    def edge_slope(self, code):
        """Mean slope of the pair's PRBS7 waveforms at their threshold crossings, V/s."""
        waves, _ = self.pair_waveforms(code)
        thresholds = self.thresholds()
        slopes = []
        for wire in (0, 1):
            t, closed = self._closed(waves[wire])
            found = self._crossings(waves[wire], thresholds[wire])
            gradient = np.gradient(closed, t)
            slopes.extend(np.abs(np.interp(found, t, gradient)))
        return float(np.mean(slopes))

    def crosstalk_jitter(self, code, crossing):
        """Crosstalk at the threshold crossing over the edge's slope, s, worst wire, each side.

        crossing is the instant of the wires' threshold crossing. The victim is
        taken quiet low and quiet high and the larger deviation kept.
        """
        deviation = self.partner_deviations(code)
        partner = self._at_instants(np.abs(deviation).max(axis=(1, 2)), np.array([crossing]))[:, 0]
        first = self._cursor_instants(code)
        instants = self.time[first] + np.arange(2 * self.samples_per_ui) * TIME_STEP
        index = int(np.argmin(np.abs(instants - crossing)))
        neighbours = self.neighbour_crosstalk(code)[:, index]
        wires = neighbours.shape[0]
        return float(np.max(neighbours + partner[np.arange(wires) % 2]) / self.edge_slope(code))

    def bus_eye(self, code=None):
        """Peak-distortion eye of the worst wire of the bus, with both budgets."""
        code = self.trained_code if code is None else code
        isi, instants = self.isi_heights(code)
        crosstalk = self.crosstalk(code, instants)
        heights = isi - crosstalk
        worst = heights.min(axis=0)
        centre = open_centre(worst)

        deterministic, window = self.timing_window()
        reach = int(round(window / TIME_STEP))
        inside = np.arange(max(0, centre - reach), min(worst.size, centre + reach + 1))
        by_wire = heights[:, inside].min(axis=1)
        wire = worst_wire(by_wire)
        raw = float(by_wire[wire])
        at = inside[np.argmin(heights[wire, inside])]
        _, voltage = self.voltage_budget()

        # width: instants whose whole clock window keeps the own-pulse eye open
        # after the voltage budget, less the crosstalk's jitter on both edges
        shut = np.pad((isi.min(axis=0) - voltage <= 0).astype(float), reach, constant_values=1)
        open_width = np.count_nonzero(np.convolve(shut, np.ones(2 * reach + 1), mode="valid") == 0) * TIME_STEP
        jitter = self.crosstalk_jitter(code, instants[centre] + UI / 2)
        width = max(open_width - 2 * jitter, 0.0)

        tub = self.bathtub(code)
        return BusEye(raw - voltage, width / UI, wire, raw, tuple(float(h) for h in by_wire),
                      float(np.mod(instants[centre], UI)), window, voltage, self.nonlinearity(),
                      tub.ber_log10, code, float(crosstalk[wire, at]), jitter, open_width / UI,
                      self.droop_line(), self.off_current.line)

    # -------------------------------------------------------------------------
    # Bathtub
    # -------------------------------------------------------------------------

    def bathtub(self, code=None):
        """log10 BER of every wire against the sampling instant, from convolved distributions.

        At each instant the other cursors of the wire's own bit and every
        cursor of the other pairs' bits are two-level distributions, and the
        partner's deviation over its PRBS7 pattern is taken as found, held low
        for the zeros and high for the ones. Their convolution is taken with
        the Gaussian slicer noise against each side's margin less its
        deterministic voltage items, and the result with the Gaussian random
        jitter of the clock. The BER is the worst wire's at the worst instant
        of the clock's deterministic window around the eye centre.
        """
        code = self.trained_code if code is None else code
        key = ("bathtub", code)
        if key in self._responses:
            return self._responses[key]
        budget, step = self.budget, BATHTUB_BIN
        heights, instants = self.peak_distortion(code)
        centre = open_centre(heights.min(axis=0))
        half = self.samples_per_ui // 2
        chosen = np.arange(centre - half, centre + half + 1, BATHTUB_STEP)
        chosen = chosen[(chosen >= 0) & (chosen < instants.size)]
        taken = instants[chosen]

        first = self._cursor_instants(code)
        responses = self.bit_responses(code, on_bus=True, fitted=True)
        wires = responses.shape[0]
        columns = first + chosen
        count = responses.shape[-1] // self.samples_per_ui
        deviation = self.partner_deviations(code)
        one_side, zero_side = self._voltage_sides()

        results = []
        for wire in range(wires):
            bits = [wire] + self._neighbour_bits(wire, wires)
            cursors = []
            for bit in bits:
                for k in range(-count // 2, count // 2):
                    if bit == wire and k == 0:
                        continue
                    values = responses[bit, wire, np.mod(columns + k * self.samples_per_ui, responses.shape[-1])]
                    if np.max(np.abs(values)) >= step / 2:
                        cursors.append(values)
            main = responses[wire, wire, columns]

            victim = wire % 2
            lifts = self._at_instants(deviation[victim, 0], taken).T      # (instants, patterns)
            drops = self._at_instants(deviation[victim, 1], taken).T
            sides = [side_error(drops, cursors, main / 2 - one_side, budget.slicer_noise, step),
                     side_error(-lifts, cursors, main / 2 - zero_side, budget.slicer_noise, step)]
            results.append(log_sum(np.stack(sides), axis=0) - math.log(2))
        log_ber = np.array(results)

        # random jitter of the sampling clock
        sigma = budget.random_jitter
        if sigma > 0:
            spacing = BATHTUB_STEP * TIME_STEP
            taps = np.arange(-int(np.ceil(6 * sigma / spacing)), int(np.ceil(6 * sigma / spacing)) + 1)
            weights = np.exp(-0.5 * (taps * spacing / sigma) ** 2)
            log_weights = np.log(weights / weights.sum())
            padded = np.pad(log_ber, ((0, 0), (taps.size // 2, taps.size // 2)), mode="edge")
            log_ber = np.array([[log_sum(padded[w, i:i + taps.size] + log_weights)
                                 for i in range(taken.size)] for w in range(wires)])

        deterministic, _ = self.timing_window()
        offsets = taken - instants[centre]
        window = np.abs(offsets) <= deterministic + 1e-15
        per_wire = log_ber[:, window].max(axis=1)
        wire = int(np.argmax(per_wire))
        tub = Bathtub(offsets, log_ber / math.log(10), deterministic, float(per_wire[wire] / math.log(10)), wire)
        self._responses[key] = tub
        return tub

    # -------------------------------------------------------------------------
    # Quiet-victim crosstalk
    # -------------------------------------------------------------------------

    def toggle_waveforms(self, codes, level=0):
        """Far-end volts of both wires with one wire toggling 1010 and the other held at level.

        Shape (toggling wire, codes, wires, samples) over one 2 UI period from the
        launch of the toggling wire's first one.
        """
        toggle, quiet = np.array([1, 0]), np.array([level, level])
        codes = list(codes)
        return np.array([self.pair_steady_state(toggle, quiet, codes)[1],
                         self.pair_steady_state(quiet, toggle, codes)[1]])

    def quiet_victim_waveforms(self, codes, level=0):
        """Far-end volts of each quiet victim while its partner toggles, (codes, victims, samples)."""
        waves = self.toggle_waveforms(codes, level)
        return np.stack([waves[1, :, 0], waves[0, :, 1]], axis=1)

    def quiet_levels(self, level=0):
        """Each victim's far-end level with its own bit at level, mean over the partner's bit."""
        far = self.dc_levels()["far"]
        return (float((far[(level, 0)][0] + far[(level, 1)][0]) / 2),
                float((far[(0, level)][1] + far[(1, level)][1]) / 2))

    def fext_table(self, codes=range(parameters.MODAL_CODES), level=0):
        """Peak crosstalk of both victims at each code, V, (codes, victims)."""
        waves = self.quiet_victim_waveforms(codes, level)
        quiet = np.array(self.quiet_levels(level))
        return np.max(np.abs(waves - quiet[None, :, None]), axis=-1)

    def fext(self, code, level=0):
        """Peak far-end crosstalk on each quiet victim, partner toggling 1010."""
        peaks = self.fext_table([code], level)[0]
        return Fext(tuple(float(p) for p in peaks), float(peaks[worse_victim(peaks)]))

    def fext_ratio(self):
        """Peak crosstalk at the trained code over that at code zero, worse victim and worse quiet level.

        Each quiet level is held to its own code-zero value, as the fext bench holds the transistors.
        """
        code = self.trained_code
        return max(self.fext(code, level).worse / self.fext(0, level).worse for level in (0, 1))

    def same_sign(self, codes, level=0):
        """Far-end part of each quiet victim's crosstalk that keeps its sign, V, (codes, victims).

        The victim's deviation from its quiet level after the partner's rising
        and falling edges, each aligned at the partner's far-end crossing of its
        own mean, is averaged. The value of largest magnitude is returned.
        """
        waves = self.toggle_waveforms(codes, level)
        quiet = self.quiet_levels(level)
        offsets = np.arange(-self.samples_per_ui // 2, self.samples_per_ui // 2) * TIME_STEP
        parts = np.zeros((waves.shape[1], 2))
        for victim in (0, 1):
            partner = 1 - victim
            for index in range(waves.shape[1]):
                toggling = waves[partner, index, partner]
                edges = self._crossings(toggling, toggling.mean())
                if edges.size != 2:
                    raise ValueError(f"partner wire {partner} crosses its mean {edges.size} times a "
                                     "period, 2 expected")
                deviation = waves[partner, index, victim] - quiet[victim]
                mean = (self._sample(deviation, edges[0] + offsets) + self._sample(deviation, edges[1] + offsets)) / 2
                parts[index, victim] = mean[np.argmax(np.abs(mean))]
        return parts

    # -------------------------------------------------------------------------
    # Modal training
    # -------------------------------------------------------------------------

    @property
    def reference(self):
        rx = self.receive
        return rx.reference_short if short_tap(self.length_mm) else rx.reference_long

    def trim_threshold(self, code):
        """Slicer threshold at a trim code, V."""
        rx = self.receive
        if abs(code) > TRIM_CODES:
            raise TrainingError(f"trim code {code} is beyond the trim DAC's {TRIM_CODES}")
        step = rx.trim_step_positive if code >= 0 else rx.trim_step_negative
        return self.reference + rx.slicer_offset + code * step

    def trim_thresholds(self, codes):
        """Slicer thresholds at an array of trim codes, V."""
        rx = self.receive
        codes = np.asarray(codes)
        steps = np.where(codes >= 0, rx.trim_step_positive, rx.trim_step_negative)
        return self.reference + rx.slicer_offset + codes * steps

    def quiet_code(self, level):
        """Lowest trim code whose threshold sits at or above a level (the flip code)."""
        for code in range(-TRIM_CODES, TRIM_CODES + 1):
            if self.trim_threshold(code) >= level:
                return code
        raise TrainingError(f"quiet level {level * 1e3:.1f} mV is beyond the trim DAC's reach")

    def quadrature_code(self):
        """Quadrature rx_clock_delay code nearest the crossing of a toggling wire.

        Each wire toggles 1010 alone at modal code 0, as CROSSING runs before
        MODAL, and the crossings of both wires through their thresholds are
        averaged modulo the UI. Returns the code and the crossing's phase.
        """
        waves = self.toggle_waveforms([0])
        thresholds = self.thresholds()
        phases = []
        for wire in (0, 1):
            phases.extend(np.mod(self._crossings(waves[wire, 0, wire], thresholds[wire]), UI))
        crossing = circular_mean(phases)
        offsets = np.abs(fold(self._instants() - crossing))
        return int(np.argmin(offsets)), crossing

    def search_flip(self, volts, low, bits, noise, rng):
        """One slicer search of MODAL: successive approximation over 2**bits codes from low upwards.

        Each step sets its bit where more than half of MODAL_SAMPLES noisy
        decisions read one, so the search ends on the highest code below the
        flip. Returns that code and the flip point in quarter codes from the
        last step's count, each shaped like volts and low broadcast together.
        """
        volts, low = np.broadcast_arrays(np.asarray(volts, dtype=float), np.asarray(low, dtype=int))
        found = np.zeros(low.shape, dtype=int)
        for bit in range(bits - 1, -1, -1):
            trial = found | (1 << bit)
            thresholds = self.trim_thresholds(np.clip(low + trial, -TRIM_CODES, TRIM_CODES))
            decided = volts[..., None] + noise * rng.standard_normal(low.shape + (MODAL_SAMPLES,))
            ones = np.count_nonzero(decided > thresholds[..., None], axis=-1)
            if bit == 0:
                point = flip_point(low + trial, ones)
            found = np.where(ones > MODAL_SAMPLES // 2, trial, found)
        return np.clip(low + found, -TRIM_CODES, TRIM_CODES), point

    def search_deviation(self, samples, held, offset, noise, rng):
        """Deviation of a slicer's flip point from its quiet level at every modal code, eighths of a trim code.

        samples are the victim's volts at the slicer's instant with the partner
        toggling, (codes, ...); held are its volts with the partner held low
        and held high, (2, ...); offset is OFFSET's code at the victim's level,
        (...). The quiet level is the sum of the two held flip points in
        quarter codes, their mean in eighths. Code 0 searches 32 codes from 16
        below it, and every later code 4 codes from 2 below the last flip code.
        Returns the deviations (codes, ...) and the quiet levels (...), eighths.
        """
        below, bits = QUIET_SEARCH
        quiet = sum(self.search_flip(volts, np.clip(offset - below, -TRIM_CODES, TRIM_CODES), bits, noise, rng)[1]
                    for volts in held)

        below, bits = FIRST_SEARCH
        low = np.clip(((quiet + 4) >> 3) - below, -TRIM_CODES, TRIM_CODES)
        deviations = []
        for volts in samples:
            code, point = self.search_flip(volts, low, bits, noise, rng)
            deviations.append(np.minimum(np.abs(2 * point - quiet), DEVIATION_LIMIT))
            below, bits = TRACK_SEARCH
            low = np.clip(code - below, -TRIM_CODES, TRIM_CODES)
        return np.array(deviations), quiet

    def train(self, seed=TRAINING_SEED, sample_offset=0.0):
        """MODAL on the pair: each slicer's flip point against its quiet level, the trim DAC as an ADC.

        Each victim in turn is held quiet low and then quiet high, and both of
        its slicers decide at the quadrature instants. A code's deviation is the
        largest of both victims, levels and slicers. The deviations are summed
        1, 2, 1 over neighbouring codes, and the code kept is the centre of the
        longest run of codes within TIE_DEVIATION of the least sum.
        An aggressor whose victim stays at or below DEAD_DEVIATION at every
        code and level ends training. sample_offset moves the quadrature
        instants from where CROSSING put them, positive later, for a quadrature
        path with a timing error of its own.
        """
        rng = np.random.default_rng(seed)
        quadrature, _ = self.quadrature_code()
        phase = float(np.mod(self._instants()[quadrature] + sample_offset, UI))
        instants = phase + np.array([0, UI])
        far = self.dc_levels()["far"]

        # victims' volts by (level, victim), each slicer on the last axis
        toggled = np.array([[[self._sample(wave, instants) for wave in victims]
                             for victims in self.quiet_victim_waveforms(range(parameters.MODAL_CODES), level)]
                            for level in (0, 1)]).transpose(1, 0, 2, 3)
        held = np.array([[[far[(level, partner)][0], far[(partner, level)][1]] for level in (0, 1)]
                         for partner in (0, 1)])
        offset = np.array([[self.quiet_code(far[(level, level)][victim]) - 1 for victim in (0, 1)]
                           for level in (0, 1)])
        deviations, quiet = self.search_deviation(toggled, np.repeat(held[..., None], 2, axis=-1),
                                                  np.repeat(offset[..., None], 2, axis=-1),
                                                  self.budget.slicer_noise, rng)

        # dead aggressor: its victim is the other wire
        for aggressor in (0, 1):
            if deviations[:, :, 1 - aggressor].max() <= DEAD_DEVIATION:
                raise TrainingError(f"dead aggressor: wire {aggressor} moves its victim by at most "
                                    f"{DEAD_DEVIATION / 8:g} trim codes at every modal code")

        by_level = deviations.max(axis=(2, 3))            # (codes, levels)
        worse = by_level.max(axis=1)
        return Training(pick_least(smoothed(worse), tolerance=TIE_DEVIATION), tuple(float(d) / 8 for d in worse),
                        tuple(tuple(float(d) / 8 for d in by_level[:, level]) for level in (0, 1)),
                        DEAD_DEVIATION / 8,
                        tuple(tuple(float(quiet[level, victim].mean()) / 8 for victim in (0, 1)) for level in (0, 1)),
                        quadrature, phase)

    @cached_property
    def training(self):
        return self.train()

    @property
    def trained_code(self):
        return self.training.code

    # -------------------------------------------------------------------------
    # Sampling phase
    # -------------------------------------------------------------------------

    @cached_property
    def clock_arrival(self):
        """Forwarded clock's mid-step at the driver to its far-pad crossing of its own average, s.

        Rising and falling crossings are averaged modulo the UI.
        """
        driver = self.clock_driver
        clock = self.bit_waveform([1, 0])[None]
        if self.driver_model == "switched":
            low, high = driver.switched_source
            g_low, g_high = driver.switched_conductance
            conductance = g_low + (g_high - g_low) * clock
        else:
            low, high = driver.source
            conductance = None
        source = low + (high - low) * clock
        _, far = self.steady_state(self.clock_line, source, conductance, driver.conductance)
        found = self._crossings(far[0], far[0].mean())
        if found.size != 2:
            raise ValueError(f"forwarded clock crosses its average {found.size} times a period, 2 expected")
        return circular_mean(np.mod(found, UI))

    def _instants(self):
        """In-phase sampling instant of every rx_clock_delay code after the data launch, s."""
        tx, rx = self.transmit, self.receive
        clock = tx.clock_launch + self.clock_arrival + rx.receive_path + rx.slicer_sample_delay
        return clock + np.array(rx.clock_delay) - (QUADRATURE + tx.data_launch)

    @cached_property
    def eye_centre(self):
        return self.pattern_eye().centre

    def sampling_offset(self, code):
        """In-phase sampling instant from the eye centre, s, positive when late."""
        if isinstance(code, bool) or not (isinstance(code, (int, np.integer))
                                          and 0 <= code < parameters.CLOCK_CODES):
            raise ValueError(f"clock code must be 0 to {parameters.CLOCK_CODES - 1}, got {code!r}")
        return float(fold(self._instants()[code] - self.eye_centre))

    def clock_code(self):
        """In-phase code nearest the eye centre, the lower on a tie."""
        return int(np.argmin(np.abs(fold(self._instants() - self.eye_centre))))

    # -------------------------------------------------------------------------
    # All figures
    # -------------------------------------------------------------------------

    def figures(self):
        """Every figure of the model by name, in the unit that the name gives."""
        training = self.training
        fext_zero, fext_trained = self.fext(0), self.fext(training.code)
        high_zero, high_trained = self.fext(0, level=1), self.fext(training.code, level=1)
        same_sign = self.same_sign([0, training.code])
        same_zero, same_trained = (row[worse_victim(np.abs(row))] for row in same_sign)
        pattern = self.pattern_eye()
        eye = self.bus_eye()
        levels = self.dc_levels()
        clock = self.clock_code()
        droop = self.rail_droop
        off = self.off_current
        deterministic, window = self.timing_window()
        return {
            "modal_code": training.code,
            "modal_deviation_codes": training.deviations[training.code],
            "modal_noise_floor_codes": training.noise_floor,
            "quadrature_code": training.quadrature_code,
            "fext_code0_mv": fext_zero.worse * 1e3,
            "fext_trained_mv": fext_trained.worse * 1e3,
            "fext_ratio_low": fext_trained.worse / fext_zero.worse,
            "fext_ratio_high": high_trained.worse / high_zero.worse,
            "fext_ratio": max(fext_trained.worse / fext_zero.worse, high_trained.worse / high_zero.worse),
            "fext_high_code0_mv": high_zero.worse * 1e3,
            "fext_high_trained_mv": high_trained.worse * 1e3,
            "fext_same_sign_code0_mv": same_zero * 1e3,
            "fext_same_sign_trained_mv": same_trained * 1e3,
            "level_low_near_mv": levels["near"][(0, 0)][0] * 1e3,
            "level_high_near_mv": levels["near"][(1, 1)][0] * 1e3,
            "level_low_far_mv": levels["far"][(0, 0)][0] * 1e3,
            "level_high_far_mv": levels["far"][(1, 1)][0] * 1e3,
            "pattern_eye_height_mv": pattern.height * 1e3,
            "pattern_eye_width_ui": pattern.width,
            "bus_eye_height_mv": eye.height * 1e3,
            "bus_eye_width_ui": eye.width,
            "bus_eye_wire": eye.wire,
            "bus_ber_log10": eye.ber_log10,
            "crosstalk_at_sample_mv": eye.crosstalk * 1e3,
            "crosstalk_jitter_ps": eye.crosstalk_jitter * 1e12,
            "crosstalk_width_ui": 2 * eye.crosstalk_jitter / UI,
            "bus_eye_width_before_crosstalk_ui": eye.isi_width,
            "budget_offset_mv": max(self.receive.trim_step_positive, self.receive.trim_step_negative) * 1e3,
            "budget_nonlinearity_mv": 2 * eye.nonlinearity * 1e3,
            "budget_droop_mv": eye.droop * 1e3,
            "budget_noise_mv": 2 * self.budget.q * self.budget.slicer_noise * 1e3,
            "budget_off_current_mv": eye.off_current * 1e3,
            "budget_voltage_mv": eye.voltage * 1e3,
            "budget_timing_window_ps": window * 1e12,
            "budget_timing_deterministic_ps": deterministic * 1e12,
            "rail_droop_pp_mv": droop.peak_to_peak * 1e3,
            "rail_current_ma": droop.current * 1e3,
            "off_current_fraction": off.fraction,
            "clock_code": clock,
            "sample_offset_ps": self.sampling_offset(clock) * 1e12,
        }


# =============================================================================
# Corner figures
# =============================================================================

_LINKS = {}


def corner_link(corner, length_mm=30):
    """Link with both dies characterised at one corner by the block runs, once a process."""
    from lenmodo import dies

    key = (corner.name, str(corner.folder), float(length_mm))
    if key not in _LINKS:
        transmit, receive = dies.characterised(corner)
        _LINKS[key] = Link(transmit, receive, length_mm)
    return _LINKS[key]


def fext_figures(corner, length_mm=30):
    """(trained code, code-zero FEXT, trained FEXT) of the model at one corner, V, worse victim."""
    link = corner_link(corner, length_mm)
    code = link.trained_code
    return code, link.fext(0).worse, link.fext(code).worse


def fext_table(corner, codes, length_mm=30):
    """{code: {"low": V, "high": V, "same_sign": V}} of the model at one corner.

    low and high are the peak far-end crosstalk of the worse victim, held quiet
    low and quiet high while its partner toggles 1010. same_sign is the part
    that keeps its sign on both partner edges with the victim low, the worse
    victim's value of largest magnitude.
    """
    codes = list(codes)
    for code in codes:
        if isinstance(code, bool) or not (isinstance(code, (int, np.integer))
                                          and 0 <= code < parameters.MODAL_CODES):
            raise ValueError(f"modal code must be 0 to {parameters.MODAL_CODES - 1}, got {code!r}")
    link = corner_link(corner, length_mm)
    low = link.fext_table(codes, level=0).max(axis=1)
    high = link.fext_table(codes, level=1).max(axis=1)
    same = link.same_sign(codes, level=0)
    return {int(code): {"low": float(low[index]), "high": float(high[index]),
                        "same_sign": float(same[index, worse_victim(np.abs(same[index]))])}
            for index, code in enumerate(codes)}


def fext_sweep(corner, length_mm=30):
    """fext_table over every modal code."""
    return fext_table(corner, range(parameters.MODAL_CODES), length_mm)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.model",
                                     description="Print the link model's figures for one parameter file.")
    parser.add_argument("parameters", help="JSON file of both dies, as parameters.write() makes it")
    parser.add_argument("--receive", metavar="FILE",
                        help="take the receiving die from this file instead, for dies at different corners")
    parser.add_argument("--length", type=float, default=30, help="channel length, mm")
    parser.add_argument("--driver", choices=DRIVERS, default="switched", help="driver model")
    args = parser.parse_args(argv)

    start = time.process_time()
    transmit, receive = parameters.read(args.parameters)
    if args.receive:
        _, receive = parameters.read(args.receive)
    link = Link(transmit, receive, args.length, driver=args.driver)
    for name, value in link.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {time.process_time() - start:.3g}")


if __name__ == "__main__":
    main()
