"""Own extraction: drawn junctions of tied devices"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import own_extraction  # noqa: E402

# Lines as the sign-off command's extraction writes them for the drawn column
NETLIST = """\
* ns_column, extracted by Magic
.subckt ns_column CH OUTP VSS
X3 outn xn outn VSS sg13_hv_nmos ad=1.71p pd=9.38u as=25.1876p ps=0.20294m w=9u l=0.5u pre_layout=0
X18 xn PHAZBH xn VSS sg13_hv_nmos ad=11.8584p pd=97.8u as=0.102p ps=1.28u w=0.3u l=0.6u pre_layout=0
X38 outp xp outp VSS sg13_hv_nmos ad=3.06p pd=18.68u as=27.2156p ps=0.21854m w=9u l=0.5u pre_layout=0
X48 outp xp outp VSS sg13_hv_nmos ad=1.71p pd=9.38u as=0 ps=0 w=9u l=0.5u pre_layout=0
X66 outn xn outn VSS sg13_hv_nmos ad=3.06p pd=18.68u as=0 ps=0 w=9u l=0.5u pre_layout=0
X12 net_5 PHRH CH VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X9 xp xs_ps cap_cmim l=11.5u w=11.5u
Cw19 CH xs_pr 9.759e-17
.ends
"""


def junctions(records):
    return {name: after for name, _, _, after in records}


def test_false_source_takes_an_end_strip():
    print("own_extraction test: false source of a one-net neutraliser finger")
    _, records = own_extraction.drawn_junctions(NETLIST)
    after = junctions(records)["X3"]
    assert after["ad"] == pytest.approx(1.71e-12)
    assert after["as"] == pytest.approx(1.71e-12)
    assert after["ps"] == pytest.approx(9.38e-6)


def test_false_drain_is_found_too():
    print("own_extraction test: false drain of an auto-zero dummy")
    text, records = own_extraction.drawn_junctions(NETLIST)
    after = junctions(records)["X18"]
    assert after["ad"] == pytest.approx(0.102e-12)
    assert after["pd"] == pytest.approx(1.28e-6)
    assert after["as"] == pytest.approx(0.102e-12)
    assert "11.8584p" not in text


def test_two_fingers_sum_to_the_drawn_strips():
    print("own_extraction test: the two fingers of MN1 and of MN2 hold exactly three strips")
    _, records = own_extraction.drawn_junctions(NETLIST)
    after = junctions(records)
    # End strips 1.71 um2 each and a middle strip of 3.06 um2 on each output
    for fingers in (("X38", "X48"), ("X3", "X66")):
        area = sum(after[name]["ad"] + after[name]["as"] for name in fingers)
        perimeter = sum(after[name]["pd"] + after[name]["ps"] for name in fingers)
        assert area == pytest.approx(6.48e-12)
        assert perimeter == pytest.approx(37.44e-6)


def test_source_of_no_area_is_moved():
    print("own_extraction test: a finger with as = 0 keeps its strip on the source")
    text, records = own_extraction.drawn_junctions(NETLIST)
    after = junctions(records)["X48"]
    assert after["as"] == pytest.approx(1.71e-12)
    assert after["ad"] == 0
    line = [line for line in text.splitlines() if line.startswith("X48 ")][0]
    assert "as=0 " not in line


def test_records_hold_both_states():
    print("own_extraction test: every tied device is reported before and after")
    _, records = own_extraction.drawn_junctions(NETLIST)
    assert [name for name, _, _, _ in records] == ["X3", "X18", "X38", "X48", "X66"]
    before = {name: junction for name, _, junction, _ in records}
    assert before["X38"]["as"] == pytest.approx(27.2156e-12)
    assert before["X38"]["ps"] == pytest.approx(218.54e-6)
    assert [net for name, net, _, _ in records if name == "X66"] == ["outn"]


def test_other_lines_are_kept():
    print("own_extraction test: devices on two nets, capacitors and wiring are unchanged")
    text, _ = own_extraction.drawn_junctions(NETLIST)
    source = NETLIST.splitlines()
    lines = text.splitlines()
    for index in (0, 1, 7, 8, 9, 10):
        assert lines[index] == source[index]


def test_garbled_tied_device_fails():
    print("own_extraction test: a tied device without ps, and one with an unreadable area")
    without = NETLIST.replace("as=25.1876p ps=0.20294m", "as=25.1876p")
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.drawn_junctions(without)
    unreadable = NETLIST.replace("as=25.1876p", "as=25.18x6p")
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.drawn_junctions(unreadable)
    cut = NETLIST.replace("X3 outn xn outn VSS sg13_hv_nmos", "X3 outn xn sg13_hv_nmos")
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.drawn_junctions(cut)


def test_single_finger_without_its_second_strip():
    print("own_extraction test: a one-finger MOS capacitor with a source of no area")
    line = "X58 VSS outn VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=1u\n"
    _, records = own_extraction.drawn_junctions(line)
    after = junctions(records)["X58"]
    assert after["ad"] == pytest.approx(0.51e-12)
    assert after["as"] == pytest.approx(0.51e-12)
    assert after["ps"] == pytest.approx(3.68e-6)


def test_finger_without_a_drawn_strip_fails():
    print("own_extraction test: both terminals of no area, and a false terminal with no strip")
    empty = NETLIST.replace("ad=1.71p pd=9.38u as=0 ps=0", "ad=0 pd=0 as=0 ps=0")
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.drawn_junctions(empty)
    alone = "X7 a g a VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.25u l=0.13u\n"
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.drawn_junctions(alone)
    # three fingers cannot have four drawn strips and a false one
    extra = NETLIST + ("X70 outp xp outp VSS sg13_hv_nmos ad=3.06p pd=18.68u as=3.06p "
                       "ps=18.68u w=9u l=0.5u\n")
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.drawn_junctions(extra)


def test_units():
    print("own_extraction test: SPICE scale factors")
    assert own_extraction.value("25.1876p") == pytest.approx(25.1876e-12)
    assert own_extraction.value("0.20294m") == pytest.approx(0.20294e-3)
    assert own_extraction.value("95f") == pytest.approx(95e-15)
    assert own_extraction.value("1.71e-12") == pytest.approx(1.71e-12)
    assert own_extraction.value("0") == 0
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.value("1.0x")
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.value("")


def test_main_writes_nothing_without_tied_devices(tmp_path, monkeypatch):
    print("own_extraction test: an extraction with no tied device fails and leaves no netlist")
    target = tmp_path / "ns_column.spice"
    target.write_text("stale\n")
    plain = "\n".join(line for line in NETLIST.splitlines() if " outn " not in line
                      and " outp " not in line and " xn " not in line) + "\n"
    monkeypatch.setattr(own_extraction, "extract", lambda config, cell, folder: plain)
    monkeypatch.setattr(sys, "argv", ["own_extraction.py", "ns_column", "--out", str(tmp_path)])
    with pytest.raises(own_extraction.ExtractionError):
        own_extraction.main()
    assert not target.exists()


def test_main_on_a_mismatch_leaves_no_netlist(tmp_path, monkeypatch):
    print("own_extraction test: a layout that does not match writes no netlist")
    target = tmp_path / "ns_column.spice"
    target.write_text("stale\n")
    monkeypatch.setattr(own_extraction, "extract", lambda config, cell, folder: None)
    monkeypatch.setattr(sys, "argv", ["own_extraction.py", "ns_column", "--out", str(tmp_path)])
    assert own_extraction.main() == 0
    assert not target.exists()


def test_main_writes_the_edited_netlist(tmp_path, monkeypatch):
    print("own_extraction test: the written netlist carries the drawn junctions")
    monkeypatch.setattr(own_extraction, "extract", lambda config, cell, folder: NETLIST)
    monkeypatch.setattr(sys, "argv", ["own_extraction.py", "ns_column", "--out", str(tmp_path)])
    assert own_extraction.main() == 0
    text = (tmp_path / "ns_column.spice").read_text()
    assert "25.1876p" not in text and "27.2156p" not in text
    assert text.count("sg13_hv_nmos") == NETLIST.count("sg13_hv_nmos")
