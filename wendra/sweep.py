import csv
import datetime
import math
import os
import subprocess
import sys
import time

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from wendra import model
from wendra.measure import MeasurementError

CORNERS = ["tt", "ss_cold", "ff_hot"]
POWERS = [-25.0 + 0.5 * step for step in range(61)]
LOADS = [30e3, 50e3, 100e3, 200e3, 300e3]
CSTORE = 100e-12
CLAMP_SHARE = 0.1        # limiter share of the rectifier's output current that counts as clamping
DIGITS = 4

GENERATOR = "python3 -m wendra.sweep"
SWEEP_FILE = "sweep.csv"
CLAMP_FILE = "clamp.csv"
RUN_FILE = "run.md"
PCE_PLOT = "pce.png"
VOUT_PLOT = "vout.png"
STARTED_FILE = "started"
SWEEP_NAMES = ["corner", "rload_kohm", "pav_dbm", "status", "vout_v", "pce_pct", "match_pct", "ripple_mv",
               "i_limiter_ua", "limiter_share_pct", "solutions", "reason"]
CLAMP_NAMES = ["corner", "rload_kohm", "onset_dbm", "vout_v", "i_limiter_ua", "limiter_share_pct", "note"]


# RECORDS

def records_folder(runs, corner):
    """The parameter records that the blocks bench left for one corner under runs."""
    folder = os.path.join(runs, corner, "spec", "blocks", corner, "parameters")
    if not os.path.isdir(folder):
        raise MeasurementError(f"no parameter records for {corner} in {folder}")
    return folder


def load_corners(runs, corners=CORNERS):
    return {corner: model.load(records_folder(runs, corner)) for corner in corners}


# ONE CORNER

def solve_point(macro, corner, pav_dbm, rload):
    row = {"corner": corner, "rload": rload, "pav_dbm": pav_dbm}
    try:
        point = macro.solve(pav_dbm, rload, limiter=True, cstore=CSTORE)
        vout = point["vout"]
        i_limiter = float(macro.aux.current(vout, limiter=True) - macro.aux.current(vout, limiter=False))
        output = vout / rload + point["i_aux"]
        values = [vout, point["pce"], point["match"], point["ripple"], i_limiter, output]
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"the model gave a value that is not finite at {pav_dbm:g} dBm into {rload:g} Ohm")
        if not output > 0:
            raise MeasurementError(f"the rectifier's output current is not positive at {pav_dbm:g} dBm into {rload:g} Ohm")
    except MeasurementError as error:
        row.update(status="failed", reason=str(error), side=getattr(error, "side", "other"))
        return row
    row.update(status="ok", reason="", side="", vout=vout, pce=point["pce"], match=point["match"],
               ripple=point["ripple"], i_limiter=i_limiter, share=i_limiter / output,
               solutions=int(point["solutions"]))
    return row


def sweep_corner(macro, corner, powers=POWERS, loads=LOADS):
    return [solve_point(macro, corner, pav_dbm, rload) for rload in loads for pav_dbm in powers]


# CLAMP ONSET

def clamp_onset(rows, share=CLAMP_SHARE):
    """The solved row of lowest power whose limiter takes more than share of the output current."""
    clamping = [row for row in rows if row["status"] == "ok" and row["share"] > share]
    return min(clamping, key=lambda row: row["pav_dbm"], default=None)


def clamp_entry(corner, rload, rows):
    onset = clamp_onset(rows)

    # a failed point may hide a lower onset, unless VOUT stayed under the grid there
    hidden = [row for row in rows if row["status"] == "failed" and row["side"] != "below"
              and (onset is None or row["pav_dbm"] < onset["pav_dbm"])]
    if onset is None:
        note = "none in the sweep"
        if hidden:
            low = min(row["pav_dbm"] for row in hidden)
            note = f"none among the solved points, {len(hidden)} failed from {low:.1f} dBm"
        return {"corner": corner, "rload": rload, "onset": None, "note": note}
    note = f"{len(hidden)} failed points lie below it" if hidden else ""
    return {"corner": corner, "rload": rload, "onset": onset, "note": note}


