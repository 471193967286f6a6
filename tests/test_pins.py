import os
import subprocess

import pytest

from wendra import rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def test_resistor_behind_the_match_reads_full_pce(tmp_path):
    # The resistor stands where the rectifier would, and its power is counted as
    # the load's, so every watt into the pins must reach it.
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    combined = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    assert os.path.isdir(combined), f"{combined} is missing"

    out = tmp_path / "pins.dat"
    with open(os.path.join(CASES, "pins_resistor.spice")) as handle:
        deck = handle.read().replace("@COMBINED@", combined).replace("@ROOT@", ROOT).replace("@OUT@", str(out))
    (tmp_path / "pins.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pins.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    point = rf.operating_point(str(out))
    assert point["pce"] == pytest.approx(1.0, abs=0.002)
    assert 0.05 < point["match"] < 1.0
