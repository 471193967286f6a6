"""Figures of the RF benches, from the points that their decks write."""

import glob
import os
import sys

import numpy as np

from wendra import measure
from wendra.measure import MeasurementError, emit

FREQUENCY = 433e6
AVERAGED_CYCLES = 200
DRIFT_CYCLES = 20
COLUMNS = ["time", "vrfp", "irfp", "vrfn", "irfn", "vout", "pav", "rl", "cs"]
STRESS_COLUMNS = ["vrfp", "vrfn", "vout", "vgp1", "vgp2", "vgate"]
SWITCH_COLUMNS = ["vswp", "vswn", "vmsg"]
OXIDE_RATING_V = 1.95
CREEP_BOUND_V = 0.010  # a point whose VOUT moves more across its averaged window was preset wrong
STOP_TOLERANCE = 1e-12
PLAN_NAMES = ["points_planned", "points_written", "retries", "record_stop"]


# WHAT A DECK WROTE

def read_plan(folder, name):
    """The plan that a deck writes after its runs: the points it meant to write, the points it
    wrote, how many runs it repeated, and where its records stop. Fails unless every point was written."""
    return measure.read_plan(os.path.join(folder, f"{name}_plan"), f"{name}: the deck", PLAN_NAMES,
                             "points_planned", "points_written", "points")


def checked_table(path, names, stop):
    """A point's record, which must run to the deck's stop time."""
    table = measure.read_table(path, names)
    end = float(table["time"][-1])
    if abs(end - stop) > STOP_TOLERANCE:
        raise MeasurementError(f"{path} ends at {end:.6g} s, short of its run's end at {stop:.6g} s")
    return table


# ONE OPERATING POINT

def operating_point(path):
    """Available power, pin power, load power, PCE, match efficiency and VOUT of one point."""
    return point_of(measure.read_table(path, COLUMNS))


def point_of(table):
    t = table["time"]
    start, stop = measure.last_cycles(t, AVERAGED_CYCLES, FREQUENCY)

    pav_dbm = float(table["pav"][-1])
    rload = float(table["rl"][-1])
    cstore = float(table["cs"][-1])
    p_available = 1e-3 * 10 ** (pav_dbm / 10)
    p_pins = measure.pin_power(t, table["vrfp"], table["irfp"], table["vrfn"], table["irfn"], start, stop)
    p_load = measure.load_power(t, table["vout"], rload, cstore, start, stop)
    vout = measure.average(t, table["vout"], start, stop)
    edge = DRIFT_CYCLES / FREQUENCY
    drift = measure.average(t, table["vout"], stop - edge, stop) - measure.average(t, table["vout"], start, start + edge)
    if abs(drift) > CREEP_BOUND_V:
        raise MeasurementError(
            f"VOUT creeps by {1e3 * drift:.1f} mV across the averaged window at {pav_dbm:g} dBm, "
            f"more than {1e3 * CREEP_BOUND_V:g} mV: the point is not settled")
    return {
        "pav_dbm": pav_dbm,
        "p_pins": p_pins,
        "p_load": p_load,
        "pce": measure.efficiency(p_load, p_pins),
        "match": p_pins / p_available,
        "vout": vout,
        "drift": drift,
    }


def sweep(folder, prefix, plan, names=COLUMNS):
    """Operating points of a sweep in rising available power, with the tables they came from.

    The deck's plan (read_plan) gives how many points there must be and where each record stops."""
    paths = sorted(glob.glob(os.path.join(folder, f"{prefix}_[0-9]*")))
    if len(paths) != plan["points_planned"]:
        raise MeasurementError(f"{len(paths)} {prefix} records in {folder}, where the deck planned {plan['points_planned']:g}")
    tables = [checked_table(path, names, plan["record_stop"]) for path in paths]
    points = [point_of(table) for table in tables]
    order = np.argsort([point["pav_dbm"] for point in points], kind="stable")
    points = [points[k] for k in order]
    tables = [tables[k] for k in order]
    powers = [point["pav_dbm"] for point in points]
    if len(set(powers)) != len(powers):
        raise MeasurementError(f"{prefix} repeats an available power")
    return points, tables


