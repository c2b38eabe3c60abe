"""Modes bench: EN, LP, IREF and the rail."""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import rfmeas  # noqa: E402
from noisefloor import hierarchy, subcircuits  # noqa: E402
from runner import F0, RAMP, ROOT, T0, BenchError, Runner, spice_number, tau_bias  # noqa: E402

WRITER = "bench/modes.py"
RAIL_MAX = 1.98                 # the rail's top: mode changes under drive and the power-up ramp
IREF_A = 100e-6                 # the bench reference, as in every other bench
EDGE = 1e-9                     # EN, LP and IREF edges
SMALL_DRIVE_DBM = -20.0         # turn-on and turn-off: available power at F0
ON_WITHIN_DB = 0.5              # turned on: RFOUT's envelope within this of its settled value
OFF_BELOW_DB = 40.0             # turned off: RFOUT's envelope this far below its settled on value
SETTLED_DB = 0.1                # an on envelope drifting more than this over SETTLED_SPAN is not settled
SETTLED_SPAN = 200e-9
TURN_ON_HOLD = 800e-9           # EN high this long under the small drive: turn-on up to 600 ns is resolved
TURN_OFF_HOLD = 150e-9          # then EN low this long (turn-off takes about 5 ns)
# mode_change's P1dB sweep: the stress schedule's lowest step, then its 1 dB steps from -7 dBm. It
# leaves out stress's coarse steps between (-28 to -10 dBm), which P1dB's definition never reads,
# and its top steps; an input P1dB outside -7 to +3 dBm stops the case with an error.
CHANGE_SWEEP_DBM = [-35.0] + [float(p) for p in range(-7, 4)]
BACK_WITHIN_V = 0.01            # mode_change: VB and VG2 back within this of their values before the change
RATINGS = {"lv": 1.2, "hv": 3.3}  # abs(Vds), abs(Vgs), abs(Vgd) of the thin and thick oxide
CORE_CELLS = {"pa_core", "pa_bias", "pa_cs_lv", "pa_cg_hv"}
LEAF_CELLS = ["pa_cs_lv", "pa_cg_hv", "pa_bias"]  # the schematic's leaves of pa_core, each device of which must be found
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(?:rf)?[np]mos$")

# The amplifier's pins on the bench's nodes, in thawstack_pa's port order
PINS = ["rfin", "rfout", "vdd", "0", "iref", "en", "lp"]


def amplifier(en, lp, ground="0"):
    """The mode pins' sources and the amplifier's instance; en and lp are SPICE source values, ground
    the node of its VSS pin."""
    pins = [ground if pin == "0" else pin for pin in PINS]
    return f"""ven en 0 {en}
vlp lp 0 {lp}
xpa {' '.join(pins)} thawstack_pa lscale={{lscale}}
"""


class CaseError(BenchError):
    """A case that failed after some of its figures were measured: they are printed, the case fails."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ---- the devices ------------------------------------------------------------------------------

@dataclasses.dataclass
class Mos:
    name: str                   # ngspice's flat instance name, xpa.xcore.xbias.xmps
    model: str
    oxide: str                  # lv or hv
    nodes: dict                 # terminal -> flat node ("0" for the bench ground): d, g, s, b
    sizes: dict = dataclasses.field(default_factory=dict)  # w, l, ng, m as numbers, where the line gives them

    @property
    def rating(self):
        return RATINGS[self.oxide]


SIZE_DEFAULTS = {"ng": 1.0, "m": 1.0}


def sizes(params):
    """w, l, ng and m of an instance line's parameters, as numbers; ng and m are 1 where absent."""
    found = dict(SIZE_DEFAULTS)
    for key in ("w", "l", "ng", "m"):
        if key in params:
            found[key] = spice_number(params[key])
    return found


def flat_node(cells, levels, node):
    """ngspice's flat name of NODE inside the instance chain LEVELS [(instance, nodes, cell), ...] from xpa
    down; a port is followed upward to the bench's node."""
    for depth in range(len(levels) - 1, -1, -1):
        instance, nodes, cell = levels[depth]
        ports = cells[cell][0]
        if node not in ports:
            return ".".join(level[0] for level in levels[:depth + 1]) + "." + node
        if len(ports) != len(nodes):
            raise BenchError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
        node = nodes[ports.index(node)]
    return node


