import math
import os
import subprocess
import sys

import numpy as np
import pytest

from wendra.loop import CURRENT_FILE, VOLTAGE_FILE, loop_gain, measure, phase_margin
from wendra.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# KNOWN TWO-POLE LOOP

DC_GAIN = 100.0
POLE_LOW = 1e5
POLE_HIGH = 1e7
FREQUENCY = np.logspace(3, 10, 351)


def two_pole(frequency, dc_gain=DC_GAIN):
    s = 1j * frequency
    return dc_gain / ((1 + s / POLE_LOW) * (1 + s / POLE_HIGH))


def two_pole_answer(dc_gain=DC_GAIN):
    """Unity crossing and phase margin of the two-pole loop, in closed form."""
    # (1 + x/p1^2)(1 + x/p2^2) = T0^2 with x = f^2
    a = 1 / (POLE_LOW * POLE_HIGH) ** 2
    b = 1 / POLE_LOW**2 + 1 / POLE_HIGH**2
    c = 1 - dc_gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / POLE_LOW) + math.atan(unity / POLE_HIGH))
    return unity, margin


def split(gain, frequency):
    """Tv and Ti of a loop broken between a driver of impedance Zs and a load ZL.

    With r = Zs/ZL the driver's own gain is a = T (1 + r), and then
    Tv = a + r and Ti = (1 + a)/r. The load here is capacitive above 3 MHz,
    so Tv and Ti both differ from T near the crossing.
    """
    r = 0.5 * (1 + 1j * frequency / 3e6)
    a = gain * (1 + r)
    return a + r, (1 + a) / r


def write_runs(directory, frequency, tv, ti):
    gate_voltage = 1 / (1 + tv)           # v_gate - v_stack = 1
    stack_voltage = -tv * gate_voltage
    gate_current = 1 / (1 + ti)           # i_gate + i_stack = 1
    stack_current = ti * gate_current
    write_table(directory / VOLTAGE_FILE, frequency, "vs", stack_voltage, "vg", gate_voltage)
    write_table(directory / CURRENT_FILE, frequency, "is", stack_current, "ig", gate_current)


def write_table(path, frequency, first, first_values, second, second_values):
    columns = [frequency, first_values.real, first_values.imag, second_values.real, second_values.imag]
    with open(path, "w") as handle:
        handle.write(f" frequency {first}_re {first}_im {second}_re {second}_im\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "wendra.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# COMBINATION

def test_tian_combination_returns_the_loop_gain():
    gain = two_pole(FREQUENCY)
    tv, ti = split(gain, FREQUENCY)
    assert np.allclose(loop_gain(tv, ti), gain, rtol=1e-9)
    assert not np.allclose(tv, gain, rtol=0.05)
    assert not np.allclose(ti, gain, rtol=0.05)


def test_phase_margin_of_two_pole_loop():
    unity, margin = two_pole_answer()
    assert 45 < margin < 60
    found_margin, found_unity = phase_margin(FREQUENCY, two_pole(FREQUENCY))
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_unity == pytest.approx(unity, rel=0.01)


def test_post_reads_two_injections(tmp_path):
    unity, margin = two_pole_answer()
    gain = two_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *split(gain, FREQUENCY))

    found_margin, found_unity = measure(tmp_path)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_unity == pytest.approx(unity, rel=0.01)

    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.2)
    assert float(printed["ugf_hz"]) == pytest.approx(unity, rel=0.01)


def test_current_sides_swapped_give_another_margin(tmp_path):
    unity, margin = two_pole_answer()
    gain = two_pole(FREQUENCY)
    tv, ti = split(gain, FREQUENCY)
    write_runs(tmp_path, FREQUENCY, tv, 1 / ti)
    try:
        found_margin, _ = measure(tmp_path)
    except MeasurementError:
        return
    assert abs(found_margin - margin) > 5


# FAILURES

def test_loop_below_unity_fails(tmp_path):
    gain = two_pole(FREQUENCY, dc_gain=0.5)
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, gain)
    write_runs(tmp_path, FREQUENCY, *split(gain, FREQUENCY))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_missing_file_fails(tmp_path):
    gain = two_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *split(gain, FREQUENCY))
    os.remove(tmp_path / CURRENT_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_truncated_file_fails(tmp_path):
    gain = two_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *split(gain, FREQUENCY))
    path = tmp_path / VOLTAGE_FILE
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    gain = two_pole(FREQUENCY)
    write_runs(tmp_path, FREQUENCY, *split(gain, FREQUENCY))
    path = tmp_path / CURRENT_FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_unequal_frequency_grids_fail(tmp_path):
    gain = two_pole(FREQUENCY)
    tv, ti = split(gain, FREQUENCY)
    write_runs(tmp_path, FREQUENCY, tv, ti)
    write_table(tmp_path / CURRENT_FILE, FREQUENCY * 1.1, "is", ti / (1 + ti), "ig", 1 / (1 + ti))
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "wendra.loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