def searched_peak(powers, values, name):
    """Largest sample of a searched curve and the power where it stands. A search stops once
    its best level has a point 1 dB either side, so a best point without both has not been
    shown to be the peak."""
    where, best = measure.peak(powers, values)
    for side, word in ((-1, "below"), (1, "above")):
        if not np.any(np.abs(np.asarray(powers) - (where + side)) < 1e-6):
            raise MeasurementError(f"{name}: the best point, {where:g} dBm, has no point 1 dB {word} it")
    return where, best


def bracketed(powers, where, name):
    """Fails unless written points stand within 1 dB of each other either side of where."""
    powers = np.asarray(powers)
    below = powers[powers <= where + 1e-9]
    above = powers[powers >= where - 1e-9]
    if len(below) == 0 or len(above) == 0 or above.min() - below.max() > 1 + 1e-6:
        raise MeasurementError(f"{name}: no two points 1 dB apart either side of {where:.4g} dBm")


def swept(plan):
    """Whether a pce deck ran its whole sweep (1) or its peak search (0), as its plan says."""
    mode = plan.get("sweep")
    if mode not in (0, 1):
        raise MeasurementError(f"the pce plan gives sweep = {mode}, not 0 or 1")
    return mode == 1


def emit_plan(plan):
    emit("points_planned", plan["points_planned"])
    emit("retries", plan["retries"])


def column(points, key):
    return np.array([point[key] for point in points])


# BENCHES

def function_record(folder):
    """The function deck's one record, checked against its plan, and the plan."""
    plan = read_plan(folder, "function")
    return checked_table(os.path.join(folder, "function.dat"), COLUMNS, plan["record_stop"]), plan


def function(folder):
    table, plan = function_record(folder)
    point = point_of(table)
    emit("vout_v", point["vout"])
    emit("pce_pct", 100 * point["pce"])
    emit("match_eff_pct", 100 * point["match"])
    emit("p_pins_uw", 1e6 * point["p_pins"])
    emit("vout_drift_mv", 1e3 * point["drift"])
    emit_plan(plan)


def pce(folder):
    plan = read_plan(folder, "pce")
    whole = swept(plan)
    points, tables = sweep(folder, "pce", plan, COLUMNS + STRESS_COLUMNS)
    powers = column(points, "pav_dbm")
    efficiencies = 100 * column(points, "pce")
    if whole:
        where, best = measure.peak(powers, efficiencies)
        if where in (powers[0], powers[-1]):
            raise MeasurementError(f"the best point, {where:g} dBm, lies at the end of the sweep")
    else:
        where, best = searched_peak(powers, efficiencies, "pce")
    emit("peak_pce_pct", best)
    emit("peak_pav_dbm", where)
    emit("vout_at_peak_v", measure.interpolate(powers, column(points, "vout"), where))
    for point in points:
        emit(f"pce_{tag(point['pav_dbm'])}_pct", 100 * point["pce"])
    emit_drift(points)

    # device stress up to 0 dBm, which only the whole sweep reaches
    if whole:
        stresses = emit_stress(tables)
        emit_rating(powers, [max(stress.values()) for stress in stresses])
    emit_plan(plan)


def sense(folder):
    plan = read_plan(folder, "sense")
    points, _ = sweep(folder, "sense", plan)
    powers = column(points, "pav_dbm")
    emit("pav_dbm", measure.level_crossing(powers, column(points, "vout"), 1.0))
    above = int(np.nonzero(column(points, "vout") >= 1.0)[0][0])
    emit("bracket_db", powers[above] - powers[above - 1])
    emit_drift(points)
    emit_plan(plan)


def emit_drift(points):
    """Largest change of VOUT across the averaged window of any point, first 20 cycles to last 20."""
    emit("settle_drift_mv", 1e3 * max(abs(point["drift"]) for point in points))


