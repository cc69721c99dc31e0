# =============================================================================
# channel.py -- coupled pair and clock trace RLGC model
# =============================================================================

import argparse
import itertools
import math
import tempfile
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from lenmodo import spice
from lenmodo.waveform import read_wrdata

ROOT        = Path(__file__).resolve().parent.parent
CHANNEL_DIR = ROOT / "channel"

# =============================================================================
# Per-unit-length values (SI, per metre)
# =============================================================================

R_DC            = 1.93e3     # loop self resistance of one wire, ohm/m
RETURN_FRACTION = 0.2        # share of R11 carried by the shared return (R12 / R11)
SKIN_ONSET      = 2.4e9      # f0 of R_dc sqrt(1 + f/f0), Hz
TAN_DELTA       = 0.02
F_REF           = 1e9        # frequency of the channel figures, Hz

PAIR_MODES = {"even": (60.0, 6.7e-9), "odd": (40.0, 6.3e-9)}   # ohm, s/m lossless
CLOCK_MODE = {"single": (50.0, 6.5e-9)}

LENGTHS_MM  = (8, 30)
CELL_DELAY  = 2e-12          # longest LC cell delay at F_REF, s
LOSS_EVERY  = 4              # LC cells per group of series and dielectric loss

# The skin law R_dc + (1+j) R_dc (sqrt(1 + f/f0) - 1) and a constant tan delta on
# a constant C are not causal, so no passive ladder can follow them and the FFT
# pulse of the law starts before the wave can arrive. The model and the ladders
# therefore share the rational forms below, which hold the law's values exactly at
# F_REF. The tables are the output of fit_skin_branches() and fit_debye_branches().

# skin branches, parallel R-L in series with R_dc: (R_k / R_dc, corner R_k / 2 pi L_k)
SKIN_BRANCHES = (
    (0.177133, 141.254e6),
    (1.673640, 10.0000e9),
)

# dielectric, C(f) / C(F_REF) = C_INF + sum c_k / (1 + j f / f_k) at TAN_DELTA
DEBYE_INF      = 0.957752
DEBYE_BRANCHES = (
    (0.0416105, 79.4328e6),
    (0.0486420, 2.51189e9),
)

FIT_BAND = (30e6, 10e9)


# =============================================================================
# Frequency laws and their causal fits
# =============================================================================

def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.isfinite(f).all() or np.any(f < 0):
        raise ValueError("frequencies must be finite and not negative")
    return f


def target_internal_impedance(f, r_dc=R_DC):
    """Series internal impedance of the skin law, per metre (not causal)."""
    f = _frequencies(f)
    rise = np.sqrt(1 + f / SKIN_ONSET) - 1
    return r_dc * (1 + (1 + 1j) * rise)


def internal_impedance(f, r_dc=R_DC, branches=SKIN_BRANCHES):
    """Causal series internal impedance, R_dc plus parallel R-L branches."""
    f = _frequencies(f)
    z = np.ones(f.shape, dtype=complex)
    for ratio, corner in branches:
        s = 1j * f / corner
        z += ratio * s / (1 + s)
    return r_dc * z


def dielectric_response(f, tan_delta=TAN_DELTA, c_inf=DEBYE_INF, branches=DEBYE_BRANCHES):
    """Complex capacitance relative to its value at F_REF.

    The Debye excess scales with tan_delta, so the response stays exactly
    1 - j tan_delta at F_REF for any loss tangent, and 1 for a lossless dielectric.
    """
    f = _frequencies(f)
    y = np.full(f.shape, c_inf, dtype=complex)
    for c, corner in branches:
        y += c / (1 + 1j * f / corner)
    return 1 + (y - 1) * tan_delta / TAN_DELTA


def _fit_band(points=100):
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), points)


def _constrained_least_squares(a, b, p, q):
    """x minimising |a x - b| with p x = q exactly."""
    n, m = a.shape[1], p.shape[0]
    kkt = np.block([[2 * a.T @ a, p.T], [p, np.zeros((m, m))]])
    rhs = np.concatenate([2 * a.T @ b, q])
    return np.linalg.solve(kkt, rhs)[:n]


