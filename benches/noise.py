#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from collections import defaultdict

import numpy as np

from measure import MeasureError, run_file

BOLTZMANN = 1.380649e-23
TOLERANCE = 0.01
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
LISTED = re.compile(r"^\s*(\d+)\s*:\s*(\S.*)$")
DUT = r"xdut\.xopen\."
CORE = DUT + r"xcore\."

# BLOCKS OF THE CHANNEL
# Device names are matched after normalize(), so the extracted core (xamp_xmoutpn) and
# the schematic (xamp.xmoutpn) read alike. Magic numbers the core's resistors, so those
# are matched by the nets at the ends of their chains of segments instead.
GROUPS = [
    ("x_sources", "sources at X with their degeneration (th_steer XM4, XM5, XR4, XR5)",
     [CORE + r"xsteer\.x[mr][45][a-j]\."], [CORE + r"xsteer\.s[45][a-j]$"]),
    ("input_shift", "input th_shift (divider legs, gate switches, mean network)", [DUT + r"xshift\."], []),
    ("opamp_input_pair", "op-amp input pair", [CORE + r"xamp\.xmin[pn]\."], []),
    ("main_sinks", "main sinks at S (th_steer XM9, XM10)", [CORE + r"xsteer\.xm(9|10)[ab]\."], []),
    ("gmin_units", "G_min units", [DUT + r"xmin\d+\."], []),
    ("core_resistors", "rppd of the core (feedback divider, its mean network, lead)",
     [CORE + r"x(shift|lead)\.xr"], [CORE + r"xshift\.(tap[pn]|avg[pn]|mid)$", DUT + r"mff[pn]$"]),
    ("opamp_loads", "op-amp first-stage loads, cascodes and load common-mode resistors",
     [CORE + r"xamp\.x(mload[pn]|mcasc[pn]|rcm[pn])\."], [r"xdut\.lcm$"]),
    ("gmfb_units", "G_mfb units", [DUT + r"xmfb\d+\."], []),
    ("gmff_units", "G_mff units", [DUT + r"xmff\d+\."], []),
    ("s_common_mode_sinks", "S common-mode sinks (th_steer XM19, XM20)", [CORE + r"xsteer\.xm(19|20)\."], []),
    ("opamp_output_stage", "op-amp output stage", [CORE + r"xamp\.xmout[np][pn]\."], []),
    ("opamp_nulling", "op-amp nulling resistors", [CORE + r"xamp\.xrz[pn]\."], [CORE + r"xamp\.z[pn]$"]),
    ("opamp_cmfb", "op-amp CMFB (sense, pair, tail, load, correction sources)",
     [CORE + r"xamp\.x(msense|mref|mcmtail|mcmsrc|mcmbias|mcmdiode|mcmload|mcmout[pn]|rpd|rs[pn])\."],
     [CORE + r"xamp\.(vs|pg|pd)$"]),
    ("opamp_bias", "op-amp bias lines and tail",
     [CORE + r"xamp\.x(mbias|mbiasp|mbiaso|mpdiode|modiode|mcbsrc|mcbdiode|rcb|mtail)\."], [CORE + r"xamp\.rcb$"]),
    ("feedback_switches", "gate switches and control of the feedback th_shift", [CORE + r"xshift\.xm\d+\."], []),
    ("cascodes", "cascodes X to S (th_steer XM6, XM7)", [CORE + r"xsteer\.xm[67][a-d]\."], []),
    ("steering_bias", "X source reference, S-pair tail diode and cascode gate (th_steer XM1, XRs1, XM1t, XM3, XR1)",
     [CORE + r"xsteer\.x(m1|m1t|m3|r1|rs1)\."], [CORE + r"xsteer\.(r|s1)$"]),
    ("s_loop", "S loop pairs, tails and mirrors (th_steer XM11 to XM18, XM52 to XM59)",
     [CORE + r"xsteer\.xm(1[1-8]|5[2-9])\."], []),
    ("switches", "steering switches, dump and hold keepers", [CORE + r"xsteer\.xm2[1-6]\.", CORE + r"xmk[pn]\."], []),
    ("clock_drivers", "change-over drivers (th_steer XM30 to XM51)", [CORE + r"xsteer\.xm(3\d|4\d|5[01])\."], []),
    ("bias", "th_bias", [DUT + r"xbias\."], []),
    ("dac", "trim DAC", [DUT + r"xdac\."], []),
    ("comparator", "comparator", [DUT + r"xcmp\."], []),
    ("capacitor_series", "series resistance of the cmim capacitors", [], []),
    ("dummies", "layout dummies and ties of floating extracted nets", [CORE + r"rfloat\d+$"], []),
    ("testbench", "source, clock and tie devices of the testbench", [r"(?!xdut\.)"], []),
]
OTHER = ("other", "devices of no group")
SUPPLIES = {"vdd", "0"}


