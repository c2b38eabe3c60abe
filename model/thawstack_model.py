"""thawstack-pa behavioural model.

A quasi-memoryless complex baseband model of the amplifier at 2.4 GHz (thawstack-pa architecture,
Model; design review, R6). It is fitted to a transistor power sweep of one corner and gives that
corner's two-tone spectrum, IM3, spot OIP3 and dynamic range.

Envelope
    A tone of power P watts has the complex envelope x = sqrt(P) exp(j theta), so |x|^2 = P.
    The input is the source's available power, the output the power delivered to the 50 ohm load.
        y = G(|x|) exp(j Phi(|x|)) x / |x|

Polynomial
    The complex gain g = y / x is an odd complex polynomial of order 2K + 1:
        y = sum_{k=0..K} c_k |x|^(2k) x,      g(r) = sum_{k=0..K} c_k (r / r_top)^(2k)
    with r = |x| and r_top the largest fitted amplitude (for conditioning). Then G(r) = |g(r)| r and
    Phi(r) = arg g(r) - arg c_0: AM-PM is given relative to the small-signal phase.
    c_1 is free in sign and phase, so gain expansion near threshold (Re(c_1 / c_0) > 0) is representable.

Fit
    Each measured step n gives r_n = sqrt(Pin_n) and the complex gain
        g_n = 10^((Pout_n - Pin_n) / 20) exp(j phase_n)
    and the c_k minimise the relative error, so that a step 25 dB down weighs as much as one near
    compression:
        sum_n |(g(r_n) - g_n) / g_n|^2
    The steps must rise, be <= 1 dB apart over the whole range, and begin >= 25 dB below the input
    P1dB of the same steps (rfmeas.p1db, the project's one definition).
    Residuals per step: AM-AM in dB, 20 log10 |g(r_n) / g_n|; AM-PM in degrees, arg(g(r_n) / g_n).

Outside the fitted range
    Below the lowest step the polynomial is used: it tends to the small-signal gain c_0.
    Above the highest step (r > r_top) the polynomial is not used. The output amplitude and the
    phase are held at their last fitted values (saturation):
        y = g(r_top) r_top x / |x|

Two-tone
    Two equal tones of amplitude A (A^2 = Pin per tone) at +-df/2 around the carrier:
        x(t) = A exp(-j pi df t) + A exp(+j pi df t) = 2 A cos(pi df t)
    The envelope peaks at 2 A, a peak envelope power 6.02 dB above one tone. A is found by bisection
    on the model (to 0.001 dB) so that the output holds the asked power per tone. The record holds
    N samples at fs over T seconds, with df/2 and fs a whole number of bins 1/T, so that no window
    is needed. The line at offset f holds
        Y(f) = (1/N) sum_n y(t_n) exp(-j 2 pi f t_n),      P(f) = |Y(f)|^2 per bin (RBW = 1/T)
    Tones sit at +-df/2, third-order products at +-3 df/2, fifth-order at +-5 df/2. For the cubic
    y = a1 x + a3 |x|^2 x the tones are a1 A + 3 a3 A^3 and the products a3 A^3.
        IM3 (dBc) = max(P(-3 df/2), P(+3 df/2)) - P_tone,  read on the noiseless spectrum
    The output noise floor N0 (W/Hz into the load, from a .noise run) is added as seeded complex
    Gaussian noise of power N0 fs over the record, so that each bin holds N0 / T on average; with
    no floor set the spectrum stays noiseless.

Spot OIP3
    OIP3 = Pout_tone + (Pout_tone - P_IM3) / 2 = Pout_tone - IM3 / 2       (dBm, dBc)
    at the stated tone level. It equals the intercept of the extrapolated lines only where IM3
    rises 3 dB per dB, that is well below compression; at 0 dBm per tone it is that level's figure.

Dynamic range
    DR = OP1dB - (N0 + 10 log10(1 MHz)) = OP1dB - N0 - 60 dB      (dB, dBm, dBm/Hz)

Default order 11
    Order 7 is the least that the design review allows (R6). On synthetic class-AB curves (a hard
    knee, 0.5 to 1 dB of expansion, 1 dB steps to 3 dB past P1dB), order 9 missed the exact
    two-tone IM3 by up to 2.7 dB and order 11 by at most 0.8 dB, 5 to 12 dB below P1dB. Its price
    is a ripple of a few hundredths of a dB between the top two steps. Keep the fitted sweep within
    a few dB of P1dB: steps deep in saturation spend the polynomial on the flat top.
"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import rfmeas  # noqa: E402

DEFAULT_ORDER = 11
MIN_ORDER = 7               # design review R6
MAX_ORDER = 15              # higher orders follow the steps and ripple between them
MIN_BACKOFF_DB = 25.0       # lowest step below the input P1dB (thawstack-pa architecture, Model)
MAX_STEP_DB = 1.0           # step spacing over the whole fitted range (design review R6)
BISECTION_TOL_DB = 0.001    # input power per tone of the two-tone
PEAK_OVER_TONE_DB = 20.0 * math.log10(2.0)   # two equal tones peak 6.02 dB above one tone
NOISE_BANDWIDTH_HZ = 1e6    # the dynamic range's noise bandwidth
PERIOD_SAMPLES = 512        # one beat period of the bisection's two-tone envelope
DEFAULT_SEED = 1


class ModelError(ValueError):
    """A fit or a figure that the model cannot give from the data given."""


# ---- fit ---------------------------------------------------------------------------------------

@dataclasses.dataclass
class FitRecord:
    """The measured steps of a fit and the model's residuals on them."""
    pin_dbm: np.ndarray             # available input power per step
    pout_dbm: np.ndarray            # output power per step
    phase_deg: np.ndarray           # output phase against the input per step, as measured
    am_am_residual_db: np.ndarray   # model - measured output power
    am_pm_residual_deg: np.ndarray  # model - measured phase, wrapped to +-180 deg
    p1db: rfmeas.P1dB               # P1dB of the measured steps

    @property
    def am_am_error_db(self):
        """Largest AM-AM residual magnitude."""
        return float(np.max(np.abs(self.am_am_residual_db)))

    @property
    def am_pm_error_deg(self):
        """Largest AM-PM residual magnitude."""
        return float(np.max(np.abs(self.am_pm_residual_deg)))

    def am_am_error_near(self, pin_dbm, span_db=MAX_STEP_DB):
        """Largest AM-AM residual magnitude of the steps within span_db of pin_dbm.

        The model bench reads it at the two-tone peak envelope (design review R6).
        """
        near = np.abs(self.pin_dbm - pin_dbm) <= span_db
        if not np.any(near):
            raise ModelError(f"fit error: no fitted step lies within {span_db:g} dB of {pin_dbm:.2f} dBm "
                             f"(the fit spans {self.pin_dbm[0]:.2f} to {self.pin_dbm[-1]:.2f} dBm)")
        return float(np.max(np.abs(self.am_am_residual_db[near])))


