#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from readings import InputError, environment
from trip_check import check as check_trips

ROOT = Path(__file__).resolve().parents[1]

# ngspice goes on after most of these, so the log is read for them. An .ic on a missing net and a
# co-simulation library that does not load are warnings only. A singular matrix in the first
# operating point is not listed, because gmin stepping then finds the point, and when it does not,
# "stepping failed" follows.
FATAL = re.compile(r"error|timestep too small|non-existent node|cannot open|failed to load|could not find"
                   r"|unknown subckt|no such vector|stepping failed|transient op|aborted", re.IGNORECASE)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


# DECKS

def prepare(path, header, netlist):
    try:
        lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise InputError(f"{path} is empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(decks, folder):
    runs = {}
    for name, text in decks.items():
        (folder / f"{name}.spice").write_text(text)
        with open(folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        runs[process.pid] = (name, process)

    # Each run is reaped by its own wait4, so its CPU time is its own.
    times = {}
    while runs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in runs:
            continue
        name, process = runs.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        times[name] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            for _, other in runs.values():
                other.kill()
                other.wait()
            raise InputError(f"{name}: ngspice exited with {process.returncode}")
    return times


# LOGS

def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        if FATAL.search(line):
            raise InputError(f"{Path(path).name}: {line.strip()}")
    return text


def figures(text):
    return [(match[1], match[2]) for match in map(FIGURE.match, text.splitlines()) if match]


def main(arguments):
    parser = argparse.ArgumentParser(description="Runs decks side by side and checks the trips of their latches.")
    parser.add_argument("--latches", type=int, required=True, help="latch lines that each deck prints")
    parser.add_argument("decks", nargs="+")
    options = parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        decks = {Path(path).stem: prepare(path, header, netlist) for path in options.decks}
        if len(decks) != len(options.decks):
            raise InputError("two decks have the same name")
        times = simulate(decks, folder)
        texts = {name: read_log(folder / f"{name}.log") for name in decks}
        trips = {}
        for name, text in texts.items():
            try:
                trips[name] = check_trips(text, options.latches)
            except InputError as error:
                raise InputError(f"{name}: {error}") from None
    except InputError as error:
        sys.exit(f"run_decks.py: {error}")

    # One run.log for the post scripts, in the order of the arguments
    (folder / "run.log").write_text("".join(texts.values()))
    for name, text in texts.items():
        print(f"{name}: {times[name]:.0f} s of CPU")
        print("\n".join(trips[name][0]))
        for figure, value in figures(text):
            print(f"{figure} = {value}")
    print(f"trip_lag_max_ns = {max(worst for _, worst in trips.values()) * 1e9:.3f}")

if __name__ == "__main__":
    main(sys.argv[1:])
