"""Writes a small tree of signoff run folders beside this script: python3 make_cases.py"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))

# ticks of user and system time of each deck's ngspice, and the seconds of each command bench
DECKS = {
    "run/wendra/spec/pce/tt": (30000, 120),
    "run/wendra/spec/pce/tt_sample_1": (10000, 0),
    "run/wendra/spec/function/tt": (5000, 100),
    "run/wendra/faults/rect_gate_coupling_same_side/run/spec/function/tt": (4800, 0),
    "run/crossings/spec/sense/ss_cold_clow": (20000, 0),
    "run/crossings/spec/sense/tt_chigh": (25000, 0),
}
COMMANDS = {
    "run/wendra/spec/model/tt": (700.5, 12.25),
}


def stat(utime, stime):
    return (f"4242 (ngspice) S 4241 4240 4239 0 -1 4194304 6526 0 0 0 {utime} {stime} 0 0 20 0 1 0 "
            "94691 41656320 8526 18446744073709551615 1 1 0 0 0 0 65536 6 1073741896 1 0 0 17 1 0 0 0 0 0\n")


for folder, (utime, stime) in DECKS.items():
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, "run.log.cmd"), "w") as handle:
        handle.write(f"cd {folder} && stdbuf -oL ngspice -b run.sp\n")
    with open(os.path.join(HERE, folder, "ngspice_stat"), "w") as handle:
        handle.write(stat(utime, stime))

for folder, (children, own) in COMMANDS.items():
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, "command.log.cmd"), "w") as handle:
        handle.write(f"cd {folder} && bash -e -o pipefail -c 'python3 -m wendra.model_bench'\n")
    with open(os.path.join(HERE, folder, "cpu_rusage"), "w") as handle:
        handle.write(f"children_s = {children}\nown_s = {own}\n")
