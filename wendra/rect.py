"""Figures of the rectifier-core bench, from the points that its deck writes."""

import sys

from wendra import measure, rf
from wendra.measure import emit


def rect(folder):
    plan = rf.read_plan(folder, "rect")
    points, _ = rf.sweep(folder, "rect", plan)
    powers = rf.column(points, "pav_dbm")
    efficiencies = 100 * rf.column(points, "pce")

    # the parabola through the best point and its neighbours; a peak at either end fails
    where, best = measure.vertex(powers, efficiencies)
    emit("peak_pce_pct", best)
    emit("peak_pav_dbm", where)
    emit("vout_at_peak_v", measure.interpolate(powers, rf.column(points, "vout"), where))
    emit("match_at_peak_pct", 100 * measure.interpolate(powers, rf.column(points, "match"), where))
    for point in points:
        emit(f"pce_{rf.tag(point['pav_dbm'])}_pct", 100 * point["pce"])
    rf.emit_plan(plan)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m wendra.rect", file=sys.stderr)
        return 2
    return measure.run_post("rect", rect)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
