#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from measure import MeasureError, crossing, emit, read_table, run_file, value_at

VECTORS = ["vout", "gates", "reset", "done", "bit6", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0"]


def held_mean(table, first, count, period, late):
    """Mean of held samples, each read `late` into a period that starts at `first`."""
    instants = first + period * np.arange(count) + late
    return float(np.mean([value_at(table["scale"], table["vout"], instant) for instant in instants]))


def tone_amplitude(table, start, stop, frequency):
    """Amplitude of the tone at the G_min gates over the whole tone periods between start and stop.

    Clock edges and DAC steps land on other frequencies, so only the tone that the
    short lets through is counted.
    """
    periods = int((stop - start) * frequency)
    if periods < 1:
        raise MeasureError("the search is shorter than one period of the tone")
    time = table["scale"]
    window = (time >= start) & (time < start + periods / frequency)
    if window.sum() < 16 * periods:
        raise MeasureError("too few points to see the tone at the gates")
    instants, values = time[window], table["gates"][window]
    phase = 2 * np.pi * frequency * instants
    weights = np.gradient(instants)
    span = weights.sum()
    in_phase = 2 * np.sum(values * np.sin(phase) * weights) / span
    quadrature = 2 * np.sum(values * np.cos(phase) * weights) / span
    return float(np.hypot(in_phase, quadrature))


def calibration(table, period, late, before, after, samples_before, samples_after, tone=5e6):
    time = table["scale"]
    supply = value_at(time, table["reset"], time[-1])
    if supply < 0.9:
        raise MeasureError(f"reset ends at {supply:.3g} V, not at a supply level")
    half = supply / 2
    release = crossing(time, table["reset"], half, True, time[0], time[-1])
    if before + (samples_before - 1) * period + late >= release:
        raise MeasureError("the samples before trim overlap the reset release")
    done = crossing(time, table["done"], half, True, release, time[-1])
    if done > after:
        raise MeasureError(f"calibration ends at {done * 1e9:.1f} ns, after the samples meant to follow it")
    code = sum(int(value_at(time, table[f"bit{bit}"], time[-1]) > half) << bit for bit in range(7))
    leak = tone_amplitude(table, release, done, tone)
    return {
        "offset_before_mv": 1000 * abs(held_mean(table, before, samples_before, period, late)),
        "offset_after_mv": 1000 * abs(held_mean(table, after, samples_after, period, late)),
        "cal_time_ns": 1e9 * (done - release),
        "trim_code": float(code),
        "short_leak_mv": 1000 * leak,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description='Offset before and after calibration from held samples, the applied code, the calibration time, and what reaches the G_min gates through the input short while the search runs.')
    parser.add_argument("--file", default="calibration.txt")
    parser.add_argument("--period", type=float, default=25e-9)
    parser.add_argument("--late", type=float, default=24e-9, help="read point in each period, late in hold (s)")
    parser.add_argument("--before", type=float, default=100e-9, help="first period averaged before release (s)")
    parser.add_argument("--after", type=float, default=1725e-9, help="first period averaged after calibration (s)")
    parser.add_argument("--samples-before", type=int, default=4)
    parser.add_argument("--samples-after", type=int, default=8, help="one period of the tone")
    parser.add_argument("--tone", type=float, default=5e6, help="tone at the pins (Hz)")
    args = parser.parse_args(argv)
    try:
        table = read_table(run_file(args.file), VECTORS)
        emit(calibration(table, args.period, args.late, args.before, args.after, args.samples_before, args.samples_after,
                         args.tone))
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
