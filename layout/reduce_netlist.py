"""thawstack-pa extraction reduction

Magic writes each MOS finger as a device, about 670 in the core, and a transient then takes
twenty times the schematic's. layout/extract.tcl has Magic write each generator cell as a
.subckt, so every finger keeps the drawn instance it belongs to. This script flattens that
hierarchy and joins the fingers of each drawn instance that share all four nets into one device:
w summed, ng = the finger count, the diffusion areas and perimeters summed, m = 1. That is how
the schematic writes it (w=300u ng=30), and the kit's MOS wrapper passes given areas to the model
as the device's totals. Separate instances stay separate devices, so the hv model's gate resistance
and substrate network are counted once an instance, as on the schematic (design review R26).
Copies of one generator cell on the same nets are written as one device with m = the copies: the
kit's MOS takes m as that many instances, each with its own gate resistance and substrate network.
Fingers of one instance on other nets (dummies) become a device of their own.

Magic also names each resistor body as a net that holds only capacitance; ngspice finds no DC
path there and needs its transient fallback for the operating point. Such a net is removed by
the star-mesh transform, which is exact for capacitors alone.

Magic's parent corrections do not always add up when the hierarchical netlist is flattened (the
whole core's VDD to VSS came out negative), so the capacitances may come from the same layout's
flat netlist, whose fingers must lie on the same nets.

    python3 layout/reduce_netlist.py build/layout/pa_core.magic.spice build/layout/pa_core.flat.spice build/layout/pa_core.extracted.spice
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


def call_parts(words):
    """Split a subcircuit call into its nets, its model and its parameters."""
    model = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
    return words[1:model], words[model], words[model + 1:]


def read_cells(text):
    """Split Magic's netlist into its header and its .subckt definitions."""
    header, cells, order = [], {}, []
    current = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise ValueError(f"reduce: .subckt {words[1]} inside .subckt {current}")
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "body": []}
            order.append(current)
        elif first.startswith(".ends"):
            if current is None:
                raise ValueError("reduce: .ends without .subckt")
            current = None
        elif first[0] == "*":
            if current is None and not cells:
                header.append(line)
        elif current is None:
            if first == ".end":
                continue
            raise ValueError(f"reduce: a line outside any .subckt: {line}")
        else:
            cells[current]["body"].append(words)
    if current is not None or not cells:
        raise ValueError("reduce: no whole .subckt")
    return header, cells, order


def top_cell(cells, order):
    """Find the one cell that no other cell calls."""
    called = set()
    for cell in cells.values():
        for words in cell["body"]:
            if words[0][0].lower() == "x":
                called.add(call_parts(words)[1])
    tops = [name for name in order if name not in called]
    if len(tops) != 1:
        raise ValueError(f"reduce: {len(tops)} top cells ({' '.join(tops)}), want one")
    return tops[0]


def instance_id(name):
    """Give the layout's instance name (ext2spice adds an X)."""
    return name[1:] if name[:1].lower() == "x" else name


def flatten(cells, name, nets, path, found):
    """Walk a cell's body with its ports on the given nets; collect its elements."""
    cell = cells[name]
    if len(nets) != len(cell["ports"]):
        raise ValueError(f"reduce: {name} called with {len(nets)} nets for {len(cell['ports'])} ports")
    mapping = dict(zip(cell["ports"], nets))

    # Name an inner net by its instance path
    def net_of(local):
        if local not in mapping:
            mapping[local] = clean_net("/".join(path + (local,)))
        return mapping[local]

    for words in cell["body"]:
        first = words[0].lower()
        if first[0] == "c":
            found["capacitors"].append((net_of(words[1]), net_of(words[2]), value_of(words[3])))
        elif first[0] == "x":
            local_nets, model, parameters = call_parts(words)
            outer = [net_of(net) for net in local_nets]
            if model in cells:
                flatten(cells, model, outer, path + (instance_id(words[0]),), found)
            elif model in MOS_MODELS:
                found["fingers"].append((path, name, outer, model, parameters))
            else:
                found["others"].append(("_".join(path + (words[0],)), outer, [model] + parameters))
        else:
            raise ValueError(f"reduce: an element it does not know: {' '.join(words)}")


def read(text):
    """Flatten Magic's netlist into its header, ports, MOS fingers, capacitors and other devices."""
    header, cells, order = read_cells(text)
    top = top_cell(cells, order)
    ports = [clean_net(net) for net in cells[top]["ports"]]
    found = {"fingers": [], "capacitors": [], "others": []}
    flatten(cells, top, ports, (), found)
    others = []
    for name, nets, rest in found["others"]:
        others.append((name if name[0].lower() == "x" else "X" + name, nets, rest))
    return header, top, ports, found["fingers"], found["capacitors"], others


def device_name(path, index):
    """Name a device after the instance that drew it."""
    if not path:
        return f"XM{index}"
    name = "_".join(path)
    return name if name[0].lower() == "x" else "X" + name


