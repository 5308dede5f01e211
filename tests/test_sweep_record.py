"""Tests of the sweep recorder's reading of signoff sim output."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweep_record  # noqa: E402

OUTPUT = """\
stab sf_cold: pm_az_deg=86.987, ugf_az_hz=5.0204e+06, a0_az_db=30.464
row az_stability, met on the schematic: 86.987 deg (at least 45) at sf_cold
lvlsh ss_bcs: delay_ns=1.5, low_v=0.001
Not a sign-off. Schematic of ns_dcs3, ns_sample; runs in build/signoff/x
"""


def test_parse_figures_and_rows():
    figures, rows = sweep_record.parse(OUTPUT)
    assert figures[0] == ("stab", "sf_cold", [["pm_az_deg", "86.987"], ["ugf_az_hz", "5.0204e+06"],
                                              ["a0_az_db", "30.464"]])
    assert figures[1][:2] == ("lvlsh", "ss_bcs")
    assert rows == [("az_stability", "met on the schematic: 86.987 deg (at least 45) at sf_cold")]


def test_garbled_figures_fail():
    with pytest.raises(sweep_record.SweepError):
        sweep_record.parse("stab tt: pm_az_deg=1, broken, a=2\n")


def test_nothing_printed_gives_no_figures():
    assert sweep_record.parse("") == ([], [])


def test_corner_with_settings():
    # a row with "at" settings prints them after the corner
    figures, _ = sweep_record.parse(
        "fullscale ff_hot_split temp=85: code=999, d_lsb=998.6, err_lsb=0.3962\n")
    assert figures == [("fullscale", "ff_hot_split temp=85",
                        [["code", "999"], ["d_lsb", "998.6"], ["err_lsb", "0.3962"]])]