def core_devices(*texts):
    """Every MOS of the core (pa_core, pa_bias, pa_cs_lv, pa_cg_hv) below the bench's xpa, by walking
    the hierarchy of the netlists given (signoff's netlist and the amplifier's top level)."""
    cells = hierarchy(subcircuits(*texts))
    if "thawstack_pa" not in cells:
        raise BenchError("no .subckt thawstack_pa in the netlists")
    found = []

    def visit(levels):
        cell = levels[-1][2]
        for instance, (nodes, child, params) in cells[cell][1].items():
            if child in cells:
                visit(levels + [(instance, nodes, child)])
                continue
            model = MOS_MODEL.match(child)
            if not model or cell not in CORE_CELLS:
                continue
            if len(nodes) != 4:
                raise BenchError(f"{instance} ({child}) in {cell} has {len(nodes)} terminals, not d g s b")
            name = ".".join([level[0] for level in levels] + [instance])
            terminals = {key: flat_node(cells, levels, node) for key, node in zip("dgsb", nodes)}
            found.append(Mos(name, child, model[1], terminals, sizes(params)))

    visit([("xpa", PINS, "thawstack_pa")])
    for oxide in RATINGS:
        if not any(device.oxide == oxide for device in found):
            raise BenchError(f"no {oxide} MOS found in {', '.join(sorted(CORE_CELLS))}: the core is not in the netlist")
    return found


# ---- every schematic device found -------------------------------------------------------------

def schematic_devices(core_text, *leaf_texts):
    """{(instance, device): (model, sizes)}: every lv and hv MOS of the leaves that the schematic's
    pa_core places (spice/pa_core.spice and the leaves' netlists)."""
    cells = hierarchy(subcircuits(core_text, *leaf_texts))
    if "pa_core" not in cells:
        raise BenchError("no .subckt pa_core in the schematic's core")
    expected = {}
    for instance, (_, cell, _) in cells["pa_core"][1].items():
        if cell not in cells:
            raise BenchError(f"pa_core places {cell} as {instance}, and no netlist given defines it")
        for device, (_, model, params) in cells[cell][1].items():
            if MOS_MODEL.match(model):
                expected[(instance, device)] = (model, sizes(params))
    placed = {cell for _, cell, _ in cells["pa_core"][1].values()}
    if absent := [cell for cell in LEAF_CELLS if cell not in placed]:
        raise BenchError(f"the schematic's pa_core does not place {', '.join(absent)}")
    return expected


def same_sizes(a, b):
    return all(abs(a.get(key, 0.0) - b.get(key, 0.0)) <= 1e-6 * max(abs(a.get(key, 0.0)), 1e-12)
               for key in ("w", "l", "ng"))


def check_found(devices, expected, core="xpa.xcore."):
    """Every schematic device among the walked ones; returns the walked devices that no schematic
    device names (the extraction's dummies and loose fingers), which are judged as well.

    The schematic's flat name is xpa.xcore.INSTANCE.DEVICE; the extraction's pa_core is flat and
    names it xpa.xcore.INSTANCE_DEVICE, with copies of one drawn cell joined into one line with m
    (the ten M1 units are xcs_xm1a with m = 10). So the schematic devices of one instance with one
    model and one w, l and ng are counted together: the walked devices that carry their names, with
    the same model and sizes, must hold as many of them in m."""
    by_local = {}
    for device in devices:
        if device.name.startswith(core):
            by_local[device.name[len(core):]] = device
    groups = {}
    for (instance, name), (model, size) in expected.items():
        key = (instance, model, size.get("w"), size.get("l"), size.get("ng"))
        groups.setdefault(key, {"want": 0.0, "have": 0.0, "names": [], "size": size})
        groups[key]["want"] += size["m"]
        groups[key]["names"].append(name)
    claimed = set()
    errors = []
    for (instance, model, *_), group in groups.items():
        for name in group["names"]:
            for local in (f"{instance}.{name}", f"{instance}_{name}"):
                device = by_local.get(local)
                if device is None:
                    continue
                if device.model != model or not same_sizes(device.sizes, group["size"]):
                    errors.append(f"{device.name} is {device.model} {device_size(device.sizes)}, the schematic's "
                                  f"{instance}.{name} is {model} {device_size(group['size'])}")
                group["have"] += device.sizes.get("m", 1.0)
                claimed.add(device.name)
        if abs(group["have"] - group["want"]) > 1e-9:
            errors.append(f"{instance}: {', '.join(group['names'])} ({model} {device_size(group['size'])}) count "
                          f"m = {group['want']:g} on the schematic and m = {group['have']:g} among the devices found")
    if errors:
        raise BenchError("the core's devices do not match the schematic: " + "; ".join(errors))
    return [device for device in devices if device.name not in claimed]