def merge_fingers(fingers):
    """Join each drawn instance's fingers that share their nets; return the devices and their nets."""
    groups = {}
    cells_of = {}
    for path, cell, nets, model, words in fingers:
        cells_of[path] = cell
        drain, gate, source, bulk = nets
        parameters = {}
        for word in words:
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

        # Refuse a finger that is a multifinger device already
        if value_of(parameters.pop("ng", "1")) != 1:
            raise ValueError(f"reduce: a finger with ng > 1 in {'/'.join(path) or 'the top cell'}")

        # Add it to its instance's set on these nets
        count = int(round(value_of(parameters.pop("m", "1"))))
        width = value_of(parameters.pop("w"))
        sides = {key: value_of(parameters.pop(key, "0")) * count for key in SIDE_PARAMETERS}
        key = (path, model, drain, gate, source, bulk, round(width * 1e12), tuple(sorted(parameters.items())))
        group = groups.setdefault(key, {"count": 0, "sides": dict.fromkeys(SIDE_PARAMETERS, 0.0)})
        group["count"] += count
        for side, total in sides.items():
            group["sides"][side] += total

    # Name an instance's largest working set after it, the others after it with a number
    def rank(item):
        (path, _, drain, gate, source, _, _, _), group = item
        return path, drain == gate == source, -group["count"]

    ordered = sorted(groups.items(), key=rank)
    used = defaultdict(int)
    joined = {}
    for index, (key, group) in enumerate(ordered):
        path, model, drain, gate, source, bulk, width, parameters = key
        name = device_name(path, index)
        used[name] += 1
        if used[name] > 1:
            name = f"{name}_{used[name]}"

        # Join copies of one generator cell on the same nets
        # m copies of the kit's MOS are that many instances, each with its own gate resistance and
        # substrate network (tests/test_instance_multiplier.py), and simulate as fast as one.
        total_width = width * 1e-12 * group["count"]
        sides = " ".join(f"{side}={group['sides'][side]:.6g}" for side in ("ad", "pd", "as", "ps"))
        others = " ".join(f"{key}={value}" for key, value in parameters)
        body = (f"{drain} {gate} {source} {bulk} {model} w={total_width * 1e6:.6g}u "
                f"ng={group['count']} {sides} {others}")
        copies = joined.setdefault((cells_of[path], body), {"name": name, "copies": 0, "nets": {drain, gate, source, bulk}})
        copies["copies"] += 1

    # Write one device a set of copies
    return [(f"{entry['name']} {body} m={entry['copies']}", entry["nets"]) for (_, body), entry in joined.items()]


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


def finger_nets(fingers):
    """Count the fingers on each set of nets, drain and source either way round."""
    counted = defaultdict(int)
    for _, _, (drain, gate, source, bulk), model, _ in fingers:
        counted[(model, min(drain, source), gate, max(drain, source), bulk)] += 1
    return counted


def reduce(text, flat_text=None):
    """Return the reduced netlist and a line that counts what was done. With the same layout's flat
    netlist, the devices come from the hierarchy and the capacitances from the flat one."""
    header, top, ports, fingers, capacitors, others = read(text)
    if flat_text is not None:
        _, flat_top, flat_ports, flat_fingers, capacitors, _ = read(flat_text)
        if (flat_top, flat_ports) != (top, ports):
            raise ValueError(f"reduce: the flat netlist is {flat_top} {flat_ports}, not {top} {ports}")
        if finger_nets(flat_fingers) != finger_nets(fingers):
            raise ValueError("reduce: the flat netlist's fingers lie on other nets than the hierarchy's")
    devices = merge_fingers(fingers)

    # Keep the nets that a device or a port touches
    kept_nets = set(ports)
    for _, nets, _ in others:
        kept_nets.update(nets)
    for _, nets in devices:
        kept_nets.update(nets)
    between, removed = remove_capacitive_nets(capacitors, kept_nets)

    # Refuse a capacitance that the hierarchy's corrections left negative
    negative = {tuple(sorted(pair)): value for pair, value in between.items() if value < -1e-18}
    if negative:
        pair, value = next(iter(negative.items()))
        raise ValueError(f"reduce: {len(negative)} negative capacitances after flattening, "
                         f"{pair[0]} to {pair[1]} {value:.4g} F")

    lines = list(header)
    lines.append(f".subckt {top} {' '.join(ports)}")
    lines += [" ".join([name] + nets + rest) for name, nets, rest in others]
    lines += [line for line, _ in devices]
    for index, pair in enumerate(sorted(between, key=sorted)):
        first, second = sorted(pair)
        lines.append(f"C{index} {first} {second} {max(between[pair], 0.0):.6g}")
    lines.append(".ends")
    finger_count = sum(1 for _ in fingers)
    instances = sum(int(line.rsplit("m=", 1)[1]) for line, _ in devices)
    summary = (f"{finger_count} MOS fingers into {plural(instances, 'device')} on {plural(len(devices), 'line')}, "
               f"{plural(removed, 'capacitor-only net')} removed")
    return "\n".join(lines) + "\n", summary, finger_count


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: reduce_netlist.py MAGIC_NETLIST [FLAT_NETLIST] OUTPUT")
    source, *flat, target = sys.argv[1:]
    with open(source) as handle:
        text = handle.read()
    flat_text = None
    if flat:
        with open(flat[0]) as handle:
            flat_text = handle.read()
    try:
        reduced, summary, fingers = reduce(text, flat_text)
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
