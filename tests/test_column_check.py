import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column"
sys.path.insert(0, str(ROOT / "benches"))

import column_check as check  # noqa: E402


def gray(code):
    return code ^ code >> 1


def result(role="lit", current=2e-9, trip=10.45e-6, held=1.2, node=1.0, vc=1.0, before=0x55, after=0x55,
           read=0x55):
    return check.Result(role, current, trip, held, node, vc, before, after, read)


def dark(read=check.PRESET):
    return result(role="dark", current=0.3e-9, trip=-1, held=-1, node=0.85, before=-1, after=-1, read=read)


# DECK PLAN
# The start memories, currents and roles below are those of benches/column_frame.spice.

def deck_plan():
    text = (ROOT / "benches" / "column_frame.spice").read_text()
    memory, latch = {}, {}
    for token in text.replace("\n+", " ").split():
        if token.startswith("v(xpix") and "=" in token:
            name, value = token.split("=")
            pixel = int(name[6])
            high = value != "0"
            if ".xbit" in name and name.endswith(".bit)"):
                memory[pixel] = memory.get(pixel, 0) | high << int(name.split(".xbit")[1][0])
            elif name.endswith(".q)"):
                latch[pixel] = high
    return memory, latch


def test_every_bit_written_both_ways():
    # start memory, then the preset, then the code of the trip at typical
    memory, latch = deck_plan()
    codes = {0: gray(102), 1: gray(51), 3: gray(204)}
    rising, falling = [0] * 8, [0] * 8
    for pixel, start in memory.items():
        states = [start, check.PRESET] + ([codes[pixel]] if pixel in codes else [])
        for old, new in zip(states, states[1:]):
            for bit in range(8):
                rising[bit] += (~old & new) >> bit & 1
                falling[bit] += (old & ~new) >> bit & 1
    assert min(rising) >= 1 and min(falling) >= 1
    assert codes[0] == 0x55 and codes[1] == 0x2A and codes[3] == 0xAA


def test_one_dark_pixel_from_power_up_state():
    memory, latch = deck_plan()
    assert sorted(latch.items()) == [(0, True), (1, True), (2, False), (3, True)]
    assert memory[2] ^ check.PRESET == 0xFF


def test_gray_to_binary():
    assert [check.gray_to_binary(gray(code)) for code in (0, 1, 102, 127, 128, 255)] == [0, 1, 102, 127, 128, 255]


# JUDGEMENT

def test_known_log():
    results = check.parse(CASES / "column.log")
    assert [item.role for item in results] == ["lit", "lit", "dark", "lit"]
    assert results[1].current == pytest.approx(4.093e-9)
    errors, faults, codes, _ = check.judge(results, 1.2)
    assert errors == [0, 0, 0, 0]
    assert faults == 0
    assert codes == [102, 51, 255, 204]


def test_read_against_either_bus_value():
    for before, after in ((0x55, 0x54), (0x54, 0x55)):
        assert check.judge([result(before=before, after=after)], 1.2, ordered=False)[0] == [0]
    for before, after in ((0x57, 0x54), (0x54, 0x57)):
        assert check.judge([result(before=before, after=after)], 1.2, ordered=False)[0] == [1]


def test_dark_pixel_against_preset():
    assert check.judge([dark()], 1.2, ordered=False)[:2] == ([0], 0)
    assert check.judge([dark(read=0x7F)], 1.2, ordered=False)[:2] == ([8], 0)
    tripped = result(role="dark", trip=20e-6, before=0xC0, after=0xC0, read=0xC0)
    assert check.judge([tripped], 1.2, ordered=False)[:2] == ([0], 1)


def test_conversion_faults():
    for fault in (dict(trip=-1), dict(trip=26.2e-6), dict(held=0.3), dict(node=0.95)):
        assert check.judge([result(**fault)], 1.2, ordered=False)[1] == 1


@pytest.mark.parametrize("swap", [(0, 1), (1, 0), (3, 0), (0, 3)])
def test_order_faults(swap):
    currents = [2.013e-9, 4.093e-9, 0.3e-9, 0.9947e-9]
    reads = [gray(102), gray(51), check.PRESET, gray(204)]
    results = [result(current=current, read=read, before=read, after=read) for current, read in zip(currents, reads)]
    results[2] = dark()
    assert check.judge(results, 1.2)[1] == 0
    first, second = swap
    results[first], results[second] = (result(current=results[first].current, read=results[second].read,
                                              before=results[second].read, after=results[second].read),
                                       result(current=results[second].current, read=results[first].read,
                                              before=results[first].read, after=results[first].read))
    assert check.judge(results, 1.2)[1] >= 1


