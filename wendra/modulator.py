"""Reflection at the antenna port in each MOD state, from the modulator deck's record."""

import math
import os
import sys

import numpy as np

from wendra import measure
from wendra.measure import MeasurementError, emit

FREQUENCY = 433e6
SOURCE_OHM = 50.0
WINDOW_CYCLES = 100
SAMPLES_PER_CYCLE = 64
GAMMA_SETTLE = 0.03  # complex change of gamma between a window's halves that still counts as settled
STOP_TOLERANCE = 1e-12
COLUMNS = ["time", "vrfp", "irfp", "vrfn", "irfn", "vap", "van", "imodp", "imodn", "vout", "vmod"]
PLAN_NAMES = ["points_planned", "points_written", "retries", "record_stop", "switch_time"]


# FUNDAMENTALS

def phasor(t, y, start, cycles, frequency=FREQUENCY):
    """Complex amplitude of y at frequency over whole cycles from start, y = Re(A exp(j w t))."""
    if cycles < 1 or cycles != int(cycles):
        raise MeasurementError(f"a phasor needs a whole number of cycles, not {cycles}")
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    count = int(cycles) * SAMPLES_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) / (SAMPLES_PER_CYCLE * frequency)
    values = np.interp(grid, t, y)
    return complex(2 * np.mean(values * np.exp(-2j * math.pi * frequency * grid)))


def reflection(v_port, i_port, reference=SOURCE_OHM):
    if i_port == 0:
        raise MeasurementError("the port current's fundamental is zero")
    impedance = v_port / i_port
    return (impedance - reference) / (impedance + reference)


# ONE STATE

def state(table, start, cycles):
    """Gamma at the antenna port, the modulator's admittance and the pin powers over one window."""
    t = table["time"]
    v_port = phasor(t, table["vap"] - table["van"], start, cycles)
    i_port = phasor(t, 0.5 * (table["irfp"] - table["irfn"]), start, cycles)
    v_mod = phasor(t, table["vrfp"] - table["vrfn"], start, cycles)
    i_mod = phasor(t, 0.5 * (table["imodp"] - table["imodn"]), start, cycles)
    if v_mod == 0:
        raise MeasurementError("the modulator's voltage has no fundamental")
    stop = start + cycles / FREQUENCY
    p_pins = measure.pin_power(t, table["vrfp"], table["irfp"], table["vrfn"], table["irfn"], start, stop)
    p_mod = measure.pin_power(t, table["vrfp"], table["imodp"], table["vrfn"], table["imodn"], start, stop)
    return {
        "gamma": reflection(v_port, i_port),
        "c_mod": (i_mod / v_mod).imag / (2 * math.pi * FREQUENCY),
        "p_pins": p_pins,
        "p_mod": p_mod,
        "vout": measure.average(t, table["vout"], start, stop),
    }


def settled_state(table, end, cycles, name):
    """A state read over the last cycles before end, which must agree with itself across its halves."""
    start = end - cycles / FREQUENCY
    half = cycles // 2
    first = state(table, start, half)
    second = state(table, start + half / FREQUENCY, half)
    change = abs(second["gamma"] - first["gamma"])
    if change > GAMMA_SETTLE:
        raise MeasurementError(f"gamma in the {name} state moves by {change:.3f} across its window: not settled")
    return state(table, start, cycles)


def mod_levels(table, switch, stop):
    """MOD must sit low before the switch time and high after it, against the rail."""
    t = table["time"]
    before = t < switch
    after = t > switch + 0.1 * (stop - switch)
    if not np.any(before) or not np.any(after):
        raise MeasurementError("the record does not span both MOD states")
    rail = measure.average(t, table["vout"], t[0], stop)
    if np.max(table["vmod"][before]) > 0.2 * rail:
        raise MeasurementError("MOD is not low in the harvest state")
    if np.min(table["vmod"][after]) < 0.8 * rail:
        raise MeasurementError("MOD is not high in the reflect state")


# BENCH

def record(folder):
    plan = measure.read_plan(os.path.join(folder, "modulator_plan"), "modulator: the deck", PLAN_NAMES,
                             "points_planned", "points_written", "points")
    table = measure.read_table(os.path.join(folder, "modulator.dat"), COLUMNS)
    end = float(table["time"][-1])
    if abs(end - plan["record_stop"]) > STOP_TOLERANCE:
        raise MeasurementError(f"the record ends at {end:.6g} s, short of its run's end at {plan['record_stop']:.6g} s")
    return table, plan


def figures(table, switch, stop, cycles=WINDOW_CYCLES):
    mod_levels(table, switch, stop)
    harvest = settled_state(table, switch, cycles, "harvest")
    reflect = settled_state(table, stop, cycles, "reflect")
    if not harvest["p_pins"] > 0:
        raise MeasurementError("the pins take no power in the harvest state")
    return {
        "gamma_harvest": abs(harvest["gamma"]),
        "gamma_reflect": abs(reflect["gamma"]),
        "delta_gamma": abs(reflect["gamma"] - harvest["gamma"]),
        "phase_harvest_deg": math.degrees(np.angle(harvest["gamma"])),
        "phase_reflect_deg": math.degrees(np.angle(reflect["gamma"])),
        "delta_c_ff": 1e15 * (reflect["c_mod"] - harvest["c_mod"]),
        "c_off_ff": 1e15 * harvest["c_mod"],
        "p_pins_harvest_uw": 1e6 * harvest["p_pins"],
        "p_pins_reflect_uw": 1e6 * reflect["p_pins"],
        "reflect_kept_pct": 100 * reflect["p_pins"] / harvest["p_pins"],
        "off_share_pct": 100 * harvest["p_mod"] / harvest["p_pins"],
        "vout_harvest_v": harvest["vout"],
        "vout_reflect_v": reflect["vout"],
    }


def modulator(folder):
    table, plan = record(folder)
    for name, value in figures(table, plan["switch_time"], plan["record_stop"]).items():
        emit(name, value)
    emit("retries", plan["retries"])


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m wendra.modulator", file=sys.stderr)
        return 2
    return measure.run_post("modulator", modulator)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
