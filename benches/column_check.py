#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

from readings import InputError, environment, number
from run_decks import FATAL

PRESET = 0x80  # Gray(255), written by every start
PIXELS = 4
READ_START = 26.0e-6
HOLD_MARGIN = 0.02  # V below Vc
ROLES = ("lit", "dark", "bright")  # dark never trips and reads PRESET, bright reads Gray(0)
FIELDS = ("current", "trip", "held", "node", "vc", "before", "after", "read")


@dataclass(frozen=True)
class Result:
    role: str
    current: float
    trip: float
    held: float
    node: float
    vc: float
    before: int
    after: int
    read: int


# CODES

def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


def popcount(value):
    return bin(value).count("1")


# LOG

def byte(text, what):
    value = number(text, what)
    if value != int(value) or not (value == -1 or 0 <= value <= 255):
        raise InputError(f"{what} is not a byte: {text!r}")
    return int(value)


def index(text):
    value = number(text, "pixel")
    if value != int(value) or not 0 <= value < PIXELS:
        raise InputError(f"pixel {text} is out of range")
    return int(value)


def parse(path):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    roles, values, complete = {}, {}, False
    for line in lines:
        if FATAL.search(line):
            raise InputError(f"{Path(path).name}: {line.strip()}")
        tokens = line.split()
        if tokens[:1] == ["plan"]:
            if len(tokens) != 3 or tokens[2] not in ROLES:
                raise InputError(f"garbled plan line: {line.strip()!r}")
            pixel = index(tokens[1])
            if pixel in roles:
                raise InputError(f"pixel {pixel} planned twice")
            roles[pixel] = tokens[2]
        elif tokens[:1] == ["pixel"]:
            if len(tokens) != 2 + 2 * len(FIELDS) or tokens[2::2] != list(FIELDS):
                raise InputError(f"garbled line: {line.strip()!r}")
            pixel = index(tokens[1])
            if pixel in values:
                raise InputError(f"pixel {pixel} repeated")
            values[pixel] = dict(zip(tokens[2::2], tokens[3::2]))
        elif line.strip() == "deck complete":
            complete = True

    if not complete or len(values) != PIXELS or set(roles) != set(values):
        raise InputError(f"{len(values)} of {PIXELS} pixels, {len(roles)} planned, deck complete: {complete}")
    results = []
    for pixel in range(PIXELS):
        found = values[pixel]
        results.append(Result(
            role=roles[pixel],
            current=number(found["current"], "current"),
            trip=number(found["trip"], "trip time"),
            held=number(found["held"], "held level"),
            node=number(found["node"], "node level"),
            vc=number(found["vc"], "vc level"),
            before=byte(found["before"], "bus before"),
            after=byte(found["after"], "bus after"),
            read=byte(found["read"], "readout"),
        ))
        if results[-1].read < 0:
            raise InputError(f"the readout of pixel {pixel} is missing")
    return results


# JUDGEMENT

def judge(results, vdd, ordered=True, ties=False):
    half = vdd / 2
    faults, notes, codes, errors = 0, [], [], []
    for pixel, result in enumerate(results):
        tripped = 0 <= result.trip < READ_START
        if result.role == "dark":
            if result.trip >= 0:
                faults += 1
                notes.append(f"pixel {pixel} is dark and tripped")
        elif not tripped:
            faults += 1
            notes.append(f"pixel {pixel} did not trip before its read")
        else:
            if result.held < half:
                faults += 1
                notes.append(f"pixel {pixel} lost its latch after the trip")
            # A photocurrent a hundred times the range pulls the node below Vc through the reset switch.
            if result.role != "bright" and result.node < result.vc - HOLD_MARGIN:
                faults += 1
                notes.append(f"pixel {pixel} is not held at vc")

        if result.role == "bright":
            expected = [0]
        elif tripped:
            expected = [result.before, result.after]
        else:
            expected = [PRESET]
        errors.append(min(popcount(result.read ^ value) for value in expected))
        codes.append(gray_to_binary(result.read))
        if errors[-1]:
            notes.append(f"pixel {pixel} reads Gray 0x{result.read:02x}, {errors[-1]} bits away from "
                         f"{' or '.join(f'0x{value:02x}' for value in expected)}")

    # CODES ORDERED BY CURRENT
    if ordered:
        order = sorted(range(len(results)), key=lambda pixel: -results[pixel].current)
        for brighter, darker in zip(order, order[1:]):
            # Drawn currents may share a code, so a sweep allows ties.
            if codes[brighter] > codes[darker] or (codes[brighter] == codes[darker] and not ties):
                faults += 1
                notes.append(f"pixel {brighter} reads code {codes[brighter]}, "
                             f"not below pixel {darker} at {codes[darker]}")
    return errors, faults, codes, notes


def summary(results, codes):
    lines = []
    for pixel, (result, code) in enumerate(zip(results, codes)):
        trip = f"trip at {result.trip * 1e6:.3f} us" if result.trip >= 0 else "no trip"
        bus = f", bus Gray 0x{result.before:02x} then 0x{result.after:02x}" if result.trip >= 0 else ""
        lines.append(f"pixel {pixel} ({result.role}) at {result.current:.4g} A: {trip}{bus}, "
                     f"read Gray 0x{result.read:02x}, code {code}")
    return lines


def figures(mode, results, vdd):
    errors, faults, codes, notes = judge(results, vdd, ordered=mode != "overrange", ties=mode == "sweep")
    report = summary(results, codes) + notes
    if mode == "overrange":
        dark = [code for result, code in zip(results, codes) if result.role == "dark"]
        bright = [code for result, code in zip(results, codes) if result.role == "bright"]
        if not dark or not bright:
            raise InputError("the over-range deck needs dark and bright pixels")
        return report, {"overrange_errors": sum(1 for count in errors if count), "conversion_faults": faults,
                        "dark_code_min": min(dark), "bright_code_max": max(bright)}
    return report, {"bit_errors": sum(errors), "conversion_faults": faults}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("column", "overrange", "sweep"):
        sys.exit("usage: column_check.py column|overrange|sweep")
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        report, values = figures(arguments[0], parse(folder / "run.log"), vdd)
    except InputError as error:
        sys.exit(f"column_check.py {arguments[0]}: {error}")

    for line in report:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
