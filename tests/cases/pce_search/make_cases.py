"""Writes the pce search folders beside this script: python3 make_cases.py"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
START, STOP = 0.92e-6, 1.3857e-6
ROWS = 48
RLOAD = 50e3
P_PINS = 20e-6
NAMES = ["time", "vrfp", "irfp", "vrfn", "irfn", "vout", "pav", "rl", "cs", "vgp1", "vgp2", "vgate"]
PLAN = "points_planned = {count}\npoints_written = {count}\nretries = 0\nrecord_stop = 1.3857e-6\nsweep = 0\n"

# Levels in the order that the deck's search runs them, with their PCE. The peak of rising
# stands at -14 dBm with its lower neighbour the higher, that of falling at -17 dBm with its
# upper neighbour the higher. unbracketed stops at its best level, and missing loses a record.
CASES = {
    "rising": [(-16, 0.55), (-15, 0.59), (-14, 0.62), (-13, 0.57)],
    "falling": [(-16, 0.60), (-15, 0.56), (-17, 0.63), (-18, 0.58)],
    "unbracketed": [(-16, 0.55), (-15, 0.59), (-14, 0.62)],
    "missing": [(-16, 0.55), (-15, 0.59), (-14, 0.62), (-13, 0.57)],
}


def record(level, pce):
    t = np.linspace(START, STOP, ROWS)
    vout = math.sqrt(pce * P_PINS * RLOAD) + 0 * t
    # the pins take P_PINS as DC power, split evenly between them
    vpin = 0.5 + 0 * t
    ipin = P_PINS / (2 * 0.5) + 0 * t
    columns = [t, vpin, ipin, vpin, ipin, vout, level + 0 * t, RLOAD + 0 * t, 100e-12 + 0 * t,
               vout + 0.2, vout + 0.2, 0.1 + 0 * t]
    lines = [" ".join(NAMES)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    return "\n".join(lines) + "\n"


for name, points in CASES.items():
    os.makedirs(os.path.join(HERE, name), exist_ok=True)
    for step, (level, pce) in enumerate(points):
        if name == "missing" and step == 2:
            continue
        with open(os.path.join(HERE, name, f"pce_{step}"), "w") as handle:
            handle.write(record(level, pce))
    with open(os.path.join(HERE, name, "pce_plan"), "w") as handle:
        handle.write(PLAN.format(count=len(points)))
