# =============================================================================
# test_logic.py -- logic bench, training trace, reset test and synthesis readers
# =============================================================================

import json
from types import SimpleNamespace

import pytest

from lenmodo import logicbench, logiccases, resetbench, synthbench
from lenmodo.logiccases import TrainingTrace, decode_controls, decode_status

STAT = """
=== rx_half ===

        +----------Local Count, excluding submodules.
        |
       40 wires
        9 ports
        7 cells
        4   sky130_fd_sc_hd__dfrtp_1
        2   sky130_fd_sc_hd__nand2_1
        1   sky130_fd_sc_hd__dlxtn_1
"""

RESET_LOG = """output tx serial_words: known
output rx trim_codes: unknown after reset
output rx link_ready: known
checked_outputs = 3
unknown_outputs = 1
"""


# -----------------------------------------------------------------------------
# Synthesis statistics
# -----------------------------------------------------------------------------

def test_cells_are_counted_by_type():
    cells, total = synthbench.parse_stat(STAT)
    assert total == 7
    assert cells == {"sky130_fd_sc_hd__dfrtp_1": 4, "sky130_fd_sc_hd__nand2_1": 2,
                     "sky130_fd_sc_hd__dlxtn_1": 1}


def test_latches_and_generic_cells_are_told_apart():
    for name in ("sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlrtp_1", "$_DLATCH_P_", "$dlatch"):
        assert synthbench.LATCH_CELL.match(name), name
    for name in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__nand2_1"):
        assert not synthbench.LATCH_CELL.match(name), name
    assert synthbench.KIT_CELL.match("sky130_fd_sc_hd__dfrtp_1")
    assert not synthbench.KIT_CELL.match("$_DFF_PP0_")


def test_garbled_statistics_fail():
    with pytest.raises(RuntimeError, match="no cell count"):
        synthbench.parse_stat("=== rx_half ===\n   12 wires\n")
    with pytest.raises(RuntimeError, match="add up"):
        synthbench.parse_stat(STAT.replace("        7 cells", "        8 cells"))


# -----------------------------------------------------------------------------
# Reset test log
# -----------------------------------------------------------------------------

def test_reset_log_is_read():
    outputs, unknown = resetbench.parse(RESET_LOG)
    assert unknown == 1
    assert outputs == {"tx serial_words": False, "rx trim_codes": True, "rx link_ready": False}


def test_garbled_reset_log_fails():
    with pytest.raises(RuntimeError, match="unknown_outputs"):
        resetbench.parse(RESET_LOG.replace("unknown_outputs = 1\n", ""))
    with pytest.raises(RuntimeError, match="listed 2 outputs"):
        resetbench.parse(RESET_LOG.replace("output rx link_ready: known\n", ""))
    with pytest.raises(RuntimeError, match="disagrees"):
        resetbench.parse(RESET_LOG.replace("unknown_outputs = 1", "unknown_outputs = 0"))


# -----------------------------------------------------------------------------
# Codes seen by the analog front
# -----------------------------------------------------------------------------

def test_controls_are_unpacked_in_port_order():
    value = 0
    trims = [5, -5, 63, -63] + [0] * 12
    for slicer, trim in enumerate(trims):
        value |= ((64 if trim < 0 else 0) | abs(trim)) << (7 * slicer)
    position = 7 * 16
    value |= 37 << position                          # in-phase
    value |= 12 << (position + 6)                    # quadrature
    value |= 0b10000001 << (position + 12)           # select
    value |= 1 << (position + 20)                    # short
    value |= (3 | 9 << 5 | 31 << 15) << (position + 21)
    controls = decode_controls(value)
    assert controls.trim[:5] == (5, -5, 63, -63, 0)
    assert (controls.in_phase, controls.quadrature) == (37, 12)
    assert controls.select == (True, False, False, False, False, False, False, True)
    assert controls.short is True
    assert controls.modal == (3, 9, 0, 31)


