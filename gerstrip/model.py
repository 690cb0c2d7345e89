# Channel model

from dataclasses import dataclass
from math import erfc

import numpy as np

ELECTRON_FC = 1.602176634e-4
TALBOT_NODES = 24
# Fit the preamplifier where the crosstalk is set. Below 1 MHz the bias lines bend its gain, and
# above 100 MHz the follower and cascode poles do, so Kv here is not the DC gain and tau_p0 is not
# Kv over the unity-gain frequency. Taking those two instead (210 and 2.19 GHz at tt) reads 10.9 %
# crosstalk against 8.7 % on transistors.
CROSSTALK_BAND_HZ = (1e6, 100e6)


class ModelError(ValueError):
    pass


@dataclass
class Preamp:
    """Preamplifier as the reference ABCD input impedance model sees it."""
    rf: float
    tau_f: float
    kv: float
    tau_p0: float
    cin: float = 0.0

    @property
    def cf(self):
        return self.tau_f / self.rf


@dataclass
class Sensor:
    backplane: float = 4e-12
    interstrip: float = 7e-12


@dataclass
class Peak:
    value: float
    time: float


def input_impedance(s, preamp):
    """Zin = RF (1 + s tau_p0) / (Kv (1 + s tau_f))."""
    return preamp.rf * (1 + s * preamp.tau_p0) / (preamp.kv * (1 + s * preamp.tau_f))


def feedback_impedance(s, preamp):
    return preamp.rf / (1 + s * preamp.tau_f)


# Reference form

def reference_shaper(s, tau_f=10e-9, tau_i=4e-9):
    """T = tau_f / (1 + s tau_f)^2 / (1 + s tau_i)^2, the reference channel per unit charge."""
    return tau_f / (1 + s * tau_f) ** 2 / (1 + s * tau_i) ** 2


def reference_currents(s, preamp, sensor):
    """Hit and neighbour currents of the reference, each neighbour seen as Zin behind c_is."""
    zin = input_impedance(s, preamp)
    load = sensor.backplane + 2 * sensor.interstrip
    u_in = zin / (1 + s * load * zin)
    hit = u_in / zin
    neighbour = u_in / (zin + 1 / (s * sensor.interstrip))
    return hit, neighbour


# Three-strip node equations

def strip_currents(s, preamp, sensor, left=None, right=None):
    """Currents into the left, hit and right preamplifiers for unit charge into the hit strip.

    Every strip has its backplane capacitance, the preamplifier's input capacitance and its own Zin
    to ground, and couples to each neighbour through the interstrip capacitance. The outer strips
    see one more interstrip capacitance to ground, the next strip out held at AC ground.
    """
    s = np.asarray(s, dtype=complex)
    preamps = (left or preamp, preamp, right or preamp)
    coupling = s * sensor.interstrip
    own = [s * (sensor.backplane + amp.cin) + 2 * coupling + 1 / input_impedance(s, amp)
           for amp in preamps]

    # Eliminate the neighbours from the hit strip's node equation
    hit = 1 / (own[1] - coupling ** 2 / own[0] - coupling ** 2 / own[2])
    voltages = (coupling * hit / own[0], hit, coupling * hit / own[2])
    return np.stack([voltage / input_impedance(s, amp) for voltage, amp in zip(voltages, preamps)],
                    axis=-1)


# Inverse Laplace transform

def inverse_laplace(transform, times, nodes=TALBOT_NODES):
    """f(t) from F(s) by the fixed Talbot contour (Abate and Valko, 2004)."""
    times = np.asarray(times, dtype=float)
    if np.any(times <= 0):
        raise ModelError("the inverse transform needs times after zero")
    t = times[:, None]
    r = 2 * nodes / (5 * t)
    theta = np.arange(1, nodes)[None, :] * np.pi / nodes
    cotangent = 1 / np.tan(theta)
    s = r * theta * (cotangent + 1j)
    slope = theta + (theta * cotangent - 1) * cotangent
    total = 0.5 * (np.exp(r * t) * transform(r + 0j)).real
    total = total + np.sum((np.exp(t * s) * transform(s) * (1 + 1j * slope)).real, axis=1,
                           keepdims=True)
    return (r / nodes * total)[:, 0]


def peak(times, values):
    """Largest absolute excursion, refined by a parabola through its neighbours."""
    values = np.asarray(values)
    index = int(np.argmax(np.abs(values)))
    if 0 < index < len(values) - 1:
        before, at, after = values[index - 1:index + 2]
        curvature = before - 2 * at + after
        if curvature != 0:
            shift = 0.5 * (before - after) / curvature
            step = times[index + 1] - times[index]
            return Peak(float(at - 0.25 * (before - after) * shift), float(times[index] + shift * step))
    return Peak(float(values[index]), float(times[index]))


def crosstalk(hit, left, right):
    """Larger neighbour excursion over the hit's, in percent, and that neighbour's peak."""
    if hit.value == 0:
        raise ModelError("the hit channel has no peak")
    neighbour = max(left, right, key=lambda excursion: abs(excursion.value))
    return 100 * abs(neighbour.value) / abs(hit.value), neighbour


def pulse_response(transform, times, pulse=None):
    """Response to a delta, or to a sampled charge pulse on the same uniform grid."""
    impulse = inverse_laplace(transform, times)
    if pulse is None:
        return impulse
    step = times[1] - times[0]

    # Convolve with the pulse's nonzero samples only, to keep the sum short
    nonzero = np.flatnonzero(pulse)
    if nonzero.size == 0:
        raise ModelError("the charge pulse is zero everywhere")
    start = nonzero[0]
    shape = pulse[start:nonzero[-1] + 1]
    response = np.zeros(len(times))
    response[start:] = np.convolve(impulse, shape, mode="full")[:len(times) - start]
    return response * step


