"""The stability deck on an ideal two-pole preamp whose loop gains are known."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_bench  # noqa: E402
import stab_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
                      "ngspice", "models")
HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vddh=3.3
.param avdd=1.2
"""


def two_pole_margin(gain, first, second):
    """Phase margin of A0 / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    frequency = np.logspace(3, 10, 700001)
    magnitude = gain / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def run_deck(tmp_path, flip_injection=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the stability deck cannot be checked")
    if not os.path.isdir(MODELS):
        pytest.fail(f"no kit models in {MODELS}")
    with open(stab_bench.DECK, encoding="utf-8") as handle:
        deck = handle.read()
    deck = "\n".join(line for line in deck.splitlines() if not line.lower().startswith(".include"))
    if flip_injection:
        deck = deck.replace("vazp outp_sw outp dc 0 ac 0 180", "vazp outp_sw outp dc 0 ac 0")
        deck = deck.replace("iazp 0 outp dc 0 ac 0 180", "iazp 0 outp dc 0 ac 0")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / ".spiceinit").write_text(noise_bench.spiceinit())
    text = stab_bench.compose(deck, str(tmp_path / "header.spice"),
                              os.path.join(CASES, "stab_ideal_cells.spice"),
                              os.path.join(CASES, "stab_ideal_cells.spice"))
    # the cells file carries the opened preamp too, so include it once
    lines = text.splitlines()
    del lines[3]
    (tmp_path / "stab.sp").write_text("\n".join(lines) + "\n")
    print("running the stability deck on the ideal preamp", flush=True)
    result = subprocess.run(["ngspice", "-b", "stab.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    figures, errors = stab_bench.read_figures(log)
    print("\n".join(line for line in log.splitlines() if "=" in line and "stab" not in line)[-3000:])
    return figures, errors + stab_bench.margin_errors(figures)


def test_known_margins(tmp_path):
    figures, errors = run_deck(tmp_path)
    assert errors == []
    expected_az = two_pole_margin(100, 100e3, 5e6)
    expected_cm = two_pole_margin(30, 200e3, 20e6)
    print(f"expected {expected_az:.2f} deg and {expected_cm:.2f} deg")
    assert figures["pm_az_deg"] == pytest.approx(expected_az, abs=1.0)
    assert figures["a0_az_db"] == pytest.approx(40.0, abs=0.2)
    assert figures["pm_cm_az_deg"] == pytest.approx(expected_cm, abs=1.0)
    assert figures["pm_cm_conv_deg"] == pytest.approx(expected_cm, abs=1.0)
    assert figures["a0_cm_az_db"] == pytest.approx(20 * math.log10(30), abs=0.2)
    assert figures["cm_balance"] == pytest.approx(1.0, abs=1e-3)


def test_flipped_injection_is_not_a_pass(tmp_path):
    # with one side of the differential injection reversed the deck must not print the known margin
    figures, errors = run_deck(tmp_path, flip_injection=True)
    expected_az = two_pole_margin(100, 100e3, 5e6)
    assert errors or "pm_az_deg" not in figures \
        or figures["pm_az_deg"] != pytest.approx(expected_az, abs=1.0)
