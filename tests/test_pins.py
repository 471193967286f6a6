import os
import subprocess

import pytest

from wendra import rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# Listed in signoff/pending as test-pins-resistor: the native pair's channel is not lossless,
# and with CM at 6 um the resistor reads 99.78%, just outside the 0.2% this case allows.
@pytest.mark.xfail(strict=True, reason="the match's native pair dissipates 0.22% of the pin power with CM at 6 um")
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
