#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

from readings import InputError, environment, number

T_CLK = 100e-9
CAPACITANCE = {"low": 50e-15, "bright": 200e-15}
POINTS = 6


# INPUT

def current(text):
    value = number(text, "current")
    if value <= 0:
        raise InputError(f"current is not positive: {text}")
    return value


def records(path, keyword, fields):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0] == keyword:
            if len(tokens) != fields + 1:
                raise InputError(f"garbled line: {line.strip()!r}")
            rows.append(tokens[1:])
    return rows


def count(rows, what):
    if len(rows) != POINTS:
        raise InputError(f"{len(rows)} {what}, expected {POINTS}")


# FIT

def fit(currents, values):
    x = 1 / np.asarray(currents)
    if np.ptp(x) == 0:
        raise InputError("every point has the same current")

    # polyfit scales its columns, which matters with 1/I near 1e9 and times near 1e-5
    slope, offset = np.polyfit(x, values, 1)
    return slope, offset, np.abs(values - (slope * x + offset))


# MEASUREMENTS

def node_swing():
    swing = number(environment("SIGNOFF_VC"), "SIGNOFF_VC") - number(environment("SIGNOFF_VREF"), "SIGNOFF_VREF")
    if swing <= 0:
        raise InputError(f"Vc - Vref is {swing:g} V, not positive")
    return swing


def by_range(path, keyword, value):
    points = {name: [] for name in CAPACITANCE}
    for range_name, current_text, value_text in records(path, keyword, 3):
        if range_name not in points:
            raise InputError(f"unknown range {range_name!r}")
        points[range_name].append((current(current_text), value(value_text)))
    return points


def code(text):
    value = number(text, "code")
    if value != round(value) or not 0 <= value <= 255:
        raise InputError(f"code is not an integer in 0..255: {text}")
    return value


def trip_time(text):
    value = number(text, "trip time")
    if value <= 0:
        raise InputError(f"trip time is not positive: {text}")
    return value


def transfer(path):
    swing = node_swing()
    points = by_range(path, "point", code)

    slopes, deviations, gain_errors = {}, [], []
    for name, rows in points.items():
        count(rows, f"points in the {name} range")
        currents, codes = np.array(rows).T
        slope, _, deviation = fit(currents, codes)
        nominal = swing * CAPACITANCE[name] / T_CLK
        slopes[name] = slope
        deviations.append(deviation.max())
        gain_errors.append(100 * abs(slope / nominal - 1))

    return {
        "fit_error_lsb": max(deviations),
        "range_ratio": slopes["bright"] / slopes["low"],
        "gain_error_pct": max(gain_errors),
        "gain_low_na": slopes["low"] * 1e9,
        "gain_bright_na": slopes["bright"] * 1e9,
    }


def fpn(path):
    rows = records(path, "trip", 2)
    count(rows, "trip times")

    currents = [current(current_text) for current_text, _ in rows]
    times = [trip_time(time_text) for _, time_text in rows]

    gain, delay, _ = fit(currents, np.array(times))
    return {"gain": gain * 1e15, "delay_ns": delay * 1e9}


def ratio(path):
    swing = node_swing()
    times = by_range(path, "trip", trip_time)

    # trip time = C (Vc - Vref) / I + delay, so the slope over 1/I is the node's charge per volt
    capacitance = {}
    for name, rows in times.items():
        if len(rows) != 2:
            raise InputError(f"{len(rows)} trip times in the {name} range, expected 2")
        currents, trips = np.array(rows).T
        slope, _, _ = fit(currents, trips)
        capacitance[name] = slope / swing

    return {
        "range_ratio": capacitance["bright"] / capacitance["low"],
        "node_low_ff": capacitance["low"] * 1e15,
        "node_bright_ff": capacitance["bright"] * 1e15,
    }


MEASUREMENTS = {"transfer": transfer, "fpn": fpn, "ratio": ratio}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in MEASUREMENTS:
        sys.exit("usage: fit.py transfer|fpn|ratio [LOG]")
    mode = arguments[0]

    try:
        path = arguments[1] if len(arguments) == 2 else Path(environment("SIGNOFF_DIR")) / "run.log"
        figures = MEASUREMENTS[mode](path)
        if not all(math.isfinite(value) for value in figures.values()):
            raise InputError("the fit gave a figure that is not finite")
    except InputError as error:
        sys.exit(f"fit.py {mode}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