def test_status_register_is_decoded():
    value = 9 | 4 << 4 | 6 << 8 | 3 << 12 | 1 << 16 | 1 << 17 | 0b10000001 << 18
    status = decode_status(value)
    assert (status["state"], status["cause"], status["fail_state"]) == ("READY", "dead wire", "MODAL")
    assert status["fail_index"] == 3
    assert status["partner_absent"] and status["link_ready"]
    assert status["locked"] == 0b10000001
    assert decode_status(1)["state"] == "LINK" and decode_status(1)["locked"] == 0


def test_garbled_status_fails():
    with pytest.raises(ValueError, match="beyond"):
        decode_status(1 << 26)
    with pytest.raises(ValueError, match="state 12"):
        decode_status(12)
    with pytest.raises(ValueError, match="cause 9"):
        decode_status(9 << 4)


def test_every_listed_case_is_a_test():
    names = [name for name, _ in logicbench.CASES]
    assert len(names) == len(set(names))
    for name in names:
        assert type(getattr(logiccases, name, None)).__name__ == "TestGenerator", name
    assert type(logiccases.decode_status).__name__ != "TestGenerator"


# -----------------------------------------------------------------------------
# Training for the transistor benches
# -----------------------------------------------------------------------------

def test_training_that_misses_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "build", lambda folder: tmp_path / "image")
    monkeypatch.setattr(logicbench, "run_case", lambda *args, **kwargs: {
        "case": "train", "notes": [{"reached": "FAIL"}],
        "checks": [{"name": "training: READY", "passed": False, "detail": "ended in FAIL"}]})
    with pytest.raises(RuntimeError, match="ended in FAIL"):
        logicbench.train(tmp_path / "parameters.json", 30, tmp_path)


def test_training_without_codes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "build", lambda folder: tmp_path / "image")
    monkeypatch.setattr(logicbench, "run_case", lambda *args, **kwargs: {
        "case": "train", "notes": [], "checks": [{"name": "x", "passed": True, "detail": ""}]})
    with pytest.raises(RuntimeError, match="no codes"):
        logicbench.train(tmp_path / "parameters.json", 30, tmp_path)


def test_unknown_case_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no such case"):
        logicbench.main(["--out", str(tmp_path), "--case", "absent_case"])


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "SOURCES", logicbench.SOURCES + ["rtl/absent.sv"])
    with pytest.raises(RuntimeError, match="absent.sv"):
        logicbench.build(tmp_path)


# -----------------------------------------------------------------------------
# Training trace
# -----------------------------------------------------------------------------

class Reading:
    """A value as cocotb gives it: unsigned through int(), two's complement through to_signed()."""

    def __init__(self, value, width):
        self.width = width
        self.unsigned = value & ((1 << width) - 1)

    def __int__(self):
        return self.unsigned

    def to_signed(self):
        return self.unsigned - (1 << self.width) if self.unsigned >> (self.width - 1) else self.unsigned


class Signal:
    def __init__(self, value=0, width=16):
        self.value = Reading(value, width)


def recorder(**signals):
    receive = SimpleNamespace(**{name: Signal() for name in ("code", "group", "turn", "level", "downward", "candidate",
                                                             "repeat_phase")})
    receive.flip_point = [Signal(0, 10) for _ in range(16)]
    receive.quiet_sum = [Signal(0, 11) for _ in range(16)]
    receive.trim_of = [Signal(0, 8) for _ in range(16)]
    for name, value in signals.items():
        setattr(receive, name, value)
    return TrainingTrace(SimpleNamespace(receive=receive)), receive


def results(ones=(), errors=()):
    value = 0
    for slicer, count in enumerate(ones):
        value |= count << (16 * 8 + 10 * slicer)
    for wire, count in enumerate(errors):
        value |= count << (16 * wire)
    return Signal(value, 16 * 10 + 8 * 16)


