"""Writes the pce sweep folders beside this script: python3 make_cases.py"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
START, STOP = 0.92e-6, 1.3857e-6
ROWS = 48
FREQUENCY = 433e6
LEVELS = [-20, -18, -16, -14, -12, -10, -8]
RLOAD = 50e3
P_PINS = 20e-6
NAMES = ["time", "vrfp", "irfp", "vrfn", "irfn", "vout", "pav", "rl", "cs", "vgp1", "vgp2", "vgate"]
PLAN = "points_planned = {count}\npoints_written = {count}\nretries = 0\nrecord_stop = 1.3857e-6\nsweep = 1\n"


def pce(level):
    """60% at -14 dBm, falling by half a point per dB squared on either side."""
    return 0.60 - 0.005 * (level + 14) ** 2


def record(level, creep=0.0):
    """One point; creep is the rise of VOUT from the first 20 to the last 20 of the final 200 cycles."""
    t = np.linspace(START, STOP, ROWS)
    vout = math.sqrt(pce(level) * P_PINS * RLOAD) + creep * (t - START) * FREQUENCY / 180
    # the pins take P_PINS as DC power, split evenly between them
    vpin = 0.5 + 0 * t
    ipin = P_PINS / (2 * 0.5) + 0 * t
    columns = [t, vpin, ipin, vpin, ipin, vout, level + 0 * t, RLOAD + 0 * t, 100e-12 + 0 * t,
               vout + 0.2, vout + 0.2, 0.1 + 0 * t]
    lines = [" ".join(NAMES)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    return lines


def write(folder, skip=None, truncate=None, creep=None):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    for step, level in enumerate(LEVELS):
        if step == skip:
            continue
        lines = record(level, creep if step == 3 and creep else 0.0)
        if step == truncate:
            lines = lines[:ROWS // 2]
        with open(os.path.join(HERE, folder, f"pce_{step}"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    with open(os.path.join(HERE, folder, "pce_plan"), "w") as handle:
        handle.write(PLAN.format(count=len(LEVELS)))


write("complete")
write("missing", skip=3)
write("truncated", truncate=3)
write("creeping", creep=0.050)
