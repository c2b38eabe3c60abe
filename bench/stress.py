"""Stress bench: device peaks 3 dB past P1dB."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import rfmeas  # noqa: E402

F0 = 2.4e9
T0 = 1 / F0
RAMP = 2.5 * T0                 # real edges: each step's amplitude ramps over 2.5 periods
PERIODS = 10                    # DFT and drift windows
SWEEP_DBM = [-35.0, -28.0, -22.0, -17.0, -13.0, -10.0] + [float(p) for p in range(-9, 4)]  # 1 dB steps -9 .. +3 dBm
STRESS_PAST_DB = 3.0            # the stress step: 3 dB past the input P1dB
BELOW_DB = 1.0                  # the step below it, as in the sweep's 1 dB spacing
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
# ngspice's lines that void a run (it goes on after many of them)
NGSPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                            r"interrupted due to error|undefined parameter|cannot compute substitute|unable to open|"
                            r"is not a valid|no such command|not available or has zero length|"
                            r"too (few|many) parameters for subcircuit|unknown subckt|could not find")


class BenchError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (12n, 1.5meg, 3e-9)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is no SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def tau_bias():
    """The slowest bias time constant, from its one definition at the top of bench/psweep.sp (design review R9)."""
    deck = ROOT / "bench" / "psweep.sp"
    found = re.findall(r"(?im)^\.param\s+tau_bias\s*=\s*(\S+)\s*$", deck.read_text())
    if len(found) != 1:
        raise BenchError(f"{deck} must define tau_bias once as '.param tau_bias=VALUE' (found {len(found)})")
    value = spice_number(found[0])
    if not 1e-10 < value < 1e-6:
        raise BenchError(f"tau_bias = {value} s in {deck} is not a bias time constant")
    return value


class Runner:
    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        if absent := [name for name in need if not os.environ.get(name)]:
            raise BenchError(f"{', '.join(absent)} not set: this is a signoff command bench")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist, ROOT / "spice" / "thawstack_pa.spice"):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        header = self.header.read_text()
        rail = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
        if not rail or abs(spice_number(rail[-1]) - self.vdd) > 1e-9:
            raise BenchError(f"$SIGNOFF_HEADER sets vdd to {rail}, SIGNOFF_VDD is {self.vdd}")
        osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        if absent := [name for name in OSDI if not (osdi / name).is_file()]:
            raise BenchError(f"the kit's OSDI models {absent} are not in {osdi}")
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text("\n".join(
            ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *(f"osdi {osdi / name}" for name in OSDI),
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")

    def deck(self, name, title, envelope, tstop, tmax, saves):
        """A transient deck driven by the stair envelope [(time, EMF amplitude), ...], 50 ohm in and out."""
        # The print step is 10 x tmax: with both at T/200 the start stopped at 50 fs with 'timestep
        # too small' on the rail's branch (tt and ss, -40 C, 1.98 V). tmax alone bounds the step.
        points = " ".join(f"{t:.12e} {a:.12e}" for t, a in envelope)
        text = f"""* {title}
