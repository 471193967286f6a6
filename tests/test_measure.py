import os

import numpy as np
import pytest

from wendra import measure, rf
from wendra.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = 433e6


def write_point(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [np.broadcast_to(columns[name], t.shape) for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def resistive_point(path, amplitude=0.5, r_diff=10e3, vout=1.0, rload=50e3, cstore=100e-12, sink=0.0, pav_dbm=-10):
    """Pins driven by a sine into a resistor; VOUT constant, or drained by a sink from the storage."""
    t = np.linspace(0, 600 / FREQUENCY, 600 * 64 + 1)
    swing = amplitude * np.sin(2 * np.pi * FREQUENCY * t)
    v_p = 0.6 + swing
    v_n = 0.6 - swing
    i_p = (v_p - v_n) / r_diff
    v_out = vout - sink / cstore * (t - t[0])
    write_point(path, t, {
        "vrfp": v_p, "irfp": i_p, "vrfn": v_n, "irfn": -i_p, "vout": v_out,
        "pav": np.full_like(t, pav_dbm), "rl": np.full_like(t, rload), "cs": np.full_like(t, cstore),
    })
    return 2 * amplitude**2 / r_diff


# KNOWN SOURCE INTO A RESISTIVE LOAD

def test_resistive_load_fed_by_known_source(tmp_path):
    path = tmp_path / "point.dat"
    p_pins = resistive_point(path)
    point = rf.operating_point(str(path))
    assert point["p_pins"] == pytest.approx(p_pins, rel=1e-3)
    assert point["p_pins"] == pytest.approx(50e-6, rel=1e-3)
    assert point["p_load"] == pytest.approx(20e-6, rel=1e-4)
    assert point["pce"] == pytest.approx(0.40, rel=1e-3)
    assert point["match"] == pytest.approx(0.50, rel=1e-3)
    assert point["vout"] == pytest.approx(1.0, rel=1e-6)


def test_pin_current_sign_counts(tmp_path):
    path = tmp_path / "point.dat"
    resistive_point(path, r_diff=-10e3)
    with pytest.raises(MeasurementError):
        rf.operating_point(str(path))


def test_known_sink_lowers_pce_by_iv_over_p(tmp_path):
    clean = tmp_path / "clean.dat"
    drained = tmp_path / "drained.dat"
    # a large storage keeps VOUT, and so the resistive load power, nearly unchanged
    p_pins = resistive_point(clean, cstore=100e-9)
    resistive_point(drained, cstore=100e-9, sink=2e-6)
    before = rf.operating_point(str(clean))["pce"]
    after = rf.operating_point(str(drained))
    v_mean = after["vout"]
    assert before - after["pce"] == pytest.approx(2e-6 * v_mean / p_pins, rel=2e-3)


# CROSSINGS

def test_crossings_rising_and_falling():
    t = np.linspace(0, 4, 4001)
    y = np.concatenate([np.linspace(0, 2, 2001), np.linspace(2, 0, 2001)[1:]])
    assert measure.first_crossing(t, y, 0.9, "rise") == pytest.approx(0.9, abs=1e-9)
    assert measure.first_crossing(t, y, 0.8, "fall") == pytest.approx(3.2, abs=1e-9)
    assert measure.first_crossing(t, y, 0.8, "rise") == pytest.approx(0.8, abs=1e-9)


def test_missing_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        measure.first_crossing(t, t, 2.0, "rise")
    with pytest.raises(MeasurementError):
        measure.first_crossing(t, t, 0.5, "fall")


# CURVES

def curve_with_two_peaks(order):
    powers = np.arange(-20.0, 1.0)
    low = 0.50 * np.exp(-((powers + 14) / 2.5) ** 2)
    high = 0.60 * np.exp(-((powers + 5) / 3.0) ** 2)
    return powers, (low + high if order == "higher last" else low[::-1] + high[::-1])


@pytest.mark.parametrize("order", ["higher last", "higher first"])
def test_peak_picks_the_higher_of_unequal_peaks(order):
    powers, pce = curve_with_two_peaks(order)
    where, best = measure.peak(powers, pce)
    expected = -5 if order == "higher last" else -15
    assert where == expected
    assert best == pytest.approx(0.60, abs=0.01)
    vertex_where, _ = measure.vertex(powers, pce)
    assert vertex_where == pytest.approx(expected, abs=0.05)


def test_dynamic_range_of_a_known_triangle():
    powers = np.arange(-20.0, 1.0)
    pce = np.clip(1 - np.abs(powers + 10) / 10, 0, None)
    # 0.8 of the peak lies 2 dB either side, so Pmax/Pmin is 4 dB
    assert measure.dynamic_range(powers, pce) == pytest.approx(10 ** 0.4, rel=1e-9)


@pytest.mark.parametrize("order", ["wide first", "wide last"])
def test_dynamic_range_follows_the_higher_peak(order):
    powers = np.arange(-30.0, 1.0)
    narrow = 0.7 * np.clip(1 - np.abs(powers + 8) / 5, 0, None)
    wide = 0.5 * np.clip(1 - np.abs(powers + 22) / 20, 0, None)
    if order == "wide last":
        narrow, wide = narrow[::-1], wide[::-1]
    # the narrow peak is the higher; its band is 1 dB either side
    assert measure.dynamic_range(powers, np.maximum(narrow, wide)) == pytest.approx(10 ** 0.2, rel=1e-9)


def test_band_that_runs_off_the_sweep_fails():
    powers = np.arange(-10.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.dynamic_range(powers, 1 + powers / 100)


def test_peak_at_the_end_of_the_sweep_fails():
    powers = np.arange(-10.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.vertex(powers, powers)


def test_level_crossing_interpolates():
    powers = np.array([-14.0, -13.0, -12.0, -11.0])
    vout = np.array([0.8, 0.9, 1.1, 1.2])
    assert measure.level_crossing(powers, vout, 1.0) == pytest.approx(-12.5)
    with pytest.raises(MeasurementError):
        measure.level_crossing(powers, vout, 0.5)
    with pytest.raises(MeasurementError):
        measure.level_crossing(powers, vout, 1.5)


# SIMULATOR OUTPUT

@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "headless.dat", "absent.dat"])
def test_bad_simulator_output_fails(name):
    with pytest.raises(MeasurementError):
        rf.operating_point(os.path.join(CASES, name))


def test_record_shorter_than_the_average_fails(tmp_path):
    path = tmp_path / "short.dat"
    t = np.linspace(0, 100 / FREQUENCY, 1001)
    write_point(path, t, {name: np.ones_like(t) for name in rf.COLUMNS[1:]})
    with pytest.raises(MeasurementError):
        rf.operating_point(str(path))


def test_printed_figures_parse_and_garbage_fails():
    assert measure.parse_figures("vout_v = 1.229\nnoise\n") == {"vout_v": 1.229}
    with pytest.raises(MeasurementError):
        measure.parse_figures("vout_v = nan-ish")
