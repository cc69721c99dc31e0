# =============================================================================
# test_extraction.py -- merging the parallel fingers of an extracted netlist
# =============================================================================

import pytest

from lenmodo.extraction import merge

NETLIST = """\
* tx_driver, extracted by Magic
.subckt tx_driver a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.28 ps=2.56 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.336 pd=2.68 as=0.672 ps=5.36 w=2.4 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
C0 y vss 1.5f
C1 a y 0.2f
.ends tx_driver
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    merged = devices(merge(NETLIST))
    assert len(merged) == 3
    nmos = [d for d in merged if d[5].endswith("nfet_01v8") and "w=1" in d]
    assert len(nmos) == 1
    assert "m=2" in nmos[0]


def test_junctions_follow_their_terminal():
    nmos = next(d for d in devices(merge(NETLIST)) if "w=1" in d)
    sizes = dict(item.split("=") for item in nmos[6:])
    drain, source = nmos[1], nmos[3]
    assert (drain, source) == ("y", "vss")
    # drain y: 0.14 from X0 and 0.14 from X1 (its source side); source vss: 0.28 and 0.14
    assert float(sizes["ad"]) == pytest.approx(0.14)
    assert float(sizes["as"]) == pytest.approx(0.21)


def test_other_width_is_not_merged():
    merged = devices(merge(NETLIST))
    assert any("w=0.5" in d and "m=1" in d for d in merged)


def test_capacitors_are_kept():
    text = merge(NETLIST)
    assert "C0 y vss 1.5f" in text and "C1 a y 0.2f" in text


def test_unknown_line_fails():
    with pytest.raises(RuntimeError, match="not understood"):
        merge(NETLIST.replace("C1 a y 0.2f", "R1 a y 10"))


def test_missing_size_fails():
    with pytest.raises(RuntimeError, match="sizes"):
        merge(NETLIST.replace(" ps=5.36", ""))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(RuntimeError, match="no complete subcircuit"):
        merge("* empty\n")


def test_fingers_drawn_either_way_round_merge_with_their_well():
    text = NETLIST.replace(".ends", "X4 vgl d g g sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.56 ps=4.56 w=2 l=0.35\n"
                           "X5 g d vgl g sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.56 as=0.28 ps=2.28 w=2 l=0.35\n.ends")
    low = [d for d in devices(merge(text)) if d[5].endswith("_lvt")]
    assert len(low) == 1
    assert low[0][1:5] == ["vgl", "d", "g", "g"]
    sizes = dict(item.split("=") for item in low[0][6:])
    assert sizes["m"] == "2"
    assert float(sizes["ad"]) == pytest.approx(0.28)
    assert float(sizes["as"]) == pytest.approx(0.56)
