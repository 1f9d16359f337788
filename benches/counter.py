import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COUNTER_RTL = [ROOT / "rtl" / "gray_counter.sv"]
DESIGNS = {
    "counter": {
        "rtl": COUNTER_RTL,
        "failures": ROOT / "benches" / "counter_tb.sv",
        "unknown_outputs": ROOT / "benches" / "counter_reset_tb.sv",
    },
    "sequencer": {
        "rtl": COUNTER_RTL + [ROOT / "rtl" / "tile_control.sv"],
        "failures": ROOT / "benches" / "sequencer_tb.sv",
        "unknown_outputs": ROOT / "benches" / "sequencer_reset_tb.sv",
    },
}
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def run_tool(command, folder, log):
    try:
        completed = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                   text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s ({log.name})")
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        # Result lines stay in the log, so a failed run shows no figure.
        tail = [line for line in (completed.stdout + completed.stderr).splitlines() if " = " not in line]
        raise BenchError(f"{command[0]} exited with {completed.returncode} ({log}):\n" + "\n".join(tail[-20:]))
    return completed.stdout


def measure(figure, bench, rtl, folder):
    # Every line that starts with the figure's name must be the one well-formed result line.
    name = Path(bench).stem
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compile_log = folder / f"{name}.compile.log"
    run_tool(["iverilog", "-g2012", "-o", image, *rtl, bench], folder, compile_log)
    output = run_tool(["vvp", "-N", image], folder, folder / f"{name}.log")
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(figure)]
    if len(lines) != 1:
        raise BenchError(f"{name} printed {len(lines)} lines for {figure}, not one")
    match = re.fullmatch(rf"{figure} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"{name} printed an unreadable line: {lines[0]}")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", choices=DESIGNS, default="counter")
    parser.add_argument("--rtl", type=Path, nargs="+", help="RTL in place of the design's own")
    parser.add_argument("--bench", nargs=2, action="append", default=[], metavar=("FIGURE", "FILE"))
    arguments = parser.parse_args()

    design = DESIGNS[arguments.design]
    rtl = arguments.rtl or design["rtl"]
    benches = {figure: design[figure] for figure in ("failures", "unknown_outputs")}
    for figure, bench in arguments.bench:
        if figure not in benches:
            parser.error(f"no figure {figure}")
        benches[figure] = Path(bench).resolve()
    for path in [*rtl, *benches.values()]:
        if not Path(path).is_file():
            parser.error(f"{path} is missing")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / arguments.design).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Figures are printed only once both benches have given theirs.
    try:
        results = {figure: measure(figure, bench, [Path(path).resolve() for path in rtl], folder)
                   for figure, bench in benches.items()}
    except BenchError as error:
        sys.exit(f"{arguments.design} bench: {error}")
    for figure, value in results.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
