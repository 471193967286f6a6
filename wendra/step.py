import os
import sys

import numpy as np

from wendra import measure, rf
from wendra.rf import FREQUENCY
from wendra.measure import MeasurementError, emit

DATA_FILE = "step.dat"
COLUMNS = ["time", "vout", "load"]
BAND = 1e-3              # settling band about the settled VOUT
TAIL = 0.4e-6            # the settled VOUT is the mean of the last TAIL before the next edge
GUARD = 10e-9            # the tail stops this far ahead of an edge, clear of the ramp and one RF period
DRIFT = 0.2e-3           # largest change of VOUT between the two halves of the tail


# CYCLE AVERAGE

def cycle_average(t, y, period=1 / FREQUENCY):
    """Mean of y over one period, placed at the centre of that period.

    The RF ripple on VOUT is about as large as the load step itself, so every
    level, peak and crossing is taken on this average, never on the raw record.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t[-1] - t[0] <= period:
        raise MeasurementError("the record is shorter than one RF period")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))

    def area_at(when):
        index = np.clip(np.searchsorted(t, when, side="right") - 1, 0, len(t) - 2)
        span = when - t[index]
        slope = (y[index + 1] - y[index]) / (t[index + 1] - t[index])
        return area[index] + y[index] * span + 0.5 * slope * span**2

    ends = t[t >= t[0] + period]
    return ends - period / 2, (area_at(ends) - area_at(ends - period)) / period


# LOAD EDGES

def edges(t, load):
    """Times at which the added load passes half way in and half way out."""
    added = measure.crossings(t, load, 0.5, "rise")
    removed = measure.crossings(t, load, 0.5, "fall")
    if len(added) != 1 or len(removed) != 1:
        raise MeasurementError(f"the load steps in {len(added)} and out {len(removed)} times, not once each")
    if not added[0] < removed[0]:
        raise MeasurementError("the load is removed before it is added")
    return float(added[0]), float(removed[0])


# SETTLED LEVELS

def settled(t, vout, since, stop):
    """Mean VOUT over the last TAIL before stop; a tail that drifts or leaves the band fails."""
    start = stop - TAIL
    if start <= since:
        raise MeasurementError(f"the window of {1e9 * (stop - since):.4g} ns is shorter than the tail")
    if start < t[0]:
        raise MeasurementError("the record starts inside the first tail")
    level = measure.average(t, vout, start, stop)
    middle = start + TAIL / 2
    drift = measure.average(t, vout, middle, stop) - measure.average(t, vout, start, middle)
    if abs(drift) > DRIFT:
        raise MeasurementError(f"VOUT still moves by {1e3 * drift:.3g} mV over the tail before {1e6 * stop:.4g} us")
    inside = (t >= start) & (t <= stop)
    if np.max(np.abs(vout[inside] - level)) > BAND:
        raise MeasurementError(f"VOUT leaves the band in the tail before {1e6 * stop:.4g} us")
    return level


def response(t, vout, edge, stop, falling):
    """Settled VOUT after the edge, excursion beyond it against the step, and settling time."""
    level = settled(t, vout, edge, stop)
    window = (t > edge) & (t <= stop)
    times = t[window]
    error = vout[window] - level
    sign = -1 if falling else 1
    excursion = float(np.max(sign * error))

    outside = np.nonzero(np.abs(error) > BAND)[0]
    if len(outside) == 0:
        return level, excursion, 0.0
    last = int(outside[-1])
    if last == len(times) - 1:
        raise MeasurementError(f"VOUT is outside the band at {1e6 * stop:.4g} us")
    distance = np.abs(error[last:last + 2]) - BAND
    share = distance[0] / (distance[0] - distance[1])
    entry = times[last] + share * (times[last + 1] - times[last])
    return level, excursion, float(entry - edge)


# RUN FOLDER

def measure_step(directory):
    plan = rf.read_plan(directory, "step")
    table = rf.checked_table(os.path.join(directory, DATA_FILE), COLUMNS, plan["record_stop"])
    added, removed = edges(table["time"], table["load"])
    t, vout = cycle_average(table["time"], table["vout"])

    before = settled(t, vout, t[0], added - GUARD)
    heavy, under, down_time = response(t, vout, added, removed - GUARD, falling=True)
    back, over, up_time = response(t, vout, removed, float(t[-1]), falling=False)
    if not heavy < before:
        raise MeasurementError("VOUT does not fall when the load is added")
    if not back > heavy:
        raise MeasurementError("VOUT does not rise when the load is removed")
    return {
        "vout_100k_v": before,
        "vout_50k_v": heavy,
        "vout_back_v": back,
        "down_under_mv": 1e3 * under,
        "down_settle_ns": 1e9 * down_time,
        "up_over_mv": 1e3 * over,
        "up_settle_ns": 1e9 * up_time,
        "points_planned": plan["points_planned"],
        "retries": plan["retries"],
    }


def report(directory):
    for name, value in measure_step(directory).items():
        emit(name, value, digits=5 if name.endswith("_v") else 4)


def main():
    return measure.run_post("step", report)


if __name__ == "__main__":
    sys.exit(main())
