# =============================================================================
# fext.py -- far-end crosstalk bench of the encoded pair
# =============================================================================

import argparse
import csv
import importlib
import os
import re
import resource
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lenmodo import dies, logicbench, spice, waveform
from lenmodo.measure import crossings
from lenmodo.stimulus import CLOCK_PERIOD, clock_sources, pwl, static_source, step_points

PAIR           = "channel_pair_30mm"
CODES          = 32
BIT            = CLOCK_PERIOD / 2
DATA_EDGE      = 60e-12
MAX_STEP       = 5e-12
LEVELS         = ("low", "high")        # the quiet victim's own bit, 0 then 1
WIRES          = (0, 1)
# The pair's drivers are one cell with the partner inputs exchanged, and both
# victims gave the same figures to the printed digit, so CI runs wire 0 alone.
CI_VICTIMS     = (0,)

# -----------------------------------------------------------------------------
# Stimulus schedule
# -----------------------------------------------------------------------------
# The final multiplexer's latch 0 is opaque while its clock is low and latch 1
# while it is high, so d0 changes in the middle of a low phase of ckq and d1 in
# the middle of a high phase. Each change then reaches q one bit later, whole.
# The operating point may leave a latch that q selects holding a one, which
# the first clock edges put right, so the low stretch is long enough for the
# rail and the far end to settle after such a start (about 3 ns at ss).
#
# Each victim level has its own transient, with the victim's data held from
# time zero. A wire's own step leaves a slow tail at the far end (0.35 mV
# peak-to-peak over the fourth nanosecond after it, tt), so a victim that
# changed level inside the run would drift through its toggling window.

TOGGLE_DATA    = 5.5e-9        # partner d0 rises: 1010 from the next clock
TOGGLE_PERIODS = 8
HIGH_DATA      = TOGGLE_DATA + TOGGLE_PERIODS * CLOCK_PERIOD + CLOCK_PERIOD / 2   # partner d1 rises
STOP           = HIGH_DATA + 4e-9

SETTLE_SPAN    = 1e-9          # end of each steady stretch that sets a level
LOW_WINDOW     = (TOGGLE_DATA - SETTLE_SPAN, TOGGLE_DATA)
HIGH_WINDOW    = (STOP - SETTLE_SPAN, STOP)

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

SETTLE_TOLERANCE = 0.3e-3      # V peak-to-peak over a settle window
SKIP_PERIODS     = 3           # toggling periods left out as start-up
MIN_PERIODS      = 3           # whole steady-state periods needed
MIN_SWING        = 10e-3       # V, aggressor far-end swing
PERIOD_TOLERANCE = 0.1         # of the period, between aggressor rising edges
ALIGN_STEP       = 1e-12       # s, grid of the edge-aligned mean
LIMIT            = 0.35        # trained over code-zero FEXT, drawn on the plot
LENGTH_MM        = 30

PROBES = ["v(far0)", "v(far1)", "v(vss_far)", "v(pad0)", "v(pad1)", "v(vdrv)"]

SWEEP_VARIABLE = "LENMODO_FEXT_SWEEP"
CODES_VARIABLE = "LENMODO_FEXT_CODES"


class Schedule(NamedTuple):
    low:    tuple              # (start, stop) of the settled partner-low stretch, s
    high:   tuple              # (start, stop) of the settled partner-high stretch, s
    period: float              # partner toggling period, s


SCHEDULE = Schedule(LOW_WINDOW, HIGH_WINDOW, CLOCK_PERIOD)


class VictimFext(NamedTuple):
    peak:         float        # V, largest deviation from the quiet level
    time:         float        # s, where it occurs
    quiet:        float        # V
    low:          float        # V, victim with its partner settled low
    high:         float        # V, victim with its partner settled high
    window:       tuple        # (start, stop) of the steady-state periods, s
    same_sign:    float        # V, signed, largest of the same-sign part
    same_sign_at: float        # s, where it occurs, from the partner's crossing


class ModelUnavailable(RuntimeError):
    """The model's FEXT figures can't be had."""


# =============================================================================
# Levels and windows
# =============================================================================

def window_samples(t, v, window, name):
    t, v = waveform.checked_waveform(t, v)
    waveform.check_window(t, *window)
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{name}: fewer than two samples from {window[0]:.4g} s to {window[1]:.4g} s")
    return v[inside]


