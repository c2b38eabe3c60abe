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
from runner import F0, RAMP, T0, BenchError, Runner, tau_bias  # noqa: E402

WRITER = "bench/modes.py"
RAIL_MAX = 1.98                 # the rail's top: mode changes under drive and the power-up ramp
IREF_A = 300e-6                 # the bench reference, as in every other bench
EDGE = 1e-9                     # EN, LP and IREF edges
SMALL_DRIVE_DBM = -20.0         # turn-on and turn-off: available power at F0
ON_WITHIN_DB = 0.5              # turned on: RFOUT's envelope within this of its settled value
OFF_BELOW_DB = 40.0             # turned off: RFOUT's envelope this far below its settled on value
SETTLED_DB = 0.1                # an on envelope drifting more than this over SETTLED_SPAN is not settled
SETTLED_SPAN = 200e-9
RATINGS = {"lv": 1.2, "hv": 3.3}  # abs(Vds), abs(Vgs), abs(Vgd) of the thin and thick oxide
CORE_CELLS = {"pa_core", "pa_bias", "pa_cs_lv", "pa_cg_hv"}
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(?:rf)?[np]mos$")

# The amplifier's pins on the bench's nodes, in thawstack_pa's port order. With EN and LP in the
# bias, this one line becomes ["rfin", "rfout", "vdd", "0", "iref", "en", "lp"].
PINS = ["rfin", "rfout", "vdd", "0", "iref"]


def amplifier(en, lp):
    """The mode pins' sources and the amplifier's instance; en and lp are SPICE source values."""
    return f"""ven en 0 {en}
vlp lp 0 {lp}
xpa {' '.join(PINS)} thawstack_pa lscale={{lscale}}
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

    @property
    def rating(self):
        return RATINGS[self.oxide]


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
        for instance, (nodes, child, _) in cells[cell][1].items():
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
            found.append(Mos(name, child, model[1], terminals))

    visit([("xpa", PINS, "thawstack_pa")])
    for oxide in RATINGS:
        if not any(device.oxide == oxide for device in found):
            raise BenchError(f"no {oxide} MOS found in {', '.join(sorted(CORE_CELLS))}: the core is not in the netlist")
    return found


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


def mode_level(runner):
    """LP's level as the deck parameter lp sets it: lp from signoff's header where a row sets it, else 0."""
    found = re.findall(r"(?im)^\.param\s+lp\s*=\s*(\S+)", runner.header.read_text())
    return ("{lp*vdd}", "") if found else ("0", "* the header sets no lp: full power (lp = 0)\n")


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


# ---- the cases --------------------------------------------------------------------------------

def off_current(runner, devices):
    """EN low, reference applied, no drive: the VDD pin's mean current once settled."""
    tstop, window = 400e-9, 100e-9
    lp, note = mode_level(runner)
    body = note + drive(None) + amplifier("0", lp) + "vdd vdd 0 {vdd}\n" + reference()
    write_deck(runner, "off_current", "modes: off current, EN low, reference applied", body, tstop, 0.5e-9, ["i(vdd)"])
    wave = runner.run("off_current", ["i(vdd)"], tstop)
    t, pin = wave["time"], -wave["i(vdd)"]
    means = []
    for end in (tstop - window, tstop):
        inside = (t >= end - window) & (t <= end)
        if inside.sum() < 10:
            raise BenchError("off_current: too few time points in the averaging window")
        means.append(float(np.trapezoid(pin[inside], t[inside]) / (t[inside][-1] - t[inside][0])))
    if abs(means[1] - means[0]) > 0.02 * abs(means[1]) + 10e-9:
        raise BenchError(f"off_current: the rail current moves from {means[0] * 1e6:.4f} uA to {means[1] * 1e6:.4f} uA "
                         f"between the last two {window * 1e9:.0f} ns: not settled")
    print(f"# off_current: VDD pin {means[1] * 1e6:.4f} uA, mean of the last {window * 1e9:.0f} ns of {tstop * 1e9:.0f} ns")
    return {"off_current_ua": means[1] * 1e6}