def clamp_table(rows):
    table = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for rload in dict.fromkeys(row["rload"] for row in rows if row["corner"] == corner):
            group = [row for row in rows if row["corner"] == corner and row["rload"] == rload]
            table.append(clamp_entry(corner, rload, group))
    return table


# FILES

def number(value, digits=DIGITS):
    """Fixed significant digits, trailing zeros kept, so that a rerun writes the same bytes."""
    return f"{value + 0.0:#.{digits}g}"


def sweep_line(row):
    head = [row["corner"], f"{row['rload'] / 1e3:g}", f"{row['pav_dbm']:.1f}", row["status"]]
    if row["status"] != "ok":
        return head + [""] * 7 + [row["reason"]]
    return head + [
        number(row["vout"]),
        number(100 * row["pce"]),
        number(100 * row["match"]),
        number(1e3 * row["ripple"]),
        number(1e6 * row["i_limiter"]),
        number(100 * row["share"]),
        str(row["solutions"]),
        "",
    ]


def clamp_line(entry):
    head = [entry["corner"], f"{entry['rload'] / 1e3:g}"]
    onset = entry["onset"]
    if onset is None:
        return head + [""] * 4 + [entry["note"]]
    return head + [
        f"{onset['pav_dbm']:.1f}",
        number(onset["vout"]),
        number(1e6 * onset["i_limiter"]),
        number(100 * onset["share"]),
        entry["note"],
    ]


def write_table(path, comment, names, lines):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(names)
        writer.writerows(lines)


def write_sweep(path, rows):
    comment = (f"generated by {GENERATOR} (make sweep) from the block records of each corner; do not edit. "
               f"Limiter connected, {CSTORE * 1e12:g} pF storage")
    write_table(path, comment, SWEEP_NAMES, [sweep_line(row) for row in rows])


def write_clamp(path, table):
    comment = (f"generated by {GENERATOR} (make sweep); do not edit. The onset is the lowest swept power at which "
               f"the limiter takes more than {100 * CLAMP_SHARE:g}% of the rectifier's output current "
               f"(load, limiter and monitor)")
    write_table(path, comment, CLAMP_NAMES, [clamp_line(entry) for entry in table])


# PLOTS

def plot(path, rows, key, scale, label, onsets=None):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure = Figure(figsize=(11, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(corners), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for rload in dict.fromkeys(row["rload"] for row in rows if row["corner"] == corner):
            group = [row for row in rows if row["corner"] == corner and row["rload"] == rload]
            powers = [row["pav_dbm"] for row in group]
            values = [scale * row[key] if row["status"] == "ok" else math.nan for row in group]
            line, = axis.plot(powers, values, linewidth=1.2, label=f"{rload / 1e3:g} kOhm")
            onset = (onsets or {}).get((corner, rload))
            if onset is not None:
                axis.plot(onset["pav_dbm"], scale * onset[key], "o", color=line.get_color(), markersize=4)
        axis.set_title(corner)
        axis.set_xlabel("available power (dBm)")
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[0][0].set_ylabel(label)
    axes[0][-1].legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None}, pil_kwargs={"optimize": True})


# RUN RECORD

