# =============================================================================
# test_plots.py -- training trace, margin scan and bathtub
# =============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from lenmodo import parameters, plots
from lenmodo.model import UI, Link

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "model_tt_synthetic.json"
PNG_LIMIT       = 60_000     # bytes
TRACE_PNG_LIMIT = 150_000


KEPT      = (6, 9, 12, 20)
START     = 13                                  # the first scan's in-phase code
CROSSING  = [36, 36, 36, 35, 36, 35, 35, 35]    # each wire's code, all found above the start
UI_CODES  = 45                                  # the table's, from one error region


def offset_search(codes):
    """OFFSET's seven steps that end on each slicer's code."""
    steps, search = [], [0] * len(codes)
    for bit in range(6, -1, -1):
        trials = [value | (1 << bit) for value in search]
        steps.append({"trim": [max(-63, min(63, trial - 64)) for trial in trials],
                      "ones": [64 if trial <= code + 64 else 0 for trial, code in zip(trials, codes)]})
        search = [trial if trial <= code + 64 else value for trial, value, code in zip(trials, search, codes)]
    return steps


def toggle_ones(wire, code):
    """Ones of a wire whose reading changes at code 36: wires kept at 35 count 20 there, the rest 40 at 36."""
    if code < 35:
        return 0
    if code == 35:
        return 20 if CROSSING[wire] == 35 else 0
    return 64 if CROSSING[wire] == 35 else 40 if code == 36 else 64


def crossing_steps(start):
    """Each turn's steps upwards from the start until every wire of the turn has changed its reading."""
    return [{"turn": turn, "code": code, "downward": False, "quadrature_code": code,
             "ones": [toggle_ones(wire, code) for wire in range(8)]}
            for turn in (0, 1) for code in range(start, 37)]


def trace_known():
    """A trace whose codes are the ones its own entries give."""
    low_codes, high_codes = [-13 - s % 3 for s in range(16)], [18 + s % 4 for s in range(16)]
    errors = [0] * parameters.CLOCK_CODES
    errors[35], errors[36] = 1800, 300
    repeat = [0] * parameters.CLOCK_CODES
    repeat[36] = 40
    low = [[min(255, 6 * abs(code - kept) + 10) for code in range(parameters.MODAL_CODES)] for kept in KEPT]
    high = [[min(255, 3 * abs(code - kept) + 14) for code in range(parameters.MODAL_CODES)] for kept in KEPT]
    return {
        "case": "bring_up_at_each_corner", "corner": "tt", "dies": "tests/cases/dies/tt.json", "seed": 11,
        "reached": "READY", "trim_step_mv": [1.58, 1.68],
        "codes": {"in_phase": 14, "modal": list(KEPT), "low": low_codes, "high": high_codes, "ui_codes": UI_CODES,
                  "crossing_at": list(CROSSING), "crossing_code": 36},
        "offset": [{"level": 0, "steps": offset_search(low_codes)},
                   {"level": 1, "steps": offset_search(high_codes)}],
        "phase": [{"repeat": False, "errors": errors, "pass_map": [int(e == 0) for e in errors],
                   "ui_codes": UI_CODES, "ui_found": "table", "phase_code": START},
                  {"repeat": True, "errors": repeat, "pass_map": [int(e == 0) for e in repeat],
                   "ui_codes": UI_CODES, "ui_found": "kept", "phase_code": 14}],
        "crossing": {"start_code": START, "steps": crossing_steps(START), "crossing_at": list(CROSSING),
                     "below": [0] * 8, "crossing_code": 36},
        "modal": {"settings": 8, "low": low, "high": high,
                  "deviation": [[max(a, b) for a, b in zip(rows[0], rows[1])] for rows in zip(low, high)]},
    }


def written(tmp_path, trace):
    path = tmp_path / "training_trace_tt.json"
    path.write_text(json.dumps(trace))
    return path


# -----------------------------------------------------------------------------
# Training trace
# -----------------------------------------------------------------------------

