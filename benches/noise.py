#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from collections import defaultdict

from measure import MeasureError, run_file

BOLTZMANN = 1.380649e-23
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def read_totals(path):
    if not path.is_file():
        raise MeasureError(f"no noise totals {path}")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: not a noise level: {line.strip()!r}")
        totals[match[1]] = value
    if "onoise_total" not in totals:
        raise MeasureError(f"{path}: no onoise_total")
    return totals


def device_shares(totals):
    """Output noise power of each device, from its combined entry (its own sources are listed beside it)."""
    shares = defaultdict(float)
    names = [name for name in totals if name.startswith("onoise_total_")]
    for name in names:
        device = name[len("onoise_total_"):]
        if any(device.startswith(other[len("onoise_total_"):] + suffix) for other in names if other != name
               for suffix in ("_", " ")):
            continue  # a single source of a device listed whole
        shares[device] += totals[name] ** 2
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held-output noise estimate: integrated track noise from .noise plus 2kT/C_H, with each device's share.")
    parser.add_argument("--file", default="noise_totals.txt")
    parser.add_argument("--hold-cap", type=float, default=0.797e-12, help="C_H of one side (F)")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set")
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        totals = read_totals(run_file(args.file))
        track = totals["onoise_total"]
        sampled = math.sqrt(2 * BOLTZMANN * kelvin / args.hold_cap)
        shares = device_shares(totals)
        whole = sum(shares.values())
        if whole <= 0:
            raise MeasureError("no device contributes noise")
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"track_noise_uv = {1e6 * track:.4g}")
    print(f"ktc_uv = {1e6 * sampled:.4g}")
    print(f"noise_uv = {1e6 * math.sqrt(track ** 2 + sampled ** 2):.4g}")
    print("noise: an estimate from .noise in track plus 2kT/C_H; ngspice has no periodic noise analysis")
    for device, power in sorted(shares.items(), key=lambda item: -item[1])[: args.top]:
        print(f"noise share: {device} {100 * power / whole:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
