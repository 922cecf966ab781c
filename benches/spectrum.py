#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, numbers


class SpectrumError(Exception):
    pass


def read_samples(path, count):
    """The held output and the input, two columns a line; lines starting with * are comments."""
    if not path.is_file():
        raise SpectrumError(f"no sample file {path}")
    held, tracked = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("*"):
            continue
        try:
            out, into = numbers(path, number, line, 2)
        except MeasureError as error:
            raise SpectrumError(str(error)) from None
        held.append(out)
        tracked.append(into)
    if len(held) != count:
        raise SpectrumError(f"{path}: {len(held)} samples, expected {count}")
    return np.array(held), np.array(tracked)


def folded(bin_index, count):
    bin_index %= count
    return count - bin_index if bin_index > count // 2 else bin_index


def analyse(held, tracked, signal_bin, harmonics=10):
    count = len(held)
    if not 0 < signal_bin < count // 2:
        raise SpectrumError(f"signal bin {signal_bin} is outside 1 to {count // 2 - 1}")
    if math.gcd(signal_bin, count) != 1:
        raise SpectrumError(f"signal bin {signal_bin} and {count} samples are not coprime")
    out = np.fft.rfft(held)
    power = np.abs(out) ** 2
    fundamental = power[signal_bin]
    if fundamental <= 0:
        raise SpectrumError("no power at the signal bin")

    harmonic_bins = sorted({folded(order * signal_bin, count) for order in range(2, harmonics + 1)} - {0, signal_bin})
    distortion = sum(power[index] for index in harmonic_bins)
    others = [index for index in range(1, len(power)) if index != signal_bin]
    noise_and_distortion = sum(power[index] for index in others)
    spur = max(power[index] for index in others)

    floor = fundamental * 1e-30
    reference = np.fft.rfft(tracked)[signal_bin]
    if abs(reference) == 0:
        raise SpectrumError("no input at the signal bin")
    return {
        "sndr_db": 10 * math.log10(fundamental / max(noise_and_distortion, floor)),
        "thd_dbc": 10 * math.log10(max(distortion, floor) / fundamental),
        "sfdr_dbc": 10 * math.log10(fundamental / max(spur, floor)),
        "gain": float((out[signal_bin] / reference).real),
        "amplitude_mv": 1000 * 2 * abs(out[signal_bin]) / count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description='Spectrum of coherently sampled held outputs: SNDR, THD, SFDR and the gain at the fundamental.')
    parser.add_argument("--file", default="samples.txt", help="relative to $SIGNOFF_DIR, or a path")
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--bin", type=int, default=15, help="signal bin (15 for 4.6875 MHz at 40 MS/s)")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file
    try:
        held, tracked = read_samples(path, args.samples)
        figures = analyse(held, tracked, args.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
