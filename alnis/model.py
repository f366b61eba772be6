"""Behavioural model of the ALNIS channel, from the differential source EMF e(t) to the output v(t).

    I(s)  = G(s) E(s)                  input buffer and pre-driver, Norton current into the ladder
    X(s)  = Z(s) I(s)                  ladder transimpedance, a1 to a7, with its coupling zeros
    y     = x + c3 x^3 + c5 x^5        output driver compression, static
    V(s)  = A(s) Y(s) + N(s)           output driver gain and pole, then the output noise

G, Z and A are in pole-residue form, H(s) = d + sum r_k / (s - p_k). The polynomial is normalised
to its own slope at zero, and A carries the small-signal gain. N is Gaussian noise shaped to the
`.noise` density of the whole channel.
"""

import math
import warnings
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import lfilter

from alnis import measure


class ModelError(Exception):
    pass


# rational functions

@dataclass
class Rational:
    """H(s) = constant + sum of residues[k] / (s - poles[k]); complex poles appear with their conjugates."""

    poles: np.ndarray
    residues: np.ndarray
    constant: float = 0.0

    def __post_init__(self):
        self.poles = np.asarray(self.poles, dtype=complex)
        self.residues = np.asarray(self.residues, dtype=complex)
        if self.poles.shape != self.residues.shape:
            raise ModelError(f"{len(self.poles)} poles but {len(self.residues)} residues")
        if np.any(self.poles.real >= 0):
            raise ModelError("a pole lies on or right of the imaginary axis, the function is not stable")

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.constant + np.sum(self.residues[:, None] / (s[None, :] - self.poles[:, None]), axis=0)

    @property
    def dc_gain(self):
        return float(np.real(self.constant - np.sum(self.residues / self.poles)))

    def numerator(self):
        """Coefficients of N(s) in H(s) = N(s) / prod(s - p), highest power first."""
        numerator = self.constant * np.poly(self.poles)
        for index, residue in enumerate(self.residues):
            numerator = np.polyadd(numerator, residue * np.poly(np.delete(self.poles, index)))
        return numerator

    def zeros(self):
        # scale to 1e11 rad/s, or the numerator's coefficients span too many decades for np.roots
        scale = 1e11
        scaled = Rational(self.poles / scale, self.residues / scale, self.constant)
        numerator = np.trim_zeros(scaled.numerator(), "f")
        if len(numerator) < 2:
            return np.array([], dtype=complex)
        return np.roots(numerator) * scale

    def simulate(self, step, signal):
        """Response to a signal sampled every step seconds and linear between samples.

        Each mode x' = p x + u is advanced exactly under a first-order hold, and the run starts
        settled at the first sample.
        """
        signal = np.asarray(signal, dtype=float)
        start = signal[0]
        moved = signal - start
        output = np.full(len(signal), self.dc_gain * start) + self.constant * moved
        for pole, residue in zip(self.poles, self.residues):
            decay = np.exp(pole * step)
            late = (decay - 1.0 - pole * step) / (pole * pole * step)
            early = (decay - 1.0) / pole - late
            state = lfilter([late, early], [1.0, -decay], moved)
            output += np.real(residue * state)
        return output

    def step_response(self, time):
        """Response to a unit step at t = 0 with a zero rise time."""
        time = np.asarray(time, dtype=float)
        terms = (self.residues[:, None] / self.poles[:, None]) * (np.exp(np.outer(self.poles, time)) - 1.0)
        return self.constant + np.real(np.sum(terms, axis=0))


def _full_poles(poles, residues):
    full_poles, full_residues = [], []
    for pole, residue in zip(poles, residues):
        if pole.imag != 0:
            full_poles += [pole, np.conj(pole)]
            full_residues += [residue, np.conj(residue)]
        else:
            full_poles.append(pole.real)
            full_residues.append(residue.real)
    return np.array(full_poles, dtype=complex), np.array(full_residues, dtype=complex)


