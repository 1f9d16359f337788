import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column"
sys.path.insert(0, str(ROOT / "benches"))

import column_frames as frames  # noqa: E402


def gray(code):
    return code ^ code >> 1


def result(trip=10.45e-6, held=1.2, node=1.0, vc=1.0, before=0x55, after=0x55, read=0x55):
    return frames.Result(trip, held, node, vc, before, after, read)


# DECK PLAN

def test_every_bit_written_both_ways():
    # .ic state, then the preset, then the code of the trip at typical
    rising = {(pixel, bit): 0 for pixel in range(frames.PIXELS) for bit in range(frames.BITS)}
    falling = dict(rising)
    for pixels in frames.COLUMN.values():
        for index, pixel in enumerate(pixels):
            states = [pixel.memory, frames.PRESET]
            if pixel.role == "lit":
                states.append(pixel.typical)
            for old, new in zip(states, states[1:]):
                for bit in range(frames.BITS):
                    rising[index, bit] += (~old & new) >> bit & 1
                    falling[index, bit] += (old & ~new) >> bit & 1
    assert min(rising.values()) >= 1
    assert min(falling.values()) >= 1


def test_currents_give_planned_codes():
    # trip time at typical on the extracted pixel, fitted to three trips of one run, st_int falling
    # at 250 ns; the last term is the comparator's delay falling with a steeper ramp
    for pixels in frames.COLUMN.values():
        for pixel in pixels:
            current_na = pixel.current * 1e9
            trip = (0.5512 + 20.01 / current_na - 0.02176 * current_na) * 1e-6
            code = int((trip - 0.2e-6) // 100e-9)
            if pixel.role == "dark":
                assert trip > frames.READ_START
            else:
                assert gray(code) == pixel.typical


def test_four_codes_ordered_by_current():
    for pixels in frames.COLUMN.values():
        codes = [255 if pixel.role == "dark" else frames.gray_to_binary(pixel.typical) for pixel in pixels]
        currents = [pixel.current for pixel in pixels]
        assert len(set(codes)) == 4
        assert sorted(codes) == [code for _, code in sorted(zip(currents, codes), reverse=True)]


def test_one_dark_pixel_shows_preset():
    dark = [pixel for pixels in frames.COLUMN.values() for pixel in pixels if pixel.role == "dark"]
    assert len(dark) == 1
    assert dark[0].memory ^ frames.PRESET == 0xFF
    assert not dark[0].tripped


def test_gray_to_binary():
    assert [frames.gray_to_binary(gray(code)) for code in (0, 1, 102, 127, 128, 255)] == [0, 1, 102, 127, 128, 255]


# NET NAMES

def test_schematic_names():
    found = frames.separators((CASES / "pixel_schematic.spice").read_text())
    assert frames.node(2, "xbit", "bit_b", found, 5) == "xcol.xpix2.xbit5.bit_b"
    assert frames.node(0, "xlatch", "qb", found) == "xcol.xpix0.xlatch.qb"


def test_extracted_names():
    found = frames.separators((CASES / "pixel_extracted.spice").read_text())
    assert frames.node(2, "xbit", "bit_b", found, 5) == "xcol.xpix2.xbit5_bit_b"
    assert frames.node(0, "xlatch", "qb", found) == "xcol.xpix0.xlatch_qb"


@pytest.mark.parametrize("text", ["", ".subckt pixel a b\nR1 a b 1k\n.ends\n", ".subckt column a\n.ends\n"])
def test_unknown_names_fail(text):
    with pytest.raises(frames.InputError):
        frames.separators(text)


# JUDGEMENT

def test_known_log():
    results = frames.parse(CASES / "frame_a.log")
    errors, faults, codes, _ = frames.judge(frames.COLUMN["frame_a"], results, 1.2)
    assert errors == [0, 0, 0, 0]
    assert faults == 0
    assert codes == [102, 204, 34, 255]


def test_read_against_either_bus_value():
    pixels = frames.COLUMN["frame_a"][:1]
    for before, after in ((0x55, 0x54), (0x54, 0x55)):
        assert frames.judge(pixels, [result(before=before, after=after)], 1.2, ordered=False)[0] == [0]
    for before, after in ((0x57, 0x54), (0x54, 0x57)):
        assert frames.judge(pixels, [result(before=before, after=after)], 1.2, ordered=False)[0] == [1]


def test_dark_pixel_against_preset():
    pixels = frames.COLUMN["frame_a"][3:]
    dark = result(trip=-1, held=-1, node=0.85, before=-1, after=-1, read=frames.PRESET)
    assert frames.judge(pixels, [dark], 1.2, ordered=False)[:2] == ([0], 0)
    unset = result(trip=-1, held=-1, node=0.85, before=-1, after=-1, read=0x7F)
    assert frames.judge(pixels, [unset], 1.2, ordered=False)[:2] == ([8], 0)
    tripped = result(trip=20e-6, before=0xC0, after=0xC0, read=0xC0)
    assert frames.judge(pixels, [tripped], 1.2, ordered=False)[:2] == ([0], 1)


def test_conversion_faults():
    pixels = frames.COLUMN["frame_a"][:1]
    for fault in (dict(trip=-1), dict(trip=26.2e-6), dict(held=0.3), dict(node=0.95)):
        assert frames.judge(pixels, [result(**fault)], 1.2, ordered=False)[1] == 1


@pytest.mark.parametrize("swap", [(0, 1), (1, 0), (2, 0), (0, 2)])
def test_order_faults(swap):
    pixels = frames.COLUMN["frame_a"]
    reads = [gray(102), gray(204), gray(34), frames.PRESET]
    results = [result(read=read, before=read, after=read) for read in reads[:3]]
    results.append(result(trip=-1, held=-1, before=-1, after=-1, read=frames.PRESET))
    assert frames.judge(pixels, results, 1.2)[1] == 0
    first, second = swap
    results[first], results[second] = results[second], results[first]
    assert frames.judge(pixels, results, 1.2)[1] >= 1


# BAD LOGS

BROKEN = {
    "missing pixel": ("pixel 3 ", "pixel 9 "),
    "truncated line": (" read 128", ""),
    "nan trip": ("trip -1", "trip nan"),
    "read of 300": ("read 128", "read 300"),
    "no end": ("deck complete", ""),
    "timestep": ("deck complete", "doAnalyses: TRAN:  Timestep too small\ndeck complete"),
    "lost ic": ("deck complete", "Warning : IC on non-existent node - xcol.xpix0.xbit0.bit, ignored\ndeck complete"),
    "no cosim": ("deck complete", "Instance: a.xbus.acounter   Message: d_cosim failed to load simulation binary\ndeck complete"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_log_fails(tmp_path, case):
    old, new = BROKEN[case]
    text = (CASES / "frame_a.log").read_text()
    assert old in text
    (tmp_path / "frame_a.log").write_text(text.replace(old, new))
    with pytest.raises(frames.InputError):
        frames.parse(tmp_path / "frame_a.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(frames.InputError):
        frames.parse(tmp_path / "frame_a.log")


# WHOLE COMMAND WITH A STAND-IN SIMULATOR

def command(tmp_path, logs, status=0):
    # The stand-in copies the case log of each deck and exits with the given status.
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "ngspice"
    stand_in.write_text(f"#!/bin/sh\ndeck=$(basename \"$2\" .spice)\ncat \"{logs}/$deck.log\"\nexit {status}\n")
    stand_in.chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environment = {**os.environ, "PATH": f"{bin_folder}:{os.environ['PATH']}", "SIGNOFF_DIR": str(run_folder),
                   "SIGNOFF_HEADER": str(CASES / "header.spice"), "SIGNOFF_NETLIST": str(CASES / "pixel_schematic.spice"),
                   "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, ROOT / "benches" / "column_frames.py", "column"],
                          capture_output=True, text=True, env=environment)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    lines = [line.split(" = ") for line in completed.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_figures_summed_over_decks(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    text = (CASES / "frame_a.log").read_text()
    (logs / "frame_a.log").write_text(text.replace("after 85 read 85", "after 85 read 87"))
    (logs / "frame_b.log").write_text((CASES / "frame_b.log").read_text().replace("held 1.19998", "held 0.1", 1))
    assert figures(command(tmp_path, logs)) == {"bit_errors": 1, "conversion_faults": 1}


def test_failed_deck_fails(tmp_path):
    completed = command(tmp_path, CASES, status=1)
    assert completed.returncode != 0
    assert " = " not in completed.stdout


# OVER-RANGE

def test_overrange_reads():
    pixels = frames.OVERRANGE["overrange"]
    dark = result(trip=-1, held=-1, node=0.85, before=-1, after=-1, read=frames.PRESET)
    bright = result(trip=0.31e-6, before=0x00, after=0x01, read=0x00)
    late = result(trip=0.31e-6, before=0x00, after=0x01, read=0x01)
    assert frames.judge(pixels, [dark, bright, dark, bright], 1.2, ordered=False)[:2] == ([0, 0, 0, 0], 0)
    pulled = result(trip=0.31e-6, node=0.94, before=0x00, after=0x01, read=0x00)
    assert frames.judge(pixels, [dark, pulled, dark, pulled], 1.2, ordered=False)[1] == 0
    assert frames.judge(pixels, [dark, late, dark, bright], 1.2, ordered=False)[0] == [0, 1, 0, 0]
    assert frames.judge(pixels, [dark, bright, dark, late], 1.2, ordered=False)[0] == [0, 0, 0, 1]


def test_notes_name_no_error():
    # signoff takes a printed line that starts with "error:" for a failed command
    pixels = frames.COLUMN["frame_a"][:1]
    notes = frames.judge(pixels, [result(trip=-1, read=0x57)], 1.2, ordered=False)[3]
    assert notes and not any(note.lower().startswith(("error", "fault")) for note in notes)
