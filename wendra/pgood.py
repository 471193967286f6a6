import os
import sys

import numpy as np

from wendra.measure import MeasurementError, crossings, emit, first_crossing, read_table, run_post, value_at

DATA_FILE = "pgood.dat"
SLOW_FILE = "slow.dat"
RAMP = ["v(vramp)", "v(reframp)", "v(pgramp)", "v(tapramp)", "v(xdivramp.bot)"]
LATE = ["v(vlate)", "v(reflate)", "v(pglate)", "v(taplate)", "v(xdivlate.bot)"]
SLOW = ["v(vslow)", "v(refslow)", "v(pgslow)"]
NOREF = ["v(vnoref)", "v(refnoref)", "v(pgnoref)"]

VALID_VOUT = 0.6         # PG is judged from here up; below it the logic has no drive
SWITCH_VOUT = 0.9        # gate drive of the on-resistance sample
SETTLED_SHARE = 0.99     # the late reference counts as settled at 99% of the bench reference
HOLD_AFTER = 20e-6       # record that must follow the settled late reference
TAP_LOW = 7 / 14         # TAP/VOUT with the bottom segment shorted
TAP_HIGH = 9 / 16        # TAP/VOUT with it in circuit
RATIO_TOLERANCE = 0.05
TOP_VOUT = 1.9           # the slow ramps must reach the clamp level
FALL_TOLERANCE = 0.02    # slow run's fall against the threshold run's, on VOUT
ABSENT_VREF = 0.01       # highest VREF of the run without a reference


def pg_high(vout, pg):
    return pg > vout / 2


# THRESHOLDS

def thresholds(t, vout, pg):
    """VOUT at the first PG rise through VOUT/2, and at the first fall after it."""
    start = first_crossing(t, vout, VALID_VOUT, "rise")
    if pg_high(value_at(t, vout, start), value_at(t, pg, start)):
        raise MeasurementError(f"PG is already high at {VALID_VOUT} V of VOUT")
    excess = pg - vout / 2
    rise = first_crossing(t, excess, 0, "rise", after=start)
    fall = first_crossing(t, excess, 0, "fall", after=rise)
    return value_at(t, vout, rise), value_at(t, vout, fall)


# LATE REFERENCE

def late_reference_held(t, vout, vref, pg, reference):
    """1 if PG stays low from VALID_VOUT to the end while VREF comes up late, 0 if it ever rises."""
    if not vref[0] < 0.1 * reference:
        raise MeasurementError(f"the late reference starts at {vref[0]:.3g} V, not near 0")
    settled = first_crossing(t, vref, SETTLED_SHARE * reference, "rise")
    if t[-1] - settled < HOLD_AFTER:
        raise MeasurementError(f"the record ends {1e6 * (t[-1] - settled):.3g} us after the reference settled")
    start = first_crossing(t, vout, VALID_VOUT, "rise")
    if not start < settled:
        raise MeasurementError("VOUT comes up after the reference: not a late-reference case")
    window = t >= start
    return 0 if np.any(pg_high(vout[window], pg[window])) else 1


# SLOW RAMPS

def check_slow_ramp(t, vout, name):
    """The run must go from below VALID_VOUT up past TOP_VOUT and back below VALID_VOUT + 0.1 V."""
    top = int(np.argmax(vout))
    if vout[top] < TOP_VOUT:
        raise MeasurementError(f"the {name} run peaks at {vout[top]:.3g} V, below {TOP_VOUT} V")
    if not vout[0] < VALID_VOUT:
        raise MeasurementError(f"the {name} run starts at {vout[0]:.3g} V")
    if not vout[-1] < VALID_VOUT + 0.1:
        raise MeasurementError(f"the {name} run ends at {vout[-1]:.3g} V, not back down near {VALID_VOUT} V")
    return top


def top_held(t, vout, vref, pg, reference, fall):
    """1 if PG rises on the way up and stays high until VOUT is back down at the falling threshold.

    The first fall after the rise must come on the way down, within FALL_TOLERANCE of the
    threshold run's falling threshold. A PG that never rises, drops early or never falls reads 0.
    """
    if not np.allclose(vref, reference, atol=1e-3):
        raise MeasurementError("the slow run's reference is not steady")
    top = check_slow_ramp(t, vout, "slow")
    start = first_crossing(t, vout, VALID_VOUT, "rise")
    if pg_high(value_at(t, vout, start), value_at(t, pg, start)):
        return 0
    excess = pg - vout / 2
    rises = crossings(t, excess, 0, "rise")
    rises = rises[rises > start]
    if len(rises) == 0 or rises[0] > t[top]:
        return 0
    falls = crossings(t, excess, 0, "fall")
    falls = falls[falls > rises[0]]
    if len(falls) == 0 or falls[0] < t[top]:
        return 0
    return 1 if abs(value_at(t, vout, falls[0]) - fall) <= FALL_TOLERANCE else 0


