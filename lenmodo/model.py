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
MODAL_SAMPLES   = 256          # decisions of each slicer at each modal code
MODAL_MARGIN    = 2            # trim codes above the quiet code where MODAL starts
TRAINING_SEED   = 1
TRIM_CODES      = 63           # magnitude of the sign and 6-bit trim DAC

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


def pick_code(hits):
    """Code with fewest hits; on a tie the centre of the longest run of tied codes.

    The first of equal runs is taken, and the lower of two middle codes.
    """
    hits = np.asarray(hits)
    if hits.ndim != 1 or hits.size == 0 or np.any(hits < 0):
        raise ValueError("hit counts must be a flat list of counts, one a code")
    fewest = np.flatnonzero(hits == hits.min())
    runs = np.split(fewest, np.flatnonzero(np.diff(fewest) > 1) + 1)
    longest = max(runs, key=len)
    return int(longest[(len(longest) - 1) // 2])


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
    ber_log10:     float
    code:          int


class Fext(NamedTuple):
    victims: tuple         # V, wire 0 quiet and wire 1 quiet
    worse:   float         # V


class Training(NamedTuple):
    code:             int
    hits:             tuple     # both victims summed, one a modal code
    victim_hits:      tuple     # (wire 0 quiet, wire 1 quiet), each one a code
    margin:           int       # trim codes above the quiet code
    thresholds:       tuple     # V, each victim's threshold at that margin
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
        return {state: Curve(state, tx.driver_pad_volts, tx.driver_current[state]) for state in STATES}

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
        lost = (self.pattern_eye(code=code, model="linear").height - self.pattern_eye(code=code).height) / 2
        return max(product, lost)

    def nonlinearity(self):
        """Driver nonlinearity on each side of the eye, V.

        The pulses of the peak-distortion eye come from the linear driver fitted
        without the product term, which leaves each level within a quarter of the
        product term. With the switched driver the item is the larger of that and
        half the pattern-eye height that the switched conductance costs.
        """
        return self._nonlinearity

    def voltage_budget(self):
        """Taken off the eye height, V: its deterministic part and the whole.

        Residual offset and driver nonlinearity count on each side of the eye, and
        the slicer noise at the target BER on each side.
        """
        rx = self.receive
        offset = max(rx.trim_step_positive, rx.trim_step_negative) / 2
        deterministic = 2 * offset + 2 * self.nonlinearity()
        return deterministic, deterministic + 2 * self.budget.q * self.budget.slicer_noise

    def peak_distortion(self, code):
        """Each wire's worst-case height against the sampling instant, (wires, instants).

        The main cursor is taken at each instant and every other cursor of every
        bit counts against it. The instants span one UI either side of the peak
        of the bus's own pulses, in seconds after the data launch mid-step.
        """
        responses = self.bit_responses(code, on_bus=True, fitted=True)
        wires = responses.shape[0]
        own = responses[np.arange(wires), np.arange(wires)]
        first = int(np.argmax(own.mean(axis=0))) - self.samples_per_ui
        heights = []
        for start in (first, first + self.samples_per_ui):
            cursors = np.roll(responses, -start, axis=-1).reshape(wires, wires, -1, self.samples_per_ui)
            main = cursors[np.arange(wires), np.arange(wires), 0]
            heights.append(main - (np.abs(cursors).sum(axis=(0, 2)) - np.abs(main)))
        instants = self.time[first] + np.arange(2 * self.samples_per_ui) * TIME_STEP
        return np.concatenate(heights, axis=1), instants

    def bus_eye(self, code=None):
        """Peak-distortion eye of the worst wire of the bus, with both budgets."""
        code = self.trained_code if code is None else code
        heights, instants = self.peak_distortion(code)
        worst = heights.min(axis=0)

        # eye centre: middle of the open span around the best instant
        low = high = int(np.argmax(worst))
        while low > 0 and worst[low - 1] > 0:
            low -= 1
        while high < worst.size - 1 and worst[high + 1] > 0:
            high += 1
        centre = (low + high) // 2

        deterministic, window = self.timing_window()
        reach = int(round(window / TIME_STEP))
        inside = slice(max(0, centre - reach), min(worst.size, centre + reach + 1))
        by_wire = heights[:, inside].min(axis=1)
        wire = worst_wire(by_wire)
        raw = float(by_wire[wire])
        voltage_deterministic, voltage = self.voltage_budget()

        # width: instants whose whole window stays open after the voltage budget
        shut = np.pad((worst - voltage <= 0).astype(float), reach, constant_values=1)
        width = np.count_nonzero(np.convolve(shut, np.ones(2 * reach + 1), mode="valid") == 0)

        # BER at the worst instant of the deterministic window
        reach = int(round(deterministic / TIME_STEP))
        span = np.arange(max(0, centre - reach), min(worst.size, centre + reach + 1))
        at = span[np.argmin(worst[span])]
        slope = np.gradient(worst, TIME_STEP)[at]
        half = (worst[at] - voltage_deterministic) / 2
        sigma = math.hypot(self.budget.slicer_noise, slope / 2 * self.budget.random_jitter)
        ber = log10_q_tail(half / sigma) if sigma > 0 else (-math.inf if half > 0 else 0.0)

        return BusEye(raw - voltage, width * TIME_STEP / UI, wire, raw,
                      tuple(float(h) for h in by_wire), float(np.mod(instants[centre], UI)),
                      window, voltage, self.nonlinearity(), ber, code)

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

    def train(self, seed=TRAINING_SEED, margin_start=MODAL_MARGIN, sample_offset=0.0):
        """MODAL on the pair, both victims' hits summed before the fewest is kept.

        sample_offset moves the quadrature instants from where CROSSING put them,
        positive later, for a quadrature path with a timing error of its own.
        """
        rng = np.random.default_rng(seed)
        quadrature, _ = self.quadrature_code()
        phase = float(np.mod(self._instants()[quadrature] + sample_offset, UI))

        # both slicers of each victim at every code: (codes, victims, slicers)
        waves = self.quiet_victim_waveforms(range(parameters.MODAL_CODES))
        instants = phase + np.array([0, UI])
        samples = np.array([[self._sample(wave, instants) for wave in victims] for victims in waves])

        quiet_codes = [self.quiet_code(level) for level in self.quiet_levels()]
        noise = self.budget.slicer_noise
        for margin in range(margin_start, -1, -1):
            thresholds = np.array([self.trim_threshold(q + margin) for q in quiet_codes])
            draws = rng.standard_normal(samples.shape + (MODAL_SAMPLES,)) * noise
            decided = samples[..., None] + draws > thresholds[None, :, None, None]
            victim_hits = np.count_nonzero(decided, axis=(2, 3)).T
            combined = victim_hits.sum(axis=0)
            if combined.any():
                return Training(pick_code(combined), tuple(int(h) for h in combined),
                                tuple(tuple(int(h) for h in row) for row in victim_hits), margin,
                                tuple(float(x) for x in thresholds), quadrature, phase)
        raise TrainingError("dead aggressor: no modal code shows a hit at zero margin")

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
        return {
            "modal_code": training.code,
            "modal_margin_codes": training.margin,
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
