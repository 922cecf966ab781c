#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, emit, numbers, prepare, read_table, run_deck, signoff_environment
from spectrum import SpectrumError, analyse, read_samples

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model/th_model.sv", ROOT / "model/th_model_tone.sv"]
FIT_SPAN = 0.35          # V, wider than the 0.25 V peak so that the sweep's larger tones stay inside
LEAD_FIT_TOP = 1e9       # Hz, above it the gate poles bend the lead's response
PATH_INPUTS = {"min": "vdiff", "fb": "vout", "ff": "vout"}   # what each path senses
BIAS_LEVEL = 0.2         # V, the levels of the paths' admittance runs in benches/model_paths.sp
CODES = 128              # DAC codes in half steps; the searches use the even ones
TONE = {"frequency": 4.6875e6, "amplitude": 0.25, "samples": 128, "bin": 15}
SAMPLE_RATE = 40e6
POINTS = [(39, 0.25), (63, 0.25), (15, 0.35)]   # transistor points of the sweep: bin, V peak differential
TONE_PARAMS = ".param fin=4.6875e6 peak=0.125 period=25n"


# FITS

def odd_terms(volts, current, span=FIT_SPAN):
    """Gain, third- and fifth-order terms and zero-input current of one path.

    A polynomial to the fifth order is fitted over |v| <= span, and the odd terms are
    returned as i = i0 + g (v + a3 v^3 + a5 v^5). Even terms, which need mismatch, are
    dropped."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(volts) <= span + 1e-12
    if np.count_nonzero(inside) < 12 or volts[inside].min() > -0.9 * span or volts[inside].max() < 0.9 * span:
        raise MeasureError(f"the sweep does not cover +-{span} V with enough points")
    coefficients = np.polynomial.polynomial.polyfit(volts[inside], current[inside], 5)
    gain = coefficients[1]
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError("a path has no gain")
    return {"g": gain, "a3": coefficients[3] / gain, "a5": coefficients[5] / gain, "i0": coefficients[0]}


def lead_network(frequency, ratio, top=LEAD_FIT_TOP):
    """Zero and pole of (1 + s/wz)/(1 + s/wp) fitted to a response normalised to 1 at DC.

    H (1 + s u) = 1 + s v is linear in u = 1/wp and v = 1/wz, solved by least squares
    over real and imaginary parts up to `top`."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    used = frequency <= top
    if np.count_nonzero(used) < 4:
        raise MeasureError("too few points for the lead network")
    s = 2j * np.pi * frequency[used]
    matrix = np.vstack([s, -s * ratio[used]]).T
    target = ratio[used] - 1
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    over_zero, over_pole = solution
    if over_zero <= 0 or over_pole <= 0 or over_pole >= over_zero:
        raise MeasureError(f"the lead network's fit is not a lead (1/wz {over_zero:.3g} s, 1/wp {over_pole:.3g} s)")
    return 1 / (2 * np.pi * over_zero), 1 / (2 * np.pi * over_pole)


def nonlinear_capacitance(zero, plus, minus, gain, response, level=BIAS_LEVEL):
    """Dynamic cubic term d3 of one path, in s/V^2, from its admittance at 0 and +-level.

    The path's current is taken as g (v + a3 v^3 + d3 v^2 dv/dt) behind its own linear
    response H, so the admittance about a level v, divided by H, gains j w g d3 v^2 in
    its imaginary part. The mean over the run's frequencies is returned."""
    frequency = zero["scale"]
    if len(frequency) < 2 or np.any(frequency != plus["scale"]) or np.any(frequency != minus["scale"]):
        raise MeasureError("the admittance runs do not share their frequencies")
    moved = ((plus["y"] + minus["y"]) / 2 - zero["y"]) / response(frequency)
    return float(np.mean(moved.imag / (2 * np.pi * frequency * gain * level ** 2)))