def device_size(size):
    return f"w={size.get('w', 0) * 1e6:g}u l={size.get('l', 0) * 1e6:g}u ng={size.get('ng', 1):g}"


def probes(devices):
    """The node voltages that the devices' peaks need, as ngspice vectors."""
    nodes = sorted({node for device in devices for node in device.nodes.values() if node != "0"})
    return [f"v({node})" for node in nodes]


def voltage(wave, node):
    return 0.0 if node == "0" else wave[f"v({node})"]


def device_peaks(wave, devices):
    """{device name: {"vds": peak, "vgs": peak, "vgd": peak}} over the whole wave."""
    peaks = {}
    for device in devices:
        d, g, s = (voltage(wave, device.nodes[key]) for key in "dgs")
        peaks[device.name] = {key: float(np.max(np.abs(np.asarray(a - b))))
                              for key, a, b in (("vds", d, s), ("vgs", g, s), ("vgd", g, d))}
    return peaks


def judge(case, devices, peaks):
    """Print a line for every device and the worst one; return the case's figures."""
    print(f"# {case}: device  model  rating_V  abs(Vds)  abs(Vgs)  abs(Vgd)  [V]")
    worst = None
    for device in devices:
        values = peaks[device.name]
        key = max(values, key=values.get)
        ratio = values[key] / device.rating
        over = "  OVER" if ratio > 1 else ""
        print(f"# {case}: {device.name}  {device.model}  {device.rating:.1f}  {values['vds']:.4f}  "
              f"{values['vgs']:.4f}  {values['vgd']:.4f}{over}")
        if worst is None or ratio > worst[0]:
            worst = (ratio, device, key, values[key])
    ratio, device, key, value = worst
    print(f"# {case}: worst device {device.name} ({device.model}): abs({key.capitalize()}) {value:.4f} V "
          f"against {device.rating:.1f} V ({100 * ratio:.1f} % of its rating)")
    figures = {}
    for oxide in RATINGS:
        figures[f"{case}_{oxide}_peak_v"] = max(max(peaks[d.name].values()) for d in devices if d.oxide == oxide)
    figures[f"{case}_worst_rating_pct"] = 100 * ratio
    return figures


# ---- the envelope -----------------------------------------------------------------------------

def envelope(t, v, f, start, stop, samples=64):
    """Amplitude of v at f over each whole period from start to stop: (period ends, amplitudes)."""
    count = int(np.floor((stop - start) * f * (1 + 1e-9)))
    if count < 1:
        raise BenchError(f"envelope: no whole period between {start:.6g} s and {stop:.6g} s")
    if start < t[0] - 1e-15 or start + count / f > t[-1] * (1 + 1e-9) + 1e-15:
        raise BenchError(f"envelope: {start:.6g} s to {stop:.6g} s is not inside the data")
    grid = start + np.arange(count * samples) / (samples * f)
    rows = np.interp(grid, t, v).reshape(count, samples)
    amplitude = 2 * np.abs(rows @ np.exp(-2j * np.pi * np.arange(samples) / samples)) / samples
    return start + np.arange(1, count + 1) / f, amplitude


def settled_amplitude(ends, amplitude, stop, span=SETTLED_SPAN):
    """The envelope's mean over its last `span` before stop; it must hold within SETTLED_DB there."""
    last = (ends > stop - span) & (ends <= stop * (1 + 1e-12))
    if last.sum() < 2:
        raise BenchError("the settled window holds fewer than two periods")
    values = amplitude[last]
    mean = float(np.mean(values))
    if not mean > 0:
        raise BenchError("RFOUT carries no signal where the amplifier is on")
    swing = 20 * np.log10(np.max(values) / max(np.min(values), mean * 1e-6))
    if swing > SETTLED_DB:
        raise BenchError(f"RFOUT's envelope moves {swing:.3f} dB over the last {span * 1e9:.0f} ns: not settled")
    return mean


