import glob
import os
import shutil

import numpy as np
import pytest

from wendra import rf
from wendra.measure import MeasurementError


CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_plan(folder, name, count, stop, **extra):
    figures = {"points_planned": count, "points_written": count, "retries": 0, "record_stop": stop, **extra}
    (folder / f"{name}_plan").write_text("".join(f"{key} = {value!r}\n" for key, value in figures.items()))


def startup_record(folder, pg_rise_us, glitch_us=None, stays_high=True):
    t = np.linspace(0, 5e-6, 5001)
    vout = 1.2 * (1 - np.exp(-t / 1e-6))
    pg = np.where(t >= pg_rise_us * 1e-6, vout, 0.0)
    if not stays_high:
        pg = np.where(t >= (pg_rise_us + 1) * 1e-6, 0.0, pg)
    if glitch_us is not None:
        pg = np.where(np.abs(t - glitch_us * 1e-6) < 0.05e-6, vout, pg)
    write(folder / "startup", {"time": t, "vout": vout, "pg": pg})
    write_plan(folder, "startup", 1, 5e-6)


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


def rising_record(folder, bumps, stop=5e-6):
    """A start-up record with VOUT rising linearly to 1.2 V over 1.2 us and PG rising at 1.0 us;
    each bump lifts PG to a given share of VOUT between two VOUT levels."""
    t = np.linspace(0, stop, 5001)
    vout = np.minimum(1e6 * t, 1.2)
    pg = np.where(t >= 1.0e-6, vout, 0.0)
    for low, high, share in bumps:
        pg = np.where((vout > low) & (vout < high) & (t < 1.0e-6), share * vout, pg)
    write(folder / "startup", {"time": t, "vout": vout, "pg": pg})
    write_plan(folder, "startup", 1, 5e-6)


def test_share_of_a_known_bump(tmp_path, capsys):
    rising_record(tmp_path, [(0.55, 0.65, 0.3)])
    rf.startup(str(tmp_path))
    result = figures(capsys)
    assert result["pg_share_max"] == pytest.approx(0.3, abs=1e-3)
    assert result["vout_pg_valid_v"] == pytest.approx(0.65, abs=2e-3)


@pytest.mark.parametrize("bumps", [
    [(0.55, 0.6, 0.4), (0.7, 0.75, 0.2)],
    [(0.55, 0.6, 0.2), (0.7, 0.75, 0.4)],
])
def test_share_takes_the_larger_bump_in_either_order(tmp_path, capsys, bumps):
    rising_record(tmp_path, bumps)
    rf.startup(str(tmp_path))
    result = figures(capsys)
    assert result["pg_share_max"] == pytest.approx(0.4, abs=1e-3)
    assert result["vout_pg_valid_v"] == pytest.approx(0.75, abs=2e-3)


def test_bump_under_the_window_sets_only_the_valid_level(tmp_path, capsys):
    rising_record(tmp_path, [(0.2, 0.3, 0.5)])
    rf.startup(str(tmp_path))
    result = figures(capsys)
    assert result["pg_share_max"] == pytest.approx(0.0, abs=1e-9)
    assert result["vout_pg_valid_v"] == pytest.approx(0.3, abs=2e-3)


def test_bump_above_the_window_is_left_to_the_rise(tmp_path, capsys):
    rising_record(tmp_path, [(0.88, 0.92, 0.5)])
    rf.startup(str(tmp_path))
    result = figures(capsys)
    assert result["pg_share_max"] == pytest.approx(0.0, abs=1e-9)
    assert result["vout_pg_valid_v"] == pytest.approx(0.0, abs=1e-9)


def test_share_of_a_record_that_stops_short_fails(tmp_path):
    rising_record(tmp_path, [(0.55, 0.65, 0.3)], stop=0.8e-6)
    with pytest.raises(MeasurementError):
        rf.startup(str(tmp_path))


def test_garbled_startup_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "startup_garbled"), tmp_path / "startup")
    write_plan(tmp_path, "startup", 1, 5e-6)
    with pytest.raises(MeasurementError):
        rf.startup(str(tmp_path))