def test_modal_code_is_the_centre_of_the_longest_tie():
    assert plots.kept_modal_code([40, 30, 20, 10, 20, 30] + [50] * 26) == 3
    assert plots.kept_modal_code([50] * 26 + [30, 20, 10, 20, 30, 40]) == 28
    # sums 1, 2, 1 over neighbouring codes: a lone dip loses to the broad least
    assert plots.kept_modal_code([30, 30, 8, 30, 20, 15, 20, 30] + [40] * 24) == 5
    assert plots.kept_modal_code([40] * 24 + [30, 20, 15, 20, 30, 8, 30, 30]) == 26
    # equal sums tie, and the later of two middles is kept
    assert plots.kept_modal_code([11, 10, 9, 12] + [40] * 28) == 2
    # the first of two equal runs
    assert plots.kept_modal_code([20, 10, 10, 20, 20, 10, 10, 20] + [40] * 24) == 2


def clean_except(*codes):
    return [int(code not in codes) for code in range(parameters.CLOCK_CODES)]


def test_phase_takes_the_ui_and_code_by_its_rules():
    # one region away from the ends: the table's 45, the centre of the folded run
    assert plots.phase_replayed(clean_except(35, 36)) == (45, "table", 13)
    # one region nearer the top: the bound of 64 less its first error
    assert plots.phase_replayed(clean_except(12, 13)) == (52, "bound", 39)
    # a region at the bottom end: its copy a UI later lies beyond code 63
    assert plots.phase_replayed(clean_except(0, 1, 2)) == (64, "bound", 33)
    # errors at both ends: the bound from the clean codes
    assert plots.phase_replayed(clean_except(0, 1, 2, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63)) == (
        64 - 3, "bound", 26)
    # two regions: the UI between their falling edges, the clean run between them as it stands
    assert plots.phase_replayed(clean_except(5, 6, 40, 41)) == (35, "edges", 23)
    # an even run's later middle code
    assert plots.phase_replayed(clean_except(5, 6, 39, 40)) == (34, "edges", 23)
    # the repeat keeps the first UI, and without errors sits half a UI from the crossing
    assert plots.phase_replayed(clean_except(36), kept_ui=44, crossing_code=36) == (44, "kept", 14)
    assert plots.phase_replayed(clean_except(), kept_ui=45, crossing_code=36) == (45, "kept", 58)
    assert plots.phase_replayed(clean_except(), kept_ui=45, crossing_code=50) == (45, "kept", 28)
    # the first scan without errors takes the table and the middle of the folded UI
    assert plots.phase_replayed(clean_except()) == (45, "table", 22)
    # no quarter of a UI clean: no eye
    assert plots.phase_replayed([int(code % 45 in (0, 1, 2, 3, 4, 5, 6, 7, 8)) for code in range(64)])[2] is None


def test_crossing_is_replayed_with_the_nearer_code_of_the_change():
    steps = [step for step in trace_known()["crossing"]["steps"] if step["turn"] == 1]
    kept, below, following = plots.crossings(steps, START)
    assert kept == {1: 36, 3: 35, 5: 35, 7: 35} and not any(below.values()) and following is None
    assert plots.crossings(steps[:-1], START)[2] == 36


def test_crossing_is_searched_downwards_past_the_top():
    # wire 0 changes at 62, nearer half at 61; the even wires read alike up to 63 and change at 40 going down
    def ones(wire, code):
        if wire == 0:
            return 64 if code >= 62 else 10
        return 0 if code > 40 else 50 if code == 40 else 64

    codes = [(code, False) for code in range(60, 64)] + [(code, True) for code in range(59, 39, -1)]
    steps = [{"turn": 0, "code": code, "downward": down, "ones": [ones(w, code) for w in range(8)]}
             for code, down in codes]
    kept, below, following = plots.crossings(steps, 60)
    assert (kept[0], below[0], kept[2], below[2]) == (61, False, 40, True)
    assert kept[4] == kept[6] == 40 and following is None
    # a step out of the rule's order fails
    with pytest.raises(ValueError, match="where its rule measures 59 downwards"):
        plots.crossings(steps[:4] + steps[5:], 60)


