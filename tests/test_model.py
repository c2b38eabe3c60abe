"""Known-answer tests of the behavioural model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import rfmeas  # noqa: E402
import thawstack_model as model  # noqa: E402

NOISE_FLOOR_DBM_HZ = -150.0
TINY = 1e-30     # keeps r = 0 out of the divisions of the synthetic gains


# ---- synthetic stages: complex gain g(r) = y / x at input amplitude r (sqrt(W)) -----------------

def cubic(a1, a3):
    return lambda r: a1 + a3 * np.asarray(r) ** 2


def tanh_stage(gain, psat_dbm):
    """y = A_sat tanh(g |x| / A_sat) x / |x|."""
    saturation = math.sqrt(float(rfmeas.watts(psat_dbm)))

    def g(r):
        r = np.maximum(np.asarray(r, dtype=float), TINY)
        return saturation * np.tanh(gain * r / saturation) / r
    return g


def class_ab_stage(gain=10.0, psat_dbm=13.0, expansion=0.4, expansion_dbm=-10.0):
    """A tanh stage whose drive gain grows as 1 + expansion P / P_e: 0.67 dB of expansion, then compression."""
    saturation = math.sqrt(float(rfmeas.watts(psat_dbm)))
    reference = float(rfmeas.watts(expansion_dbm))

    def g(r):
        r = np.maximum(np.asarray(r, dtype=float), TINY)
        drive = gain * (1 + expansion * r ** 2 / reference)
        return saturation * np.tanh(drive * r / saturation) / r
    return g


def with_am_pm(stage, start_deg, rise_deg, knee_dbm):
    """The stage with a phase start + rise (1 - exp(-P / P_knee))."""
    knee = float(rfmeas.watts(knee_dbm))
    return lambda r: stage(r) * np.exp(1j * np.radians(start_deg + rise_deg * (1 - np.exp(-np.asarray(r) ** 2 / knee))))


def output_dbm(stage, pin_dbm):
    r = np.sqrt(rfmeas.watts(pin_dbm))
    return rfmeas.dbm(np.abs(stage(r) * r) ** 2)


def measure(stage, pin_dbm):
    """pin, pout and phase of each step, as a transistor sweep would give them."""
    pin = np.asarray(pin_dbm, dtype=float)
    g = stage(np.sqrt(rfmeas.watts(pin)))
    return pin, rfmeas.dbm(np.abs(g) ** 2 * rfmeas.watts(pin)), np.degrees(np.angle(g))


def exact_p1db(stage):
    fine = np.arange(-60.0, 20.0, 0.005)
    return rfmeas.p1db(fine, output_dbm(stage, fine), min_backoff_db=0.0)


def sweep(stage, below_db=30.0, past_db=3.0, step_db=1.0):
    """Steps step_db apart from below_db under the exact IP1dB to past_db over it."""
    ip1db = exact_p1db(stage).ip1db_dbm
    return np.arange(ip1db - below_db, ip1db + past_db + 1e-9, step_db)


def two_tone_lines(stage, pin_tone_dbm, samples=2048):
    """Output power per tone (dBm) and IM3 (dBc) of two tones A at +-df/2, by a DFT of one period 2/df."""
    amplitude = math.sqrt(float(rfmeas.watts(pin_tone_dbm)))
    time = np.arange(samples) / samples * 2.0           # df = 1
    x = 2 * amplitude * np.cos(np.pi * time)
    y = stage(np.abs(x)) * x
    tone = np.mean(y * np.exp(-1j * np.pi * time))
    third = np.mean(y * np.exp(-3j * np.pi * time))
    return float(rfmeas.dbm(abs(tone) ** 2)), 20 * math.log10(abs(third) / abs(tone))


def fitted(stage, pin_dbm, **options):
    return model.fit(*measure(stage, pin_dbm), noise_floor_dbm_hz=NOISE_FLOOR_DBM_HZ, **options)


# ---- 1. cubic stage ---------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-1e4, 1e4 * np.exp(1j * np.radians(150))], ids=["real", "complex"])
def test_cubic_stage_im3_oip3_and_p1db(a3):
    """A cubic stage y = a1 x + a3 |x|^2 x against its closed forms.

    Two tones of amplitude A: x = A (p + q) with p = exp(j w t), q = exp(-j w t) = 1 / p. Then
    |x|^2 = x x* = A^2 (p + q)(q + p), so |x|^2 x = A^3 (p + q)^3 = A^3 (p^3 + 3 p + 3 q + q^3), since p q = 1.
    The tones (p, q) are a1 A + 3 a3 A^3 each and the third-order products (p^3, q^3) a3 A^3 each:
        IM3 = 20 log10(|a3| A^3 / |a1 A + 3 a3 A^3|)
    At a low level P_tone = |a1|^2 A^2 and P_IM3 = |a3|^2 A^6, so the spot OIP3
    P_tone + (P_tone - P_IM3) / 2 = 10 log10(P_tone^3 / P_IM3) / 2 = 10 log10(|a1|^3 / |a3|) in W.
    IIP3 = OIP3 / |a1|^2 = |a1| / |a3| W. One tone of power u = A^2 (real a3 < 0) has the gain
    1 - u / IIP3, down 1 dB at u = (1 - 10^(-1/20)) IIP3: IP1dB lies 10 log10(1 / 0.1087) = 9.64 dB below IIP3.
    """
    a1 = 10.0
    stage = cubic(a1, a3)
    pin = np.arange(-40.0, -6.5, 1.0)                    # IP1dB near -9.6 dBm: 30 dB of back-off, 33 dB of sweep
    amplifier = fitted(stage, pin)
    print(f"\ncubic, a3 = {a3:.4g}: {amplifier.summary()}")
    assert amplifier.fit.am_am_error_db < 1e-6 and amplifier.fit.am_pm_error_deg < 1e-6

    result = amplifier.two_tone(pout_tone_dbm=-20.0)
    amplitude = math.sqrt(float(rfmeas.watts(result.pin_tone_dbm)))
    im3 = 20 * math.log10(abs(a3) * amplitude ** 3 / abs(a1 * amplitude + 3 * a3 * amplitude ** 3))
    oip3 = float(rfmeas.dbm(abs(a1) ** 3 / abs(a3)))
    print(result.summary())
    print(f"closed form: IM3 {im3:.3f} dBc, OIP3 {oip3:.3f} dBm")
    assert result.im3_dbc == pytest.approx(im3, abs=0.1)
    assert result.oip3_dbm == pytest.approx(oip3, abs=0.2)
    assert result.im5_dbc < im3 - 100               # a cubic makes no fifth-order products

    if np.isreal(a3):
        ip1db = amplifier.p1db(np.arange(-40.0, -6.5, 0.05)).ip1db_dbm
        iip3 = result.oip3_dbm - amplifier.gain_ss_db
        print(f"IIP3 {iip3:.3f} dBm, IP1dB {ip1db:.3f} dBm: {iip3 - ip1db:.3f} dB apart")
        assert iip3 - ip1db == pytest.approx(-10 * math.log10(1 - 10 ** (-1 / 20)), abs=0.05)
        assert iip3 - ip1db == pytest.approx(9.6, abs=0.1)


# ---- 2. tanh stage ----------------------------------------------------------------------------

def test_tanh_stage_p1db_equals_the_exact_curve():
    stage = tanh_stage(10.0, 13.0)
    pin = sweep(stage)
    amplifier = fitted(stage, pin)
    found = amplifier.p1db(pin)
    exact = rfmeas.p1db(pin, output_dbm(stage, pin))
    print(f"\ntanh: {amplifier.summary()}")
    print(f"IP1dB model {found.ip1db_dbm:.4f} dBm, exact {exact.ip1db_dbm:.4f} dBm; "
          f"OP1dB model {found.op1db_dbm:.4f} dBm, exact {exact.op1db_dbm:.4f} dBm")
    assert found.ip1db_dbm == pytest.approx(exact.ip1db_dbm, abs=0.1)
    assert found.op1db_dbm == pytest.approx(exact.op1db_dbm, abs=0.1)


# ---- 3. gain expansion -------------------------------------------------------------------------

def rapp_fit(pin, pout):
    """The least-squares Rapp curve y = g r / (1 + (g r / A_sat)^(2p))^(1/(2p)), g from the lowest step."""
    gain = 10 ** ((pout[0] - pin[0]) / 20)
    r = np.sqrt(rfmeas.watts(pin))
    saturation = np.sqrt(rfmeas.watts(np.arange(pout[-1], pout[-1] + 8.0, 0.05)))[:, None, None]
    smoothness = np.arange(0.5, 20.0, 0.1)[None, :, None]
    z = gain * r[None, None, :] / saturation
    error = rfmeas.dbm((saturation * z / (1 + z ** (2 * smoothness)) ** (1 / (2 * smoothness))) ** 2) - pout
    best = np.unravel_index(np.argmin(np.sum(error ** 2, axis=2)), error.shape[:2])
    a_sat, p = float(saturation[best[0], 0, 0]), float(smoothness[0, best[1], 0])

    def g(r):
        z = gain * np.maximum(np.asarray(r, dtype=float), TINY) / a_sat
        return gain / (1 + z ** (2 * p)) ** (1 / (2 * p))
    return g, p


def test_gain_expansion_is_fitted_and_sets_im3():
    stage = class_ab_stage()
    pin = sweep(stage)
    amplifier = fitted(stage, pin)
    fine = np.linspace(pin[0], pin[-1], 2001)
    error = np.max(np.abs(amplifier.am_am(fine) - output_dbm(stage, fine)))
    expansion = amplifier.p1db(pin).gain_expansion_db
    print(f"\nclass AB: {amplifier.summary()}")
    print(f"largest AM-AM error over the range {error:.4f} dB; expansion exact "
          f"{exact_p1db(stage).gain_expansion_db:.3f} dB, model {expansion:.3f} dB")
    assert 0.5 <= exact_p1db(stage).gain_expansion_db <= 1.0
    assert error < 0.05
    assert expansion > 0.5
    for k in (0, 17, pin.size - 1):
        assert amplifier.fit.am_am_error_near(pin[k], span_db=0.5) == abs(amplifier.fit.am_am_residual_db[k])

    # Compare IM3 at 0 dBm per tone: exact, polynomial, Rapp
    result = amplifier.two_tone(pout_tone_dbm=0.0)
    _, exact_im3 = two_tone_lines(stage, result.pin_tone_dbm)
    rapp, smoothness = rapp_fit(*measure(stage, pin)[:2])
    _, rapp_im3 = two_tone_lines(rapp, result.pin_tone_dbm)
    print(f"IM3 at 0 dBm per tone: exact {exact_im3:.2f} dBc, polynomial {result.im3_dbc:.2f} dBc, "
          f"Rapp (p = {smoothness:.1f}) {rapp_im3:.2f} dBc")
    assert result.im3_dbc == pytest.approx(exact_im3, abs=1.0)
    assert rapp_im3 < exact_im3 - 10.0


# ---- 4. AM-PM ---------------------------------------------------------------------------------

def test_am_pm_is_reproduced_across_the_phase_wrap():
    stage = with_am_pm(tanh_stage(10.0, 13.0), start_deg=178.0, rise_deg=6.0, knee_dbm=-12.0)
    pin = sweep(stage)
    amplifier = fitted(stage, pin)
    fine = np.linspace(pin[0], pin[-1], 2001)
    rise = 6.0 * (1 - np.exp(-rfmeas.watts(fine) / rfmeas.watts(-12.0)))
    error = np.max(np.abs(amplifier.am_pm(fine) - rise))
    print(f"\nAM-PM: {amplifier.summary()}")
    print(f"largest AM-PM error over the range {error:.3f} deg")
    assert amplifier.fit.am_pm_error_deg < 0.5
    assert error < 0.5
    assert amplifier.am_pm(pin[-1]) > 4.0                  # the rise is there, not wrapped away


# ---- 5. refused fits ---------------------------------------------------------------------------

def test_refused_fits():
    stage = tanh_stage(10.0, 13.0)
    pin, pout, phase = measure(stage, sweep(stage))

    with pytest.raises(model.ModelError, match="only .* dB below the input P1dB"):
        model.fit(pin[10:], pout[10:], phase[10:])
    wide = np.concatenate([pin[:5], pin[6:]])
    with pytest.raises(model.ModelError, match="more than 1 dB apart"):
        model.fit(*measure(stage, wide))
    for order in (5, 3, 1):
        with pytest.raises(model.ModelError, match=f"order {order} is below 7"):
            model.fit(pin, pout, phase, order=order)
    with pytest.raises(model.ModelError, match="odd whole number"):
        model.fit(pin, pout, phase, order=8)
    swapped = pin.copy()
    swapped[[12, 13]] = swapped[[13, 12]]
    with pytest.raises(model.ModelError, match="must rise"):
        model.fit(*measure(stage, swapped))
    with pytest.raises(model.ModelError, match="no input P1dB"):
        model.fit(pin[:20], pout[:20], phase[:20])    # ends before compression
    amplifier = model.fit(pin, pout, phase)
    with pytest.raises(model.ModelError, match="no fitted step lies within"):
        amplifier.fit.am_am_error_near(pin[-1] + 2.0)
    with pytest.raises(model.ModelError, match="noise floor is not set"):
        amplifier.dynamic_range_db(10.0)
    amplifier.noise_floor_dbm_hz = NOISE_FLOOR_DBM_HZ
    with pytest.raises(model.ModelError, match="out of reach"):
        amplifier.two_tone(pout_tone_dbm=20.0)
    with pytest.raises(model.ModelError, match="whole number"):
        amplifier.two_tone(record_s=100.3e-6)


# ---- 6. noise floor, seed ----------------------------------------------------------------------

def test_noise_floor_level_and_seed():
    amplifier = fitted(class_ab_stage(), sweep(class_ab_stage()))
    result = amplifier.two_tone(pout_tone_dbm=0.0, seed=7)
    again = amplifier.two_tone(pout_tone_dbm=0.0, seed=7)
    other = amplifier.two_tone(pout_tone_dbm=0.0, seed=8)

    # Take the bins off the odd multiples of spacing/2, where the products lie
    half = result.spacing_hz / 2
    index = np.round(result.offset_hz / half).astype(int)
    on_line = (np.abs(result.offset_hz - index * half) < 1e-6 * half) & (index % 2 == 1)
    noise_w = rfmeas.watts(result.power_dbm[~on_line])
    expected = NOISE_FLOOR_DBM_HZ + 10 * math.log10(result.resolution_bandwidth_hz)
    # |N_k|^2 of complex Gaussian noise is exponential: its median lies ln 2 (-1.59 dB) below its mean.
    median = float(rfmeas.dbm(np.median(noise_w)))
    mean = float(rfmeas.dbm(np.mean(noise_w)))
    print(f"\n{result.summary()}")
    print(f"{noise_w.size} noise bins: median {median:.3f} dBm (expected {expected + 10 * math.log10(math.log(2)):.3f}), "
          f"mean {mean:.3f} dBm (expected {expected:.3f}) per {result.resolution_bandwidth_hz / 1e3:g} kHz bin")
    assert noise_w.size > 0.9 * result.offset_hz.size
    assert median == pytest.approx(expected + 10 * math.log10(math.log(2)), abs=1.0)
    assert mean == pytest.approx(expected, abs=0.2)
    assert np.array_equal(result.power_dbm, again.power_dbm)
    assert not np.array_equal(result.power_dbm, other.power_dbm)
    assert result.im3_dbc == other.im3_dbc            # read on the noiseless spectrum

    amplifier.noise_floor_dbm_hz = None
    quiet = amplifier.two_tone(pout_tone_dbm=0.0, seed=7)
    assert quiet.noise_floor_dbm_hz is None and "noiseless" in quiet.summary()
    assert np.max(quiet.power_dbm[~on_line]) < expected - 100
    assert quiet.im3_dbc == result.im3_dbc
    amplifier.noise_floor_dbm_hz = math.nan
    with pytest.raises(model.ModelError, match="noise floor is nan"):
        amplifier.two_tone()


def test_dynamic_range():
    amplifier = fitted(tanh_stage(10.0, 13.0), sweep(tanh_stage(10.0, 13.0)))
    assert amplifier.dynamic_range_db(12.0) == pytest.approx(12.0 - (NOISE_FLOOR_DBM_HZ + 60.0), abs=1e-9)


# ---- 7. bisection ------------------------------------------------------------------------------

@pytest.mark.parametrize("pout_tone_dbm", [-15.0, 0.0, 6.0])
def test_bisection_hits_the_output_tone(pout_tone_dbm):
    stage = class_ab_stage()
    amplifier = fitted(stage, sweep(stage))
    result = amplifier.two_tone(pout_tone_dbm=pout_tone_dbm)
    tone, _ = two_tone_lines(stage, result.pin_tone_dbm)
    print(f"\n{result.summary()}")
    assert result.pout_tone_dbm == pytest.approx(pout_tone_dbm, abs=0.01)
    assert tone == pytest.approx(pout_tone_dbm, abs=0.05)     # the exact stage at the model's input
    assert result.pin_peak_dbm == pytest.approx(result.pin_tone_dbm + 20 * math.log10(2), abs=1e-9)
    assert result.pout_peak_dbm == pytest.approx(float(amplifier.am_am(result.pin_peak_dbm)), abs=1e-6)   # t = 0 is a peak


# ---- outside the fitted range, files --------------------------------------------------------------

def test_holds_outside_the_fitted_range():
    stage = with_am_pm(tanh_stage(10.0, 13.0), start_deg=-30.0, rise_deg=6.0, knee_dbm=-12.0)
    pin = sweep(stage)
    amplifier = fitted(stage, pin)
    above = pin[-1] + np.array([0.5, 3.0, 10.0, 30.0])
    assert np.allclose(amplifier.am_am(above), amplifier.am_am(pin[-1]), atol=1e-9)
    assert np.allclose(amplifier.am_pm(above), amplifier.am_pm(pin[-1]), atol=1e-9)
    below = pin[0] - np.array([10.0, 30.0])
    assert np.allclose(amplifier.am_am(below) - below, amplifier.gain_ss_db, atol=1e-3)
    assert np.allclose(amplifier.am_pm(below), 0.0, atol=1e-3)


def test_csv_files(tmp_path):
    stage = with_am_pm(class_ab_stage(), start_deg=120.0, rise_deg=5.0, knee_dbm=-12.0)
    amplifier = fitted(stage, sweep(stage))
    result = amplifier.two_tone()
    fit_path = model.write_fit_csv(amplifier, tmp_path / "model_fit.csv")
    spectrum_path = model.write_two_tone_csv(result, tmp_path / "model_twotone.csv", span_hz=10e6)
    print(f"\n{amplifier.summary()}\n{result.summary()}")

    lines = fit_path.read_text().splitlines()
    assert lines[0] == "pin_dbm,pout_dbm,phase_deg,model_pout_dbm,model_phase_deg"
    rows = np.loadtxt(fit_path, delimiter=",", skiprows=1, ndmin=2)
    assert rows.shape == (amplifier.fit.pin_dbm.size, 5)
    assert np.allclose(rows[:, 3] - rows[:, 1], amplifier.fit.am_am_residual_db, atol=2e-4)
    assert np.allclose(rows[:, 4] - rows[:, 2], amplifier.fit.am_pm_residual_deg, atol=2e-4)
    assert abs(rows[0, 2]) < 0.05 and rows[-1, 2] > 3.0     # the measured phase, against the small-signal phase

    lines = spectrum_path.read_text().splitlines()
    assert lines[0] == "offset_hz,power_dbm"
    rows = np.loadtxt(spectrum_path, delimiter=",", skiprows=1, ndmin=2)
    assert rows.shape[1] == 2 and np.all(np.abs(rows[:, 0]) <= 10e6)
    assert rows.shape[0] == 2 * round(10e6 / result.resolution_bandwidth_hz) + 1
    tone = rows[np.argmin(np.abs(rows[:, 0] - result.spacing_hz / 2)), 1]
    assert tone == pytest.approx(result.pout_tone_dbm, abs=0.01)
