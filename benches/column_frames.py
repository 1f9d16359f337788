#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

from readings import InputError, environment, number
from run_decks import FATAL, ROOT, simulate

INCLUDES = ["benches/frame_drive.spice", "benches/gray_bus.spice", "benches/column.spice"]

PRESET = 0x80  # Gray(255), written by every start
PIXELS = 4
BITS = 8

# FRAME TIMING
# st_int falls at 250 ns, the counter blanks from 25.8 us and the four reads follow.
TRIP_FROM = 0.255e-6
TRIP_TO = 25.95e-6
HOLD_AT = 25.9e-6
READ_START = 26.0e-6
READ_PITCH = 0.1e-6
STOP = 26.45e-6
EDGE = 0.5e-9
HOLD_MARGIN = 0.02  # V below Vc
DARK_NODE = 0.85  # V, start of a pixel whose latch is clear


@dataclass(frozen=True)
class Pixel:
    current: float
    memory: object  # byte, or "mid" for both latch nodes at half supply
    tripped: bool  # latch set at the start, node held at Vc
    role: str = "lit"  # lit, dark (never trips, reads PRESET) or bright (reads Gray(0))
    typical: int = None  # Gray code written at the trip at typical


# DECK PLANS
# The two column decks are the two halves of a pair of frames. Each starts from the codes that the
# other leaves, and every pixel gets complementary codes in the two, so that every bit of every pixel
# is written from 0 to 1 and from 1 to 0 by the preset and the trip (tests/test_column_frames.py).
# Pixel 3 of frame_a is dark and starts as at power-up (latch clear, memory 0x7F), so its read shows
# the preset on every bit. Currents put each trip mid-period at typical, moved from the trip times
# of a run at typical on the extracted pixel by its slope of 20.06 us nA / I.
COLUMN = {
    "frame_a": (
        Pixel(2.013e-9, 0xAA, True, typical=0x55),
        Pixel(0.9947e-9, 0x55, True, typical=0xAA),
        Pixel(6.192e-9, 0xCC, True, typical=0x33),
        Pixel(0.3e-9, 0x7F, False, role="dark"),
    ),
    "frame_b": (
        Pixel(0.9947e-9, 0x55, True, typical=0xAA),
        Pixel(2.013e-9, 0xAA, True, typical=0x55),
        Pixel(1.501e-9, 0x33, True, typical=0xCC),
        Pixel(2.424e-9, PRESET, False, typical=0x7F),
    ),
}

# The bright pixels start with their latch set, because a clear latch would let them trip and write
# the reset bus before the start pulse.
OVERRANGE = {
    "overrange": (
        Pixel(0.3e-9, 0x00, False, role="dark"),
        Pixel(1.2e-6, "mid", True, role="bright"),
        Pixel(0.3e-9, "mid", False, role="dark"),
        Pixel(1.2e-6, 0x00, True, role="bright"),
    ),
}

PLANS = {"column": COLUMN, "overrange": OVERRANGE}


# CODES

def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


def popcount(value):
    return bin(value).count("1")


# NET NAMES
# The schematic pixel keeps its blocks as subcircuits (xbit0.bit), the extracted one is flat and names
# the same net xbit0_bit. signoff does not rewrite the decks of a command bench, and ngspice drops an
# .ic on a missing net with a warning only, so the names are taken from the netlist that is simulated.

