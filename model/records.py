#!/usr/bin/env python3
import argparse
import json
import math
import random
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "benches")]

import nenpix_model as model  # noqa: E402
from fit import fit  # noqa: E402

SPANS = {"low": (1.0e-9, 12e-9), "bright": (4.0e-9, 50e-9)}
SWEEP = {name: [low * (high / low) ** (k / 5) for k in range(6)] for name, (low, high) in SPANS.items()}
PIXELS = 1000
SEED = 2026
BINS = 12


def load(path):
    try:
        data = json.loads(Path(path).read_text())
        pixel = model.Pixel(vc=data["vc"], vref=data["vref"], clock_period=data["clock_period"],
                            temperature=data["temperature"],
                            ranges={name: model.Range(**node) for name, node in data["ranges"].items()},
                            comparator=model.Comparator(**data["comparator"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"records.py: cannot read the model's parameters from {path}: {error}")
    if set(pixel.ranges) != {"low", "bright"}:
        raise SystemExit(f"records.py: {path} has not both ranges")
    return pixel


# TRANSFER CURVE AT ONE-CODE RESOLUTION

def edges(pixel, name, low, high):
    """Currents at which the code steps down by one, from the dark end of the span to its bright end."""
    found = []
    for target in range(model.code(pixel, name, low), model.code(pixel, name, high), -1):
        below, above = low, high  # code(below) >= target > code(above)
        for _ in range(60):
            middle = math.sqrt(below * above)
            if model.code(pixel, name, middle) >= target:
                below = middle
            else:
                above = middle
        found.append((target, math.sqrt(below * above)))
    return found


def transfer_record(pixel, name):
    low, high = SPANS[name]
    steps = edges(pixel, name, low, high)
    # Each code is read at the middle of its own span of current.
    centres = [(code, math.sqrt(first * second)) for (code, first), (_, second) in zip(steps[1:], steps)]
    a, b, _ = fit([current for _, current in centres], [code for code, _ in centres])
    error = max(abs(code - (a / current + b)) for code, current in centres)
    widths = [(code, a / second - a / first) for (code, first), (_, second) in zip(steps[1:], steps)]
    return {"codes": len(centres), "a": a, "b": b, "fit_error_lsb": error,
            "widest_lsb": max(width for _, width in widths), "narrowest_lsb": min(width for _, width in widths),
            "centres": centres}


# GAIN SPREAD OVER MODEL PIXELS

def spread_record(pixel, name, pixels=PIXELS, seed=SEED):
    generator = random.Random(seed)
    node = pixel.ranges[name]
    cmim = model.cmim_sigma(model.CMIM_UNITS[name])
    gains = []
    for _ in range(pixels):
        sample = model.Pixel(pixel.vc, pixel.vref, pixel.clock_period, pixel.temperature,
                             ranges={name: model.Range(node.capacitance + generator.gauss(0, cmim),
                                                       node.release_time, node.release_step, node.leakage)},
                             comparator=model.Comparator(
                                 pixel.comparator.offset + generator.gauss(0, pixel.comparator.offset_sigma),
                                 pixel.comparator.delay_reference, pixel.comparator.delay_per_decade))
        # Trip times, not rounded codes, as in the fpn bench
        currents = SWEEP[name]
        counts = [model.trip_time(sample, name, current) / pixel.clock_period for current in currents]
        gains.append(float(fit(currents, counts)[0]))
    mean = sum(gains) / len(gains)
    return {"gains": gains, "mean": mean, "spread": model.sigma(gains) / mean}


def histogram(values, bins=BINS):
    low, high = min(values), max(values)
    width = (high - low) / bins or 1.0
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / width), bins - 1)] += 1
    return [(low + k * width, count) for k, count in enumerate(counts)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="model_parameters.json from a run of the model bench")
    parser.add_argument("--out", type=Path, default=Path("build/records"))
    arguments = parser.parse_args()
    pixel = load(arguments.parameters)
    arguments.out.mkdir(parents=True, exist_ok=True)

    curve = ["range,code,current"]
    for name in ("low", "bright"):
        record = transfer_record(pixel, name)
        curve += [f"{name},{code},{current:.6e}" for code, current in record["centres"]]
        print(f"transfer {name}: {record['codes']} codes, a = {record['a'] * 1e9:.2f} nA LSB, "
              f"b = {record['b']:.2f}, fit error {record['fit_error_lsb']:.3f} LSB, "
              f"code widths {record['narrowest_lsb']:.3f} to {record['widest_lsb']:.3f} LSB")
    (arguments.out / "transfer_curve.csv").write_text("\n".join(curve) + "\n")

    record = spread_record(pixel, "low")
    print(f"gain spread, low range, {PIXELS} model pixels (offset and cmim mismatch): {record['spread']:.5f}")
    for start, count in histogram(record["gains"]):
        print(f"  a from {start * 1e9:.2f} nA: {count}")
    (arguments.out / "gain_spread.csv").write_text("gain\n" + "".join(f"{g:.6e}\n" for g in record["gains"]))


if __name__ == "__main__":
    main()
