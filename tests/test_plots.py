# =============================================================================
# test_plots.py -- training trace, margin scan and bathtub
# =============================================================================

import copy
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
CROSSING  = [8, 8, 9, 8, 8, 9, 8, 8]    # codes from the start, across the wrap at 8


def offset_search(codes):
    """OFFSET's seven steps that end on each slicer's code."""
    steps, search = [], [0] * len(codes)
    for bit in range(6, -1, -1):
        trials = [value | (1 << bit) for value in search]
        steps.append({"trim": [max(-63, min(63, trial - 64)) for trial in trials],
                      "ones": [64 if trial <= code + 64 else 0 for trial, code in zip(trials, codes)]})
        search = [trial if trial <= code + 64 else value for trial, value, code in zip(trials, search, codes)]
    return steps


def crossing_steps(start, ui):
    """Each turn's steps until its wires have crossed; past the wrap a toggle reads inverted."""
    steps = []
    for turn in (0, 1):
        for code in range(max(CROSSING[turn::2]) + 1):
            wrapped = start + code >= ui
            ones = [64 if (code >= at) != wrapped else 0 for at in CROSSING]
            steps.append({"turn": turn, "code": code, "quadrature_code": (start + code) % ui, "ones": ones})
    return steps


def trace_known():
    """A trace whose codes are the ones its own entries give."""
    low_codes, high_codes = [-13 - s % 3 for s in range(16)], [18 + s % 4 for s in range(16)]
    errors = [0] * parameters.CLOCK_CODES
    errors[35], errors[36] = 1800, 300
    quadrature = [0] * parameters.CLOCK_CODES
    quadrature[13] = quadrature[57] = 2000
    repeat = [0] * parameters.CLOCK_CODES
    repeat[36] = 40
    ui, start = 44, 36
    low = [[min(255, 6 * abs(code - kept) + 10) for code in range(parameters.MODAL_CODES)] for kept in KEPT]
    high = [[min(255, 3 * abs(code - kept) + 14) for code in range(parameters.MODAL_CODES)] for kept in KEPT]
    return {
        "case": "bring_up_at_each_corner", "corner": "tt", "dies": "tests/cases/dies/tt.json", "seed": 11,
        "reached": "READY", "trim_step_mv": [1.58, 1.68],
        "codes": {"in_phase": 14, "modal": list(KEPT), "low": low_codes, "high": high_codes,
                  "crossing_at": list(CROSSING), "crossing_code": (start + 8) % ui},
        "offset": [{"level": 0, "steps": offset_search(low_codes)},
                   {"level": 1, "steps": offset_search(high_codes)}],
        "phase": [{"repeat": False, "errors": errors, "pass_map": [int(e == 0) for e in errors],
                   "quadrature_errors": quadrature, "quadrature_map": [int(e == 0) for e in quadrature],
                   "ui_codes": ui, "phase_code": 14},
                  {"repeat": True, "errors": repeat, "pass_map": [int(e == 0) for e in repeat],
                   "quadrature_errors": None, "quadrature_map": None, "ui_codes": ui, "phase_code": 14}],
        "crossing": {"start_code": start, "steps": crossing_steps(start, ui)},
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


def test_crossing_is_replayed_across_the_wrap():
    trace = trace_known()
    assert plots.crossings(trace["crossing"], 44) == CROSSING
    # read without the inversion past the wrap, the wires crossing at the wrap are lost
    plain = copy.deepcopy(trace["crossing"])
    plain["start_code"] = 0
    assert plots.crossings(plain, 44) == [None, None, 8, None, None, 8, None, None]


def test_known_trace_is_read_and_drawn_where_its_codes_are(tmp_path):
    trace = plots.read_training_trace(written(tmp_path, trace_known()))
    assert trace["codes"]["modal"] == list(KEPT)
    image = tmp_path / "trace.png"
    marks = plots.training_trace_plot(image, trace, "Training at tt")
    assert marks == {"modal": list(KEPT), "in_phase": 14}
    assert 0 < image.stat().st_size < TRACE_PNG_LIMIT


def test_command_draws_the_trace(tmp_path):
    image = tmp_path / "trace.png"
    assert plots.main(["training", str(written(tmp_path, trace_known())), "--out", str(image)]) == 0
    assert image.stat().st_size > 0


def lower_high(trace):
    trace["modal"]["high"][1][9] -= 1


def unfinished(trace):
    trace["phase"].append({"repeat": None, "errors": [0] * 64, "quadrature_errors": None, "unfinished": True})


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
    (lambda t: t["phase"][0]["quadrature_map"].__setitem__(13, 1), "quadrature_map disagrees"),
    (lambda t: t["phase"][1]["errors"].__setitem__(3, True), "not a count"),
    (lambda t: t["phase"][0].__setitem__("phase_code", 44), "phase_code"),
    (lambda t: t["phase"][0].__setitem__("ui_codes", 0), "ui_codes"),
    (lambda t: t["codes"].__setitem__("in_phase", 15), "not the repeat's 14"),
    (lambda t: t["phase"].pop(), "first scan and its repeat"),
    (unfinished, "first scan and its repeat"),
    (lambda t: t["crossing"]["steps"][9]["ones"].__setitem__(2, 64 - t["crossing"]["steps"][9]["ones"][2]),
     "find the wires at"),
    (lambda t: t["crossing"]["steps"][4].__setitem__("quadrature_code", 41), "quadrature code 41 is not 40"),
    (lambda t: t["codes"].__setitem__("crossing_code", 43), "not the wires' mean 0"),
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
