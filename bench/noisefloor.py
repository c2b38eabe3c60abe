"""Output noise floor, with its hand estimate."""

import dataclasses
import math
import re

import numpy as np

from runner import F0, BenchError, printed

BOLTZMANN = 1.380649e-23  # J/K
R0 = 50.0
GAMMA = 2.0 / 3.0         # M1's channel-noise factor: the long-channel value in saturation
RESISTOR_TOLERANCE_DB = 0.5
CHECK_FREQUENCY = 1e6     # a lone resistor's noise, far below its parasitic poles
MATCH_PATH = ["xmi"]        # pa_match_in inside thawstack_pa
POLY_RESISTORS = ("rsil", "rppd")
# The hand estimate's transfers to v(rfout) and the unit source that drives each
TRANSFERS = [("source_gain", "vport1"), ("rg_impedance", "irg"), ("rs_impedance", "irs"), ("m1_impedance", "im1")]


@dataclasses.dataclass
class Device:
    cell: str
    name: str
    nodes: list
    model: str
    params: dict
    path: list = dataclasses.field(default_factory=list)


def subcircuits(*texts):
    """{cell: [(ports, instance lines), ...]}, one entry for each .subckt of the texts: lower case,
    continuation lines joined, each instance line as its words."""
    found = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text.lower())
        for head, body in re.findall(r"(?ms)^\.subckt\s+([^\n]*)\n(.*?)^\.ends", joined):
            name, *ports = [word for word in head.split() if "=" not in word]
            lines = [line.split() for line in body.splitlines() if line.strip() and line[0] not in "*."]
            found.setdefault(name, []).append((ports, lines))
    return found


def hierarchy(cells):
    """{cell: (ports, {instance: (nodes, cell, params)})} from the last definition of each cell."""
    tree = {}
    for name, definitions in cells.items():
        ports, lines = definitions[-1]
        instances = {}
        for line in lines:
            plain = [word for word in line if "=" not in word]
            if plain and plain[0].startswith("x"):
                params = dict(word.split("=", 1) for word in line if "=" in word)
                instances[plain[0]] = (plain[1:-1], plain[-1], params)
        tree[name] = (ports, instances)
    return tree


def kit_devices(cells):
    """Every kit device below the amplifier, whatever the hierarchy: the schematic's leaves or the
    drawn core's flat extraction."""
    found = []

    def visit(cell, path):
        for instance, (nodes, child, params) in cells[cell][1].items():
            if child in cells:
                visit(child, path + [instance])
            else:
                found.append(Device(cell, instance, nodes, child, params, path))

    if TOP[2] not in cells:
        raise BenchError(f"no .subckt {TOP[2]} in the netlists")
    visit(TOP[2], [])
    return found


def flat_nodes(cells, device):
    return [flat_node(cells, device.path, node) for node in device.nodes]


def one(devices, what):
    if len(devices) != 1:
        raise BenchError(f"the amplifier holds {len(devices)} {what}, not one")
    return devices[0]


def noise_devices(cells):
    """RG, RS and M1's units, found by their nets: RG joins G and VB, M1's gate is G and one side X."""
    gate, bias, drain = (flat_node(cells, [], node) for node in ("g", "vb", "x"))
    devices = kit_devices(cells)
    rg = one([d for d in devices if d.model == "rppd" and set(flat_nodes(cells, d)[:2]) == {gate, bias}],
             "rppd between G and VB")
    rs = one([d for d in devices if d.model in POLY_RESISTORS and d.path == MATCH_PATH], "poly resistor (RS) in pa_match_in")
    units = [d for d in devices if d.model == "sg13_lv_nmos" and flat_nodes(cells, d)[1] == gate
             and drain in flat_nodes(cells, d)[0:3:2]]
    if not units:
        raise BenchError("no sg13_lv_nmos with its gate on G and a side on X: M1 is not found")
    sides = {tuple(sorted(flat_nodes(cells, d)[0:3:2])) for d in units}
    if len(sides) != 1:
        raise BenchError(f"M1's units do not share their drain and source nets: {sorted(sides)}")
    return rg, rs, units


