#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from measure import MeasureError, crossing, emit, read_table, run_file, value_at

VECTORS = ["vout", "vout_cm", "vout_ref", "clock"]


def clock_stop(table, late, settle):
    """Held sample after a clock stop against the one before it, and the output common mode meanwhile.

    The stop is the longest low stretch of the clock. The reference is the last
    sample held with a running clock, read `late` after its falling edge; the sample
    after restart is read as long after the first falling edge that follows.
    """
    time, clock = table["scale"], table["clock"]
    half = 0.5 * value_at(time, clock, time[0])
    if half < 0.4:
        raise MeasureError(f"the clock starts at {2 * half:.3g} V, not high")
    falls, rises = [], []
    start = time[0]
    while True:
        try:
            fall = crossing(time, clock, half, False, start, time[-1])
            rise = crossing(time, clock, half, True, fall, time[-1])
        except MeasureError:
            break
        falls.append(fall)
        rises.append(rise)
        start = rise
    if len(falls) < 3:
        raise MeasureError(f"{len(falls)} complete hold phases, too few to find a stop")
    lows = np.array(rises) - np.array(falls)
    stop = int(np.argmax(lows))
    ordinary = np.median(np.delete(lows, stop))
    if stop == 0 or lows[stop] < 10 * ordinary:
        raise MeasureError("no clock stop after a running clock in the record")
    restart = rises[stop]
    following = [fall for fall in falls if fall > restart]
    if not following:
        raise MeasureError("no hold phase after the restart")
    reference = value_at(time, table["vout"], falls[stop] + late)
    after = value_at(time, table["vout"], following[0] + late)
    window = (time >= falls[stop] + settle) & (time <= following[0] + late)
    common = np.max(np.abs(table["vout_cm"][window] - table["vout_ref"][window]))
    return {
        "sample_error_mv": 1000 * abs(after - reference),
        "cm_error_mv": 1000 * common,
        "stop_us": 1e6 * lows[stop],
        "held_mv": 1000 * reference,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description='First held sample after a clock stop against the sample held before it, and the worst output common-mode error from the stop to that sample.')
    parser.add_argument("--file", default="clockstop.txt")
    parser.add_argument("--late", type=float, default=11.5e-9, help="read point after a falling clock edge (s)")
    parser.add_argument("--settle", type=float, default=12.5e-9, help="start of the common-mode window after the stop (s)")
    args = parser.parse_args(argv)
    try:
        table = read_table(run_file(args.file), VECTORS)
        emit(clock_stop(table, args.late, args.settle))
    except MeasureError as error:
        print(f"clockstop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