def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def commit_state(output):
    """Short commit and the changed paths of the tree, leaving out the sweep's own outputs."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    inside = os.path.relpath(os.path.abspath(output))
    spec = ["."] if inside.startswith("..") else [".", f":(exclude){inside}"]
    changes = git("status", "--porcelain", "--", *spec).splitlines()
    return commit, sorted(line[3:] for line in changes if line.strip())


def wall_time(runs):
    """Seconds since make sweep wrote its start time, or None when it did not."""
    try:
        with open(os.path.join(runs, STARTED_FILE)) as handle:
            started = float(handle.read().strip())
    except (OSError, ValueError):
        return None
    return time.time() - started


def write_run(path, rows, commit, changes, seconds, model_seconds, when):
    failed = [row for row in rows if row["status"] != "ok"]
    if changes:
        state = f"{commit}, with uncommitted changes to {', '.join(changes)}"
    else:
        state = f"{commit}, clean tree"
    if seconds is None:
        wall = f"not recorded, because the sweep ran outside make sweep (model alone {model_seconds:.0f} s)"
    else:
        wall = f"{seconds:.0f} s for the block runs and the model (model alone {model_seconds:.0f} s)"
    names = [f"{rload / 1e3:g}" for rload in LOADS]
    loads = f"{', '.join(names[:-1])} and {names[-1]}"
    lines = [
        "# Model sweep",
        "",
        f"We solve the macro model at every locked corner from {POWERS[0]:g} to {POWERS[-1]:+g} dBm in "
        f"{POWERS[1] - POWERS[0]:g} dB steps into {loads} kOhm, "
        f"with the limiter connected and {CSTORE * 1e12:g} pF of storage. The parameter records come from the "
        f"blocks bench, which make sweep runs at each corner. This note, {SWEEP_FILE}, {CLAMP_FILE}, {PCE_PLOT} and {VOUT_PLOT} "
        f"are generated by `{GENERATOR}` and are not edited by hand.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Commit | {state} |",
        f"| Date | {when} |",
        f"| Wall time of make sweep | {wall} |",
        f"| Points | {len(rows)} |",
        f"| Failed points | {len(failed)} |",
        "",
        "## Failed points",
        "",
        "A point fails when the model finds no operating point inside the grid of block runs. "
        "It is still a row of the sweep, with status failed and the model's reason.",
        "",
        "| Corner | Points | Failed | VOUT under the grid | Past the grid | Other |",
        "|---|---|---|---|---|---|",
    ]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        own = [row for row in rows if row["corner"] == corner]
        lost = [row for row in own if row["status"] != "ok"]
        sides = [sum(row["side"] == side for row in lost) for side in ("below", "above")]
        other = len(lost) - sum(sides)
        lines.append(f"| {corner} | {len(own)} | {len(lost)} | {sides[0]} | {sides[1]} | {other} |")
    lines += [
        "",
        "## Limiter onset",
        "",
        f"{CLAMP_FILE} gives, for each corner and load, the lowest swept power at which the limiter takes more "
        f"than {100 * CLAMP_SHARE:g}% of the rectifier's output current (load, limiter and monitor). "
        f"The onsets are marked with dots on the plots.",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# MAIN

def run(runs, output):
    started = time.time()
    macros = load_corners(runs)
    rows = []
    for corner, macro in macros.items():
        rows += sweep_corner(macro, corner)

    os.makedirs(output, exist_ok=True)
    write_sweep(os.path.join(output, SWEEP_FILE), rows)
    table = clamp_table(rows)
    write_clamp(os.path.join(output, CLAMP_FILE), table)
    onsets = {(entry["corner"], entry["rload"]): entry["onset"] for entry in table}
    plot(os.path.join(output, PCE_PLOT), rows, "pce", 100, "PCE (%)", onsets)
    plot(os.path.join(output, VOUT_PLOT), rows, "vout", 1, "VOUT (V)", onsets)

    commit, changes = commit_state(output)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    seconds = wall_time(runs)
    write_run(os.path.join(output, RUN_FILE), rows, commit, changes, seconds, time.time() - started, when)
    failed = sum(row["status"] != "ok" for row in rows)
    wall = "" if seconds is None else f" after {seconds:.0f} s"
    print(f"sweep: {len(rows)} points, {failed} failed, written to {output}{wall}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m wendra.sweep RUNS OUTPUT", file=sys.stderr)
        return 2
    try:
        run(argv[1], argv[2])
    except MeasurementError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
