# =============================================================================
# test_layout.py -- strap figures of the layout script
# =============================================================================

import pytest

from lenmodo.layout import FIGURES, draw, parse_figures

GOOD = """\
vdrv_strap_ohm     = 0.1852
vss_strap_ohm      = 0.04409
pad_strap_ohm      = 0.1503
vgl_strap_ohm      = 2.064
vdrv_contact_ohm   = 2.202
pad_contact_ohm    = 1.927
vgl_contact_ohm    = 32.5
vdrv_columns       = 28
pad_columns        = 32
vgl_columns        = 3
drc_errors         = 0
"""


def test_figures_are_read():
    figures = parse_figures(GOOD)
    assert set(figures) == set(FIGURES)
    assert figures["vdrv_strap_ohm"] == pytest.approx(0.1852)
    assert figures["pad_columns"] == 32
    assert figures["vgl_strap_ohm"] == pytest.approx(2.064)


def test_missing_figure_is_named():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("pad_strap"))
    with pytest.raises(RuntimeError, match="pad_strap_ohm"):
        parse_figures(text)


def test_missing_vgl_strap_is_named():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("vgl_strap"))
    with pytest.raises(RuntimeError, match="vgl_strap_ohm"):
        parse_figures(text)


def test_garbled_line_fails():
    with pytest.raises(RuntimeError, match="line 2"):
        parse_figures(GOOD.replace("vss_strap_ohm      = 0.04409", "vss strap 0.04409"))


def test_value_that_is_no_number_fails():
    with pytest.raises(RuntimeError, match="vdrv_columns"):
        parse_figures(GOOD.replace("= 28", "= many"))


def test_repeated_figure_fails():
    with pytest.raises(RuntimeError, match="twice"):
        parse_figures(GOOD + "drc_errors = 1\n")


def test_kit_must_be_set(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        draw(tmp_path)
