import math
import os
import shutil

import numpy as np
import pytest

from wendra import modulator
from wendra.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
OMEGA = 2 * math.pi * modulator.FREQUENCY
SWITCH = 0.5e-6
STOP = 1e-6


def wave(t, amplitude):
    return np.real(amplitude * np.exp(1j * OMEGA * t))


def record(folder, z_harvest, z_reflect, c_harvest=20e-15, c_reflect=80e-15, g_harvest=0.0,
           stop=STOP, drift=0.0, vout=1.1):
    """A port that presents z_harvest before the switch time and z_reflect after it, fed with
    1 V of differential fundamental, and a modulator of capacitance c (and conductance g) per state."""
    t = np.arange(0, stop + 1e-15, 20e-12)
    reflect = t >= SWITCH
    z = np.where(reflect, z_reflect, z_harvest)
    z = z * (1 + drift * t / stop)
    current = 1.0 / z
    v_port = wave(t, 1.0 + 0 * z)
    i_port = np.real(current * np.exp(1j * OMEGA * t))
    y_mod = np.where(reflect, 1j * OMEGA * c_reflect, g_harvest + 1j * OMEGA * c_harvest)
    i_mod = np.real(y_mod * np.exp(1j * OMEGA * t))
    columns = {
        "time": t,
        "vrfp": 0.5 + 0.5 * v_port,
        "irfp": i_port,
        "vrfn": 0.5 - 0.5 * v_port,
        "irfn": -i_port,
        "vap": 0.5 * v_port,
        "van": -0.5 * v_port,
        "imodp": i_mod,
        "imodn": -i_mod,
        "vout": vout + 0 * t,
        "vmod": np.where(t > SWITCH + 2e-9, vout, np.where(t > SWITCH, vout * (t - SWITCH) / 2e-9, 0.0)),
    }
    names = list(columns)
    with open(folder / "modulator.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    plan = {"points_planned": 1, "points_written": 1, "retries": 0, "record_stop": STOP, "switch_time": SWITCH}
    (folder / "modulator_plan").write_text("".join(f"{key} = {value!r}\n" for key, value in plan.items()))


def figures(folder, capsys):
    modulator.modulator(str(folder))
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_matched_and_150_ohm_loads(tmp_path, capsys):
    record(tmp_path, 50.0, 150.0)
    result = figures(tmp_path, capsys)
    assert result["gamma_harvest"] == pytest.approx(0.0, abs=1e-3)
    assert result["gamma_reflect"] == pytest.approx(0.5, abs=1e-3)
    assert result["delta_gamma"] == pytest.approx(0.5, abs=1e-3)


def test_states_in_the_other_order(tmp_path, capsys):
    record(tmp_path, 150.0, 50.0)
    result = figures(tmp_path, capsys)
    assert result["gamma_harvest"] == pytest.approx(0.5, abs=1e-3)
    assert result["gamma_reflect"] == pytest.approx(0.0, abs=1e-3)


def test_delta_gamma_is_the_complex_difference(tmp_path, capsys):
    # 150 Ohm gives +0.5 and 50/3 Ohm gives -0.5, so the magnitudes agree and the difference is 1
    record(tmp_path, 150.0, 50.0 / 3)
    result = figures(tmp_path, capsys)
    assert result["gamma_harvest"] == pytest.approx(0.5, abs=1e-3)
    assert result["gamma_reflect"] == pytest.approx(0.5, abs=1e-3)
    assert result["delta_gamma"] == pytest.approx(1.0, abs=2e-3)


def test_phase_sign_of_inductive_and_capacitive_loads(tmp_path, capsys):
    # 50 + j50 Ohm gives 0.2 + j0.4, and 50 - j50 Ohm its conjugate
    record(tmp_path, 50 + 50j, 50 - 50j)
    result = figures(tmp_path, capsys)
    angle = math.degrees(math.atan2(0.4, 0.2))
    assert result["phase_harvest_deg"] == pytest.approx(angle, abs=0.2)
    assert result["phase_reflect_deg"] == pytest.approx(-angle, abs=0.2)
    assert result["delta_gamma"] == pytest.approx(0.8, abs=2e-3)


def test_capacitance_step_and_pin_power(tmp_path, capsys):
    record(tmp_path, 50.0, 150.0, c_harvest=20e-15, c_reflect=80e-15)
    result = figures(tmp_path, capsys)
    assert result["delta_c_ff"] == pytest.approx(60.0, abs=0.1)
    assert result["c_off_ff"] == pytest.approx(20.0, abs=0.1)
    # 1 V of fundamental into 50 and 150 Ohm
    assert result["p_pins_harvest_uw"] == pytest.approx(1e6 / 100, rel=1e-3)
    assert result["p_pins_reflect_uw"] == pytest.approx(1e6 / 300, rel=1e-3)
    assert result["reflect_kept_pct"] == pytest.approx(100 / 3, rel=1e-3)


def test_off_share_of_a_lossy_modulator(tmp_path, capsys):
    # 1 mS into 1 V takes 0.5 mW of the 10 mW that 50 Ohm takes
    record(tmp_path, 50.0, 150.0, g_harvest=1e-3)
    result = figures(tmp_path, capsys)
    assert result["off_share_pct"] == pytest.approx(5.0, rel=1e-3)


def test_a_drifting_state_fails(tmp_path):
    record(tmp_path, 50.0, 150.0, drift=1.0)
    with pytest.raises(MeasurementError, match="not settled"):
        modulator.modulator(str(tmp_path))


def test_a_short_record_fails(tmp_path):
    record(tmp_path, 50.0, 150.0, stop=0.9e-6)
    with pytest.raises(MeasurementError, match="short"):
        modulator.modulator(str(tmp_path))


def test_a_garbled_record_fails(tmp_path):
    record(tmp_path, 50.0, 150.0)
    shutil.copy(os.path.join(CASES, "modulator_garbled.dat"), tmp_path / "modulator.dat")
    with pytest.raises(MeasurementError):
        modulator.modulator(str(tmp_path))


def test_a_missing_plan_fails(tmp_path):
    record(tmp_path, 50.0, 150.0)
    os.remove(tmp_path / "modulator_plan")
    with pytest.raises(MeasurementError):
        modulator.modulator(str(tmp_path))


def test_mod_that_never_rises_fails(tmp_path):
    record(tmp_path, 50.0, 150.0, vout=1.1)
    path = tmp_path / "modulator.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("vmod")
    rows = []
    for line in lines[1:]:
        words = line.split()
        words[column] = "0.0"
        rows.append(" ".join(words))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasurementError, match="MOD is not high"):
        modulator.modulator(str(tmp_path))
