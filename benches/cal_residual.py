#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

import model
from logic import read_count, run
from measure import MeasureError, emit, prepare, read_figures, read_table, run_deck, signoff_environment
from noise import integrate

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/residual_tb.sv", "rtl/th_cal.sv", "model/th_model.sv"]
NOISE_BAND = (1e3, 100e9)   # Hz, the whole .noise sweep
CASES = 48
OFFSET_SPAN = 26.0          # search steps either side, so that both searches stay inside the range
COMPARATOR_SPAN = 3.2       # search steps either side, about the comparator's sigma
NOISE_SEED = 7
GOLDEN = (math.sqrt(5) - 1) / 2


# CASES

def cases(step_v, count=CASES):
    """Channel and comparator offsets in volts, channel offsets evenly across the range.

    Their spacing is not a whole number of steps, so they fall at every place within a step.
    The comparator's offsets follow the golden-ratio sequence over +-COMPARATOR_SPAN."""
    if step_v <= 0 or count < 2:
        raise MeasureError(f"no cases for a step of {step_v:g} V")
    offsets = np.linspace(-OFFSET_SPAN, OFFSET_SPAN, count)
    comparators = COMPARATOR_SPAN * (2 * np.mod(np.arange(count) * GOLDEN, 1.0) - 1)
    return [(float(step_v * offset), float(step_v * comparator)) for offset, comparator in zip(offsets, comparators)]


def write_cases(path, pairs):
    path.write_text("".join(f"{offset!r} {comparator!r}\n" for offset, comparator in pairs))


# COMPARATOR NOISE

def integrated_noise(table, low, high):
    """Root of the integral of the squared density over low to high, trapezoids on the sweep's points.

    The sweep must span the band, so that no part of it is left out."""
    frequency = table["scale"]
    density = table["onoise_spectrum"]
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the noise sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not span {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a negative noise density")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few noise points in the band")
    return math.sqrt(integrate(frequency[inside], density[inside]))


def comparator_noise(folder, header, netlist, ngspice="ngspice", band=NOISE_BAND):
    """Input-referred rms noise of th_cmp, and its preamplifier's gain.

    The preamplifier's output noise is what the StrongARM samples, so its whole integral is
    referred back through the gain at 1 MHz, where the held output lies."""
    text = run_deck(folder, "cmp_noise", prepare((ROOT / "benches/cmp_noise.sp").read_text(), header, netlist), ngspice)
    gain = read_figures(text, ["preamp_gain"], folder / "cmp_noise.log")["preamp_gain"]
    if gain <= 1:
        raise MeasureError(f"the preamplifier's gain is {gain:.3g}")
    table = read_table(folder / "cmp_noise.txt", ["onoise_spectrum"])
    return integrated_noise(table, *band) / gain, gain


# RESIDUALS

def read_residuals(text, count, source):
    """Residual of each case in mV, from 'CASE index offset comparator code residual' lines.

    The run must have reached its end and printed every case once and in order."""
    printed = read_count(text, "cases", "CASE", True, source)
    if printed != count:
        raise MeasureError(f"{source}: {printed} cases run, {count} given")
    residuals = []
    for line in text.splitlines():
        if not line.startswith("CASE "):
            continue
        words = line.split()
        try:
            index, code = int(words[1]), int(words[4])
            values = [float(word) for word in (words[2], words[3], words[5])]
        except (IndexError, ValueError):
            raise MeasureError(f"{source}: garbled line {line.strip()!r}") from None
        if len(words) != 6 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{source}: garbled line {line.strip()!r}")
        if index != len(residuals):
            raise MeasureError(f"{source}: case {index} out of order")
        if not 0 <= code <= 127:
            raise MeasureError(f"{source}: code {code} outside 0 to 127")
        residuals.append(values[2])
    return residuals


def worst(residuals):
    """Largest residual magnitude, its case and the rms over the cases."""
    if not residuals:
        raise MeasureError("no residuals")
    magnitudes = np.abs(np.asarray(residuals, dtype=float))
    index = int(np.argmax(magnitudes))
    return {"residual_mv": float(magnitudes[index]), "worst_case": float(index),
            "residual_rms_mv": float(np.sqrt(np.mean(magnitudes ** 2)))}


def calibrate(folder, params, pairs, noise_v, seed, iverilog="iverilog", vvp="vvp"):
    image = folder / "residual_tb.vvp"
    run([iverilog, "-g2012", "-s", "th_cal_residual", "-o", str(image)] + [str(ROOT / path) for path in SOURCES],
        folder / "residual_tb.compile.log", "iverilog on benches/residual_tb.sv")
    if not image.is_file():
        raise MeasureError(f"iverilog wrote no {image}")
    listed = folder / "residual_cases.txt"
    write_cases(listed, pairs)
    text = run([vvp, "-n", str(image), f"+params={params}", f"+cases={listed}", f"+noise={noise_v!r}", f"+seed={seed}"],
               folder / "residual_tb.log", "vvp on residual_tb")
    return read_residuals(text, len(pairs), folder / "residual_tb.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst offset after calibration over offsets across the trim range, th_cal against the model fitted at the corner, with the comparator's noise from its own .noise at the corner.")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_environment()
        folder = folder.resolve()
        values = model.characterise(folder, header, netlist, args.ngspice)
        params = folder / "model_params.txt"
        model.write_parameters(params, values)
        steps = model.trim_steps(values)

        noise_v, gain = comparator_noise(folder, header, netlist, args.ngspice)
        residuals = calibrate(folder, params, cases(1e-3 * steps["trim_step_mv"]), noise_v, NOISE_SEED,
                              args.iverilog, args.vvp)

        figures = worst(residuals)
        figures.update({
            "comparator_noise_uv": 1e6 * noise_v,
            "preamp_gain": gain,
            "trim_step_mv": steps["trim_step_mv"],
            "trim_dnl_lsb": steps["trim_dnl_lsb"],
            "trim_half_error_lsb": steps["trim_half_error_lsb"],
            "cases": float(len(residuals)),
        })
        emit(figures)
    except (MeasureError, OSError) as error:
        print(f"cal_residual: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