# The bench's instance of the amplifier: xpa rfin rfout vdd 0 iref thawstack_pa
TOP = ("xpa", ["rfin", "rfout", "vdd", "0", "iref"], "thawstack_pa")


def flat_node(cells, path, node):
    """ngspice's flat name of NODE inside the instance path below xpa (["xcore", "xcs"]): a port is followed upward."""
    levels = [TOP]
    for instance in path:
        parent = levels[-1][2]
        if parent not in cells or instance not in cells[parent][1]:
            raise BenchError(f"no instance {instance} in {parent}")
        nodes, cell, _ = cells[parent][1][instance]
        levels.append((instance, nodes, cell))
    for depth in range(len(levels) - 1, -1, -1):
        name, nodes, cell = levels[depth]
        if cell not in cells:
            raise BenchError(f"no .subckt {cell} in the netlists")
        ports = cells[cell][0]
        if node not in ports:
            return ".".join(level[0] for level in levels[:depth + 1]) + "." + node
        node = nodes[ports.index(node)]
    return node


def resistor_deck(runner, name, resistor):
    """A lone resistor of the kit: its DC resistance, and its noise at node a."""
    geometry = " ".join(f"{key}={resistor.params[key]}" for key in ("w", "l") if key in resistor.params)
    return runner.includes(f"{name}: noise of a lone {resistor.model} like {resistor.cell}'s {resistor.name}",
                           "bench/model.py") + f"""
.options sparse
xnoisy a 0 0 {resistor.model} {geometry}
iin 0 a dc 0 ac 1
xdc b 0 0 {resistor.model} {geometry}
vdc b 0 dc 0.1
.control
op
let resistance = 0.1 / abs(i(vdc))
print resistance
noise v(a) iin lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}
setplot noise1
let resistor_noise = onoise_spectrum
print resistor_noise
.endc
.end
"""


def check_resistor(runner, name, resistor):
    """A poly resistor must make its thermal noise in .noise (thawstack-pa tool notes, ngspice)."""
    runner.write(name, resistor_deck(runner, name, resistor))
    log = runner.simulate(name)
    resistance = printed(log, "resistance")
    noise = printed(log, "resistor_noise")
    thermal = math.sqrt(4 * BOLTZMANN * (runner.temp_c + 273.15) * resistance)
    ratio_db = 20 * math.log10(noise / thermal) if noise > 0 else -math.inf
    print(f"# {name}: {resistor.model} of {resistor.cell}: {resistance:.2f} ohm, {noise:.4e} V/rtHz against "
          f"sqrt(4kTR) = {thermal:.4e} ({ratio_db:+.2f} dB)")
    if abs(ratio_db) > RESISTOR_TOLERANCE_DB:
        raise BenchError(f"{name}: the {resistor.model} resistor makes {ratio_db:+.2f} dB of its thermal noise in .noise")
    return resistance


def floor_deck(runner, name, cells, rg, rs, units):
    """.noise of the amplifier with KLU off, and the .ac transfers that the hand estimate needs."""
    # Inject a unit current across each noise source: RG, RS and M1's channel (its units in parallel).
    rg_nodes = flat_nodes(cells, rg)[:2]
    rs_nodes = flat_nodes(cells, rs)[:2]
    m1_nodes = flat_nodes(cells, units[0])[0:3:2]
    m1_gm = " + ".join("@n." + ".".join([TOP[0], *unit.path, unit.name]) + ".nsg13_lv_nmos[gm]" for unit in units)
    m1_ids = " + ".join("@n." + ".".join([TOP[0], *unit.path, unit.name]) + ".nsg13_lv_nmos[ids]" for unit in units)

    # Drive one source at a time for each transfer
    transfers, before = [], None
    for vector, source in TRANSFERS:
        if before:
            transfers += [f"alter {before} acmag=0", f"alter {source} acmag=1"]
        transfers += [f"ac lin 1 {F0:g} {F0:g}", f"let {vector} = v(rfout)", f"print {vector}"]
        before = source
    transfers = "\n".join(transfers) + "\n"
    return runner.includes(f"{name}: output noise floor at 2.4 GHz", "bench/model.py") + f"""
* KLU breaks .noise (thawstack-pa tool notes, ngspice): the sparse solver is chosen here.
.options sparse
vport1 emf 0 dc 0 ac 1
rsrc emf rfin 50
* the load is the next stage: its own noise is not the amplifier's
rload rfout 0 50 noisy=0
xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={{lscale}}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlp lp 0 0
iref vdd iref 100u
irg {rg_nodes[0]} {rg_nodes[1]} dc 0 ac 0
irs {rs_nodes[0]} {rs_nodes[1]} dc 0 ac 0
im1 {m1_nodes[0]} {m1_nodes[1]} dc 0 ac 0
.control
op
let m1_gm = {m1_gm}
let m1_id = {m1_ids}
print m1_gm m1_id
noise v(rfout) vport1 lin 1 {F0:g} {F0:g}
setplot noise1
let floor_noise = onoise_spectrum
print floor_noise
{transfers}.endc
.end
"""


