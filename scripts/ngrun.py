#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def corner_table():
    limits = tomllib.loads((ROOT / "signoff/banhold.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits["corner"]}


def header(corner, seed):
    suffix = "_mismatch" if seed else ""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description='Run one ngspice deck at one corner of the locked table, for block work outside signoff.')
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--run", help="run folder (default build/runs/DECK/CORNER)")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    parser.add_argument("--cells", action="store_true", help="include every spice/*.sp and the kit's standard cells")
    args = parser.parse_args()

    corners = corner_table()
    if args.corner not in corners:
        sys.exit(f"ngrun: no corner {args.corner!r} in the locked table")
    deck = Path(args.deck).resolve()
    run = Path(args.run or ROOT / "build/runs" / deck.stem / (args.corner + (f"_s{args.seed}" if args.seed else "")))
    run.mkdir(parents=True, exist_ok=True)

    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")

    lines = deck.read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = [lines[0], header(corners[args.corner], args.seed)]
    if args.cells:
        body += [f".include {path}" for path in sorted((ROOT / "spice").glob("*.sp"))]
        body += [f".include {STDCELL}"]
    body += lines[1:]
    (run / "run.sp").write_text("\n".join(body))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(run), SIGNOFF_DIR=str(run))
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text()
    sys.stdout.write(text)
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "too small" in line]
    if done.returncode or bad:
        sys.exit(f"ngrun: ngspice failed in {run}")


if __name__ == "__main__":
    main()
