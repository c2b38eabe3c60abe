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
CS_PATH = ["xcore", "xcs"]  # pa_cs_lv inside thawstack_pa
MATCH_PATH = ["xmi"]        # pa_match_in
# The hand estimate's transfers to v(rfout) and the unit source that drives each
TRANSFERS = [("source_gain", "vport1"), ("rg_impedance", "irg"), ("rs_impedance", "irs"), ("m1_impedance", "im1")]


@dataclasses.dataclass
class Device:
    cell: str
    name: str
    nodes: list
    model: str
    params: dict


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


def device(cells, cell, model, pins):
    """The one instance of MODEL (a kit subcircuit with PINS nodes) in CELL, defined once."""
    if len(cells.get(cell, [])) != 1:
        raise BenchError(f"the netlist defines .subckt {cell} {len(cells.get(cell, []))} times, not once")
    found = []
    for words in cells[cell][0][1]:
        plain = [word for word in words if "=" not in word]
        if len(plain) == pins + 2 and plain[-1] == model:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found.append(Device(cell, plain[0], plain[1:-1], model, params))
    if len(found) != 1:
        raise BenchError(f"{cell} holds {len(found)} instances of {model}, not one")
    return found[0]


def hierarchy(cells):
    """{cell: (ports, {instance: (nodes, cell)})} from the last definition of each cell."""
    tree = {}
    for name, definitions in cells.items():
        ports, lines = definitions[-1]
        words = [[word for word in line if "=" not in word] for line in lines]
        tree[name] = (ports, {line[0]: (line[1:-1], line[-1]) for line in words if line and line[0].startswith("x")})
    return tree


# The bench's instance of the amplifier: xpa rfin rfout vdd 0 iref thawstack_pa
TOP = ("xpa", ["rfin", "rfout", "vdd", "0", "iref"], "thawstack_pa")


def flat_node(cells, path, node):
    """ngspice's flat name of NODE inside the instance path below xpa (["xcore", "xcs"]): a port is followed upward."""
    levels = [TOP]
    for instance in path:
        parent = levels[-1][2]
        if parent not in cells or instance not in cells[parent][1]:
            raise BenchError(f"no instance {instance} in {parent}")
        nodes, cell = cells[parent][1][instance]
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


def floor_deck(runner, name, cells, rg, rs, m1):
    """.noise of the amplifier with KLU off, and the .ac transfers that the hand estimate needs."""
    # Inject a unit current across each noise source: RG, RS and M1's channel.
    rg_nodes = [flat_node(cells, CS_PATH, node) for node in rg.nodes[:2]]
    rs_nodes = [flat_node(cells, MATCH_PATH, node) for node in rs.nodes[:2]]
    m1_nodes = [flat_node(cells, CS_PATH, node) for node in (m1.nodes[0], m1.nodes[2])]
    m1_path = "@n." + ".".join([TOP[0], *CS_PATH, m1.name]) + ".nsg13_lv_nmos"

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
xpa rfin rfout vdd 0 iref thawstack_pa lscale={{lscale}}
vdd vdd 0 {{vdd}}
iref vdd iref 300u
irg {rg_nodes[0]} {rg_nodes[1]} dc 0 ac 0
irs {rs_nodes[0]} {rs_nodes[1]} dc 0 ac 0
im1 {m1_nodes[0]} {m1_nodes[1]} dc 0 ac 0
.control
op
let m1_gm = {m1_path}[gm]
let m1_id = {m1_path}[ids]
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
    parsed = subcircuits(runner.amplifier.read_text(), (runner.amplifier.parent / "pa_core.spice").read_text(), netlist)
    rg = device(parsed, "pa_cs_lv", "rppd", 3)
    m1 = device(parsed, "pa_cs_lv", "sg13_lv_nmos", 4)
    rs = device(parsed, "pa_match_in", "rsil", 3)
    if "x" not in m1.nodes[:3:2]:
        raise BenchError(f"pa_cs_lv's {m1.name} has no terminal on X ({m1.nodes})")
    cells = hierarchy(parsed)

    # Check the resistors make noise
    rg_ohm = check_resistor(runner, "noise_rg", rg)
    rs_ohm = check_resistor(runner, "noise_rs", rs)

    # Simulate the floor and the transfers
    runner.write("noise_floor", floor_deck(runner, "noise_floor", cells, rg, rs, m1))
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
