#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
WIDTH_TOLERANCE = 0.01
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_params(tokens):
    nodes, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            params[key.lower()] = text
        else:
            nodes.append(token.lower())
    return nodes, params


def subcircuits(texts):
    """Body lines and ports of every subcircuit in the given files."""
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "body": []}
            elif head == ".ends":
                current = None
            elif current is not None:
                found[current]["body"].append(line)
    return found


def schematic_devices(cells, top):
    """Every MOS under top, flattened, with nets named as in the extracted netlist (x1/n is x1_n)."""
    devices = []

    def walk(cell, prefix, netmap, stack):
        if cell in stack:
            raise MergeError(f"{cell} contains itself")
        for line in cells[cell]["body"]:
            words = line.split()
            name = words[0].lower()
            if not name.startswith("x"):
                continue
            nodes, params = split_params(words[1:])
            model = nodes[-1]
            nets = [netmap.get(node, prefix + node) for node in nodes[:-1]]
            if model in MOS:
                if len(nets) != 4:
                    raise MergeError(f"{cell}: {name} has {len(nets)} terminals")
                if nets[0] == nets[2]:
                    raise MergeError(f"{cell}: {name} has drain and source on one net ({nets[0]}), whose junction "
                                     f"area the folding would count twice")
                for key in ("w", "l"):
                    if key not in params:
                        raise MergeError(f"{cell}: {name} has no {key}")
                fingers = int(value(params.get("ng", "1")))
                devices.append({"name": prefix + name, "model": model, "nets": nets, "w": value(params["w"]),
                                "l": value(params["l"]), "ng": fingers})
            elif model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(nets):
                    raise MergeError(f"{cell}: {name} has {len(nets)} nodes for the {len(ports)} ports of {model}")
                walk(model, prefix + name + "_", dict(zip(ports, nets)), stack + [cell])

    if top not in cells:
        raise MergeError(f"no subcircuit {top} in the schematic")
    walk(top, "", {port: port for port in cells[top]["ports"]}, [])
    return devices


def key(model, nets, length):
    drain, gate, source, bulk = nets
    return (model, gate, bulk, frozenset((drain, source)), round(length * 1e9))


def number(x):
    return f"{x:.6g}"


def top_body(lines, top):
    """Word lists of the element lines of subcircuit top."""
    inside, body = False, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == top:
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside:
            body.append(words)
    return body


def pattern(group, unknown):
    """The key with its unknown nets as '?', and those nets by role (gate, bulk, drain or source)."""
    model, gate, bulk, ends, length = group
    loose = sorted(net for net in ends if net in unknown)
    if len(loose) > 1:
        raise MergeError(f"{model} gate {gate}: drain and source both on nets that the other netlist lacks")
    wild = (model, "?" if gate in unknown else gate, "?" if bulk in unknown else bulk,
            frozenset("?" if net in unknown else net for net in ends), length)
    named = (gate if gate in unknown else "", bulk if bulk in unknown else "", loose[0] if loose else "")
    return wild, named


# Units that LVS cannot tell apart (the ten units of a source at X, each on a source
# net of its own) leave those nets unnamed in the extracted netlist. Their fingers are
# paired with the schematic devices of the same pattern and finger count, and the
# unnamed nets take the schematic's names, so the folded devices land on the nets of
# their fingers.
def unnamed_nets(body, wanted):
    """Schematic name of each unnamed extracted net that a MOS finger touches."""
    present = {word.lower() for words in body for word in words[1:] if "=" not in word}
    schematic = {net for group in wanted for net in (group[1], group[2], *group[3])}
    fingers = defaultdict(int)
    for words in body:
        nodes, params = split_params(words[1:])
        if words[0].lower().startswith("x") and nodes and nodes[-1] in MOS and len(nodes) == 5 and "l" in params:
            fingers[key(nodes[-1], nodes[:4], value(params["l"]))] += 1
    drawn_nets = {net for group in fingers for net in (group[1], group[2], *group[3])}
    groups = defaultdict(lambda: ([], []))
    for group in wanted:
        if group not in fingers:
            wild, named = pattern(group, schematic - present)
            if any(named):
                devices = wanted[group]
                groups[wild][0].append((sum(device["ng"] for device in devices), named, devices[0]["name"]))
    for group, count in fingers.items():
        if group not in wanted:
            wild, named = pattern(group, drawn_nets - schematic)
            if any(named):
                groups[wild][1].append((count, named, ""))
    rename = {}
    for schematic_side, drawn_side in groups.values():
        if len(schematic_side) != len(drawn_side):
            continue
        for (needed, names, device), (count, loose, _) in zip(sorted(schematic_side), sorted(drawn_side)):
            if needed != count:
                raise MergeError(f"{device} and its like: {needed} fingers in the schematic, {count} drawn on an "
                                 f"unnamed net")
            for extracted_net, schematic_net in zip(loose, names):
                if extracted_net and rename.setdefault(extracted_net, schematic_net) != schematic_net:
                    raise MergeError(f"unnamed net {extracted_net} would be both {rename[extracted_net]} and "
                                     f"{schematic_net}")
    if len(set(rename.values())) != len(rename):
        raise MergeError("two unnamed nets would take one schematic name")
    return rename