def settled_level(t, v, window, tolerance=SETTLE_TOLERANCE, name="waveform"):
    """Mean of v over the window, which must stay within tolerance peak-to-peak."""
    samples = window_samples(t, v, window, name)
    swing = np.ptp(samples)
    if swing > tolerance:
        raise ValueError(f"{name} never settles from {window[0] * 1e9:.2f} ns to {window[1] * 1e9:.2f} ns "
                         f"({swing * 1e3:.3f} mV peak-to-peak, {tolerance * 1e3:.3f} mV allowed)")
    return float(np.mean(samples))


def mean_level(t, v, window, name="waveform"):
    return float(np.mean(window_samples(t, v, window, name)))


def toggle_edges(t, aggressor, low, high, period, after, before, skip=SKIP_PERIODS, least=MIN_PERIODS):
    """Rising and falling mid-level crossings of the aggressor's steady periods.

    Only crossings between after and before count. The first skip periods are
    start-up, and the last rising crossing is the step into the steady-high
    stretch, so it only closes the last period.
    """
    if high - low < MIN_SWING:
        raise ValueError(f"aggressor swings {1e3 * (high - low):.2f} mV at the far end, "
                         f"at least {1e3 * MIN_SWING:.0f} mV needed")
    rising, falling = crossings(t, aggressor, (low + high) / 2)
    rising = rising[(rising > after) & (rising < before)]
    falling = falling[(falling > after) & (falling < before)]
    if rising.size < 2:
        raise ValueError(f"aggressor crosses its mid-level rising {rising.size} times, so it never toggles")
    spacing = np.diff(rising)
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        worst = spacing[np.argmax(np.abs(spacing - period))]
        raise ValueError(f"aggressor rising edges {worst * 1e12:.0f} ps apart, "
                         f"{period * 1e12:.0f} ps expected")
    if falling.size != rising.size - 1 or np.any((falling < rising[:-1]) | (falling > rising[1:])):
        raise ValueError("aggressor does not fall exactly once between its rising edges")

    whole = rising.size - 1 - skip
    if whole < least:
        raise ValueError(f"{whole} whole toggling periods after the first {skip}, at least {least} needed")
    return rising[skip:], falling[skip:]


def steady_window(t, aggressor, low, high, period, after, before=np.inf, skip=SKIP_PERIODS,
                  least=MIN_PERIODS):
    """Whole toggling periods of the aggressor after the first skip, as (start, stop).

    Periods run from a quarter period before one rising mid-level crossing to a
    quarter period before the next, so every edge's crosstalk lies inside one of
    them.
    """
    rising, _ = toggle_edges(t, aggressor, low, high, period, after, before, skip, least)
    return float(rising[0] - period / 4), float(rising[-1] - period / 4)


def peak_deviation(t, v, level, window):
    """Largest |v - level| inside the window, as (deviation, time)."""
    t, v = waveform.checked_waveform(t, v)
    waveform.check_window(t, *window)
    inside = np.flatnonzero((t >= window[0]) & (t <= window[1]))
    if inside.size == 0:
        raise ValueError("no samples in the steady-state window")
    k = inside[np.argmax(np.abs(v[inside] - level))]
    return float(abs(v[k] - level)), float(t[k])


def aligned_mean(t, v, edges, span=BIT, step=ALIGN_STEP):
    """Mean of v over one bit centred on each edge, as (offsets from the edge, mean)."""
    t, v = waveform.checked_waveform(t, v)
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.size == 0:
        raise ValueError("no edges to align")
    offsets = np.arange(-span / 2, span / 2, step)
    waveform.checked_times(t, [edges.min() + offsets[0], edges.max() + offsets[-1]])
    return offsets, np.mean([np.interp(edge + offsets, t, v) for edge in edges], axis=0)


def same_sign_part(t, deviation, rising, falling, span=BIT):
    """Largest part of the deviation that keeps its sign on both aggressor edges.

    The deviation is averaged over one bit centred on each rising crossing and
    each falling crossing, and the same-sign part is half the sum of the two
    means. Returns (signed value of largest size, offset from the crossing).
    """
    rising, falling = np.atleast_1d(rising), np.atleast_1d(falling)
    if rising.size == 0 or falling.size == 0:
        raise ValueError(f"{rising.size} rising and {falling.size} falling edges; both kinds are needed")
    offsets, after_rising = aligned_mean(t, deviation, rising, span)
    _, after_falling = aligned_mean(t, deviation, falling, span)
    same = (after_rising + after_falling) / 2
    k = int(np.argmax(np.abs(same)))
    return float(same[k]), float(offsets[k])


