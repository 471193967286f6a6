import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from wendra.measure import MeasurementError
from wendra.pgood import DATA_FILE, LATE, RAMP, SLOW_FILE, measure, slow_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# MADE-UP RUN

REFERENCE = 0.45
STEP = 0.1e-6
STOP = 260e-6
EDGE = 20e-9


def ramp_vout(t):
    return np.interp(t, [0, 5e-6, 125e-6, 135e-6, 255e-6], [0, 0.7, 1.0, 1.0, 0.7])


def late_vout(t):
    return np.interp(t, [0, 5e-6, 15e-6, 17e-6], [0, 0.9, 0.9, 0.85])


def edge_time(t, vout, level, rising):
    """Time at which the ramp run passes level, on its rising or its falling side."""
    top = int(np.argmax(vout))
    if rising:
        return float(np.interp(level, vout[:top], t[:top]))
    return float(np.interp(-level, -vout[top:], t[top:]))


def step_up(t, when):
    """0 before when, 1 after, with a short linear edge centred on when."""
    return np.clip((t - when) / EDGE + 0.5, 0, 1)


def divider(vout, high, share):
    """TAP and the bottom node of a 7 + 7 + 2 unit divider; the switch is share x 2 units."""
    shorted = 2 * share / (1 + share)
    bottom_units = np.where(high, 2.0, shorted)
    tap = vout * (7 + bottom_units) / (14 + bottom_units)
    bottom = vout * bottom_units / (14 + bottom_units)
    return tap, bottom


def write_run(directory, rise=0.9012, fall=0.7987, share=0.02, pg_rises=True, blip=False):
    t = np.arange(0, STOP + STEP / 2, STEP)

    vout = ramp_vout(t)
    if pg_rises:
        level = step_up(t, edge_time(t, vout, rise, True)) - step_up(t, edge_time(t, vout, fall, False))
    else:
        level = np.zeros_like(t)
    pg = vout * level
    tap, bottom = divider(vout, level > 0.5, share)

    vlate = late_vout(t)
    reflate = np.interp(t, [0, 30e-6, 35e-6], [0, 0, REFERENCE])
    pglate = vlate * (step_up(t, 32e-6) - step_up(t, 32.4e-6)) if blip else np.zeros_like(t)
    taplate, bottomlate = divider(vlate, np.zeros_like(t, dtype=bool), share)

    shutil.copy(os.path.join(CASES, "pgood_slow_held.dat"), directory / SLOW_FILE)

    columns = [t, vout, np.full_like(t, REFERENCE), pg, tap, bottom, vlate, reflate, pglate, taplate, bottomlate]
    path = directory / DATA_FILE
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + RAMP + LATE) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "wendra.pgood"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# KNOWN ANSWERS

def test_thresholds_on_both_ramps(tmp_path):
    write_run(tmp_path, rise=0.9012, fall=0.7987)
    figures = measure(tmp_path)
    assert figures["rise_v"] == pytest.approx(0.9012, abs=5e-4)
    assert figures["fall_v"] == pytest.approx(0.7987, abs=5e-4)
    assert figures["hyst_v"] == pytest.approx(0.1025, abs=1e-3)
    assert figures["late_vref_pg_low"] == 1


def test_other_thresholds_are_not_fixed_answers(tmp_path):
    write_run(tmp_path, rise=0.9315, fall=0.8542)
    figures = measure(tmp_path)
    assert figures["rise_v"] == pytest.approx(0.9315, abs=5e-4)
    assert figures["fall_v"] == pytest.approx(0.8542, abs=5e-4)
    assert figures["hyst_v"] == pytest.approx(0.0773, abs=1e-3)


def test_switch_share(tmp_path):
    write_run(tmp_path, share=0.02)
    assert measure(tmp_path)["ron_share_pct"] == pytest.approx(2.0, rel=0.01)
    write_run(tmp_path, share=0.2)
    assert measure(tmp_path)["ron_share_pct"] == pytest.approx(20.0, rel=0.01)


def test_post_prints_every_figure(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert set(figures) == {"rise_v", "hyst_v", "fall_v", "late_vref_pg_low", "ron_share_pct",
                            "pg_top_held", "pg_noref_low"}
    assert figures["rise_v"] == pytest.approx(0.9012, abs=5e-4)
    assert figures["late_vref_pg_low"] == 1
    assert figures["pg_top_held"] == 1
    assert figures["pg_noref_low"] == 1


# LATE REFERENCE

def test_late_reference_blip_reads_zero(tmp_path):
    write_run(tmp_path, blip=True)
    figures = measure(tmp_path)
    assert figures["late_vref_pg_low"] == 0
    assert figures["rise_v"] == pytest.approx(0.9012, abs=5e-4)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["late_vref_pg_low"] == 0


# SLOW RAMPS
# The case files hold both slow runs on a 1 us grid: the one with VREF present, PG rising at
# 0.9 V and falling at 0.8 V, and the one with VREF at 0.

def slow_case(name, fall=0.8):
    return slow_figures(os.path.join(CASES, name), REFERENCE, fall)


def test_slow_runs_held_and_low():
    assert slow_case("pgood_slow_held.dat") == {"pg_top_held": 1, "pg_noref_low": 1}


def test_pulse_without_reference_reads_zero():
    assert slow_case("pgood_slow_noref_blip.dat") == {"pg_top_held": 1, "pg_noref_low": 0}


def test_drop_near_the_top_reads_zero():
    assert slow_case("pgood_slow_dropped.dat") == {"pg_top_held": 0, "pg_noref_low": 1}


def test_fall_away_from_the_threshold_reads_zero():
    assert slow_case("pgood_slow_held.dat", fall=0.85)["pg_top_held"] == 0


def test_post_reads_the_slow_runs(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "pgood_slow_noref_blip.dat"), tmp_path / SLOW_FILE)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["pg_top_held"] == 1
    assert figures["pg_noref_low"] == 0


def test_garbled_slow_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        slow_case("pgood_slow_garbled.dat")
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "pgood_slow_garbled.dat"), tmp_path / SLOW_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_slow_record_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / SLOW_FILE)
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_slow_ramp_short_of_the_top_fails(tmp_path):
    path = tmp_path / SLOW_FILE
    lines = open(os.path.join(CASES, "pgood_slow_held.dat")).read().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 100e-6]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(MeasurementError):
        slow_figures(str(path), REFERENCE, 0.8)


# FAILURES

def test_pg_that_never_rises_fails(tmp_path):
    write_run(tmp_path, pg_rises=False)
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_pg_high_before_the_ramp_fails(tmp_path):
    write_run(tmp_path, rise=0.55)
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_record_cut_before_the_fall_fails(tmp_path):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1500]) + "\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_record_cut_inside_a_row_fails(tmp_path):
    path = write_run(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_garbled_value_fails(tmp_path):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_false_divider_operating_point_fails(tmp_path):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(taplate)")
    for number in range(1, len(lines)):
        words = lines[number].split()
        words[column] = f"{250 * float(words[column]):.10e}"
        lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "wendra.pgood"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