def test_modal_deviation_is_the_worse_slicer_of_each_pair_at_its_level():
    trace, receive = recorder()
    receive.code, receive.group, receive.turn, receive.level = Signal(5), Signal(1), Signal(1), Signal(1)

    # pair 1's victim slicers 6 and 7, pair 3's 14 and 15; quiet sums of two flip points in quarter codes
    for slicer, quiet, flip in ((6, -20, -4), (7, -20, -17), (14, 40, 150), (15, 40, 30)):
        receive.quiet_sum[slicer] = Signal(quiet, 11)
        receive.flip_point[slicer] = Signal(flip, 10)
    trace._modal(26, 11)
    receive.code = Signal(6)
    trace._modal(11, 9)
    assert trace.levels["high"][1][5] == 14     # 2 * -17 + 20, below the quiet level
    assert trace.levels["high"][3][5] == 255    # 2 * 150 - 40, at rx_half's saturation
    assert not any(trace.levels["high"][0]) and not any(trace.levels["high"][2])
    assert not any(map(any, trace.levels["low"]))

    # a later victim of the same level only raises it
    receive.code, receive.turn = Signal(5), Signal(0)
    for slicer in (4, 5):
        receive.quiet_sum[slicer] = Signal(-20, 11)
    receive.flip_point[4] = Signal(-10, 10)
    receive.flip_point[5] = Signal(-5, 10)
    trace._modal(26, 11)
    trace._modal(11, 9)
    assert trace.levels["high"][1][5] == 14
    receive.flip_point[4] = Signal(-20, 10)
    trace._modal(26, 11)
    trace._modal(11, 12)
    assert trace.levels["high"][1][5] == 20
    assert trace.settings == 0

    # the last code of a setting counts it
    receive.code = Signal(31)
    trace._modal(26, 11)
    trace._modal(11, 12)
    assert trace.settings == 1


def test_modal_deviation_array_is_read_by_pair_and_code():
    trace, receive = recorder(deviation=[Signal(k % 256, 8) for k in range(128)])
    trace._modal(12, 13)
    assert trace.deviation[0][:3] == [0, 1, 2]
    assert trace.deviation[2][31] == 95
    assert [len(row) for row in trace.deviation] == [32] * 4


def one_region(first, last):
    """PHASE's registers after the edge step, for errors from code first to code last alone."""
    passed = sum(1 << code for code in range(64) if not first <= code <= last)
    clean = [code for code in range(64) if not first <= code <= last]
    return {"pass_map": Signal(passed, 64), "first_error": Signal(first, 6), "last_error": Signal(last, 6),
            "first_clean": Signal(min(clean), 6), "last_clean": Signal(max(clean), 6)}


def clean_between(first, last):
    """PHASE's registers for clean codes from first to last alone, errors at both ends."""
    return {"pass_map": Signal(sum(1 << code for code in range(first, last + 1)), 64),
            "first_error": Signal(0, 6), "last_error": Signal(63, 6),
            "first_clean": Signal(first, 6), "last_clean": Signal(last, 6)}


def test_phase_errors_are_summed_over_the_wires_at_the_scanned_code():
    trace, receive = recorder(**one_region(7, 8), ui_codes=Signal(57), phase_code=Signal(40))
    trace._phase(0, 1)
    receive.code = Signal(7)
    trace._phase(2, 3)
    receive.result_data = results(errors=range(1, 9))
    receive.code = Signal(8)
    trace._phase(4, 2)
    trace._phase(2, 3)
    receive.result_data = results(errors=[0, 0, 0, 500])
    trace._phase(4, 5)
    trace._phase(20, 14)
    scan, = trace.phase
    assert scan["errors"][7] == 36 and scan["errors"][8] == 500 and scan["errors"][9] is None
    assert scan["pass_map"][6:10] == [1, 0, 0, 1]
    assert (scan["repeat"], scan["ui_codes"], scan["ui_found"], scan["phase_code"]) == (False, 57, "bound", 40)
    assert "quadrature_errors" not in scan and "quadrature_map" not in scan


