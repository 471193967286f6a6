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


# SEVERAL OPERATING POINTS

def test_three_crossings_settle_at_the_lowest_from_zero():
    # the 1 mA aux step from 0.45 to 0.5 V holds VOUT under it; the step ends at 0.7 V
    point = macro("three_crossings").solve(-6, 50e3)
    assert point["solutions"] == 3
    assert 0.45 < point["vout"] < 0.5
    assert point["i_aux"] > point["vout"] / 50e3


def test_without_the_step_the_same_rectifier_settles_above_it():
    point = macro("resistive_path").solve(-6, 50e3)
    assert point["solutions"] == 1
    assert point["vout"] > 0.7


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


# BLOCK RUN CHECKS

PLAN = "rails_planned = 2\nrails_written = 2\nretries = 1\n"


def core_folder(tmp_path, plan=PLAN, samples=1200, records=32):
    time = np.arange(samples) * 40e-12
    lines = ["tw vrfp vrfn irfp irfn iout excess vout"]
    lines += [f"{t:.6e} 0 0 0 0 0 0.1 0.5" for t in time]
    for index in range(records):
        (tmp_path / f"core_{index}").write_text("\n".join(lines) + "\n")
    if plan is not None:
        (tmp_path / "core_plan").write_text(plan)
    return tmp_path


def test_core_plan_reads_its_counts(tmp_path):
    assert extract.core_plan(str(core_folder(tmp_path))) == {"rails_planned": 2, "rails_written": 2, "retries": 1}


@pytest.mark.parametrize("plan", [None, "rails_planned = 2\nrails_written = 1\nretries = 1\n", "rails_planned = 2\n"])
def test_core_plan_missing_or_short_fails(tmp_path, plan):
    with pytest.raises(MeasurementError):
        extract.core_plan(str(core_folder(tmp_path, plan)))


@pytest.mark.parametrize("samples, records", [(1199, 32), (1200, 31)])
def test_short_or_missing_core_record_fails(tmp_path, samples, records):
    with pytest.raises(MeasurementError):
        extract.core_records(str(core_folder(tmp_path, samples=samples, records=records)))


def aux_folder(tmp_path, tap_scale=0.5, spike=None):
    vout = np.round(np.arange(0, 2.2001, 0.01), 3)
    limiter = ["v-sweep ilimiter vgate"] + [f"{v:.3f} {1e-9 * v:.4e} {0.1 * v:.4e}" for v in vout]
    ramp = np.linspace(0, 2.2, 2201)
    tap = tap_scale * ramp
    if spike is not None:
        tap[spike] = 3724.0
    monitor = ["time vmon imonitor vpg tap"]
    monitor += [f"{1e-6 * k:.6e} {v:.6e} {1e-6 * v:.6e} 0 {t:.6e}" for k, (v, t) in enumerate(zip(ramp, tap))]
    (tmp_path / "limiter.dat").write_text("\n".join(limiter) + "\n")
    (tmp_path / "monitor.dat").write_text("\n".join(monitor) + "\n")
    return str(tmp_path)


def test_aux_records_take_the_monitor_onto_the_limiter_grid(tmp_path):
    rows = np.array(extract.aux_records(aux_folder(tmp_path)))
    assert rows.shape == (221, 3)
    assert rows[:, 2] == pytest.approx(1e-6 * rows[:, 0], abs=1e-12)


def test_false_divider_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError, match="TAP"):
        extract.aux_records(aux_folder(tmp_path, spike=370))


@pytest.mark.parametrize("retries, fails", [(0, True), (1, False)])
def test_aborted_core_run_needs_a_retry_on_record(tmp_path, monkeypatch, retries, fails):
    plan = f"rails_planned = 2\nrails_written = 2\nretries = {retries}\n"
    folder = str(core_folder(tmp_path, plan))

    def simulate(name, template, folder, header, netlist, tolerated=()):
        return ["Error: incomplete or empty netlist"] if name == "core" else []

    monkeypatch.setattr(extract, "simulate", simulate)
    if fails:
        with pytest.raises(MeasurementError):
            extract.run_blocks(folder, "header", "netlist")
    else:
        assert extract.run_blocks(folder, "header", "netlist") == retries