@dataclasses.dataclass
class Floor:
    noise_floor_dbm_hz: float   # simulated: output noise into the load, per Hz
    hand_dbm_hz: float          # hand estimate: source, RS, RG, M1
    parts_dbm_hz: dict          # each term of the hand estimate


def output_floor(runner, netlist):
    """The simulated output noise floor beside a hand estimate from the source, RS, RG and M1 (design review R10)."""
    if re.search(r"(?im)^\s*\.options?\b[^\n]*\bklu\b", runner.header.read_text() + netlist):
        raise BenchError("the header or netlist turns KLU on, which breaks .noise")
    cells = hierarchy(subcircuits(runner.amplifier.read_text(), netlist))
    rg, rs, units = noise_devices(cells)
    print(f"# noise_floor: RG {rg.name} in {rg.cell}, RS {rs.name} ({rs.model}) in {rs.cell}, M1 on {len(units)} device line(s) in "
          f"{units[0].cell}")

    # Check the resistors make noise
    rg_ohm = check_resistor(runner, "noise_rg", rg)
    rs_ohm = check_resistor(runner, "noise_rs", rs)

    # Simulate the floor and the transfers
    runner.write("noise_floor", floor_deck(runner, "noise_floor", cells, rg, rs, units))
    log = runner.simulate("noise_floor")
    if "KLU" in log:
        raise BenchError("noise_floor.log shows KLU in use: the noise would be wrong")
    onoise = printed(log, "floor_noise")
    gm = printed(log, "m1_gm")
    values = {key: abs(printed(log, key)) for key in ("source_gain", "rg_impedance", "rs_impedance", "m1_impedance")}

    # Estimate by hand
    four_kt = 4 * BOLTZMANN * (runner.temp_c + 273.15)
    parts = {
        "source": four_kt * R0 * values["source_gain"] ** 2 / R0,
        "rs": four_kt / rs_ohm * values["rs_impedance"] ** 2 / R0,
        "rg": four_kt / rg_ohm * values["rg_impedance"] ** 2 / R0,
        "m1": four_kt * GAMMA * gm * values["m1_impedance"] ** 2 / R0,
    }
    hand = sum(parts.values())
    simulated = onoise ** 2 / R0
    if not simulated > 0 or not np.isfinite(simulated):
        raise BenchError(f".noise gave an output noise of {onoise} V/rtHz: no noise floor")
    floor = Floor(float(10 * np.log10(simulated / 1e-3)), float(10 * np.log10(hand / 1e-3)),
                  {key: float(10 * np.log10(value / 1e-3)) for key, value in parts.items()})
    print(f"# noise_floor: M1 gm {gm * 1e3:.2f} mS; hand terms (dBm/Hz at the load): " +
          ", ".join(f"{key} {value:.2f}" for key, value in floor.parts_dbm_hz.items()))
    print(f"# noise_floor: .noise {floor.noise_floor_dbm_hz:.2f} dBm/Hz, hand estimate {floor.hand_dbm_hz:.2f} dBm/Hz")
    return floor
