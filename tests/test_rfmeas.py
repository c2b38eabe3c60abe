"""Known-answer tests of the RF measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import rfmeas  # noqa: E402

F0 = 2.4e9
T0 = 1 / F0
R0 = 50.0


def uneven_time(t_stop, per_period=400, seed=1):
    """A simulator-like time axis: steps of T/per_period, jittered by +-30 %, fixed seed."""
    rng = np.random.default_rng(seed)
    h = T0 / per_period * (1 + 0.6 * (rng.random(int(1.2 * t_stop / T0 * per_period) + 10) - 0.5))
    t = np.concatenate([[0.0], np.cumsum(h)])
    return t[t <= t_stop] if t[-1] > t_stop else t


GAUSS = np.polynomial.legendre.leggauss(400)


def fundamental_quadrature(shape, amplitude):
    """b1 = (2/pi) int_0^pi shape(X cos th) cos th dth by 400-point Gauss-Legendre: the fundamental's
    amplitude of shape() driven by X cos(wt) (shape odd, so the cosine term is all of it)."""
    u, w = GAUSS
    th = (u + 1) * np.pi / 2
    return (2 / np.pi) * np.sum(w * np.pi / 2 * shape(amplitude * np.cos(th)) * np.cos(th))


def bisect(fun, low, high, steps=200):
    """The root of fun between low and high (fun changes sign there)."""
    f_low = fun(low)
    for _ in range(steps):
        mid = (low + high) / 2
        if (fun(mid) > 0) == (f_low > 0):
            low, f_low = mid, fun(mid)
        else:
            high = mid
    return (low + high) / 2


# ---- DFT, power ---------------------------------------------------------------------------------

def test_pure_sine_amplitude_phase_and_power():
    a, phase = 0.7, 0.9
    t = uneven_time(30 * T0)
    v = 0.3 + a * np.cos(2 * np.pi * F0 * t + phase) + 0.2 * np.cos(2 * np.pi * 3 * F0 * t)  # DC and H3 rejected
    x = rfmeas.tone(t, v, F0, 25 * T0, periods=10)
    assert abs(abs(x) - a) < 1e-4 * a
    assert abs(np.angle(x) - phase) < 1e-4
    assert abs(abs(rfmeas.tone(t, v, F0, 25 * T0, periods=10, harmonic=3)) - 0.2) < 1e-3
    assert abs(rfmeas.window_mean(t, v, F0, 25 * T0) - 0.3) < 1e-4
    # 0.7 V across 50 ohm: 0.49 / 100 W = 4.9 mW
    assert abs(rfmeas.load_power_dbm(abs(x)) - 10 * math.log10(4.9)) < 1e-3
    # EMF 2 V behind 50 ohm: 4 / 400 W = 10 mW available = 10 dBm
    assert abs(rfmeas.available_power_dbm(2.0) - 10.0) < 1e-12
    assert abs(rfmeas.emf_amplitude(10.0) - 2.0) < 1e-12


def test_tone_refuses_a_window_outside_the_data():
    t = uneven_time(15 * T0)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.tone(t, np.cos(2 * np.pi * F0 * t), F0, 15 * T0 + T0, periods=10)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.tone(t, np.cos(2 * np.pi * F0 * t), F0, 9 * T0, periods=10)


# ---- tanh stage: the whole chain against quadrature ---------------------------------------------

def tanh_stage(g, a_sat):
    return lambda x: a_sat * np.tanh(g * x / a_sat)


def test_tanh_stage_fundamental_by_dft_matches_quadrature():
    shape = tanh_stage(4.0, 1.0)
    t = uneven_time(12 * T0)
    for drive in (0.01, 0.2, 0.5, 2.0):
        y = shape(drive * np.cos(2 * np.pi * F0 * t))
        b1 = fundamental_quadrature(shape, drive)
        assert abs(abs(rfmeas.tone(t, y, F0, 11 * T0)) - b1) < 1e-4 * b1


def test_tanh_stage_p1db_from_waveforms():
    """EMF Vs behind 50 ohm into a matched input: x = Vs/2; y = A tanh(g x/A) across 50 ohm."""
    g, a_sat = 6.0, 1.0
    shape = tanh_stage(g, a_sat)
    pins = np.concatenate([[-40.0, -30.0], np.arange(-20.0, 6.01, 0.25)])
    t = uneven_time(12 * T0)
    pouts = []
    for pin in pins:
        x = rfmeas.emf_amplitude(pin) / 2
        y = shape(x * np.cos(2 * np.pi * F0 * t))
        pouts.append(float(rfmeas.load_power_dbm(abs(rfmeas.tone(t, y, F0, 11 * T0)))))
    found = rfmeas.p1db(pins, pouts)

    def gain_db(pin):
        x = rfmeas.emf_amplitude(pin) / 2
        # gain = Pout / Pavail = (b1^2 / 100) / (Vs^2 / 400) = 4 b1^2 / Vs^2 = (b1 / x)^2
        return 20 * math.log10(fundamental_quadrature(shape, x) / x)

    gain_ss = gain_db(-40.0)
    assert abs(found.gain_ss_db - gain_ss) < 1e-3
    assert abs(found.gain_ss_db - 20 * math.log10(g)) < 0.01       # tanh's small-signal slope
    ip1db = bisect(lambda p: gain_db(p) - (gain_ss - 1), -20.0, 6.0)
    assert abs(found.ip1db_dbm - ip1db) < 0.01
    assert abs(found.op1db_dbm - (ip1db + gain_ss - 1)) < 0.01
    assert found.gain_expansion_db < 1e-3                            # tanh never expands
    assert abs(found.psat_dbm - max(pouts)) < 1e-12


# ---- a stage with known gain expansion: closed form ---------------------------------------------

def test_gain_expansion_and_p1db_closed_form():
    """y = g (x + a x^3 - b x^5): fundamental b1 = g (X + 3/4 a X^3 - 5/8 b X^5), so the gain ratio is
    r(u) = 1 + 3/4 a u - 5/8 b u^2 with u = X^2; its peak is at u* = 3a / (5b)."""
    g, a, b = 10.0, 2.0, 3.0

    def ratio(u):
        return 1 + 0.75 * a * u - 0.625 * b * u * u

    pins = np.concatenate([[-45.0, -35.0], np.arange(-25.0, 10.5, 0.05)])   # r(u) > 0 up to 10.5 dBm
    u = (rfmeas.emf_amplitude(pins) / 2) ** 2
    gains = 20 * np.log10(g * ratio(u))
    found = rfmeas.p1db(pins, pins + gains)
    assert abs(found.gain_ss_db - gains[0]) < 1e-12
    u_peak = 3 * a / (5 * b)
    assert abs(found.gain_expansion_db - (20 * math.log10(ratio(u_peak)) - 20 * math.log10(ratio(u[0])))) < 1e-3
    assert found.gain_expansion_db > 0.5
    # P1dB: r(u) = r(u0) 10^(-1/20), above the peak: 5/8 b u^2 - 3/4 a u + (c - 1) = 0, larger root
    c = ratio(u[0]) * 10 ** (-1 / 20)
    u1 = (0.75 * a + math.sqrt((0.75 * a) ** 2 - 4 * 0.625 * b * (c - 1))) / (2 * 0.625 * b)
    ip1db = 10 * math.log10((2 * math.sqrt(u1)) ** 2 / (8 * R0) / 1e-3)
    assert abs(found.ip1db_dbm - ip1db) < 0.01
    assert found.peak < found.below < found.above


# ---- P1dB interpolation and PAE -----------------------------------------------------------------

def test_p1db_linear_interpolation_between_bracketing_steps():
    pins = [-40.0, -30.0, -20.0, -19.0, -18.0, -17.0]
    gains = [20.0, 20.0, 20.2, 19.5, 18.7, 17.0]     # expands 0.2 dB, falls to 19 dB between -19 and -18
    pdc = [0.010, 0.010, 0.011, 0.012, 0.014, 0.016]
    pouts = [p + g for p, g in zip(pins, gains)]
    found = rfmeas.p1db(pins, pouts, pdc, max_step_db=1.0)
    x = (19.5 - 19.0) / (19.5 - 18.7)
    assert found.ip1db_dbm == pytest.approx(-19 + x, abs=1e-12)
    assert found.op1db_dbm == pytest.approx(-19 + x + 19.0, abs=1e-12)
    assert found.gain_ss_db == pytest.approx(20.0, abs=1e-12)
    assert found.gain_expansion_db == pytest.approx(0.2, abs=1e-12)
    assert found.psat_dbm == pytest.approx(-18 + 18.7, abs=1e-12)
    each = [100 * (10 ** (po / 10) - 10 ** (pi / 10)) * 1e-3 / d for pi, po, d in zip(pins, pouts, pdc)]
    assert found.pae_pct == pytest.approx(each[3] + x * (each[4] - each[3]), rel=1e-12)
    assert (found.below, found.above, found.peak) == (3, 4, 2)


def test_p1db_is_taken_above_the_gain_peak():
    """A dip of more than 1 dB before the peak is no P1dB: the search starts at the peak."""
    pins = [-45.0, -30.0, -25.0, -24.0, -23.0, -22.0]
    gains = [20.0, 18.8, 21.0, 20.0, 19.0, 18.0]
    found = rfmeas.p1db(pins, [p + g for p, g in zip(pins, gains)])
    assert found.ip1db_dbm == pytest.approx(-23.0, abs=1e-12)
    assert found.gain_expansion_db == pytest.approx(1.0, abs=1e-12)


def test_pae_with_known_dc_power():
    assert rfmeas.pae_pct(0.100, 0.010, 0.300) == pytest.approx(30.0, rel=1e-12)
    assert rfmeas.pae_pct(0.0125, 0.0001, 1.62 * 0.030) == pytest.approx(100 * 0.0124 / 0.0486, rel=1e-12)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.pae_pct(0.1, 0.01, 0.0)


# ---- the error cases ----------------------------------------------------------------------------

def test_never_compresses_is_an_error():
    pins = np.arange(-40.0, 0.5, 1.0)
    with pytest.raises(rfmeas.P1dBError, match="never falls 1 dB"):
        rfmeas.p1db(pins, pins + 15.0 - 0.5 * (pins > -5))    # 0.5 dB of compression only


def test_gain_below_0_db_is_an_error():
    pins = np.arange(-40.0, 0.5, 1.0)
    with pytest.raises(rfmeas.P1dBError, match="below 0 dB"):
        rfmeas.p1db(pins, pins - 3.0 - 2.0 * (pins > -10))


def test_too_little_backoff_is_an_error():
    pins = np.arange(-20.0, 0.5, 1.0)
    with pytest.raises(rfmeas.P1dBError, match="only"):
        rfmeas.p1db(pins, pins + 15.0 - 2.0 * (pins > -10))    # P1dB near -10 dBm: 10 dB of back-off


def test_coarse_bracket_and_short_sweep_are_errors():
    pins = [-40.0, -30.0, -20.0, -15.0, -10.0]
    pouts = [p + g for p, g in zip(pins, [20.0, 20.0, 19.8, 18.0, 16.0])]
    with pytest.raises(rfmeas.P1dBError, match="apart"):
        rfmeas.p1db(pins, pouts, max_step_db=1.0)
    with pytest.raises(rfmeas.P1dBError, match="past"):
        rfmeas.p1db(pins, pouts, past_db=9.0)    # IP1dB -17.8 dBm; the sweep ends at -10 dBm


# ---- drift refusal (design review R9) -----------------------------------------------------------

def drifting(t, idd_rel_per_window, vg_v_per_window, vg2_v_per_window):
    """Idd, V(G), V(VG2) rising linearly, so that the means of two adjacent 10-period windows differ by
    exactly the given amounts, with RF ripple on top (whole periods: it averages out)."""
    ripple = np.sin(2 * np.pi * F0 * t)
    t_end = t[-1]
    slope_t = (t - t_end) / (10 * T0)                # -1 per window, 0 at the end
    idd = 0.020 * (1 + idd_rel_per_window * slope_t) + 0.005 * ripple
    vg = 0.55 + vg_v_per_window * slope_t + 0.1 * ripple
    vg2 = 1.50 + vg2_v_per_window * slope_t + 0.02 * ripple
    return idd, vg, vg2


@pytest.mark.parametrize("idd_rel, vg, vg2, refused_for", [
    (0.005, 0.001, 0.001, []),
    (0.015, 0.0, 0.0, ["Idd"]),
    (0.0, 0.003, 0.0, ["V(G)"]),
    (0.0, 0.0, -0.0025, ["V(VG2)"]),
    (0.02, 0.004, 0.004, ["Idd", "V(G)", "V(VG2)"]),
])
def test_drift_refusal(idd_rel, vg, vg2, refused_for):
    t = uneven_time(25 * T0)
    t = t[t <= 24 * T0]
    t = np.append(t, 24 * T0) if t[-1] < 24 * T0 else t
    found = rfmeas.drift(t, *drifting(t, idd_rel, vg, vg2), F0, 24 * T0)
    # the last window's mean Idd is 0.020 (1 - idd_rel/2); the one before, 0.020 (1 - 3 idd_rel/2)
    assert found.idd_rel == pytest.approx(idd_rel / (1 - idd_rel / 2), abs=2e-5)
    assert found.vg_v == pytest.approx(vg, abs=2e-5)
    assert found.vg2_v == pytest.approx(vg2, abs=2e-5)
    assert found.settled == (not refused_for)
    for name in refused_for:
        assert any(name in reason for reason in found.reasons)
    assert len(found.reasons) == len(refused_for)


# ---- psweep_post on synthetic run files ---------------------------------------------------------

def write_run(folder, refuse_step=None, gain_lin=6.0, count=None, s21_db=None):
    """The three files that bench/psweep.sp writes, for v(rfout) = tanh(gain_lin v(emf) / 2) and a rail
    current of 20 mA + 10 mA/V x the EMF's amplitude; refuse_step gets a 10 mV ramp of V(G) in its hold."""
    levels = [-35.0, -30.0, -26.0, -22.0] + list(np.arange(-18.0, 3.5, 1.0))
    levels = levels[:count] if count else levels
    tau, tramp = 1.25e-9, 2.5 * T0
    thold = 7 * tau
    tstep = tramp + thold
    lines = [f"lp = 0", f"vrail = 1.8", f"f0 = {F0}", f"tau_bias = {tau}", f"tramp = {tramp}", f"thold = {thold}",
             f"tstep = {tstep}", f"nsteps = {len(levels)}", f"tmax_tr = {T0 / 50}", f"tstop = {len(levels) * tstep}"]
    lines += [f"p{k:02d} = {p}" for k, p in enumerate(levels, start=1)]
    (folder / "psweep_schedule.txt").write_text("\n".join(lines) + "\n")
    (folder / "psweep_sp.txt").write_text(f"frequency = 2.4e9,0\ns21_db = {s21_db if s21_db is not None else 20 * math.log10(gain_lin)}\n"
                                          "s11_db = -20.0\n")
    t = np.arange(0, len(levels) * tstep + T0, T0 / 50)
    env = np.interp(t, [0.0] + [x for k in range(len(levels)) for x in (k * tstep + tramp, (k + 1) * tstep)],
                    [0.0] + [float(rfmeas.emf_amplitude(p)) for p in levels for _ in (0, 1)])
    emf = env * np.sin(2 * np.pi * F0 * t)
    out = np.tanh(gain_lin * emf / 2)
    idd = 0.020 + 0.010 * env
    vg = np.full_like(t, 0.55)
    if refuse_step is not None:      # 10 mV over the step: 4.3 mV between its last two windows
        start, end = (refuse_step - 1) * tstep, refuse_step * tstep
        vg = vg + np.clip((t - start) / (end - start), 0, 1) * 0.010 * (t < end)
    vg2 = np.full_like(t, 1.5)
    data = np.column_stack([t, emf, emf / 2, out, -idd, vg, vg2])
    np.savetxt(folder / "psweep_tran.txt", data, fmt="%.10e",
               header=" time v(emf) v(rfin) v(rfout) i(vdd) v(xpa.g) v(xpa.vg2)", comments="")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "psweep_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if not line.startswith("#") and " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stdout


