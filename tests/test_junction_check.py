"""Tests of the drawn-junction edit of an extracted netlist."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import junction_check  # noqa: E402

NETLIST = """\
X3 outn xn outn VSS sg13_hv_nmos ad=1.71p pd=9.38u as=25.1876p ps=0.20294m w=9u l=0.5u
X18 xn PHAZBH xn VSS sg13_hv_nmos ad=11.8584p pd=97.8u as=0.102p ps=1.28u w=0.3u l=0.6u
X48 outp xp outp VSS sg13_hv_nmos ad=1.71p pd=9.38u as=0 ps=0 w=9u l=0.5u
X12 net_5 PHRH CH VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u
Cw19 CH xs_pr 9.759e-17
"""


def test_false_terminal_takes_the_drawn_one():
    text, changed = junction_check.drawn_junctions(NETLIST)
    lines = text.splitlines()
    # the source of X3 took the drain's area and perimeter
    assert "ad=1.71p pd=9.38u as=1.71p ps=9.38u" in lines[0]
    # the false terminal may be the drain
    assert "ad=0.102p pd=97.8u" not in lines[1]
    assert "ad=0.102p pd=1.28u as=0.102p ps=1.28u" in lines[1]
    assert [(name, net) for name, net, _, _ in changed] == [("X3", "outn"), ("X18", "xn")]
    assert changed[0][2] == pytest.approx(25.1876)
    assert changed[0][3] == pytest.approx(1.71)


def test_zero_terminal_and_distinct_nets_are_kept():
    text, _ = junction_check.drawn_junctions(NETLIST)
    lines = text.splitlines()
    assert lines[2] == NETLIST.splitlines()[2]
    assert lines[3] == NETLIST.splitlines()[3]
    assert lines[4] == NETLIST.splitlines()[4]


def test_units():
    assert junction_check.value("25.1876p") == pytest.approx(25.1876e-12)
    assert junction_check.value("0.20294m") == pytest.approx(0.20294e-3)
    assert junction_check.value("0") == 0
    with pytest.raises(junction_check.CheckError):
        junction_check.value("1.0x")