def test_crossing_mean_moves_the_lower_crossings_up_by_the_ui():
    assert plots.crossing_mean(CROSSING, [0] * 8, 45) == 36
    assert plots.crossing_mean([20] * 8, [1] * 8, 45) == 20
    assert plots.crossing_mean([62, 62, 20, 20, 62, 62, 20, 20], [0, 0, 1, 1, 0, 0, 1, 1], 45) == 19
    assert plots.crossing_mean([40, 40, 10, 10, 40, 40, 10, 10], [0, 0, 1, 1, 0, 0, 1, 1], 45) == 48


def test_known_trace_is_read_and_drawn_where_its_codes_are(tmp_path):
    trace = plots.read_training_trace(written(tmp_path, trace_known()))
    assert trace["codes"]["modal"] == list(KEPT)
    image = tmp_path / "trace.png"
    marks = plots.training_trace_plot(image, trace, "Training at tt")
    assert marks == {"modal": list(KEPT), "in_phase": 14, "crossing_at": CROSSING, "crossing_code": 36}
    assert 0 < image.stat().st_size < TRACE_PNG_LIMIT


def test_command_draws_the_trace(tmp_path):
    image = tmp_path / "trace.png"
    assert plots.main(["training", str(written(tmp_path, trace_known())), "--out", str(image)]) == 0
    assert image.stat().st_size > 0


def lower_high(trace):
    trace["modal"]["high"][1][9] -= 1


def unfinished(trace):
    trace["phase"].append({"repeat": None, "errors": [0] * 64, "unfinished": True})


def error_at_five(trace):
    trace["phase"][0]["errors"][5] = 7
    trace["phase"][0]["pass_map"][5] = 0


def drop_a_step(trace):
    del trace["crossing"]["steps"][4]


@pytest.mark.parametrize("garble, message", [
    (lambda t: t["codes"]["modal"].__setitem__(2, 13), "pair 2 is 13, its deviations keep 12"),
    (lambda t: t["modal"]["deviation"][3].__setitem__(0, 254), "pair 3 is not the worse level at codes \\[0\\]"),
    (lower_high, "pair 1 is not the worse level at codes \\[9\\]"),
    (lambda t: t["modal"]["low"][0].pop(), "32 counts"),
    (lambda t: t["modal"]["low"][0].__setitem__(3, 256), "not a count"),
    (lambda t: t["modal"]["high"][0].__setitem__(3, 2.5), "not a count"),
    (lambda t: t["modal"].__setitem__("settings", 7), "all 8 settings"),
    (lambda t: t["modal"].__setitem__("deviation", None), "4 rows"),
    (lambda t: t["codes"]["modal"].__setitem__(1, 32), "modal code of pair 1"),
    (lambda t: t["offset"][0]["steps"][2]["ones"].__setitem__(5, 64 - t["offset"][0]["steps"][2]["ones"][5]),
     "OFFSET's low search"),
    (lambda t: t["offset"][1]["steps"][3]["trim"].__setitem__(0, 99), "high search of slicer 0 left its bits at bit 3"),
    (lambda t: t["offset"][1]["steps"].pop(), "7 steps"),
    (lambda t: t["codes"]["low"].__setitem__(4, -12), "low codes"),
    (lambda t: t["phase"][0]["errors"].__setitem__(20, 3), "pass_map disagrees with the errors at codes \\[20\\]"),
    (lambda t: t["phase"][1]["pass_map"].pop(), "64 counts"),
    (lambda t: t["phase"][1]["errors"].__setitem__(3, True), "not a count"),
    (error_at_five, "UI 45 codes \\(table\\) and in-phase code 13 are not PHASE's 30 \\(edges\\) and 20"),
    (lambda t: t["phase"][0].__setitem__("ui_found", "bound"), "are not PHASE's 45 \\(table\\) and 13"),
    (lambda t: t["phase"][1].__setitem__("ui_found", "measured"), "ui_found must be one of"),
    (lambda t: t["phase"][0].__setitem__("phase_code", 14), "in-phase code 14 are not PHASE's 45 \\(table\\) and 13"),
    (lambda t: t["phase"][0].__setitem__("phase_code", 64), "phase_code"),
    (lambda t: t["phase"][0].__setitem__("ui_codes", 0), "ui_codes"),
    (lambda t: t["phase"][1].__setitem__("ui_codes", 44), "UI 44 codes \\(kept\\)"),
    (lambda t: t["codes"].__setitem__("in_phase", 15), "not the repeat's 14"),
    (lambda t: t["codes"].__setitem__("ui_codes", 44), "UI of 44 codes is not the repeat's 45"),
    (lambda t: t["phase"].pop(), "first scan and its repeat"),
    (unfinished, "first scan and its repeat"),
    (lambda t: t["crossing"].__setitem__("start_code", 14), "CROSSING starts at 14, not at PHASE's code 13"),
    (lambda t: t["crossing"]["steps"][3]["ones"].__setitem__(2, 64), "give crossing_at \\[36, 36, 16"),
    (lambda t: t["crossing"]["steps"][46]["ones"].__setitem__(3, 0), "give crossing_at \\[36, 36, 36, 36,"),
    (lambda t: t["crossing"]["steps"][4].__setitem__("quadrature_code", 41), "quadrature code 41 is not the step's code 17"),
    (lambda t: t["crossing"]["steps"][4].__setitem__("downward", True), "rule measures 17\\b"),
    (lambda t: t["crossing"]["steps"][4].pop("downward"), "names no turn or direction"),
    (drop_a_step, "measured code 18 where its rule measures 17"),
    (lambda t: t["crossing"]["steps"].pop(), "turn 1 ends before every wire is found"),
    (lambda t: t["crossing"]["steps"].reverse(), "even wires' turn follows"),
    (lambda t: t["crossing"]["below"].__setitem__(5, 1), "give below"),
    (lambda t: t["codes"]["crossing_at"].__setitem__(7, 36), "find the wires at"),
    (lambda t: t["codes"].__setitem__("crossing_code", 43), "crossing code 43 is not the wires' mean 36"),
    (lambda t: t["crossing"].__setitem__("crossing_code", 35), "not the wires' mean 36"),
    (lambda t: t["crossing"].__setitem__("steps", []), "no CROSSING step"),
    (lambda t: t.__setitem__("trim_step_mv", [1.58]), "two steps"),
    (lambda t: t.__setitem__("reached", "FAIL"), "not READY"),
    (lambda t: t.pop("modal"), "no modal"),
])
def test_garbled_trace_fails(tmp_path, garble, message):
    trace = trace_known()
    garble(trace)
    with pytest.raises(ValueError, match=message):
        plots.read_training_trace(written(tmp_path, trace))


