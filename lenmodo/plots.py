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
from lenmodo.front import PAIRS, SLICERS, WIRES  # noqa: E402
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

OFFSET_STEPS     = 7           # bits of OFFSET's search
OFFSET_SAMPLES   = 64          # a slicer in one OFFSET step
CROSSING_SAMPLES = 64          # a slicer in one CROSSING step
PHASE_ERRORS     = WIRES * 0xFFFF    # eight saturating counters
DEVIATION_LIMIT  = 255         # eighth trim codes
TIE_DEVIATION    = 0           # MODAL's tie of sums 1, 2, 1 over neighbouring codes
MODAL_SETTINGS   = 8           # pair groups, victims and levels
UI_CODES_MIN     = 16          # PHASE's shortest UI from two edges
UI_CODES_TABLE   = 45          # PHASE's UI without two edges, the typical table
UI_FOUND         = ("edges", "kept", "table", "bound")


def _counts(name, values, count, high):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{name} must be a list of {count} counts")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= high:
            raise ValueError(f"{name} holds {value!r}, not a count from 0 to {high}")
    return values


def _code(name, value, codes, low=0):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value < codes:
        raise ValueError(f"{name} must be a code from {low} to {codes - 1}, got {value!r}")
    return value


def _rows(name, rows, count, width, high):
    if not isinstance(rows, list) or len(rows) != count:
        raise ValueError(f"{name} must hold {count} rows")
    for k, row in enumerate(rows):
        _counts(f"{name} row {k}", row, width, high)
    return rows


def kept_modal_code(deviation):
    """MODAL's rule: deviations summed 1, 2, 1 over neighbouring codes, the end codes repeated,
    and the centre of the longest run of codes within a tie of the least sum."""
    padded = [deviation[0]] + list(deviation) + [deviation[-1]]
    sums = [padded[code] + 2 * padded[code + 1] + padded[code + 2] for code in range(len(deviation))]
    least = min(sums)
    run = longest = start = best = 0
    for code, value in enumerate(sums):
        if value <= least + TIE_DEVIATION:
            if run == 0:
                start = code
            run += 1
            if run > longest:
                longest, best = run, start
        else:
            run = 0
    return best + longest // 2


def _offset_checked(path, trace):
    """OFFSET's searches replayed bit by bit against the codes they loaded."""
    offset, codes = trace["offset"], trace["codes"]
    if not isinstance(offset, list) or len(offset) != 2:
        raise ValueError(f"{path}: OFFSET must hold the searches at both levels")
    for level, name in enumerate(("low", "high")):
        entry = offset[level]
        steps = entry.get("steps") if isinstance(entry, dict) else None
        if entry.get("level") != level or not isinstance(steps, list) or len(steps) != OFFSET_STEPS:
            raise ValueError(f"{path}: OFFSET's {name} search must hold {OFFSET_STEPS} steps")
        found = codes.get(name)
        if not isinstance(found, list) or len(found) != SLICERS:
            raise ValueError(f"{path}: codes must hold the {SLICERS} {name} codes")
        search = [0] * SLICERS
        for bit, step in zip(range(OFFSET_STEPS - 1, -1, -1), steps):
            _counts(f"{path}: OFFSET {name} ones", step.get("ones"), SLICERS, OFFSET_SAMPLES)
            trims = step.get("trim")
            for s in range(SLICERS):
                trial = search[s] | (1 << bit)
                if not isinstance(trims, list) or len(trims) != SLICERS or trims[s] != max(-63, min(63, trial - 64)):
                    raise ValueError(f"{path}: OFFSET's {name} search of slicer {s} left its bits at bit {bit}")
                if step["ones"][s] > OFFSET_SAMPLES // 2:
                    search[s] = trial
        if [code + 64 for code in found] != search:
            raise ValueError(f"{path}: OFFSET's {name} search does not give the {name} codes {found}")