def fit_skin_branches(count=2, grid_step=0.05):
    """Skin branches holding the skin law at F_REF, least error over FIT_BAND.

    With two branches the two amplitudes follow from the resistance and reactance
    at F_REF, so only the corner frequencies are searched.
    """
    band = _fit_band()
    target = target_internal_impedance(band, 1.0)
    pinned = target_internal_impedance(F_REF, 1.0) - 1
    corners = 10 ** np.arange(7.5, 11.0 + grid_step / 2, grid_step)

    best = None
    for chosen in itertools.combinations(corners, count):
        columns = np.array([(1j * band / c) / (1 + 1j * band / c) for c in chosen]).T
        at_ref = np.array([(1j * F_REF / c) / (1 + 1j * F_REF / c) for c in chosen])
        weight = 1 / np.abs(target)
        a = np.vstack([columns.real * weight[:, None], columns.imag * weight[:, None]])
        b = np.concatenate([(target.real - 1) * weight, target.imag * weight])
        ratios = _constrained_least_squares(a, b, np.vstack([at_ref.real, at_ref.imag]),
                                            np.array([pinned.real, pinned.imag]))
        if np.any(ratios < 0):
            continue
        error = np.sum((a @ ratios - b) ** 2)
        if best is None or error < best[0]:
            best = (error, tuple(zip(ratios, chosen)))
    if best is None:
        raise RuntimeError("no passive skin fit on the corner grid")
    return best[1]


def fit_debye_branches(count=2, loss_weight=0.1, grid_step=0.1):
    """Debye branches holding C and tan delta at F_REF, least error over FIT_BAND.

    A relative capacitance error of 1 % costs as much as a 10 % error of tan delta
    (loss_weight 0.1), because the dielectric is a small part of the loss.
    """
    band = _fit_band()
    corners = 10 ** np.arange(7.0, 11.0 + grid_step / 2, grid_step)
    scale = loss_weight / TAN_DELTA

    best = None
    for chosen in itertools.combinations(corners, count):
        columns = np.array([np.ones_like(band)] + [1 / (1 + 1j * band / c) for c in chosen]).T
        at_ref = np.array([1.0] + [1 / (1 + 1j * F_REF / c) for c in chosen])
        a = np.vstack([columns.real, scale * columns.imag])
        b = np.concatenate([np.ones_like(band), -scale * TAN_DELTA * np.ones_like(band)])
        x = _constrained_least_squares(a, b, np.vstack([at_ref.real, at_ref.imag]),
                                       np.array([1.0, -TAN_DELTA]))
        if np.any(x < 0):
            continue
        error = np.sum((a @ x - b) ** 2)
        if best is None or error < best[0]:
            best = (error, x[0], tuple(zip(x[1:], chosen)))
    if best is None:
        raise RuntimeError("no passive Debye fit on the corner grid")
    return best[1], best[2]


# =============================================================================
# Lines
# =============================================================================

@dataclass(frozen=True)
class Line:
    """Uniform line of one or two identical wires over a shared return."""

    name:            str
    modes:           dict          # mode name -> (lossless impedance, delay per metre)
    r_dc:            float = R_DC
    return_fraction: float = RETURN_FRACTION
    tan_delta:       float = TAN_DELTA

    def __post_init__(self):
        if not self.modes or len(self.modes) > 2:
            raise ValueError(f"{self.name}: a line has one or two modes")
        for mode, (impedance, delay) in self.modes.items():
            if not (impedance > 0 and delay > 0):
                raise ValueError(f"{self.name}: mode {mode} needs a positive impedance and delay")
        if self.r_dc < 0 or self.tan_delta < 0 or not 0 <= self.return_fraction < 1:
            raise ValueError(f"{self.name}: loss values out of range")

    @property
    def wires(self):
        return len(self.modes)

    @cached_property
    def vectors(self):
        """Mode voltage vectors, even first: (1, 1) and (1, -1), or (1,)."""
        if self.wires == 1:
            return {mode: np.array([1.0]) for mode in self.modes}
        signs = dict(zip(self.modes, (1.0, -1.0)))
        return {mode: np.array([1.0, sign]) for mode, sign in signs.items()}

    def mode(self, mode):
        if mode not in self.modes:
            raise ValueError(f"{self.name} has no mode '{mode}' (modes: {', '.join(self.modes)})")
        return self.modes[mode]

    # external inductance and Maxwell capacitance, from the modes
    def _modal_to_matrix(self, values):
        if self.wires == 1:
            return np.array([[values[0]]])
        self_term, mutual = (values[0] + values[1]) / 2, (values[0] - values[1]) / 2
        return np.array([[self_term, mutual], [mutual, self_term]])

    @cached_property
    def inductance(self):
        return self._modal_to_matrix([z * d for z, d in self.modes.values()])

    @cached_property
    def capacitance(self):
        return self._modal_to_matrix([d / z for z, d in self.modes.values()])

    @cached_property
    def resistance_shape(self):
        """R matrix over R11: one on the diagonal, the return share off it."""
        n = self.wires
        return (1 - self.return_fraction) * np.eye(n) + self.return_fraction * np.ones((n, n))

    def series_impedance(self, f):
        """Z(f) matrix per metre, shape (len(f), n, n)."""
        f = np.atleast_1d(_frequencies(f))
        z_int = internal_impedance(f, self.r_dc)
        return (z_int[:, None, None] * self.resistance_shape
                + 2j * np.pi * f[:, None, None] * self.inductance)

    def shunt_admittance(self, f):
        """Y(f) matrix per metre, G = omega C tan delta on the Maxwell C matrix."""
        f = np.atleast_1d(_frequencies(f))
        response = dielectric_response(f, self.tan_delta)
        return 2j * np.pi * f[:, None, None] * response[:, None, None] * self.capacitance