def time_to_stay(ends, inside, edge):
    """Time from edge until `inside` holds for every later period; the envelope must end inside."""
    after = ends > edge
    if not after.any():
        raise BenchError("no period after the edge")
    flags = inside[after]
    times = ends[after]
    if not flags[-1]:
        raise BenchError(f"still outside at the case's end, {(times[-1] - edge) * 1e9:.1f} ns after the edge")
    outside = np.flatnonzero(~flags)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first] - edge)


def turn_on_time(ends, amplitude, edge, settled):
    ratio = amplitude / settled
    return time_to_stay(ends, np.abs(20 * np.log10(np.maximum(ratio, 1e-12))) <= ON_WITHIN_DB, edge)


def turn_off_time(ends, amplitude, edge, settled):
    return time_to_stay(ends, amplitude <= settled * 10 ** (-OFF_BELOW_DB / 20), edge)


# ---- the decks --------------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.12e} {v:.12e}" for t, v in points) + ")"


def toggle(low, high, t_fall, t_rise):
    """A level that leaves `high` for `low` at t_fall and comes back at t_rise, EDGE long each way."""
    return [(0.0, high), (t_fall, high), (t_fall + EDGE, low), (t_rise, low), (t_rise + EDGE, high)]


def drive(level_dbm):
    """A 50 ohm source of EMF ramped over RAMP to level_dbm available at F0, and the 50 ohm load."""
    if level_dbm is None:
        return "rsrc rfin 0 50\nrload rfout 0 50\n"
    amplitude = float(rfmeas.emf_amplitude(level_dbm))
    return f"""venv env 0 {pwl([(0.0, 0.0), (RAMP, amplitude)])}
bemf emf 0 v = v(env)*sin({2 * np.pi * F0:.15e}*time)
rsrc emf rfin 50
rload rfout 0 50
"""


def reference(points=None):
    """IREF from its own copy of the rail (so that i(vdd) is the VDD pin's current alone): constant,
    a PWL of [(time, amps), ...], or absent (points == [])."""
    if points == []:
        return "* IREF absent: the pin is left open\n"
    value = f"{IREF_A:.6e}" if points is None else pwl(points)
    return f"vref vref 0 {{vdd}}\niref vref iref {value}\n"


def lp_pin(runner):
    """LP's level in the mode that signoff gives (deck parameter lp, full power where no row sets it)."""
    return f"{{{runner.lp}*vdd}}"


def write_deck(runner, name, title, body, tstop, tmax, saves):
    tstep = min(10 * tmax, tstop / 100)
    runner.write(name, runner.includes(title, WRITER) + body + f"""
.options method=gear reltol=1e-4
.control
save {' '.join(saves)}
tran {tstep:.6e} {tstop:.9e} 0 {tmax:.6e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(saves)}
.endc
.end
""")


def need_rail_max(runner, case):
    if abs(runner.vdd - RAIL_MAX) > 1e-9:
        raise BenchError(f"{case} runs at {RAIL_MAX} V and this run's rail is {runner.vdd} V: add --at vdd={RAIL_MAX}")


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoids on the simulator's points)."""
    inside = (t >= start - 1e-15) & (t <= stop + 1e-15)
    if inside.sum() < 10:
        raise BenchError(f"too few time points between {start * 1e9:.0f} and {stop * 1e9:.0f} ns to average")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# ---- the cases --------------------------------------------------------------------------------

