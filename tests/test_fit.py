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