def coupled_pair(**changes):
    return Line("pair", dict(PAIR_MODES), **changes)


def clock_trace(**changes):
    return Line("clock", dict(CLOCK_MODE), **changes)


def _length(length):
    if not (np.isfinite(length) and length > 0):
        raise ValueError(f"line length must be positive, got {length}")
    return float(length)


# =============================================================================
# Modal quantities
# =============================================================================

def modal_rlgc(line, mode, f):
    """Series Z and shunt Y per metre of one mode, per wire."""
    line.mode(mode)
    v = line.vectors[mode]
    norm = v @ v
    z = np.einsum("i,fij,j->f", v, line.series_impedance(f), v) / norm
    y = np.einsum("i,fij,j->f", v, line.shunt_admittance(f), v) / norm
    return z, y


def lossless_impedance(line, mode):
    return line.mode(mode)[0]


def propagation_constant(line, mode, f):
    z, y = modal_rlgc(line, mode, f)
    gamma = np.sqrt(z * y)
    return np.where(gamma.real < 0, -gamma, gamma)


def characteristic_impedance(line, mode, f):
    """Complex mode impedance per wire; infinite at DC on a line without G."""
    z, y = modal_rlgc(line, mode, f)
    with np.errstate(divide="ignore", invalid="ignore"):
        zc = np.sqrt(z / y)
    return np.where(zc.real < 0, -zc, zc)


def phase_delay(line, mode, f=F_REF):
    """Phase delay per metre, Im(gamma) / omega."""
    f = np.atleast_1d(_frequencies(f))
    if np.any(f == 0):
        raise ValueError("phase delay needs a frequency above zero")
    return propagation_constant(line, mode, f).imag / (2 * np.pi * f)


def _sinhc(x):
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x * x / 6, np.sinh(safe) / safe)


def modal_abcd(line, mode, length, f):
    """A, B, C, D of one mode over length, per wire; exact at DC."""
    length = _length(length)
    z, y = modal_rlgc(line, mode, f)
    theta = np.sqrt(z * y) * length
    with np.errstate(over="ignore", invalid="ignore"):
        a = np.cosh(theta)
        b = z * length * _sinhc(theta)
        c = y * length * _sinhc(theta)
    return a, b, c, a


def transfer(line, mode, length, f, z_source, z_load):
    """Far-end voltage over source voltage of one mode, source and load per wire."""
    a, b, c, d = modal_abcd(line, mode, length, f)
    with np.errstate(over="ignore", invalid="ignore"):
        h = z_load / (a * z_load + b + c * z_source * z_load + d * z_source)
    # Far past the band cosh overflows; the line passes nothing there.
    return np.where(np.isfinite(h), h, 0)


def modal_s21(line, mode, length, f, z_ref=None):
    """S21 of one mode with both ports referred to z_ref (default: lossless impedance)."""
    z_ref = lossless_impedance(line, mode) if z_ref is None else z_ref
    return 2 * transfer(line, mode, length, f, z_ref, z_ref)


