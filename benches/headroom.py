#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

from measure import FALLBACK, MeasureError, emit, run_deck

MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
RULE = re.compile(r"^\*\s+skip\s+(gate|device|under)\s+(\S+)\s+(\S.*)$", re.I)
PROBE = re.compile(r"^@n\.(\S+)\.nsg13_lv_[np]mos\[(vds|vdss)\]\s*=\s*(\S+)\s*$", re.I)


def cards(text):
    """Lines of a SPICE file in lower case, continuations joined, comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(texts):
    """Each subcircuit's ports and instances; the first definition of a name counts, as in ngspice."""
    found = {}
    top = []
    for text in texts:
        current = None
        for card in cards(text):
            words = card.split()
            if words[0] == ".subckt":
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(".ends with no .subckt")
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif words[0].startswith("x"):
                nodes = [word for word in words if "=" not in word]
                instance = (nodes[0], nodes[1:-1], nodes[-1])
                (current[2] if current else top).append(instance)
    return found, top


def devices(found, top, name):
    """Every MOS under the top-level instance `name`: its path and its nets, by schematic path below it."""
    start = [instance for instance in top if instance[0] == name]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} top-level instances named {name}")
    listed = []

    def walk(instance, path, nets):
        label, nodes, cell = instance
        here = f"{path}.{label}" if path else label
        if cell in MOS:
            listed.append({"path": here, "model": MOS[cell], "drain": nets(nodes[0]), "gate": nets(nodes[1]),
                           "source": nets(nodes[2])})
            return
        if cell not in found:
            return  # a kit cell with no MOS of the kinds judged here
        ports, inside = found[cell]
        if len(ports) != len(nodes):
            raise MeasureError(f"{here}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        outer = {port: nets(node) for port, node in zip(ports, nodes)}
        relative = here.split(".", 1)[1] if "." in here else ""

        def local(node):
            if node in outer:
                return outer[node]
            return f"{relative}.{node}" if relative else node

        for child in inside:
            walk(child, here, local)

    walk(start[0], "", lambda node: node)
    return listed


def canonical(name):
    """One spelling for a schematic path (x1.n) and the extracted one (x1_n)."""
    return name.replace(".", "_")


def rules(deck):
    found = []
    for line in deck.splitlines():
        if re.match(r"^\*\s+skip\b", line, re.I):
            match = RULE.match(line)
            if not match:
                raise MeasureError(f"a skip rule that cannot be read: {line.strip()!r}")
            found.append((match[1].lower(), match[2].lower(), match[3].strip()))
    if not found:
        raise MeasureError("the deck names no device that is not meant to be saturated")
    return found


def skipped(device, rule):
    kind, target, _ = rule
    relative = device["path"].split(".", 1)[1]
    if kind == "gate":
        return canonical(device["gate"]) == canonical(target)
    if kind == "device":
        return canonical(relative) == canonical(target)
    return canonical(relative).startswith(canonical(target) + "_")


def judged(listed, found_rules):
    kept, used = [], set()
    for device in listed:
        hits = [index for index, rule in enumerate(found_rules) if skipped(device, rule)]
        used.update(hits)
        if not hits:
            kept.append(device)
    unused = [found_rules[index] for index in range(len(found_rules)) if index not in used]
    if unused:
        raise MeasureError(f"skip rule matches no device: {unused[0][0]} {unused[0][1]}")
    if not kept:
        raise MeasureError("no device is left to judge")
    return kept


def probes(kept):
    return "\n".join(f"print @n.{device['path']}.{device['model']}[vds] @n.{device['path']}.{device['model']}[vdss]"
                     for device in kept)


def read_log(text, kept, inputs):
    """VDS - VDSAT of each judged device at each input, from the printed operating points."""
    values = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if FALLBACK in line:
            raise MeasureError(f"log line {number}: an operating point needed the transient fallback")
        if line.startswith("INPUT "):
            current = line.split()[1]
            if current in values:
                raise MeasureError(f"log line {number}: input {current} twice")
            values[current] = {}
            continue
        match = PROBE.match(line.strip())
        if match:
            if current is None:
                raise MeasureError(f"log line {number}: a device value before any input")
            try:
                value = float(match[3])
            except ValueError:
                raise MeasureError(f"log line {number}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"log line {number}: not finite: {line.strip()!r}")
            values[current].setdefault(match[1].lower(), {})[match[2].lower()] = value
    worst = None
    for label in inputs:
        if label not in values:
            raise MeasureError(f"no operating point at input {label}")
        for device in kept:
            pair = values[label].get(device["path"], {})
            if "vds" not in pair or "vdss" not in pair:
                raise MeasureError(f"no VDS or VDSAT of {device['path']} at input {label}")
            margin = pair["vds"] - pair["vdss"]
            if worst is None or margin < worst[0]:
                worst = (margin, device["path"], label)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description='Least VDS - VDSAT over every MOS of the channel meant to be saturated, at each DC input of the deck.')
    parser.add_argument("--deck", default="benches/headroom.sp")
    parser.add_argument("--top", default="xdut")
    parser.add_argument("--inputs", default="0,0.25,-0.25", help="the deck's foreach values, V differential")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        root = Path.cwd()
        values = {"$SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER"), "$SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST"),
                  "$ROOT": str(root)}
        missing = [key for key, value in values.items() if not value]
        if missing:
            raise MeasureError(f"{missing[0][1:]} is not set")
        template = Path(args.deck).read_text()
        deck = template
        for key, value in values.items():
            deck = deck.replace(key, value)
        if deck.count("* PROBES") != 1:
            raise MeasureError("the deck needs exactly one '* PROBES' line")
        included = [Path(line.split(None, 1)[1].strip().strip('"')) for line in deck.splitlines()
                    if line.lower().startswith(".include")]
        texts = [path.read_text() for path in included if path.suffix in (".sp", ".spice") and "libs.ref" not in str(path)]
        found, _ = subcircuits(texts)
        _, top = subcircuits([deck])
        kept = judged(devices(found, top, args.top), rules(template))
        text = run_deck(folder, "headroom_run", deck.replace("* PROBES", probes(kept)))
        margin, path, label = read_log(text, kept, args.inputs.split(","))
        print(f"least headroom at {path}, input {label} V")
        emit({"headroom_mv": 1000 * margin, "devices_judged": float(len(kept))})
    except (MeasureError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
