"""Parameters of the behavioural model from the transistors' ac and transient runs."""

import dataclasses
import math

import numpy as np
from scipy.optimize import least_squares

# model card parameters, in the order of the .model line
PARAMETERS = ("gain", "gain0", "gain1", "gain2", "gain3", "gain4", "gain5",
              "f_hp", "f_0", "q", "f_z", "delay", "k3", "rcm", "cin", "vocm", "rout", "cout")


class FitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Response:
    gain: float
    f_hp: float
    f_0: float
    q: float
    f_z: float
    delay: float
    rms_error_db: float


def core_response(frequency, gain, f_hp, f_0, q, f_z, delay):
    """The model's gain from the input pins to its output stage.

    A first-order high-pass for the servo, then for each of the two cells a pole
    pair and the Cs zero, then the delay as a second-order all-pass.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f_0
    high_pass = (s / (2 * np.pi * f_hp)) / (1 + s / (2 * np.pi * f_hp))
    cell = (1 + s / (2 * np.pi * f_z)) / (1 + s / (q * w0) + (s / w0) ** 2)
    all_pass = (1 - s * delay / 2 + (s * delay) ** 2 / 12) / (1 + s * delay / 2 + (s * delay) ** 2 / 12)
    return gain * high_pass * cell ** 2 * all_pass


def output_stage(frequency, rout, cout, load):
    """vod over the stage's own voltage, with rout and cout on each side and the load's admittance a side."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 + rout * (s * cout + np.asarray(load)))


def fit_response(frequency, response, band=(1e6, 1e9)):
    """Gain, pole pair, zero and delay fitted to a complex response over band; the servo corner below it.

    The servo's corner is where the gain, rising from low frequency, first comes
    within 3 dB of its value at the bottom of the band. The fit leaves out the
    poles above the band, which the delay stands for.
    """
    frequency, response = _checked_pair(frequency, response, "response")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} points between {band[0]:g} and {band[1]:g} Hz")

    # servo corner
    mid = abs(response[np.argmax(inside)])
    below = np.flatnonzero((frequency < band[0]) & (np.abs(response) >= mid / math.sqrt(2)))
    if below.size == 0 or below[0] == 0:
        raise FitError("the gain does not rise through its -3 dB point below the band")
    k = below[0]
    levels = 20 * np.log10(np.abs(response[k - 1:k + 1]) / mid) + 3.0103
    f_hp = float(np.exp(np.interp(0, levels, np.log(frequency[k - 1:k + 1]))))

    # band: the start values suit a flat amplifier with its -3 dB point inside the band
    frequency, response = frequency[inside], response[inside]
    edge = frequency[np.flatnonzero(np.abs(response) < mid / math.sqrt(2))]
    f_bw = float(edge[0]) if edge.size else float(frequency[-1])

    def residual(logs):
        with np.errstate(all="ignore"):
            gain, f_0, q, f_z, delay = np.exp(logs)
            ratio = np.log(core_response(frequency, gain, f_hp, f_0, q, f_z, delay) / response)
        # a step far outside the range gives a large, finite residual
        return np.nan_to_num(np.concatenate([ratio.real, ratio.imag]), nan=1e3, posinf=1e3, neginf=-1e3)

    best = None
    for f_0, q, f_z in ((f_bw, 0.7, 2 * f_bw), (1.5 * f_bw, 1.0, f_bw), (f_bw, 0.6, 4 * f_bw)):
        done = least_squares(residual, np.log([mid, f_0, q, f_z, 0.1 / f_bw]), method="lm", max_nfev=4000)
        if done.success and (best is None or done.cost < best.cost):
            best = done
    if best is None:
        raise FitError("the fit did not converge")
    gain, f_0, q, f_z, delay = np.exp(best.x)
    error = 20 * np.log10(np.abs(core_response(frequency, gain, f_hp, f_0, q, f_z, delay) / response))
    return Response(float(gain), f_hp, float(f_0), float(q), float(f_z), float(delay), float(np.sqrt(np.mean(error ** 2))))


def code_gain(frequency, response, shape, band=(1e6, 300e6)):
    """The gain that best scales a fitted shape onto the response of another gain code.

    The shape is the code-6 fit with unit gain; the gain is the geometric mean of
    |response| / |shape| over band, which is the least-squares fit in dB.
    """
    frequency, response = _checked_pair(frequency, response, "response")
    _, shape = _checked_pair(frequency, shape, "shape")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} points between {band[0]:g} and {band[1]:g} Hz")
    magnitude, reference = np.abs(response[inside]), np.abs(shape[inside])
    if np.any(magnitude <= 0) or np.any(reference <= 0):
        raise FitError("a response or shape of zero in the band")
    return float(np.exp(np.mean(np.log(magnitude / reference))))


def shunt_rc(frequency, admittance, band):
    """(R, C) of a parallel RC fitted to an admittance over band = (f_low, f_high)."""
    frequency, admittance = _checked_pair(frequency, admittance, "admittance")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two points between {band[0]:g} and {band[1]:g} Hz")
    conductance = float(np.mean(admittance[inside].real))
    omega = 2 * np.pi * frequency[inside]
    capacitance = float(np.sum(omega * admittance[inside].imag) / np.sum(omega ** 2))
    if conductance <= 0:
        raise FitError(f"conductance {conductance:g} S is not positive")
    if capacitance < 0:
        raise FitError(f"capacitance {capacitance:g} F is negative")
    return 1 / conductance, capacitance


def third_order(hd3_dbc, vout_pp, stage_fundamental, stage_third):
    """k3 of vd - k3 vd^3 ahead of the output stage, for a measured HD3 at the output.

    For vd - k3 vd^3 driven at amplitude A, with u = k3 A^2, the fundamental is
    A (1 - 3u/4) and the third harmonic A u / 4, so their ratio r at the stage's
    input gives u = 4r / (1 + 3r) exactly. The output stage passes the fundamental
    and the harmonic with the gains given. The sign is taken as compressive.
    """
    if not math.isfinite(hd3_dbc) or not math.isfinite(vout_pp) or vout_pp <= 0:
        raise FitError(f"no usable HD3 ({hd3_dbc}) at {vout_pp} Vpp")
    fundamental, third = abs(stage_fundamental), abs(stage_third)
    if fundamental <= 0 or third <= 0:
        raise FitError("the output stage passes no signal")
    ratio = 10 ** (hd3_dbc / 20) * fundamental / third
    u = 4 * ratio / (1 + 3 * ratio)
    amplitude = vout_pp / 2 / fundamental / (1 - 3 * u / 4)
    return u / amplitude ** 2


def model_card(name, values):
    """A .model line for the compiled model, every parameter given."""
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    bad = [key for key in PARAMETERS if not math.isfinite(values[key])]
    if bad:
        raise FitError(f"{', '.join(bad)} not finite")
    return f".model {name} postamp " + " ".join(f"{key}={values[key]:.6g}" for key in PARAMETERS)


def _checked_pair(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise FitError(f"{what}: frequency and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: a value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{what}: frequency must be positive and rising")
    return frequency, values