def abcd(line, length, f):
    """Wire-domain ABCD matrices, shape (len(f), 2n, 2n), by modal decomposition."""
    f = np.atleast_1d(_frequencies(f))
    n = line.wires
    t = np.array([v / np.linalg.norm(v) for v in line.vectors.values()]).T
    blocks = np.zeros((f.size, 2 * n, 2 * n), dtype=complex)
    for k, mode in enumerate(line.modes):
        a, b, c, d = modal_abcd(line, mode, length, f)
        outer = np.outer(t[:, k], t[:, k])
        blocks[:, :n, :n] += a[:, None, None] * outer
        blocks[:, :n, n:] += b[:, None, None] * outer
        blocks[:, n:, :n] += c[:, None, None] * outer
        blocks[:, n:, n:] += d[:, None, None] * outer
    return blocks


def admittance_parameters(line, length, f):
    """Y matrix of the 2n ports (near wires, then far wires), currents into the line."""
    f = np.atleast_1d(_frequencies(f))
    n = line.wires
    t = np.array([v / np.linalg.norm(v) for v in line.vectors.values()]).T
    ports = np.zeros((f.size, 2 * n, 2 * n), dtype=complex)
    for k, mode in enumerate(line.modes):
        a, b, c, d = modal_abcd(line, mode, length, f)
        outer = np.outer(t[:, k], t[:, k])
        ports[:, :n, :n] += (d / b)[:, None, None] * outer
        ports[:, :n, n:] += (-1 / b)[:, None, None] * outer
        ports[:, n:, :n] += (-1 / b)[:, None, None] * outer
        ports[:, n:, n:] += (a / b)[:, None, None] * outer
    return ports


def s_parameters(line, length, f, z_ref=50.0, admittance=admittance_parameters):
    """S matrix of the 2n ports referred to real port impedances (scalar or per port).

    S = (1 - y)(1 + y)^-1 with y = sqrt(Z_ref) Y sqrt(Z_ref), where Y comes from
    admittance(line, length, f); the bus passes its own.
    """
    f = np.atleast_1d(_frequencies(f))
    size = 2 * line.wires
    z_ref = np.broadcast_to(np.asarray(z_ref, dtype=float), (size,))
    if np.any(z_ref <= 0):
        raise ValueError("port impedances must be positive")
    root = np.diag(np.sqrt(z_ref))
    y = root @ admittance(line, length, f) @ root
    identity = np.eye(size)
    return (identity - y) @ np.linalg.inv(identity + y)


# =============================================================================
# Figures at F_REF
# =============================================================================

def modal_loss_db(line, mode, length, f=F_REF):
    """Loss of one mode referred to its lossless impedance, dB."""
    return -20 * np.log10(np.abs(modal_s21(line, mode, length, f)))


def mode_average_loss_db(line, length, f=F_REF):
    return np.mean([modal_loss_db(line, mode, length, f) for mode in line.modes], axis=0)


def mode_impedance(line, mode, f=F_REF):
    """Magnitude of the lossy line's mode impedance, ohm."""
    return np.abs(characteristic_impedance(line, mode, f))


def modal_skew(line, length, f=F_REF):
    """Even-mode delay minus odd-mode delay over length, s."""
    length = _length(length)
    return (phase_delay(line, "even", f) - phase_delay(line, "odd", f)) * length


def modal_loss_ratio(line, length, f=F_REF):
    """Odd-mode loss over even-mode loss, both in dB."""
    return modal_loss_db(line, "odd", length, f) / modal_loss_db(line, "even", length, f)


def pi_termination(z_even, z_odd):
    """Shunt to ground and bridge between the wires that match both modes."""
    if not z_even > z_odd > 0:
        raise ValueError("a pi termination needs z_even > z_odd > 0")
    return z_even, 2 * z_even * z_odd / (z_even - z_odd)


def dc_far_to_near(line, length, shunt, bridge=math.inf):
    """DC far-end over near-end level of each mode, far end in a pi termination."""
    length = _length(length)
    if not (shunt > 0 and bridge > 0):
        raise ValueError("termination resistances must be positive")
    ratios = {}
    for mode, v in line.vectors.items():
        load = shunt if v.size == 1 or v[1] > 0 else 1 / (1 / shunt + 2 / bridge)
        series = modal_rlgc(line, mode, 0.0)[0].real[0] * length
        ratios[mode] = load / (load + series)
    return ratios


# =============================================================================
# Pulse response
# =============================================================================

def trapezoid_spectrum(f, width, edge, start):
    """Fourier transform of a unit pulse, linear edges, width at half height."""
    f = _frequencies(f)
    if not (width > edge > 0 and start >= 0):
        raise ValueError("pulse needs width > edge > 0 and a start time not negative")
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * (2 * start + width + edge))