def fit_rational(frequency, response, real_poles, complex_poles, constant=False, spacing="log"):
    """Vector fit of a sampled transfer function; returns the Rational and its largest error.

    The error is the largest magnitude of fit less data, as a share of the data's largest magnitude.
    """
    import skrf
    from skrf.vectorFitting import VectorFitting

    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) != len(response):
        raise ModelError(f"{len(frequency)} frequencies but {len(response)} response points")
    if len(frequency) < 2 * (real_poles + 2 * complex_poles) + 2:
        raise ModelError(f"{len(frequency)} points are too few for {real_poles + 2 * complex_poles} poles")
    if not np.all(np.isfinite(response)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("the sweep is not finite, positive and rising")

    # fit at a peak of 0.5, because at 1 the fitter's passivity check (meant for S-parameters) meets a singular matrix
    scale = 2.0 * float(np.max(np.abs(response)))
    if scale == 0:
        raise ModelError("the response is zero")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=(response / scale).reshape(-1, 1, 1))
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing=spacing,
                              fit_constant=constant, fit_proportional=False)
        except (np.linalg.LinAlgError, ValueError) as error:
            raise ModelError(f"the vector fit failed ({error})") from error
    poles, residues = _full_poles(fitter.poles, fitter.residues[0])
    rational = Rational(poles, residues * scale, float(np.real(fitter.constant_coeff[0])) * scale if constant else 0.0)
    error = 2.0 * float(np.max(np.abs(rational.response(frequency) - response)) / scale)
    if not math.isfinite(error):
        raise ModelError("the fit is not finite")
    return rational, error


def coupling_zeros(rational, fmax):
    """Real-axis zero pair and the notch closest to the imaginary axis, each as s / 2 pi in Hz.

    Zeros that sit within 5% of a pole cancel it and are skipped, and so is anything beyond fmax.
    """
    zeros = rational.zeros()
    limit = 2 * math.pi * fmax
    kept = [zero for zero in zeros
            if abs(zero) < limit and np.min(np.abs(rational.poles - zero)) > 0.05 * abs(zero)]
    real = [zero.real for zero in kept if abs(zero.imag) < 1e-6 * abs(zero)]
    right = sorted(value for value in real if value > 0)
    if not right:
        raise ModelError("the fit has no right-half-plane real zero below the fit's top frequency")
    positive = right[0]
    left = [value for value in real if value < 0]
    if not left:
        raise ModelError("the fit has no left-half-plane partner of the real zero")
    negative = min(left, key=lambda value: abs(abs(value) - positive))
    notches = [zero for zero in kept if zero.imag > 1e-6 * abs(zero)]
    if not notches:
        raise ModelError("the fit has no complex zero pair below the fit's top frequency")
    notch = min(notches, key=lambda zero: abs(zero.real) / zero.imag)
    hertz = 1.0 / (2 * math.pi)
    return {"zero_pos_hz": positive * hertz, "zero_neg_hz": negative * hertz,
            "notch_hz": notch.imag * hertz, "notch_sigma_hz": notch.real * hertz}


def step_undershoot(rational, span=3e-9, step=0.05e-12):
    """Undershoot of the unit step response, % of the settled value at the end of span."""
    time = np.arange(0.0, span, step)
    response = rational.step_response(time)
    final = float(np.mean(response[time > 0.8 * span]))
    if final == 0:
        raise ModelError("the step response settles at zero")
    normal = response / final
    half = int(np.argmax(normal >= 0.5))
    if normal[half] < 0.5:
        raise ModelError("the step response never reaches half its final value")
    return 100.0 * max(0.0, float(-np.min(normal[: half + 1])))


# compression

