import argparse
import glob
import os
import re
import sys
from datetime import datetime, timezone

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from wendra import extract, measure, model, rf
from wendra.measure import MeasurementError

CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS = {"50k": 50e3, "100k": 100e3}
LOAD_NAMES = {"50k": "50 kOhm", "100k": "100 kOhm"}
COLOURS = {"50k": "tab:blue", "100k": "tab:orange", "tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MODEL_STEP_DB = 0.25
TICK_STEP_DB = 3
DPI = 90


# RUN FOLDERS

class Run:
    """One bench run inside a `signoff sim` output folder, with what runs.md says of it."""

    def __init__(self, out, bench, corner, load=None):
        runs = sorted(path for path in glob.glob(os.path.join(out, "spec", bench, "*")) if os.path.isdir(path))
        if len(runs) != 1:
            raise MeasurementError(f"{out} holds {len(runs)} runs of the {bench} bench, not one")
        name = os.path.basename(runs[0])
        # signoff names a run by its corner and each --at setting, as in tt_pbottom_-24.0_rload_100k
        settings = name[len(corner) + 1:] if name.startswith(corner + "_") else ""
        if name != corner and not settings:
            raise MeasurementError(f"{runs[0]} is not a run at {corner}")
        if load and not re.search(rf"(^|_)rload_{load}(_|$)", settings):
            raise MeasurementError(f"{runs[0]} is not a run into {load}")
        logs = [path for path in (os.path.join(runs[0], "run.log"), os.path.join(runs[0], "command.log"))
                if os.path.exists(path)]
        if not logs:
            raise MeasurementError(f"{runs[0]} has no run.log or command.log")
        self.folder = runs[0]
        self.bench = bench
        self.corner = corner
        self.load = load
        stamp = datetime.fromtimestamp(os.path.getmtime(logs[0]), timezone.utc)
        self.date = stamp.strftime("%Y-%m-%d")
        self.commit = commit_of(out)

    def path(self, name):
        return os.path.join(self.folder, name)


def commit_of(out):
    # signoff records no commit, so the make target writes one beside the runs before it simulates
    for folder in (out, os.path.dirname(os.path.normpath(out))):
        path = os.path.join(folder, "commit")
        if os.path.exists(path):
            with open(path) as handle:
                return handle.read().strip() or "not recorded"
    return "not recorded"


# TRANSISTOR RECORDS

def pce_points(run):
    plan = rf.read_plan(run.folder, "pce")
    if not rf.swept(plan):
        raise MeasurementError(f"{run.folder} ran the peak search, not the sweep (--at sweep=1)")
    points, tables = rf.sweep(run.folder, "pce", plan, rf.COLUMNS + rf.STRESS_COLUMNS)
    for table in tables:
        if abs(float(table["rl"][-1]) - LOADS[run.load]) > 1e-6 * LOADS[run.load]:
            raise MeasurementError(f"{run.folder} ran into {float(table['rl'][-1]):g} Ohm, not {run.load}")
    return points, tables


def rating(run):
    """Highest available power with every device within its oxide rating, and 1 where that is
    only the top of the sweep."""
    points, tables = pce_points(run)
    worst = [max(rf.device_stress(table).values()) for table in tables]
    return rf.rated_power(rf.column(points, "pav_dbm"), worst)


def model_powers(lowest_dbm):
    """The model's powers from the lowest transistor point of a load up to 0 dBm."""
    return np.round(np.arange(lowest_dbm, 0.001, MODEL_STEP_DB), 3)


def model_curve(parameters, rload, powers):
    macro = model.load(parameters)
    pce = np.full(len(powers), np.nan)
    vout = np.full(len(powers), np.nan)
    for k, pav_dbm in enumerate(powers):
        try:
            point = macro.solve(float(pav_dbm), rload, limiter=True)
        except MeasurementError:
            continue
        pce[k] = 100 * point["pce"]
        vout[k] = point["vout"]
    solved = int(np.sum(np.isfinite(pce)))
    if solved == 0:
        raise MeasurementError(f"the model in {parameters} solves no power into {rload:g} Ohm")
    if solved < len(powers):
        print(f"curves: the model in {parameters} solves {solved} of {len(powers)} powers into {rload:g} Ohm",
              file=sys.stderr)
    return pce, vout


# FIGURES

def plot_pce(runs, blocks, corners, destination):
    figure, axes = plt.subplots(2, len(corners), figsize=(3.2 * len(corners), 5.0), sharex=True, sharey="row",
                                squeeze=False)
    for column, corner in enumerate(corners):
        top, bottom = axes[0, column], axes[1, column]
        lowest = 0.0
        for load, rload in LOADS.items():
            points, _ = pce_points(runs[("pce", corner, load)])
            colour = COLOURS[load]
            powers = rf.column(points, "pav_dbm")
            style = "o" if blocks else "o-"
            top.plot(powers, 100 * rf.column(points, "pce"), style, color=colour, markersize=3.5, linewidth=0.6)
            bottom.plot(powers, rf.column(points, "vout"), style, color=colour, markersize=3.5, linewidth=0.6,
                        label=f"{LOAD_NAMES[load]}, transistors")
            if blocks:
                span = model_powers(float(np.min(powers)))
                pce, vout = model_curve(blocks[corner].path(extract.PARAMETERS), rload, span)
                top.plot(span, pce, "-", color=colour, linewidth=1.2)
                bottom.plot(span, vout, "-", color=colour, linewidth=1.2, label=f"{LOAD_NAMES[load]}, model")
            lowest = min(lowest, float(np.min(powers)))
        top.set_title(corner, fontsize=10)
        bottom.set_xlabel("Available power (dBm)")
        # ticks over the whole span of the points, whose 100 kOhm sweeps start lowest
        start = TICK_STEP_DB * np.floor(lowest / TICK_STEP_DB)
        bottom.set_xticks(np.arange(start, 0.001, TICK_STEP_DB))
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.4, alpha=0.6)
            axis.tick_params(labelsize=8)
    axes[0, 0].set_ylabel("PCE (%)")
    axes[1, 0].set_ylabel("VOUT (V)")
    axes[1, 0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(destination, dpi=DPI)
    plt.close(figure)


def plot_startup(runs, corners, destination):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 2.8), sharey=True, squeeze=False)
    for column, corner in enumerate(corners):
        axis = axes[0, column]
        table = measure.read_table(runs[("startup", corner, None)].path("startup"), ["time", "vout", "pg"])
        microseconds = 1e6 * table["time"]
        axis.plot(microseconds, table["vout"], color="tab:blue", linewidth=1.0, label="VOUT")
        axis.plot(microseconds, table["pg"], color="tab:red", linewidth=1.0, linestyle="--", label="PG")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("Time (us)")
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.tick_params(labelsize=8)
    axes[0, 0].set_ylabel("Voltage (V)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(destination, dpi=DPI)
    plt.close(figure)


def plot_limiter(blocks, corners, destination):
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    highest = 0.0
    for corner in corners:
        table = measure.read_table(blocks[corner].path("limiter.dat"), ["v-sweep", "ilimiter"])
        current = 1e6 * table["ilimiter"]

        # log axis: points at or below zero at the foot of the sweep are left out
        shown = current > 0
        highest = max(highest, float(np.max(current)))
        axis.semilogy(table["v-sweep"][shown], current[shown], color=COLOURS[corner], linewidth=1.2, label=corner)
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("Limiter current (uA)")
    axis.set_ylim(1e-6, 3 * highest)
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(destination, dpi=DPI)
    plt.close(figure)


# RUNS.MD

def write_runs(path, runs, blocks):
    rows = []
    for (bench, corner, load), run in runs.items():
        figure = "pce.png" if bench == "pce" else "startup.png"
        where = f"{corner}, rload={load}" if load else corner
        rows.append((figure, bench, where, run.commit, run.date))
    for corner, run in (blocks or {}).items():
        rows.append(("limiter.png, and the model in pce.png", "blocks", corner, run.commit, run.date))

    lines = [
        "# Runs behind the transistor curves",
        "",
        "The plots in this folder are generated by doc/curves.py from `signoff sim` runs and should not be edited "
        "by hand. Each row names the run that a plot was drawn from. The commit is the one checked out when the run "
        "was made, and `-dirty` marks a work tree with uncommitted changes.",
        "",
        "| Plot | Bench | Corner | Commit | Date |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {figure} | {bench} | {where} | {commit} | {date} |" for figure, bench, where, commit, date in rows]
    if not blocks:
        lines += ["", "No block runs were given, so pce.png has no model overlay and limiter.png was not drawn."]

    # the rating needs the sweep up to 0 dBm, which CI's peak search does not run
    lines += ["", "Highest available power with every rectifier device and the clamp within "
              f"{rf.OXIDE_RATING_V} V, from the pce sweeps:", "",
              "| Corner | Load | Available power (dBm) |", "|---|---|---|"]
    for (bench, corner, load), run in runs.items():
        if bench == "pce":
            power, by_sweep = rating(run)
            lines.append(f"| {corner} | {LOAD_NAMES[load]} | {'above ' if by_sweep else ''}{power:.2f} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Transistor curves of the datasheet from signoff run folders")
    parser.add_argument("--runs", default="build/curves",
                        help="folder that holds the pce_50k_C, pce_100k_C and startup_C output folders")
    parser.add_argument("--blocks", help="output folder of the blocks bench, with {corner}, e.g. build/sweep/{corner}")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="doc/datasheet")
    options = parser.parse_args(argv[1:])
    corners = options.corners.split(",")
    limiter_png = os.path.join(options.out, "limiter.png")

    try:
        runs = {}
        for corner in corners:
            for load in LOADS:
                out = os.path.join(options.runs, f"pce_{load}_{corner}")
                runs[("pce", corner, load)] = Run(out, "pce", corner, load)
        for corner in corners:
            runs[("startup", corner, None)] = Run(os.path.join(options.runs, f"startup_{corner}"), "startup", corner)

        blocks = None
        if options.blocks:
            blocks = {corner: Run(options.blocks.format(corner=corner), "blocks", corner) for corner in corners}
            for run in blocks.values():
                if not os.path.isdir(run.path(extract.PARAMETERS)):
                    raise MeasurementError(f"{run.folder} has no {extract.PARAMETERS}/ folder")
        else:
            print("curves: no --blocks given, so pce.png has no model overlay and limiter.png is not drawn",
                  file=sys.stderr)

        os.makedirs(options.out, exist_ok=True)
        plot_pce(runs, blocks, corners, os.path.join(options.out, "pce.png"))
        plot_startup(runs, corners, os.path.join(options.out, "startup.png"))
        if blocks:
            plot_limiter(blocks, corners, limiter_png)
        elif os.path.exists(limiter_png):
            # an older limiter.png would no longer match runs.md
            os.remove(limiter_png)
        write_runs(os.path.join(options.out, "runs.md"), runs, blocks)
    except MeasurementError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
