import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fit"
CURRENTS = {"low": np.geomspace(1e-9, 12e-9, 6), "bright": np.geomspace(4e-9, 50e-9, 6)}
NOMINAL = {"low": 200e-9, "bright": 800e-9}


def run(mode, *arguments, **settings):
    environment = {**os.environ, "SIGNOFF_VC": "1.0", "SIGNOFF_VREF": "0.6", **settings}
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, ROOT / "benches" / "fit.py", mode, *arguments],
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def synthetic(path, gain=(1.0, 1.0), bump=(0, 0)):
    lines = []
    for (name, currents), scale, extra in zip(CURRENTS.items(), gain, bump):
        codes = np.round(scale * NOMINAL[name] / currents + 1.0)  # the bus rounds to the nearest count
        codes[2] += extra
        lines += [f"point {name} {current:.4e} {code:.0f}" for current, code in zip(currents, codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_transfer_recovers_gains():
    result = figures(run("transfer", CASES / "transfer.log"))
    assert result["gain_low_na"] == pytest.approx(202, rel=0.005)
    assert result["gain_bright_na"] == pytest.approx(796, rel=0.005)
    assert result["range_ratio"] == pytest.approx(796 / 202, rel=0.01)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=0.3)
    assert result["fit_error_lsb"] < 0.6


def test_fpn_recovers_gain_and_delay():
    result = figures(run("fpn", CASES / "fpn.log"))
    assert result["gain"] == pytest.approx(20.4, rel=0.001)
    assert result["delay_ns"] == pytest.approx(85, abs=0.5)


def test_log_defaults_to_run_folder(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "transfer.log").read_text())
    assert figures(run("transfer", SIGNOFF_DIR=str(tmp_path))) == figures(run("transfer", CASES / "transfer.log"))


# WORST OF TWO RANGES

@pytest.mark.parametrize("bump", [(5, 2), (2, 5)])
def test_fit_error_takes_worse_range(tmp_path, bump):
    result = figures(run("transfer", synthetic(tmp_path / "run.log", bump=bump)))
    assert result["fit_error_lsb"] == pytest.approx(4.15, abs=0.6)


@pytest.mark.parametrize("gain", [(1.04, 0.99), (0.99, 1.04), (0.96, 1.01), (1.01, 0.96)])
def test_gain_error_takes_worse_range(tmp_path, gain):
    result = figures(run("transfer", synthetic(tmp_path / "run.log", gain=gain)))
    assert result["gain_error_pct"] == pytest.approx(4.0, abs=0.4)


# BAD INPUT

GARBLED = {
    "five points": ("point low 4.4413e-09 47\n", ""),
    "truncated line": ("point bright 1.0986e-08 74", "point bright 1.0986e-08"),
    "code of 300": ("point low 1.0000e-09 203", "point low 1.0000e-09 300"),
    "negative current": ("point bright 4.0000e-09", "point bright -4.0000e-09"),
    "nan code": ("point low 1.2000e-08 18", "point low 1.2000e-08 nan"),
}


def check_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() and "Traceback" not in result.stderr


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_log_fails(tmp_path, case):
    old, new = GARBLED[case]
    text = (CASES / "transfer.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    check_failed(run("transfer", tmp_path / "run.log"))


@pytest.mark.parametrize("mode", ["transfer", "fpn"])
def test_missing_log_fails(tmp_path, mode):
    check_failed(run(mode, tmp_path / "run.log"))
    check_failed(run(mode, SIGNOFF_DIR=None))


def test_missing_vc_fails():
    check_failed(run("transfer", CASES / "transfer.log", SIGNOFF_VC=None))


def test_five_trips_fail(tmp_path):
    text = (CASES / "fpn.log").read_text().replace("trip 2.7019e-09 7.635186e-06\n", "")
    (tmp_path / "run.log").write_text(text)
    check_failed(run("fpn", tmp_path / "run.log"))


# RANGE RATIO FROM TRIP TIMES

def ratio_log(path, low=50e-15, bright=200e-15, delay=120e-9, bright_first=False):
    rows = {"low": [(1.5e-9, low), (10e-9, low)], "bright": [(6e-9, bright), (40e-9, bright)]}
    order = ["bright", "low"] if bright_first else ["low", "bright"]
    lines = [f"trip {name} {current:.4e} {capacitance * 0.4 / current + delay:.6e}"
             for name in order for current, capacitance in rows[name]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ratio_known_answer():
    result = figures(run("ratio", CASES / "ratio.log"))
    assert result["range_ratio"] == pytest.approx(4.0, rel=1e-4)
    assert result["node_low_ff"] == pytest.approx(50.0, rel=1e-4)
    assert result["node_bright_ff"] == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize("bright_first", [False, True])
@pytest.mark.parametrize("low, bright", [(50e-15, 190e-15), (52e-15, 200e-15)])
def test_ratio_is_bright_over_low(tmp_path, bright_first, low, bright):
    result = figures(run("ratio", ratio_log(tmp_path / "run.log", low, bright, bright_first=bright_first)))
    assert result["range_ratio"] == pytest.approx(bright / low, rel=1e-4)


def test_ratio_ignores_delay(tmp_path):
    slow = figures(run("ratio", ratio_log(tmp_path / "slow.log", delay=400e-9)))
    assert slow["range_ratio"] == pytest.approx(4.0, rel=1e-4)


def test_ratio_uses_the_swing():
    result = figures(run("ratio", CASES / "ratio.log", SIGNOFF_VREF="0.8"))
    assert result["node_low_ff"] == pytest.approx(100.0, rel=1e-4)


RATIO_GARBLED = {
    "missing time": ("trip low 10e-9 2.12000e-06", "trip low 10e-9"),
    "negative time": ("trip bright 40e-9 2.12000e-06", "trip bright 40e-9 -2.12000e-06"),
    "third range": ("trip bright 6e-9", "trip dim 6e-9"),
    "one low point": ("trip low 1.5e-9 1.345333e-05\n", ""),
    "equal currents": ("trip bright 40e-9", "trip bright 6e-9"),
}


@pytest.mark.parametrize("case", RATIO_GARBLED)
def test_ratio_garbled_log_fails(tmp_path, case):
    old, new = RATIO_GARBLED[case]
    text = (CASES / "ratio.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    check_failed(run("ratio", tmp_path / "run.log"))


def test_ratio_missing_log_fails(tmp_path):
    check_failed(run("ratio", tmp_path / "run.log"))