def pulse_response(line, mode, length, z_source, z_load, width=500e-12, edge=50e-12,
                   start=100e-12, window=20e-9, step=0.25e-12):
    """Far-end voltage for a unit source pulse, by FFT of the transfer function.

    The window must hold the response and its reflections, because the FFT wraps.
    """
    count = int(round(window / step))
    f = np.fft.rfftfreq(count, step)
    spectrum = trapezoid_spectrum(f, width, edge, start) * transfer(line, mode, length, f, z_source, z_load)
    return np.arange(count) * step, np.fft.irfft(spectrum / step, count)


def pulse_pwl(width=500e-12, edge=50e-12, start=100e-12, amplitude=1.0):
    """PWL points of the same pulse, for a SPICE source."""
    points = [(0, 0), (start, 0), (start + edge, 1), (start + width, 1), (start + width + edge, 0)]
    return " ".join(f"{t:.6g} {amplitude * v:.6g}" for t, v in points)


# =============================================================================
# Ladder generator
# =============================================================================

def cell_count(line, length, loss_every=LOSS_EVERY):
    """LC cells that keep every cell's 1 GHz delay at CELL_DELAY or less.

    The count is rounded up to whole groups of loss_every cells.
    """
    slowest = max(phase_delay(line, mode)[0] for mode in line.modes)
    cells = math.ceil(slowest * _length(length) / CELL_DELAY - 1e-9)
    return loss_every * math.ceil(cells / loss_every)


def ladder_name(line, length_mm):
    return f"channel_{line.name}_{length_mm:g}mm"


def _ports(line):
    if line.wires == 1:
        return ["near", "far", "ret_near", "ret_far"]
    return ["w0_near", "w1_near", "w0_far", "w1_far", "ret_near", "ret_far"]


def _value(x):
    return f"{x:.6g}"