def phase_replayed(passed, kept_ui=None, crossing_code=None):
    """PHASE's rules replayed on a pass map: (UI in codes, how it was found, in-phase code).

    kept_ui is the first scan's UI, given for the repeat; crossing_code places the
    repeat's code where its scan holds no error. The code is None where PHASE fails
    for want of an eye.
    """
    codes = len(passed)
    candidate = 0
    last = {True: None, False: None}
    bounded_length = bounded_centre = 0
    for code in range(1, codes):
        if passed[code] == passed[code - 1]:
            continue
        rising = bool(passed[code])
        if last[rising] is not None and code - last[rising] >= UI_CODES_MIN:
            candidate = min(candidate or codes, code - last[rising])
        if not rising and last[True] is not None and code - last[True] > bounded_length:
            bounded_length = code - last[True]
            bounded_centre = code - 1 - (bounded_length - 1) // 2
        last[rising] = code

    # UI in codes
    clean = [code for code in range(codes) if passed[code]]
    errors = [code for code in range(codes) if not passed[code]]
    if not passed[0] and not passed[-1]:
        bound = max(codes - min(clean, default=codes - 1), max(clean, default=0) + 1)
    else:
        bound = max(max(errors, default=0) + 1, codes - min(errors, default=codes - 1))
    if candidate:
        ui, found = candidate, "edges"
    elif kept_ui is not None:
        ui, found = kept_ui, "kept"
    elif not errors or bound <= UI_CODES_TABLE:
        ui, found = UI_CODES_TABLE, "table"
    else:
        ui, found = bound, "bound"

    # longest run of the folded UI, twice round the circle
    joined = [all(passed[code] for code in range(position, codes, ui)) for position in range(ui)]
    run = best_length = best_end = 0
    for sweep in range(2 * ui):
        if joined[sweep % ui]:
            if run < ui:
                run += 1
                if run > best_length:
                    best_length, best_end = run, sweep % ui
        else:
            run = 0
    if 4 * best_length < ui:
        return ui, found, None
    if 4 * bounded_length >= ui:
        centre = bounded_centre
    else:
        centre = (best_end + ui - (best_length - 1) // 2) % ui
    if kept_ui is not None and not errors:
        half = ui // 2
        centre = crossing_code + half if crossing_code + half < codes else crossing_code - half
    return ui, found, centre


def _phase_checked(path, trace):
    """Each in-phase scan's errors against its pass map, and the UI and code that PHASE's rules give."""
    scans = trace["phase"]
    if not isinstance(scans, list) or not scans or not all(isinstance(scan, dict) for scan in scans):
        raise ValueError(f"{path}: the trace holds no PHASE scan")
    if [scan.get("repeat") for scan in scans] != [False, True]:
        raise ValueError(f"{path}: PHASE must hold the first scan and its repeat")
    kept_ui = crossing_code = None
    for k, scan in enumerate(scans):
        name = f"{path}: PHASE scan {k}"
        errors = _counts(f"{name} errors", scan.get("errors"), parameters.CLOCK_CODES, PHASE_ERRORS)
        passed = _counts(f"{name} pass_map", scan.get("pass_map"), parameters.CLOCK_CODES, 1)
        wrong = [code for code, (count, clean) in enumerate(zip(errors, passed)) if clean != (count == 0)]
        if wrong:
            raise ValueError(f"{name}: pass_map disagrees with the errors at codes {wrong}")
        if scan.get("ui_found") not in UI_FOUND:
            raise ValueError(f"{name}: ui_found must be one of {', '.join(UI_FOUND)}, got {scan.get('ui_found')!r}")
        ui = _code(f"{name} ui_codes", scan.get("ui_codes"), parameters.CLOCK_CODES + 1, low=UI_CODES_MIN)
        code = _code(f"{name} phase_code", scan.get("phase_code"), parameters.CLOCK_CODES)
        rule = phase_replayed(passed, kept_ui, crossing_code)
        if (ui, scan["ui_found"], code) != rule:
            raise ValueError(f"{name}: UI {ui} codes ({scan['ui_found']}) and in-phase code {code} are not "
                             f"PHASE's {rule[0]} ({rule[1]}) and {rule[2]}")
        if k == 0:
            kept_ui = ui
            crossing_code = trace["codes"].get("crossing_code")
            if isinstance(trace["crossing"], dict) and trace["crossing"].get("start_code") != code:
                raise ValueError(f"{path}: CROSSING starts at {trace['crossing'].get('start_code')}, not at "
                                 f"PHASE's code {code}")
    if trace["codes"].get("in_phase") != scans[-1]["phase_code"]:
        raise ValueError(f"{path}: in-phase code {trace['codes'].get('in_phase')} is not the repeat's "
                         f"{scans[-1]['phase_code']}")
    if trace["codes"].get("ui_codes") != scans[-1]["ui_codes"]:
        raise ValueError(f"{path}: UI of {trace['codes'].get('ui_codes')} codes is not the repeat's "
                         f"{scans[-1]['ui_codes']}")


def crossings(steps, start):
    """CROSSING replayed on one turn's steps.

    Returns the code each wire keeps, whether it was found below the start, and
    the code that CROSSING measures next, None once every wire is found or the
    search has ended.
    """
    half = CROSSING_SAMPLES // 2
    wires = {step["turn"] for step in steps}
    if len(wires) != 1:
        raise ValueError("a turn's steps must name one turn")
    wires = range(wires.pop(), WIRES, 2)
    reading, kept, below, margin = {}, {}, {}, {}
    code, downward = start, False
    for step in steps:
        if code is None or (step["code"], step["downward"]) != (code, downward):
            raise ValueError(f"CROSSING measured code {step['code']}{' downwards' if step['downward'] else ''} "
                             f"where its rule measures {code}{' downwards' if downward else ''}")
        for wire in wires:
            ones = step["ones"][wire]
            now = ones > half
            distance = abs(ones - half)
            if code == start and not downward:
                reading[wire] = now
            elif wire not in kept and now != reading[wire]:
                nearer = margin[wire] >= distance
                kept[wire] = code if nearer else code + 1 if downward else code - 1
                below[wire] = downward
            margin[wire] = distance
        if all(wire in kept for wire in wires):
            code = None
        elif not downward and code != parameters.CLOCK_CODES - 1:
            code += 1
        elif not downward and start != 0:
            code, downward = start - 1, True
            margin = {wire: half for wire in wires}
        elif downward and code != 0:
            code -= 1
        else:
            code = None
    return kept, below, code


def crossing_mean(kept, below, ui):
    """The wires' codes averaged modulo the UI, those found below the start moved up by it where mixed."""
    mixed = any(below) and not all(below)
    mean = (sum(code + (ui if mixed and low else 0) for code, low in zip(kept, below)) + WIRES // 2) // WIRES
    return mean - ui if mean > parameters.CLOCK_CODES - 1 else mean


def _crossing_checked(path, trace):
    """CROSSING's steps replayed turn by turn against the wires' codes and their mean."""
    crossing, codes = trace["crossing"], trace["codes"]
    ui = trace["phase"][0]["ui_codes"]
    if not isinstance(crossing, dict) or not isinstance(crossing.get("steps"), list) or not crossing["steps"]:
        raise ValueError(f"{path}: the trace holds no CROSSING step")
    start = _code(f"{path}: CROSSING start_code", crossing.get("start_code"), parameters.CLOCK_CODES)
    turns = ([], [])
    for k, step in enumerate(crossing["steps"]):
        name = f"{path}: CROSSING step {k}"
        if not isinstance(step, dict) or step.get("turn") not in (0, 1) or step.get("downward") not in (False, True):
            raise ValueError(f"{name} names no turn or direction")
        code = _code(f"{name} code", step.get("code"), parameters.CLOCK_CODES)
        _counts(f"{name} ones", step.get("ones"), WIRES, CROSSING_SAMPLES)
        if step.get("quadrature_code") != code:
            raise ValueError(f"{name}: quadrature code {step.get('quadrature_code')} is not the step's code {code}")
        if turns[1] and step["turn"] == 0:
            raise ValueError(f"{name}: the even wires' turn follows the odd wires'")
        turns[step["turn"]].append(step)
    kept, below = [None] * WIRES, [None] * WIRES
    for turn, steps in enumerate(turns):
        if not steps:
            raise ValueError(f"{path}: CROSSING holds no step of turn {turn}")
        try:
            found, low, following = crossings(steps, start)
        except ValueError as error:
            raise ValueError(f"{path}: turn {turn}: {error}") from None
        if following is not None or len(found) != WIRES // 2:
            raise ValueError(f"{path}: CROSSING's turn {turn} ends before every wire is found")
        for wire in found:
            kept[wire], below[wire] = found[wire], int(low[wire])
    for name, value in (("crossing_at", kept), ("below", below)):
        if crossing.get(name) != value:
            raise ValueError(f"{path}: CROSSING's steps give {name} {value}, rx_half held {crossing.get(name)}")
    if codes.get("crossing_at") != kept:
        raise ValueError(f"{path}: CROSSING's steps find the wires at {kept}, not {codes.get('crossing_at')}")
    mean = crossing_mean(kept, below, ui)
    if not (crossing.get("crossing_code") == codes.get("crossing_code") == mean):
        raise ValueError(f"{path}: crossing code {codes.get('crossing_code')} is not the wires' mean {mean}")


def _modal_checked(path, trace):
    """MODAL's deviations: the worse level at every code, and the code its rule keeps."""
    modal, kept = trace["modal"], trace["codes"].get("modal")
    if not isinstance(modal, dict) or modal.get("settings") != MODAL_SETTINGS:
        raise ValueError(f"{path}: MODAL must hold all {MODAL_SETTINGS} settings of group, victim and level")
    if not isinstance(kept, list) or len(kept) != PAIRS:
        raise ValueError(f"{path}: codes must hold the {PAIRS} modal codes")
    for name in ("deviation", "low", "high"):
        _rows(f"{path}: MODAL {name}", modal.get(name), PAIRS, parameters.MODAL_CODES, DEVIATION_LIMIT)
    for pair in range(PAIRS):
        _code(f"{path}: modal code of pair {pair}", kept[pair], parameters.MODAL_CODES)
        worse = [max(low, high) for low, high in zip(modal["low"][pair], modal["high"][pair])]
        wrong = [code for code, (value, level) in enumerate(zip(modal["deviation"][pair], worse)) if value != level]
        if wrong:
            raise ValueError(f"{path}: MODAL's deviation of pair {pair} is not the worse level at codes {wrong}")
        rule = kept_modal_code(modal["deviation"][pair])
        if kept[pair] != rule:
            raise ValueError(f"{path}: modal code of pair {pair} is {kept[pair]}, its deviations keep {rule}")


def read_training_trace(path):
    """Training trace that the logic bench wrote, checked against the codes it ended with."""
    try:
        trace = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a JSON trace ({error})") from None
    if not isinstance(trace, dict):
        raise ValueError(f"{path}: a trace is one JSON object")
    missing = {"case", "corner", "dies", "reached", "codes", "trim_step_mv", "offset", "phase", "crossing",
               "modal"} - set(trace)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))} in the trace")
    if trace["reached"] != "READY":
        raise ValueError(f"{path}: the bring-up ended in {trace['reached']}, not READY")
    if not isinstance(trace["codes"], dict):
        raise ValueError(f"{path}: codes must be one object")
    steps = trace["trim_step_mv"]
    if not (isinstance(steps, list) and len(steps) == 2
            and all(isinstance(step, (int, float)) and 0.1 < step < 10 for step in steps)):
        raise ValueError(f"{path}: trim_step_mv must hold the trim DAC's two steps in mV")
    _offset_checked(path, trace)
    _phase_checked(path, trace)
    _crossing_checked(path, trace)
    _modal_checked(path, trace)
    return trace


