#!/usr/bin/env python3
import argparse
import sys

from measure import MeasureError, emit, read_table, run_file, value_at

PAIRS = {"vout": ("vout_cm", "vout_ref"), "s": ("s_cm", "s_ref"), "vg": ("vg_cm", "s_ref")}


def errors(table, track_end, hold_end):
    found = {}
    for node, (level, reference) in PAIRS.items():
        worst = 0.0
        for instant in (track_end, hold_end):
            if node == "vg" and instant == hold_end:
                continue  # VG floats in hold and keeps its track level
            distance = abs(value_at(table["scale"], table[level], instant) - value_at(table["scale"], table[reference], instant))
            worst = max(worst, distance)
        found[f"{node}_cm_error_mv"] = 1000 * worst
    found["cm_error_mv"] = max(found.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description='Common-mode error of each CMFB-held node, at the end of a track phase and of a hold phase.')
    parser.add_argument("--file", default="startup.txt")
    parser.add_argument("--track-end", type=float, default=2987.4e-9, help="just before a falling clock edge (s)")
    parser.add_argument("--hold-end", type=float, default=2999.9e-9, help="just before a rising clock edge (s)")
    args = parser.parse_args(argv)
    try:
        table = read_table(run_file(args.file), [name for pair in PAIRS.values() for name in pair])
        emit(errors(table, args.track_end, args.hold_end))
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
