"""Two-tone bench: IM3 of the transistors beside the model's."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import amsweep  # noqa: E402
import rfmeas  # noqa: E402
import thawstack_model  # noqa: E402
from runner import T0, BenchError, Runner, print_figures, serve, tau_bias  # noqa: E402

TONE_DBM = 0.0              # output power per tone (thawstack-pa specification)
SPACING_HZ = 1e6
LOWER_HZ = 2.400e9          # the tones: 2400 and 2401 MHz, so a 1 us record holds whole cycles of
UPPER_HZ = LOWER_HZ + SPACING_HZ  # every tone and product (IM3 at 2399 and 2402 MHz)
RECORD_S = 1e-6             # one beat period (design review R6: >= 1 us)
EDGE_S = 5e-9               # the two tones' envelope ramps up over 5 ns
SETTLE_TAUS = 10.0          # then settles >= 7 x tau_bias before the record starts
LEVEL_TOLERANCE_DB = 0.25   # the transistors' tone power against the asked one
LEVEL_TRIES = 3
SAMPLES = 2 ** 18           # evenly resampled record for the FFT: 262 GS/s, about 109 points a carrier period
SPAN_BINS = 11              # spectrum written from 11 MHz below to 11 MHz above the tones
LOWER_BIN = int(round(LOWER_HZ * RECORD_S))   # the lower tone's bin of the 1 us record


def deck(runner, name, pin_tone_dbm, start, tstop):
    amplitude = float(rfmeas.emf_amplitude(pin_tone_dbm))
    source = f"""venv env 0 pwl(0 0 {EDGE_S:.6e} {amplitude:.12e} {tstop:.9e} {amplitude:.12e})
bemf emf 0 v = v(env)*(sin({2 * np.pi * LOWER_HZ:.15e}*time) + sin({2 * np.pi * UPPER_HZ:.15e}*time))
"""
    title = f"{name}: two tones at 2400 and 2401 MHz, {pin_tone_dbm:.3f} dBm available each, record from {start * 1e9:.1f} ns"
    runner.write(name, runner.includes(title, "bench/twotone.py") +
                 runner.transient(source, name, tstop, T0 / 100, ["v(emf)", "v(rfout)"]))


def spectrum(time, value, start):
    """Tone amplitudes (V) at whole MHz over the 1 us record from start: {frequency in MHz: amplitude}."""
    grid = start + np.arange(SAMPLES) * (RECORD_S / SAMPLES)
    if grid[-1] > time[-1]:
        raise BenchError("the record runs past the end of the transient")
    bins = np.fft.rfft(np.interp(grid, time, value)) * 2 / SAMPLES
    return {k: abs(bins[k]) for k in range(LOWER_BIN - SPAN_BINS, LOWER_BIN + SPAN_BINS + 2)}


def measure(runner, name, pin_tone_dbm, tau):
    """One transistor two-tone run: tone and product powers into the load."""
    start = EDGE_S + SETTLE_TAUS * tau
    tstop = start + RECORD_S + 2 * T0
    deck(runner, name, pin_tone_dbm, start, tstop)
    print(f"# {name}: {pin_tone_dbm:.3f} dBm available per tone, {tstop * 1e6:.3f} us of transient")
    wave = runner.run(name, ["v(emf)", "v(rfout)"], tstop)
    emf = spectrum(wave["time"], wave["v(emf)"], start)
    out = spectrum(wave["time"], wave["v(rfout)"], start)
    source = [float(rfmeas.available_power_dbm(emf[k])) for k in (LOWER_BIN, LOWER_BIN + 1)]
    if max(abs(level - pin_tone_dbm) for level in source) > 0.05:
        raise BenchError(f"{name}: the source delivers {source} dBm per tone, not {pin_tone_dbm:.3f} dBm")
    power = {k - LOWER_BIN: float(rfmeas.load_power_dbm(max(amplitude, 1e-12))) for k, amplitude in out.items()}
    tone = float(rfmeas.dbm(np.mean(rfmeas.watts([power[0], power[1]]))))
    result = {
        "pout_tone_dbm": tone,
        "im3_dbc": max(power[-1], power[2]) - tone,
        "im3_lower_dbc": power[-1] - tone,
        "im3_upper_dbc": power[2] - tone,
        "im5_dbc": max(power[-2], power[3]) - tone,
        "power": power,
    }
    print(f"# {name}: tones {power[0]:.3f} and {power[1]:.3f} dBm; IM3 {power[-1] - tone:.2f} / "
          f"{power[2] - tone:.2f} dBc (lower / upper), IM5 {result['im5_dbc']:.2f} dBc")
    return result


def write_spectrum_csv(path, power):
    rows = ["offset_hz,power_dbm"]
    rows += [f"{(k - 0.5) * SPACING_HZ:.1f},{value:.4f}" for k, value in sorted(power.items())]
    path.write_text("\n".join(rows) + "\n")


def main():
    runner = Runner()
    hold = 7 * tau_bias()
    print(f"# twotone at vdd = {runner.vdd:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"temp {runner.temp_c:g} C")

    # Fit the model on this corner point
    fitted = amsweep.run(runner, "fit_sweep", amsweep.FIT_DBM, hold, "bench/twotone.py")
    model = thawstack_model.fit(fitted.pin_dbm, fitted.pout_dbm, fitted.phase_deg)
    print(f"# fit: {model.summary()}")

    # Run the transistors at the model's level, then correct it
    pin = model.two_tone(TONE_DBM, SPACING_HZ).pin_tone_dbm
    for attempt in range(1, LEVEL_TRIES + 1):
        found = measure(runner, f"twotone_{attempt}", pin, tau_bias())
        error = found["pout_tone_dbm"] - TONE_DBM
        if abs(error) <= LEVEL_TOLERANCE_DB:
            break
        pin -= error
    else:
        raise BenchError(f"the tone power is {found['pout_tone_dbm']:.3f} dBm after {LEVEL_TRIES} runs, "
                         f"not within {LEVEL_TOLERANCE_DB} dB of {TONE_DBM} dBm")
    write_spectrum_csv(runner.dir / "twotone_spectrum.csv", found["power"])

    # Compare the model at the same tone power
    modelled = model.two_tone(found["pout_tone_dbm"], SPACING_HZ)
    print(f"# model at {found['pout_tone_dbm']:.3f} dBm per tone: {modelled.summary()}")
    figures = {
        "im3_dbc": found["im3_dbc"],
        "im3_lower_dbc": found["im3_lower_dbc"],
        "im3_upper_dbc": found["im3_upper_dbc"],
        "im5_dbc": found["im5_dbc"],
        "pout_tone_dbm": found["pout_tone_dbm"],
        "pin_tone_dbm": pin,
        "model_im3_dbc": modelled.im3_dbc,
        "im3_model_error_db": abs(modelled.im3_dbc - found["im3_dbc"]),
    }
    print_figures(figures)


if __name__ == "__main__":
    serve("twotone", main, (thawstack_model.ModelError,))
