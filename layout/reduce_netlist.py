"""thawstack-pa extraction reduction

Magic writes each MOS finger as a device, about 670 in the core, and a transient then takes
twenty times the schematic's. Without resistance the fingers of a device share all four nets,
so each set becomes one device with m = count and the mean diffusion areas and perimeters,
which keeps the junction totals.

Magic also names each resistor body as a net that holds only capacitance; ngspice finds no DC
path there and needs its transient fallback for the operating point. Such a net is removed by
the star-mesh transform, which is exact for capacitors alone.

    python3 layout/reduce_netlist.py build/layout/pa_cg_hv.magic.spice build/layout/pa_cg_hv.extracted.spice
"""

import re
import sys
from collections import defaultdict

MOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}
SIDE_PARAMETERS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def value_of(text):
    """Read a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"reduce: no number in '{text}'")
    number, suffix = float(match.group(1)), match.group(2)
    for prefix, scale in SUFFIXES.items():
        if suffix.startswith(prefix):
            return number * scale
    return number


def joined_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def clean_net(name):
    """Make Magic's hierarchical names plain."""
    return name.replace("/", "_")


def instance_nets(words):
    """Return the nets of a subcircuit call."""
    model = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
    return [clean_net(net) for net in words[1:model]], words[model:]


def read(text):
    """Split a flat subcircuit into its header, MOS fingers, capacitors and other lines."""
    header, fingers, capacitors, others, ends = [], [], [], [], []
    ports = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            ports = [clean_net(net) for net in words[2:]]
            header.append(line)
        elif first.startswith(".ends"):
            ends.append(line)
        elif first[0] == "*" or ports is None:
            header.append(line)
        elif first[0] == "c":
            capacitors.append((clean_net(words[1]), clean_net(words[2]), value_of(words[3])))
        elif first[0] == "x" and len(words) > 5 and words[5] in MOS_MODELS:
            fingers.append(words)
        elif first[0] == "x":
            nets, rest = instance_nets(words)
            others.append((words[0], nets, rest))
        else:
            raise ValueError(f"reduce: an element it does not know: {line}")
    if ports is None or not ends:
        raise ValueError("reduce: no whole .subckt")
    return header, ports, fingers, capacitors, others, ends


def merge_fingers(fingers):
    """Join parallel fingers; return the devices and their nets."""
    groups = {}
    for words in fingers:
        drain, gate, source, bulk = (clean_net(net) for net in words[1:5])
        model = words[5]
        parameters = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value

        # Drop the model's own layout estimate
        # The kit's MOS cards add overlap and fringe capacitance unless pre_layout=0, and Magic
        # writes no pre_layout: without it the wiring would be counted twice.
        parameters.setdefault("pre_layout", "0")

        # Orient the finger with the drain on the lower net name
        if drain > source:
            drain, source = source, drain
            parameters = {SIDE_PARAMETERS.get(key, key): value for key, value in parameters.items()}

        # Add it to its parallel copies
        count = int(round(value_of(parameters.pop("m", "1"))))
        sides = {key: value_of(parameters.pop(key, "0")) * count for key in SIDE_PARAMETERS}
        key = (model, drain, gate, source, bulk, tuple(sorted(parameters.items())))
        group = groups.setdefault(key, {"count": 0, "sides": dict.fromkeys(SIDE_PARAMETERS, 0.0)})
        group["count"] += count
        for side, total in sides.items():
            group["sides"][side] += total

    # Write one device a set
    devices = []
    for index, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, bulk, parameters = key
        means = " ".join(f"{side}={group['sides'][side] / group['count']:.6g}"
                         for side in ("ad", "pd", "as", "ps"))
        others = " ".join(f"{name}={value}" for name, value in parameters)
        devices.append((f"XM{index} {drain} {gate} {source} {bulk} {model} {means} {others} "
                        f"m={group['count']}", {drain, gate, source, bulk}))
    return devices


def remove_capacitive_nets(capacitors, kept_nets):
    """Remove each net that only capacitors touch; return the capacitors and the count removed."""
    between = defaultdict(float)
    for first, second, value in capacitors:
        if first != second:
            between[frozenset((first, second))] += value
    removed = 0
    while True:
        nets = {net for pair in between for net in pair}
        floating = sorted(nets - kept_nets)
        if not floating:
            return between, removed

        # Star-mesh: C(a, b) += C(a, n) C(b, n) / sum over n's capacitors
        net = floating[0]
        star = {next(iter(pair - {net})): value for pair, value in between.items() if net in pair}
        total = sum(star.values())
        for pair in [pair for pair in between if net in pair]:
            del between[pair]
        neighbours = sorted(star)
        for i, first in enumerate(neighbours):
            for second in neighbours[i + 1:]:
                between[frozenset((first, second))] += star[first] * star[second] / total
        removed += 1


def plural(count, noun):
    """Count a noun."""
    return f"{count} {noun}" + ("" if count == 1 else "s")


def reduce(text):
    """Return the reduced netlist and a line that counts what was done."""
    header, ports, fingers, capacitors, others, ends = read(text)
    devices = merge_fingers(fingers)

    # Keep the nets that a device or a port touches
    kept_nets = set(ports)
    for _, nets, _ in others:
        kept_nets.update(nets)
    for _, nets in devices:
        kept_nets.update(nets)
    between, removed = remove_capacitive_nets(capacitors, kept_nets)

    lines = list(header)
    lines += [" ".join([name] + nets + rest) for name, nets, rest in others]
    lines += [line for line, _ in devices]
    for index, pair in enumerate(sorted(between, key=sorted)):
        first, second = sorted(pair)
        lines.append(f"C{index} {first} {second} {between[pair]:.6g}")
    lines += ends
    summary = (f"{len(fingers)} MOS fingers into {plural(len(devices), 'device')}, "
               f"{plural(removed, 'capacitor-only net')} removed")
    return "\n".join(lines) + "\n", summary, len(fingers)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: reduce_netlist.py MAGIC_NETLIST OUTPUT")
    source, target = sys.argv[1:]
    with open(source) as handle:
        text = handle.read()
    try:
        reduced, summary, fingers = reduce(text)
    except ValueError as problem:
        sys.exit(f"{source}: {problem}")
    if fingers == 0:
        sys.exit(f"reduce: {source} holds no MOS finger")
    header = (f"* Generated by layout/reduce_netlist.py from {source}: Magic's capacitance-only\n"
              f"* extraction, {summary}.\n")
    with open(target, "w") as handle:
        handle.write(header + reduced)
    print(f"reduce: {target}: {summary}")


if __name__ == "__main__":
    main()
