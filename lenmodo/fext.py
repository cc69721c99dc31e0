# =============================================================================
# fext.py -- far-end crosstalk bench of the encoded pair
# =============================================================================

import argparse
import importlib
import csv
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lenmodo import dies, logicbench, spice, waveform
from lenmodo.measure import crossings
from lenmodo.stimulus import CLOCK_PERIOD, clock_sources, pwl, static_source, step_points

PAIR           = "channel_pair_30mm"
CODES          = 32
DATA_EDGE      = 60e-12
MAX_STEP       = 5e-12

# -----------------------------------------------------------------------------
# Stimulus schedule
# -----------------------------------------------------------------------------
# The final multiplexer's latch 0 is opaque while its clock is low and latch 1
# while it is high, so d0 changes in the middle of a low phase of ckq and d1 in
# the middle of a high phase. Each change then reaches q one bit later, whole.
# The operating point may leave a latch that q selects holding a one, which
# the first clock edges put right, so the low stretch is long enough for the
# rail and the far end to settle after such a start (about 3 ns at ss).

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
LIMIT            = 0.35        # trained over code-zero FEXT, drawn on the plot
LENGTH_MM        = 30

PROBES = ["v(far0)", "v(far1)", "v(vss_far)", "v(pad0)", "v(pad1)", "v(vdrv)"]


class Schedule(NamedTuple):
    low:    tuple              # (start, stop) of the settled partner-low stretch, s
    high:   tuple              # (start, stop) of the settled partner-high stretch, s
    period: float              # partner toggling period, s


SCHEDULE = Schedule(LOW_WINDOW, HIGH_WINDOW, CLOCK_PERIOD)


class VictimFext(NamedTuple):
    peak:   float              # V, largest deviation from the quiet level
    time:   float              # s, where it occurs
    quiet:  float              # V
    low:    float              # V, victim with its partner settled low
    high:   float              # V, victim with its partner settled high
    window: tuple              # (start, stop) of the steady-state periods, s


class ModelUnavailable(RuntimeError):
    """The model's FEXT figures can't be had yet."""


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


def steady_window(t, aggressor, low, high, period, after, skip=SKIP_PERIODS, least=MIN_PERIODS):
    """Whole toggling periods of the aggressor after the first skip, as (start, stop).

    Only crossings after the settled low stretch (ending at after) count.
    Periods run from a quarter period before one rising mid-level crossing to a
    quarter period before the next, so every edge's crosstalk lies inside one of
    them. The last rising crossing is the step into the steady-high stretch and
    only closes the window.
    """
    if high - low < MIN_SWING:
        raise ValueError(f"aggressor swings {1e3 * (high - low):.2f} mV at the far end, "
                         f"at least {1e3 * MIN_SWING:.0f} mV needed")
    rising, falling = crossings(t, aggressor, (low + high) / 2)
    rising, falling = rising[rising > after], falling[falling > after]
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
    return float(rising[skip] - period / 4), float(rising[-1] - period / 4)


def peak_deviation(t, v, level, window):
    """Largest |v - level| inside the window, as (deviation, time)."""
    t, v = waveform.checked_waveform(t, v)
    waveform.check_window(t, *window)
    inside = np.flatnonzero((t >= window[0]) & (t <= window[1]))
    if inside.size == 0:
        raise ValueError("no samples in the steady-state window")
    k = inside[np.argmax(np.abs(v[inside] - level))]
    return float(abs(v[k] - level)), float(t[k])


def victim_fext(t, victim, aggressor, schedule=SCHEDULE, name="victim"):
    """Peak far-end crosstalk of a quiet victim while its partner toggles.

    The quiet level is the mean of the victim's settled levels with the partner
    low and with it high, so the static crosstalk of the driver counts half
    each way.
    """
    low = settled_level(t, victim, schedule.low, name=f"{name} (partner low)")
    high = settled_level(t, victim, schedule.high, name=f"{name} (partner high)")
    quiet = (low + high) / 2

    aggressor_low = mean_level(t, aggressor, schedule.low, name="aggressor (low)")
    aggressor_high = mean_level(t, aggressor, schedule.high, name="aggressor (high)")
    window = steady_window(t, aggressor, aggressor_low, aggressor_high, schedule.period, schedule.low[1])

    peak, time = peak_deviation(t, victim, quiet, window)
    return VictimFext(peak, time, quiet, low, high, window)


def worse_victim(peaks):
    """(victim, peak) of the larger of the victims' peaks; the first wins a tie."""
    if not peaks:
        raise ValueError("no victims to compare")
    victim = None
    for candidate, peak in peaks.items():
        if peak is None or not np.isfinite(peak) or peak < 0:
            raise ValueError(f"victim {candidate} has no usable peak: {peak}")
        if victim is None or peak > peaks[victim]:
            victim = candidate
    return victim, peaks[victim]


