"""Power sweep figures."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402

PERIODS = 10            # the DFT window: the last 10 periods of each step (and 10 before it for drift)
SCHEDULE_TOL_DB = 0.05  # the measured available power of each step against the deck's schedule
FINE_DB = 1.0           # steps <= 1 dB apart within 3 dB of compression (design review R7)
FINE_SPAN_DB = 3.0
BACKOFF_DB = 20.0       # first step >= 20 dB below P1dB (design review R7)
PAST_DB = 3.0           # the sweep reaches 3 dB past P1dB
POUT_RAIL_DBM = 0.0     # the output at which the rail power is read (thawstack-pa architecture, Modes; R31)
HOLD_TAUS = 7.0         # each step held >= 7 x the slowest bias time constant (design review R9)
MIN_RAMP_PERIODS = 2.0  # real edges: each step's ramp spans >= 2 periods


class BenchError(Exception):
    pass


def read_named(path):
    """{name: number} of the lines 'name = number' that ngspice's print wrote."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write it")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: can't read the line '{line}'")
        try:
            # a complex value is printed as re,im: keep the real part of a real quantity only
            real, *imag = match[2].split(",")
            if imag and float(imag[0]) != 0:
                raise BenchError(f"{path}: {match[1]} is complex ({match[2]})")
            found[match[1].lower()] = float(real)
        except ValueError:
            raise BenchError(f"{path}: {match[1]} is not a number ({match[2]})") from None
    return found


def schedule(folder):
    named = read_named(folder / "psweep_schedule.txt")
    need = ["lp", "vrail", "f0", "tau_bias", "tramp", "thold", "tstep", "nsteps"]
    if absent := [name for name in need if name not in named]:
        raise BenchError(f"psweep_schedule.txt lacks {', '.join(absent)}")
    count = int(round(named["nsteps"]))
    if not 3 <= count <= 99 or count != named["nsteps"]:
        raise BenchError(f"psweep_schedule.txt: nsteps = {named['nsteps']} is no step count")
    names = [f"p{k:02d}" for k in range(1, count + 1)]
    if absent := [name for name in names if name not in named]:
        raise BenchError(f"psweep_schedule.txt lacks the power of step(s) {', '.join(absent)}")
    named["pin_dbm"] = [named[name] for name in names]
    if named["thold"] < HOLD_TAUS * named["tau_bias"] * (1 - 1e-9):
        raise BenchError(f"each step is held {named['thold'] * 1e9:.3g} ns, less than {HOLD_TAUS:g} x tau_bias = "
                         f"{HOLD_TAUS * named['tau_bias'] * 1e9:.3g} ns (design review R9)")
    if named["tramp"] * named["f0"] < MIN_RAMP_PERIODS * (1 - 1e-9):
        raise BenchError(f"each step ramps over {named['tramp'] * named['f0']:.3g} periods, less than {MIN_RAMP_PERIODS:g}")
    if named["thold"] < 2 * PERIODS / named["f0"]:
        raise BenchError("a hold is shorter than the two 10-period windows that the drift test needs")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is not None and abs(float(vdd) - named["vrail"]) > 1e-9:
        raise BenchError(f"the deck ran at vdd = {named['vrail']} V, but SIGNOFF_VDD is {vdd}")
    # Check the mode: the hold follows tau_bias of the mode that the deck ran in.
    if named["lp"] not in (0.0, 1.0):
        raise BenchError(f"psweep_schedule.txt: lp = {named['lp']}, not 0 or 1")
    mode = os.environ.get("SIGNOFF_LP")
    if mode is not None and float(mode) != named["lp"]:
        raise BenchError(f"the deck ran at lp = {named['lp']:g}, but SIGNOFF_LP is {mode}")
    return named


