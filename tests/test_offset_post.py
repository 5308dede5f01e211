"""Tests of the offset bench's post-processing with runs whose answers are known."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import offset_post  # noqa: E402
from line_meas import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
POST = os.path.join(SCRIPTS, "offset_post.py")

VDD = 1.2
VREF = 0.6
TCLK = 40e-9
T0 = 20e-9
T_RELEASE = T0 + 7 * TCLK + 1e-9
T_RUN = T0 + 15 * TCLK
T_STOP = T0 + 39 * TCLK
LSB = 0.5 / 1024
BELOW = 12 * LSB
ABOVE = 12 * LSB
GAIN = 0.4


def edge_times():
    return T0 + TCLK * np.arange(int((T_STOP - T0) / TCLK) + 1)


def ramp_at(time):
    rising = VREF - BELOW + (BELOW + ABOVE) * np.minimum(time - T_RUN, T_STOP - T_RUN) / (T_STOP - T_RUN)
    stepped = np.where(time < T_RELEASE + 25e-9, VREF,
                       np.where(time < T_RELEASE + 35e-9,
                                VREF - BELOW * (time - T_RELEASE - 25e-9) / 10e-9, VREF - BELOW))
    return np.where(time < T_RUN, stepped, rising)


# half the ramp's step over one clock, in mV, with a little room for rounding
HALF_STEP_MV = 0.5 * (BELOW + ABOVE) * TCLK / (T_STOP - T_RUN) * 1e3 + 1e-4


def synthetic_run(vos, release=0.5e-3, high_in_auto_zero=True, toggles=0, kick=0.0):
    """A run whose comparator decides at each clock edge whether RAMP exceeds VREF + vos.

    With toggles, the decisions after the first trip alternate that many more times. A kick moves
    RAMP and XP from 2.2 ns before the release to 10 ns after it, as the level shifter's edge does.
    """
    time = np.arange(0, T_STOP + 3 * TCLK, 0.5e-9)
    ramp = ramp_at(time) - np.where((time >= T_RELEASE - 2.2e-9) & (time < T_RELEASE + 10e-9),
                                    kick, 0.0)
    clk = np.where(((time - T0) % TCLK < TCLK / 2) & (time >= T0), VDD, 0.0)
    phaz = np.where(time < T_RELEASE, VDD, 0.0)

    # decide at every edge, 5 ns after it
    cmp = np.full(time.shape, VDD if high_in_auto_zero else 0.0)
    for edge in edge_times():
        if edge < T_RELEASE:
            continue
        decision = VDD if float(ramp_at(np.array([edge]))[0]) > VREF + vos else 0.0
        if decision and toggles:
            decision = VDD if toggles % 2 == 0 else 0.0
            toggles -= 1
        cmp[time >= edge + 5e-9] = decision

    # move XP with the ramp and the release step, and hold XN
    xn = np.full(time.shape, 0.78)
    xp = 0.78 + GAIN * (ramp - VREF) + np.where(time > T_RELEASE, GAIN * release, 0.0)
    return time, [ramp, xp, xn, phaz, clk, cmp]


def write_run(folder, time, vectors):
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(os.path.join(folder, "offset.txt"), np.column_stack(columns), fmt="%.12e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], capture_output=True, text=True,
                          env=environment, check=False)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@pytest.mark.parametrize("vos", [-2.7e-3, -0.31e-3, 0.0, 0.52e-3, 3.9e-3])
def test_offset_within_half_a_clock_step(tmp_path, vos):
    found = posted_vos(tmp_path, *synthetic_run(vos))
    assert found["vos_mv"] == pytest.approx(vos * 1e3, abs=HALF_STEP_MV)


def posted_vos(tmp_path, time, vectors):
    """Figures that the post script prints for a written run."""
    write_run(tmp_path, time, vectors)
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def stopped_after_trip(time, vectors, clocks=4):
    """The run as the bench writes it: uneven time points, ending some clocks after CMP first rises."""
    cmp = vectors[5]
    rising = np.nonzero((cmp[:-1] < VDD / 2) & (cmp[1:] >= VDD / 2) & (time[1:] > T_RUN))[0]
    end = time[rising[0] + 1] + clocks * TCLK
    steps = np.random.default_rng(7).integers(1, 4, size=time.size)
    keep = np.unique(np.minimum(np.cumsum(steps), time.size - 1))
    keep = keep[time[keep] <= end]
    return time[keep], [values[keep] for values in vectors]


@pytest.mark.parametrize("vos", [-1.9e-3, 0.6e-3, 2.4e-3])
def test_run_stopped_after_the_trip(tmp_path, vos):
    full = offset_post.measure(offset_post.read_run(
        os.path.join(write_full(tmp_path, vos), "offset.txt")))
    time, vectors = stopped_after_trip(*synthetic_run(vos))
    assert time[-1] < T_STOP
    found = posted_vos(tmp_path, time, vectors)
    assert found["vos_mv"] == pytest.approx(vos * 1e3, abs=HALF_STEP_MV)
    # the uneven grid moves the interpolated clock edges by up to a nanosecond of ramp
    assert found["vos_mv"] == pytest.approx(full["vos"] * 1e3, abs=0.02)
    assert found["release_mv"] == pytest.approx(full["release"] * 1e3, abs=0.02)


def test_run_stopped_after_the_trip_falls_back(tmp_path):
    time, vectors = stopped_after_trip(*synthetic_run(0.7e-3))
    vectors[5][time > time[-1] - 2 * TCLK] = 0.0
    write_run(tmp_path, time, vectors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ends low" in result.stderr


def write_full(tmp_path, vos):
    folder = tmp_path / "full"
    folder.mkdir()
    write_run(folder, *synthetic_run(vos))
    return folder


@pytest.mark.parametrize("kick", [-2e-3, 2e-3])
def test_auto_zero_level_ahead_of_the_release_edge(tmp_path, kick):
    # a reading 2 ns ahead of PHAZ's mid-swing would take half the kick into the ideal level
    time, vectors = synthetic_run(0.9e-3, kick=kick)
    write_run(tmp_path, time, vectors)
    result = offset_post.measure(offset_post.read_run(os.path.join(tmp_path, "offset.txt")))
    step = (BELOW + ABOVE) * TCLK / (T_STOP - T_RUN)
    assert result["vos"] == pytest.approx(0.9e-3, abs=0.5 * step + 1e-7)
    assert result["release"] == pytest.approx(0.5e-3, abs=1e-6)


def test_release_step_referred_to_input(tmp_path):
    time, vectors = synthetic_run(0.4e-3, release=-0.8e-3)
    write_run(tmp_path, time, vectors)
    result = offset_post.measure(offset_post.read_run(os.path.join(tmp_path, "offset.txt")))
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert result["release"] * 1e3 == pytest.approx(-0.8, abs=1e-3)


def test_comparator_not_in_its_start_state_fails(tmp_path):
    # the bench starts the latch with CMP high, so a run that starts low did not take that state
    time, vectors = synthetic_run(1.1e-3, high_in_auto_zero=False)
    write_run(tmp_path, time, vectors)
    with pytest.raises(MeasurementError, match="start state"):
        offset_post.measure(offset_post.read_run(os.path.join(tmp_path, "offset.txt")))


def test_real_slope_is_one_lsb_per_clock(tmp_path):
    time, vectors = synthetic_run(0.0)
    write_run(tmp_path, time, vectors)
    result = offset_post.measure(offset_post.read_run(os.path.join(tmp_path, "offset.txt")))
    assert result["step"] == pytest.approx(LSB, rel=1e-3)


def test_toggles_near_the_threshold(tmp_path):
    time, vectors = synthetic_run(0.7e-3, toggles=2)
    write_run(tmp_path, time, vectors)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    step = (BELOW + ABOVE) * TCLK / (T_STOP - T_RUN)
    assert found["vos_mv"] == pytest.approx(0.7, abs=0.5 * step * 1e3 + 1e-4)
    assert found["vos_last_mv"] == pytest.approx(found["vos_mv"] + 2 * step * 1e3, abs=0.02)
    assert "rises 2 times" in result.stdout


def test_falls_back_and_ends_low(tmp_path):
    time, vectors = synthetic_run(0.7e-3)
    vectors[5][time > T_STOP - 2 * TCLK] = 0.0
    write_run(tmp_path, time, vectors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout
    assert "ends low" in result.stderr


@pytest.mark.parametrize("vos, words", [
    (ABOVE + 1e-3, "never trips"),
    (-BELOW - 1e-3, "high at the start"),
])
def test_offset_outside_the_window_fails(tmp_path, vos, words):
    time, vectors = synthetic_run(vos)
    write_run(tmp_path, time, vectors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout
    assert words in result.stderr


def test_phaz_never_falls(tmp_path):
    time, vectors = synthetic_run(0.0)
    vectors[3] = np.full(time.shape, VDD)
    write_run(tmp_path, time, vectors)
    with pytest.raises(MeasurementError, match="PHAZ never falls"):
        offset_post.measure(offset_post.read_run(os.path.join(tmp_path, "offset.txt")))


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "offset_garbled.txt"), os.path.join(tmp_path, "offset.txt"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout


def test_wrong_vector_count_fails(tmp_path):
    time, vectors = synthetic_run(0.0)
    write_run(tmp_path, time, vectors[:-1])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout


def test_not_a_number_fails(tmp_path):
    time, vectors = synthetic_run(0.0)
    vectors[1][len(time) // 2] = np.nan
    write_run(tmp_path, time, vectors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in result.stdout