* written by bench/stress.py; models, temperature, vdd and lscale come from signoff's header
.include "{self.header}"
.include "{self.netlist}"
.include "{ROOT / 'spice' / 'thawstack_pa.spice'}"
venv env 0 pwl({points})
bemf emf 0 v = v(env)*sin({2 * np.pi * F0:.15e}*time)
rsrc emf rfin 50
rload rfout 0 50
xpa rfin rfout vdd 0 iref thawstack_pa lscale={{lscale}}
vdd vdd 0 {{vdd}}
iref vdd iref 300u
.options method=gear reltol=1e-4
.control
save {' '.join(saves)}
tran {10 * tmax:.6e} {tstop:.9e} 0 {tmax:.6e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""
        (self.dir / f"{name}.sp").write_text(text)

    def run(self, name, columns, tstop):
        """Run NAME.sp with ngspice in the run folder; any error, or a short or missing output, fails."""
        out = self.dir / f"{name}.txt"
        out.unlink(missing_ok=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), OMP_NUM_THREADS="1")
        with open(self.dir / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, env=env, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = (self.dir / f"{name}.log").read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp; see {self.dir / name}.log")
        if bad := NGSPICE_ERRORS.search(text):
            line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n")[0]
            raise BenchError(f"ngspice on {name}.sp: '{line.strip()}'; see {self.dir / name}.log")
        if not out.is_file():
            raise BenchError(f"ngspice wrote no {out.name}; see {self.dir / name}.log")
        wave = rfmeas.read_wrdata(out, columns)
        if wave["time"][-1] < tstop * (1 - 1e-9) - 1e-15:
            raise BenchError(f"{name}: the transient ends at {wave['time'][-1]:.6g} s, before {tstop:.6g} s")
        if "Transient op finished" in text:
            print(f"# note: {name}: the operating point converged only by ngspice's transient fallback")
        return wave


def stair(levels_dbm, hold):
    """Envelope points: each level ramps over RAMP from the one before (0 first), then holds.
    Returns the points and the end time of each step."""
    points, ends, t, amplitude = [(0.0, 0.0)], [], 0.0, 0.0
    for level in levels_dbm:
        amplitude = float(rfmeas.emf_amplitude(level))
        points.append((t + RAMP, amplitude))
        t += RAMP + hold
        points.append((t, amplitude))
        ends.append(t)
    return points, ends


def sweep(runner, hold):
    """Step 1: this corner's input P1dB, with the project's one definition."""
    points, ends = stair(SWEEP_DBM, hold)
    tstop = ends[-1] + T0
    saves = ["v(emf)", "v(rfout)", "i(vdd)", "v(xpa.g)", "v(xpa.vg2)"]
    runner.deck("sweep", "stress step 1: power sweep for this corner's input P1dB", points, tstop, T0 / 100, saves)
    wave = runner.run("sweep", saves, tstop)
    steps = []
    for k, (level, end) in enumerate(zip(SWEEP_DBM, ends), start=1):
        step = rfmeas.measure_step(k, wave["time"], wave["v(emf)"], wave["v(rfout)"], -wave["i(vdd)"],
                                   wave["v(xpa.g)"], wave["v(xpa.vg2)"], F0, end, runner.vdd, PERIODS)
        if abs(step.pin_dbm - level) > 0.05:
            raise BenchError(f"sweep step {k}: the source delivers {step.pin_dbm:.3f} dBm, the schedule says {level} dBm")
        steps.append(step)
    print("# step 1, sweep: step  pin_dBm  pout_dBm  gain_dB  idd_mA  settled")
    for s in steps:
        print(f"# {s.index:4d} {s.pin_dbm:8.2f} {s.pout_dbm:9.2f} {s.gain_db:8.3f} {s.idd_a * 1e3:7.2f}  "
              + ("yes" if s.drift.settled else "NO: " + "; ".join(s.drift.reasons)))
    found = rfmeas.p1db([s.pin_dbm for s in steps], [s.pout_dbm for s in steps], [s.pdc_w for s in steps],
                        min_backoff_db=20.0, max_step_db=1.0)
    refused = [s for s in steps[:found.above + 1] if not s.drift.settled]
    if refused:
        raise BenchError("unsettled sweep step(s) that the input P1dB rests on (design review R9): " + "; ".join(
            f"step {s.index} ({s.pin_dbm:.2f} dBm): {', '.join(s.drift.reasons)}" for s in refused))
    print(f"# step 1: gain_ss {found.gain_ss_db:.3f} dB, input P1dB {found.ip1db_dbm:.3f} dBm, "
          f"output P1dB {found.op1db_dbm:.3f} dBm (between steps {found.below + 1} and {found.above + 1})")
    return found.ip1db_dbm, found.ip1db_dbm - steps[0].pin_dbm


PROBES = ["v(emf)", "v(xpa.g)", "v(xpa.x)", "v(xpa.d)", "v(xpa.vg2)", "v(xpa.vssi)"]


def peaks(wave, start, end):
    """Maxima over [start, end] (the held step, ramp included) and the VG2 ripple over its last 10 periods."""
    t = wave["time"]
    inside = (t >= start - 1e-15) & (t <= end + 1e-15)
    if inside.sum() < 200 * (end - start) / T0 * 0.9:
        raise BenchError(f"only {inside.sum()} time points in the held step: tmax <= T/200 not met")
    g, x, d, vg2, vssi = (wave[f"v(xpa.{node})"][inside] for node in ("g", "x", "d", "vg2", "vssi"))

    # Take VG2's ripple against the core ground, so the ground's bounce through L_gnd is not counted.
    last = (t >= end - PERIODS * T0 - 1e-15) & (t <= end + 1e-15)
    vg2_core = wave["v(xpa.vg2)"][last] - wave["v(xpa.vssi)"][last]
    return {
        "lv_vds_peak_v": float(np.max(np.abs(x - vssi))),
        "lv_vgd_peak_v": float(np.max(np.abs(x - g))),
        "lv_vgs_peak_v": float(np.max(np.abs(g - vssi))),
        "hv_vds_peak_v": float(np.max(np.abs(d - x))),
        "hv_vgd_peak_v": float(np.max(np.abs(d - vg2))),
        "vg2_ripple_mv": float(1e3 * (np.max(vg2_core) - np.min(vg2_core)) / 2),
    }


def stress(runner, hold, pst):
    """Step 2: the step at pst, entered from zero drive and from the step below; worst of the two."""
    results = {}
    for name, levels in (("from_zero", [pst]), ("from_below", [pst - BELOW_DB, pst])):
        points, ends = stair(levels, hold)
        tstop = ends[-1] + T0
        runner.deck(name, f"stress step 2: {pst:.3f} dBm entered {name.replace('_', ' ')}", points, tstop, T0 / 200, PROBES)
        wave = runner.run(name, PROBES, tstop)
        start, end = ends[-1] - hold - RAMP, ends[-1]
        pin = float(rfmeas.available_power_dbm(abs(rfmeas.tone(wave["time"], wave["v(emf)"], F0, end, PERIODS))))
        if abs(pin - pst) > 0.05:
            raise BenchError(f"{name}: the source delivers {pin:.3f} dBm available, not the {pst:.3f} dBm asked for")
        results[name] = peaks(wave, start, end)
        print(f"# step 2, {name}: " + ", ".join(f"{key} {value:.4f}" for key, value in results[name].items()))
    return {key: max(one[key] for one in results.values()) for key in results["from_zero"]}


def main():
    runner = Runner()
    hold = 7 * tau_bias()
    print(f"# stress at vdd = {runner.vdd:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C; hold {hold * 1e9:.3g} ns = 7 x tau_bias")
    ip1db, backoff = sweep(runner, hold)
    pst = ip1db + STRESS_PAST_DB
    worst = stress(runner, hold, pst)
    for key, value in worst.items():
        print(f"{key} = {value:.5f}")
    print(f"ip1db_dbm = {ip1db:.4f}")
    print(f"pin_stress_dbm = {pst:.4f}")
    print(f"ref_backoff_db = {backoff:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rfmeas.MeasureError, OSError) as error:
        print(f"stress: error: {error}")
        sys.exit(1)