def main(folder):
    plan = schedule(folder)
    s21 = read_named(folder / "psweep_sp.txt")
    if "s21_db" not in s21:
        raise BenchError("psweep_sp.txt holds no s21_db")
    tran = folder / "psweep_tran.txt"
    if not tran.is_file():
        raise BenchError(f"{tran} is missing: the transient did not run to its end")
    wave = rfmeas.read_wrdata(tran, ["v(emf)", "v(rfin)", "v(rfout)", "i(vdd)", "v(xpa.g)", "v(xpa.vg2)"])
    t, f, count = wave["time"], plan["f0"], len(plan["pin_dbm"])
    if t[-1] < count * plan["tstep"] * (1 - 1e-9):
        raise BenchError(f"the transient ends at {t[-1]:.6g} s, before the last step ends ({count * plan['tstep']:.6g} s)")
    idd = -wave["i(vdd)"]  # the rail source's current, out of its + terminal: all of the amplifier's current

    steps, s11 = [], []
    for k in range(1, count + 1):
        step = rfmeas.measure_step(k, t, wave["v(emf)"], wave["v(rfout)"], idd, wave["v(xpa.g)"], wave["v(xpa.vg2)"],
                                   f, k * plan["tstep"], plan["vrail"], PERIODS)
        if abs(step.pin_dbm - plan["pin_dbm"][k - 1]) > SCHEDULE_TOL_DB:
            raise BenchError(f"step {k}: the source delivers {step.pin_dbm:.3f} dBm available, the schedule says "
                             f"{plan['pin_dbm'][k - 1]:.3f} dBm: the post script and the deck disagree")
        steps.append(step)
        # large-signal input reflection, for the table: v(rfin) = v(emf) Zin / (Zin + 50), so
        # Gamma_in = 2 v(rfin) / v(emf) - 1 at the fundamental
        end = k * plan["tstep"]
        gamma = 2 * rfmeas.tone(t, wave["v(rfin)"], f, end, PERIODS) / rfmeas.tone(t, wave["v(emf)"], f, end, PERIODS) - 1
        s11.append(20 * math.log10(max(abs(gamma), 1e-6)))

    print(f"# psweep: {count} steps at {f / 1e9:g} GHz, vdd = {plan['vrail']:g} V, ramp {plan['tramp'] * 1e9:.3g} ns, "
          f"lp = {plan['lp']:g}, hold {plan['thold'] * 1e9:.3g} ns (7 x tau_bias = {plan['tau_bias'] * 1e9:.3g} ns); last {PERIODS} periods of each")
    print("# step  pin_dBm  pout_dBm  gain_dB  s11_dB  idd_mA  pae_%   V(G)_V  V(VG2)_V  dIdd_%  dVG_mV  dVG2_mV  settled")
    for step, match in zip(steps, s11):
        d = step.drift
        print(f"# {step.index:4d} {step.pin_dbm:8.2f} {step.pout_dbm:9.2f} {step.gain_db:8.3f} {match:7.2f} {step.idd_a * 1e3:7.2f} "
              f"{step.pae_pct:6.2f} {step.vg_v:8.4f} {step.vg2_v:9.4f} {100 * d.idd_rel:7.3f} {1e3 * d.vg_v:7.3f} "
              f"{1e3 * d.vg2_v:8.3f}  {'yes' if d.settled else 'NO: ' + '; '.join(d.reasons)}")

    try:
        found = rfmeas.p1db([s.pin_dbm for s in steps], [s.pout_dbm for s in steps], [s.pdc_w for s in steps],
                            min_backoff_db=BACKOFF_DB, max_step_db=FINE_DB, past_db=PAST_DB)
    except rfmeas.P1dBError as error:
        refused = [s.index for s in steps if not s.drift.settled]
        raise BenchError(str(error) + (f" (refused, unsettled steps: {refused})" if refused else "")) from None

    pins = [s.pin_dbm for s in steps]
    low, high = found.ip1db_dbm - FINE_SPAN_DB, found.ip1db_dbm + FINE_SPAN_DB
    coarse = [(pins[k - 1], pins[k]) for k in range(1, count)
              if pins[k] - pins[k - 1] > FINE_DB + rfmeas.SPACING_TOL_DB and pins[k] > low and pins[k - 1] < high]
    if coarse:
        raise BenchError(f"steps more than {FINE_DB:g} dB apart within {FINE_SPAN_DB:g} dB of the input P1dB "
                         f"({found.ip1db_dbm:.2f} dBm): {', '.join(f'{a:.2f} to {b:.2f} dBm' for a, b in coarse)}")

    # The steps the figures rest on: the small-signal reference, every step up to the upper one that
    # brackets P1dB (the peak and the first 1 dB fall are searched among them), and the step of Psat.
    psat_step = max(range(count), key=lambda k: steps[k].pout_dbm)
    needed = sorted(set(range(0, found.above + 1)) | {psat_step})
    refused = [steps[k] for k in needed if not steps[k].drift.settled]
    if refused:
        raise BenchError("unsettled step(s) that the figures need (design review R9): " + "; ".join(
            f"step {s.index} ({s.pin_dbm:.2f} dBm): {', '.join(s.drift.reasons)}" for s in refused)
            + ": hold the steps longer (tau_bias in bench/psweep.sp) or settle the bias faster")

    # Read the rail power at 0 dBm output between the first two settled steps that bracket it, linear in
    # the output's amplitude: a class-AB stage's mean current rises about as its fundamental does.
    cross = [k for k in range(1, count) if steps[k - 1].pout_dbm <= POUT_RAIL_DBM < steps[k].pout_dbm]
    if not cross:
        raise BenchError(f"no two steps bracket {POUT_RAIL_DBM:g} dBm output: the rail power there is not measured")
    below, above = steps[cross[0] - 1], steps[cross[0]]
    if not (below.drift.settled and above.drift.settled):
        raise BenchError(f"unsettled step(s) {below.index}, {above.index} bracket {POUT_RAIL_DBM:g} dBm output (design review R9)")
    amplitude = [math.sqrt(rfmeas.watts(level)) for level in (below.pout_dbm, POUT_RAIL_DBM, above.pout_dbm)]
    share = (amplitude[1] - amplitude[0]) / (amplitude[2] - amplitude[0])
    pdc_out0_w = below.pdc_w + share * (above.pdc_w - below.pdc_w)

    print(f"# P1dB between steps {found.below + 1} and {found.above + 1}; peak gain at step {found.peak + 1}; "
          f"S21 at 2.4 GHz (.sp) = {s21['s21_db']:.3f} dB")
    print(f"op1db_dbm = {found.op1db_dbm:.4f}")
    print(f"ip1db_dbm = {found.ip1db_dbm:.4f}")
    print(f"pae_p1db_pct = {found.pae_pct:.4f}")
    print(f"gain_ss_db = {found.gain_ss_db:.4f}")
    print(f"gain_expansion_db = {found.gain_expansion_db:.4f}")
    print(f"psat_dbm = {found.psat_dbm:.4f}")
    print(f"gain_ss_error_db = {abs(found.gain_ss_db - s21['s21_db']):.4f}")
    print(f"ref_backoff_db = {found.ip1db_dbm - steps[0].pin_dbm:.4f}")
    print(f"pdc_out0dbm_mw = {pdc_out0_w * 1e3:.4f}")


if __name__ == "__main__":
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("psweep_post: error: no run folder (set SIGNOFF_DIR or give it as the argument)")
        sys.exit(1)
    try:
        main(Path(where))
    except (BenchError, rfmeas.MeasureError) as error:
        print(f"psweep_post: error: {error}")
        sys.exit(1)