def victim_fext(t, victim, aggressor, schedule=SCHEDULE, name="victim"):
    """Peak far-end crosstalk and same-sign part of a quiet victim while its partner toggles.

    The quiet level is the mean of the victim's settled levels with the partner
    low and with it high, so the driver's static crosstalk counts half each way
    and falls in the part that changes sign.
    """
    low = settled_level(t, victim, schedule.low, name=f"{name} (partner low)")
    high = settled_level(t, victim, schedule.high, name=f"{name} (partner high)")
    quiet = (low + high) / 2

    aggressor_low = mean_level(t, aggressor, schedule.low, name="aggressor (low)")
    aggressor_high = mean_level(t, aggressor, schedule.high, name="aggressor (high)")
    rising, falling = toggle_edges(t, aggressor, aggressor_low, aggressor_high, schedule.period,
                                   schedule.low[1], schedule.high[0])
    window = (float(rising[0] - schedule.period / 4), float(rising[-1] - schedule.period / 4))

    peak, at = peak_deviation(t, victim, quiet, window)
    same, offset = same_sign_part(t, np.asarray(victim, dtype=float) - quiet, rising[:-1], falling)
    return VictimFext(peak, at, quiet, low, high, window, same, offset)


# =============================================================================
# Picks of the worse victim and the best code
# =============================================================================
# A table holds the worse wire's peak at each victim level: {code: {level: V}}.
# The transistors' table comes from worse_wires, the model's from model_table.

