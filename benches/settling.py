#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from measure import MeasureError, crossing, emit, read_table, run_file, value_at

VECTORS = ["vout", "trk", "hld", "sp", "sn"]


def settle(table, step, track, final, threshold):
    time, vout = table["scale"], table["vout"]
    settled = value_at(time, vout, final)
    end = step + track
    error = abs(value_at(time, vout, end) - settled)

    early, late = step + 0.5 * track, step + 0.85 * track
    first = abs(value_at(time, vout, early) - settled)
    second = abs(value_at(time, vout, late) - settled)
    if not first > second > 0:
        raise MeasureError(f"the error does not shrink in the tail ({first:.3g} V, then {second:.3g} V)")
    tau = (late - early) / math.log(first / second)

    gaps, excursions = [], []
    for edge, incoming, outgoing in ((step, "trk", "hld"), (end, "hld", "trk")):
        before = edge - 0.2e-9
        level = value_at(time, table["sp"], before) + threshold
        rise = crossing(time, table[incoming], level, True, before, edge + 2e-9)
        fall = crossing(time, table[outgoing], level, False, before, edge + 2e-9)
        gaps.append(rise - fall)
        window = (time >= edge) & (time <= edge + 3e-9)
        for side in ("sp", "sn"):
            rest = value_at(time, table[side], before)
            excursions.append(np.max(np.abs(table[side][window] - rest)))

    return {
        "error_mv": 1000 * error,
        "tail_tau_ns": 1e9 * tau,
        "both_off_ps": 1e12 * max(0.0, max(gaps)),
        "overlap_ps": -1e12 * max(gaps),
        "s_excursion_mv": 1000 * max(excursions),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description='Settling error at the end of the track phase, the tail time constant, and the switch change-over.')
    parser.add_argument("--file", default="settle.txt")
    parser.add_argument("--step", type=float, default=100e-9, help="track start, where the input steps (s)")
    parser.add_argument("--track", type=float, default=12.5e-9, help="track phase (s)")
    parser.add_argument("--final", type=float, default=187.5e-9, help="end of a later track phase (s)")
    parser.add_argument("--threshold", type=float, default=0.6, help="gate over S at which a switch counts as on (V)")
    args = parser.parse_args(argv)
    try:
        table = read_table(run_file(args.file), VECTORS)
        emit(settle(table, args.step, args.track, args.final, args.threshold))
    except MeasureError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