# switch nodes (SWP, SWN, gate) of the modulator in the 100 pF and the 20 pF record
SWITCH_NODES = {"100p": (2.6, 1.0, 0.0), "20p": (1.2, 2.9, 0.2)}


def clamp_records(folder, settled_level, switch_nodes=SWITCH_NODES):
    t = np.linspace(0, 4e-6, 40001)
    zero = np.zeros_like(t)
    for storage, peak in (("100p", 1.90), ("20p", 1.93)):
        vout = 1.8 + (peak - 1.8) * np.exp(-((t - 1e-6) / 0.2e-6) ** 2)
        swp, swn, gate = switch_nodes[storage]
        write(folder / f"clamp_{storage}", {
            "time": t, "vrfp": zero, "vrfn": zero, "vout": vout,
            "vgp1": vout + 0.3, "vgp2": vout, "vgate": 0.5 + zero,
            "vswp": swp + zero, "vswn": swn + zero, "vmsg": gate + zero,
        })
    t = np.linspace(0, 2e-6, 20001)
    zero = np.zeros_like(t)
    level = settled_level + zero
    write(folder / "clamp_settled", {
        "time": t, "vrfp": zero, "vrfn": zero, "vout": level,
        "vgp1": level + 2.0, "vgp2": level, "vgate": 0.5 + zero,
        "vswp": 5.0 + zero, "vswn": zero, "vmsg": zero,
    })
    write_plan(folder, "clamp", 3, 4e-6, settled_stop=2e-6)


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


