#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from readings import InputError, environment, number

LAG_FLOOR = 5e-9  # s
NODE_STEP = 2e-3  # V, the node's fall that widens the window at slow ramps


@dataclass(frozen=True)
class Latch:
    name: str
    trip: float  # trip output past a quarter of vdd, -1 if never
    set: float  # q past half of vdd, -1 if never
    slope: float  # node's mean slope from the release to Vref, V/s, -1 if it never got there


# LOG

def moment(text, what):
    value = number(text, what)
    if value < 0 and value != -1:
        raise InputError(f"{what} is negative: {text!r}")
    return value


def parse(text):
    latches = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:1] != ["latch"]:
            continue
        if len(tokens) != 8 or tokens[2::2] != ["trip", "set", "slope"]:
            raise InputError(f"garbled latch line: {line.strip()!r}")
        name = tokens[1]
        if name in latches:
            raise InputError(f"latch {name} repeated")
        latches[name] = Latch(name, moment(tokens[3], f"trip time of {name}"), moment(tokens[5], f"set time of {name}"),
                              number(tokens[7], f"node slope of {name}"))
    return list(latches.values())


# JUDGEMENT

def window(latch):
    if latch.slope > 0:
        return max(LAG_FLOOR, NODE_STEP / latch.slope)
    return LAG_FLOOR


def judge(latches):
    """Lag of each latch that set after its comparator, and a note for each miss."""
    lags, misses = {}, []
    for latch in latches:
        if latch.trip < 0 and latch.set < 0:
            continue
        if latch.trip < 0:
            misses.append(f"latch {latch.name} set at {latch.set * 1e6:.4f} us without its comparator's trip")
        elif latch.set < 0:
            misses.append(f"latch {latch.name} never set after its comparator tripped at {latch.trip * 1e6:.4f} us")
        elif latch.set < latch.trip:
            misses.append(f"latch {latch.name} set {(latch.trip - latch.set) * 1e9:.2f} ns before its comparator's trip")
        else:
            lags[latch.name] = latch.set - latch.trip
            if lags[latch.name] > window(latch):
                misses.append(f"latch {latch.name} set {lags[latch.name] * 1e9:.2f} ns after its comparator's trip, "
                              f"more than {window(latch) * 1e9:.2f} ns")
    return lags, misses


def check(text, count):
    """Report lines and the worst lag. Raises InputError on a miss or on a wrong count of latches."""
    latches = parse(text)
    if len(latches) != count:
        raise InputError(f"{len(latches)} latch lines, expected {count}")
    lags, misses = judge(latches)
    lines = [f"trip lag {latch.name}: {lags[latch.name] * 1e9:.2f} ns of {window(latch) * 1e9:.2f}"
             if latch.name in lags else f"trip lag {latch.name}: no trip" for latch in latches]
    if misses:
        raise InputError("; ".join(misses))
    if not lags:
        raise InputError("no latch set")
    return lines, max(lags.values())


def main(arguments):
    parser = argparse.ArgumentParser(description="Fails a run whose latches did not set on their comparators' trips.")
    parser.add_argument("--latches", type=int, required=True, help="latch lines that the deck prints")
    parser.add_argument("log", nargs="?", help="the deck's log (default: run.log in SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        path = Path(options.log) if options.log else Path(environment("SIGNOFF_DIR")) / "run.log"
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise InputError(f"cannot read {path}: {error.strerror}") from None
        lines, worst = check(text, options.latches)
    except InputError as error:
        sys.exit(f"trip_check.py: {error}")

    print("\n".join(lines))
    print(f"trip_lag_max_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