def ratio(folder):
    plan = read_plan(folder, "ratio")
    peer, _ = sweep(folder, "fx", plan)
    own, _ = sweep(folder, "sb", plan)
    powers = column(peer, "pav_dbm")
    if not np.array_equal(powers, column(own, "pav_dbm")):
        raise MeasurementError("the peer's and the own rectifier's records are not at the same levels")
    peer_pce = column(peer, "pce")
    own_curve = column(own, "pce")
    _, peer_best = searched_peak(powers, peer_pce, "ratio, peer")
    peer_peak, _ = measure.vertex(powers, peer_pce)
    where = peer_peak + 6
    bracketed(powers, where, "ratio")
    _, own_best = searched_peak(powers, own_curve, "ratio, own rectifier")
    own_pce = measure.interpolate(powers, own_curve, where)
    emit("pce_ratio", own_pce / measure.interpolate(powers, peer_pce, where))
    emit("peer_peak_dbm", peer_peak)
    emit("peer_peak_pce_pct", 100 * peer_best)
    emit("own_peak_pce_pct", 100 * own_best)
    emit("own_pce_at_6db_pct", 100 * own_pce)
    emit_plan(plan)


def clamp(folder):
    plan = read_plan(folder, "clamp")
    if "settled_stop" not in plan:
        raise MeasurementError("the clamp plan lacks settled_stop")
    tables = []
    peaks = []
    for storage, suffix in (("100p", ""), ("20p", "_20p")):
        table = checked_table(os.path.join(folder, f"clamp_{storage}"), ["time"] + STRESS_COLUMNS + SWITCH_COLUMNS,
                              plan["record_stop"])
        t = table["time"]
        peaks.append(float(np.max(table["vout"])))
        start, stop = measure.last_cycles(t, AVERAGED_CYCLES, FREQUENCY)
        emit(f"vout_end{suffix}_v", measure.average(t, table["vout"], start, stop))
        tables.append(table)
    settled = checked_table(os.path.join(folder, "clamp_settled"), ["time"] + STRESS_COLUMNS + SWITCH_COLUMNS,
                            plan["settled_stop"])
    start, stop = measure.last_cycles(settled["time"], AVERAGED_CYCLES, FREQUENCY)
    level = measure.average(settled["time"], settled["vout"], start, stop)
    emit("vout_settled_v", level)
    emit("vout_max_v", max(peaks[0], level))
    emit("vout_max_20p_v", max(peaks[1], level))
    emit_stress(tables)
    emit_switch_stress(tables)
    emit_plan(plan)


def startup(folder):
    plan = read_plan(folder, "startup")
    table = checked_table(os.path.join(folder, "startup"), ["time", "vout", "pg"], plan["record_stop"])
    t = table["time"]
    margin = table["pg"] - 0.5 * table["vout"]
    rises = measure.crossings(t, margin, 0.0, "rise")
    if margin[-1] <= 0 or len(rises) == 0:
        raise MeasurementError("power-good is not high at the end of the start-up record")
    # a glitch while the rail is still low does not count: PG must rise and stay high
    rise = float(rises[-1])
    emit("t_pgood_us", 1e6 * rise)
    emit("pg_rises", len(rises))
    emit("vout_at_pgood_v", measure.value_at(t, table["vout"], rise))
    share, valid = pg_share(t, table["vout"], table["pg"])
    emit("pg_share_max", share)
    emit("vout_pg_valid_v", valid)
    emit_plan(plan)


# POWER-GOOD WHILE THE RAIL RISES

SHARE_FROM_V = 0.5
SHARE_TO_V = 0.85  # the lowest rising threshold that the specification allows
VALID_SHARE = 0.1


def pg_share(t, vout, pg):
    """Largest PG/VOUT while VOUT first climbs from SHARE_FROM_V to SHARE_TO_V, and the VOUT
    above which PG stays under VALID_SHARE of VOUT until then."""
    start = measure.first_crossing(t, vout, SHARE_FROM_V, "rise")
    stop = measure.first_crossing(t, vout, SHARE_TO_V, "rise")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    rails = np.interp(times, t, vout)
    share = float(np.max(np.interp(times, t, pg) / rails))

    # PG is judged against VOUT only where the rail has some voltage, so a sample on a rail
    # under 1 mV counts as invalid.
    early = t < stop
    invalid = early & ~(pg <= VALID_SHARE * np.maximum(vout, 1e-3))
    valid = float(np.max(vout[: np.nonzero(invalid)[0][-1] + 1])) if np.any(invalid) else 0.0
    return share, valid