def normalize(name):
    """Hierarchical name with the type prefix dropped and the extracted core's x_y joints as x.y."""
    name = name.lower()
    if re.match(r"^[a-z]\.", name):
        name = name[2:]
    return re.sub(r"(^|\.)(x[a-z0-9]+)_", r"\1\2.", name)


# READERS
def read_totals(path):
    """The noise2 plot as printed: name = value, one a line, and comment lines."""
    if not path.is_file():
        raise MeasureError(f"no noise totals {path}")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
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


def header_count(path, lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            try:
                return int(line.split(":", 1)[1])
            except ValueError:
                raise MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    raise MeasureError(f"{path}: no '{key}' line")


def read_densities(path):
    """Frequency and the (name, density) pairs of an ASCII raw file of the noise1 plot, in file order.

    A name may repeat (ngspice lists some MOS sources twice)."""
    if not path.is_file():
        raise MeasureError(f"no noise densities {path}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path}: no 'Variables:' or 'Values:' line") from None
    head = lines[:start]
    if not any(line.startswith("Flags:") and line.split(":", 1)[1].split() == ["real"] for line in head):
        raise MeasureError(f"{path}: not a real-valued plot")
    variables = header_count(path, head, "No. Variables")
    points = header_count(path, head, "No. Points")
    if values_at != start + 1 + variables:
        raise MeasureError(f"{path}: {values_at - start - 1} variables listed, header says {variables}")
    if points < 2:
        raise MeasureError(f"{path}: {points} points, too few to integrate")
    names = []
    for offset, line in enumerate(lines[start + 1:values_at]):
        fields = line.split("\t")
        if len(fields) < 4 or fields[0] or fields[1] != str(offset) or not fields[2].strip():
            raise MeasureError(f"{path}:{start + 2 + offset}: cannot read variable {line.strip()!r}")
        names.append(fields[2].strip().lower())

    data = np.empty((points, variables))
    row, column = -1, variables
    for number, line in enumerate(lines[values_at + 1:], values_at + 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) == 2 and not line.startswith("\t"):
                if column != variables or int(words[0]) != row + 1 or row + 1 >= points:
                    raise ValueError
                row, column = row + 1, 0
            elif len(words) != 1 or not line.startswith("\t") or row < 0 or column >= variables:
                raise ValueError
            value = float(words[-1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
        data[row, column] = value
        column += 1
    if row != points - 1 or column != variables:
        raise MeasureError(f"{path}: ends early, at point {row + 1} of {points}")

    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first vector is {names[0]}, not frequency")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise from above zero")
    if np.any(data[:, 1:] < 0):
        raise MeasureError(f"{path}: a negative noise density")
    return frequency, [(name, data[:, index]) for index, name in enumerate(names) if index]


def device_densities(entries):
    """onoise_spectrum and each device's own output density, its sources left out.

    ngspice lists a device's sources as NAME_SOURCE beside its entry NAME."""
    names = {name for name, _ in entries}
    spectrum = [density for name, density in entries if name == "onoise_spectrum"]
    if len(spectrum) != 1:
        raise MeasureError(f"{len(spectrum)} onoise_spectrum vectors, expected one")
    devices = {}
    for name, density in entries:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if any(name[:cut] in names for cut in range(len("onoise_") + 1, len(name)) if name[cut] == "_"):
            continue
        if device in devices:
            raise MeasureError(f"device {device} listed twice")
        devices[device] = density
    if not devices:
        raise MeasureError("no device densities")
    return spectrum[0], devices


def read_listing(path):
    """Device cards of ngspice's expanded listing as word lists, and its models by name.

    The listing's own title line, the deck's title card (line 1) and comments are left out."""
    if not path.is_file():
        raise MeasureError(f"no circuit listing {path}")
    cards, models = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if number == 1 or not line.strip() or line.lstrip().startswith("*"):
            continue
        match = LISTED.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()[:80]!r}")
        words = match[2].lower().replace("(", " ").replace(")", " ").split()
        if words[0] == ".model" and len(words) > 2:
            models[words[1]] = words
        elif match[1] != "1" and not words[0].startswith(("*", ".")):
            if len(words) < 3:
                raise MeasureError(f"{path}:{number}: a device card with fewer than two nodes")
            cards.append(words)
    if not cards:
        raise MeasureError(f"{path}: no devices")
    return cards, models


def parameters(words):
    """key=value pairs of a card, whose values ngspice may print with spaces after the '='."""
    joined = " ".join(words)
    found = {}
    for key, value in re.findall(r"([a-z_][a-z0-9_]*)\s*=\s*(\S+)", joined):
        try:
            found[key] = float(value)
        except ValueError:
            continue
    return found


# HOLD CAPACITOR
def hold_capacitance(cards, models, plus, minus, celsius):
    """C_H from the cap_cmim units between the two plates, as ngspice computes a model capacitor.

    A cmim unit is a series resistor r.UNIT.r1 from its top plate to UNIT.1 and c.UNIT.c1
    from there to its bottom plate. Parasitic capacitors between the plates are left out."""
    tops = {words[0][2:-3]: words[1] for words in cards if words[0].startswith("r.") and words[0].endswith(".r1")
            and len(words) > 2 and words[2] == words[0][2:-3] + ".1"}
    total, units = 0.0, 0
    for words in cards:
        if not (words[0].startswith("c.") and words[0].endswith(".c1")):
            continue
        unit = words[0][2:-3]
        if tops.get(unit) != plus or len(words) < 4 or words[2] != minus:
            continue
        model = models.get(words[3])
        if model is None:
            raise MeasureError(f"no model {words[3]} for {words[0]}")
        card, size = parameters(model), parameters(words[4:])
        for key in ("cj", "cjsw", "tnom"):
            if key not in card:
                raise MeasureError(f"model {words[3]} has no {key}")
        if "l" not in size or "w" not in size:
            raise MeasureError(f"{words[0]} has no l or w")
        length = size["l"] - card.get("short", 0.0)
        width = size["w"] - card.get("narrow", 0.0)
        difference = celsius - card["tnom"]
        factor = 1 + card.get("tc1", 0.0) * difference + card.get("tc2", 0.0) * difference ** 2
        total += (card["cj"] * length * width + 2 * card["cjsw"] * (length + width)) * factor * size.get("scale", 1.0) \
            * size.get("m", 1.0)
        units += 1
    if not units:
        raise MeasureError(f"no cmim unit from {plus} to {minus} in the listing")
    return total, units


# RESISTOR CHAINS
def spice_number(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text)
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "a": 1e-18}
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def is_resistor_model(words, models):
    """An OSDI card (n.NAME, four nodes, then its model) of an r3_cmc resistor."""
    return words[0].startswith("n.") and len(words) > 5 and models.get(words[5], [None] * 3)[2] == "r3_cmc"


