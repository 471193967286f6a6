import numpy as np
import pytest

from wendra import rf
from wendra.measure import MeasurementError


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def startup_record(folder, pg_rise_us, glitch_us=None, stays_high=True):
    t = np.linspace(0, 5e-6, 5001)
    vout = 1.2 * (1 - np.exp(-t / 1e-6))
    pg = np.where(t >= pg_rise_us * 1e-6, vout, 0.0)
    if not stays_high:
        pg = np.where(t >= (pg_rise_us + 1) * 1e-6, 0.0, pg)
    if glitch_us is not None:
        pg = np.where(np.abs(t - glitch_us * 1e-6) < 0.05e-6, vout, pg)
    write(folder / "startup", {"time": t, "vout": vout, "pg": pg})


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_startup_time_of_a_known_edge(tmp_path, capsys):
    startup_record(tmp_path, 1.7)
    rf.startup(str(tmp_path))
    result = figures(capsys)
    assert result["t_pgood_us"] == pytest.approx(1.7, abs=0.002)
    assert result["vout_at_pgood_v"] == pytest.approx(1.2 * (1 - np.exp(-1.7)), abs=0.002)


def test_startup_ignores_an_early_glitch(tmp_path, capsys):
    startup_record(tmp_path, 2.2, glitch_us=0.4)
    rf.startup(str(tmp_path))
    result = figures(capsys)
    assert result["t_pgood_us"] == pytest.approx(2.2, abs=0.002)
    assert result["pg_rises"] == 2


def test_startup_without_power_good_fails(tmp_path):
    startup_record(tmp_path, 9.0)
    with pytest.raises(MeasurementError):
        rf.startup(str(tmp_path))


def test_startup_that_drops_again_fails(tmp_path):
    startup_record(tmp_path, 1.0, stays_high=False)
    with pytest.raises(MeasurementError):
        rf.startup(str(tmp_path))


def clamp_records(folder, settled_level):
    t = np.linspace(0, 4e-6, 40001)
    zero = np.zeros_like(t)
    for storage, peak in (("100p", 1.90), ("20p", 1.93)):
        vout = 1.8 + (peak - 1.8) * np.exp(-((t - 1e-6) / 0.2e-6) ** 2)
        write(folder / f"clamp_{storage}", {
            "time": t, "vrfp": zero, "vrfn": zero, "vout": vout,
            "vgp1": vout + 0.3, "vgp2": vout, "vgate": 0.5 + zero,
        })
    t = np.linspace(0, 2e-6, 20001)
    zero = np.zeros_like(t)
    level = settled_level + zero
    write(folder / "clamp_settled", {
        "time": t, "vrfp": zero, "vrfn": zero, "vout": level,
        "vgp1": level + 2.0, "vgp2": level, "vgate": 0.5 + zero,
    })


def test_clamp_reads_the_peak_and_the_settled_rail(tmp_path, capsys):
    clamp_records(tmp_path, 1.85)
    rf.clamp(str(tmp_path))
    result = figures(capsys)
    assert result["vout_max_v"] == pytest.approx(1.90, abs=1e-3)
    assert result["vout_max_20p_v"] == pytest.approx(1.93, abs=1e-3)
    assert result["vout_end_v"] == pytest.approx(1.80, abs=1e-3)
    assert result["vout_settled_v"] == pytest.approx(1.85, abs=1e-3)
    # the settled run starts from a DC point, so its stress is left out
    assert result["mp_vgs_max_v"] == pytest.approx(0.3, abs=1e-6)
    assert result["clamp_vgd_max_v"] == pytest.approx(1.43, abs=1e-3)


def test_clamp_takes_a_settled_rail_above_the_peaks(tmp_path, capsys):
    clamp_records(tmp_path, 1.94)
    rf.clamp(str(tmp_path))
    result = figures(capsys)
    assert result["vout_max_v"] == pytest.approx(1.94, abs=1e-3)
    assert result["vout_max_20p_v"] == pytest.approx(1.94, abs=1e-3)


def test_clamp_fails_without_the_settled_run(tmp_path):
    clamp_records(tmp_path, 1.85)
    (tmp_path / "clamp_settled").unlink()
    with pytest.raises(MeasurementError):
        rf.clamp(str(tmp_path))

def sense_point(path, level_dbm, vout_start, vout_stop):
    # 600 cycles with a pin current in phase with the pin voltage, so the point has real power
    t = np.linspace(0, 600 / rf.FREQUENCY, 60001)
    drive = 0.5 * np.sin(2 * np.pi * rf.FREQUENCY * t)
    vout = np.interp(t, [t[0], t[-1]], [vout_start, vout_stop])
    write(path, {
        "time": t, "vrfp": drive, "irfp": 1e-5 * drive, "vrfn": -drive, "irfn": -1e-5 * drive,
        "vout": vout, "pav": level_dbm + 0 * t, "rl": 5e4 + 0 * t, "cs": 1e-10 + 0 * t,
    })


def test_sense_interpolates_inside_the_last_bracket(tmp_path, capsys):
    # coarse points a dB apart, then halvings; the crossing lies at -12.05 dBm
    levels = [-15, -14, -13, -12, -12.5, -12.25, -12.125, -12.0625]
    for index, level in enumerate(levels):
        vout = 1.0 + 0.4 * (level + 12.05)
        sense_point(tmp_path / f"sense_{index}", level, vout, vout)
    rf.sense(str(tmp_path))
    result = figures(capsys)
    assert result["pav_dbm"] == pytest.approx(-12.05, abs=1e-3)
    assert result["bracket_db"] == pytest.approx(0.0625, abs=1e-6)


def test_drift_is_the_change_across_the_window(tmp_path, capsys):
    # VOUT rises by 10 mV over the last 200 cycles; the first and last 20 cycles sit 9 mV apart
    for index, level in enumerate([-14, -13, -12]):
        sense_point(tmp_path / f"sense_{index}", level, 0.85 + 0.1 * index, 0.85 + 0.1 * index + 0.03)
    rf.sense(str(tmp_path))
    result = figures(capsys)
    assert result["settle_drift_mv"] == pytest.approx(9.0, abs=0.05)


# OXIDE RATING

def test_rating_interpolates_where_the_worst_device_reaches_1v95(capsys):
    rf.emit_rating([-6, -4, -2, 0], [1.5, 1.8, 2.1, 2.4])
    result = figures(capsys)
    assert result["rated_pav_dbm"] == pytest.approx(-3.0, abs=1e-9)
    assert result["rated_by_sweep"] == 0


def test_rating_takes_the_first_crossing_not_the_last(capsys):
    rf.emit_rating([-6, -4, -2, 0], [1.5, 2.1, 1.8, 2.4])
    assert figures(capsys)["rated_pav_dbm"] == pytest.approx(-4.5, abs=1e-9)


def test_rating_within_the_whole_sweep_says_so(capsys):
    rf.emit_rating([-6, -4, -2, 0], [1.0, 1.2, 1.4, 1.6])
    result = figures(capsys)
    assert result["rated_pav_dbm"] == 0
    assert result["rated_by_sweep"] == 1


def test_rating_over_at_the_bottom_fails():
    with pytest.raises(MeasurementError):
        rf.emit_rating([-6, -4, -2, 0], [2.0, 2.1, 2.2, 2.4])