# Fits in the crosstalk band

def _band(frequency, low, high):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"need four or more points between {low:.3g} and {high:.3g} Hz")
    return inside


def _linear_fit(columns, target, weights):
    matrix = np.stack(columns, axis=-1) * weights[:, None]
    target = target * weights
    stacked = np.concatenate([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(stacked, rhs, rcond=None)
    return solution


def fit_open_loop(frequency, gain, band=CROSSTALK_BAND_HZ):
    """Kv and tau_p0 from A = Kv / (1 + s tau_p0), fitted as 1/A = 1/Kv + s tau_p0/Kv."""
    inside = _band(frequency, *band)
    s = 2j * np.pi * np.asarray(frequency)[inside]
    inverse = 1 / np.asarray(gain)[inside]
    conductance, slope = _linear_fit([np.ones_like(s), s], inverse, 1 / np.abs(inverse))
    if conductance <= 0 or slope <= 0:
        raise ModelError(f"open-loop gain does not fit one pole (1/Kv {conductance:.3g}, "
                         f"tau_p0/Kv {slope:.3g} s)")
    return 1 / conductance, slope / conductance


def fit_feedback(frequency, impedance, band=CROSSTALK_BAND_HZ):
    """RF and Cf from 1/ZF = 1/RF + s Cf."""
    inside = _band(frequency, *band)
    s = 2j * np.pi * np.asarray(frequency)[inside]
    admittance = 1 / np.asarray(impedance)[inside]
    conductance, capacitance = _linear_fit([np.ones_like(s), s], admittance,
                                           1 / np.abs(admittance))
    if conductance <= 0 or capacitance <= 0:
        raise ModelError("feedback network is not a resistor and a capacitor in parallel")
    return 1 / conductance, capacitance


def fit_capacitance(frequency, admittance, band=CROSSTALK_BAND_HZ):
    inside = _band(frequency, *band)
    s = 2j * np.pi * np.asarray(frequency)[inside]
    (capacitance,) = _linear_fit([s], np.asarray(admittance)[inside], 1 / np.abs(s))
    return capacitance


def fit_poles(frequency, transfer, poles, band):
    """Coefficients of P(s), lowest order first, for H = 1 / P(s), fitted as a polynomial 1/H."""
    inside = _band(frequency, *band)
    scale = 2 * np.pi * np.sqrt(band[0] * band[1])
    s = 2j * np.pi * np.asarray(frequency)[inside] / scale
    inverse = 1 / np.asarray(transfer)[inside]
    coefficients = _linear_fit([s ** order for order in range(poles + 1)], inverse,
                               1 / np.abs(inverse))
    coefficients = coefficients / scale ** np.arange(poles + 1)
    if np.any(np.roots(coefficients[::-1]).real >= 0):
        raise ModelError("the fitted shaper has a pole in the right half-plane")
    return coefficients


def polynomial(s, coefficients):
    return sum(coefficient * s ** order for order, coefficient in enumerate(coefficients))


# Gain, noise, offsets and trim

def gain_per_fc(transform, times, pulse=None):
    """Peak of the response to one femtocoulomb, in the transform's units times 1e-15."""
    return abs(peak(times, pulse_response(transform, times, pulse)).value) * 1e-15


def enc_electrons(output_noise_rms, gain):
    """Equivalent noise charge from the rms noise at the shaper output and the gain per fC."""
    if not output_noise_rms >= 0 or not gain > 0:
        raise ModelError("ENC needs a noise of zero or more and a positive gain")
    return output_noise_rms / gain / ELECTRON_FC


def threshold_spread_fc(offset_rms, gain):
    """Input-referred spread of the threshold from an rms offset at the discriminator input."""
    if not offset_rms >= 0 or not gain > 0:
        raise ModelError("the spread needs an offset of zero or more and a positive gain")
    return offset_rms / gain


def trim_residual_fc(step_fc, noise_fc=0.0):
    """Rms threshold left after trim: the code's rounding and the noise of the measured edge."""
    if not step_fc > 0 or not noise_fc >= 0:
        raise ModelError("the residual needs a positive step and a noise of zero or more")
    return float(np.hypot(step_fc / np.sqrt(12), noise_fc))


# Counting

def counting_loss(rate_hz, resolving_s):
    """Fraction of Poisson hits lost by a paralysable counter, whose dead time each hit restarts."""
    if not rate_hz >= 0 or not resolving_s >= 0:
        raise ModelError("the loss needs a rate and a resolving time of zero or more")
    return float(-np.expm1(-rate_hz * resolving_s))


def noise_count_rate(upcrossings_hz, sigma_fc, threshold_fc):
    """Noise counts a second at a threshold, from Rice's formula for Gaussian noise."""
    if not upcrossings_hz >= 0 or not sigma_fc > 0:
        raise ModelError("the rate needs upcrossings of zero or more and a positive sigma")
    return float(upcrossings_hz * np.exp(-threshold_fc ** 2 / (2 * sigma_fc ** 2)))


def efficiency(charge_fc, sigma_fc, threshold_fc):
    """Fraction of hits of one charge that cross the threshold, with Gaussian noise."""
    if not sigma_fc > 0:
        raise ModelError("the efficiency needs a positive sigma")
    return float(0.5 * erfc((threshold_fc - charge_fc) / (sigma_fc * np.sqrt(2))))
