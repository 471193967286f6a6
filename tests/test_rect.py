import math
import shutil
from pathlib import Path

import pytest

from wendra import rect
from wendra.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SWEEP = CASES / "rect_sweep"


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def copy_sweep(folder, steps=range(7)):
    for step in steps:
        shutil.copy(SWEEP / f"rect_{step}", folder / f"rect_{step}")
    count = len(steps)
    (folder / "rect_plan").write_text(
        f"points_planned = {count}\npoints_written = {count}\nretries = 0\nrecord_stop = 5e-07\n")


# The records hold 20 uW at the pins and PCE = 60% - 0.5% (P + 13.4 dBm)^2 from -20 to -8 dBm.
def test_peak_of_a_known_sweep(capsys):
    rect.rect(str(SWEEP))
    result = figures(capsys)
    assert result["peak_pce_pct"] == pytest.approx(60.0, abs=1e-3)
    assert result["peak_pav_dbm"] == pytest.approx(-13.4, abs=1e-3)
    assert result["pce_m14dbm_pct"] == pytest.approx(59.82, abs=1e-3)
    assert result["pce_m20dbm_pct"] == pytest.approx(38.22, abs=1e-3)
    vout = 0.7 * math.sqrt(0.5982) + 0.3 * math.sqrt(0.5902)
    assert result["vout_at_peak_v"] == pytest.approx(vout, abs=1e-4)
    match = 0.7 * 20e-3 / 10 ** (-1.4) + 0.3 * 20e-3 / 10 ** (-1.2)
    assert result["match_at_peak_pct"] == pytest.approx(100 * match, abs=0.01)
    assert result["points_planned"] == 7
    assert result["retries"] == 0


def test_sweep_without_records_fails(tmp_path):
    with pytest.raises(MeasurementError):
        rect.rect(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    copy_sweep(tmp_path)
    shutil.copy(CASES / "rect_garbled.dat", tmp_path / "rect_3")
    with pytest.raises(MeasurementError):
        rect.rect(str(tmp_path))


def test_peak_at_the_end_of_the_sweep_fails(tmp_path):
    copy_sweep(tmp_path, range(4))
    with pytest.raises(MeasurementError):
        rect.rect(str(tmp_path))


def test_post_fails_without_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rect.main(["rect"]) == 1
