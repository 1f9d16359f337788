#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import nenpix_model as model  # noqa: E402
from readings import InputError, environment, number  # noqa: E402
from run_decks import prepare, read_log, simulate  # noqa: E402
from trip_check import check as check_trips  # noqa: E402

RAMP_DECK = ROOT / "model" / "decks" / "ramp.spice"
COMPARATOR_DECK = ROOT / "model" / "decks" / "comparator.spice"
SWEEP_DECKS = [ROOT / "benches" / "transfer_low.spice", ROOT / "benches" / "transfer_bright.spice"]
OFFSET_SAMPLES = 30
OFFSET_SEED = 11
CLOCK_PERIOD = 100e-9
LATCHES = {"ramp": 8, "transfer_low": 7, "transfer_bright": 7}  # latch lines of each converting deck


# OFFSET DECK
# Thirty comparators, each with its latch as load, in one DC sweep. The kit's mismatch sections
# give every device its own draw, so one seeded run holds thirty samples.

def offset_deck(samples):
    lines = ["comparator trip offsets for the model",
             "Vdd vdd 0 {vdd}", "Ibias vdd ibias 500n", "Xbias ibias vbn vdd 0 bias_ref",
             "Ven en 0 {vdd}", "Vvref vref 0 {vref}", "Vin inp 0 {vref}", "Vst st_int 0 {vdd}",
             "Bhalf half 0 v=v(vdd)/2"]
    for index in range(samples):
        lines += [f"Xcomp{index} inp vref vbn en trip{index} vdd 0 comparator",
                  f"Xlatch{index} trip{index} st_int q{index} en{index} rst_b{index} wr{index} wr_b{index} vdd 0 sr_latch"]
    lines += [".control", "dc vin 0.585 0.615 0.05m", "meas dc v_ref find v(vref) at=0.6"]
    for index in range(samples):
        lines += [f"meas dc v_trip when v(trip{index})=v(half) cross=1",
                  f'echo "offset {index} $&v_ref $&v_trip"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def mismatch_header(text, seed):
    """The typical header with the kit's mismatch sections and the bench's own seed."""
    text, sections = re.subn(r"(cornerMOS(?:lv|hv)\.lib mos_(?:tt|ss|ff|sf|fs))\s*$", r"\1_mismatch", text,
                             flags=re.MULTILINE)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if sections != 2 or seeds != 1:
        raise InputError("the header has not the two MOS sections and one seed that the offset run replaces")
    return text


# READINGS

def records(text, kind, fields):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == kind:
            if len(words) != fields + 1:
                raise InputError(f"garbled line: {line!r}")
            rows.append(words[1:])
    if not rows:
        raise InputError(f"no '{kind}' lines")
    return rows


def read_ramps(text):
    levels = {name: number(value, f"level {name}") for name, value in records(text, "level", 2)}
    pixels = {name: (scale, number(current, f"current of {name}"))
              for name, scale, current in records(text, "pixel", 3)}
    ramps = {name: (number(cross, f"crossing of {name}"), number(trip, f"trip of {name}"))
             for name, cross, trip in records(text, "ramp", 3)}
    rests = {name: (number(level, f"rest of {name}"), number(moment, f"rest time of {name}"),
                    number(rate, f"droop of {name}"))
             for name, level, moment, rate in records(text, "rest", 4)}
    if set(levels) != {"vc", "vref"}:
        raise InputError("levels of vc and vref are missing")
    return levels, pixels, ramps, rests


def read_codes(text):
    points = {}
    for scale, current, value in records(text, "point", 3):
        points[(scale, number(current, "sweep current"))] = int(number(value, "sweep code"))
    if sorted(scale for scale, _ in points) != ["bright"] * 6 + ["low"] * 6:
        raise InputError("the sweep has not six points in each range")
    return points


def read_offsets(text, samples):
    offsets = [number(reference, "vref") - number(trip, "trip point")
               for _, reference, trip in records(text, "offset", 3)]
    if len(offsets) != samples:
        raise InputError(f"{len(offsets)} offsets read of {samples}")
    return offsets


def read_comparator(text):
    (charge, _), = records(text, "charge", 2)
    (output, gain), = records(text, "noise", 2)
    gain = number(gain, "stage-one gain")
    if gain <= 1:
        raise InputError(f"stage-one gain of {gain} cannot refer noise to the input")
    return number(charge, "input charge") * 1e-15, number(output, "output noise") / gain


# PARAMETERS

def build_pixel(ramp_text, comparator_text, offset_text, nominal_text, temperature, samples=OFFSET_SAMPLES):
    levels, pixels, ramps, rests = read_ramps(ramp_text)
    offsets = read_offsets(offset_text, samples)
    offset, = read_offsets(nominal_text, 1)
    input_charge, noise = read_comparator(comparator_text)

    pixel = model.Pixel(vc=levels["vc"], vref=levels["vref"], clock_period=CLOCK_PERIOD, temperature=temperature)
    delays = []
    for scale in ("low", "bright"):
        lit = sorted((current, name) for name, (kind, current) in pixels.items() if kind == scale and current > 0)
        dark = [name for name, (kind, current) in pixels.items() if kind == scale and current == 0]
        if len(lit) < 3 or len(dark) != 1 or any(name not in ramps for _, name in lit) or dark[0] not in rests:
            raise InputError(f"the {scale} range needs three lit pixels and one dark one")
        pixel.ranges[scale] = model.node_from_ramps([(current, ramps[name][0]) for current, name in lit],
                                                    rests[dark[0]], (levels["vc"], levels["vref"]))
        node = pixel.ranges[scale]
        for current, name in lit:
            cross, trip = ramps[name]
            rate = (current + node.leakage) / node.capacitance
            delays.append((rate, trip - (cross + offset / rate)))
    reference, per_decade = model.fit_delay(delays)
    pixel.comparator = model.Comparator(offset=offset, delay_reference=reference, delay_per_decade=per_decade,
                                        offset_sigma=model.sigma(offsets), noise=noise, input_charge=input_charge)
    return pixel, delays


def compare(pixel, codes):
    rows = [(scale, current, model.code(pixel, scale, current), measured)
            for (scale, current), measured in sorted(codes.items())]
    return rows, max(abs(predicted - measured) for _, _, predicted, measured in rows)


# REPORT

def report(pixel, delays, rows, error):
    lines = []
    for scale in ("low", "bright"):
        node = pixel.ranges[scale]
        spread, from_offset, from_cmim = model.gain_spread(pixel, scale)
        temporal, from_ktc, from_comparator = model.temporal_spread(pixel, scale)
        lines += [f"capacitance_{scale}_ff = {node.capacitance * 1e15:.3f}",
                  f"release_time_{scale}_ns = {node.release_time * 1e9:.2f}",
                  f"release_step_{scale}_mv = {node.release_step * 1e3:.3f}",
                  f"leakage_{scale}_pa = {node.leakage * 1e12:.3f}",
                  f"leakage_top_{scale}_pa = {node.leakage_top * 1e12:.3f}",
                  f"ktc_{scale}_uv = {model.ktc_noise(node.capacitance, pixel.temperature) * 1e6:.1f}",
                  f"gain_fpn_{scale}_predicted = {spread:.5f}",
                  f"gain_fpn_{scale}_offset_part = {from_offset:.5f}",
                  f"gain_fpn_{scale}_cmim_part = {from_cmim:.5f}",
                  f"temporal_{scale}_estimate = {temporal:.5f}",
                  f"temporal_{scale}_ktc_part = {from_ktc:.5f}",
                  f"temporal_{scale}_comparator_part_estimate = {from_comparator:.5f}"]
    comparator = pixel.comparator
    lines += [f"range_ratio_model = {model.range_ratio(pixel):.4f}",
              f"comparator_offset_mv = {comparator.offset * 1e3:.4f}",
              f"offset_sigma_mv = {comparator.offset_sigma * 1e3:.3f}",
              f"delay_at_100mv_per_us_ns = {comparator.delay_reference * 1e9:.2f}",
              f"delay_per_decade_ns = {comparator.delay_per_decade * 1e9:.2f}",
              f"range_switch_lag_ns = {(pixel.ranges['low'].release_time - pixel.ranges['bright'].release_time) * 1e9:.2f}",
              f"input_charge_fc = {comparator.input_charge * 1e15:.3f}",
              f"comparator_noise_uv_estimate = {comparator.noise * 1e6:.1f}"]
    for rate, value in delays:
        lines.append(f"delay at {rate * 1e-3:.1f} mV/us: {value * 1e9:.1f} ns measured, "
                     f"{model.delay(comparator, rate) * 1e9:.1f} ns fitted")
    for scale, current, predicted, measured in rows:
        lines.append(f"sweep {scale} {current:.4e} model {predicted} transistors {measured}")
    lines.append(f"model_error_lsb = {error}")
    return lines


def save(folder, pixel, rows):
    parameters = {"vc": pixel.vc, "vref": pixel.vref, "clock_period": pixel.clock_period,
                  "temperature": pixel.temperature,
                  "ranges": {name: vars(node) for name, node in pixel.ranges.items()},
                  "comparator": vars(pixel.comparator)}
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (folder / "model_sweep.csv").write_text(
        "range,current,model,transistors\n" + "".join(f"{s},{c:.4e},{p},{m}\n" for s, c, p, m in rows))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        (folder / "mismatch_header.spice").write_text(mismatch_header(Path(header).read_text(), OFFSET_SEED))
        (folder / "offset.spice").write_text(offset_deck(OFFSET_SAMPLES))
        (folder / "offset_nominal.spice").write_text(offset_deck(1))
        decks = {"ramp": prepare(RAMP_DECK, header, netlist),
                 "comparator": prepare(COMPARATOR_DECK, header, netlist),
                 "offset_nominal": prepare(folder / "offset_nominal.spice", header, netlist),
                 "offset_mismatch": prepare(folder / "offset.spice", folder / "mismatch_header.spice", netlist)}
        decks.update({path.stem: prepare(path, header, netlist) for path in SWEEP_DECKS})
        times = simulate(decks, folder)
        texts = {name: read_log(folder / f"{name}.log") for name in decks}
        trips = {}
        for name, count in LATCHES.items():
            try:
                trips[name] = check_trips(texts[name], count)
            except InputError as error:
                raise InputError(f"{name}: {error}") from None
        pixel, delays = build_pixel(texts["ramp"], texts["comparator"], texts["offset_mismatch"],
                                    texts["offset_nominal"], temperature)
        codes = read_codes(texts["transfer_low"] + texts["transfer_bright"])
        rows, error = compare(pixel, codes)
        save(folder, pixel, rows)
    except (InputError, ValueError, OSError) as error:
        sys.exit(f"model/bench.py: {error}")

    for name in decks:
        print(f"{name}: {times[name]:.0f} s of CPU")
    for lines, _ in trips.values():
        print("\n".join(lines))
    print(f"trip_lag_max_ns = {max(worst for _, worst in trips.values()) * 1e9:.3f}")
    print("\n".join(report(pixel, delays, rows, error)))


if __name__ == "__main__":
    main()
