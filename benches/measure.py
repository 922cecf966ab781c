import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


FALLBACK = "Transient op started"
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|" + FALLBACK, re.I)


def run_file(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def run_deck(folder, name, deck, ngspice="ngspice"):
    """Writes NAME.sp into folder, runs it in batch there and returns its standard output.

    The log NAME.log keeps the output with the error stream after it. The two are read
    apart because ngspice buffers one and not the other, so in one stream they break
    each other's lines. A non-zero exit, an error or fatal line, a time step too small
    and an operating point that needed the transient fallback all fail."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"ngspice ended with code {done.returncode} on {name}.sp, see {log}")
    failed = [line for line in (done.stdout + "\n" + done.stderr).splitlines() if FAILED.search(line)]
    if failed:
        raise MeasureError(f"{log}: {failed[0].strip()}")
    return done.stdout


ROOT = Path(__file__).resolve().parent.parent


def signoff_environment():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR of a command bench, each of them set."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return tuple(Path(os.environ[name]) for name in names)


def prepare(template, header, netlist):
    """The deck with the corner's models and the cells included under its title line."""
    lines = template.replace("$ROOT", str(ROOT)).split("\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])


def read_figures(text, names, source):
    """Each name printed exactly once as 'name = value', with a finite value."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: not a number in {line.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{source}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def numbers(path, number, line, width):
    """The finite numbers of one line, exactly `width` of them."""
    words = line.split()
    if len(words) != width:
        raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
    return values


def read_table(path, names, complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column is the scale. A complex vector takes two columns under one name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too short to read")
    header = lines[0].split()
    width = 2 if complex_values else 1
    columns = {}
    position = 1
    while position < len(header):
        columns.setdefault(header[position].lower(), position)
        position += width
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header[1:])})")
    data = np.array([numbers(path, number, line, len(header)) for number, line in enumerate(lines[1:], 2)])
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    table = {"scale": scale}
    for name in names:
        start = columns[name.lower()]
        if complex_values:
            table[name] = data[:, start] + 1j * data[:, start + 1]
        else:
            table[name] = data[:, start]
    return table


def value_at(scale, values, point):
    if not scale[0] <= point <= scale[-1]:
        raise MeasureError(f"{point:g} lies outside the record ({scale[0]:g} to {scale[-1]:g})")
    return float(np.interp(point, scale, values))


def crossing(scale, values, level, rising, start, stop):
    """First time in [start, stop] where values cross level in the given direction."""
    inside = (scale >= start) & (scale <= stop)
    index = np.nonzero(inside)[0]
    for first, second in zip(index[:-1], index[1:]):
        low, high = values[first], values[second]
        if rising and low < level <= high or not rising and low > level >= high:
            return scale[first] + (level - low) / (high - low) * (scale[second] - scale[first])
    direction = "rise" if rising else "fall"
    raise MeasureError(f"no {direction} through {level:.4g} between {start:g} and {stop:g}")


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