class _Netlist:
    """Element lines with a running count."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def comment(self, text):
        self.lines.append(f"* {text}")

    def add(self, name, *fields):
        values = [_value(x) if isinstance(x, float) else x for x in fields]
        self.lines.append(" ".join([name, *values]))
        self.count += 1


def ladder_netlist(line, length_mm, loss_every=LOSS_EVERY):
    """SPICE subcircuit of the line as an RLGC ladder, and its element count.

    The external inductance and the lossless capacitance sit in every cell. The
    series loss of each group of loss_every cells sits in the middle of the group,
    the Debye branches at the group boundaries.
    """
    if loss_every < 2 or loss_every % 2:
        raise ValueError("loss sites need an even number of cells per group")
    name = ladder_name(line, length_mm)
    length = _length(length_mm) * 1e-3
    cells = cell_count(line, length, loss_every)
    groups = cells // loss_every
    dx = length / cells
    group_length = loss_every * dx
    n = line.wires
    wires = ["w0", "w1"] if n == 2 else ["w"]
    sites = [g * loss_every + loss_every // 2 for g in range(groups)]
    net = _Netlist()

    def node(kind, k, side="left"):
        """Node of a wire or of the return at cell boundary k, split at a loss site."""
        if kind == "ret":
            passed = sum(1 for site in sites if site < k or (site == k and side == "right"))
            return {0: "ret_near", groups: "ret_far"}.get(passed, f"ret_{passed}")
        if k in (0, cells):
            end = "near" if k == 0 else "far"
            return end if n == 1 else f"{kind}_{end}"
        if k in sites:
            return f"{kind}_{k}{'a' if side == 'left' else 'b'}"
        return f"{kind}_{k}"

    def maxwell(k, side, share):
        """Capacitances at boundary k: each wire to the return, and wire to wire."""
        entries = [(f"{w}_g", node(w, k, side), node("ret", k, side), line.capacitance[i].sum())
                   for i, w in enumerate(wires)]
        if n == 2:
            entries.append(("m", node("w0", k, side), node("w1", k, side), -line.capacitance[0, 1]))
        return [(label, a, b, value * share) for label, a, b, value in entries]

    def series_loss(label, start, stop, share, k):
        """R_dc and the skin branches of one conductor over one group."""
        r_dc = line.r_dc * share * group_length
        here = f"{label}_{k}_r"
        net.add(f"R{label}_{k}", start, here, r_dc)
        for j, (ratio, corner) in enumerate(SKIN_BRANCHES, start=1):
            there = stop if j == len(SKIN_BRANCHES) else f"{label}_{k}_s{j}"
            net.add(f"R{label}_{k}_s{j}", here, there, r_dc * ratio)
            net.add(f"L{label}_{k}_s{j}", here, there, r_dc * ratio / (2 * np.pi * corner))
            here = there

    c_inf = 1 + (DEBYE_INF - 1) * line.tan_delta / TAN_DELTA
    loss_scale = line.tan_delta / TAN_DELTA

    # lossless shunt capacitance, halved at the ends and split across a loss site
    def shunt(k):
        share = dx / 2 if k in (0, cells) else dx
        sides = ("left", "right") if k in sites else ("left",)
        for side in sides:
            suffix = side[0] if len(sides) == 2 else ""
            for label, a, b, value in maxwell(k, side, share / len(sides)):
                net.add(f"C{label}_{k}{suffix}", a, b, c_inf * value)

    net.comment("near end")
    shunt(0)
    for k in range(cells):
        net.comment(f"cell {k + 1}")
        for i, w in enumerate(wires):
            net.add(f"L{w}_{k}", node(w, k, "right"), node(w, k + 1), line.inductance[i, i] * dx)
        if n == 2:
            net.add(f"K_{k}", f"Lw0_{k}", f"Lw1_{k}", line.inductance[0, 1] / line.inductance[0, 0])
        shunt(k + 1)

        if k + 1 in sites:
            net.comment(f"series loss {sites.index(k + 1) + 1}")
            for w in wires:
                series_loss(w, node(w, k + 1), node(w, k + 1, "right"), 1 - line.return_fraction, k + 1)
            series_loss("ret", node("ret", k + 1), node("ret", k + 1, "right"), line.return_fraction, k + 1)

    if loss_scale:
        for g in range(groups + 1):
            k = g * loss_every
            net.comment(f"dielectric loss {g + 1}")
            share = group_length / 2 if g in (0, groups) else group_length
            for label, a, b, value in maxwell(k, "left", share):
                for j, (c, corner) in enumerate(DEBYE_BRANCHES, start=1):
                    branch = c * loss_scale * value
                    middle = f"{label}_{k}_d{j}"
                    net.add(f"C{label}_{k}_d{j}", a, middle, branch)
                    net.add(f"R{label}_{k}_d{j}", middle, b, 1 / (2 * np.pi * corner * branch))

    modes = ", ".join(f"{mode} {z:g} ohm {d * 1e9:g} ps/mm" for mode, (z, d) in line.modes.items())
    delay = max(phase_delay(line, mode)[0] for mode in line.modes) * dx
    what = "coupled pair" if n == 2 else "clock trace"
    text = [
        "* " + "=" * 77,
        f"* {name}.spice -- generated {length_mm:g} mm {what} ladder, do not edit",
        "* " + "=" * 77,
        "* Written by `python3 -m lenmodo.channel` from the RLGC of lenmodo/channel.py.",
        "* ret_far is the receiving die's ground in the lane bench and ret_near is tied",
        "* to the transmitting ground.",
        f"* Lossless modes: {modes}.",
        f"* R11 {line.r_dc * 1e-3:g} ohm/mm at DC, R12 {line.return_fraction:g} R11 in the return,"
        f" tan delta {line.tan_delta:g}.",
        f"* {cells} LC cells of {dx * 1e3:.4g} mm ({delay * 1e12:.3g} ps at 1 GHz), series and dielectric",
        f"* loss every {loss_every} cells, {net.count} elements.",
        "",
        f".subckt {name} {' '.join(_ports(line))}",
        "",
        *net.lines,
        "",
        f".ends {name}",
        "",
    ]
    return "\n".join(text), net.count


def write_ladders(directory=CHANNEL_DIR, loss_every=LOSS_EVERY):
    """Write the four ladders; return their paths and element counts."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    written = {}
    for line in (coupled_pair(), clock_trace()):
        for length_mm in LENGTHS_MM:
            text, count = ladder_netlist(line, length_mm, loss_every)
            path = directory / f"{ladder_name(line, length_mm)}.spice"
            path.write_text(text)
            written[path] = count
    return written


# =============================================================================
# Ladder measurements in ngspice
# =============================================================================

def _ladder_file(line, length_mm, ladder_dir):
    path = Path(ladder_dir) / f"{ladder_name(line, length_mm)}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: ladder not found (run python3 -m lenmodo.channel)")
    return path


