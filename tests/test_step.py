import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from wendra.measure import MeasurementError
from wendra.step import BAND, DATA_FILE, FREQUENCY, measure_step

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# LEAD RESPONSE IN STEP_LEAD.DAT
# VOUT jumps past its new level at each load edge and returns with one time constant,
# under a 433 MHz ripple of 6 mV amplitude. The edges are at 0.5 and 1.2 us.

LIGHT = 1.7460
HEAVY = 1.7376
DOWN_EXCESS, DOWN_TAU = 2.5e-3, 80e-9
UP_EXCESS, UP_TAU = 4.0e-3, 25e-9


def excursion(excess, tau):
    """Largest one-period average of the decaying excess, the window starting at the edge."""
    period = 1 / FREQUENCY
    return excess * tau / period * (1 - math.exp(-period / tau))


def settling(excess, tau):
    return tau * math.log(excess / BAND)


def load_case(directory, name="step_lead.dat"):
    path = directory / DATA_FILE
    shutil.copy(os.path.join(CASES, name), path)
    shutil.copy(os.path.join(CASES, "step_plan"), directory / "step_plan")
    return path


def rewrite(path, change):
    """Apply change(time, vout, load) to a record and write it back."""
    lines = path.read_text().splitlines()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    time, vout, load = change(rows[:, 0], rows[:, 1].copy(), rows[:, 2].copy())
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        for row in zip(time, vout, load):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "wendra.step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_levels_of_the_lead_response(tmp_path):
    load_case(tmp_path)
    figures = measure_step(tmp_path)
    assert figures["vout_100k_v"] == pytest.approx(LIGHT, abs=1e-4)
    assert figures["vout_50k_v"] == pytest.approx(HEAVY, abs=1e-4)
    assert figures["vout_back_v"] == pytest.approx(LIGHT, abs=1e-4)


def test_each_edge_has_its_own_excursion_and_settling(tmp_path):
    load_case(tmp_path)
    figures = measure_step(tmp_path)
    assert figures["down_under_mv"] == pytest.approx(1e3 * excursion(DOWN_EXCESS, DOWN_TAU), rel=0.03)
    assert figures["up_over_mv"] == pytest.approx(1e3 * excursion(UP_EXCESS, UP_TAU), rel=0.03)
    assert figures["down_settle_ns"] == pytest.approx(1e9 * settling(DOWN_EXCESS, DOWN_TAU), rel=0.03)
    assert figures["up_settle_ns"] == pytest.approx(1e9 * settling(UP_EXCESS, UP_TAU), rel=0.03)


def test_post_prints_every_figure(tmp_path):
    load_case(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(printed) == {"vout_100k_v", "vout_50k_v", "vout_back_v", "down_under_mv", "down_settle_ns",
                            "up_over_mv", "up_settle_ns", "points_planned", "retries"}
    assert printed["down_settle_ns"] == pytest.approx(1e9 * settling(DOWN_EXCESS, DOWN_TAU), rel=0.03)


# FAILURES

def test_load_removed_before_it_is_added_fails(tmp_path):
    path = load_case(tmp_path)
    rewrite(path, lambda time, vout, load: (time, vout, 1 - load))
    with pytest.raises(MeasurementError):
        measure_step(tmp_path)


def test_drift_after_the_last_edge_fails(tmp_path):
    path = load_case(tmp_path)

    def drift(time, vout, load):
        vout += np.where(time > 1.2e-6, 2e3 * (time - 1.2e-6), 0)   # 2 mV/us
        return time, vout, load

    rewrite(path, drift)
    with pytest.raises(MeasurementError):
        measure_step(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_window_too_short_to_settle_fails(tmp_path):
    path = load_case(tmp_path)
    rewrite(path, lambda time, vout, load: (time[time < 1.45e-6], vout[time < 1.45e-6], load[time < 1.45e-6]))
    with pytest.raises(MeasurementError):
        measure_step(tmp_path)


def test_garbled_file_fails(tmp_path):
    load_case(tmp_path, "step_garbled.dat")
    with pytest.raises(MeasurementError, match=":4:"):
        measure_step(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