def fext_ratio(trained, untrained):
    if not np.isfinite(untrained) or untrained <= 0:
        raise ValueError(f"code-zero FEXT of {untrained} V leaves no ratio")
    if not np.isfinite(trained) or trained < 0:
        raise ValueError(f"trained FEXT of {trained} V is not usable")
    return trained / untrained


def least_code(table):
    """Code of least worse-victim FEXT in a table of code -> {victim: peak}; lowest code on a tie."""
    if not table:
        raise ValueError("no codes measured")
    worse = {code: worse_victim(peaks)[1] for code, peaks in table.items()}
    return min(sorted(worse), key=lambda code: worse[code])


# =============================================================================
# Deck
# =============================================================================

def wave_file(victim, code):
    return f"fext_w{victim}_c{code:02d}.txt"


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


def fext_deck(corner, victim, code):
    """The pair on transistors with wire `victim` quiet, at one modal code.

    Each code gets its own ngspice run, because a transient that follows
    another in the same run starts from an operating point of the final
    multiplexers' latches that depends on where the previous run ended.
    """
    if victim not in (0, 1):
        raise ValueError(f"victim must be wire 0 or 1, got {victim}")
    if not 0 <= code < CODES:
        raise ValueError(f"modal code must lie in 0 to {CODES - 1}, got {code}")
    vdd = corner.vdd
    partner = 1 - victim

    lines = [f"lenmodo fext, wire {victim} quiet, code {code}, corner {corner.name}",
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
    lines += [f"* wire {victim} quiet"]
    lines += static_source(f"w{victim}d0", f"w{victim}d0", 0.0)
    lines += static_source(f"w{victim}d1", f"w{victim}d1", 0.0)
    lines += partner_sources(partner, vdd)

    lines += ["", "* final multiplexers and encoded drivers, partner inputs exchanged",
              "Xmux0   w0d0 w0d1 ckq ckqb q0 q0b vdd 0  tx_final_mux",
              "Xmux1   w1d0 w1d1 ckq ckqb q1 q1b vdd 0  tx_final_mux",
              "Xdrv0   q0 q0b q1 q1b code4 code3 code2 code1 code0 pad0 vdrv vdd 0  tx_driver_straps",
              "Xdrv1   q1 q1b q0 q0b code4 code3 code2 code1 code0 pad1 vdrv vdd 0  tx_driver_straps",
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
              f"wrdata {wave_file(victim, code)} " + " ".join(PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Runs
# =============================================================================

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_run(path, victim, schedule=SCHEDULE):
    """VictimFext of one transient's wave file."""
    data = waveform.read_wrdata(path, PROBES)
    t = data["time"]
    ground = data["v(vss_far)"]
    return victim_fext(t, data[f"v(far{victim})"] - ground, data[f"v(far{1 - victim})"] - ground,
                       schedule, name=f"wire {victim} far end")


def measure_codes(corner, codes):
    """Peak FEXT of both victims at each code as {code: {victim: VictimFext}}, and CPU s a transient."""
    table = {code: {} for code in codes}
    before = child_cpu_seconds()
    for code in codes:
        for victim in (0, 1):
            name = f"fext_w{victim}_c{code:02d}"
            spice.run(fext_deck(corner, victim, code), corner.folder, name)
            table[code][victim] = read_run(corner.folder / wave_file(victim, code), victim)
    cpu = (child_cpu_seconds() - before) / (2 * len(codes))
    return table, cpu


def peaks(table):
    return {code: {victim: result.peak for victim, result in row.items()} for code, row in table.items()}


def report(table):
    for code, row in table.items():
        for victim, result in row.items():
            print(f"code {code:2d}, wire {victim} quiet: peak {1e3 * result.peak:.3f} mV at "
                  f"{1e9 * result.time:.3f} ns, quiet level {1e3 * result.quiet:.2f} mV "
                  f"(partner low {1e3 * result.low:.2f}, high {1e3 * result.high:.2f})")


# =============================================================================
# Model figures
# =============================================================================

def model_figures(corner):
    """(trained code, code-zero FEXT in V, trained FEXT in V) from the model at the corner.

    The model trains by the rule that MODAL applies, on its own FEXT against code.
    """
    try:
        model = importlib.import_module("lenmodo.model")
    except ImportError as failure:
        raise ModelUnavailable(f"the model can't be imported ({failure})") from failure
    figures = getattr(model, "fext_figures", None)
    if figures is None:
        raise ModelUnavailable("the model has no fext_figures(corner)")

    code, untrained, trained = figures(corner)
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"the model's trained code {code!r} is not a modal code")
    for name, value in (("code-zero", untrained), ("trained", trained)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"the model's {name} FEXT of {value!r} V is not usable")
    return int(code), float(untrained), float(trained)


# =============================================================================
# Sweep results and plot
# =============================================================================

FIELDS = ("corner", "code", "victim0_mv", "victim1_mv")


def write_results(path, corner_name, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for code in sorted(table):
            writer.writerow([corner_name, code] + [f"{1e3 * table[code][victim]:.4f}" for victim in (0, 1)])


def read_results(path):
    """(corner, {code: {victim: peak V}}) from a sweep's results file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: results file not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != FIELDS:
        raise ValueError(f"{path}: header is not {','.join(FIELDS)}")
    corners, table = set(), {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise ValueError(f"{path}, line {number}: {len(row)} fields, {len(FIELDS)} expected")
        try:
            code = int(row[1])
            values = [float(text) * 1e-3 for text in row[2:]]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a code and two numbers") from None
        if code in table or not 0 <= code < CODES or not all(np.isfinite(values)):
            raise ValueError(f"{path}, line {number}: code {code} repeated, out of range or not finite")
        corners.add(row[0])
        table[code] = {0: values[0], 1: values[1]}
    if len(corners) != 1:
        raise ValueError(f"{path}: {len(corners)} corners, one expected")
    if sorted(table) != list(range(CODES)):
        raise ValueError(f"{path}: {len(table)} codes, all {CODES} expected")
    return corners.pop(), table


def plot(paths, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for path in paths:
        corner, table = read_results(path)
        codes = sorted(table)
        worse = [1e3 * worse_victim(table[code])[1] for code in codes]
        line, = axis.plot(codes, worse, marker="o", markersize=3, linewidth=1.0, label=corner)
        axis.axhline(LIMIT * worse[0], color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_xlabel("modal code", fontsize=8)
    axis.set_ylabel("peak far-end crosstalk (mV)", fontsize=8)
    axis.set_title(f"fext bench, 30 mm, schematic, worse victim (dotted: {LIMIT} of code 0)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# =============================================================================
# Main
# =============================================================================

def sweep(corner, path):
    """Every code at the corner; a relative results path lies in the run folder."""
    table, cpu = measure_codes(corner, list(range(CODES)))
    report(table)
    found = peaks(table)
    write_results(corner.folder / path, corner.name, found)
    best = least_code(found)
    print(f"least_code = {best}")
    print_figures(*worse_pair(found, best), "fext_least_mv", "fext_least_ratio")
    print(f"cpu_seconds_per_transient = {cpu:.1f}")
    return 0


def worse_pair(found, code):
    """Worse-victim FEXT at code zero and at the code, V."""
    return worse_victim(found[0])[1], worse_victim(found[code])[1]


def print_figures(untrained, trained, trained_name, ratio_name, prefix=""):
    """Print code zero's and a code's FEXT (mV) and their ratio under the given names."""
    print(f"{prefix}fext_code0_mv = {1e3 * untrained:.3f}")
    print(f"{prefix}{trained_name} = {1e3 * trained:.3f}")
    print(f"{prefix}{ratio_name} = {fext_ratio(trained, untrained):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="far-end crosstalk bench")
    parser.add_argument("--sweep", metavar="RESULTS", help="measure every code and write the results file")
    parser.add_argument("--plot", metavar="RESULTS", nargs="+", help="plot results files, no simulation")
    parser.add_argument("--output", default="doc/fext_vs_code.png", help="plot file")
    args = parser.parse_args(argv)

    if args.plot:
        plot(args.plot, args.output)
        return 0

    corner = spice.corner_from_environment()
    print(f"fext at corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
          f"vdrv {corner.vdrv} V")
    if args.sweep:
        return sweep(corner, args.sweep)

    model_code, model_untrained, model_trained = model_figures(corner)
    trained = logicbench.train(corner.folder / dies.PARAMETER_FILE, LENGTH_MM, corner.folder)
    if trained["reached"] != "READY":
        raise RuntimeError(f"the logic ended in {trained['reached']} on the model: {trained['status']}")
    code = trained["modal"][0]
    print(f"trained code {code} from the logic's MODAL on pair 0 of the link model of this corner "
          f"(pairs {' '.join(map(str, trained['modal']))}); the model's own training rule gives {model_code}")
    codes = [0] if code == 0 else [0, code]
    table, cpu = measure_codes(corner, codes)
    report(table)
    found = peaks(table)

    print(f"cpu_seconds_per_transient = {cpu:.1f}")
    print(f"trained_code = {code}")
    print(f"model_trained_code = {model_code}")
    print_figures(*worse_pair(found, code), "fext_trained_mv", "fext_ratio")
    print_figures(model_untrained, model_trained, "fext_trained_mv", "fext_ratio", prefix="model_")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
