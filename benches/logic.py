#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import model
from measure import MeasureError, emit, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/th_cal.sv", "model/th_model.sv"]

# bench file, top module, figure, marker of its lines, whether each line is one count
BENCHES = [
    ("benches/logic_tb.sv", "th_cal_bench", "failures", "FAIL", True),
    ("benches/reset_tb.sv", "th_cal_reset", "unknown_outputs", "UNKNOWN", False),
]
STOPPED = re.compile(r"^\s*(ERROR|FATAL)\b|\$(fatal|error)\b")
FINISHED = re.compile(r"\$finish called at")


def read_count(text, figure, marker, exact, source):
    """The count printed as 'figure = N' at the end of a run that reached its $finish.

    The run must show no $error or $fatal, print the figure exactly once as a whole number
    before $finish, and print marker lines only when the count is not zero. Where each
    marker line stands for one count, the two must agree."""
    lines = text.splitlines()
    stopped = [line.strip() for line in lines if STOPPED.search(line)]
    if stopped:
        raise MeasureError(f"{source}: {stopped[0]}")
    finish = [number for number, line in enumerate(lines) if FINISHED.search(line)]
    if not finish:
        raise MeasureError(f"{source}: the bench stopped before its end")
    found = [(number, line) for number, line in enumerate(lines) if line.split("=")[0].strip() == figure]
    if not found:
        raise MeasureError(f"{source}: no {figure}")
    if len(found) > 1:
        raise MeasureError(f"{source}: {figure} printed {len(found)} times")
    number, line = found[0]
    match = re.fullmatch(rf"{figure} = (\d+)", line.strip())
    if not match:
        raise MeasureError(f"{source}: garbled line {line.strip()!r}")
    if number > finish[0]:
        raise MeasureError(f"{source}: {figure} printed after $finish")
    count = int(match.group(1))
    marked = sum(1 for line in lines if line.startswith(marker + " "))
    if exact and marked != count:
        raise MeasureError(f"{source}: {marked} {marker} lines but {figure} = {count}")
    if (marked == 0) != (count == 0):
        raise MeasureError(f"{source}: {marked} {marker} lines but {figure} = {count}")
    return count


def run(command, log, what):
    done = subprocess.run(command, cwd=log.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        stopped = [line.strip() for line in (done.stdout + done.stderr).splitlines() if STOPPED.search(line)]
        reason = f": {stopped[0]}" if stopped else ""
        raise MeasureError(f"{what} ended with code {done.returncode}, see {log}{reason}")
    return done.stdout + done.stderr


def bench(folder, params, source, top, figure, marker, exact, iverilog, vvp):
    name = Path(source).stem
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / path) for path in [source] + DESIGN]
    run([iverilog, "-g2012", "-s", top, "-o", str(image)] + sources, folder / f"{name}.compile.log", f"iverilog on {source}")
    if not image.is_file():
        raise MeasureError(f"iverilog wrote no {image}")
    text = run([vvp, "-n", str(image), f"+params={params}"], folder / f"{name}.log", f"vvp on {name}")
    return read_count(text, figure, marker, exact, folder / f"{name}.log")


def fitted(folder):
    """The model's parameter set, fitted here from the blocks as the model bench fits it."""
    header, netlist, _ = signoff_environment()
    values = model.characterise(folder, header, netlist)
    params = folder / "model_params.txt"
    model.write_parameters(params, values)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of th_cal around the channel model, and its reset test, in Icarus.")
    parser.add_argument("--params", help="model parameter file; by default the bench fits its own at the run's corner")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if args.params:
            params = Path(args.params).resolve()
        else:
            params = fitted(folder)
        if not params.is_file():
            raise MeasureError(f"no parameter file {params}")

        figures = {}
        for source, top, figure, marker, exact in BENCHES:
            figures[figure] = bench(folder, params, source, top, figure, marker, exact, args.iverilog, args.vvp)
        emit(figures)
    except (MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