def test_missing_or_truncated_trace_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_training_trace(tmp_path / "training_trace_tt.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(trace_known())[:500])
    with pytest.raises(ValueError, match="not a JSON trace"):
        plots.read_training_trace(path)
    with pytest.raises(OSError):
        plots.main(["training", str(tmp_path / "absent.json"), "--out", str(tmp_path / "x.png")])


# -----------------------------------------------------------------------------
# Margin scan
# -----------------------------------------------------------------------------

def tent(instants, peak, height, slope):
    return height - slope * np.abs(instants - peak)


def test_lowest_wire_is_centred_on_the_eye():
    instants = np.arange(1000) * 1e-12 + 0.2e-9
    low = tent(instants, 0.72e-9, 0.040, 1e8)
    high = low + 0.005
    centre = 0.22e-9 - UI

    for wires in ([low, high], [high, low]):
        offsets, worst = plots.centred_worst(np.array(wires), instants, centre)
        assert offsets[0] == pytest.approx(-UI / 2, abs=1e-15)
        assert offsets[-1] == pytest.approx(UI / 2, abs=1e-15)
        assert worst[np.argmin(np.abs(offsets))] == pytest.approx(0.040)
        assert worst[np.argmin(np.abs(offsets - 100e-12))] == pytest.approx(0.030)
        assert worst[np.argmin(np.abs(offsets + 100e-12))] == pytest.approx(0.030)

    # a centre 20 ps early puts the highest point 20 ps late
    offsets, worst = plots.centred_worst(np.array([low, high]), instants, 0.70e-9)
    assert offsets[np.argmax(worst)] == pytest.approx(20e-12, abs=1e-15)


def test_heights_short_of_a_whole_ui_or_garbled_fail():
    instants = np.arange(1000) * 1e-12 + 0.2e-9
    heights = np.array([tent(instants, 0.72e-9, 0.040, 1e8)])
    with pytest.raises(ValueError, match="whole period"):
        plots.centred_worst(heights[:, :600], instants[:600], 0.72e-9)
    with pytest.raises(ValueError, match="one row"):
        plots.centred_worst(heights[:, :-1], instants, 0.72e-9)
    with pytest.raises(ValueError, match="increase"):
        plots.centred_worst(heights, instants[::-1], 0.72e-9)
    garbled = heights.copy()
    garbled[0, 10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        plots.centred_worst(garbled, instants, 0.72e-9)


def test_scan_meets_the_model_eye_on_the_synthetic_set():
    link = Link(*parameters.read(SYNTHETIC))
    scan = plots.margin_scan(link, step=UI / 2)
    eye = scan["eye"]
    inside = np.abs(scan["offsets"] - scan["window_centre"]) <= eye.window + 0.5e-12
    assert scan["bus"][inside].min() == pytest.approx(eye.raw_height, abs=1e-9)
    assert scan["pattern"][1] == pytest.approx(link.pattern_eye(code=eye.code).height, abs=1e-9)
    assert scan["code"] == link.clock_code()
    assert not scan["from_logic"]


# -----------------------------------------------------------------------------
# Codes of the logic bench
# -----------------------------------------------------------------------------

def records(**changes):
    record = {"case": "bring_up_at_each_corner",
              "checks": [{"name": "tt: READY", "passed": True, "detail": ""}],
              "notes": [{"corner": "tt", "in_phase": 14}, {"corner": "ss", "in_phase": 25},
                        {"corner": "ff", "in_phase": 37}]}
    record.update(changes)
    return [{"case": "four_restarts", "checks": [], "notes": [{"restart": 1, "in_phase": 3}]}, record]


def test_phase_codes_are_read_by_corner(tmp_path):
    path = tmp_path / "logic_cases.json"
    path.write_text(json.dumps(records()))
    assert plots.logic_in_phase_codes(path) == {"tt": 14, "ss": 25, "ff": 37}


@pytest.mark.parametrize("garbled, message", [
    ([records()[0]], "0 records"),
    (records() * 2, "2 records"),
    (records(checks=[{"name": "ss: READY", "passed": False}]), "missed ss: READY"),
    (records(checks=[]), "no checks"),
    (records(notes=[{"corner": "tt", "in_phase": 64}]), "in-phase code at tt"),
    (records(notes=[{"corner": "tt", "in_phase": 14}, {"corner": "tt", "in_phase": 15}]), "repeats"),
    (records(notes=[]), "no codes"),
    ({"case": "bring_up_at_each_corner"}, "list of case records"),
])
def test_garbled_logic_records_fail(tmp_path, garbled, message):
    path = tmp_path / "logic_cases.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(ValueError, match=message):
        plots.logic_in_phase_codes(path)


def test_missing_logic_records_fail(tmp_path):
    with pytest.raises(OSError):
        plots.logic_in_phase_codes(tmp_path / "logic_cases.json")


# -----------------------------------------------------------------------------
# Bathtub
# -----------------------------------------------------------------------------

def test_bathtub_is_plotted_from_a_parameter_file(tmp_path, capsys):
    path = tmp_path / "bathtub.png"
    assert plots.main(["bathtub", str(SYNTHETIC), "--out", str(path)]) == 0
    assert 0 < path.stat().st_size < PNG_LIMIT
    link = Link(*parameters.read(SYNTHETIC))
    assert f"bus_ber_log10 = {link.bathtub().ber_log10:.4g}" in capsys.readouterr().out


def test_a_garbled_bathtub_fails(tmp_path):
    link = Link(*parameters.read(SYNTHETIC))
    tub = link.bathtub()
    with pytest.raises(ValueError, match="one log10 BER a wire"):
        plots.bathtub_plot(tmp_path / "bad.png", tub._replace(log10_ber=tub.log10_ber[:, :-1]), "bad")
    with pytest.raises(parameters.ParameterError, match="can't be read"):
        plots.main(["bathtub", str(tmp_path / "missing.json"), "--out", str(tmp_path / "x.png")])
