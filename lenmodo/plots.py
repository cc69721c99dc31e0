# =============================================================================
# plots.py -- eye diagram, training trace, margin scan and bathtub
# =============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lenmodo import parameters  # noqa: E402
from lenmodo.front import PAIRS  # noqa: E402
from lenmodo.model import UI, Link, fold  # noqa: E402

SCAN_STEP      = 12.5e-12     # s between the pattern eye's sampling phases
LOGIC_CASE     = "bring_up_at_each_corner"
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


# =============================================================================
# Eye diagram
# =============================================================================


def eye_plot(path, t, pads, clock_edges, thresholds, ui, window, title):
    """Slicer inputs folded over two UI around the sampling instants.

    pads and thresholds are per wire; clock_edges are each wire's sampling
    instants. Time zero of the plot is a sampling instant.
    """
    figure, axes = plt.subplots(1, len(pads), figsize=(7.0, 2.8), sharey=True, dpi=100)
    axes = np.atleast_1d(axes)
    for wire, axis in enumerate(axes):
        edges = clock_edges[wire]
        edges = edges[(edges - ui > window[0]) & (edges + ui < window[1])]
        for edge in edges[::2]:
            inside = (t > edge - ui) & (t < edge + ui)
            axis.plot(1e12 * (t[inside] - edge), 1e3 * pads[wire][inside],
                      color="tab:blue", alpha=0.25, linewidth=0.6)
        axis.axhline(1e3 * thresholds[wire], color="tab:red", linewidth=0.8)
        axis.axvline(0.0, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"wire {wire}", fontsize=9)
        axis.set_xlabel("time from the sampling instant (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input (mV)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Training trace of the logic bench
# =============================================================================

def _counts(name, values, count, high):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{name} must be a list of {count} counts")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= high:
            raise ValueError(f"{name} holds {value!r}, not a count from 0 to {high}")
    return values


def _code(name, value, codes):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < codes:
        raise ValueError(f"{name} must be a code from 0 to {codes - 1}, got {value!r}")
    return value


def read_training_trace(path):
    """Training trace that the logic bench wrote, checked entry by entry."""
    try:
        trace = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a JSON trace ({error})") from None
    if not isinstance(trace, dict):
        raise ValueError(f"{path}: a trace is one JSON object")
    missing = {"case", "corner", "dies", "reached", "codes", "phase", "modal"} - set(trace)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))} in the trace")
    if trace["reached"] != "READY":
        raise ValueError(f"{path}: the bring-up ended in {trace['reached']}, not READY")
    if not trace["phase"] or not trace["modal"]:
        raise ValueError(f"{path}: the trace holds no PHASE scan or no MODAL pass")

    for k, scan in enumerate(trace["phase"]):
        name = f"{path}: PHASE scan {k}"
        _counts(f"{name} pass_map", scan.get("pass_map"), parameters.CLOCK_CODES, 1)
        if scan.get("quadrature_map") is not None:
            _counts(f"{name} quadrature_map", scan["quadrature_map"], parameters.CLOCK_CODES, 1)
        ui = _code(f"{name} ui_codes", scan.get("ui_codes"), parameters.CLOCK_CODES + 1)
        if ui == 0:
            raise ValueError(f"{name} found no UI in codes")
        _code(f"{name} phase_code", scan.get("phase_code"), ui)
    for k, modal in enumerate(trace["modal"]):
        name = f"{path}: MODAL pass {k}"
        _code(f"{name} margin", modal.get("margin"), 4)
        done = modal.get("done")
        if not isinstance(done, list) or len(done) != PAIRS or not all(isinstance(d, bool) for d in done):
            raise ValueError(f"{name}: done must be {PAIRS} flags")
        hits = modal.get("hits")
        if not isinstance(hits, list) or len(hits) != PAIRS:
            raise ValueError(f"{name}: hits must hold {PAIRS} pairs")
        for pair, row in enumerate(hits):
            _counts(f"{name} pair {pair} hits", row, parameters.MODAL_CODES, 2**12 - 1)
    codes = trace["codes"]
    if not isinstance(codes, dict) or not isinstance(codes.get("modal"), list) \
            or len(codes["modal"]) != PAIRS:
        raise ValueError(f"{path}: codes must hold the {PAIRS} modal codes")
    for pair, code in enumerate(codes["modal"]):
        _code(f"{path}: modal code of pair {pair}", code, parameters.MODAL_CODES)
    _code(f"{path}: in-phase code", codes.get("in_phase"), parameters.CLOCK_CODES)
    return trace


