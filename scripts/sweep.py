#!/usr/bin/env python3
import argparse
import csv
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from spectrum import analyse  # noqa: E402

CONFIG = "signoff/banhold.toml"
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
SAMPLE_RATE = 40e6
SAMPLES = 128
BINS = [1, 5, 9, 15, 21, 27, 33, 39, 45, 51, 57, 63]               # odd, so coprime with 128
AMPLITUDES = [0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35]        # V peak differential
POINT_CORNERS = ["typical", "slow_cold"]
FIELDS = ["source", "corner", "bin", "frequency_mhz", "amplitude_vpp", "thd_dbc", "sfdr_dbc", "run"]


def signoff_sim(bench, corner, out):
    """Runs one bench at one corner and returns its run folder."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench / corner
    if done.returncode or not folder.is_dir():
        raise MeasureError(f"signoff sim {bench} --corner {corner} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return folder


def model_point(image, params, folder, corner, bin_index, amplitude):
    out = folder / f"tone_{corner}_{bin_index}_{amplitude:g}.txt"
    held, tracked = model.model_tone(image, params, out, bin_index * SAMPLE_RATE / SAMPLES, amplitude, SAMPLES)
    result = analyse(held, tracked, bin_index)
    return {"source": "model", "corner": corner, "bin": bin_index,
            "frequency_mhz": f"{bin_index * SAMPLE_RATE / SAMPLES / 1e6:.4f}", "amplitude_vpp": f"{2 * amplitude:.3f}",
            "thd_dbc": f"{result['thd_dbc']:.2f}", "sfdr_dbc": f"{result['sfdr_dbc']:.2f}",
            "run": "make sweep, model fitted by model_params"}


def transistor_points(corner, out):
    """The transistors' points that the tone_points bench prints, one row each."""
    folder = signoff_sim("tone_points", corner, out)
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    rows = []
    for bin_index, amplitude in model.POINTS:
        key = model.point_name(bin_index, amplitude)
        if f"thd_{key}_dbc" not in figures:
            raise MeasureError(f"{folder}: no thd_{key}_dbc")
        rows.append({"source": "transistors", "corner": corner, "bin": bin_index,
                     "frequency_mhz": f"{bin_index * SAMPLE_RATE / SAMPLES / 1e6:.4f}",
                     "amplitude_vpp": f"{2 * amplitude:.3f}",
                     "thd_dbc": f"{figures[f'thd_{key}_dbc']:.2f}", "sfdr_dbc": f"{figures[f'sfdr_{key}_dbc']:.2f}",
                     "run": "make sweep, tone_points bench, extracted core"})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD and SFDR of the model against frequency to Nyquist and against amplitude at every corner, with a few transistor points.")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--table", default="doc/sweep.csv")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--no-transistors", action="store_true", help="model points alone")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        # Each corner's transistor points run three ngspice at once, so the model's runs
        # take the cores that are left.
        transistor_jobs = 0 if args.no_transistors else len(POINT_CORNERS)
        model_jobs = max(1, args.jobs - len(model.POINTS) * transistor_jobs)
        with ThreadPoolExecutor(max_workers=max(1, transistor_jobs)) as slow, ThreadPoolExecutor(max_workers=model_jobs) as pool:
            points = [slow.submit(transistor_points, corner, out / f"points_{corner}")
                      for corner in POINT_CORNERS[:transistor_jobs]]
            params = dict(zip(CORNERS, pool.map(
                lambda corner: signoff_sim("model_params", corner, out / f"params_{corner}") / "model_params.txt",
                CORNERS)))
            image = model.compile_model(out)
            jobs = sorted({(corner, bin_index, model.TONE["amplitude"]) for corner in CORNERS for bin_index in BINS}
                          | {(corner, model.TONE["bin"], amplitude) for corner in CORNERS for amplitude in AMPLITUDES})
            rows = list(pool.map(lambda job: model_point(image, params[job[0]], out, *job), jobs))
            for future in points:
                rows += future.result()
    except (MeasureError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    table = ROOT / args.table
    with table.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/sweep.py (make sweep) on {datetime.date.today()}, do not edit\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"sweep: {len(rows)} points in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
