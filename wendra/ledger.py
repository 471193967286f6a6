"""CPU seconds of every bench run that signoff left in its run folders, as a Markdown table."""

import os
import sys

from wendra import measure
from wendra.measure import MeasurementError

DECK_RECORD = "ngspice_stat"  # /proc/PID/stat of the ngspice process, copied by the deck's last line
COMMAND_RECORD = "cpu_rusage"  # written by a command bench, such as the model's
COMMAND_KEYS = ["children_s", "own_s"]


# ONE RUN

def deck_seconds(folder, ticks=None):
    """User and system CPU seconds of a deck's ngspice process, from the kernel's own count."""
    path = os.path.join(folder, DECK_RECORD)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"no CPU record: {error.strerror}") from error
    # the command name stands in parentheses and may hold spaces, so split after its last one
    head, _, rest = text.rpartition(")")
    if "(" not in head:
        raise MeasurementError(f"{path} is not a process's stat line")
    name = head.split("(", 1)[1]
    if name != "ngspice":
        raise MeasurementError(f"{path} is the stat line of {name!r}, not of ngspice")
    fields = rest.split()
    # utime and stime are the 14th and 15th fields of the whole line, the 12th and 13th after the name
    if len(fields) < 13:
        raise MeasurementError(f"{path} has {len(fields) + 2} fields, too few for the CPU times")
    try:
        count = int(fields[11]) + int(fields[12])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    return count / (ticks or os.sysconf("SC_CLK_TCK"))


def command_seconds(folder):
    """CPU seconds of a command bench: its ngspice children and its own process."""
    path = os.path.join(folder, COMMAND_RECORD)
    try:
        with open(path) as handle:
            figures = measure.parse_figures(handle.read())
    except OSError as error:
        raise MeasurementError(f"no CPU record: {error.strerror}") from error
    missing = [key for key in COMMAND_KEYS if key not in figures]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if any(figures[key] < 0 for key in COMMAND_KEYS):
        raise MeasurementError(f"{path} holds a negative time")
    return sum(figures[key] for key in COMMAND_KEYS)


def run_seconds(folder):
    """CPU seconds of one run folder: a deck (run.log.cmd) or a command (command.log.cmd)."""
    if os.path.exists(os.path.join(folder, "run.log.cmd")):
        return deck_seconds(folder)
    if os.path.exists(os.path.join(folder, "command.log.cmd")):
        return command_seconds(folder)
    raise MeasurementError("neither a deck's nor a command's run")


# RUN FOLDERS

def subfolders(folder):
    return sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry)))


def spec_runs(spec, group):
    """(group, bench, run folder) of every run under a spec folder, spec/BENCH/RUN."""
    for bench in subfolders(spec):
        for run in subfolders(os.path.join(spec, bench)):
            yield group, bench, os.path.join(spec, bench, run)


def configuration_runs(folder):
    """Every run of one configuration: its rows' runs, then each planted fault's, which signoff
    keeps under faults/FAULT/run/spec, and any clean rerun that a fault needed."""
    spec = os.path.join(folder, "spec")
    runs = list(spec_runs(spec, "")) if os.path.isdir(spec) else []
    faults = os.path.join(folder, "faults")
    if os.path.isdir(faults):
        for fault in subfolders(faults):
            inner = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(inner):
                runs += spec_runs(inner, fault)
    if not runs:
        raise MeasurementError(f"{folder} holds no bench runs under spec/ or faults/")
    return runs


def configurations(root):
    """{name: folder} of the configurations under root, or root itself when it is one run's
    folder (as signoff sim --out leaves it)."""
    if not os.path.isdir(root):
        raise MeasurementError(f"{root} is not a folder")
    if os.path.isdir(os.path.join(root, "spec")):
        return {os.path.basename(os.path.normpath(root)): root}
    found = {name: os.path.join(root, name) for name in subfolders(root)}
    if not found:
        raise MeasurementError(f"{root} holds no configuration folders")
    return found


# TABLE

def ledger(root):
    """Rows of (configuration, fault, bench, runs, seconds, longest) and the runs that could not be read."""
    rows, unread = [], []
    for name, folder in configurations(root).items():
        groups = {}
        for fault, bench, run in configuration_runs(folder):
            entry = groups.setdefault((fault, bench), {"runs": 0, "seconds": 0.0, "longest": 0.0, "unread": 0})
            entry["runs"] += 1
            try:
                seconds = run_seconds(run)
            except MeasurementError as error:
                entry["unread"] += 1
                unread.append((run, str(error)))
                continue
            entry["seconds"] += seconds
            entry["longest"] = max(entry["longest"], seconds)
        for (fault, bench), entry in groups.items():
            rows.append({"configuration": name, "fault": fault, "bench": bench, **entry})
    rows.sort(key=lambda row: (row["configuration"], row["fault"] != "", row["fault"], -row["seconds"]))
    return rows, unread


def seconds_text(seconds, runs, unread):
    """A sum of CPU seconds that says so where some of its runs could not be read."""
    if unread == runs:
        return "unread"
    return f"at least {seconds:.0f}" if unread else f"{seconds:.0f}"


def markdown(rows, unread):
    lines = ["| Configuration | Bench | Runs | CPU-s | Longest run (CPU-s) | Unread runs |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["bench"] + (f" (fault {row['fault']})" if row["fault"] else "")
        longest = "unread" if row["unread"] == row["runs"] else f"{row['longest']:.0f}"
        lines.append(f"| {row['configuration']} | {bench} | {row['runs']} | "
                     f"{seconds_text(row['seconds'], row['runs'], row['unread'])} | {longest} | {row['unread']} |")
    totals = {}
    for row in rows:
        total = totals.setdefault(row["configuration"], {"runs": 0, "seconds": 0.0, "unread": 0})
        for key in total:
            total[key] += row[key]
    totals_all = {key: sum(total[key] for total in totals.values()) for key in ("runs", "seconds", "unread")}
    lines += ["", "| Configuration | Runs | CPU-s | Unread runs |", "|---|---|---|---|"]
    for name, total in [*totals.items(), ("all", totals_all)]:
        lines.append(f"| {name} | {total['runs']} | {seconds_text(total['seconds'], total['runs'], total['unread'])} | "
                     f"{total['unread']} |")
    if unread:
        lines += ["", "The CPU time of these runs could not be read, so the sums above leave them out:", ""]
        lines += [f"- {path}: {reason}" for path, reason in unread]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m wendra.ledger FOLDER", file=sys.stderr)
        return 2
    try:
        rows, unread = ledger(argv[1])
    except (MeasurementError, OSError) as error:
        print(f"ledger: {error}", file=sys.stderr)
        return 1
    print(markdown(rows, unread))
    if unread:
        print(f"ledger: {len(unread)} runs have no readable CPU time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