def deciding_passes(modal):
    """For each pair, the MODAL pass that set its code: the last one before it was done."""
    passes = []
    for pair in range(PAIRS):
        open_passes = [entry for entry in modal if not entry["done"][pair]]
        if not open_passes:
            raise ValueError(f"pair {pair} is done before any MODAL pass was recorded")
        passes.append(open_passes[-1])
    return passes


def training_trace_plot(path, trace, title):
    """MODAL's hits of each pair against modal code, and PHASE's pass maps against clock code."""
    figure, (modal_axis, phase_axis) = plt.subplots(
        2, 1, figsize=(6.4, 4.6), dpi=100, gridspec_kw={"height_ratios": [3, 2]})

    # MODAL
    codes = np.arange(parameters.MODAL_CODES)
    for pair, entry in enumerate(deciding_passes(trace["modal"])):
        hits = np.array(entry["hits"][pair])
        kept = trace["codes"]["modal"][pair]
        line, = modal_axis.plot(codes, hits, marker=".", markersize=3, linewidth=0.9,
                                label=f"pair {pair}, margin {entry['margin']}, code {kept}")
        modal_axis.plot(kept, hits[kept], marker="v", markersize=7, color=line.get_color(),
                        markeredgecolor="black", markeredgewidth=0.5)
    modal_axis.set_xlabel("modal code", fontsize=8)
    modal_axis.set_ylabel("MODAL hits (of 1024)", fontsize=8)
    modal_axis.set_xlim(-0.5, parameters.MODAL_CODES - 0.5)
    modal_axis.legend(fontsize=7, loc="upper left", title="triangle: code kept", title_fontsize=7)

    # PHASE
    rows, labels = [], []
    for scan in trace["phase"]:
        run = "repeat" if scan["repeat"] else "first"
        rows.append((np.array(scan["pass_map"]), scan))
        labels.append(f"{run}, in-phase")
        if scan["quadrature_map"] is not None:
            rows.append((np.array(scan["quadrature_map"]), None))
            labels.append(f"{run}, quadrature")
    cells = np.array([row for row, _ in rows])
    phase_axis.imshow(cells, aspect="auto", cmap=matplotlib.colors.ListedColormap(["tab:red", "#cfe8cf"]),
                      vmin=0, vmax=1, extent=(-0.5, parameters.CLOCK_CODES - 0.5, len(rows) - 0.5, -0.5),
                      interpolation="nearest")
    for y, (_, scan) in enumerate(rows):
        if scan is None:
            continue
        kept, ui = scan["phase_code"], scan["ui_codes"]
        phase_axis.plot(kept, y, marker="v", markersize=7, color="black")
        for later in range(kept + ui, parameters.CLOCK_CODES, ui):
            phase_axis.plot(later, y, marker="v", markersize=7, color="black", fillstyle="none")
    phase_axis.set_yticks(range(len(rows)))
    phase_axis.set_yticklabels(labels, fontsize=7)
    phase_axis.set_xlabel("rx_clock_delay code (red: PRBS7 errors, green: error-free)", fontsize=8)
    widths = sorted({scan["ui_codes"] for scan in trace["phase"]})
    phase_axis.set_title(f"PHASE kept in-phase code {trace['codes']['in_phase']} (filled triangle), "
                         f"UI = {' and '.join(map(str, widths))} codes (open triangle one UI later)",
                         fontsize=8)

    for axis in (modal_axis, phase_axis):
        axis.tick_params(labelsize=7)
    modal_axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Margin scan of the link model
# =============================================================================