@dataclasses.dataclass
class Model:
    """g(r) = sum_k coefficients[k] (r / amplitude_top)^(2k), held beyond amplitude_top."""
    coefficients: np.ndarray        # c_0 .. c_K, complex, on the normalised amplitude
    amplitude_top: float            # r_top = sqrt(W) of the highest fitted step
    fit: FitRecord
    noise_floor_dbm_hz: float = None   # output noise per Hz into the load, from a .noise run

    @property
    def order(self):
        return 2 * (self.coefficients.size - 1) + 1

    @property
    def gain_ss_db(self):
        """Small-signal gain 20 log10 |c_0|."""
        return float(20.0 * np.log10(abs(self.coefficients[0])))

    def gain(self, amplitude):
        """Complex gain y / x at input amplitude r = |x| (sqrt(W)), with the saturation hold above r_top."""
        r = np.asarray(amplitude, dtype=float)
        # Evaluate at most at r_top, then scale the held output amplitude back to a gain.
        held = np.minimum(r, self.amplitude_top)
        u = (held / self.amplitude_top) ** 2
        g = np.polynomial.polynomial.polyval(u, self.coefficients)
        above = r > self.amplitude_top
        return np.where(above, g * self.amplitude_top / np.where(above, r, 1.0), g)

    def output(self, envelope):
        """Output envelope y for an input envelope x (complex, sqrt(W))."""
        x = np.asarray(envelope, dtype=complex)
        return self.gain(np.abs(x)) * x

    def am_am(self, pin_dbm):
        """Output power (dBm) at available input power pin_dbm."""
        pin = np.asarray(pin_dbm, dtype=float)
        return pin + 20.0 * np.log10(np.abs(self.gain(np.sqrt(rfmeas.watts(pin)))))

    def am_pm(self, pin_dbm):
        """Output phase (deg) at pin_dbm relative to the small-signal phase arg c_0."""
        g = self.gain(np.sqrt(rfmeas.watts(pin_dbm)))
        return np.degrees(np.angle(g / self.coefficients[0]))

    def p1db(self, pin_dbm_steps, **options):
        """rfmeas.p1db of the model evaluated at the given steps (options go to rfmeas.p1db)."""
        steps = np.asarray(pin_dbm_steps, dtype=float)
        return rfmeas.p1db(steps, self.am_am(steps), **options)

    def dynamic_range_db(self, op1db_dbm):
        """OP1dB minus the output noise integrated over 1 MHz."""
        floor = self._noise_floor("dynamic range")
        return float(op1db_dbm - (floor + 10.0 * math.log10(NOISE_BANDWIDTH_HZ)))

    def two_tone(self, pout_tone_dbm=0.0, spacing_hz=1e6, record_s=100e-6, sample_rate_hz=64e6,
                 seed=DEFAULT_SEED):
        """Two equal tones at +-spacing/2 with pout_tone_dbm per tone at the output; see the module's text.

        With no noise floor set the spectrum is the noiseless one, and the result says so.
        """
        floor = None if self.noise_floor_dbm_hz is None else self._noise_floor("two-tone spectrum")
        samples = _whole(sample_rate_hz * record_s, "samples in the record (sample rate x record length)")
        tone_bin = _whole(spacing_hz / 2.0 * record_s, "bins from the carrier to a tone (spacing/2 x record)")
        if sample_rate_hz < 2.0 * (self.order + 1) * spacing_hz:
            raise ModelError(f"two-tone: a sample rate of {sample_rate_hz:g} Hz folds the model's products of "
                             f"order {self.order} at {spacing_hz:g} Hz spacing: use "
                             f">= {2.0 * (self.order + 1) * spacing_hz:g} Hz")
        if 5 * tone_bin >= samples // 2:
            raise ModelError("two-tone: the fifth-order products lie beyond the record's Nyquist frequency")

        # Find the input per tone
        pin_tone = self._input_for_output_tone(pout_tone_dbm)
        amplitude = math.sqrt(float(rfmeas.watts(pin_tone)))

        # Compute the output envelope
        time = np.arange(samples) / sample_rate_hz
        output = self.output(_two_tone_envelope(amplitude, spacing_hz, time))

        # Add the noise floor
        noise = np.zeros(samples, dtype=complex)
        if floor is not None:
            rng = np.random.default_rng(seed)
            noise_power = float(rfmeas.watts(floor)) * sample_rate_hz
            noise = math.sqrt(noise_power / 2.0) * (rng.standard_normal(samples) + 1j * rng.standard_normal(samples))

        # Take both spectra
        noiseless = np.fft.fftshift(np.abs(np.fft.fft(output) / samples) ** 2)
        noisy = np.fft.fftshift(np.abs(np.fft.fft(output + noise) / samples) ** 2)
        offset = np.fft.fftshift(np.fft.fftfreq(samples, 1.0 / sample_rate_hz))
        centre = samples // 2      # fftshift puts 0 Hz here

        # Read tones and products, noiseless
        def line(k):
            return noiseless[centre + k * tone_bin]
        tone_w = (line(-1) + line(1)) / 2.0
        pout_tone = float(rfmeas.dbm(tone_w))
        im3 = float(rfmeas.dbm(max(line(-3), line(3), 1e-300)) - pout_tone)
        im5 = float(rfmeas.dbm(max(line(-5), line(5), 1e-300)) - pout_tone)
        pin_peak = pin_tone + PEAK_OVER_TONE_DB

        return TwoTone(
            offset_hz=offset,
            power_dbm=rfmeas.dbm(np.maximum(noisy, 1e-300)),
            pin_tone_dbm=pin_tone,
            pout_tone_dbm=pout_tone,
            im3_dbc=im3,
            im5_dbc=im5,
            pin_peak_dbm=pin_peak,
            pout_peak_dbm=float(rfmeas.dbm(np.max(np.abs(output) ** 2))),
            oip3_dbm=pout_tone - im3 / 2.0,
            resolution_bandwidth_hz=1.0 / record_s,
            spacing_hz=spacing_hz,
            noise_floor_dbm_hz=floor,
            seed=seed,
            peak_beyond_fit=bool(pin_peak > self.fit.pin_dbm[-1]),
        )

    def summary(self):
        """One line: order, range, residuals, P1dB of the fitted steps."""
        try:
            op1db = f"{self.p1db(self.fit.pin_dbm, min_backoff_db=0.0).op1db_dbm:.2f} dBm"
        except rfmeas.P1dBError:
            op1db = "none"
        floor = "unset" if self.noise_floor_dbm_hz is None else f"{self.noise_floor_dbm_hz:.1f} dBm/Hz"
        return (f"model: order {self.order}, {self.fit.pin_dbm.size} steps from {self.fit.pin_dbm[0]:.2f} to "
                f"{self.fit.pin_dbm[-1]:.2f} dBm, AM-AM error {self.fit.am_am_error_db:.3f} dB, AM-PM error "
                f"{self.fit.am_pm_error_deg:.2f} deg, gain {self.gain_ss_db:.2f} dB, OP1dB {op1db} "
                f"(steps {self.fit.p1db.op1db_dbm:.2f} dBm), noise floor {floor}")

    def _noise_floor(self, what):
        if self.noise_floor_dbm_hz is None:
            raise ModelError(f"{what}: the model's noise floor is not set (noise_floor_dbm_hz, from a .noise run)")
        if not math.isfinite(self.noise_floor_dbm_hz):
            raise ModelError(f"{what}: the model's noise floor is {self.noise_floor_dbm_hz} dBm/Hz")
        return float(self.noise_floor_dbm_hz)

    def _output_tone_dbm(self, pin_tone_dbm):
        """Output power per tone of the two-tone, from one beat period of the envelope."""
        amplitude = math.sqrt(float(rfmeas.watts(pin_tone_dbm)))
        # One period of y is 2 / df; its first bin is the tone at +df/2 (df is set to 1: the shape is scale-free).
        time = np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES * 2.0
        output = self.output(_two_tone_envelope(amplitude, 1.0, time))
        upper = np.mean(output * np.exp(-1j * np.pi * time))
        return float(rfmeas.dbm(abs(upper) ** 2))

    def _input_for_output_tone(self, pout_tone_dbm):
        """Bisect the input power per tone (dB) to BISECTION_TOL_DB for the asked output per tone."""
        low = pout_tone_dbm - self.gain_ss_db - 40.0
        high = float(self.fit.pin_dbm[-1])
        if self._output_tone_dbm(low) > pout_tone_dbm:
            raise ModelError(f"two-tone: {pout_tone_dbm:.2f} dBm per tone lies below the output at "
                             f"{low:.2f} dBm in per tone")
        if self._output_tone_dbm(high) < pout_tone_dbm:
            raise ModelError(f"two-tone: {pout_tone_dbm:.2f} dBm per tone is out of reach: the model gives "
                             f"{self._output_tone_dbm(high):.2f} dBm per tone at {high:.2f} dBm in per tone, "
                             "where the peak envelope already sits past the highest fitted step")
        while high - low > BISECTION_TOL_DB:
            middle = (low + high) / 2.0
            if self._output_tone_dbm(middle) < pout_tone_dbm:
                low = middle
            else:
                high = middle
        return (low + high) / 2.0