def _instance(line, length_mm, label, near, far, ret_far):
    """Ladder instance line, near and far given per wire, ret_near on ground."""
    return f"X{label} {' '.join(near)} {' '.join(far)} 0 {ret_far} {ladder_name(line, length_mm)}"


def measure_ladder_abcd(line, length_mm, folder, ladder_dir=CHANNEL_DIR,
                        f_start=10e6, f_stop=10e9, per_decade=20):
    """Modal A, B, C, D of a ladder from ngspice, far end open and then shorted.

    Each mode is driven at the near end by ideal sources in the mode's pattern, so
    the results are per wire like modal_abcd().
    """
    path = _ladder_file(line, length_mm, ladder_dir)
    deck = [f"{ladder_name(line, length_mm)} modal ABCD", f".include {path}", ""]
    vectors, n = [], line.wires
    for mode, v in line.vectors.items():
        for end in ("open", "short"):
            tag = f"{mode}_{end}"
            near = [f"{tag}_n{i}" for i in range(n)]
            far = [f"{tag}_f{i}" for i in range(n)]
            for i in range(n):
                phase = 0 if v[i] > 0 else 180
                deck.append(f"V{tag}_n{i} {near[i]} 0 dc 0 ac 1 {phase}")
                if end == "short":
                    deck.append(f"V{tag}_f{i} {far[i]} {tag}_rf dc 0")
            deck.append(_instance(line, length_mm, tag, near, far, f"{tag}_rf"))
        vectors += [f"{mode}_v2", f"{mode}_i1o", f"{mode}_i2", f"{mode}_i1s"]
    lets = []
    for mode in line.modes:
        lets += [
            f"let {mode}_v2 = v({mode}_open_f0) - v({mode}_open_rf)",
            f"let {mode}_i1o = -i(v{mode}_open_n0)",
            f"let {mode}_i2 = i(v{mode}_short_f0)",
            f"let {mode}_i1s = -i(v{mode}_short_n0)",
        ]
    columns = " ".join(f"real({x}) imag({x})" for x in vectors)
    deck += [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac dec {per_decade} {f_start:g} {f_stop:g}", *lets,
        f"wrdata abcd.txt {columns}", ".endc", ".end", "",
    ]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("\n".join(deck), folder, "abcd")
    names = [f"{part}({x})" for x in vectors for part in ("real", "imag")]
    data = read_wrdata(folder / "abcd.txt", names)
    f = data["frequency"]
    result = {}
    for mode in line.modes:
        value = {x: data[f"real({mode}_{x})"] + 1j * data[f"imag({mode}_{x})"]
                 for x in ("v2", "i1o", "i2", "i1s")}
        result[mode] = (1 / value["v2"], 1 / value["i2"], value["i1o"] / value["v2"],
                        value["i1s"] / value["i2"])
    return f, result


def measure_ladder_pulse(line, length_mm, folder, ladder_dir=CHANNEL_DIR, width=500e-12,
                         edge=50e-12, start=100e-12, stop=4e-9, max_step=1e-12):
    """Far-end pulse of each mode from ngspice.

    Every wire is driven by a unit pulse in the mode's pattern through the mode's
    lossless impedance and loaded at the far end by the same impedance to ret_far.
    """
    path = _ladder_file(line, length_mm, ladder_dir)
    deck = [f"{ladder_name(line, length_mm)} modal pulse", f".include {path}", ""]
    n = line.wires
    for mode, v in line.vectors.items():
        z = lossless_impedance(line, mode)
        near = [f"{mode}_n{i}" for i in range(n)]
        far = [f"{mode}_f{i}" for i in range(n)]
        for i in range(n):
            deck.append(f"V{mode}_{i} {mode}_s{i} 0 pwl({pulse_pwl(width, edge, start, v[i])})")
            deck.append(f"R{mode}_s{i} {mode}_s{i} {near[i]} {z:g}")
            deck.append(f"R{mode}_l{i} {far[i]} {mode}_rf {z:g}")
        deck.append(_instance(line, length_mm, mode, near, far, f"{mode}_rf"))
    lets = [f"let {mode}_far = v({mode}_f0) - v({mode}_rf)" for mode in line.modes]
    columns = " ".join(f"{mode}_far" for mode in line.modes)
    deck += [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {max_step:g} {stop:g} 0 {max_step:g}", *lets,
        f"wrdata pulse.txt {columns}", ".endc", ".end", "",
    ]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("\n".join(deck), folder, "pulse")
    data = read_wrdata(folder / "pulse.txt", [f"{mode}_far" for mode in line.modes])
    return {mode: (data["time"], data[f"{mode}_far"]) for mode in line.modes}