def centred_worst(heights, instants, centre, period=UI):
    """Lowest wire's height at each instant over one period around the eye centre.

    heights is (wires, instants) against increasing instants; centre is the
    eye centre's phase modulo the period. The instance of the centre nearest
    the highest point of the lowest wire is taken. Returns the instants less
    that instance, and the heights there.
    """
    heights = np.asarray(heights, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if heights.ndim != 2 or instants.ndim != 1 or heights.shape[1] != instants.size or instants.size < 2:
        raise ValueError("heights must be (wires, instants) over one row of instants")
    if not (np.isfinite(heights).all() and np.isfinite(instants).all() and math.isfinite(centre)):
        raise ValueError("heights, instants and centre must be finite")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("instants must increase")
    worst = heights.min(axis=0)
    best = instants[np.argmax(worst)]
    origin = centre + period * np.round((best - centre) / period)
    offsets = instants - origin
    step = float(np.max(np.diff(instants)))
    if offsets[0] > -period / 2 + step or offsets[-1] < period / 2 - step:
        raise ValueError("the heights do not span a whole period around the eye centre")
    inside = np.abs(offsets) <= period / 2
    return offsets[inside], worst[inside]


def logic_in_phase_codes(path):
    """In-phase code that PHASE kept at each corner, from the logic bench's case records."""
    try:
        records = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(records, list):
        raise ValueError(f"{path}: the logic bench writes a list of case records")
    found = [record for record in records if isinstance(record, dict) and record.get("case") == LOGIC_CASE]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} records of the case {LOGIC_CASE}, one expected")
    record = found[0]
    checks = record.get("checks")
    if not isinstance(checks, list) or not checks:
        raise ValueError(f"{path}: the case {LOGIC_CASE} holds no checks")
    missed = [check.get("name") for check in checks
              if not (isinstance(check, dict) and check.get("passed") is True)]
    if missed:
        raise ValueError(f"{path}: the case {LOGIC_CASE} missed {', '.join(map(str, missed))}")
    codes = {}
    for note in record.get("notes") or []:
        corner = note.get("corner") if isinstance(note, dict) else None
        if not isinstance(corner, str) or corner in codes:
            raise ValueError(f"{path}: a note of {LOGIC_CASE} names no corner or repeats one")
        codes[corner] = _code(f"{path}: in-phase code at {corner}", note.get("in_phase"),
                              parameters.CLOCK_CODES)
    if not codes:
        raise ValueError(f"{path}: the case {LOGIC_CASE} holds no codes")
    return codes


def margin_scan(link, in_phase=None, step=SCAN_STEP):
    """Eye heights of the model against the sampling instant from the eye centre.

    The bus's peak-distortion eye at the model's trained modal code gives the
    lowest wire at every 1 ps, and the pair's PRBS7 pattern eye is sampled every
    step. in_phase is the clock code whose instant is marked, the model's
    nearest code by default.
    """
    eye = link.bus_eye()
    heights, instants = link.peak_distortion(eye.code)
    offsets, worst = centred_worst(heights, instants, link.eye_centre)
    phases = np.arange(-UI / 2, UI / 2 + step / 2, step)
    pattern = np.array([link.pattern_eye(phase=float(phase), code=eye.code).height for phase in phases])
    code = link.clock_code() if in_phase is None else in_phase
    return {"corner": link.transmit.corner, "offsets": offsets, "bus": worst, "phases": phases,
            "pattern": pattern, "eye": eye, "window_centre": float(fold(eye.centre - link.eye_centre)),
            "code": code, "code_offset": link.sampling_offset(code), "from_logic": in_phase is not None,
            "budget": link.budget}