def fit_odd_polynomial(x, y, order=5):
    """Least-squares y = a1 x + a3 x^3 + ... up to x^order; returns [a1, a3, ...]."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if order < 1 or order % 2 == 0:
        raise ModelError(f"the order must be odd and positive, not {order}")
    terms = (order + 1) // 2
    if len(x) != len(y) or len(x) < 2 * terms:
        raise ModelError(f"{len(x)} sweep points are too few for {terms} odd terms")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the sweep holds values that are not finite")
    span = float(np.max(np.abs(x)))
    if span == 0:
        raise ModelError("the sweep does not move")

    basis = np.column_stack([(x / span) ** (2 * k + 1) for k in range(terms)])
    scaled, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return np.array([scaled[k] / span ** (2 * k + 1) for k in range(terms)])


def odd_polynomial(coefficients, x):
    x = np.asarray(x, dtype=float)
    return sum(coefficient * x ** (2 * k + 1) for k, coefficient in enumerate(coefficients))


def hd3_dbc(coefficients, amplitude):
    """Third harmonic of a tone of the given amplitude through the odd polynomial, dBc."""
    a1 = coefficients[0]
    a3 = coefficients[1] if len(coefficients) > 1 else 0.0
    a5 = coefficients[2] if len(coefficients) > 2 else 0.0
    first = a1 * amplitude + 0.75 * a3 * amplitude ** 3 + 0.625 * a5 * amplitude ** 5
    third = 0.25 * a3 * amplitude ** 3 + 0.3125 * a5 * amplitude ** 5
    if first == 0 or third == 0:
        raise ModelError("the polynomial gives no fundamental or no third harmonic")
    return 20.0 * math.log10(abs(third / first))


# noise

def integrated_rms(frequency, density, low=None, high=None):
    """rms of a one-sided noise density (V/sqrt(Hz)) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum needs rising frequencies, one density each")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise density is negative or not finite")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise ModelError(f"{low:.4g} to {high:.4g} Hz is not inside the spectrum's {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def noise_samples(frequency, density, count, step, seed):
    """Gaussian noise sampled every step seconds whose one-sided density follows the spectrum.

    Outside the spectrum's frequency range the density is taken as zero.
    """
    if count < 2 or step <= 0:
        raise ModelError("noise needs two samples or more and a positive step")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    integrated_rms(frequency, density)
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    shape = np.interp(bins, frequency, density, left=0.0, right=0.0)

    # unit-variance white noise has a one-sided power density of 2 step
    return np.fft.irfft(np.fft.rfft(white) * shape / math.sqrt(2.0 * step), count)


# patterns

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), seed all ones."""
    if order not in TAPS:
        raise ModelError(f"no PRBS of order {order}, only {sorted(TAPS)}")
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = mask
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def nrz(bits, amplitude, ui, ramp, step):
    """NRZ waveform of +-amplitude with linear edges of the given ramp centred on each bit boundary."""
    levels = amplitude * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    time = np.arange(int(round(len(bits) * ui / step))) * step
    index = np.minimum((time / ui).astype(int), len(bits) - 1)
    signal = levels[index].copy()
    previous = levels[np.maximum(index - 1, 0)]
    into = time - index * ui
    following = levels[np.minimum(index + 1, len(bits) - 1)]

    # edges centred on the bit boundaries
    rising = into < ramp / 2
    signal[rising] = previous[rising] + (levels[index][rising] - previous[rising]) * (0.5 + into[rising] / ramp)
    falling = into > ui - ramp / 2
    signal[falling] = levels[index][falling] + (following[falling] - levels[index][falling]) * (into[falling] - (ui - ramp / 2)) / ramp
    signal[0] = levels[0]
    return time, signal


def pulse(time, low, high, delay, rise, fall, width, period):
    """The ngspice pulse source."""
    phase = np.mod(np.asarray(time, dtype=float) - delay, period)
    phase[np.asarray(time) < delay] = -1.0
    value = np.full(len(phase), low, dtype=float)
    up = (phase >= 0) & (phase < rise)
    value[up] = low + (high - low) * phase[up] / rise
    value[(phase >= rise) & (phase < rise + width)] = high
    down = (phase >= rise + width) & (phase < rise + width + fall)
    value[down] = high - (high - low) * (phase[down] - rise - width) / fall
    return value


# the channel

@dataclass
class Channel:
    front: Rational
    ladder: Rational
    compression: np.ndarray
    driver: Rational
    noise_frequency: np.ndarray = field(default_factory=lambda: np.array([]))
    noise_density: np.ndarray = field(default_factory=lambda: np.array([]))

    def ladder_voltage(self, step, source):
        return self.ladder.simulate(step, self.front.simulate(step, source))

    def compress(self, x):
        coefficients = np.asarray(self.compression, dtype=float)
        return odd_polynomial(coefficients / coefficients[0], x)

    def output(self, step, source, seed=None):
        output = self.driver.simulate(step, self.compress(self.ladder_voltage(step, source)))
        if seed is not None:
            output = output + noise_samples(self.noise_frequency, self.noise_density, len(output), step, seed)
        return output

    def small_signal(self, frequency):
        """Differential output over source EMF at small signal."""
        return self.front.response(frequency) * self.ladder.response(frequency) * self.driver.response(frequency)

    def eye(self, order, bits, step=1e-12, amplitude=0.4, ui=100e-12, ramp=25e-12, skip_bits=127, seed=None):
        time, source = nrz(prbs(order, bits), amplitude, ui, ramp, step)
        output = self.output(step, source, seed)
        return time, output, measure.eye_figures(time, output, ui=ui, skip=skip_bits * ui)
