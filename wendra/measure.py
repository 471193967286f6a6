"""Figures from simulator output: PCE, crossings, peaks and ranges."""

import math
import os
import re
import sys

import numpy as np


class MeasurementError(RuntimeError):
    pass


# WRDATA TABLES

def read_table(path, names=None, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0].split()
    if any(_is_number(word) for word in header):
        raise MeasurementError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    if len(rows) < min_rows:
        raise MeasurementError(f"{path} has {len(rows)} rows, fewer than {min_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    if names:
        missing = [name for name in names if name.lower() not in table]
        if missing:
            raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: its first column does not rise")
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# TIME AVERAGES

def average(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal, with interpolated ends."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def last_cycles(t, cycles, frequency):
    stop = float(t[-1])
    start = stop - cycles / frequency
    if start < t[0]:
        raise MeasurementError(f"the record holds fewer than {cycles} cycles")
    return start, stop


# POWER AND EFFICIENCY

def pin_power(t, v_p, i_p, v_n, i_n, start, stop):
    """Power into the two RF pins, currents flowing into the pins."""
    return average(t, v_p * i_p + v_n * i_n, start, stop)


def load_power(t, vout, rload, cstore, start, stop):
    """Power into the load, plus the energy change of the storage capacitor over the window."""
    resistive = average(t, vout**2 / rload, start, stop)
    v_start = np.interp(start, t, vout)
    v_stop = np.interp(stop, t, vout)
    stored = 0.5 * cstore * (v_stop**2 - v_start**2) / (stop - start)
    return resistive + stored


def efficiency(p_out, p_in):
    if not p_in > 0:
        raise MeasurementError(f"input power {p_in:.4g} W is not positive")
    return p_out / p_in


def dbm(watts):
    if not watts > 0:
        raise MeasurementError(f"power {watts:.4g} W is not positive")
    return 10 * math.log10(watts / 1e-3)


# CROSSINGS

def crossings(t, y, level, edge):
    """Times at which y crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = y > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) * (t[index + 1] - t[index]) / (y1 - y0)


def first_crossing(t, y, level, edge, after=None):
    times = crossings(t, y, level, edge)
    if after is not None:
        times = times[times > after]
    if len(times) == 0:
        raise MeasurementError(f"no {edge} through {level:.4g}")
    return float(times[0])


def value_at(t, y, when):
    return float(np.interp(when, t, y))


# CURVES

def peak(x, y):
    """Largest y of a sampled curve and the x where it stands."""
    x, y = _curve(x, y)
    index = int(np.argmax(y))
    return float(x[index]), float(y[index])


def vertex(x, y):
    """Peak of a sampled curve refined by the parabola through the largest sample and its neighbours."""
    x, y = _curve(x, y)
    index = int(np.argmax(y))
    if index == 0 or index == len(y) - 1:
        raise MeasurementError("the peak lies at the end of the sweep")
    x0, x1, x2 = x[index - 1:index + 2]
    y0, y1, y2 = y[index - 1:index + 2]
    a, b, c = np.polyfit([x0, x1, x2], [y0, y1, y2], 2)
    if a >= 0:
        return float(x1), float(y1)
    where = float(np.clip(-b / (2 * a), x0, x2))
    return where, float(np.polyval([a, b, c], where))


def band(x, y, share):
    """Ends of the contiguous span around the peak where y holds at least share of the peak.

    The ends are interpolated between samples. A curve that still holds the
    share at the first or last sample has no measured end, which fails.
    """
    x, y = _curve(x, y)
    index = int(np.argmax(y))
    floor = share * y[index]
    low = index
    while low > 0 and y[low - 1] >= floor:
        low -= 1
    high = index
    while high < len(y) - 1 and y[high + 1] >= floor:
        high += 1
    if low == 0 or high == len(y) - 1:
        raise MeasurementError("the curve does not fall below the band on both sides of its peak")
    x_low = np.interp(floor, [y[low - 1], y[low]], [x[low - 1], x[low]])
    x_high = np.interp(floor, [y[high + 1], y[high]], [x[high + 1], x[high]])
    return float(x_low), float(x_high)


def dynamic_range(p_dbm, pce, share=0.8):
    """Pmax/Pmin, as a plain ratio, of the span where PCE holds share of its peak."""
    low, high = band(p_dbm, pce, share)
    return 10 ** ((high - low) / 10)


def level_crossing(x, y, level):
    """The first x, rising along x, at which y reaches level, interpolated."""
    x, y = _curve(x, y)
    above = np.nonzero(y >= level)[0]
    if len(above) == 0:
        raise MeasurementError(f"the curve never reaches {level:.4g}")
    index = int(above[0])
    if index == 0:
        raise MeasurementError(f"the curve starts above {level:.4g}; extend it downwards")
    return float(np.interp(level, [y[index - 1], y[index]], [x[index - 1], x[index]]))


def interpolate(x, y, where):
    x, y = _curve(x, y)
    if not x[0] <= where <= x[-1]:
        raise MeasurementError(f"{where:.4g} lies outside the curve, {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(where, x, y))


def _curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 3:
        raise MeasurementError("a curve needs at least three points, as many in x as in y")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasurementError("a curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("a curve's x must rise")
    return x, y


# PRINTED FIGURES

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def parse_figures(text):
    """Read 'name = value' lines; a line that names a figure but gives no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"unreadable figure: {line.strip()}") from error
    return figures


def read_plan(path, who, keys, planned, written, unit):
    """A deck's own count of its work, one 'name = value' line each: what it meant to write
    (planned) and what it wrote (written), among keys. Fails on a missing file, an unreadable
    line, a missing key, or fewer written than planned."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{who} left no plan: {error}") from error
    plan = {}
    for line in lines:
        figures = parse_figures(line)
        if len(figures) != 1:
            raise MeasurementError(f"{path}: unreadable line {line.strip()!r}")
        plan.update(figures)
    missing = [key for key in keys if key not in plan]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if plan[planned] < 1 or plan[written] != plan[planned]:
        raise MeasurementError(f"{who} wrote {plan[written]:g} of the {plan[planned]:g} {unit} it meant to write")
    return plan


def emit(name, value, digits=4):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# POST COMMANDS

def run_post(name, bench):
    """Run one bench's post in the run folder that signoff names; exit status for sys.exit."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        bench(directory)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