def parameters(dc, ac, dac, admittance=None):
    """Model parameters from the path sweeps, their AC response and the DAC's currents.

    Each path's current is taken against its own input, the source's differential
    voltage for G_min and vout for the feedback paths, and the AC tables hold each
    path's admittance. Every current is the current delivered to xp less that delivered
    to xn. The
    feedback path sets the sign that lowers vout, and the other two paths must share it,
    so the loop is negative and the gain inverting."""
    paths = {name: odd_terms(dc[PATH_INPUTS[name]], dc[f"i_{name}"]) for name in PATH_INPUTS}
    sign = math.copysign(1.0, paths["fb"]["g"])
    for name, path in paths.items():
        if path["g"] * sign <= 0:
            raise MeasureError(f"the {name} path has the wrong sign against the feedback path")

    frequency = ac["scale"]
    lowest = int(np.argmin(frequency))
    zero, pole = lead_network(frequency, ac["lead"] / ac["lead"][lowest].real)
    hold = abs(ac["i_ch"][lowest].imag) / (2 * np.pi * frequency[lowest])

    lead = lambda f: (1 + 1j * f / zero) / (1 + 1j * f / pole)
    flat = lambda f: np.ones_like(f, dtype=complex)
    dynamic = {name: 0.0 for name in paths}
    if admittance is not None:
        for name, response in (("min", flat), ("fb", flat), ("ff", lead)):
            runs = [{"scale": admittance[level]["scale"], "y": admittance[level][f"i_{name}"]} for level in ("zero", "plus", "minus")]
            dynamic[name] = nonlinear_capacitance(*runs, paths[name]["g"], response)

    g_meff = sign * (paths["fb"]["g"] + paths["ff"]["g"])
    offset = -sign * sum(path["i0"] for path in paths.values()) / g_meff
    values = {
        "g_min": sign * paths["min"]["g"], "g_fb": sign * paths["fb"]["g"], "g_ff": sign * paths["ff"]["g"],
        "a3_min": paths["min"]["a3"], "a5_min": paths["min"]["a5"],
        "a3_fb": paths["fb"]["a3"], "a5_fb": paths["fb"]["a5"],
        "a3_ff": paths["ff"]["a3"], "a5_ff": paths["ff"]["a5"],
        "d3_min": dynamic["min"], "d3_fb": dynamic["fb"], "d3_ff": dynamic["ff"],
        "f_zero": zero, "f_pole": pole, "c_hold": hold, "offset_v": offset,
    }
    if len(dac) != CODES:
        raise MeasureError(f"{len(dac)} DAC codes, expected {CODES}")
    for code, current in enumerate(dac):
        values[f"dac{code}"] = -sign * current
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))


def read_dac(path):
    """Current at each code, one 'code current' line each, codes 0 to 127 in order."""
    if not path.is_file():
        raise MeasureError(f"no DAC table {path}")
    currents = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("*") or not line.strip():
            continue
        code, current = numbers(path, number, line, 2)
        if code != len(currents):
            raise MeasureError(f"{path}:{number}: code {code:g} out of order")
        currents.append(current)
    return currents


def trim_steps(values):
    """Search step and DNL over the 63 steps of the even codes, and the worst distance of an odd
    code from the middle of its two even neighbours, both in search steps."""
    g_meff = values["g_fb"] + values["g_ff"]
    levels = np.array([values[f"dac{code}"] for code in range(CODES)]) / g_meff
    even, odd = levels[0::2], levels[1::2]
    steps = np.diff(even)
    step = float(np.mean(steps))
    if step <= 0:
        raise MeasureError("the trim DAC does not raise vout with the code")
    middles = (even[:-1] + even[1:]) / 2
    return {
        "trim_step_mv": 1e3 * step,
        "trim_dnl_lsb": float(np.max(np.abs(steps / step - 1))),
        "trim_half_error_lsb": float(np.max(np.abs(odd[:-1] - middles)) / step),
    }


def summary(values):
    """Figures of the fitted set that a reader checks first."""
    g_meff = values["g_fb"] + values["g_ff"]
    figures = {
        "gain": -values["g_min"] / g_meff,
        "g_meff_ms": 1e3 * g_meff,
        "tau_ns": 1e9 * values["c_hold"] / g_meff,
    }
    figures.update(trim_steps(values))
    figures["hd3_static_dbc"] = static_hd3(values, TONE["amplitude"])
    return figures


def static_hd3(values, amplitude):
    """HD3 of the DC transfer alone, to first order in the cubic terms.

    With vout near -vin, the loop leaves c = a3_meff - a3_min on the cubic, where
    a3_meff weighs the feedback paths' terms by their share of G_meff at DC."""
    g_meff = values["g_fb"] + values["g_ff"]
    a3_meff = (values["g_fb"] * values["a3_fb"] + values["g_ff"] * values["a3_ff"]) / g_meff
    residue = abs(a3_meff - values["a3_min"]) * amplitude ** 2 / 4
    return 20 * math.log10(max(residue, 1e-15))


# RUNS