def terminals(words, models):
    """Nets that a card ties to the circuit: capacitors and ties of 1e12 ohm and more give none,
    and a resistor's body and thermal nodes are left out."""
    kind = words[0][0]
    if kind == "c":
        return []
    if kind == "r":
        value = words[3][2:] if words[3].startswith("r=") else words[3]
        return [] if spice_number(value) >= 1e12 else words[1:3]
    if is_resistor_model(words, models):
        return [words[1], words[3]]
    if words[0].startswith("n."):
        return words[1:5]
    return words[1:3]


def resistor_chains(cards, models):
    """For each r3_cmc segment, the nets at the ends of the chain of segments that it lies in.

    A joint is a net touched by exactly two segment ends and by no other device."""
    segments = {words[0]: (words[1], words[3]) for words in cards if is_resistor_model(words, models)}
    touches = defaultdict(int)
    for words in cards:
        for net in terminals(words, models):
            touches[net] += 1
    parent = {name: name for name in segments}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    at_net = defaultdict(list)
    for name, ends in segments.items():
        for net in ends:
            at_net[net].append(name)
    joints = {net for net, names in at_net.items() if len(names) == 2 and touches[net] == 2}
    for net in joints:
        first, second = at_net[net]
        parent[root(first)] = root(second)
    ends = defaultdict(set)
    for name, nets in segments.items():
        ends[root(name)].update(net for net in nets if net not in joints)
    return {name: frozenset(ends[root(name)]) for name in segments}


# GROUPS
def capacitor_resistors(cards):
    units = {words[0][2:-3] for words in cards if words[0].startswith("c.") and words[0].endswith(".c1")}
    return {words[0] for words in cards if words[0].startswith("r.") and words[0].endswith(".r1")
            and words[0][2:-3] in units}


def group_of(device, chains, capacitors):
    if device in capacitors:
        return "capacitor_series"
    path = normalize(device)
    for name, _, patterns, _ in GROUPS:
        if any(re.match(pattern, path) for pattern in patterns):
            return name
    nets = chains.get(device)
    if nets is not None:
        nets = {normalize(net) for net in nets}
        if nets <= SUPPLIES:
            return "dummies"
        for name, _, _, net_patterns in GROUPS:
            if any(re.match(pattern, net) for pattern in net_patterns for net in nets):
                return name
    return OTHER[0]