def test_sweep_allows_a_shared_code_in_both_orders():
    same = [result(current=current, read=gray(60), before=gray(60), after=gray(60)) for current in (2.01e-9, 2.02e-9)]
    assert check.judge(same, 1.2)[1] == 1
    assert check.judge(same, 1.2, ties=True)[1] == 0
    assert check.judge(same[::-1], 1.2, ties=True)[1] == 0
    above = result(current=2.02e-9, read=gray(61), before=gray(61), after=gray(61))
    assert check.judge([same[0], above], 1.2, ties=True)[1] == 1
    assert check.judge([above, same[0]], 1.2, ties=True)[1] == 1


# BAD LOGS

BROKEN = {
    "missing pixel": ("pixel 3 ", "pixel 9 "),
    "missing plan": ("plan 2 dark\n", ""),
    "unknown role": ("plan 2 dark", "plan 2 grey"),
    "truncated line": (" read 170", ""),
    "nan trip": ("trip -1", "trip nan"),
    "read of 300": ("read 128", "read 300"),
    "no end": ("deck complete", ""),
    "timestep": ("deck complete", "doAnalyses: TRAN:  Timestep too small\ndeck complete"),
    "lost ic": ("deck complete", "Warning : IC on non-existent node - xpix0.xbit0.bit, ignored\ndeck complete"),
    "no cosim": ("deck complete", "Instance: a.xbus.acounter   Message: d_cosim failed to load simulation binary\ndeck complete"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_log_fails(tmp_path, case):
    old, new = BROKEN[case]
    text = (CASES / "column.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    with pytest.raises(check.InputError):
        check.parse(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(check.InputError):
        check.parse(tmp_path / "run.log")


# WHOLE POST SCRIPT

def post(tmp_path, text, mode="column"):
    (tmp_path / "run.log").write_text(text)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, ROOT / "benches" / "column_check.py", mode],
                          capture_output=True, text=True, env=environment)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    lines = [line.split(" = ") for line in completed.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_figures(tmp_path):
    text = (CASES / "column.log").read_text()
    assert figures(post(tmp_path, text)) == {"bit_errors": 0, "conversion_faults": 0}
    text = text.replace("after 85 read 85", "after 85 read 87").replace("held 1.18311", "held 0.1", 1)
    assert figures(post(tmp_path, text)) == {"bit_errors": 1, "conversion_faults": 1}


def test_broken_log_gives_no_figure(tmp_path):
    completed = post(tmp_path, (CASES / "column.log").read_text().replace("deck complete", ""))
    assert completed.returncode != 0
    assert " = " not in completed.stdout


# OVER-RANGE

def test_overrange_reads():
    bright = result(role="bright", current=1.2e-6, trip=0.31e-6, before=0x00, after=0x01, read=0x00)
    late = result(role="bright", current=1.2e-6, trip=0.31e-6, before=0x00, after=0x01, read=0x01)
    assert check.judge([dark(), bright, dark(), bright], 1.2, ordered=False)[:2] == ([0, 0, 0, 0], 0)
    pulled = result(role="bright", current=1.2e-6, trip=0.31e-6, node=0.94, before=0x00, after=0x01, read=0x00)
    assert check.judge([dark(), pulled, dark(), pulled], 1.2, ordered=False)[1] == 0
    assert check.judge([dark(), late, dark(), bright], 1.2, ordered=False)[0] == [0, 1, 0, 0]
    assert check.judge([dark(), bright, dark(), late], 1.2, ordered=False)[0] == [0, 0, 0, 1]


def test_overrange_figures(tmp_path):
    text = "\n".join(["plan 0 dark", "plan 1 bright", "plan 2 dark", "plan 3 bright",
                      "pixel 0 current 3E-10 trip -1 held -1 node 0.84 vc 1 before -1 after -1 read 128",
                      "pixel 1 current 1.2E-06 trip 3.1E-07 held 1.2 node 0.95 vc 1 before 0 after 1 read 1",
                      "pixel 2 current 3E-10 trip -1 held -1 node 0.84 vc 1 before -1 after -1 read 128",
                      "pixel 3 current 1.2E-06 trip 3.1E-07 held 1.2 node 0.95 vc 1 before 0 after 1 read 0",
                      "deck complete"])
    assert figures(post(tmp_path, text, "overrange")) == {"overrange_errors": 1, "conversion_faults": 0,
                                                          "dark_code_min": 255, "bright_code_max": 1}


def test_notes_name_no_error():
    # signoff takes a printed line that starts with "error:" for a failed command
    notes = check.judge([result(trip=-1, read=0x57)], 1.2, ordered=False)[3]
    assert notes and not any(note.lower().startswith(("error", "fault")) for note in notes)
