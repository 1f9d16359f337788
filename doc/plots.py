#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import nenpix_model as model  # noqa: E402
from fit import fit  # noqa: E402
from records import load  # noqa: E402

STYLE = {"figure.figsize": (5.6, 3.6), "figure.dpi": 110, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def rows(path):
    try:
        with open(path, newline="") as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"plots.py: cannot read {path}: {error.strerror}")
    if not found:
        raise SystemExit(f"plots.py: {path} is empty")
    return found


# CODE AGAINST PHOTOCURRENT

def transfer(run, out):
    pixel = load(run / "model_parameters.json")
    sweep = rows(run / "model_sweep.csv")
    figure, axes = plt.subplots()
    for name, colour in (("low", "tab:blue"), ("bright", "tab:orange")):
        points = [(float(row["current"]), int(row["transistors"])) for row in sweep if row["range"] == name]
        currents = [current for current, _ in points]
        a, b, _ = fit(currents, [code for _, code in points])
        dense = [currents[0] * (currents[-1] / currents[0]) ** (k / 200) for k in range(201)]
        axes.plot([c * 1e9 for c in dense], [a / c + b for c in dense], color=colour, lw=0.8,
                  label=f"{name}: fit a/I + b, a = {a * 1e9:.1f} nA LSB")
        axes.plot([c * 1e9 for c in dense], [model.code(pixel, name, c) for c in dense], color=colour, lw=0.8,
                  ls="--", label=f"{name}: model")
        axes.plot([c * 1e9 for c, _ in points], [code for _, code in points], "o", color=colour, ms=4,
                  label=f"{name}: extracted pixel")
    axes.set_xscale("log")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("code")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")


# GAIN SPREAD

def fpn_figure(path):
    found = [float(row["value"]) for row in rows(path) if row["row"] == "gain_fpn" and row["where"].split(",")[0] == "tt"]
    if len(found) != 1:
        raise SystemExit(f"plots.py: {path} has no gain_fpn figure at tt")
    return found[0]


def spread(records, fpn_sigma, out):
    gains = [float(row["gain"]) * 1e9 for row in rows(records / "gain_spread.csv")]
    mean = sum(gains) / len(gains)
    figure, axes = plt.subplots()
    axes.hist(gains, bins=30, color="tab:blue", alpha=0.8)
    label = f"{len(gains)} model pixels, sigma/mean {model.sigma(gains) / mean:.4f}"
    if fpn_sigma is not None:
        label += f"\nfpn bench (30 mismatch samples, extracted pixel): {fpn_sigma:.4f}"
    axes.set_title(label, fontsize=8)
    axes.set_xlabel("fitted a, low range (nA LSB)")
    axes.set_ylabel("pixels")
    figure.tight_layout()
    figure.savefig(out / "gain_spread.png")


# ONE CONVERSION

def conversion(run, out):
    try:
        table = [[float(value) for value in line.split()] for line in (run / "conversion.txt").read_text().splitlines()
                 if line.strip()]
    except (OSError, ValueError) as error:
        raise SystemExit(f"plots.py: cannot read the conversion waveforms: {error}")
    if not table or len(table[0]) != 10:
        raise SystemExit("plots.py: the conversion waveforms have not five signals")
    time = [row[0] for row in table]
    signals = [[row[2 * index + 1] for row in table] for index in range(4)]
    trip = next((moment for moment, level in zip(time, signals[1]) if level > 0.6), None)
    if trip is None:
        raise SystemExit("plots.py: the conversion waveforms hold no trip")
    figure, axes = plt.subplots(4, 2, sharex="col", figsize=(6.4, 4.8))
    for index, name in enumerate(("node (pd)", "trip", "wr", "rst_b")):
        whole = [(moment, level) for moment, level in zip(time, signals[index]) if moment < trip + 0.5e-6]
        axes[index][0].plot([m * 1e6 for m, _ in whole], [v for _, v in whole], lw=0.8)
        near = [(moment, level) for moment, level in zip(time, signals[index]) if abs(moment - trip - 40e-9) < 60e-9]
        axes[index][1].plot([(m - trip) * 1e9 for m, _ in near], [v for _, v in near], lw=0.8)
        axes[index][0].set_ylabel(name, fontsize=8)
    axes[-1][0].set_xlabel("time (us), st_int falls at 0.25 us")
    axes[-1][1].set_xlabel("time from the trip (ns)")
    axes[0][0].set_title("8 nA, low range", fontsize=8)
    axes[0][1].set_title("around the trip", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "conversion.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of one run of the model bench")
    parser.add_argument("records", type=Path, help="folder written by model/records.py")
    parser.add_argument("--values", type=Path, help="spec/values.csv of an fpn run, for the histogram's title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    plt.rcParams.update(STYLE)
    transfer(arguments.run, arguments.out)
    spread(arguments.records, fpn_figure(arguments.values) if arguments.values else None, arguments.out)
    conversion(arguments.run, arguments.out)


if __name__ == "__main__":
    main()
