"""Stress bench: device peaks 3 dB past P1dB."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import rfmeas  # noqa: E402
from runner import F0, RAMP, T0, BenchError, Runner, schedule_shift_db, serve, stair, tau_bias  # noqa: E402

PERIODS = 10                    # DFT and drift windows
SWEEP_DBM = [-35.0, -22.0, -13.0] + [float(p) for p in range(-7, 4)]  # 1 dB steps -7 .. +3 dBm, as the modes bench
STRESS_PAST_DB = 3.0            # the stress step: 3 dB past the input P1dB
BELOW_DB = 1.0                  # the step below it, as in the sweep's 1 dB spacing


def sweep(runner, hold, levels):
    """Step 1: this corner's input P1dB, with the project's one definition."""
    points, ends = stair(levels, hold)
    tstop = ends[-1] + T0
    saves = ["v(emf)", "v(rfout)", "i(vdd)", "v(xpa.g)", "v(xpa.vg2)"]
    runner.deck("sweep", "stress step 1: power sweep for this corner's input P1dB", points, tstop, T0 / 100, saves)
    wave = runner.run("sweep", saves, tstop)
    steps = []
    for k, (level, end) in enumerate(zip(levels, ends), start=1):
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
    # Hold each step 7 x the slowest bias time constant of the mode it runs in (design review R9, R34).
    hold = 7 * tau_bias(runner.lp)
    print(f"# stress at vdd = {runner.vdd:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C, lp = {runner.lp}; hold {hold * 1e9:.3g} ns = 7 x tau_bias")
    # Shift the sweep with the mode, as bench/psweep.sp does.
    levels = [level + schedule_shift_db(runner.lp) for level in SWEEP_DBM]
    ip1db, backoff = sweep(runner, hold, levels)
    pst = ip1db + STRESS_PAST_DB
    worst = stress(runner, hold, pst)
    for key, value in worst.items():
        print(f"{key} = {value:.5f}")
    print(f"ip1db_dbm = {ip1db:.4f}")
    print(f"pin_stress_dbm = {pst:.4f}")
    print(f"ref_backoff_db = {backoff:.4f}")


if __name__ == "__main__":
    serve("stress", main)
