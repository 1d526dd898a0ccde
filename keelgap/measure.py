# Reference figures

from typing import NamedTuple

import numpy as np

KELVIN = 273.15


class Curvature(NamedTuple):
    a: float
    b: float
    c: float
    t_inf_k: float

    @property
    def t_inf_c(self):
        return self.t_inf_k - KELVIN


class TrimChoice(NamedTuple):
    code: int
    qualified: bool


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return array


def _pair(x_name, x_values, y_name, y_values, least):
    x = _finite(x_name, x_values)
    y = _finite(y_name, y_values)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} values but {y_name} has {y.size}")
    if x.size < least:
        raise ValueError(f"at least {least} points are needed, got {x.size}")
    return x, y


def box_tc_ppm(temps_c, values):
    """Box-method temperature coefficient in ppm/C."""
    temps, values = _pair("temps_c", temps_c, "values", values, 2)
    span = temps.max() - temps.min()
    if span <= 0:
        raise ValueError("the temperatures span no range")
    mean = values.mean()
    if mean == 0:
        raise ValueError("the values average to zero")
    return float((values.max() - values.min()) / (abs(mean) * span) * 1e6)


def fit_curvature(temps_c, values, t0_k=300.15):
    """Least-squares fit of V = a + b*T + c*T*ln(T0/T), T in kelvin."""
    temps, values = _pair("temps_c", temps_c, "values", values, 3)
    if np.unique(temps).size < 3:
        raise ValueError("the fit needs at least three distinct temperatures")
    kelvin = temps + KELVIN
    if np.any(kelvin <= 0):
        raise ValueError("a temperature lies at or below absolute zero")
    design = np.column_stack([np.ones_like(kelvin), kelvin, kelvin * np.log(t0_k / kelvin)])
    (a, b, c), *_ = np.linalg.lstsq(design, values, rcond=None)

    # Solve dV/dT = b + c*(ln(T0/T) - 1) = 0 for the inflection. Equation 36 of
    # "Explicit Characterization of Bandgap References" drops the -1, which is wrong.
    t_inf = t0_k * np.exp(b / c - 1) if c != 0 else np.nan
    return Curvature(float(a), float(b), float(c), float(t_inf))


def choose_trim(codes, vout_1v2, vout_0v9, tc_1v2, nominal_1v2=1.2, nominal_0v9=0.9, window_pct=0.4):
    """Trim code with the least 1.2 V box TC among codes within the window on both ranges."""
    codes = np.asarray(codes)
    vout_1v2 = _finite("vout_1v2", vout_1v2)
    vout_0v9 = _finite("vout_0v9", vout_0v9)
    tc_1v2 = _finite("tc_1v2", tc_1v2)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no trim codes given")
    if not (codes.size == vout_1v2.size == vout_0v9.size == tc_1v2.size):
        raise ValueError("codes, outputs and TCs differ in length")
    if np.unique(codes).size != codes.size:
        raise ValueError("a trim code is given twice")

    error_1v2 = np.abs(vout_1v2 / nominal_1v2 - 1) * 100
    error_0v9 = np.abs(vout_0v9 / nominal_0v9 - 1) * 100
    inside = (error_1v2 <= window_pct) & (error_0v9 <= window_pct)

    # Break ties on error, then on code, so that input order never matters
    if inside.any():
        ranked = sorted(zip(tc_1v2[inside], error_1v2[inside], codes[inside]))
        return TrimChoice(int(ranked[0][2]), True)
    ranked = sorted(zip(error_1v2, codes))
    return TrimChoice(int(ranked[0][1]), False)


def _increasing(freqs):
    if freqs.size > 1 and np.any(np.diff(freqs) <= 0):
        raise ValueError("the frequencies do not increase")
    if freqs[0] <= 0:
        raise ValueError("the frequencies must be positive")


def _snap(frequency, freqs, tolerance=1e-6):
    # Take a frequency a rounding error beyond the data as its end point,
    # because wrdata keeps nine digits of the sweep's own end frequencies
    for end in (freqs[0], freqs[-1]):
        if abs(frequency - end) <= tolerance * end:
            return float(end)
    return frequency


def psrr_db(freqs, response, at_hz):
    """PSRR in dB at one frequency, from vout per volt of supply ripple."""
    freqs = _finite("freqs", freqs)
    magnitude = np.abs(np.asarray(response))
    if magnitude.shape != freqs.shape:
        raise ValueError("freqs and response differ in length")
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("response holds a value that is not a finite number")
    _increasing(freqs)
    at_hz = _snap(at_hz, freqs)
    if not freqs[0] <= at_hz <= freqs[-1]:
        raise ValueError(f"{at_hz} Hz lies outside the data ({freqs[0]} to {freqs[-1]} Hz)")
    if np.any(magnitude <= 0):
        raise ValueError("response is zero at some frequency")

    gain_db = 20 * np.log10(magnitude)
    return float(-np.interp(np.log10(at_hz), np.log10(freqs), gain_db))


def _power_at(freqs, power, at_hz):
    # Interpolate log power in log frequency where both ends are positive
    index = int(np.clip(np.searchsorted(freqs, at_hz) - 1, 0, freqs.size - 2))
    f1, f2 = freqs[index], freqs[index + 1]
    p1, p2 = power[index], power[index + 1]
    if p1 > 0 and p2 > 0:
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        return float(p1 * (at_hz / f1) ** slope)
    return float(p1 + (p2 - p1) * (at_hz - f1) / (f2 - f1))


def _segment(f1, f2, p1, p2):
    # Integrate each segment as a power law, exact for white and 1/f spectra
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    slope = np.log(p2 / p1) / np.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * np.log(f2 / f1)
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def integrated_noise_vrms(freqs, density, f_low, f_high):
    """RMS noise over a band from a spectral density in V/sqrt(Hz)."""
    freqs, density = _pair("freqs", freqs, "density", density, 2)
    _increasing(freqs)
    if np.any(density < 0):
        raise ValueError("density is negative at some frequency")
    if not f_low < f_high:
        raise ValueError("the band is empty")
    f_low, f_high = _snap(f_low, freqs), _snap(f_high, freqs)
    if f_low < freqs[0] or f_high > freqs[-1]:
        raise ValueError(f"the band {f_low} to {f_high} Hz lies outside the data ({freqs[0]} to {freqs[-1]} Hz)")

    power = density ** 2
    inner = (freqs > f_low) & (freqs < f_high)
    band_freqs = np.concatenate([[f_low], freqs[inner], [f_high]])
    band_power = np.concatenate([[_power_at(freqs, power, f_low)], power[inner], [_power_at(freqs, power, f_high)]])
    total = sum(_segment(band_freqs[k], band_freqs[k + 1], band_power[k], band_power[k + 1])
                for k in range(band_freqs.size - 1))
    return float(np.sqrt(total))
