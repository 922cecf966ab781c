#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from measure import MeasureError, emit, read_table, run_file

VECTORS = ["xd", "yd", "izd"]
LOW_PHASE_LIMIT = 90.0  # degrees from 0 at the lowest frequency
FALLBACK = "Transient op started"


def loop_gain(voltage_run, current_run):
    """T from a series-voltage run and a shunt-current run at one break.

    Both runs hold x (the loop input side), y (the driving side) and izd, the
    current from y to x through the series source. The shunt source injects one
    unit of current into x.
    """
    if not np.allclose(voltage_run["scale"], current_run["scale"], rtol=1e-9):
        raise MeasureError("the two runs have different frequencies")
    if np.any(voltage_run["xd"] == 0) or np.any(1 + current_run["izd"] == 0):
        raise MeasureError("a run has a zero where it divides")
    by_voltage = -voltage_run["yd"] / voltage_run["xd"]
    by_current = -current_run["izd"] / (1 + current_run["izd"])
    return voltage_run["scale"], (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def margin(frequency, gain):
    """Phase margin at each unity crossing; the worst one counts.

    The margin at a crossing is 180 degrees less the phase's distance from 0,
    taken in (-180, 180]. A loop that another loop holds down at low frequency
    rises through one before it falls, so upward crossings count too. A loop
    whose phase at the lowest frequency lies more than 90 degrees from 0 is
    refused, because a plant with a right-half-plane pole gives the same
    crossings whether the closed loop is stable or not.
    """
    magnitude = np.abs(gain)
    low_phase = math.degrees(np.angle(gain[0]))
    if abs(low_phase) > LOW_PHASE_LIMIT:
        raise MeasureError(f"loop gain has a phase of {low_phase:.0f} degrees at {frequency[0]:.3g} Hz, so its plant "
                           "changes sign near DC (a right-half-plane pole) and no margin can be read")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain stays above one up to {frequency[-1]:.3g} Hz")
    crossings = []
    for index in range(len(frequency) - 1):
        if (magnitude[index] - 1) * (magnitude[index + 1] - 1) < 0 or magnitude[index + 1] == 1:
            low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
            share = low / (low - high)
            crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
            first = np.angle(gain[index])
            step = np.angle(gain[index + 1] / gain[index])
            angle = math.degrees(first + share * step)
            angle = (angle + 180.0) % 360.0 - 180.0
            crossings.append((180 - abs(angle), crossing))
    if not crossings:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz and never reaches one")
    return min(crossings)


def check_log(path):
    """Fail on a run whose operating point needed ngspice's transient fallback."""
    if not path.is_file():
        raise MeasureError(f"no simulator log {path}")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if FALLBACK in line:
            raise MeasureError(f"{path}:{number}: an operating point needed the transient fallback")


def measure(name):
    voltage_run = read_table(run_file(f"{name}_v.txt"), VECTORS, complex_values=True)
    current_run = read_table(run_file(f"{name}_i.txt"), VECTORS, complex_values=True)
    return margin(*loop_gain(voltage_run, current_run))


def x_pole(name, low, high):
    """Pole of the X node from its admittance above the track crossover: G/(2 pi C)."""
    table = read_table(run_file(f"{name}.txt"), ["zx"], complex_values=True)
    frequency = table["scale"]
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 3:
        raise MeasureError(f"fewer than 3 points between {low:g} and {high:g} Hz")
    admittance = 1 / table["zx"][band]
    conductance = np.mean(admittance.real)
    capacitance = np.mean(admittance.imag / (2 * math.pi * frequency[band]))
    if conductance <= 0 or capacitance <= 0:
        raise MeasureError("the X admittance is not a conductance with a capacitance")
    return conductance / (2 * math.pi * capacitance)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain by Middlebrook's double injection, with crossover and phase margin of each loop.")
    parser.add_argument("--loops", default="track,amp,cmfb_amp_track,cmfb_amp_hold,cmfb_load_track,cmfb_load_hold,cmfb_steer_track,cmfb_steer_hold")
    parser.add_argument("--x-band", default="1.5e9,3e9", help="band for the X admittance fit (Hz)")
    parser.add_argument("--log", default="run.log", help="ngspice's log of the run, read for the transient fallback")
    args = parser.parse_args(argv)
    try:
        check_log(run_file(args.log))
        found = {name: measure(name) for name in args.loops.split(",")}
        figures = {}
        for row in ("track", "amp"):
            if row in found:
                figures[f"pm_{row}_deg"] = found[row][0]
                figures[f"fc_{row}_mhz"] = found[row][1] / 1e6
        for row in ("cmfb_amp", "cmfb_load", "cmfb_steer"):
            states = [found[name] for name in found if name.startswith(row + "_")]
            if states:
                figures[f"pm_{row}_deg"] = min(states)[0]
                figures[f"fc_{row}_mhz"] = max(state[1] for state in states) / 1e6
        if "track" in found:
            low, high = (float(part) for part in args.x_band.split(","))
            figures["x_pole_mhz"] = x_pole("x_admittance", low, high) / 1e6
        emit(figures)
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