def characterise(folder, header, netlist, ngspice="ngspice"):
    paths = (ROOT / "benches/model_paths.sp").read_text()
    run_deck(folder, "model_paths", prepare(paths, header, netlist), ngspice)
    dac = (ROOT / "benches/model_dac.sp").read_text()
    run_deck(folder, "model_dac", prepare(dac, header, netlist), ngspice)
    dc = read_table(folder / "paths_dc.txt", ["vdiff", "vout", "i_min", "i_fb", "i_ff"])
    ac = read_table(folder / "paths_ac.txt", ["lead", "i_ch"], complex_values=True)
    admittance = {level: read_table(folder / f"paths_ac_{level}.txt", ["i_min", "i_fb", "i_ff"], complex_values=True)
                  for level in ("zero", "plus", "minus")}
    return parameters(dc, ac, read_dac(folder / "dac_dc.txt"), admittance)


def compile_model(folder, iverilog="iverilog"):
    image = folder / "th_model_tone.vvp"
    done = subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(path) for path in MODEL_SOURCES],
                          capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed on the model: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def model_tone(image, params, out, frequency, amplitude, samples, vvp="vvp"):
    """Runs the model's tone and returns its held samples."""
    done = subprocess.run([vvp, "-n", str(image), f"+params={params}", f"+frequency={frequency!r}",
                           f"+amplitude={amplitude!r}", f"+samples={samples}", f"+out={out}"],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode or "FATAL" in text or "ERROR" in text or "model tone done" not in text:
        raise MeasureError(f"the model's tone failed: {text.strip()[:400]}")
    return read_samples(Path(out), samples)


def transistor_tone(folder, header, netlist, ngspice="ngspice", bin_index=TONE["bin"], amplitude=TONE["amplitude"]):
    """The tone testbench of the THD row, moved to another bin or amplitude where asked."""
    deck = (ROOT / "benches/tone.sp").read_text()
    if deck.count(TONE_PARAMS) != 1:
        raise MeasureError(f"benches/tone.sp no longer holds '{TONE_PARAMS}'")
    frequency = bin_index * SAMPLE_RATE / TONE["samples"]
    deck = deck.replace(TONE_PARAMS, f".param fin={frequency!r} peak={amplitude / 2!r} period=25n")
    folder.mkdir(exist_ok=True)
    run_deck(folder, "transistor_tone", prepare(deck, header, netlist), ngspice)
    return read_samples(folder / "samples.txt", TONE["samples"])


def point_name(bin_index, amplitude):
    return f"bin{bin_index}_{round(2000 * amplitude)}mvpp"


def transistor_points(folder, header, netlist, ngspice="ngspice"):
    """THD and SFDR of the transistors at each of POINTS, one ngspice run each, side by side."""
    def one(point):
        bin_index, amplitude = point
        held, tracked = transistor_tone(folder / point_name(*point), header, netlist, ngspice, bin_index, amplitude)
        return analyse(held, tracked, bin_index)

    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        results = list(pool.map(one, POINTS))
    figures = {}
    for point, result in zip(POINTS, results):
        figures[f"thd_{point_name(*point)}_dbc"] = result["thd_dbc"]
        figures[f"sfdr_{point_name(*point)}_dbc"] = result["sfdr_dbc"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the channel model to block simulations at one corner, and compares its THD with the transistors' at the tone of the THD row.")
    parser.add_argument("--params-only", action="store_true", help="write model_params.txt and stop")
    parser.add_argument("--points", action="store_true", help="the transistors' sweep points alone")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_environment()
        if args.points:
            emit(transistor_points(folder, header, netlist, args.ngspice))
            return 0

        values = characterise(folder, header, netlist, args.ngspice)
        params = folder / "model_params.txt"
        write_parameters(params, values)
        figures = summary(values)
        if args.params_only:
            emit(figures)
            return 0

        image = compile_model(folder)
        held, tracked = model_tone(image, params, folder / "model_samples.txt", TONE["frequency"],
                                   TONE["amplitude"], TONE["samples"])
        modelled = analyse(held, tracked, TONE["bin"])
        held, tracked = transistor_tone(folder / "transistor_tone", header, netlist, args.ngspice)
        simulated = analyse(held, tracked, TONE["bin"])

        figures.update({
            "thd_model_dbc": modelled["thd_dbc"],
            "sfdr_model_dbc": modelled["sfdr_dbc"],
            "thd_transistor_dbc": simulated["thd_dbc"],
            "sfdr_transistor_dbc": simulated["sfdr_dbc"],
            "thd_delta_db": abs(modelled["thd_dbc"] - simulated["thd_dbc"]),
        })
        emit(figures)
    except (MeasureError, SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