# Magic writes every finger as a device of its own, which makes a whole-channel transient
# four to five times slower, and the kit draws one mismatch sample for each instance.
# The fingers of each key go back to the schematic devices of that key, with the
# schematic's finger count and the drawn widths and junction areas.
def merge(extracted, cells, top):
    """The extracted netlist text with its MOS fingers folded into the schematic's devices."""
    wanted = defaultdict(list)
    for device in schematic_devices(cells, top):
        wanted[key(device["model"], device["nets"], device["l"])].append(device)
    lines = logical_lines(extracted)
    rename = unnamed_nets(top_body(lines, top), wanted)

    drawn = defaultdict(list)
    out = []
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if inside and any(word.lower() in rename for word in words[1:]):
            words = [rename.get(word.lower(), word) if "=" not in word else word for word in words]
            line = " ".join(words)
        if head == ".subckt" and words[1].lower() == top:
            inside = True
        elif head == ".ends" and inside:
            for group, devices in sorted(wanted.items(), key=lambda item: item[1][0]["name"]):
                out.extend(fold(group, devices, drawn.pop(group, [])))
            if drawn:
                group = next(iter(drawn))
                raise MergeError(f"drawn fingers with no schematic device: {group[0]} gate {group[1]}, "
                                 f"{'/'.join(sorted(group[3]))}, {len(drawn[group])} fingers")
            inside = False
        elif inside and head.startswith("x"):
            nodes, params = split_params(words[1:])
            if nodes[-1] in MOS:
                for name in ("w", "l", "as", "ad", "ps", "pd"):
                    if name not in params:
                        raise MergeError(f"extracted {words[0]} has no {name}")
                if "m" in params or "ng" in params or "nf" in params:
                    raise MergeError(f"extracted {words[0]} is already a multiple device")
                if nodes[0] == nodes[2]:
                    raise MergeError(f"extracted {words[0]} has drain and source on one net ({nodes[0]}), whose "
                                     f"junction area the folding would count twice")
                finger = {"nets": nodes[:4], "w": value(params["w"]), "l": value(params["l"]),
                          "area": {nodes[0]: value(params["ad"]), nodes[2]: 0.0},
                          "perimeter": {nodes[0]: value(params["pd"]), nodes[2]: 0.0}}
                finger["area"][nodes[2]] += value(params["as"])
                finger["perimeter"][nodes[2]] += value(params["ps"])
                drawn[key(nodes[-1], nodes[:4], finger["l"])].append(finger)
                continue
        out.append(line)
    if wanted and not any(line.lower().startswith(".subckt " + top) for line in out):
        raise MergeError(f"no subcircuit {top} in the extracted netlist")
    return "\n".join(out) + "\n"


def fold(group, devices, fingers):
    """One line per schematic device of the group, with the drawn widths and junctions shared by finger count.

    Fingers go to the schematic width nearest their own. The drawn width may be off the
    schematic's by the layout grid, up to WIDTH_TOLERANCE.
    """
    widths = sorted({device["w"] / device["ng"] for device in devices})
    classes = defaultdict(list)
    for finger in fingers:
        nearest = min(widths, key=lambda width: abs(finger["w"] - width))
        if abs(finger["w"] - nearest) > WIDTH_TOLERANCE * nearest:
            raise MergeError(f"a drawn finger of {number(finger['w'])} m next to {devices[0]['name']} "
                             f"has no schematic width within {WIDTH_TOLERANCE:.0%}")
        classes[nearest].append(finger)
    lines = []
    for width in widths:
        members = [device for device in devices if device["w"] / device["ng"] == width]
        drawn = classes.get(width, [])
        needed = sum(device["ng"] for device in members)
        if len(drawn) != needed:
            raise MergeError(f"{members[0]['name']} and its like: {needed} fingers in the schematic, {len(drawn)} drawn")
        total = sum(finger["w"] for finger in drawn)
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger in drawn:
            for net, amount in finger["area"].items():
                area[net] += amount
            for net, amount in finger["perimeter"].items():
                perimeter[net] += amount
        for device in members:
            share = device["ng"] / needed
            drain, gate, source, bulk = device["nets"]
            lines.append(f"{device['name']} {drain} {gate} {source} {bulk} {device['model']} w={number(total * share)} "
                         f"l={number(device['l'])} ng={device['ng']} ad={number(area[drain] * share)} "
                         f"as={number(area[source] * share)} pd={number(perimeter[drain] * share)} "
                         f"ps={number(perimeter[source] * share)} pre_layout=0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's flat netlist of a drawn cell with its parallel MOS fingers folded back into the schematic's devices.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path, nargs="+")
    parser.add_argument("--top", default="th_core")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        cells = subcircuits(path.read_text() for path in args.schematic)
        text = merge(args.extracted.read_text(), cells, args.top.lower())
        args.out.write_text(f"* {args.top}, extracted by Magic, fingers folded by scripts/merge_fingers.py\n" + text)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
