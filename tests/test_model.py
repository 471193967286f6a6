import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from wendra import extract, model
from wendra.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "model"
OMEGA = 2 * math.pi * 433e6


def macro(name):
    return model.load(str(CASES / name))


# CONDUCTION INTEGRALS

@pytest.mark.parametrize("amplitude, vout", [(1.5, 1.2), (0.4, 0.1), (1.0, 1.3)])
def test_conduction_integrals_match_quadrature(amplitude, vout):
    phase = np.linspace(0, 2 * np.pi, 400001)
    drive = np.abs(amplitude * np.sin(phase))
    ahead = np.maximum(drive - vout, 0)
    behind = np.maximum(vout - drive, 0)
    expected = [np.trapezoid(values, phase) / (2 * np.pi) for values in (ahead, behind, ahead**2, behind**2)]
    assert model.conduction(amplitude, vout) == pytest.approx(expected, abs=1e-7)


# KNOWN OPERATING POINTS

@pytest.mark.parametrize("pav_dbm, rload", [(-10, 50e3), (-14, 100e3), (-6, 30e3)])
def test_ideal_rectifier_pce_is_set_by_the_aux_current(pav_dbm, rload):
    point = macro("ideal").solve(pav_dbm, rload)
    vout = point["vout"]
    assert 0.1 < vout < 2.0
    assert point["amplitude"] == pytest.approx(vout, abs=1e-12)
    assert point["pce"] == pytest.approx((vout / rload) / (vout / rload + 2e-6), rel=1e-9)


def test_ideal_rectifier_without_its_limiter_reads_full_pce():
    point = macro("ideal").solve(-10, 50e3, limiter=False)
    assert point["pce"] == pytest.approx(1.0, rel=1e-9)


def test_reverse_conductance_lowers_pce_by_its_loss():
    # with the pins clamped at VOUT the back-biased path burns g V^2 (3/2 - 4/pi)
    point = macro("reverse").solve(-10, 50e3)
    vout = point["vout"]
    p_load = vout**2 / 50e3
    assert point["pce"] == pytest.approx(p_load / (p_load + 20e-6 * vout**2 * (1.5 - 4 / math.pi)), rel=1e-9)
    assert point["pce"] < 0.9


def test_resistive_input_match_efficiency_follows_the_coil_q():
    match = model.Match(model.read_record(str(CASES / "resistive" / "match.dat"), model.MATCH_NAMES))
    load = float((CASES / "resistive" / "load_ohms.txt").read_text().split()[-1])
    assert match.coil_q == pytest.approx(30, rel=1e-9)
    drive = model.emf(-10)
    amplitude = match.pin_amplitude(drive, 1 / load)
    efficiency = amplitude**2 / (2 * load) / 1e-4
    assert efficiency == pytest.approx(1 - OMEGA * 335e-9 / 30 / 50, rel=1e-9)


# DYNAMIC RANGE

def curve(powers, efficiencies):
    return [{"pav_dbm": p, "pce": e} for p, e in zip(powers, efficiencies)]


@pytest.mark.parametrize("flip", [False, True])
def test_dynamic_range_follows_the_higher_lobe(flip):
    powers = np.round(np.arange(-20.0, 0.001, 0.1), 3)
    efficiencies = 0.6 * np.exp(-((powers + 15) / 2) ** 2) + 0.4 * np.exp(-((powers + 5) / 2) ** 2)
    if flip:
        efficiencies = efficiencies[::-1]
    points = curve(powers, efficiencies)
    low, high = model.band(points)
    centre = -5 if flip else -15
    assert (low + high) / 2 == pytest.approx(centre, abs=0.02)

    # 0.8 of a Gaussian peak of width 2 dB lies 2 sqrt(ln 1.25) dB either side
    width = 4 * math.sqrt(math.log(1.25))
    assert 10 * math.log10(model.dynamic_range(points)) == pytest.approx(width, abs=0.02)
    assert model.dynamic_range(points[::-1]) == model.dynamic_range(points)


# BROKEN RECORDS

def records(tmp_path, rectifier=None):
    folder = tmp_path / "records"
    shutil.copytree(CASES / "ideal", folder)
    if rectifier:
        shutil.copy(CASES / rectifier, folder / "rectifier.dat")
    return folder


@pytest.mark.parametrize("name", ["truncated_rectifier.dat", "garbled_rectifier.dat", "short_grid_rectifier.dat"])
def test_broken_rectifier_record_fails(tmp_path, name):
    with pytest.raises(MeasurementError):
        model.load(str(records(tmp_path, name)))


@pytest.mark.parametrize("name", ["rectifier.dat", "match.dat", "aux.dat"])
def test_missing_record_fails(tmp_path, name):
    folder = records(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasurementError):
        model.load(str(folder))


def test_headless_record_fails(tmp_path):
    folder = records(tmp_path)
    lines = (folder / "aux.dat").read_text().splitlines()
    (folder / "aux.dat").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(MeasurementError):
        model.load(str(folder))


def test_power_below_the_grid_is_reported_as_such():
    with pytest.raises(model.OutsideGrid) as caught:
        macro("ideal").solve(-40, 50e3)
    assert caught.value.side == "below"


# BLOCK RECORDS

def test_core_point_splits_a_known_output_current():
    # 0.5 mS across the pins, 2 uA leaving VOUT at every instant, drive 1.5 V about VOUT = 1 V
    time = np.arange(0, 22 / 433e6, 1e-12)
    drive = 1.5 * np.sin(OMEGA * time)
    table = {
        "tw": time,
        "vrfp": 0.5 * drive,
        "vrfn": -0.5 * drive,
        "irfp": 0.5e-3 * drive,
        "irfn": -0.5e-3 * drive,
        "iout": np.full_like(time, 2e-6),
        "excess": np.full_like(time, 0.5),
        "vout": np.full_like(time, 1.0),
    }
    vout, excess, amplitude, i_forward, i_reverse, admittance = extract.core_point(table)
    share = (math.pi - 2 * math.asin(1 / 1.5)) / math.pi
    assert (vout, excess) == (1.0, 0.5)
    assert amplitude == pytest.approx(1.5, rel=1e-4)
    assert i_forward == pytest.approx(2e-6 * share, rel=1e-3)
    assert i_reverse == pytest.approx(-2e-6 * (1 - share), rel=1e-3)
    assert admittance == pytest.approx(0.5e-3, rel=1e-4)
