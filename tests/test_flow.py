import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import drivers  # noqa: E402
import figures  # noqa: E402


# ROUTE VIOLATIONS
def test_last_count_stands():
    assert figures.route_violations(CASES / "route.log", CASES / "route_drc.rpt") == 0


def test_count_matches_drc_report():
    assert figures.route_violations(CASES / "route_short.log", CASES / "route_short_drc.rpt") == 1


def test_count_against_empty_drc_report_fails():
    with pytest.raises(figures.ReportError, match="lists 0"):
        figures.route_violations(CASES / "route_short.log", CASES / "route_drc.rpt")


def test_unfinished_route_fails():
    with pytest.raises(figures.ReportError, match="did not complete"):
        figures.route_violations(CASES / "route_stopped.log", CASES / "route_drc.rpt")


def test_missing_route_log_fails():
    with pytest.raises(figures.ReportError, match="cannot be read"):
        figures.route_violations(CASES / "absent.log", CASES / "route_drc.rpt")


# SLACK
def test_known_report():
    assert figures.corner_slack(CASES / "timing_slow.rpt") == {"setup": 9.2483, "hold": 0.4762}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    reports = {corner: CASES / f"timing_{corner}.rpt" for corner in order}
    lines = figures.figures(CASES / "route.log", CASES / "route_drc.rpt", reports)
    assert "setup_slack_ns = 9.2483" in lines
    assert "hold_slack_ns = 0.2009" in lines
    assert lines[0] == "route_violations = 0"


def test_worst_is_the_smaller():
    assert figures.worst([0.5, -0.2]) == -0.2
    assert figures.worst([-0.2, 0.5]) == -0.2


@pytest.mark.parametrize("name, message", [("no_hold.rpt", "no hold slack"),
                                           ("garbled.rpt", "not a number"),
                                           ("infinite.rpt", "is not finite"),
                                           ("empty.rpt", "empty"),
                                           ("absent.rpt", "cannot be read")])
def test_bad_report_fails(name, message):
    with pytest.raises(figures.ReportError, match=message):
        figures.corner_slack(CASES / name)


def test_bad_report_exits_non_zero_and_prints_nothing():
    result = subprocess.run([sys.executable, ROOT / "flow" / "figures.py", CASES / "route.log",
                             CASES / "route_drc.rpt", f"slow={CASES / 'timing_slow.rpt'}",
                             f"fast={CASES / 'garbled.rpt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr


# GRAY BUS DRIVERS
def test_registers_through_buffers_pass():
    chains = drivers.check(CASES / "good.v", CASES / "cells.lib", "gray", 2)
    assert chains["gray[0]"][-1] == "gray[0]$_DFF_PN0_/Q (sg13g2_dfrbp_1)"
    assert len(chains["gray[0]"]) == 3
    assert chains["gray[1]"][-1] == "gray[1]$_DFF_PN1_/Q_N (sg13g2_dfrbp_1)"


@pytest.mark.parametrize("name, cell", [("xor.v", "sg13g2_xor2_1"), ("inverter.v", "sg13g2_inv_1")])
def test_gate_on_the_bus_fails(name, cell):
    with pytest.raises(drivers.NetlistError, match=rf"gray\[1\]: .*\({cell}\) is neither"):
        drivers.check(CASES / name, CASES / "cells.lib", "gray", 2)


def test_missing_port_fails():
    with pytest.raises(drivers.NetlistError, match=r"no output port gray\[2\]"):
        drivers.check(CASES / "good.v", CASES / "cells.lib", "gray", 3)


def test_gate_on_the_bus_exits_non_zero():
    result = subprocess.run([sys.executable, ROOT / "flow" / "drivers.py", CASES / "xor.v",
                             CASES / "cells.lib", "gray", "2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "sg13g2_xor2_1" in result.stderr


# FLOW SCRIPT
def test_flow_without_its_tools_fails():
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, ROOT / "flow" / "run.py"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