def no_reference_low(t, vout, vref, pg):
    """1 if PG never rises from VALID_VOUT up and back down while VREF is held at 0."""
    if np.max(np.abs(vref)) > ABSENT_VREF:
        raise MeasurementError(f"the run without a reference has VREF up to {np.max(np.abs(vref)):.3g} V")
    check_slow_ramp(t, vout, "no-reference")
    window = vout >= VALID_VOUT
    return 0 if np.any(pg_high(vout[window], pg[window])) else 1


def slow_figures(path, reference, fall):
    table = read_table(path, ["time"] + SLOW + NOREF)
    t = table["time"]
    vout, vref, pg = (table[name] for name in SLOW)
    held = top_held(t, vout, vref, pg, reference, fall)
    vout, vref, pg = (table[name] for name in NOREF)
    return {"pg_top_held": held, "pg_noref_low": no_reference_low(t, vout, vref, pg)}


# SWITCH RESISTANCE

def check_tap(vout, tap, expected, where):
    """A divider far off its ratio means a false operating point, not a measurement."""
    ratio = tap / vout
    if abs(ratio / expected - 1) > RATIO_TOLERANCE:
        raise MeasurementError(f"TAP/VOUT is {ratio:.4g} {where}, expected {expected:.4g}")


def bottom_ratio(tap, bottom):
    """Voltage across the bottom segment over that across the middle one."""
    return bottom / (tap - bottom)


def switch_share(ratio_on, ratio_off):
    """R_on over the bottom segment, from the bottom ratio with the switch on and off.

    With the switch on, the segment is R_bot parallel R_on, so ratio_on/ratio_off
    = R_on/(R_bot + R_on).
    """
    if not 0 < ratio_on < ratio_off:
        raise MeasurementError(f"bottom ratios {ratio_on:.4g} (on) and {ratio_off:.4g} (off) are not ordered")
    x = ratio_on / ratio_off
    return x / (1 - x)


def switch_on_sample(t, vout, pg, tap, bottom, before):
    """The last point at SWITCH_VOUT, with PG low, before the given time."""
    index = np.nonzero((vout > SWITCH_VOUT - 2e-3) & (t < before))[0]
    if len(index) == 0:
        raise MeasurementError(f"the late run never holds VOUT at {SWITCH_VOUT} V")
    last = index[-1]
    if pg_high(vout[last], pg[last]):
        raise MeasurementError("PG is high at the switch sample")
    check_tap(vout[last], tap[last], TAP_LOW, "with the switch on")
    return bottom_ratio(tap[last], bottom[last])


def switch_off_sample(vout, pg, tap, bottom):
    """The highest VOUT of the ramp run, where PG is high and the switch open."""
    top = int(np.argmax(vout))
    if not pg_high(vout[top], pg[top]):
        raise MeasurementError("PG is low at the top of the ramp")
    check_tap(vout[top], tap[top], TAP_HIGH, "with the switch open")
    return bottom_ratio(tap[top], bottom[top])


# RUN FOLDER

def measure(directory):
    table = read_table(os.path.join(directory, DATA_FILE), ["time"] + RAMP + LATE)
    t = table["time"]
    vout, reframp, pg, tap, bottom = (table[name] for name in RAMP)
    vlate, reflate, pglate, taplate, bottomlate = (table[name] for name in LATE)

    reference = float(np.median(reframp))
    if not np.allclose(reframp, reference, atol=1e-3):
        raise MeasurementError("the ramp run's reference is not steady")
    rise, fall = thresholds(t, vout, pg)
    held = late_reference_held(t, vlate, reflate, pglate, reference)

    arrival = first_crossing(t, reflate, 0.1 * reference, "rise")
    ratio_on = switch_on_sample(t, vlate, pglate, taplate, bottomlate, before=arrival)
    ratio_off = switch_off_sample(vout, pg, tap, bottom)
    share = switch_share(ratio_on, ratio_off)
    figures = {"rise_v": rise, "hyst_v": rise - fall, "fall_v": fall, "late_vref_pg_low": held,
               "ron_share_pct": 100 * share}
    figures.update(slow_figures(os.path.join(directory, SLOW_FILE), reference, fall))
    return figures


def report(directory):
    for name, value in measure(directory).items():
        emit(name, value)


def main():
    return run_post("pgood", report)


if __name__ == "__main__":
    sys.exit(main())
