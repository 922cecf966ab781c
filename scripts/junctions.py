#!/usr/bin/env python3
import re
import sys

END = 0.34      # z1, end diffusion length (um)
SHARED = 0.38   # z2, diffusion between two gates (um)
WMIN = 0.15


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match[1]) * scale.get(match[2], 1e6)


def junctions(width, fingers):
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (END + (fingers - 1) / 2 * SHARED)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END + (fingers - 1) / 2 * SHARED)
        return area, area, perimeter, perimeter
    source = finger * (2 * END + max(0, (fingers - 2) / 2) * SHARED)
    drain = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * END + max(fingers - 2, 0) / 2 * SHARED)
    drain_perimeter = (finger + SHARED) * fingers
    return source, drain, source_perimeter, drain_perimeter


def rewrite(line):
    device, semicolon, comment = line.partition(";")
    if not re.match(r"\s*X\S*\s.*sg13_lv_[np]mos", device, re.I):
        return line
    params = dict(re.findall(r"(\w+)=(\S+)", device))
    if "w" not in params:
        raise ValueError(f"no w on: {line}")
    width = number(params["w"])
    fingers = int(params.get("ng", "1"))
    source, drain, source_perimeter, drain_perimeter = junctions(width, fingers)
    device = re.sub(r"\s+(as|ad|ps|pd)=\S+", "", device).rstrip()
    device += f" as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u"
    return device + (" " + semicolon + comment if semicolon else "")


def main():
    for path in sys.argv[1:]:
        with open(path) as handle:
            lines = handle.read().split("\n")
        with open(path, "w") as handle:
            handle.write("\n".join(rewrite(line) for line in lines))


if __name__ == "__main__":
    main()
