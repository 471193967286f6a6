import math

import numpy as np
import pytest

from wendra import harvest
from wendra.measure import MeasurementError

STOP = 1.3857e-6
OMEGA = 2 * math.pi * 433e6


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def sweep_records(folder, levels, stop=STOP):
    """One record per (dBm, swing, VOUT, share): a differential swing on resistive pins, of whose
    current the modulator takes the given share, with the switch nodes at 0.8 of each pin's swing."""
    t = np.arange(0.92e-6, stop + 1e-15, 20e-12)
    wave = np.sin(OMEGA * t)
    for index, (pav, swing, vout, share) in enumerate(levels):
        current = 10e-6 * wave
        write(folder / f"harvest_{index}", {
            "time": t,
            "vrfp": 0.5 * vout + 0.5 * swing * wave, "irfp": current,
            "vrfn": 0.5 * vout - 0.5 * swing * wave, "irfn": -current,
            "vout": vout + 0 * t, "pav": pav + 0 * t, "rl": 50e3 + 0 * t, "cs": 100e-12 + 0 * t,
            "imodp": share * current, "imodn": -share * current,
            "vswp": vout + 0.4 * swing * wave, "vswn": vout - 0.4 * swing * wave, "vmsg": 0 * t,
        })
    plan = {"points_planned": len(levels), "points_written": len(levels), "retries": 0, "record_stop": STOP}
    (folder / "harvest_plan").write_text("".join(f"{key} = {value!r}\n" for key, value in plan.items()))


def figures(folder, capsys):
    harvest.post(str(folder))
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


LEVELS = [(-20, 0.5, 0.35, 0.08), (-15, 0.9, 0.7, 0.05), (-10, 1.3, 1.1, 0.03)]


def test_share_and_trough_drive_of_known_levels(tmp_path, capsys):
    sweep_records(tmp_path, LEVELS)
    result = figures(tmp_path, capsys)
    assert result["off_share_m20dbm_pct"] == pytest.approx(8.0, rel=1e-3)
    assert result["off_share_m10dbm_pct"] == pytest.approx(3.0, rel=1e-3)
    # trough at VOUT - 0.4 swing, gate at 0
    assert result["vgs_trough_m20dbm_v"] == pytest.approx(0.2 - 0.35, abs=2e-3)
    assert result["vgs_trough_m10dbm_v"] == pytest.approx(0.52 - 1.1, abs=2e-3)
    assert result["off_share_max_pct"] == pytest.approx(8.0, rel=1e-3)
    assert result["off_share_max_dbm"] == -20
    assert result["vgs_trough_max_v"] == pytest.approx(-0.15, abs=2e-3)


def test_worst_levels_in_the_other_order(tmp_path, capsys):
    reordered = [(-20, 0.5, 0.6, 0.03), (-15, 0.9, 0.7, 0.05), (-10, 1.3, 0.62, 0.08)]
    sweep_records(tmp_path, reordered)
    result = figures(tmp_path, capsys)
    assert result["off_share_max_dbm"] == -10
    assert result["vgs_trough_max_dbm"] == -10
    assert result["vgs_trough_max_v"] == pytest.approx(0.52 - 0.62, abs=2e-3)


def test_a_short_record_fails(tmp_path):
    sweep_records(tmp_path, LEVELS, stop=1.3e-6)
    with pytest.raises(MeasurementError, match="short"):
        harvest.post(str(tmp_path))


def test_a_record_without_the_switch_nodes_fails(tmp_path):
    sweep_records(tmp_path, LEVELS)
    path = tmp_path / "harvest_1"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-3]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        harvest.post(str(tmp_path))


def test_a_garbled_record_fails(tmp_path):
    sweep_records(tmp_path, LEVELS)
    path = tmp_path / "harvest_2"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        harvest.post(str(tmp_path))


def test_a_missing_point_fails(tmp_path):
    sweep_records(tmp_path, LEVELS)
    (tmp_path / "harvest_2").unlink()
    with pytest.raises(MeasurementError):
        harvest.post(str(tmp_path))
