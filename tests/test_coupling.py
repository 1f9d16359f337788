import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def run(name):
    return subprocess.run([sys.executable, ROOT / "layout" / "coupling.py", str(CASES / name)],
                          capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, text = line.split(" = ")
        values[name] = text.split()[-1] if name == "worst" else float(text.split()[0])
    return values


def test_known_couplings():
    result = run("block_known.spice")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["left bl7"] == pytest.approx(0.006, abs=1e-6)  # two capacitors, both orders
    assert values["own st_int"] == pytest.approx(0.012, abs=1e-6)
    assert values["own vbn"] == pytest.approx(0.005, abs=1e-6)  # continued line, merged net named from row 2
    assert values["own rs"] == pytest.approx(0.003, abs=1e-6)  # horizontal line placed by its row
    assert values["above rs"] == pytest.approx(0.001, abs=1e-6)
    assert values["right bl7"] == 0.0 and values["own bl7"] == 0.0  # line to line is not the node's
    assert values["own vref"] == pytest.approx(0.6, abs=1e-6)
    assert len(values) == 3 * 21 + 3 * 2 + 1
    assert "own vref = 0.60000 (reference, not judged)" in result.stdout
    assert "worst = own st_int 0.01200" in result.stdout  # the quiet vref is larger, but not judged


def test_worst_in_either_order():
    for name in ("block_known.spice", "block_swapped.spice"):
        result = run(name)
        assert result.returncode == 0, result.stderr
        assert "worst = own st_int 0.01200" in result.stdout, name


@pytest.mark.parametrize("name, message", [
    ("block_over.spice", "left bl7 couples 0.02500 fF"),  # a line over the limit, in two pieces
    ("block_shorted.spice", "own range"),  # a line missing, as when shorted to another
    ("block_garbled.spice", "zero"),  # a value that cannot be read
    ("block_no_node.spice", "p1_1/pd"),  # no centre node
])
def test_bad_block_fails(name, message):
    result = run(name)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_file_fails():
    result = run("absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
