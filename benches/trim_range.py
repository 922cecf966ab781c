#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

from measure import MeasureError, emit, prepare, read_figures, run_deck, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "channel": ("benches/trim_channel.sp", ["offset_mv", "code0_mv", "code63_mv"]),
    "comparator": ("benches/trim_comparator.sp", ["trip_mv", "trip_swapped_mv", "span_mv"]),
}
HALF_RANGE = 31.5  # search codes from the centre of 0 to 63 to either end
SIGMAS = 4.5


def simulate(name, folder, header, netlist, ngspice):
    template, names = DECKS[name]
    text = run_deck(folder, name, prepare((ROOT / template).read_text(), header, netlist), ngspice)
    return read_figures(text, names, folder / f"{name}.log")


def coverage(offset, code0, code63, trip, trip_swapped, span):
    """Codes that each search moves from the centre of the range, and the share of the range that they use.

    The first search ends where the output meets the comparator's trip level, the second
    where it meets the level with the inputs swapped. The margin is what the farther of
    the two leaves to the nearer end of the range. range_use is 4.5 times the root mean
    square of the two searches over the half range, signed as their sum. The swap reverses
    the comparator's offset, so that mean square is the channel's offset squared plus the
    comparator's, and a chance correlation of the two over a few seeds cancels. Its sigma
    over the samples is at most 1 exactly when the range covers 4.5 sigma of one search.
    """
    step = (code63 - code0) / 63
    if step <= 0:
        raise MeasureError(f"the output does not rise with the code ({code0:.4g} mV at 0, {code63:.4g} mV at 63)")
    centre = (code0 + code63) / 2
    if abs(offset - centre - step / 2) > 2 * step:
        raise MeasureError(f"the output at code 32 ({offset:.4g} mV) is off the line from code 0 to code 63")
    for level in (trip, trip_swapped):
        if abs(level) >= span * (1 - 1 / 512):
            raise MeasureError(f"the comparator's trip search ended at {level:.4g} mV, the edge of its span")
    first = (trip - centre) / step
    second = (trip_swapped - centre) / step
    spread = math.copysign(math.sqrt((first ** 2 + second ** 2) / 2), first + second)
    return {
        "offset_mv": offset,
        "step_mv": step,
        "trip_mv": trip,
        "trip_swapped_mv": trip_swapped,
        "search_codes": first,
        "search_swapped_codes": second,
        "margin_codes": HALF_RANGE - max(abs(first), abs(second)),
        "range_use": SIGMAS * spread / HALF_RANGE,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Untrimmed offset, comparator trip levels and trim step of one mismatch sample, and the share of the trim range that the two searches need.")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_environment()
        channel = simulate("channel", folder, header, netlist, args.ngspice)
        comparator = simulate("comparator", folder, header, netlist, args.ngspice)
        emit(coverage(channel["offset_mv"], channel["code0_mv"], channel["code63_mv"],
                      comparator["trip_mv"], comparator["trip_swapped_mv"], comparator["span_mv"]))
    except (MeasureError, OSError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