def turn(runner, devices):
    """A small drive held while EN rises, then falls: turn-on and turn-off times."""
    t_rise, window = 100e-9, 1.2e-6
    t_fall = t_rise + window
    tstop = t_fall + window
    lp, note = mode_level(runner)
    en = pwl([(0.0, 0.0), (t_rise, 0.0), (t_rise + EDGE, runner.vdd), (t_fall, runner.vdd), (t_fall + EDGE, 0.0)])
    body = note + drive(SMALL_DRIVE_DBM) + amplifier(en, lp) + "vdd vdd 0 {vdd}\n" + reference()
    saves = ["v(emf)", "v(rfout)"]
    write_deck(runner, "turn", f"modes: EN stepped under {SMALL_DRIVE_DBM} dBm", body, tstop, T0 / 40, saves)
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
    """This corner's input P1dB at full power, with the project's one definition (the stress bench's sweep)."""
    import stress
    ip1db, _ = stress.sweep(runner, 7 * tau_bias())
    return ip1db


def mode_change(runner, devices):
    """The full-power P1dB drive at the rail's top while EN, LP and IREF each leave and come back."""
    need_rail_max(runner, "mode_change")
    ip1db = full_power_p1db(runner)
    print(f"# mode_change: full-power input P1dB {ip1db:.3f} dBm at {runner.vdd} V")
    hold_on, hold_changed, hold_back = 7 * tau_bias(), 500e-9, 300e-9
    t_change = RAMP + hold_on
    t_back = t_change + hold_changed
    tstop = t_back + hold_back
    vdd = runner.vdd
    saves = probes(devices)
    changes = {
        "mode_en": (amplifier(pwl(toggle(0.0, vdd, t_change, t_back)), "0"), reference(), "EN falls and rises"),
        "mode_lp": (amplifier("{vdd}", pwl(toggle(vdd, 0.0, t_change, t_back))), reference(), "LP rises and falls"),
        "mode_iref": (amplifier("{vdd}", "0"), reference(toggle(0.0, IREF_A, t_change, t_back)), "IREF removed and restored"),
    }
    figures = {}
    for name, (pins, iref, what) in changes.items():
        body = drive(ip1db) + pins + "vdd vdd 0 {vdd}\n" + iref
        write_deck(runner, name, f"modes: {what} under the full-power P1dB drive", body, tstop, T0 / 100, saves)
        print(f"# {name}: {what} at {t_change * 1e9:.0f} ns and {t_back * 1e9:.0f} ns, {ip1db:.3f} dBm available")
        wave = runner.run(name, saves, tstop)
        figures.update(judge(name, devices, device_peaks(wave, devices)))
    for oxide in RATINGS:
        figures[f"mode_change_{oxide}_peak_v"] = max(figures[f"{name}_{oxide}_peak_v"] for name in changes)
    figures["mode_change_ip1db_dbm"] = ip1db
    return figures


def power_up(runner, devices):
    """IREF absent, EN low: the rail ramped from 0 in 1 us and in 100 us, then held."""
    need_rail_max(runner, "power_up")
    saves = probes(devices)
    figures = {}
    for name, ramp, tmax in (("power_up_1us", 1e-6, 1e-9), ("power_up_100us", 100e-6, 50e-9)):
        tstop = ramp + 1e-6
        rail = pwl([(0.0, 0.0), (ramp, runner.vdd)])
        lp, note = mode_level(runner)
        lp_pin = "0" if lp == "0" else f"pwl(0 0 {ramp:.6e} {{lp*vdd}})"
        body = note + drive(None) + amplifier("0", lp_pin) + f"vdd vdd 0 {rail}\n" + reference([])
        write_deck(runner, name, f"modes: rail ramped in {ramp * 1e6:g} us, IREF absent, EN low", body, tstop, tmax, saves)
        print(f"# {name}: rail 0 to {runner.vdd} V in {ramp * 1e6:g} us, held {(tstop - ramp) * 1e6:g} us")
        wave = runner.run(name, saves, tstop)
        figures.update(judge(name, devices, device_peaks(wave, devices)))
    for oxide in RATINGS:
        figures[f"power_up_{oxide}_peak_v"] = max(figures[f"power_up_{ramp}_{oxide}_peak_v"] for ramp in ("1us", "100us"))
    return figures


RUNS = {"off_current": off_current, "turn": turn, "mode_change": mode_change, "power_up": power_up}
CASES = list(RUNS)


def main(argv):
    cases = argv or CASES
    if unknown := [case for case in cases if case not in RUNS]:
        raise BenchError(f"no case {', '.join(unknown)}; the cases are {', '.join(CASES)}")
    runner = Runner()
    devices = core_devices(runner.amplifier.read_text(), runner.netlist.read_text())
    print(f"# modes at vdd = {runner.vdd:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C; {len(devices)} MOS in the core "
          f"({sum(d.oxide == 'lv' for d in devices)} lv, {sum(d.oxide == 'hv' for d in devices)} hv); cases {' '.join(cases)}")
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
