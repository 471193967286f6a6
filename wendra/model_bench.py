"""The model bench: block runs, the model at its corner, and one transistor run to compare."""

import os
import resource
import sys

import numpy as np

from wendra import extract, measure, model, rf
from wendra.measure import MeasurementError, emit

FUNCTION_DECK = "benches/function.spice"
START_DECK = "benches/model_start.spice"
START_COLUMNS = ["time", "vout", "pav", "rl"]
START_CYCLES = 100
COMPARE_DBM = -10.0
COMPARE_OHMS = 50e3
RANGE_POWERS = np.round(np.arange(-25.0, 5.0001, 0.1), 3)
RIPPLE_CYCLES = 4
CPU_RECORD = "cpu_rusage"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def blocks(folder, header, netlist):
    retries = extract.run_blocks(folder, header, netlist)
    return extract.write_records(folder), retries


def transistor_point(folder, header, netlist):
    """The whole macro at the comparison point, from the function bench's own deck."""
    extract.simulate("function", FUNCTION_DECK, folder, header, netlist)
    table, _ = rf.function_record(folder)
    point = rf.point_of(table)
    t = table["time"]
    start = t[-1] - RIPPLE_CYCLES / rf.FREQUENCY
    window = t >= start
    point["ripple"] = float(np.ptp(table["vout"][window]))
    if abs(point["pav_dbm"] - COMPARE_DBM) > 1e-9 or abs(float(table["rl"][-1]) - COMPARE_OHMS) > 1e-6:
        raise MeasurementError("the function deck no longer runs the comparison point")
    return point


def start_point(folder, header, netlist):
    """VOUT that the whole macro reaches from zero at the comparison point, and its creep
    between the last two windows of START_CYCLES."""
    extract.simulate("model_start", START_DECK, folder, header, netlist)
    table = measure.read_table(os.path.join(folder, "model_start.dat"), START_COLUMNS)
    if abs(float(table["pav"][-1]) - COMPARE_DBM) > 1e-9 or abs(float(table["rl"][-1]) - COMPARE_OHMS) > 1e-6:
        raise MeasurementError("the start deck no longer runs the comparison point")
    t = table["time"]
    start, stop = measure.last_cycles(t, START_CYCLES, rf.FREQUENCY)
    window = stop - start
    vout = measure.average(t, table["vout"], start, stop)
    before = measure.average(t, table["vout"], start - window, start)
    return vout, vout - before


def emit_parameters(macro, point):
    match = macro.match
    emit("coil_nh", 1e9 * match.coil_henry)
    emit("coil_q", match.coil_q)
    emit("pads_ff", 1e15 * match.pads_farad)
    emit("forward_ohms", point["forward_ohms"])
    emit("reverse_us", 1e6 * point["reverse_siemens"])
    emit("input_kohm", 1e-3 * point["input_ohms"])
    emit("input_ff", 1e15 * point["input_farad"])
    emit("aux_ua", 1e6 * point["i_aux"])
    emit("loss_forward_uw", 1e6 * point["loss_forward"])
    emit("loss_reverse_uw", 1e6 * point["loss_reverse"])
    emit("loss_rest_uw", 1e6 * point["loss_rest"])


def bench():
    folder, header, netlist = environment()
    records, retries = blocks(folder, header, netlist)
    macro = model.load(records)
    emit("core_retries", retries)

    # agreement with the transistors at -10 dBm into 50 kOhm, limiter and monitor in place
    transistors = transistor_point(folder, header, netlist)
    own = macro.solve(COMPARE_DBM, COMPARE_OHMS, limiter=True)
    emit("pce_error_pts", abs(100 * (own["pce"] - transistors["pce"])))
    emit("pce_model_pct", 100 * own["pce"])
    emit("pce_transistor_pct", 100 * transistors["pce"])
    emit("vout_model_v", own["vout"])
    emit("vout_transistor_v", transistors["vout"])
    emit("match_model_pct", 100 * own["match"])
    emit("match_transistor_pct", 100 * transistors["match"])
    emit("ripple_model_mv", 1e3 * own["ripple"])
    emit("ripple_transistor_mv", 1e3 * transistors["ripple"])
    emit("solutions", own["solutions"])

    # the model's rule of the point reached from zero, against the transistors from zero
    start, creep = start_point(folder, header, netlist)
    emit("vout_start_transistor_v", start)
    emit("vout_start_creep_mv", 1e3 * creep)
    emit("start_error_mv", 1e3 * abs(own["vout"] - start))
    emit_parameters(macro, own)

    # dynamic range at 50 kOhm with the limiter disconnected
    curve = model.pce_curve(macro, RANGE_POWERS, COMPARE_OHMS, limiter=False)
    low, high = model.band(curve)
    emit("dr_50k", 10 ** ((high - low) / 10))
    emit("dr_low_dbm", low)
    emit("dr_high_dbm", high)
    emit("peak_pce_pct", 100 * max(p["pce"] for p in curve))
    emit("dr_solutions_max", max(p["solutions"] for p in curve))


def parameters():
    """Block runs alone, for the full sweep: the records and the match's parameters."""
    folder, header, netlist = environment()
    records, retries = blocks(folder, header, netlist)
    macro = model.load(records)
    emit("core_retries", retries)
    emit("rectifier_points", macro.rectifier.forward_ohms.size)
    emit("coil_nh", 1e9 * macro.match.coil_henry)
    emit("coil_q", macro.match.coil_q)
    emit("pads_ff", 1e15 * macro.match.pads_farad)
    emit("limiter_1v2_ua", 1e6 * float(macro.aux.current(1.2) - macro.aux.current(1.2, limiter=False)))
    emit("monitor_1v2_ua", 1e6 * float(macro.aux.current(1.2, limiter=False)))


MODES = {"bench": bench, "blocks": parameters}


def record_cpu():
    """CPU seconds of the ngspice runs and of this process, for the ledger."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    with open(os.path.join(folder, CPU_RECORD), "w") as handle:
        handle.write(f"children_s = {children.ru_utime + children.ru_stime:.3f}\n")
        handle.write(f"own_s = {own.ru_utime + own.ru_stime:.3f}\n")


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in MODES):
        print(f"usage: python3 -m wendra.model_bench [{'|'.join(MODES)}]", file=sys.stderr)
        return 2
    try:
        MODES[argv[1] if len(argv) == 2 else "bench"]()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        record_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