def off_current(runner, devices):
    """EN low, reference applied, no drive: the rail's mean current once settled.

    The figure is the current out of the amplifier's VSS pin, through a 0 V source: all that the VDD,
    IREF, EN and LP pins put in. With EN low MCLAMP ties IREF's pin to VDD and MPASS opens, so the
    reference's 100 uA comes back out of the VDD pin (about -100 uA); i(vdd) + i(vref), what the
    rail feeds the VDD pin and the reference together, is printed beside it as a check.

    IREF's pin with EN low and the reference still applied sits just above VDD, by MCLAMP's drop on
    100 uA: +6.1 mV at ff, -40 C, 1.98 V and +12.8 mV at ss, 85 C, 1.62 V (extracted core,
    2026-12-24). A reference fed from the rail is then left with a few mV across it; an ideal one
    returns its current to the rail through MCLAMP."""
    tstop, window = 400e-9, 100e-9
    saves = ["i(vss)", "i(vdd)", "i(vref)", "v(iref)", "v(vdd)"] + probes(devices)
    body = (drive(None) + amplifier("0", lp_pin(runner), ground="vss") + "vss vss 0 0\n" + "vdd vdd 0 {vdd}\n"
            + reference())
    write_deck(runner, "off_current", "modes: off current, EN low, reference applied", body, tstop, 0.5e-9, saves)
    print(f"# off_current: EN low from the start, IREF {IREF_A * 1e6:g} uA from the rail, {tstop * 1e9:.0f} ns")
    wave = runner.run("off_current", saves, tstop)
    t = wave["time"]
    ground = wave["i(vss)"]
    means = [window_mean(t, ground, end - window, end) for end in (tstop - window, tstop)]
    if abs(means[1] - means[0]) > 0.02 * abs(means[1]) + 10e-9:
        raise BenchError(f"off_current: the rail current moves from {means[0] * 1e6:.4f} uA to {means[1] * 1e6:.4f} uA "
                         f"between the last two {window * 1e9:.0f} ns: not settled")
    vdd_pin = window_mean(t, -wave["i(vdd)"], tstop - window, tstop)
    reference_pin = window_mean(t, -wave["i(vref)"], tstop - window, tstop)
    iref_above = window_mean(t, wave["v(iref)"] - wave["v(vdd)"], tstop - window, tstop)
    print(f"# off_current: VSS pin {means[1] * 1e6:.6f} uA (mean of the last {window * 1e9:.0f} ns); VDD pin "
          f"{vdd_pin * 1e6:.4f} uA and reference {reference_pin * 1e6:.4f} uA, together {(vdd_pin + reference_pin) * 1e6:.6f} uA")
    print(f"# off_current: IREF's pin at VDD {iref_above * 1e3:+.3f} mV")
    figures = {"off_current_ua": means[1] * 1e6, "off_vdd_pin_ua": vdd_pin * 1e6,
               "off_iref_above_vdd_mv": iref_above * 1e3}
    figures.update(judge("off_current", devices, device_peaks(wave, devices)))
    return figures


def turn(runner, devices):
    """A small drive held while EN rises, then falls: turn-on and turn-off times."""
    t_rise = 50e-9
    t_fall = t_rise + TURN_ON_HOLD
    tstop = t_fall + TURN_OFF_HOLD
    en = pwl([(0.0, 0.0), (t_rise, 0.0), (t_rise + EDGE, runner.vdd), (t_fall, runner.vdd), (t_fall + EDGE, 0.0)])
    body = drive(SMALL_DRIVE_DBM) + amplifier(en, lp_pin(runner)) + "vdd vdd 0 {vdd}\n" + reference()
    saves = ["v(emf)", "v(rfout)"]
    write_deck(runner, "turn", f"modes: EN stepped under {SMALL_DRIVE_DBM} dBm", body, tstop, T0 / 40, saves)
    print(f"# turn: EN rises at {t_rise * 1e9:.0f} ns and falls at {t_fall * 1e9:.0f} ns, {SMALL_DRIVE_DBM} dBm "
          f"available, lp = {runner.lp}, {tstop * 1e9:.0f} ns")
    wave = runner.run("turn", saves, tstop)
    t = wave["time"]
    pin = rfmeas.available_power_dbm(abs(rfmeas.tone(t, wave["v(emf)"], F0, t_fall, 10)))
    if abs(pin - SMALL_DRIVE_DBM) > 0.05:
        raise BenchError(f"turn: the source delivers {pin:.3f} dBm available, not {SMALL_DRIVE_DBM} dBm")
    ends, amplitude = envelope(t, wave["v(rfout)"], F0, 0.0, tstop)
    settled = settled_amplitude(ends, amplitude, t_fall)
    on = ends <= t_fall
    figures = {"turn_pout_on_dbm": float(rfmeas.load_power_dbm(settled))}
    print(f"# turn: RFOUT settled on at {figures['turn_pout_on_dbm']:.2f} dBm over the last {SETTLED_SPAN * 1e9:.0f} ns "
          "before EN falls")
    errors = []
    for key, what, times, edge, measure in (
            ("turn_on_ns", f"within {ON_WITHIN_DB} dB after EN rises", on, t_rise, turn_on_time),
            ("turn_off_ns", f"{OFF_BELOW_DB:.0f} dB below after EN falls", ~on, t_fall, turn_off_time)):
        try:
            figures[key] = 1e9 * measure(ends[times], amplitude[times], edge + EDGE / 2, settled)
            print(f"# turn: RFOUT {what} in {figures[key]:.2f} ns")
        except BenchError as error:
            errors.append(f"{key}: RFOUT not {what}: {error}")
    if errors:
        raise CaseError("; ".join(errors), figures)
    return figures


