import filecmp
import os

import numpy as np
import pytest

from wendra import model, sweep
from wendra.measure import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "sweep")
POWERS = [-5.0, -4.0, -3.0, -2.0, -1.0, 0.0]
LOADS = [100e3, 300e3]


# MADE-UP MACRO

class Aux:
    def __init__(self, path):
        self.vout, self.limiter, self.monitor = np.loadtxt(path, skiprows=2, unpack=True)

    def current(self, vout, limiter=True):
        total = np.interp(vout, self.vout, self.monitor)
        if limiter:
            total = total + np.interp(vout, self.vout, self.limiter)
        return total


class Macro:
    """Operating points read from a table instead of solved, with the model's errors outside the grid."""

    def __init__(self, folder):
        self.aux = Aux(os.path.join(folder, "aux.dat"))
        self.points = {}
        with open(os.path.join(folder, "points.dat")) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
        for words in lines[1:]:
            point = dict(zip(lines[0], words))
            self.points[(float(point["rload"]), float(point["pav_dbm"]))] = point

    def solve(self, pav_dbm, rload, limiter=True, cstore=100e-12):
        point = self.points[(rload, pav_dbm)]
        if point["status"] != "ok":
            raise model.OutsideGrid(point["status"], f"made-up point {point['status']} the grid at {pav_dbm:g} dBm")
        vout = float(point["vout"])
        return {
            "pav_dbm": pav_dbm,
            "rload": rload,
            "vout": vout,
            "pce": float(point["pce"]),
            "match": float(point["match"]),
            "ripple": float(point["ripple"]),
            "i_aux": float(self.aux.current(vout, limiter)),
            "solutions": int(point["solutions"]),
        }


@pytest.fixture
def rows():
    return sweep.sweep_corner(Macro(CASES), "tt", POWERS, LOADS)


# POINTS

def test_every_point_is_a_row(rows):
    assert len(rows) == len(POWERS) * len(LOADS)
    assert [(row["rload"], row["pav_dbm"]) for row in rows] == [(r, p) for r in LOADS for p in POWERS]


def test_failed_point_is_a_row_with_its_reason(rows):
    failed = [row for row in rows if row["status"] == "failed"]
    assert [(row["rload"], row["pav_dbm"], row["side"]) for row in failed] == [
        (100e3, -5.0, "below"), (300e3, -5.0, "below"),
        (300e3, -2.0, "above"), (300e3, -1.0, "above"), (300e3, 0.0, "above")]
    line = sweep.sweep_line(failed[2])
    assert line[:4] == ["tt", "300", "-2.0", "failed"]
    assert line[4:11] == [""] * 7
    assert line[11] == "made-up point above the grid at -2 dBm"


# At 1.66 V into 100 kOhm the limiter takes 3.4 uA of 16.6 + 0.5 + 3.4 uA.
def test_limiter_share_of_a_known_point(rows):
    point = rows[4]
    assert point["pav_dbm"] == -1.0
    assert point["i_limiter"] == pytest.approx(3.4e-6)
    assert point["share"] == pytest.approx(3.4 / 20.5)


# CLAMP ONSET

def made_up(shares):
    return [{"pav_dbm": power, "status": "ok" if share is not None else "failed", "share": share,
             "side": "above" if share is None else ""} for power, share in shares]


def test_onset_is_the_lowest_power_above_the_share():
    shares = [(-3.0, None), (-2.5, 0.02), (-2.0, 0.1), (-1.5, 0.12), (-1.0, 0.09), (-0.5, 0.5)]
    rising = made_up(shares)
    assert sweep.clamp_onset(rising)["pav_dbm"] == -1.5
    assert sweep.clamp_onset(rising[::-1])["pav_dbm"] == -1.5


def test_onset_of_the_made_up_sweep(rows):
    table = sweep.clamp_table(rows)
    assert [entry["rload"] for entry in table] == LOADS
    assert table[0]["onset"]["pav_dbm"] == -1.0
    assert table[0]["note"] == ""
    assert table[1]["onset"] is None
    assert table[1]["note"] == "none among the solved points, 3 failed from -2.0 dBm"
    reverse = sweep.clamp_table(rows[::-1])
    assert reverse[1]["onset"]["pav_dbm"] == -1.0


def test_failure_below_the_onset_is_noted():
    rows = made_up([(-2.0, None), (-1.0, 0.5)])
    entry = sweep.clamp_entry("tt", 50e3, rows)
    assert entry["onset"]["pav_dbm"] == -1.0
    assert entry["note"] == "1 failed points lie below it"


def test_no_onset_in_a_quiet_sweep():
    entry = sweep.clamp_entry("tt", 50e3, made_up([(-1.0, 0.01), (0.0, 0.05)]))
    assert entry["onset"] is None
    assert entry["note"] == "none in the sweep"


# FILES

def test_sweep_file_is_repeatable(rows, tmp_path):
    sweep.write_sweep(tmp_path / "first.csv", rows)
    sweep.write_sweep(tmp_path / "second.csv", sweep.sweep_corner(Macro(CASES), "tt", POWERS, LOADS))
    assert filecmp.cmp(tmp_path / "first.csv", tmp_path / "second.csv", shallow=False)
    assert filecmp.cmp(tmp_path / "first.csv", os.path.join(CASES, "expected.csv"), shallow=False)


def test_plots_are_small(rows, tmp_path):
    path = tmp_path / "pce.png"
    sweep.plot(path, rows, "pce", 100, "PCE (%)")
    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert 0 < os.path.getsize(path) < 100e3


def test_run_note_counts_points(rows, tmp_path):
    path = tmp_path / "run.md"
    sweep.write_run(path, rows, "abc1234", [], None, 1.0, "today")
    text = path.read_text()
    assert "| Points | 12 |" in text
    assert "| Failed points | 5 |" in text
    assert "| tt | 12 | 5 | 2 | 3 | 0 |" in text
    assert "not recorded" in text


# RECORDS

def test_missing_records_fail(tmp_path):
    output = tmp_path / "out"
    assert sweep.main(["sweep", str(tmp_path), str(output)]) == 1
    assert not output.exists()


def test_empty_records_fail(tmp_path):
    for corner in sweep.CORNERS:
        os.makedirs(tmp_path / corner / "spec" / "blocks" / corner / "parameters")
    with pytest.raises(MeasurementError):
        sweep.load_corners(str(tmp_path))