def test_psweep_post_figures_of_a_tanh_stage(tmp_path):
    write_run(tmp_path)
    code, figures, text = run_post(tmp_path)
    assert code == 0, text
    # tanh(6 Vs/2): y = tanh(3 Vs) on 50 ohm; gain = (b1/(Vs/2))^2 with b1 from quadrature
    shape = np.tanh

    def gain_db(pin):
        vs = float(rfmeas.emf_amplitude(pin))
        return 20 * math.log10(fundamental_quadrature(lambda x: shape(3 * x), vs) / (vs / 2))

    gain_ss = gain_db(-35.0)
    ip1db = bisect(lambda p: gain_db(p) - (gain_ss - 1), -18.0, 3.0)
    assert figures["gain_ss_db"] == pytest.approx(gain_ss, abs=0.02)
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(ip1db + gain_ss - 1, abs=0.05)
    assert figures["gain_ss_error_db"] == pytest.approx(abs(gain_ss - 20 * math.log10(6.0)), abs=0.02)
    pdc = 1.8 * (0.020 + 0.010 * float(rfmeas.emf_amplitude(ip1db)))
    pae = 100 * (rfmeas.watts(ip1db + gain_ss - 1) - rfmeas.watts(ip1db)) / pdc
    assert figures["pae_p1db_pct"] == pytest.approx(pae, rel=0.02)
    assert figures["ref_backoff_db"] == pytest.approx(ip1db + 35.0, abs=0.05)
    assert set(figures) == {"op1db_dbm", "ip1db_dbm", "pae_p1db_pct", "gain_ss_db", "gain_expansion_db",
                            "psat_dbm", "gain_ss_error_db", "ref_backoff_db", "pdc_out0dbm_mw"}


def test_psweep_post_fails_on_a_needed_unsettled_step(tmp_path):
    write_run(tmp_path, refuse_step=1)
    code, figures, text = run_post(tmp_path)
    assert code != 0 and not figures
    assert "step 1" in text and "V(G)" in text and "error" in text


def test_psweep_post_fails_when_the_sweep_never_compresses(tmp_path):
    write_run(tmp_path, gain_lin=1.2)   # gain 1.6 dB: 1 dB of compression needs about +5 dBm
    code, figures, text = run_post(tmp_path)
    assert code != 0 and not figures and "error" in text


def test_psweep_post_fails_when_a_file_is_missing(tmp_path):
    write_run(tmp_path)
    (tmp_path / "psweep_sp.txt").unlink()
    code, figures, text = run_post(tmp_path)
    assert code != 0 and not figures and "psweep_sp.txt" in text
