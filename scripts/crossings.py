#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# SHORTEST BENCH OF EACH BLOCK
# A figure whose bench and name form a row's figure is read against that row. Otherwise
# "row" names the nearest locked row, and "min" or "max" is a bound of the block alone.
BENCHES = [
    {"bench": "gm_unit", "block": "th_gm", "figures": [
        {"name": "gm_ms"}, {"name": "a3_per_v2"}, {"name": "vdsat_pair"}]},
    {"bench": "shift_ac", "block": "th_shift", "figures": [
        {"name": "gain_lf"}, {"name": "tap_phase_120mhz_deg"}]},
    {"bench": "bias_op", "block": "th_bias", "figures": [
        {"name": "vcm"}, {"name": "vscm"}, {"name": "iamp_ua"}, {"name": "idac_ua"}]},
    {"bench": "dac_sweep", "block": "th_dac", "figures": [
        {"name": "lsb_ua"}, {"name": "dnl_max_lsb"}, {"name": "monotonic", "min": 1}]},
    {"bench": "cmp_kick", "block": "th_cmp", "figures": [
        {"name": "on_ua"}, {"name": "preamp_gain"}, {"name": "kick_diff_mv"}]},
    {"bench": "cmp_decide", "block": "th_cmp", "figures": [
        {"name": "delay_ns"}]},
    {"bench": "amp_loop", "block": "th_amp", "figures": [
        {"name": "pm_amp_deg", "row": "pm_amp"}, {"name": "ugf_mhz"},
        {"name": "pm_cmfb_deg", "row": "pm_cmfb_amp"}, {"name": "dc_gain_db"}, {"name": "cm_error_mv"}]},
    {"bench": "cal_cosim", "block": "th_cal", "figures": [
        {"name": "cal_time_ns", "row": "cal_time"}, {"name": "strobe_delay_ns"},
        {"name": "cal_cosim_failures", "max": 0}]},
    {"bench": "tone_nyquist", "block": "channel", "figures": [
        {"name": "thd_dbc"}, {"name": "gmin_headroom_mv", "min": 0}, {"name": "gmff_headroom_mv", "min": 0}]},
    {"bench": "settling", "block": "th_core", "figures": [
        {"name": "error_mv"}, {"name": "tail_tau_ns"}, {"name": "both_off_ps", "max": 0}]},
    {"bench": "stability", "block": "channel", "figures": [
        {"name": "pm_track_deg"}, {"name": "pm_amp_deg"}, {"name": "pm_cmfb_amp_deg"},
        {"name": "pm_cmfb_load_deg"}, {"name": "pm_cmfb_steer_deg"}]},
    {"bench": "headroom", "block": "channel", "figures": [
        {"name": "headroom_mv"}]},
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_config(path, root=ROOT):
    """Crossing corners of the file itself, and every row along its includes."""
    data = tomllib.loads(Path(path).read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = {}
    pending = [data]
    while pending:
        current = pending.pop()
        for spec in current.get("spec", []):
            rows[spec["name"]] = spec
        included = current.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(tomllib.loads((Path(root) / name).read_text()))
    return corners, rows


def limit(bench, figure, rows):
    """The bound a figure is read against: (label, min, max), or None."""
    if "row" in figure:
        if figure["row"] not in rows:
            raise KeyError(f"crossings: no row {figure['row']!r} for {bench}.{figure['name']}")
        matches = [rows[figure["row"]]]
    else:
        matches = [row for row in rows.values()
                   if row.get("figure") == f"{bench}.{figure['name']}" and not row.get("stretch")]
    if matches:
        low = max((row["min"] for row in matches if "min" in row), default=None)
        high = min((row["max"] for row in matches if "max" in row), default=None)
        return "/".join(row["name"] for row in matches), low, high
    if "min" in figure or "max" in figure:
        return "own", figure.get("min"), figure.get("max")
    return None


def read_figures(folder):
    """Every 'name = number' of a run's logs, a list of values for each name."""
    logs = [Path(folder) / name for name in ("run.log", "command.log", "post.log")]
    if not (logs[0].is_file() or logs[1].is_file()):
        raise FileNotFoundError(f"crossings: no run.log or command.log in {folder}")
    figures = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
    return figures


def judge(values, bound):
    """The worst value against the bound and whether it misses; a value that is not finite misses."""
    if any(not math.isfinite(value) for value in values):
        return math.nan, True
    if bound is None:
        return values[-1], False
    _, low, high = bound
    if low is not None and high is None:
        worst = min(values)
    elif high is not None and low is None:
        worst = max(values)
    else:
        worst = max(values, key=lambda value: max(low - value, value - high))
    missed = (low is not None and worst < low) or (high is not None and worst > high)
    return worst, missed


def describe(bound):
    if bound is None:
        return ""
    label, low, high = bound
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return f"{label}: " + " and ".join(parts)


def completed(folder):
    """signoff sim exits non-zero on a missed row too, which is a finished run."""
    code = Path(folder) / "exit_code"
    log = Path(folder) / "signoff.log"
    if not code.is_file():
        return False
    if code.read_text().strip() == "0":
        return True
    return log.is_file() and re.search(r"^row \S+, missed", log.read_text(), re.M) is not None


def simulate(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    (out / "exit_code").write_text(f"{done.returncode}\n")
    return done.returncode


def tabulate(benches, corners, rows, out):
    """The table in Markdown, and the count of runs or figures that failed."""
    head = ["Bench", "Block", "Figure"] + corners + ["Limit"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    failures = 0
    for entry in benches:
        bench = entry["bench"]
        runs = {}
        for corner in corners:
            folder = Path(out) / bench / corner
            try:
                runs[corner] = read_figures(folder / "spec" / bench / corner)
            except FileNotFoundError:
                runs[corner] = None
            if not completed(folder):
                runs[corner] = None
        for figure in entry["figures"]:
            bound = limit(bench, figure, rows)
            cells = []
            for corner in corners:
                if runs[corner] is None:
                    cells.append("run failed")
                    failures += 1
                    continue
                values = runs[corner].get(figure["name"])
                if not values:
                    cells.append("none")
                    failures += 1
                    continue
                worst, missed = judge(values, bound)
                cells.append(f"{worst:.4g}" + (" missed" if missed else ""))
                failures += missed
            lines.append("| " + " | ".join([bench, entry["block"], figure["name"]] + cells + [describe(bound)]) + " |")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings of the ranges, one table.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more)")
    parser.add_argument("--table", action="store_true", help="tabulate the runs already in --out")
    args = parser.parse_args(argv)

    corners, rows = read_config(ROOT / args.config)
    if not corners:
        sys.exit(f"crossings: {args.config} adds no corner")
    benches = [entry for entry in BENCHES if not args.bench or entry["bench"] in args.bench]
    if args.bench and len(benches) != len(set(args.bench)):
        sys.exit("crossings: unknown bench in " + ", ".join(args.bench))
    out = ROOT / args.out

    if not args.table:
        runs = [(entry["bench"], corner) for entry in benches for corner in corners]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            codes = list(pool.map(lambda run: simulate(args.config, run[0], run[1], out / run[0] / run[1]), runs))
        for (bench, corner), code in zip(runs, codes):
            if not completed(out / bench / corner):
                print(f"crossings: {bench} at {corner} exited with {code}, see {out / bench / corner}", file=sys.stderr)

    table, failures = tabulate(benches, corners, rows, out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(table)
    print(table, end="")
    print(f"{failures} failed runs, missing figures or missed limits")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