# =============================================================================
# Figures and plot
# =============================================================================

def figures(lengths_mm=LENGTHS_MM, termination=(76.0, 329.0)):
    """The channel's figures at F_REF from the analytic model, by name."""
    pair, clock = coupled_pair(), clock_trace()
    found = {}
    for mode in pair.modes:
        found[f"delay_{mode}_ps_per_mm"] = phase_delay(pair, mode)[0] * 1e9
        found[f"impedance_{mode}_ohm"] = mode_impedance(pair, mode)[0]
    found["delay_clock_ps_per_mm"] = phase_delay(clock, "single")[0] * 1e9
    found["impedance_clock_ohm"] = mode_impedance(clock, "single")[0]
    for length_mm in lengths_mm:
        length = length_mm * 1e-3
        tag = f"{length_mm:g}mm"
        for mode in pair.modes:
            found[f"loss_{mode}_{tag}_db"] = modal_loss_db(pair, mode, length)[0]
        found[f"loss_average_{tag}_db"] = mode_average_loss_db(pair, length)[0]
        found[f"loss_clock_{tag}_db"] = modal_loss_db(clock, "single", length)[0]
        found[f"loss_ratio_{tag}"] = modal_loss_ratio(pair, length)[0]
        found[f"skew_{tag}_ps"] = modal_skew(pair, length)[0] * 1e12
        for mode, ratio in dc_far_to_near(pair, length, *termination).items():
            found[f"dc_far_to_near_{mode}_{tag}"] = ratio
    return found


def plot_loss(path, ladder_dir=CHANNEL_DIR, folder=None):
    """|S21| of the model against frequency, with the ladders' ngspice points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pair, clock = coupled_pair(), clock_trace()
    f = np.logspace(7, 10, 300)
    figure, axes = plt.subplots(1, len(LENGTHS_MM), figsize=(8, 3.2), sharey=True)
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch)
        for axis, length_mm in zip(axes, LENGTHS_MM):
            length = length_mm * 1e-3
            curves = {mode: -modal_loss_db(pair, mode, length, f) for mode in pair.modes}
            curves["mode average"] = (curves["even"] + curves["odd"]) / 2
            curves["clock"] = -modal_loss_db(clock, "single", length, f)

            ladder = {}
            for line in (pair, clock):
                points, result = measure_ladder_abcd(line, length_mm, work / f"{line.name}_{length_mm}",
                                                     ladder_dir, per_decade=5)
                for mode, (a, b, c, d) in result.items():
                    z = lossless_impedance(line, mode)
                    ladder["clock" if line is clock else mode] = 20 * np.log10(np.abs(2 / (a + b / z + c * z + d)))
            ladder["mode average"] = (ladder["even"] + ladder["odd"]) / 2

            styles = (("C0", "-", "o"), ("C3", "--", "s"), ("k", ":", "^"), ("C2", "-.", "v"))
            for (label, curve), (color, dash, marker) in zip(curves.items(), styles):
                axis.semilogx(f / 1e9, curve, dash, color=color, lw=1.1, label=label)
                axis.semilogx(points / 1e9, ladder[label], marker, color=color, ms=3.5, mfc="none", mew=0.8)
            axis.set_title(f"{length_mm:g} mm", fontsize=9)
            axis.set_xlabel("frequency (GHz)", fontsize=8)
            axis.grid(True, which="both", lw=0.3)
            axis.tick_params(labelsize=7)
    axes[0].set_ylabel("|S21| (dB), own lossless impedance", fontsize=8)
    axes[0].legend(fontsize=7, title="model lines, ladder markers", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.channel",
                                     description="Write the channel ladders, print figures, plot loss.")
    parser.add_argument("--out", type=Path, default=CHANNEL_DIR, help="ladder folder")
    parser.add_argument("--plot", type=Path, help="write the loss plot here instead of the ladders")
    parser.add_argument("--figures", action="store_true", help="print the 1 GHz figures instead")
    args = parser.parse_args(argv)

    if args.figures:
        for name, value in figures().items():
            print(f"{name} = {value:.4f}")
    elif args.plot:
        plot_loss(args.plot, args.out)
    else:
        for path, count in write_ladders(args.out).items():
            print(f"{path}: {count} elements")


if __name__ == "__main__":
    main()