def tag(pav_dbm):
    return f"m{-pav_dbm:g}dbm" if pav_dbm < 0 else f"{pav_dbm:g}dbm"


# DEVICE STRESS

def emit_stress(tables):
    """Largest |VGS|, |VGD| and |VDS| of the rectifier's devices and the clamp over the given
    records; returns each record's figures."""
    stresses = [device_stress(table) for table in tables]
    worst = {}
    for stress in stresses:
        for name, value in stress.items():
            worst[name] = max(worst.get(name, 0.0), value)
    for name in sorted(worst):
        emit(f"{name}_v", worst[name])
    return stresses


def emit_rating(powers, worst):
    power, by_sweep = rated_power(powers, worst)
    emit("rated_pav_dbm", power)
    emit("rated_by_sweep", by_sweep)


def rated_power(powers, worst):
    """Highest available power below which every device stays within its oxide rating, and 1
    where that is only the top of the sweep.

    The largest terminal voltage of any device is interpolated between swept levels. When
    no level reaches the rating, the top of the sweep is given with 1.
    """
    powers = np.asarray(powers, dtype=float)
    worst = np.asarray(worst, dtype=float)
    if worst[0] > OXIDE_RATING_V:
        raise MeasurementError(f"a device exceeds {OXIDE_RATING_V} V at the bottom of the sweep")
    over = np.nonzero(worst > OXIDE_RATING_V)[0]
    if len(over) == 0:
        return float(powers[-1]), 1
    k = int(over[0])
    return float(np.interp(OXIDE_RATING_V, worst[k - 1:k + 1], powers[k - 1:k + 1])), 0


def emit_switch_stress(tables):
    """Largest |VGS|, |VGD| and |VDS| of the modulator's switch XMS over the given records, and
    the largest of the three. XMS is symmetric, so its source is SWN and its drain SWP."""
    worst = {"xms_vgs_max": 0.0, "xms_vgd_max": 0.0, "xms_vds_max": 0.0}
    for table in tables:
        gate, drain, source = table["vmsg"], table["vswp"], table["vswn"]
        for key, value in (("xms_vgs_max", gate - source), ("xms_vgd_max", gate - drain), ("xms_vds_max", drain - source)):
            worst[key] = max(worst[key], float(np.max(np.abs(value))))
    for name in sorted(worst):
        emit(f"{name}_v", worst[name])
    emit("xms_stress_max_v", max(worst.values()))


def device_stress(table):
    rfp, rfn, vout = table["vrfp"], table["vrfn"], table["vout"]
    halves = [(rfp, rfn, table["vgp1"]), (rfn, rfp, table["vgp2"])]
    figures = {}
    for drain, gate_n, gate_p in halves:
        terminals = {
            "mn": (gate_n, drain, 0.0 * drain),
            "mp": (gate_p, drain, vout),
        }
        for device, (gate, node_d, node_s) in terminals.items():
            for kind, value in (("vgs", gate - node_s), ("vgd", gate - node_d), ("vds", node_d - node_s)):
                key = f"{device}_{kind}_max"
                figures[key] = max(figures.get(key, 0.0), float(np.max(np.abs(value))))
    gate = table["vgate"]
    figures["clamp_vgs_max"] = float(np.max(np.abs(gate)))
    figures["clamp_vgd_max"] = float(np.max(np.abs(gate - vout)))
    figures["clamp_vds_max"] = float(np.max(np.abs(vout)))
    return figures


BENCHES = {
    "function": function,
    "pce": pce,
    "sense": sense,
    "ratio": ratio,
    "clamp": clamp,
    "startup": startup,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m wendra.rf {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return measure.run_post(argv[1], BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