def checked_value(key, value, signed=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = np.nan
    if isinstance(value, bool) or not np.isfinite(number) or (not signed and number < 0):
        raise ValueError(f"{key} has no usable value: {value!r}")
    return number


def worse_victim(peaks):
    """(victim, peak) of the larger of the victims' peaks; the first wins a tie."""
    if not peaks:
        raise ValueError("no victims to compare")
    victim = None
    for candidate, peak in peaks.items():
        checked_value(f"victim {candidate}", peak)
        if victim is None or peak > peaks[victim]:
            victim = candidate
    return victim, peaks[victim]


def worse_signed(values):
    """(key, value) of the value of largest size, sign kept; the first wins a tie."""
    if not values:
        raise ValueError("no values to compare")
    key = None
    for candidate, value in values.items():
        checked_value(f"{candidate}", value, signed=True)
        if key is None or abs(value) > abs(values[key]):
            key = candidate
    return key, values[key]


def worse_wires(measured):
    """({code: {level: worse wire's peak}}, {code: {level: worse wire}}) of measured runs."""
    table, wires = {}, {}
    for code, row in measured.items():
        table[code], wires[code] = {}, {}
        for level in LEVELS:
            if level not in row:
                raise ValueError(f"code {code} has no run with the victim {level}")
            wire, peak = worse_victim({wire: result.peak for wire, result in row[level].items()})
            table[code][level], wires[code][level] = peak, wire
    return table, wires


def same_sign_of(measured, code, levels=LEVELS):
    """((level, wire), signed V) of the largest same-sign part at a code over the given victim levels."""
    if code not in measured:
        raise ValueError(f"code {code} was not measured")
    missing = [level for level in levels if level not in measured[code]]
    if missing:
        raise ValueError(f"code {code} has no run with the victim {missing[0]}")
    return worse_signed({(level, wire): result.same_sign
                         for level in levels for wire, result in measured[code][level].items()})


def fext_ratio(trained, untrained):
    if not np.isfinite(untrained) or untrained <= 0:
        raise ValueError(f"code-zero FEXT of {untrained} V leaves no ratio")
    if not np.isfinite(trained) or trained < 0:
        raise ValueError(f"trained FEXT of {trained} V is not usable")
    return trained / untrained


def level_ratios(table, code):
    """{level: worse wire's peak at the code over that at code zero}."""
    for needed in (0, code):
        if needed not in table:
            raise ValueError(f"code {needed} is not in the table")
        missing = [level for level in LEVELS if level not in table[needed]]
        if missing:
            raise ValueError(f"code {needed} has no figure with the victim {missing[0]}")
    return {level: fext_ratio(table[code][level], table[0][level]) for level in LEVELS}


def fext_score(table, code):
    """(level, ratio) of the worse victim level at a code; low wins a tie."""
    ratios = level_ratios(table, code)
    level = max(LEVELS, key=lambda name: (ratios[name], -LEVELS.index(name)))
    return level, ratios[level]


def best_codes(table, codes=None):
    """Codes in order of their fext score, best first; the lower code wins a tie."""
    codes = sorted(table if codes is None else codes)
    if not codes:
        raise ValueError("no codes to compare")
    return sorted(codes, key=lambda code: (fext_score(table, code)[1], code))


def neighbour_codes(code):
    """The code and one code either side, clipped to the modal codes."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"{code!r} is not a modal code")
    return [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour < CODES]


def summary(table, same_sign, code):
    """Figures of a table at code zero, at the logic's code and at the codes either side.

    same_sign is the signed same-sign part at the logic's code, V. Returns
    {name: value} in the printed units.
    """
    codes = neighbour_codes(code)
    ratios = level_ratios(table, code)
    level, ratio = fext_score(table, code)
    found = {
        "fext_code0_low_mv":    1e3 * table[0]["low"],
        "fext_code0_high_mv":   1e3 * table[0]["high"],
        "fext_trained_low_mv":  1e3 * table[code]["low"],
        "fext_trained_high_mv": 1e3 * table[code]["high"],
        "fext_code0_mv":        1e3 * max(table[0].values()),
        "fext_trained_mv":      1e3 * max(table[code].values()),
        "fext_ratio_low":       ratios["low"],
        "fext_ratio_high":      ratios["high"],
        "fext_ratio":           ratio,
        "fext_ratio_level":     LEVELS.index(level),
        "same_sign_mv":         1e3 * checked_value("same-sign part", same_sign, signed=True),
        "best_code_offset":     best_codes(table, codes)[0] - code,
    }
    for name, neighbour in (("below", code - 1), ("above", code + 1)):
        if neighbour in codes:
            found[f"fext_ratio_{name}"] = fext_score(table, neighbour)[1]
    return found


# =============================================================================
# Deck
# =============================================================================

def wave_file(victim, level, code):
    return f"fext_w{victim}_{level}_c{code:02d}.txt"


def subcircuit_ports(text, name):
    """Port names of a .subckt in a netlist's text, continuation lines joined."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            ports = [port.lower() for port in ports if "=" not in port]
            if not ports:
                raise ValueError(f"subcircuit {name} has no ports")
            return ports
    raise ValueError(f"no subcircuit {name} in the netlist")


def driver_lines(driver_ports, bias_ports=None):
    """Instances of both drivers, partner inputs exchanged, and the VGL bias where the driver has it.

    Nets follow the driver's port names, so a driver with a VGL port gets
    tx_gate_bias (bias_ports are its port names) and a port with no net here fails.
    """
    lines = []
    for wire in WIRES:
        partner = 1 - wire
        nets = {"a": f"q{wire}", "ab": f"q{wire}b", "b": f"q{partner}", "bb": f"q{partner}b",
                "pad": f"pad{wire}", "vdrv": "vdrv", "vgl": "vgl", "vdd": "vdd", "vss": "0"}
        nets.update({f"code{bit}": f"code{bit}" for bit in range(5)})
        unknown = [port for port in driver_ports if port not in nets]
        if unknown:
            raise ValueError(f"tx_driver_straps port {unknown[0]} has no net in the fext deck")
        lines.append(f"Xdrv{wire}   " + " ".join(nets[port] for port in driver_ports) + "  tx_driver_straps")

    if "vgl" in driver_ports:
        if bias_ports is None:
            raise ValueError("the driver has a vgl port but the netlist has no tx_gate_bias")
        nets = {"vgl": "vgl", "vdrv": "vdrv", "vdd": "vdd", "vss": "0"}
        unknown = [port for port in bias_ports if port not in nets]
        if unknown:
            raise ValueError(f"tx_gate_bias port {unknown[0]} has no net in the fext deck")
        lines.append("Xbias   " + " ".join(nets[port] for port in bias_ports) + "  tx_gate_bias")
    return lines


def corner_driver_lines(corner):
    driver = subcircuit_ports((spice.ROOT / "blocks" / "tx_driver_straps.spice").read_text(), "tx_driver_straps")
    bias = None
    if "vgl" in driver:
        bias = subcircuit_ports(Path(corner.netlist).read_text(), "tx_gate_bias")
    return driver_lines(driver, bias)


def victim_sources(wire, level, vdd):
    value = {"low": 0.0, "high": vdd}[level]
    return [f"* wire {wire} quiet {level}",
            *static_source(f"w{wire}d0", f"w{wire}d0", value),
            *static_source(f"w{wire}d1", f"w{wire}d1", value)]


def partner_sources(wire, vdd):
    """Final-multiplexer inputs of the toggling wire: low, 1010, then high."""
    lines = [f"* wire {wire} toggles"]
    for name, change in ((f"w{wire}d0", TOGGLE_DATA), (f"w{wire}d1", HIGH_DATA)):
        points = step_points([change - DATA_EDGE / 2], [vdd], DATA_EDGE, 0.0)
        lines += [f"V{name} {name}_s 0 {pwl(points)}", f"R{name} {name}_s {name} 1k"]
    return lines


def code_sources(code, vdd):
    lines = [f"* modal code {code}, static"]
    for bit in range(5):
        lines += static_source(f"code{bit}", f"code{bit}", vdd * ((code >> bit) & 1))
    return lines


def fext_deck(corner, victim, level, code, drivers=None):
    """The pair on transistors with wire `victim` quiet at a level, at one modal code.

    Each code gets its own ngspice run, because a transient that follows
    another in the same run starts from an operating point of the final
    multiplexers' latches that depends on where the previous run ended.
    """
    if victim not in WIRES:
        raise ValueError(f"victim must be wire 0 or 1, got {victim}")
    if level not in LEVELS:
        raise ValueError(f"victim level must be low or high, got {level!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"modal code must lie in 0 to {CODES - 1}, got {code}")
    drivers = corner_driver_lines(corner) if drivers is None else drivers
    vdd = corner.vdd

    lines = [f"lenmodo fext, wire {victim} quiet {level}, code {code}, corner {corner.name}",
             spice.includes(corner, channel=(PAIR,)), ""]

    lines += ["* supplies, 0.4 V rail through the package",
              "Vdd        vdd        0         {vdd}",
              "Vdd_bench  vdd_bench  0         {vdd}",
              "Vdrv_pkg   vdrv_pkg   0         {vdrv}",
              "Rdrv_pkg   vdrv_pkg   vdrv_l    0.1",
              "Ldrv_pkg   vdrv_l     vdrv      0.5n",
              "Xdecap0    vdrv       0         vdrv_decap",
              "Xdecap1    vdrv       0         vdrv_decap", ""]

    lines += clock_sources(vdd)
    lines += code_sources(code, vdd)
    lines += victim_sources(victim, level, vdd)
    lines += partner_sources(1 - victim, vdd)

    lines += ["", "* final multiplexers and encoded drivers, partner inputs exchanged",
              "Xmux0   w0d0 w0d1 ckq ckqb q0 q0b vdd 0  tx_final_mux",
              "Xmux1   w1d0 w1d1 ckq ckqb q1 q1b vdd 0  tx_final_mux",
              *drivers,
              "Xpad0   pad0 vdd 0  pad_esd",
              "Xpad1   pad1 vdd 0  pad_esd",
              "Xterm0  pad0 pad1 0  pi_termination"]

    lines += ["", "* 30 mm pair, far end on its own ground",
              f"Xpair   pad0 pad1 far0 far1 0 vss_far  {PAIR}",
              "Vdd_far vdd_far vss_far {vdd}",
              "Xpad2   far0 vdd_far vss_far  pad_esd",
              "Xpad3   far1 vdd_far vss_far  pad_esd",
              "Xterm1  far0 far1 vss_far  pi_termination"]

    # wrdata needs twelve digits: breakpoints of the sources leave steps of a femtosecond
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12",
              *spice.pad_diodes_without_series_resistance(["xpad0", "xpad1", "xpad2", "xpad3"]),
              "option klu",
              "save " + " ".join(PROBES),
              f"tran {MAX_STEP:.1e} {STOP:.4e}",
              f"wrdata {wave_file(victim, level, code)} " + " ".join(PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Runs
# =============================================================================

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_run(path, victim, level, schedule=SCHEDULE):
    """VictimFext of one transient's wave file."""
    data = waveform.read_wrdata(path, PROBES)
    t = data["time"]
    ground = data["v(vss_far)"]
    return victim_fext(t, data[f"v(far{victim})"] - ground, data[f"v(far{1 - victim})"] - ground,
                       schedule, name=f"wire {victim} far end, victim {level}")


def measure_codes(corner, codes, victims=WIRES):
    """{code: {level: {wire: VictimFext}}} on transistors, with the CPU seconds of one transient."""
    measured = {code: {level: {} for level in LEVELS} for code in codes}
    before = child_cpu_seconds()
    for code in codes:
        for level in LEVELS:
            for victim in victims:
                spice.run(fext_deck(corner, victim, level, code), corner.folder,
                          f"fext_w{victim}_{level}_c{code:02d}")
                measured[code][level][victim] = read_run(corner.folder / wave_file(victim, level, code),
                                                         victim, level)
    cpu = (child_cpu_seconds() - before) / transients(codes, victims)
    return measured, cpu


def transients(codes, victims=WIRES):
    return len(LEVELS) * len(victims) * len(codes)


def report(measured):
    for code, row in measured.items():
        for level in LEVELS:
            for wire, result in row[level].items():
                print(f"code {code:2d}, wire {wire} quiet {level}: peak {1e3 * result.peak:.3f} mV at "
                      f"{1e9 * result.time:.3f} ns, same-sign part {1e3 * result.same_sign:+.3f} mV at "
                      f"{1e12 * result.same_sign_at:+.0f} ps from the partner's crossing, quiet level "
                      f"{1e3 * result.quiet:.2f} mV (partner low {1e3 * result.low:.2f}, "
                      f"high {1e3 * result.high:.2f})")


# =============================================================================
# Model figures
# =============================================================================

def model_table(corner, codes, length_mm=LENGTH_MM):
    """({code: {level: V}}, {code: same-sign V}) of the model at the corner.

    The model's fext_table gives the worse wire's peak with the victim low and
    high and the far-end same-sign part with the victim low. Where the model
    can't give them the bench fails, since the comparison is one of its figures.
    """
    try:
        model = importlib.import_module("lenmodo.model")
    except ImportError as failure:
        raise ModelUnavailable(f"the model can't be imported ({failure})") from failure
    function = getattr(model, "fext_table", None)
    if not callable(function):
        raise ModelUnavailable("the model has no fext_table(corner, codes, length_mm)")

    found = function(corner, list(codes), length_mm=length_mm)
    if not isinstance(found, dict):
        raise ValueError(f"the model's fext_table gave {type(found).__name__}, not a table by code")
    table, same_sign = {}, {}
    for code in codes:
        row = found.get(code)
        if not isinstance(row, dict):
            raise ValueError(f"the model's fext_table has no row for code {code}")
        for key in (*LEVELS, "same_sign"):
            if key not in row:
                raise ValueError(f"the model's fext_table has no {key} at code {code}")
        table[code] = {level: checked_value(f"the model's {level} FEXT at code {code}", row[level])
                       for level in LEVELS}
        same_sign[code] = checked_value(f"the model's same-sign part at code {code}", row["same_sign"],
                                        signed=True)
    return table, same_sign


# =============================================================================
# Driver view
# =============================================================================

def driver_view(netlist):
    """'extracted' or 'schematic': the tx_driver that the run's netlist holds.

    signoff heads the extracted view with a comment that names it, in the
    comment block above the subcircuit.
    """
    lines = Path(netlist).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "tx_driver":
            above = number - 1
            while above >= 0 and lines[above].startswith("*"):
                if re.match(r"^\*\s*tx_driver,\s*extracted\b", lines[above], re.I):
                    return "extracted"
                above -= 1
            return "schematic"
    raise ValueError(f"{netlist}: no tx_driver subcircuit")


VIEW_TITLES = {"extracted": "extracted drawn driver", "schematic": "schematic driver"}


# =============================================================================
# Sweep results and plot
# =============================================================================

FIELDS = ("corner", "view", "code", "low0_mv", "low1_mv", "high0_mv", "high1_mv", "same_sign_low_mv",
          "same_sign_high_mv", "model_low_mv", "model_high_mv", "model_same_sign_mv")


class Sweep(NamedTuple):
    corner:           str
    view:             str
    table:            dict     # transistors, {code: {level: V}}, worse wire
    same_sign:        dict     # transistors, {code: {level: V}}, worse wire
    model:            dict     # {code: {level: V}}
    model_same_sign:  dict     # {code: V}, victim low


def write_results(path, corner_name, view, measured, model, model_same_sign):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for code in sorted(measured):
            row = measured[code]
            peaks = [row[level][wire].peak for level in LEVELS for wire in WIRES]
            same = [same_sign_of(measured, code, (level,))[1] for level in LEVELS]
            values = peaks + same + [model[code]["low"], model[code]["high"], model_same_sign[code]]
            writer.writerow([corner_name, view, code] + [f"{1e3 * value:.4f}" for value in values])


def read_results(path, complete=True):
    """Sweep of a results file; all 32 codes unless complete is false."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: results file not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != FIELDS:
        raise ValueError(f"{path}: header is not {','.join(FIELDS)}")
    names, views = set(), set()
    table, same_sign, model, model_same_sign = {}, {}, {}, {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise ValueError(f"{path}, line {number}: {len(row)} fields, {len(FIELDS)} expected")
        try:
            code = int(row[2])
            values = [float(text) * 1e-3 for text in row[3:]]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a code and nine numbers") from None
        if code in table or not 0 <= code < CODES or not all(np.isfinite(values)):
            raise ValueError(f"{path}, line {number}: code {code} repeated, out of range or not finite")
        if min(values[:4] + values[6:8]) < 0:
            raise ValueError(f"{path}, line {number}: a negative peak")
        if row[1] not in VIEW_TITLES:
            raise ValueError(f"{path}, line {number}: driver view {row[1]!r} is not one of "
                             f"{', '.join(VIEW_TITLES)}")
        names.add(row[0])
        views.add(row[1])
        table[code] = {"low": max(values[0:2]), "high": max(values[2:4])}
        same_sign[code] = {"low": values[4], "high": values[5]}
        model[code] = {"low": values[6], "high": values[7]}
        model_same_sign[code] = values[8]
    if len(names) != 1 or len(views) != 1:
        raise ValueError(f"{path}: {len(names)} corners and {len(views)} driver views, one of each expected")
    if 0 not in table:
        raise ValueError(f"{path}: no code 0, so no ratio")
    if complete and sorted(table) != list(range(CODES)):
        raise ValueError(f"{path}: {len(table)} codes, all {CODES} expected")
    return Sweep(names.pop(), views.pop(), table, same_sign, model, model_same_sign)


def sweep_comparison(sweep):
    """Largest model-to-transistor differences (V) and the two best codes of each."""
    codes = sorted(sweep.table)
    if len(codes) < 2:
        raise ValueError(f"{len(codes)} codes swept, at least two needed for two best codes")
    differences = {level: max(abs(sweep.model[code][level] - sweep.table[code][level]) for code in codes)
                   for level in LEVELS}
    differences["same_sign"] = max(abs(sweep.model_same_sign[code] - sweep.same_sign[code]["low"])
                                   for code in codes)
    return {"differences": differences,
            "best": best_codes(sweep.table)[:2],
            "model_best": best_codes(sweep.model)[:2]}


def plot(paths, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweeps = [read_results(path) for path in paths]
    figure, axes = plt.subplots(1, len(sweeps), figsize=(3.4 * len(sweeps), 3.0), dpi=100, squeeze=False,
                                sharey=True)
    for axis, sweep in zip(axes[0], sweeps):
        codes = sorted(sweep.table)
        for level, colour in zip(LEVELS, ("tab:blue", "tab:red")):
            axis.plot(codes, [1e3 * sweep.table[code][level] for code in codes], color=colour, marker="o",
                      markersize=2.5, linewidth=1.0, label=f"transistors, victim {level}")
            axis.plot(codes, [1e3 * sweep.model[code][level] for code in codes], color=colour,
                      linestyle="--", linewidth=1.0, label=f"model, victim {level}")
            axis.axhline(LIMIT * 1e3 * sweep.table[0][level], color=colour, linestyle=":", linewidth=0.8)
        axis.set_title(f"{sweep.corner}, {VIEW_TITLES[sweep.view]}", fontsize=8)
        axis.set_xlabel("modal code", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("peak far-end crosstalk, worse wire (mV)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    figure.suptitle(f"fext sweep, 30 mm (dotted: {LIMIT} of code 0 on transistors)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# =============================================================================
# Main
# =============================================================================

def print_figures(found, prefix=""):
    for name, value in found.items():
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def sweep_codes(text):
    """Codes of a partial sweep from a comma-separated list; code 0 is always added."""
    try:
        codes = sorted({0} | {int(word) for word in text.split(",") if word.strip()})
    except ValueError:
        raise ValueError(f"{CODES_VARIABLE}={text!r} is not a list of codes") from None
    if len(codes) < 2 or not all(0 <= code < CODES for code in codes):
        raise ValueError(f"{CODES_VARIABLE}={text!r} needs codes from 0 to {CODES - 1} besides code 0")
    return codes


def sweep(corner, path, codes=range(CODES)):
    """Every code at the corner on transistors and the model; a relative results path lies in the run folder."""
    codes = list(codes)
    view = driver_view(corner.netlist)
    model, model_same_sign = model_table(corner, codes)
    measured, cpu = measure_codes(corner, codes)
    report(measured)
    write_results(corner.folder / path, corner.name, view, measured, model, model_same_sign)

    result = read_results(corner.folder / path, complete=len(codes) == CODES)
    comparison = sweep_comparison(result)
    print(f"swept codes {' '.join(map(str, codes))} on the {VIEW_TITLES[view]}, results in {path}")
    for code in codes:
        print(f"code {code:2d}: transistors low {1e3 * result.table[code]['low']:.3f}, high "
              f"{1e3 * result.table[code]['high']:.3f}, same-sign {1e3 * result.same_sign[code]['low']:+.3f} "
              f"and {1e3 * result.same_sign[code]['high']:+.3f} mV; "
              f"model low {1e3 * model[code]['low']:.3f}, high {1e3 * model[code]['high']:.3f}, "
              f"same-sign {1e3 * model_same_sign[code]:+.3f} mV")
    differences = comparison["differences"]
    print_figures({"least_code": comparison["best"][0], "second_code": comparison["best"][1],
                   "model_least_code": comparison["model_best"][0],
                   "model_second_code": comparison["model_best"][1],
                   "fext_least_ratio": fext_score(result.table, comparison["best"][0])[1],
                   "model_fext_least_ratio": fext_score(result.model, comparison["model_best"][0])[1],
                   "largest_difference_low_mv": 1e3 * differences["low"],
                   "largest_difference_high_mv": 1e3 * differences["high"],
                   "largest_difference_same_sign_mv": 1e3 * differences["same_sign"],
                   "largest_difference_mv": 1e3 * max(differences.values()),
                   "transients": transients(codes),
                   "cpu_seconds_per_transient": cpu})
    return 0


def bench(corner):
    # The model's table over every code comes first: its characterisation
    # writes the parameter file that the logic trains on, and one call serves
    # whatever code the logic picks.
    start = time.process_time() + child_cpu_seconds()
    model, model_same_sign = model_table(corner, range(CODES))
    trained = logicbench.train(corner.folder / dies.PARAMETER_FILE, LENGTH_MM, corner.folder)
    if trained["reached"] != "READY":
        raise RuntimeError(f"the logic ended in {trained['reached']} on the model: {trained['status']}")
    code = trained["modal"][0]
    codes = sorted({0, *neighbour_codes(code)})
    print(f"trained code {code} from the logic's MODAL on pair 0 of the link model of this corner "
          f"(pairs {' '.join(map(str, trained['modal']))}); codes run {' '.join(map(str, codes))} "
          f"on the {VIEW_TITLES[driver_view(corner.netlist)]}")

    measured, cpu = measure_codes(corner, codes, CI_VICTIMS)
    report(measured)
    table, wires = worse_wires(measured)
    (same_level, same_wire), same = same_sign_of(measured, code)
    found = summary(table, same, code)
    for level in LEVELS:
        found[f"same_sign_{level}_mv"] = 1e3 * same_sign_of(measured, code, (level,))[1]
    level = LEVELS[found["fext_ratio_level"]]
    print(f"fext_ratio is the worse of the victim-low and victim-high ratios, here victim {level}, "
          f"worse wire {wires[code][level]} at code {code}; same-sign part largest on wire {same_wire} "
          f"quiet {same_level}")

    print_figures({"trained_code": code, **found, "fext_ratio_wire": wires[code][level]})
    print_figures(summary(model, model_same_sign[code], code), prefix="model_")
    print_figures({"model_least_code": best_codes(model)[0],
                   "transients": transients(codes, CI_VICTIMS),
                   "cpu_seconds_per_transient": cpu,
                   "cpu_seconds_bench": time.process_time() + child_cpu_seconds() - start})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="far-end crosstalk bench")
    parser.add_argument("--sweep", metavar="RESULTS", help="measure every code and write the results file")
    parser.add_argument("--plot", metavar="RESULTS", nargs="+", help="plot results files, no simulation")
    parser.add_argument("--compare", metavar="RESULTS", nargs="+",
                        help="print the model against the transistors from results files, no simulation")
    parser.add_argument("--output", default="doc/fext_vs_code.png", help="plot file")
    args = parser.parse_args(argv)

    if args.plot:
        plot(args.plot, args.output)
        return 0
    if args.compare:
        for path in args.compare:
            result = read_results(path)
            comparison = sweep_comparison(result)
            differences = comparison["differences"]
            print(f"{result.corner}, {VIEW_TITLES[result.view]}: largest difference "
                  f"{1e3 * max(differences.values()):.3f} mV (victim low {1e3 * differences['low']:.3f}, "
                  f"high {1e3 * differences['high']:.3f}, same-sign {1e3 * differences['same_sign']:.3f}); "
                  f"best codes {comparison['best'][0]} and {comparison['best'][1]} on transistors, "
                  f"{comparison['model_best'][0]} and {comparison['model_best'][1]} in the model")
        return 0

    # signoff starts the bench without arguments, so a sweep under signoff is asked for through the environment
    results = args.sweep or os.environ.get(SWEEP_VARIABLE)
    codes = sweep_codes(os.environ[CODES_VARIABLE]) if os.environ.get(CODES_VARIABLE) else range(CODES)

    corner = spice.corner_from_environment()
    print(f"fext at corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
          f"vdrv {corner.vdrv} V")
    if results:
        return sweep(corner, results, codes)
    if os.environ.get(CODES_VARIABLE):
        raise ValueError(f"{CODES_VARIABLE} is set without a sweep")
    return bench(corner)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