def full_power_p1db(runner):
    """This corner's input P1dB at full power: the stress bench's sweep (its hold, step and definition)
    on CHANGE_SWEEP_DBM, the stress schedule's lowest step and its 1 dB steps around compression."""
    import stress
    ip1db, _ = stress.sweep(runner, 7 * tau_bias(0), CHANGE_SWEEP_DBM)
    return ip1db


def bias_back(wave, before, end):
    """VB and VG2 against the core ground: mean over 10 periods before the change and at the case's end."""
    t = wave["time"]
    back = {}
    for node in ("vb", "vg2"):
        v = wave[f"v(xpa.{node})"] - wave["v(xpa.vssi)"]
        back[node] = (window_mean(t, v, before - 10 * T0, before), window_mean(t, v, end - 10 * T0, end))
    return back


def mode_change(runner, devices):
    """The full-power P1dB drive at the rail's top while EN, LP and IREF each leave and come back."""
    need_rail_max(runner, "mode_change")
    if runner.lp != 0:
        raise BenchError(f"mode_change starts at full power and toggles LP itself: run it at lp = 0, not {runner.lp}")
    ip1db = full_power_p1db(runner)
    print(f"# mode_change: full-power input P1dB {ip1db:.3f} dBm at {runner.vdd} V")
    t_change = RAMP + 7 * tau_bias(0)
    vdd = runner.vdd
    saves = sorted(set(probes(devices)) | {"v(xpa.vb)", "v(xpa.vg2)", "v(xpa.vssi)"})
    # Hold each change and each restore until its transient is over. EN's fall is done in 25 ns; its
    # rise and IREF's return are slewed by MPS's current into CG: VG2 starts 65 ns after the edge and
    # is back about 0.33 us after it at ss, 85 C (extracted), so 0.45 us. LP's rise settles in about
    # 0.1 us, its fall in 0.2 us. IREF's removal has not settled at 0.15 us (VB and VG2 still fall
    # a few mV in 25 ns): the case holds the state of a short loss of the reference.
    changes = {
        "mode_en": ("EN falls and rises", 100e-9, 450e-9,
                    lambda t_back: (amplifier(pwl(toggle(0.0, vdd, t_change, t_back)), "0"), reference())),
        "mode_lp": ("LP rises and falls", 150e-9, 200e-9,
                    lambda t_back: (amplifier("{vdd}", pwl(toggle(vdd, 0.0, t_change, t_back))), reference())),
        "mode_iref": ("IREF removed and restored", 150e-9, 450e-9,
                      lambda t_back: (amplifier("{vdd}", "0"), reference(toggle(0.0, IREF_A, t_change, t_back)))),
    }
    figures = {}
    errors = []
    for name, (what, changed, back, pins) in changes.items():
        t_back = t_change + changed
        tstop = t_back + back
        amplifier_lines, iref = pins(t_back)
        body = drive(ip1db) + amplifier_lines + "vdd vdd 0 {vdd}\n" + iref
        write_deck(runner, name, f"modes: {what} under the full-power P1dB drive", body, tstop, T0 / 100, saves)
        print(f"# {name}: {what} at {t_change * 1e9:.0f} ns and {t_back * 1e9:.0f} ns, {ip1db:.3f} dBm available, "
              f"{tstop * 1e9:.0f} ns")
        wave = runner.run(name, saves, tstop)
        figures.update(judge(name, devices, device_peaks(wave, devices)))
        for node, (before, after) in bias_back(wave, t_change, tstop).items():
            print(f"# {name}: {node.upper()} {before:.4f} V before the change, {after:.4f} V at the end")
            if abs(after - before) > BACK_WITHIN_V:
                errors.append(f"{name}: {node.upper()} is {after:.4f} V at the end, {before:.4f} V before the change: "
                              f"not back within {BACK_WITHIN_V * 1e3:.0f} mV, so the restore's transient is cut off")
    for oxide in RATINGS:
        figures[f"mode_change_{oxide}_peak_v"] = max(figures[f"{name}_{oxide}_peak_v"] for name in changes)
    figures["mode_change_ip1db_dbm"] = ip1db
    if errors:
        raise CaseError("; ".join(errors), figures)
    return figures


