"""RF measurements of the power benches."""

import dataclasses
import math

import numpy as np

R0 = 50.0  # ohm: source and load of every bench


# Powers measured from a simulated waveform carry a few mdB of error (linear interpolation between
# the simulator's time points, T/100 to T/50 apart); step spacings are compared with this allowance.
SPACING_TOL_DB = 0.02


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


class P1dBError(MeasureError):
    """The sweep does not define a P1dB (no 1 dB compression, gain below 0 dB, too little back-off ...)."""


# ---- power units -----------------------------------------------------------------------------

def dbm(watts):
    """Power in dBm from watts."""
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasureError(f"no dBm for a power of {watts} W")
    return 10.0 * np.log10(watts / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0)


def available_power_dbm(vs_amplitude, r=R0):
    """Available power of a source of EMF amplitude Vs behind r: Pin = Vs^2 / (8 r)."""
    return dbm(np.asarray(vs_amplitude, dtype=float) ** 2 / (8.0 * r))


def load_power_dbm(v_amplitude, r=R0):
    """Power of a sine of amplitude V across a load r: Pout = V^2 / (2 r)."""
    return dbm(np.asarray(v_amplitude, dtype=float) ** 2 / (2.0 * r))


def emf_amplitude(power_dbm, r=R0):
    """Inverse of available_power_dbm: Vs = sqrt(8 r Pin)."""
    return np.sqrt(8.0 * r * watts(power_dbm))


# ---- single-bin DFT ----------------------------------------------------------------------------

