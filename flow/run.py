#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import drivers  # noqa: E402
import figures  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "corner_timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}:\n" + "\n".join(tail))


def make_command(flow_home, work):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "NUM_CORES=1"]


def flow_variables(flow_home, work, names):
    command = make_command(flow_home, work) + ["-s"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read the flow's settings:\n{result.stderr}")
    found = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"make gave no value for {', '.join(missing)}")
    return found


def main():
    # TOOLS
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    flow_home = Path(os.environ["FLOW_HOME"])
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # A fresh folder on every run, so that no report of an earlier run is read.
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    settings = flow_variables(flow_home, work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "CORNERS"])
    results = Path(settings["RESULTS_DIR"])
    logs = Path(settings["LOG_DIR"])
    reports = Path(settings["REPORTS_DIR"])
    corners = settings["CORNERS"].split()
    libraries = flow_variables(flow_home, work, [f"{corner.upper()}_LIB_FILES" for corner in corners])

    # SYNTHESIS TO ROUTING
    # The final report stage writes the routed netlist and the extracted parasitics.
    run(make_command(flow_home, work) + [str(logs / "6_report.log")], work / "make.log", cwd=work)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    # TIMING AT EACH CORNER
    corner_reports = {}
    for corner in corners:
        report = reports / f"timing_{corner}.rpt"
        environment = {**os.environ,
                       "COUNTER_LIBERTY": libraries[f"{corner.upper()}_LIB_FILES"],
                       "COUNTER_ODB": str(results / "6_final.odb"),
                       "COUNTER_SPEF": str(results / "6_final.spef"),
                       "COUNTER_SDC": str(SDC),
                       "COUNTER_REPORT": str(report)}
        run(["openroad", "-threads", "1", "-no_splash", "-exit", str(TIMING)],
            logs / f"timing_{corner}.log", cwd=work, env=environment)
        corner_reports[corner] = report

    # GRAY BUS DRIVERS
    liberty = libraries[f"{corners[0].upper()}_LIB_FILES"].split()[0]
    chains = drivers.check(results / "6_final.v", liberty, "gray", 8)
    with open(reports / "gray_drivers.rpt", "w") as output:
        for port, chain in chains.items():
            print(f"{port} <- {drivers.describe(chain)}", file=output)

    lines = figures.figures(logs / "5_2_route.log", reports / "5_route_drc.rpt", corner_reports)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, figures.ReportError, drivers.NetlistError) as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        sys.exit(1)