@pytest.mark.parametrize("registers, found", [
    ({**one_region(12, 13)}, "bound"),                          # 64 less the first error: 52 codes
    ({**one_region(19, 44)}, "table"),                          # bound of 45
    ({**one_region(20, 44)}, "table"),                          # bound of 44, below the table
    ({**one_region(0, 2)}, "bound"),                            # at the low end: 64 codes
    ({**one_region(61, 63)}, "bound"),                          # at the high end: 64 codes
    (clean_between(20, 40), "table"),                          # errors at both ends: 64 less 20
    (clean_between(11, 55), "bound"),                          # 56 codes
    ({"pass_map": Signal((1 << 64) - 1, 64)}, "table"),         # no error
    ({**one_region(35, 36), "candidate": Signal(35)}, "edges"),
    ({**one_region(35, 36), "repeat_phase": Signal(1)}, "kept"),
    ({**one_region(35, 36), "repeat_phase": Signal(1), "candidate": Signal(44)}, "edges"),
])
def test_phase_ui_is_labelled_by_the_rule_that_took_it(registers, found):
    _, receive = recorder(**{"first_error": Signal(63, 6), "last_error": Signal(0, 6), "first_clean": Signal(0, 6),
                             "last_clean": Signal(63, 6), **registers})
    assert logiccases.TrainingTrace._ui_found(receive) == found


def test_offset_and_crossing_read_the_counted_slicers():
    trace, receive = recorder(result_data=results(ones=[3 * s + 1 for s in range(16)]))
    receive.level = Signal(1)
    for slicer in range(16):
        receive.trim_of[slicer] = Signal(slicer - 8, 8)
    trace._offset(4, 2)
    step, = trace.offset[1]["steps"]
    assert step["ones"] == [3 * s + 1 for s in range(16)]
    assert step["trim"][:2] == [-8, -7]
    assert not trace.offset[0]["steps"]

    receive.start_code, receive.turn, receive.code, receive.quadrature_code = Signal(13), Signal(1), Signal(39), Signal(39)
    receive.downward = Signal(1, 1)
    trace._crossing(5, 6)
    trace._crossing(6, 4)
    step, = trace.crossing["steps"]
    assert step == {"turn": 1, "code": 39, "downward": True, "quadrature_code": 39,
                    "ones": [6 * w + 1 for w in range(8)]}
    assert trace.crossing["start_code"] == 13

    # the wires' codes and their mean, read once MODAL has started
    receive.crossing_at = [Signal(35 + w % 3, 7) for w in range(8)]
    receive.below, receive.crossing_code = Signal(0b10100000, 8), Signal(36, 6)
    trace._modal(0, 1)
    assert trace.crossing["crossing_at"] == [35, 36, 37, 35, 36, 37, 35, 36]
    assert trace.crossing["below"] == [0, 0, 0, 0, 0, 1, 0, 1]
    assert trace.crossing["crossing_code"] == 36


def test_trace_of_a_failed_or_unwatched_training_fails_its_check(monkeypatch, tmp_path):
    monkeypatch.setenv("LENMODO_RESULT", str(tmp_path / "result.json"))
    receive = SimpleNamespace(trim_step_positive=1.58e-3, trim_step_negative=1.68e-3)
    front = SimpleNamespace(seed=11, link=SimpleNamespace(receive=receive))
    bench = SimpleNamespace(checks=[])
    bench.check = lambda name, passed, detail: bench.checks.append((name, passed, detail))

    # a PHASE scan cut short by FAIL is written, and the reader refuses it
    trace, _ = recorder()
    trace._phase(0, 1)
    path = trace.write("bring_up_at_each_corner", front, "tt", "FAIL", {"in_phase": 63})
    assert path.name == "training_trace_tt.json"
    assert json.loads(path.read_text())["phase"][0]["unfinished"] is True
    logiccases.trace_check(bench, "tt", path)

    # a watcher that read nothing leaves a trace without OFFSET's searches
    trace, _ = recorder()
    path = trace.write("bring_up_at_each_corner", front, "ss", "READY", {"in_phase": 25})
    logiccases.trace_check(bench, "ss", path)
    logiccases.trace_check(bench, "ff", tmp_path / "training_trace_ff.json")

    assert [(name, passed) for name, passed, _ in bench.checks] == [
        ("tt: training trace", False), ("ss: training trace", False), ("ff: training trace", False)]
    assert "not READY" in bench.checks[0][2]
    assert "OFFSET" in bench.checks[1][2]
    assert "No such file" in bench.checks[2][2]
