# =============================================================================
# test_logic.py -- logic bench, reset test and synthesis report readers
# =============================================================================

import pytest

from lenmodo import logicbench, logiccases, resetbench, synthbench
from lenmodo.logiccases import decode_controls, decode_status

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