UI_FOUND_TEXT = {"edges": "two error edges of one kind", "kept": "kept from the first scan",
                 "table": "the typical table", "bound": "the bound of a lone error region"}


def training_trace_plot(path, trace, title):
    """MODAL's deviation of each pair, PHASE's in-phase scans and CROSSING's steps.

    Returns the codes marked as kept, read back from the drawn markers.
    """
    figure = plt.figure(figsize=(7.0, 8.0), dpi=100)
    grid = figure.add_gridspec(4, 2, height_ratios=[1, 1, 1.1, 1.1])
    marks = {"modal": [], "in_phase": None, "crossing_at": [], "crossing_code": None}

    # MODAL
    codes = np.arange(parameters.MODAL_CODES)
    modal = trace["modal"]
    step = sum(trace["trim_step_mv"]) / 2
    for pair in range(PAIRS):
        axis = figure.add_subplot(grid[pair // 2, pair % 2])
        kept = trace["codes"]["modal"][pair]
        deviation = np.array(modal["deviation"][pair]) / 8
        axis.plot(codes, np.array(modal["low"][pair]) / 8, linewidth=0.9, color="tab:blue", label="victim low")
        axis.plot(codes, np.array(modal["high"][pair]) / 8, linewidth=0.9, color="tab:orange",
                  label="victim high")
        axis.plot(codes, deviation, linewidth=0.6, color="black", linestyle="--", label="worse level")
        axis.axhspan(deviation.min(), deviation.min() + TIE_DEVIATION / 8, color="grey", alpha=0.25, linewidth=0,
                     label="tie of the least")
        mark, = axis.plot([kept], [deviation[kept]], marker="v", markersize=7, color="black", linestyle="none",
                          label="code kept")
        marks["modal"].append(int(mark.get_xdata()[0]))
        axis.set_title(f"MODAL, pair {pair}: code {kept} kept at {deviation[kept]:.2f} trim codes "
                       f"({deviation[kept] * step:.1f} mV)", fontsize=7)
        axis.set_xlim(-0.5, parameters.MODAL_CODES - 0.5)
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        if pair % 2 == 0:
            axis.set_ylabel("deviation (trim codes)", fontsize=7)
        if pair // 2 == 1:
            axis.set_xlabel("modal code", fontsize=7)
        if pair == 0:
            axis.legend(fontsize=6, loc="upper center", ncol=2, framealpha=0.9)

    # PHASE
    axis = figure.add_subplot(grid[2, :])
    clock = np.arange(parameters.CLOCK_CODES)
    styles = {False: ("first scan", "tab:blue", "-"), True: ("repeat", "tab:red", "--")}
    for scan in trace["phase"]:
        label, colour, style = styles[scan["repeat"]]
        axis.step(clock, scan["errors"], where="mid", color=colour, linestyle=style, linewidth=1.0,
                  label=f"{label}: UI {scan['ui_codes']} codes, {UI_FOUND_TEXT[scan['ui_found']]}")
    kept = trace["codes"]["in_phase"]
    line = axis.axvline(kept, color="black", linewidth=1.2, label=f"in-phase code kept ({kept})")
    marks["in_phase"] = int(line.get_xdata()[0])
    axis.set_yscale("symlog", linthresh=1)
    axis.set_ylim(-0.2, 3e5)
    axis.set_xlim(-0.5, parameters.CLOCK_CODES - 0.5)
    axis.set_ylabel("PRBS7 errors in 64 words", fontsize=7)
    axis.set_title("PHASE: errors of the eight wires at each in-phase code", fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="upper left", ncol=1, framealpha=0.9)

    # CROSSING
    axis = figure.add_subplot(grid[3, :])
    crossing = trace["crossing"]
    colours = plt.get_cmap("tab10")
    for wire in range(WIRES):
        steps = sorted((step["code"], step["ones"][wire]) for step in crossing["steps"] if step["turn"] == wire % 2)
        axis.plot([code for code, _ in steps], [ones for _, ones in steps], marker=".", markersize=3,
                  linewidth=0.8, color=colours(wire), label=f"wire {wire}")
        at = crossing["crossing_at"][wire]
        mark, = axis.plot([at], [CROSSING_SAMPLES + 4], marker="v", markersize=5, color=colours(wire),
                          linestyle="none")
        marks["crossing_at"].append(int(mark.get_xdata()[0]))
    kept = trace["codes"]["crossing_code"]
    line = axis.axvline(kept, color="black", linewidth=1.2, label=f"quadrature code kept ({kept})")
    marks["crossing_code"] = int(line.get_xdata()[0])
    axis.axvline(crossing["start_code"], color="grey", linewidth=0.9, linestyle="-.",
                 label=f"start, the in-phase code ({crossing['start_code']})")
    axis.axhline(CROSSING_SAMPLES / 2, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(-0.5, parameters.CLOCK_CODES - 0.5)
    axis.set_ylim(-4, CROSSING_SAMPLES + 10)
    axis.set_xlabel("rx_clock_delay code", fontsize=7)
    axis.set_ylabel(f"ones in {CROSSING_SAMPLES} samples", fontsize=7)
    axis.set_title("CROSSING: each toggling wire's quadrature slicer, the code kept per wire marked above",
                   fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="center left", ncol=2, framealpha=0.9)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return marks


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
    training.add_argument("trace", help="training_trace_<corner>.json of the bench's bring-up case")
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
        training_trace_plot(args.out, trace, f"Training at {trace['corner']}, logic bench, RTL on the link model, "
                                             f"front seed {trace.get('seed')} (lenmodo.plots training)")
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