def tone(t, v, f, t_end, periods=10, harmonic=1, samples_per_period=128):
    """Complex amplitude X of harmonic k of v over the `periods` whole periods of f that end at t_end.

    The waveform (at the simulator's own, uneven time points) is sampled evenly, N = periods x
    samples_per_period points t_n = t0 + n T / samples_per_period, and
        X_k = (2 / N) sum_n v(t_n) exp(-j 2 pi k f t_n)          (k >= 1)
        X_0 = (1 / N) sum_n v(t_n)                                (the mean over the window)
    so that v(t) = |X_k| cos(2 pi k f t + arg X_k) for a pure tone. The phase is referred to t = 0.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("tone: t and v must be two 1-D arrays of the same length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("tone: time must not run backwards")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"tone: a whole number of periods is needed, not {periods}")
    if not np.all(np.isfinite(v)):
        raise MeasureError("tone: the waveform holds a value that is not finite")
    span = periods / f
    t0 = t_end - span
    slack = 1e-6 / f  # a part per million of a period: the simulator's last point may round
    if t0 < t[0] - slack or t_end > t[-1] + slack:
        raise MeasureError(f"tone: the window {t0:.6g} s to {t_end:.6g} s is not inside the data "
                           f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    n = np.arange(int(periods) * samples_per_period)
    tn = t0 + n * (span / n.size)
    vn = np.interp(tn, t, v)
    if harmonic == 0:
        return complex(np.mean(vn))
    return complex(2.0 / n.size * np.sum(vn * np.exp(-2j * np.pi * harmonic * f * tn)))


def window_mean(t, v, f, t_end, periods=10):
    """Mean of v over the `periods` whole periods of f that end at t_end (the DFT's bin 0)."""
    return tone(t, v, f, t_end, periods, harmonic=0).real


# ---- settling (design review R9) ---------------------------------------------------------------

IDD_DRIFT_MAX = 0.01    # relative change of the mean rail current between the two windows
VOLT_DRIFT_MAX = 2e-3   # V: change of the mean V(G) and V(VG2) between the two windows


@dataclasses.dataclass
class Drift:
    idd_rel: float          # (mean Idd in the last window - in the one before) / mean Idd in the last
    vg_v: float             # change of mean V(G), V
    vg2_v: float            # change of mean V(VG2), V
    reasons: list           # empty when the step is settled

    @property
    def settled(self):
        return not self.reasons


def drift(t, idd, vg, vg2, f, t_end, periods=10):
    """Compare the means of Idd, V(G), V(VG2) over the last two `periods`-period windows before t_end.

    A step is refused (reasons not empty) if mean Idd moves by more than 1 %, or mean V(G) or
    mean V(VG2) by more than 2 mV, from one window to the next.
    """
    last = [window_mean(t, y, f, t_end, periods) for y in (idd, vg, vg2)]
    before = [window_mean(t, y, f, t_end - periods / f, periods) for y in (idd, vg, vg2)]
    if last[0] == 0:
        raise MeasureError("drift: the mean rail current is zero, so its relative drift is undefined")
    idd_rel = (last[0] - before[0]) / abs(last[0])
    dvg, dvg2 = last[1] - before[1], last[2] - before[2]
    reasons = []
    if abs(idd_rel) > IDD_DRIFT_MAX:
        reasons.append(f"mean Idd moved {100 * idd_rel:+.2f} % (limit 1 %)")
    if abs(dvg) > VOLT_DRIFT_MAX:
        reasons.append(f"mean V(G) moved {1e3 * dvg:+.2f} mV (limit 2 mV)")
    if abs(dvg2) > VOLT_DRIFT_MAX:
        reasons.append(f"mean V(VG2) moved {1e3 * dvg2:+.2f} mV (limit 2 mV)")
    return Drift(idd_rel, dvg, dvg2, reasons)


# ---- efficiency --------------------------------------------------------------------------------

def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency in %: 100 (Pout - Pin) / Pdc, with Pdc from all of the rail's current."""
    pdc_w = np.asarray(pdc_w, dtype=float)
    if np.any(pdc_w <= 0):
        raise MeasureError(f"PAE: the DC power {pdc_w} W is not positive")
    return 100.0 * (np.asarray(pout_w, dtype=float) - np.asarray(pin_w, dtype=float)) / pdc_w


# ---- P1dB --------------------------------------------------------------------------------------

@dataclasses.dataclass
class P1dB:
    ip1db_dbm: float        # input (available) power at 1 dB compression
    op1db_dbm: float        # output power there
    gain_ss_db: float       # gain of the lowest step
    gain_expansion_db: float  # peak gain - gain_ss (>= 0)
    psat_dbm: float         # largest output power of the sweep
    pae_pct: float          # PAE at P1dB (nan when no DC power was given)
    below: int              # index of the bracketing step below P1dB
    above: int              # index of the bracketing step above P1dB
    peak: int               # index of the step with the highest gain


def p1db(pin_dbm, pout_dbm, pdc_w=None, min_backoff_db=20.0, max_step_db=None, past_db=0.0):
    """The project's one definition of the 1 dB compression point (all benches).

    pin_dbm: available input power of each step, rising; pout_dbm: output power of each step;
    pdc_w: DC power of each step (for PAE at P1dB), or None.
      gain_k = pout_k - pin_k; the small-signal gain gain_ss is the gain of the lowest step.
      The gain may expand first. P1dB is the first drive above the step of peak gain at which the
      gain has fallen to gain_ss - 1 dB, interpolated linearly in dB between the two steps that
      bracket it; OP1dB = IP1dB + gain_ss - 1 dB. PAE at P1dB is interpolated between the same steps.
    Errors (P1dBError): gain_ss below 0 dB; no 1 dB compression within the sweep; the lowest step
    less than min_backoff_db below the IP1dB found; the bracketing steps more than max_step_db
    apart (if given, with SPACING_TOL_DB allowance); the sweep ending less than past_db above the
    IP1dB found.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape or pin.size < 3:
        raise P1dBError("P1dB: needs pin and pout of the same length, 3 steps or more")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise P1dBError("P1dB: a step's power is not finite")
    if np.any(np.diff(pin) <= 0):
        raise P1dBError("P1dB: the input power must rise from step to step")
    gain = pout - pin
    gain_ss = gain[0]
    if gain_ss < 0:
        raise P1dBError(f"P1dB: the small-signal gain is {gain_ss:.2f} dB, below 0 dB: this is no amplifier "
                        "to take a 1 dB compression point of")
    peak = int(np.argmax(gain))
    target = gain_ss - 1.0
    fallen = [k for k in range(peak + 1, gain.size) if gain[k] <= target]
    if not fallen:
        raise P1dBError(f"P1dB: the gain never falls 1 dB below its small-signal value {gain_ss:.2f} dB "
                        f"within the sweep (up to {pin[-1]:.2f} dBm in, gain there {gain[-1]:.2f} dB): "
                        "extend the sweep")
    above = fallen[0]
    below = above - 1
    x = (gain[below] - target) / (gain[below] - gain[above])
    ip1db = pin[below] + x * (pin[above] - pin[below])
    op1db = ip1db + target
    if ip1db - pin[0] < min_backoff_db:
        raise P1dBError(f"P1dB: the lowest step ({pin[0]:.2f} dBm) is only {ip1db - pin[0]:.2f} dB below the "
                        f"input P1dB ({ip1db:.2f} dBm); the small-signal reference needs {min_backoff_db:g} dB")
    if max_step_db is not None and pin[above] - pin[below] > max_step_db + SPACING_TOL_DB:
        raise P1dBError(f"P1dB: the steps that bracket P1dB ({pin[below]:.2f} and {pin[above]:.2f} dBm) are "
                        f"more than {max_step_db:g} dB apart")
    if pin[-1] < ip1db + past_db - SPACING_TOL_DB:
        raise P1dBError(f"P1dB: the sweep ends at {pin[-1]:.2f} dBm, less than {past_db:g} dB past the input "
                        f"P1dB ({ip1db:.2f} dBm)")
    pae = math.nan
    if pdc_w is not None:
        each = pae_pct(watts(pout), watts(pin), pdc_w)
        pae = each[below] + x * (each[above] - each[below])
    return P1dB(float(ip1db), float(op1db), float(gain_ss), float(gain[peak] - gain_ss), float(np.max(pout)),
                float(pae), below, above, peak)


# ---- one held step of a stair ------------------------------------------------------------------

@dataclasses.dataclass
class Step:
    index: int              # 1-based, as in the deck's schedule
    pin_dbm: float          # available power, from the DFT of the source EMF
    pout_dbm: float         # power into the 50 ohm load, from the DFT of v(rfout)
    idd_a: float            # mean rail current over the last window
    pdc_w: float            # VDD x idd_a
    vg_v: float             # mean V(G) over the last window
    vg2_v: float            # mean V(VG2) over the last window
    drift: Drift

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm

    @property
    def pae_pct(self):
        return float(pae_pct(watts(self.pout_dbm), watts(self.pin_dbm), self.pdc_w))


def measure_step(index, t, emf, out, idd, vg, vg2, f, t_end, vdd, periods=10):
    """A held step that ends at t_end: tones over its last `periods` periods, and its drift test."""
    vs = abs(tone(t, emf, f, t_end, periods))
    vo = abs(tone(t, out, f, t_end, periods))
    mean_idd = window_mean(t, idd, f, t_end, periods)
    return Step(index, float(available_power_dbm(vs)), float(load_power_dbm(vo)), mean_idd, vdd * mean_idd,
                window_mean(t, vg, f, t_end, periods), window_mean(t, vg2, f, t_end, periods),
                drift(t, idd, vg, vg2, f, t_end, periods))


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as stream:
        header = stream.readline().split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line 'time ...' (wrdata needs wr_singlescale and wr_vecnames)")
    absent = [name for name in names if name not in header]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)} (there are: {' '.join(header)})")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    return {name: data[:, header.index(name)] for name in ["time", *names]}
