"""AM-AM and AM-PM sweeps on the transistors."""

import dataclasses

import numpy as np

import rfmeas
from runner import F0, T0, BenchError, stair

PERIODS = 10    # DFT and drift windows: the last 10 periods of each held step

# The fit's sweep: 1 dB steps from -30 to +5 dBm available (the model wants <= 1 dB between steps).
# The input P1dB lies between -2.4 and +0.5 dBm over the nine corner points (run X), so the lowest
# step is >= 25 dB below an input P1dB as low as -5 dBm (design review R6), and the highest >= 4.5 dB
# past it, beyond the check sweep. The model refuses a sweep that begins less than 25 dB down.
FIT_DBM = [float(level) for level in range(-30, 6)]


def check_levels(ip1db_dbm):
    """The check sweep, at drive levels that the fit never saw: half a dB between the fit's steps,
    two low steps >= 20 dB below the fitted input P1dB, then 1 dB steps from 6 dB below to 4 dB past it."""
    centre = np.floor(ip1db_dbm) + 0.5
    return [float(centre + offset) for offset in [-24, -14] + list(range(-6, 5))]


SAVES = ["v(emf)", "v(rfout)", "i(vdd)", "v(xpa.g)", "v(xpa.vg2)"]


@dataclasses.dataclass
class Sweep:
    pin_dbm: np.ndarray     # available power of each step, from the DFT of the source EMF
    pout_dbm: np.ndarray    # power into the load
    phase_deg: np.ndarray   # phase of the output tone against the EMF, unwrapped over the steps
    pdc_w: np.ndarray       # DC power from the rail
    steps: list             # rfmeas.Step of each step

    def table(self, title):
        lines = [f"# {title}: step  pin_dBm  pout_dBm  gain_dB  phase_deg  idd_mA  settled"]
        for step, phase in zip(self.steps, self.phase_deg):
            lines.append(f"# {step.index:4d} {step.pin_dbm:8.2f} {step.pout_dbm:9.2f} {step.gain_db:8.3f} "
                         f"{phase:10.3f} {step.idd_a * 1e3:7.2f}  " +
                         ("yes" if step.drift.settled else "NO: " + "; ".join(step.drift.reasons)))
        return "\n".join(lines)


def run(runner, name, levels_dbm, hold, writer):
    """A stair of held steps at levels_dbm (available power); every step must settle (design review R9)."""
    points, ends = stair(levels_dbm, hold)
    tstop = ends[-1] + T0
    runner.deck(name, f"{name}: held steps from {levels_dbm[0]:g} to {levels_dbm[-1]:g} dBm available",
                points, tstop, T0 / 100, SAVES, writer=writer)
    print(f"# {name}: {len(levels_dbm)} steps, {tstop * 1e6:.3f} us of transient")
    wave = runner.run(name, SAVES, tstop)

    # Measure each held step
    steps, phases = [], []
    for k, (level, end) in enumerate(zip(levels_dbm, ends), start=1):
        step = rfmeas.measure_step(k, wave["time"], wave["v(emf)"], wave["v(rfout)"], -wave["i(vdd)"],
                                   wave["v(xpa.g)"], wave["v(xpa.vg2)"], F0, end, runner.vdd, PERIODS)
        if abs(step.pin_dbm - level) > 0.05:
            raise BenchError(f"{name} step {k}: the source delivers {step.pin_dbm:.3f} dBm, the schedule says {level} dBm")
        emf = rfmeas.tone(wave["time"], wave["v(emf)"], F0, end, PERIODS)
        out = rfmeas.tone(wave["time"], wave["v(rfout)"], F0, end, PERIODS)
        steps.append(step)
        phases.append(np.angle(out / emf))
    sweep = Sweep(np.array([s.pin_dbm for s in steps]), np.array([s.pout_dbm for s in steps]),
                  np.degrees(np.unwrap(phases)), np.array([s.pdc_w for s in steps]), steps)
    print(sweep.table(name))

    # Refuse unsettled steps
    if refused := [s for s in steps if not s.drift.settled]:
        raise BenchError(f"{name}: unsettled step(s) (design review R9): " + "; ".join(
            f"step {s.index} ({s.pin_dbm:.2f} dBm): {', '.join(s.drift.reasons)}" for s in refused))
    return sweep
