import os
import sys

import numpy as np

from wendra.measure import MeasurementError, emit, read_table, run_post

VOLTAGE_FILE = "loop_voltage.dat"
CURRENT_FILE = "loop_current.dat"


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def voltage_ratio(table):
    """Tv = -v(stack side) / v(gate side), series voltage source between the two."""
    return -complex_column(table, "vs") / complex_column(table, "vg")


def current_ratio(table):
    """Ti = i(into stack side) / i(into gate side), shunt current source at the gate node."""
    return complex_column(table, "is") / complex_column(table, "ig")


def loop_gain(tv, ti):
    """Tian's combination of the two injections, exact for a bilateral loop."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Smallest phase margin over every unity crossing of |T|, and the frequency of that crossing.

    T must be a negative-feedback loop gain, so it is real and positive at the
    lowest frequency and its phase falls from zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or frequency.shape != gain.shape:
        raise MeasurementError("the loop gain needs at least three frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("the loop gain holds a zero or a value that is not finite")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.1f} deg: not negative feedback")

    level = np.log10(np.abs(gain))
    log_frequency = np.log10(frequency)
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(index) == 0:
        raise MeasurementError("|T| never crosses unity in the swept band")

    margins = []
    for k in index:
        share = level[k] / (level[k] - level[k + 1])
        crossing = log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])
        phase_there = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180 + phase_there, 10**crossing))
    return min(margins)


def measure(directory):
    voltage = read_table(os.path.join(directory, VOLTAGE_FILE), ["frequency", "vs_re", "vs_im", "vg_re", "vg_im"])
    current = read_table(os.path.join(directory, CURRENT_FILE), ["frequency", "is_re", "is_im", "ig_re", "ig_im"])

    frequency = voltage["frequency"]
    if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"], rtol=1e-9):
        raise MeasurementError("the two injection runs do not share one frequency grid")

    gain = loop_gain(voltage_ratio(voltage), current_ratio(current))
    return phase_margin(frequency, gain)


def report(directory):
    margin, unity = measure(directory)
    if not (np.isfinite(margin) and np.isfinite(unity)):
        raise MeasurementError("the phase margin or its frequency is not finite")
    emit("pm_deg", margin)
    emit("ugf_hz", unity)


def main():
    return run_post("loop", report)


if __name__ == "__main__":
    sys.exit(main())