def subcircuit(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside and keyword.startswith("+"):
            if lines:
                lines[-1] += " " + line.strip()[1:]
        elif inside:
            lines.append(line.strip())
    raise InputError(f"no subcircuit {name} in the netlist")


def separators(text):
    lines = subcircuit(text, "pixel")
    instances = {line.split()[0].lower() for line in lines if not line.startswith(".")}
    nets = {token.lower() for line in lines for token in line.split()}
    found = {}
    for block, instance, net in (("xbit", "xbit0", "bit"), ("xlatch", "xlatch", "qb")):
        if instance in instances:
            found[block] = "."
        elif f"{instance}_{net}" in nets:
            found[block] = "_"
        else:
            raise InputError(f"the pixel has neither an instance {instance} nor a net {instance}_{net}")
    return found


def node(pixel, block, net, found, bit=""):
    return f"xcol.xpix{pixel}.{block}{bit}{found[block]}{net}"


# DECKS

def level(byte, bit, vdd):
    if byte == "mid":
        return vdd / 2, vdd / 2
    return (vdd, 0.0) if byte >> bit & 1 else (0.0, vdd)


def start_state(pixels, found, vdd):
    # Between reads a bit line is held only by its keeper, so it is started precharged as well. Left
    # to the operating point, some memory states gave no operating point at all.
    values = [f"v(xcol.bl{bit})={vdd:g} v(dout{bit})=0" for bit in range(BITS)]
    for index, pixel in enumerate(pixels):
        for bit in range(BITS):
            high, low = level(pixel.memory, bit, vdd)
            values.append(f"v({node(index, 'xbit', 'bit', found, bit)})={high:g}")
            values.append(f"v({node(index, 'xbit', 'bit_b', found, bit)})={low:g}")
        q, qb = (vdd, 0.0) if pixel.tripped else (0.0, vdd)
        values.append(f"v(xcol.xpix{index}.q)={q:g}")
        values.append(f"v({node(index, 'xlatch', 'qb', found)})={qb:g}")
        if not pixel.tripped:
            values.append(f"v(pd{index})={DARK_NODE:g}")
    return [".ic"] + [f"+ {value}" for value in values]


def ns(time):
    return f"{time * 1e9:.3f}n"


def pulse_train(pulses):
    points = ["0 0"]
    for start, end in pulses:
        points += [f"{ns(start)} 0", f"{ns(start + EDGE)} {{vdd}}", f"{ns(end)} {{vdd}}", f"{ns(end + EDGE)} 0"]
    return points


def pwl(name, points, resistance=300):
    lines, line = [], f"V{name} {name}_src 0 pwl("
    for point in points:
        if len(line) + len(point) > 96:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    lines.append(f"R{name} {name}_src {name} {resistance}")
    return lines


def read_sequence():
    starts = [READ_START + READ_PITCH * index for index in range(PIXELS)]
    precharge = ["0 {vdd}"]
    for start in starts:
        precharge += [f"{ns(start)} {{vdd}}", f"{ns(start + EDGE)} 0", f"{ns(start + 40e-9)} 0",
                      f"{ns(start + 40e-9 + EDGE)} {{vdd}}"]
    lines = pwl("pre_b", precharge)
    lines += pwl("sense", pulse_train([(start + 60e-9, start + 80e-9) for start in starts]))
    for index, start in enumerate(starts):
        lines += pwl(f"rs{index}", pulse_train([(start + 40e-9, start + 80e-9)]))
    return lines


def included():
    text = []
    for name in INCLUDES:
        path = ROOT / name
        try:
            text.append(path.read_text().replace("$ROOT", str(ROOT)))
        except OSError as error:
            raise InputError(f"cannot read {path}: {error.strerror}") from None
    return text


def measurement(vdd):
    half = f"{vdd / 2:g}"
    return f"""
.control
* XSPICE cuts trtol to 1 for the whole circuit once an A device is in it, which doubled the
* time points at every bus edge. xtrtol keeps the default of the decks without A devices.
* The step is held to 5 ns. With 100 ns, steps that crossed a clock edge were taken back behind
* the counter's time, and at ss_cold the run stopped at a bus edge with "timestep too small",
* with either trtol.
set xtrtol=7
tran 5n {ns(STOP)}
compose weight values 1 2 4 8 16 32 64 128
foreach pixel 0 1 2 3

  * TRIP AND HOLD
  let t_trip = -1
  let q_held = -1
  let before = -1
  let after = -1
  meas tran q_peak max v(xcol.xpix{{$pixel}}.q) from={ns(TRIP_FROM)} to={ns(TRIP_TO)}
  if q_peak gt {half}
    meas tran t_trip when v(xcol.xpix{{$pixel}}.q)={half} rise=1 td={ns(TRIP_FROM)}
    let t_settled = t_trip + 20n
    meas tran q_held min v(xcol.xpix{{$pixel}}.q) from=$&t_settled to={ns(TRIP_TO)}

    * BUS JUST BEFORE AND AFTER THE WRITE
    let t_before = t_trip - 20n
    let t_after = t_trip + 30n
    let before = 0
    let after = 0
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(g$bit) at=$&t_before
      if level gt {half}
        let before = before + weight[$bit]
      end
      meas tran level find v(g$bit) at=$&t_after
      if level gt {half}
        let after = after + weight[$bit]
      end
    end
  end
  meas tran node_level find v(pd$pixel) at={ns(HOLD_AT)}
  meas tran vc_level find v(vc) at={ns(HOLD_AT)}

  * READ BACK
  let t_read = {ns(READ_START)} + {ns(READ_PITCH)}*$pixel + 95n
  let readout = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(dout$bit) at=$&t_read
    if level gt {half}
      let readout = readout + weight[$bit]
    end
  end
  echo "pixel $pixel trip $&t_trip held $&q_held node $&node_level vc $&vc_level before $&before after $&after read $&readout"
end
echo "deck complete"
.endc
.end
"""


def deck(title, pixels, found, header, netlist, vdd):
    lines = [title, f".include {header}", f".include {netlist}", ""]
    lines += included()
    lines += [
        "* SUPPLIES AND REFERENCES",
        "Vdd vdd 0 {vdd}",
        "Vbus vdd_bus 0 {vdd}",
        "Vvc vc_src 0 {vc}",
        "Rvc vc_src vc 100",
        "Vvref vref_src 0 {vref}",
        "Rvref vref_src vref 100",
        "Ibias vdd ibias 500n",
        "Vrange range_src 0 0",
        "Rrange range_src range 300",
        "",
        "* CLOCK, COUNTER RESET, START AND BUS",
        "Xdrive clk st_int rst_n 0 frame_start",
        "Xbus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd_bus 0 gray_bus",
        "",
        "* PHOTODIODES",
    ]
    for index, pixel in enumerate(pixels):
        lines += [f"Ipd{index} pd{index} 0 {pixel.current:.4g}", f"Cpd{index} pd{index} 0 10f"]
    lines += ["", "* READ SEQUENCE"] + read_sequence()
    lines += [
        "",
        "Xcol pd0 pd1 pd2 pd3 vc vref ibias st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs0 rs1 rs2 rs3",
        "+ pre_b sense dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 column",
        "",
        "* START STATE",
    ]
    lines += start_state(pixels, found, vdd)
    lines += [
        "",
        ".save v(vc) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)",
        "+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)",
        "+ v(pd0) v(pd1) v(pd2) v(pd3) v(xcol.xpix0.q) v(xcol.xpix1.q) v(xcol.xpix2.q) v(xcol.xpix3.q)",
    ]
    return "\n".join(lines) + measurement(vdd)


# LOGS

FIELDS = ("trip", "held", "node", "vc", "before", "after", "read")


@dataclass(frozen=True)
class Result:
    trip: float
    held: float
    node: float
    vc: float
    before: int
    after: int
    read: int


def byte(text, what):
    value = number(text, what)
    if value != int(value) or not (value == -1 or 0 <= value <= 255):
        raise InputError(f"{what} is not a byte: {text!r}")
    return int(value)


def parse(path):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    results, complete = {}, False
    for line in lines:
        if FATAL.search(line):
            raise InputError(f"{Path(path).name}: {line.strip()}")
        tokens = line.split()
        if tokens[:1] == ["pixel"]:
            if len(tokens) != 2 + 2 * len(FIELDS) or tokens[2::2] != list(FIELDS):
                raise InputError(f"{Path(path).name}: garbled line: {line.strip()!r}")
            index = int(number(tokens[1], "pixel"))
            if index in results or not 0 <= index < PIXELS:
                raise InputError(f"{Path(path).name}: pixel {tokens[1]} repeated or out of range")
            values = dict(zip(tokens[2::2], tokens[3::2]))
            results[index] = Result(
                trip=number(values["trip"], "trip time"),
                held=number(values["held"], "held level"),
                node=number(values["node"], "node level"),
                vc=number(values["vc"], "vc level"),
                before=byte(values["before"], "bus before"),
                after=byte(values["after"], "bus after"),
                read=byte(values["read"], "readout"),
            )
        elif line.strip() == "deck complete":
            complete = True
    if not complete or len(results) != PIXELS:
        raise InputError(f"{Path(path).name}: {len(results)} of {PIXELS} pixels, deck complete: {complete}")
    if any(result.read < 0 for result in results.values()):
        raise InputError(f"{Path(path).name}: a readout is missing")
    return [results[index] for index in range(PIXELS)]


# JUDGEMENT

def judge(pixels, results, vdd, ordered=True):
    half = vdd / 2
    faults, notes, codes, errors = 0, [], [], []
    for index, (pixel, result) in enumerate(zip(pixels, results)):
        tripped = 0 <= result.trip < READ_START
        if pixel.role == "dark":
            if result.trip >= 0:
                faults += 1
                notes.append(f"pixel {index} is dark and tripped")
        elif not tripped:
            faults += 1
            notes.append(f"pixel {index} did not trip before its read")
        else:
            if result.held < half:
                faults += 1
                notes.append(f"pixel {index} lost its latch after the trip")
            # A photocurrent a hundred times the range pulls the node below Vc through the reset switch.
            if pixel.role != "bright" and result.node < result.vc - HOLD_MARGIN:
                faults += 1
                notes.append(f"pixel {index} is not held at vc")

        if pixel.role == "bright":
            expected = [0]
        elif tripped:
            expected = [result.before, result.after]
        else:
            expected = [PRESET]
        errors.append(min(popcount(result.read ^ value) for value in expected))
        codes.append(gray_to_binary(result.read))
        if errors[-1]:
            notes.append(f"pixel {index} reads Gray 0x{result.read:02x}, {errors[-1]} bits away from "
                         f"{' or '.join(f'0x{value:02x}' for value in expected)}")

    # CODES ORDERED BY CURRENT
    if ordered:
        order = sorted(range(len(pixels)), key=lambda index: -pixels[index].current)
        for brighter, darker in zip(order, order[1:]):
            if codes[brighter] >= codes[darker]:
                faults += 1
                notes.append(f"pixel {brighter} reads code {codes[brighter]}, "
                             f"not below pixel {darker} at {codes[darker]}")
    return errors, faults, codes, notes


def summary(name, pixels, results, codes):
    lines = []
    for index, (pixel, result, code) in enumerate(zip(pixels, results, codes)):
        trip = f"trip at {result.trip * 1e6:.3f} us" if result.trip >= 0 else "no trip"
        bus = f", bus Gray 0x{result.before:02x} then 0x{result.after:02x}" if result.trip >= 0 else ""
        lines.append(f"{name} pixel {index} at {pixel.current:.4g} A: {trip}{bus}, "
                     f"read Gray 0x{result.read:02x}, code {code}")
    return lines


# RUNS

def run(mode):
    plan = PLANS[mode]
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    try:
        found = separators(Path(netlist).read_text())
    except OSError as error:
        raise InputError(f"cannot read {netlist}: {error.strerror}") from None

    decks = {name: deck(f"{mode} {name}, one frame after a counter reset", pixels, found, header, netlist, vdd)
             for name, pixels in plan.items()}
    times = simulate(decks, folder)

    report, errors, faults, reads = [], [], 0, {"dark": [], "bright": []}
    for name, pixels in plan.items():
        results = parse(folder / f"{name}.log")
        deck_errors, deck_faults, codes, notes = judge(pixels, results, vdd, ordered=mode == "column")
        errors += deck_errors
        faults += deck_faults
        for pixel, code in zip(pixels, codes):
            if pixel.role in reads:
                reads[pixel.role].append(code)
        report += summary(name, pixels, results, codes) + notes
        report.append(f"{name}: {times[name]:.0f} s of CPU")

    if mode == "overrange":
        return report, {"overrange_errors": sum(1 for count in errors if count), "conversion_faults": faults,
                        "dark_code_min": min(reads["dark"]), "bright_code_max": max(reads["bright"])}
    return report, {"bit_errors": sum(errors), "conversion_faults": faults}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in PLANS:
        sys.exit("usage: column_frames.py column|overrange")
    try:
        report, figures = run(arguments[0])
    except InputError as error:
        sys.exit(f"column_frames.py {arguments[0]}: {error}")

    for line in report:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