@pytest.mark.parametrize("order", [("100p", "20p"), ("20p", "100p")])
def test_clamp_switch_stress_takes_the_worst_record(tmp_path, capsys, order):
    nodes = {order[0]: SWITCH_NODES["100p"], order[1]: SWITCH_NODES["20p"]}
    clamp_records(tmp_path, 1.85, nodes)
    rf.clamp(str(tmp_path))
    result = figures(capsys)
    # gate to SWN 2.7 V and SWN to SWP 1.7 V in one record, gate to SWP 2.6 V in the other;
    # the settled run's 5 V is left out like the rectifier's stress
    assert result["xms_vgs_max_v"] == pytest.approx(2.7, abs=1e-6)
    assert result["xms_vgd_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert result["xms_vds_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert result["xms_stress_max_v"] == pytest.approx(2.7, abs=1e-6)


def test_clamp_fails_without_the_switch_nodes(tmp_path):
    clamp_records(tmp_path, 1.85)
    path = tmp_path / "clamp_20p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-3]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        rf.clamp(str(tmp_path))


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
    write_plan(tmp_path, "sense", len(levels), 600 / rf.FREQUENCY)
    rf.sense(str(tmp_path))
    result = figures(capsys)
    assert result["pav_dbm"] == pytest.approx(-12.05, abs=1e-3)
    assert result["bracket_db"] == pytest.approx(0.0625, abs=1e-6)


def test_drift_is_the_change_across_the_window(tmp_path, capsys):
    # VOUT rises by 10 mV over the last 200 cycles; the first and last 20 cycles sit 9 mV apart
    for index, level in enumerate([-14, -13, -12]):
        sense_point(tmp_path / f"sense_{index}", level, 0.85 + 0.1 * index, 0.85 + 0.1 * index + 0.03)
    write_plan(tmp_path, "sense", 3, 600 / rf.FREQUENCY)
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


# SWEEP RECORDS
# Seven points from -20 to -8 dBm with 20 uW at the pins and PCE = 60% - 0.5% (P + 14 dBm)^2.

SWEEPS = os.path.join(os.path.dirname(__file__), "cases", "pce_sweep")


def test_complete_sweep_reads_its_peak(capsys):
    rf.pce(os.path.join(SWEEPS, "complete"))
    result = figures(capsys)
    assert result["peak_pce_pct"] == pytest.approx(60.0, abs=1e-3)
    assert result["peak_pav_dbm"] == -14
    assert result["pce_m20dbm_pct"] == pytest.approx(42.0, abs=1e-3)
    assert result["points_planned"] == 7
    assert result["settle_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_middle_point_fails():
    with pytest.raises(MeasurementError, match="planned 7"):
        rf.pce(os.path.join(SWEEPS, "missing"))


def test_truncated_point_fails():
    with pytest.raises(MeasurementError, match="short of its run's end"):
        rf.pce(os.path.join(SWEEPS, "truncated"))


def test_creeping_point_fails():
    with pytest.raises(MeasurementError, match="creeps by 50.0 mV"):
        rf.pce(os.path.join(SWEEPS, "creeping"))


def test_deck_that_wrote_fewer_points_than_it_meant_fails(tmp_path):
    for path in glob.glob(os.path.join(SWEEPS, "complete", "pce_*")):
        shutil.copy(path, tmp_path)
    (tmp_path / "pce_plan").write_text("points_planned = 8\npoints_written = 7\nretries = 2\nrecord_stop = 1.3857e-6\nsweep = 1\n")
    with pytest.raises(MeasurementError, match="wrote 7 of the 8"):
        rf.pce(str(tmp_path))


def test_plan_with_an_unreadable_line_fails(tmp_path):
    for path in glob.glob(os.path.join(SWEEPS, "complete", "pce_*")):
        shutil.copy(path, tmp_path)
    (tmp_path / "pce_plan").write_text("points_planned = 7\npoints_written = 7\nretries = two\nrecord_stop = 1.3857e-6\nsweep = 1\n")
    with pytest.raises(MeasurementError):
        rf.pce(str(tmp_path))


def test_best_point_at_the_end_of_the_sweep_fails(tmp_path):
    for step in range(4):
        shutil.copy(os.path.join(SWEEPS, "complete", f"pce_{step}"), tmp_path)
    write_plan(tmp_path, "pce", 4, 1.3857e-6, sweep=1)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        rf.pce(str(tmp_path))


# PEAK SEARCH RECORDS
# The levels of each folder are in the order that the deck's search runs them.

SEARCHES = os.path.join(os.path.dirname(__file__), "cases", "pce_search")


def test_search_up_reads_its_peak(capsys):
    rf.pce(os.path.join(SEARCHES, "rising"))
    result = figures(capsys)
    assert result["peak_pce_pct"] == pytest.approx(62.0, abs=1e-3)
    assert result["peak_pav_dbm"] == -14
    assert result["vout_at_peak_v"] == pytest.approx(0.62 ** 0.5, abs=1e-4)
    assert result["pce_m13dbm_pct"] == pytest.approx(57.0, abs=1e-3)
    assert result["points_planned"] == 4


def test_search_down_reads_its_peak(capsys):
    rf.pce(os.path.join(SEARCHES, "falling"))
    result = figures(capsys)
    assert result["peak_pce_pct"] == pytest.approx(63.0, abs=1e-3)
    assert result["peak_pav_dbm"] == -17


def test_search_prints_no_stress_or_rating(capsys):
    # those need the sweep up to 0 dBm, so only make curves prints them
    rf.pce(os.path.join(SEARCHES, "rising"))
    result = figures(capsys)
    assert "rated_pav_dbm" not in result
    assert "mp_vgd_max_v" not in result


def test_sweep_prints_stress_and_rating(capsys):
    rf.pce(os.path.join(SWEEPS, "complete"))
    result = figures(capsys)
    assert result["rated_by_sweep"] == 1
    assert result["mp_vgs_max_v"] == pytest.approx(0.2, abs=1e-6)


def test_search_stopped_at_its_best_point_fails():
    with pytest.raises(MeasurementError, match="no point 1 dB above"):
        rf.pce(os.path.join(SEARCHES, "unbracketed"))


def test_search_with_a_missing_point_fails():
    with pytest.raises(MeasurementError, match="planned 4"):
        rf.pce(os.path.join(SEARCHES, "missing"))


def test_sweep_read_as_a_search_fails_at_its_end(tmp_path):
    # the sweep's first four points, with the best at the top, as a search would leave them
    for step in range(4):
        shutil.copy(os.path.join(SWEEPS, "complete", f"pce_{step}"), tmp_path)
    write_plan(tmp_path, "pce", 4, 1.3857e-6, sweep=0)
    with pytest.raises(MeasurementError, match="-14 dBm, has no point 1 dB below"):
        rf.pce(str(tmp_path))


@pytest.mark.parametrize("mode", ["", "sweep = 2\n"])
def test_pce_plan_without_its_mode_fails(tmp_path, mode):
    for path in glob.glob(os.path.join(SEARCHES, "rising", "pce_[0-9]*")):
        shutil.copy(path, tmp_path)
    (tmp_path / "pce_plan").write_text(f"points_planned = 4\npoints_written = 4\nretries = 0\nrecord_stop = 1.3857e-6\n{mode}")
    with pytest.raises(MeasurementError, match="sweep"):
        rf.pce(str(tmp_path))


def test_searched_peak_takes_the_larger_of_unequal_neighbours_in_both_orders():
    assert rf.searched_peak([-16, -15, -14], [50, 60, 55], "test") == (-15, 60)
    assert rf.searched_peak([-16, -15, -14], [55, 60, 50], "test") == (-15, 60)
    assert rf.searched_peak([-16, -15, -14, -13], [50, 58, 60, 59], "test") == (-14, 60)
    assert rf.searched_peak([-16, -15, -14, -13], [50, 59, 60, 58], "test") == (-14, 60)


# RATIO SEARCH RECORDS
# The peer's vertex lies at -14.3 dBm in low and -13.7 dBm in high. At 6 dB above it the peer
# gives 21.895% in both, and the own rectifier 47.2% and 44.8%.

RATIOS = os.path.join(os.path.dirname(__file__), "cases", "ratio_search")


@pytest.mark.parametrize("case, vertex, own, best", [
    ("low", -14.3, 47.2, 0.40 - 0.005 * 0.3 ** 2),
    ("high", -13.7, 44.8, 0.40 - 0.005 * 0.3 ** 2),
])
def test_ratio_search_reads_the_peer_vertex_and_the_ratio(capsys, case, vertex, own, best):
    rf.ratio(os.path.join(RATIOS, case))
    result = figures(capsys)
    assert result["peer_peak_dbm"] == pytest.approx(vertex, abs=1e-3)
    assert result["own_pce_at_6db_pct"] == pytest.approx(own, abs=1e-2)
    assert result["pce_ratio"] == pytest.approx(own / 21.895, rel=1e-3)
    assert result["peer_peak_pce_pct"] == pytest.approx(100 * best, abs=0.01)
    assert result["own_peak_pce_pct"] == pytest.approx(50.0, abs=1e-3)


def test_ratio_without_a_point_above_6_db_fails():
    with pytest.raises(MeasurementError, match="1 dB apart either side of -8.3"):
        rf.ratio(os.path.join(RATIOS, "unbracketed"))


def test_ratio_without_the_own_peak_bracketed_fails():
    with pytest.raises(MeasurementError, match="own rectifier: the best point, -9 dBm, has no point 1 dB below"):
        rf.ratio(os.path.join(RATIOS, "own_unbracketed"))


def test_ratio_with_a_missing_record_fails(tmp_path):
    for path in glob.glob(os.path.join(RATIOS, "low", "*")):
        shutil.copy(path, tmp_path)
    (tmp_path / "sb_5").unlink()
    with pytest.raises(MeasurementError, match="planned 7"):
        rf.ratio(str(tmp_path))


# SENSE SEARCH FROM ABOVE

def test_sense_searched_downwards_gives_the_same_crossing(tmp_path, capsys):
    # -11 dBm is above 1 V, so the search steps down to -12 dBm and halves [-12, -11]
    levels = [-11, -12, -11.5, -11.75, -11.625, -11.6875]
    for index, level in enumerate(levels):
        vout = 1.0 + 0.4 * (level + 11.7)
        sense_point(tmp_path / f"sense_{index}", level, vout, vout)
    write_plan(tmp_path, "sense", len(levels), 600 / rf.FREQUENCY)
    rf.sense(str(tmp_path))
    result = figures(capsys)
    assert result["pav_dbm"] == pytest.approx(-11.7, abs=1e-3)
    assert result["bracket_db"] == pytest.approx(0.0625, abs=1e-6)