def fit(pin_dbm, pout_dbm, phase_deg, order=DEFAULT_ORDER, noise_floor_dbm_hz=None):
    """Fit the model to a power sweep: available input power, output power and AM-PM per step."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)

    # Check the order
    if not float(order).is_integer() or order % 2 != 1:
        raise ModelError(f"model fit: the order must be an odd whole number, not {order}")
    if order < MIN_ORDER:
        raise ModelError(f"model fit: order {order} is below {MIN_ORDER}, the least the design review allows (R6)")
    if order > MAX_ORDER:
        raise ModelError(f"model fit: order {order} is above {MAX_ORDER}, beyond which the fit ripples between steps")
    terms = (int(order) - 1) // 2 + 1

    # Check the steps
    if pin.ndim != 1 or pin.shape != pout.shape or pin.shape != phase.shape:
        raise ModelError("model fit: pin_dbm, pout_dbm and phase_deg must be 1-D and of the same length")
    if pin.size < 2 * terms:
        raise ModelError(f"model fit: {pin.size} steps are too few for {terms} complex coefficients "
                         f"(order {order} needs {2 * terms} or more)")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout)) and np.all(np.isfinite(phase))):
        raise ModelError("model fit: a step's power or phase is not finite")
    if np.any(np.diff(pin) <= 0):
        where = int(np.argmax(np.diff(pin) <= 0))
        raise ModelError(f"model fit: the steps must rise, but step {where + 2} ({pin[where + 1]:.3f} dBm) "
                         f"does not lie above step {where + 1} ({pin[where]:.3f} dBm)")
    widest = int(np.argmax(np.diff(pin)))
    if pin[widest + 1] - pin[widest] > MAX_STEP_DB + rfmeas.SPACING_TOL_DB:
        raise ModelError(f"model fit: steps {widest + 1} and {widest + 2} ({pin[widest]:.2f} and {pin[widest + 1]:.2f} "
                         f"dBm) are more than {MAX_STEP_DB:g} dB apart")
    try:
        measured = rfmeas.p1db(pin, pout, min_backoff_db=0.0)
    except rfmeas.P1dBError as error:
        raise ModelError(f"model fit: no input P1dB to take the back-off from: {error}") from None
    if measured.ip1db_dbm - pin[0] < MIN_BACKOFF_DB:
        raise ModelError(f"model fit: the lowest step ({pin[0]:.2f} dBm) is only {measured.ip1db_dbm - pin[0]:.2f} "
                         f"dB below the input P1dB ({measured.ip1db_dbm:.2f} dBm); the fit needs "
                         f"{MIN_BACKOFF_DB:g} dB")

    # Solve the weighted least squares
    amplitude = np.sqrt(rfmeas.watts(pin))
    top = float(amplitude[-1])
    measured_gain = 10.0 ** ((pout - pin) / 20.0) * np.exp(1j * np.radians(phase))
    basis = (amplitude[:, None] / top) ** (2 * np.arange(terms)[None, :])
    coefficients = np.linalg.lstsq(basis / measured_gain[:, None], np.ones(pin.size, dtype=complex),
                                   rcond=None)[0]

    # Take the residuals
    ratio = (basis @ coefficients) / measured_gain
    residual_db = 20.0 * np.log10(np.abs(ratio))
    residual_deg = np.degrees(np.angle(ratio))
    record = FitRecord(pin, pout, phase, residual_db, residual_deg, measured)
    return Model(coefficients, top, record, noise_floor_dbm_hz)


# ---- two-tone ----------------------------------------------------------------------------------

@dataclasses.dataclass
class TwoTone:
    offset_hz: np.ndarray           # bin frequencies from the carrier
    power_dbm: np.ndarray           # power per bin, noise included
    pin_tone_dbm: float             # available input power per tone
    pout_tone_dbm: float            # output power per tone
    im3_dbc: float                  # worse third-order product against the tones
    im5_dbc: float                  # worse fifth-order product against the tones
    pin_peak_dbm: float             # peak envelope input power, 6.02 dB above a tone
    pout_peak_dbm: float            # peak envelope output power over the record
    oip3_dbm: float                 # spot OIP3 at this level
    resolution_bandwidth_hz: float  # bin width 1 / record length
    spacing_hz: float
    noise_floor_dbm_hz: float       # None: no noise added
    seed: int
    peak_beyond_fit: bool           # the peak envelope lies above the highest fitted step (held output)

    def summary(self):
        """One line of the two-tone figures."""
        beyond = ", peak envelope beyond the fit" if self.peak_beyond_fit else ""
        noise = ", noiseless" if self.noise_floor_dbm_hz is None else ""
        return (f"two-tone: {self.spacing_hz / 1e6:g} MHz spacing, {self.pout_tone_dbm:.2f} dBm per tone out at "
                f"{self.pin_tone_dbm:.2f} dBm in, IM3 {self.im3_dbc:.2f} dBc, IM5 {self.im5_dbc:.2f} dBc, "
                f"spot OIP3 {self.oip3_dbm:.2f} dBm, peak envelope {self.pin_peak_dbm:.2f} dBm in and "
                f"{self.pout_peak_dbm:.2f} dBm out, RBW {self.resolution_bandwidth_hz / 1e3:g} kHz{noise}{beyond}")


def _two_tone_envelope(amplitude, spacing_hz, time):
    """x(t) = A exp(-j pi df t) + A exp(j pi df t)."""
    return amplitude * (np.exp(-1j * np.pi * spacing_hz * time) + np.exp(1j * np.pi * spacing_hz * time))


def _whole(value, what):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-6 * max(1.0, abs(value)):
        raise ModelError(f"two-tone: {what} must be a whole number, not {value:g}")
    return int(count)


# ---- CSV for the datasheet ---------------------------------------------------------------------

FIT_HEADER = "pin_dbm,pout_dbm,phase_deg,model_pout_dbm,model_phase_deg"
TWO_TONE_HEADER = "offset_hz,power_dbm"


def write_fit_csv(model, path):
    """model_fit.csv: the measured steps beside the model; both phases relative to arg c_0."""
    record = model.fit
    small_signal_deg = math.degrees(np.angle(model.coefficients[0]))
    measured_phase = (record.phase_deg - small_signal_deg + 180.0) % 360.0 - 180.0
    rows = np.column_stack([record.pin_dbm, record.pout_dbm, measured_phase,
                            model.am_am(record.pin_dbm), model.am_pm(record.pin_dbm)])
    np.savetxt(path, rows, fmt="%.4f", delimiter=",", header=FIT_HEADER, comments="")
    return Path(path)


def write_two_tone_csv(result, path, span_hz=None):
    """model_twotone.csv: power per bin against offset, within +-span_hz if given."""
    keep = np.ones(result.offset_hz.size, dtype=bool) if span_hz is None else np.abs(result.offset_hz) <= span_hz
    rows = np.column_stack([result.offset_hz[keep], result.power_dbm[keep]])
    np.savetxt(path, rows, fmt=["%.1f", "%.3f"], delimiter=",", header=TWO_TONE_HEADER, comments="")
    return Path(path)
