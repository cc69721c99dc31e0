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
PNG_LIMIT = 60_000     # bytes


def hits_with_least_at(code, depth):
    """Hits of one pair, lowest at a code and rising one hit a code away from it."""
    return [depth + abs(k - code) for k in range(parameters.MODAL_CODES)]


def trace_with(first_done, second_done):
    """Two MODAL passes; second_done are the pairs done when the second pass starts."""
    pass_map = [1] * parameters.CLOCK_CODES
    pass_map[35] = pass_map[36] = 0
    return {
        "case": "bring_up_at_each_corner", "corner": "tt", "dies": "tests/cases/dies/tt.json", "seed": 11,
        "reached": "READY",
        "codes": {"in_phase": 14, "modal": [6, 9, 12, 20]},
        "phase": [{"repeat": False, "pass_map": pass_map, "quadrature_map": None, "ui_codes": 44,
                   "phase_code": 14}],
        "modal": [{"margin": 2, "done": first_done, "hits": [hits_with_least_at(3, 100)] * 4},
                  {"margin": 1, "done": second_done,
                   "hits": [hits_with_least_at(code, 0) for code in (6, 9, 12, 20)]}],
    }


def written(tmp_path, trace):
    path = tmp_path / "training_trace_tt.json"
    path.write_text(json.dumps(trace))
    return path


# -----------------------------------------------------------------------------
# Training trace
# -----------------------------------------------------------------------------

def test_each_pair_takes_the_pass_that_decided_it():
    trace = trace_with([False] * 4, [False, True, False, False])
    margins = [entry["margin"] for entry in plots.deciding_passes(trace["modal"])]
    assert margins == [1, 2, 1, 1]

    trace = trace_with([False] * 4, [True, False, True, True])
    margins = [entry["margin"] for entry in plots.deciding_passes(trace["modal"])]
    assert margins == [2, 1, 2, 2]


def test_a_pair_done_before_every_pass_fails():
    trace = trace_with([False, False, True, False], [False, False, True, False])
    with pytest.raises(ValueError, match="pair 2"):
        plots.deciding_passes(trace["modal"])


def test_trace_is_read_and_plotted(tmp_path):
    trace = plots.read_training_trace(written(tmp_path, trace_with([False] * 4, [False, True, False, False])))
    assert trace["codes"]["modal"] == [6, 9, 12, 20]
    assert trace["phase"][0]["pass_map"][35:37] == [0, 0]
    image = tmp_path / "trace.png"
    plots.training_trace_plot(image, trace, "Training at tt")
    assert 0 < image.stat().st_size < PNG_LIMIT


@pytest.mark.parametrize("garble, message", [
    (lambda t: t["modal"][1]["hits"][2].pop(), "32 counts"),
    (lambda t: t["modal"][0]["hits"][0].__setitem__(4, -1), "not a count"),
    (lambda t: t["modal"][0]["hits"][0].__setitem__(4, 2.5), "not a count"),
    (lambda t: t["modal"][0].__setitem__("done", [False] * 3), "4 flags"),
    (lambda t: t["phase"][0]["pass_map"].__setitem__(3, 2), "not a count"),
    (lambda t: t["phase"][0]["pass_map"].__setitem__(3, True), "not a count"),
    (lambda t: t["phase"][0].__setitem__("phase_code", 44), "phase_code"),
    (lambda t: t["phase"][0].__setitem__("ui_codes", 0), "no UI"),
    (lambda t: t["codes"]["modal"].__setitem__(1, 32), "modal code of pair 1"),
    (lambda t: t.__setitem__("reached", "FAIL"), "not READY"),
    (lambda t: t.__setitem__("modal", []), "no MODAL pass"),
    (lambda t: t.pop("phase"), "no phase"),
])
def test_garbled_trace_fails(tmp_path, garble, message):
    trace = copy.deepcopy(trace_with([False] * 4, [False, True, False, False]))
    garble(trace)
    with pytest.raises(ValueError, match=message):
        plots.read_training_trace(written(tmp_path, trace))


def test_missing_or_truncated_trace_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_training_trace(tmp_path / "training_trace_tt.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(trace_with([False] * 4, [False] * 4))[:500])
    with pytest.raises(ValueError, match="not a JSON trace"):
        plots.read_training_trace(path)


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
