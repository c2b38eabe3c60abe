"""ngspice runs of the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import rfmeas

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
F0 = 2.4e9
T0 = 1 / F0
RAMP = 2.5 * T0                 # real edges: each step's amplitude ramps over 2.5 periods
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


def tau_bias(lp=0):
    """The slowest bias time constant of mode lp (0 full power, 1 low power), from its one definition at the
    top of bench/psweep.sp (design review R9, R34)."""
    deck = ROOT / "bench" / "psweep.sp"
    name = {0: "tau_full", 1: "tau_low"}.get(lp)
    if name is None:
        raise BenchError(f"lp = {lp} is no mode (0 or 1)")
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", deck.read_text())
    if len(found) != 1:
        raise BenchError(f"{deck} must define {name} once as '.param {name}=VALUE' (found {len(found)})")
    value = spice_number(found[0])
    if not 1e-10 < value < 1e-6:
        raise BenchError(f"{name} = {value} s in {deck} is not a bias time constant")
    return value


def schedule_shift_db(lp=0):
    """How far the mode's power sweeps sit above full power's, from pshift_low in bench/psweep.sp."""
    if lp not in (0, 1):
        raise BenchError(f"lp = {lp} is no mode (0 or 1)")
    deck = ROOT / "bench" / "psweep.sp"
    found = re.findall(r"(?im)^\.param\s+pshift_low\s*=\s*(\S+)\s*$", deck.read_text())
    if len(found) != 1:
        raise BenchError(f"{deck} must define pshift_low once as '.param pshift_low=VALUE' (found {len(found)})")
    return lp * spice_number(found[0])


def mode():
    """The mode that signoff gives as the deck parameter lp; absent, full power (the corners give none)."""
    text = os.environ.get("SIGNOFF_LP")
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_LP = '{text}' is not a number") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_LP = {text}: lp is 0 or 1")
    return int(value)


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


class Runner:
    """One corner point of a command bench: signoff's header and netlist, a run folder, ngspice."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        if absent := [name for name in need if not os.environ.get(name)]:
            raise BenchError(f"{', '.join(absent)} not set: this is a signoff command bench")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.lp = mode()
        self.amplifier = ROOT / "spice" / "thawstack_pa.spice"
        for path in (self.header, self.netlist, self.amplifier):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        header = self.header.read_text()
        rail = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
        if not rail or abs(spice_number(rail[-1]) - self.vdd) > 1e-9:
            raise BenchError(f"$SIGNOFF_HEADER sets vdd to {rail}, SIGNOFF_VDD is {self.vdd}")
        temps = re.findall(r"(?im)^\.temp\s+(\S+)", header)
        if len(temps) != 1:
            raise BenchError(f"$SIGNOFF_HEADER sets the temperature {len(temps)} times, not once")
        self.temp_c = spice_number(temps[0])
        osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        if absent := [name for name in OSDI if not (osdi / name).is_file()]:
            raise BenchError(f"the kit's OSDI models {absent} are not in {osdi}")
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text("\n".join(
            ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *(f"osdi {osdi / name}" for name in OSDI),
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")

    def includes(self, title, writer):
        """A deck's first lines: its title, signoff's header and netlist, and the amplifier."""
        return f"""* {title}
* written by {writer}; models, temperature, vdd and lscale come from signoff's header; mode lp = {self.lp}
.include "{self.header}"
.include "{self.netlist}"
.include "{self.amplifier}"
"""

    def write(self, name, text):
        (self.dir / f"{name}.sp").write_text(text)

    def deck(self, name, title, envelope, tstop, tmax, saves, writer="bench/stress.py"):
        """A transient deck driven by the stair envelope [(time, EMF amplitude), ...], 50 ohm in and out."""
        # The print step is 10 x tmax: with both at T/200 the start stopped at 50 fs with 'timestep
        # too small' on the rail's branch (tt and ss, -40 C, 1.98 V). tmax alone bounds the step.
        points = " ".join(f"{t:.12e} {a:.12e}" for t, a in envelope)
        source = f"""venv env 0 pwl({points})
bemf emf 0 v = v(env)*sin({2 * np.pi * F0:.15e}*time)
"""
        self.write(name, self.includes(title, writer) + self.transient(source, name, tstop, tmax, saves))

    def transient(self, source, name, tstop, tmax, saves):
        """The amplifier between a 50 ohm source of EMF v(emf) and a 50 ohm load, and a transient run."""
        return f"""{source}rsrc emf rfin 50
rload rfout 0 50
xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={{lscale}}
vdd vdd 0 {{vdd}}
iref vdd iref 100u
ven en 0 {{vdd}}
vlp lp 0 {{{self.lp}*vdd}}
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

    def simulate(self, name):
        """Run NAME.sp with ngspice in the run folder and return its log; any error fails."""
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
        if "Transient op finished" in text:
            print(f"# note: {name}: the operating point converged only by ngspice's transient fallback")
        return text

    def run(self, name, columns, tstop):
        """Run a transient deck; a short or missing output fails. Returns its columns."""
        out = self.dir / f"{name}.txt"
        out.unlink(missing_ok=True)
        self.simulate(name)
        if not out.is_file():
            raise BenchError(f"ngspice wrote no {out.name}; see {self.dir / name}.log")
        wave = rfmeas.read_wrdata(out, columns)
        if wave["time"][-1] < tstop * (1 - 1e-9) - 1e-15:
            raise BenchError(f"{name}: the transient ends at {wave['time'][-1]:.6g} s, before {tstop:.6g} s")
        return wave


def printed(log, name):
    """The value of 'name = value' that ngspice's print wrote into a log (a complex one as re,im); exactly once."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name}, not one")
    real, *imag = found[0].split(",")
    try:
        return complex(float(real), float(imag[0])) if imag else float(real)
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def print_figures(figures):
    """The bench's figures, one 'name = value' line each, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def serve(name, main, errors=()):
    """Run a command bench's main; a known error prints 'NAME: error: ...' and exits 1."""
    try:
        main()
    except (BenchError, rfmeas.MeasureError, OSError, *errors) as error:
        print(f"{name}: error: {error}")
        sys.exit(1)
