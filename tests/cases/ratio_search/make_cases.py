"""Writes the ratio search folders beside this script: python3 make_cases.py"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
START, STOP = 1.92e-6, 2.3857e-6
ROWS = 48
RLOAD = 50e3
P_PINS = 20e-6
NAMES = ["time", "vrfp", "irfp", "vrfn", "irfn", "vout", "pav", "rl", "cs"]
PLAN = "points_planned = {count}\npoints_written = {count}\nretries = 0\nrecord_stop = 2.3857e-6\n"
OWN = {-16: 0.30, -15: 0.33, -14: 0.36, -13: 0.40, -12: 0.43, -11: 0.46, -10: 0.48, -9: 0.50,
       -8: 0.46, -7: 0.42}


def peer(level, vertex):
    """A parabola of 40% at vertex, so the three points about its best level give vertex exactly."""
    return 0.40 - 0.005 * (level - vertex) ** 2


# Levels in the order that the deck runs them. The peer's vertex lies at -14.3 dBm in low (its
# lower neighbour the higher) and at -13.7 dBm in high (its upper neighbour the higher), so 6 dB
# above it lies between -9 and -8 dBm, or -8 and -7 dBm. The own rectifier peaks at -9 dBm.
CASES = {
    "low": (-14.3, [-16, -15, -14, -13, -9, -8, -10]),
    "high": (-13.7, [-16, -15, -14, -13, -8, -7, -9, -10]),
    "unbracketed": (-14.3, [-16, -15, -14, -13, -9, -10]),
    "own_unbracketed": (-14.3, [-16, -15, -14, -13, -9, -8]),
}


def record(level, pce):
    t = np.linspace(START, STOP, ROWS)
    vout = math.sqrt(pce * P_PINS * RLOAD) + 0 * t
    # the pins take P_PINS as DC power, split evenly between them
    vpin = 0.5 + 0 * t
    ipin = P_PINS / (2 * 0.5) + 0 * t
    columns = [t, vpin, ipin, vpin, ipin, vout, level + 0 * t, RLOAD + 0 * t, 100e-12 + 0 * t]
    lines = [" ".join(NAMES)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    return "\n".join(lines) + "\n"


for name, (vertex, levels) in CASES.items():
    os.makedirs(os.path.join(HERE, name), exist_ok=True)
    for step, level in enumerate(levels):
        with open(os.path.join(HERE, name, f"fx_{step}"), "w") as handle:
            handle.write(record(level, peer(level, vertex)))
        with open(os.path.join(HERE, name, f"sb_{step}"), "w") as handle:
            handle.write(record(level, OWN[level]))
    with open(os.path.join(HERE, name, "ratio_plan"), "w") as handle:
        handle.write(PLAN.format(count=len(levels)))