def integrate(frequency, density):
    """Power of a density over the simulated points, trapezoid in frequency."""
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def check_sum(frequency, spectrum, devices):
    """The device densities must add up to onoise_spectrum in power, at each frequency and integrated."""
    summed = sum(density ** 2 for density in devices.values())
    target = spectrum ** 2
    error = np.abs(summed - target)
    worst = int(np.argmax(error / np.maximum(target, np.finfo(float).tiny)))
    whole = integrate(frequency, np.sqrt(summed))
    wanted = integrate(frequency, spectrum)
    if abs(whole - wanted) > TOLERANCE * wanted:
        raise MeasureError(f"the device densities add up to {100 * whole / wanted:.2f} % of onoise_spectrum in power "
                           f"in the integral (worst point {frequency[worst]:.4g} Hz)")
    if error[worst] > TOLERANCE * target[worst]:
        ratio = summed[worst] / target[worst] if target[worst] > 0 else math.inf
        raise MeasureError(f"the device densities add up to {100 * ratio:.2f} % of onoise_spectrum in power "
                           f"at {frequency[worst]:.4g} Hz")


def budget(frequency, devices, chains, capacitors):
    """Integrated output power of each device and of each group."""
    powers = {device: integrate(frequency, density) for device, density in devices.items()}
    groups = {name: 0.0 for name, *_ in GROUPS}
    groups[OTHER[0]] = 0.0
    members = defaultdict(list)
    for device, power in powers.items():
        group = group_of(device, chains, capacitors)
        groups[group] += power
        members[group].append(device)
    return powers, groups, members


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held-output noise estimate: track noise from the .noise densities "
                                     "plus 2kT/C_H, with the budget by block.")
    parser.add_argument("--densities", default="noise_density.raw", help="ASCII raw file of the noise1 plot")
    parser.add_argument("--totals", default="noise_totals.txt", help="noise2 plot as printed")
    parser.add_argument("--listing", default="noise_listing.txt", help="ngspice's expanded listing of the circuit")
    parser.add_argument("--hold-plates", nargs=2, metavar=("TOP", "BOTTOM"), required=True,
                        help="flattened nets of one side's C_H")
    parser.add_argument("--devices", type=int, default=8, help="devices listed after the groups")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set")
        celsius = float(os.environ["SIGNOFF_TEMP"])
        totals = read_totals(run_file(args.totals))
        frequency, entries = read_densities(run_file(args.densities))
        cards, models = read_listing(run_file(args.listing))
        spectrum, devices = device_densities(entries)
        check_sum(frequency, spectrum, devices)

        track = math.sqrt(integrate(frequency, spectrum))
        reference = totals["onoise_total"]
        if abs(track ** 2 - reference ** 2) > TOLERANCE * reference ** 2:
            raise MeasureError(f"onoise_spectrum integrates to {1e6 * track:.4g} uV, noise2 gives onoise_total "
                               f"{1e6 * reference:.4g} uV")
        hold, units = hold_capacitance(cards, models, *[net.lower() for net in args.hold_plates], celsius)
        sampled = math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / hold)
        powers, groups, members = budget(frequency, devices, resistor_chains(cards, models), capacitor_resistors(cards))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    whole = sum(powers.values())
    print(f"track_noise_uv = {1e6 * track:.4g}")
    print(f"ktc_uv = {1e6 * sampled:.4g}")
    print(f"noise_uv = {1e6 * math.sqrt(track ** 2 + sampled ** 2):.4g}")
    print(f"hold_cap_pf = {1e12 * hold:.4g}")
    for name, power in groups.items():
        print(f"noise_{name}_uv = {1e6 * math.sqrt(power):.4g}")
    print("noise: an estimate from .noise in track plus 2kT/C_H; ngspice has no periodic noise analysis")
    print(f"noise: onoise_spectrum integrates to {1e6 * track:.4g} uV, noise2 onoise_total {1e6 * reference:.4g} uV")
    print(f"noise: C_H {1e12 * hold:.4g} pF from {units} cmim units at {celsius:g} C")
    descriptions = dict((name, text) for name, text, *_ in GROUPS)
    descriptions[OTHER[0]] = OTHER[1]
    for name, power in sorted(groups.items(), key=lambda item: -item[1]):
        if not members[name]:
            continue
        print(f"noise group: {descriptions[name]:<72} {100 * power / whole:5.1f} % {1e6 * math.sqrt(power):7.1f} uV "
              f"({len(members[name])} devices)")
    if members[OTHER[0]]:
        print(f"noise: in no group: {', '.join(sorted(members[OTHER[0]]))}")
    for device, power in sorted(powers.items(), key=lambda item: -item[1])[: args.devices]:
        print(f"noise device: {device} {100 * power / whole:.1f} % {1e6 * math.sqrt(power):.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