def power_up(runner, devices):
    """IREF absent, EN low: the rail ramped from 0 in 1 us and in 100 us, then held. No drive, so the
    100 us ramp takes a coarse step."""
    need_rail_max(runner, "power_up")
    saves = probes(devices)
    figures = {}
    for name, ramp, tmax in (("power_up_1us", 1e-6, 1e-9), ("power_up_100us", 100e-6, 50e-9)):
        tstop = ramp + 1e-6
        rail = pwl([(0.0, 0.0), (ramp, runner.vdd)])
        lp = "0" if runner.lp == 0 else pwl([(0.0, 0.0), (ramp, runner.vdd)])
        body = drive(None) + amplifier("0", lp) + f"vdd vdd 0 {rail}\n" + reference([])
        write_deck(runner, name, f"modes: rail ramped in {ramp * 1e6:g} us, IREF absent, EN low", body, tstop, tmax, saves)
        print(f"# {name}: rail 0 to {runner.vdd} V in {ramp * 1e6:g} us, held {(tstop - ramp) * 1e6:g} us, lp = {runner.lp}")
        wave = runner.run(name, saves, tstop)
        figures.update(judge(name, devices, device_peaks(wave, devices)))
    for oxide in RATINGS:
        figures[f"power_up_{oxide}_peak_v"] = max(figures[f"power_up_{ramp}_{oxide}_peak_v"] for ramp in ("1us", "100us"))
    return figures


RUNS = {"off_current": off_current, "turn": turn, "mode_change": mode_change, "power_up": power_up}
CASES = list(RUNS)


def schematic_reference():
    """The schematic's pa_core and leaves, which every walked core must hold."""
    paths = [ROOT / "spice" / "pa_core.spice"] + [ROOT / "netlist" / f"{cell}.spice" for cell in LEAF_CELLS]
    if absent := [str(path) for path in paths if not path.is_file()]:
        raise BenchError(f"{', '.join(absent)} missing: run make -f Makefile.netlist netlist")
    return schematic_devices(*(path.read_text() for path in paths))


def main(argv):
    cases = argv or CASES
    if unknown := [case for case in cases if case not in RUNS]:
        raise BenchError(f"no case {', '.join(unknown)}; the cases are {', '.join(CASES)}")
    runner = Runner()
    devices = core_devices(runner.amplifier.read_text(), runner.netlist.read_text())
    extra = check_found(devices, schematic_reference())
    print(f"# modes at vdd = {runner.vdd:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C, lp = {runner.lp}; {len(devices)} MOS in the core "
          f"({sum(d.oxide == 'lv' for d in devices)} lv, {sum(d.oxide == 'hv' for d in devices)} hv), every "
          f"schematic device found; cases {' '.join(cases)}")
    if extra:
        print(f"# beyond the schematic's devices, judged too: {' '.join(d.name for d in extra)}")
    failed = []
    for case in cases:
        print(f"# case {case}")
        try:
            figures = RUNS[case](runner, devices)
        except (BenchError, rfmeas.MeasureError) as error:
            for key, value in getattr(error, "figures", {}).items():
                print(f"{key} = {value:.4f}")
            print(f"modes: error: {case}: {error}")
            failed.append(case)
            continue
        for key, value in figures.items():
            print(f"{key} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, rfmeas.MeasureError, OSError) as error:
        print(f"modes: error: {error}")
        sys.exit(1)