def margin_plot(path, scans, title):
    """Eye height against the sampling instant, one panel a corner, with the budgets marked."""
    figure, axes = plt.subplots(1, len(scans), figsize=(7.0, 2.9), sharey=True, dpi=100)
    axes = np.atleast_1d(axes)
    for axis, scan in zip(axes, scans):
        eye = scan["eye"]
        colour = CORNER_COLOURS.get(scan["corner"], "tab:blue")
        axis.plot(1e12 * scan["offsets"], 1e3 * scan["bus"], color=colour, linewidth=1.2,
                  label="bus, peak distortion, lowest wire")
        axis.plot(1e12 * scan["phases"], 1e3 * scan["pattern"], color=colour, linewidth=0.9,
                  linestyle="--", label="pair, PRBS7 pattern eye")
        axis.axhline(1e3 * eye.voltage, color="black", linewidth=0.8, linestyle=":",
                     label="voltage budget at BER 1e-12")
        centre = 1e12 * scan["window_centre"]
        axis.axvspan(centre - 1e12 * eye.window, centre + 1e12 * eye.window, color="grey", alpha=0.15,
                     label="timing window")
        which = "PHASE code (logic bench)" if scan["from_logic"] else "model's in-phase code"
        axis.axvline(1e12 * scan["code_offset"], color="black", linewidth=0.9, label=which)
        axis.set_title(f"{scan['corner']}: bus eye {1e3 * eye.height:.1f} mV, log10 BER {eye.ber_log10:.0f}\n"
                       f"in-phase code {scan['code']} at {1e12 * scan['code_offset']:+.1f} ps", fontsize=8)
        axis.set_xlim(-1e12 * UI / 2, 1e12 * UI / 2)
        axis.set_ylim(bottom=0.0)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("eye height (mV)", fontsize=8)
    axes[len(axes) // 2].set_xlabel("sampling instant from the eye centre (ps)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Bathtub of the model
# =============================================================================

def bathtub_title(link, tub):
    budget = link.budget
    return (f"Bathtub of the bus, link model, {link.length_mm:g} mm, corner {link.transmit.corner}, "
            f"modal code {link.trained_code}\nslicer noise {1e3 * budget.slicer_noise:g} mV rms, "
            f"jitter {1e12 * budget.random_jitter:g} ps rms, log10 BER {tub.ber_log10:.1f} "
            f"(lenmodo.plots bathtub)")


def bathtub_plot(path, tub, title, target=-12):
    """log10 BER of every bus wire against the sampling instant, with the clock's window."""
    offsets = np.asarray(tub.offsets, dtype=float)
    curves = np.asarray(tub.log10_ber, dtype=float)
    if curves.ndim != 2 or curves.shape[1] != offsets.size or offsets.size < 2:
        raise ValueError("the bathtub needs one log10 BER a wire at each of its instants")
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for wire, curve in enumerate(curves):
        axis.plot(1e12 * offsets, np.maximum(curve, -200), linewidth=1.4 if wire == tub.wire else 0.6,
                  color="tab:red" if wire == tub.wire else "tab:blue", alpha=1.0 if wire == tub.wire else 0.5,
                  label=f"wire {wire}, worst" if wire == tub.wire else None)
    axis.axvspan(-1e12 * tub.window, 1e12 * tub.window, color="grey", alpha=0.15,
                 label="deterministic window of the sampling clock")
    axis.axhline(target, color="black", linewidth=0.8, linestyle=":", label=f"BER 1e{target}")
    axis.set_ylim(max(-200.0, float(np.floor(np.min(curves) / 10) * 10)), 0.0)
    axis.set_xlabel("sampling instant from the eye centre (ps)", fontsize=8)
    axis.set_ylabel("log10 BER", fontsize=8)
    axis.set_title(title, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="upper center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.plots", description="datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)
    training = commands.add_parser("training", help="training trace of a logic bench run")
    training.add_argument("trace", help="training_trace_tt.json of the bench's bring-up case")
    training.add_argument("--out", required=True, help="PNG to write")
    margin = commands.add_parser("margin", help="model eye height against sampling instant")
    margin.add_argument("parameters", nargs="+", help="parameter files, one a corner")
    margin.add_argument("--logic", metavar="FILE", help="logic_cases.json whose PHASE codes are marked")
    margin.add_argument("--length", type=float, default=30, help="channel length, mm")
    margin.add_argument("--out", required=True, help="PNG to write")
    bathtub = commands.add_parser("bathtub", help="model bathtub of the bus at its trained code")
    bathtub.add_argument("parameters", help="parameter file of one corner")
    bathtub.add_argument("--length", type=float, default=30, help="channel length, mm")
    bathtub.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    if args.command == "bathtub":
        transmit, receive = parameters.read(args.parameters)
        link = Link(transmit, receive, args.length)
        tub = link.bathtub()
        bathtub_plot(args.out, tub, bathtub_title(link, tub))
        print(f"{transmit.corner}: bus_ber_log10 = {tub.ber_log10:.4g} (wire {tub.wire})")
        return 0

    if args.command == "training":
        trace = read_training_trace(args.trace)
        training_trace_plot(args.out, trace, f"Training at {trace['corner']}, logic bench "
                                             "(RTL on the link model)")
        return 0

    codes = logic_in_phase_codes(args.logic) if args.logic else {}
    scans = []
    for name in args.parameters:
        transmit, receive = parameters.read(name)
        if args.logic and transmit.corner not in codes:
            raise ValueError(f"{args.logic} holds no PHASE code at {transmit.corner}")
        scans.append(margin_scan(Link(transmit, receive, args.length), codes.get(transmit.corner)))
        scan = scans[-1]
        print(f"{scan['corner']}: bus_eye_height_mv = {1e3 * scan['eye'].height:.4g}, "
              f"bus_ber_log10 = {scan['eye'].ber_log10:.4g}, in-phase code {scan['code']} at "
              f"{1e12 * scan['code_offset']:+.1f} ps")
    budget = scans[0]["budget"]
    margin_plot(args.out, scans, f"Eye height against sampling instant, link model, {args.length:g} mm "
                                 f"(slicer noise {1e3 * budget.slicer_noise:g} mV rms, "
                                 f"jitter {1e12 * budget.random_jitter:g} ps rms)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
