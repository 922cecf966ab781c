#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"typical": "#1f4e9c", "slow_hot": "#c0392b", "slow_cold": "#2e86c1", "fast_cold": "#27ae60"}
FULL_SCALE_VPP = 0.5


def read_sweep(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path} holds no points")
    return rows


def series(rows, source, corner, axis, keep):
    points = sorted((float(row[axis]), float(row["thd_dbc"]), float(row["sfdr_dbc"]))
                    for row in rows if row["source"] == source and row["corner"] == corner and keep(row))
    return [list(column) for column in zip(*points)] if points else [[], [], []]


def plot(rows, axis, keep, label, title, out, run):
    figure, (thd, sfdr) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    for corner in CORNERS:
        x, distortion, spur = series(rows, "model", corner, axis, keep)
        thd.plot(x, distortion, "-", color=COLOURS[corner], label=f"model, {corner}")
        sfdr.plot(x, spur, "-", color=COLOURS[corner], label=f"model, {corner}")
        x, distortion, spur = series(rows, "transistors", corner, axis, keep)
        if x:
            thd.plot(x, distortion, "o", color=COLOURS[corner], label=f"transistors, {corner}")
            sfdr.plot(x, spur, "o", color=COLOURS[corner])
    thd.axhline(-50, color="gray", linestyle="--", linewidth=0.8)
    thd.set_ylabel("THD (dBc)")
    sfdr.set_ylabel("SFDR (dBc)")
    for axes in (thd, sfdr):
        axes.set_xlabel(label)
        axes.grid(True, linewidth=0.3)
    thd.legend(fontsize=6, loc="upper left")
    figure.suptitle(title, fontsize=9)
    figure.text(0.99, 0.01, run, fontsize=6, ha="right", color="gray")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD and SFDR plots of the datasheet from the sweep table.")
    parser.add_argument("--table", default="doc/sweep.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    table = ROOT / args.table
    try:
        rows = read_sweep(table)
        stamp = table.read_text().splitlines()[0].lstrip("# ").replace(", do not edit", "")
        stamp += ": lines from the model, dots from the transistors with the extracted core"
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    plot(rows, "frequency_mhz", lambda row: abs(float(row["amplitude_vpp"]) - FULL_SCALE_VPP) < 1e-6,
         "input frequency (MHz)", "0.5 Vpp differential at 40 MS/s, 128 samples", out / "thd_frequency.png", stamp)
    plot(rows, "amplitude_vpp", lambda row: row["bin"] == "15",
         "amplitude (Vpp differential)", "4.6875 MHz at 40 MS/s, 128 samples", out / "thd_amplitude.png", stamp)
    print(f"plots: {out / 'thd_frequency.png'}, {out / 'thd_amplitude.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
