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


class Floor(NamedTuple):
    psrr_db: float
    at_hz: float


class Edge(NamedTuple):
    start_s: float
    rising: bool
    excursion_v: float
    settle_s: float
    settled: bool


def _finite(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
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


def _gain_db(freqs, response):
    freqs = _finite("freqs", freqs)
    try:
        magnitude = np.abs(np.asarray(response, dtype=complex))
    except (TypeError, ValueError):
        raise ValueError("response holds a value that is not a number") from None
    if magnitude.shape != freqs.shape:
        raise ValueError("freqs and response differ in length")
    if freqs.size == 0:
        raise ValueError("no frequencies given")
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("response holds a value that is not a finite number")
    _increasing(freqs)
    if np.any(magnitude <= 0):
        raise ValueError("response is zero at some frequency")
    return freqs, 20 * np.log10(magnitude)


def psrr_db(freqs, response, at_hz):
    """PSRR in dB at one frequency, from vout per volt of supply ripple."""
    freqs, gain_db = _gain_db(freqs, response)
    at_hz = _snap(at_hz, freqs)
    if not freqs[0] <= at_hz <= freqs[-1]:
        raise ValueError(f"{at_hz} Hz lies outside the data ({freqs[0]} to {freqs[-1]} Hz)")
    return float(-np.interp(np.log10(at_hz), np.log10(freqs), gain_db))


def psrr_floor(freqs, response, f_low, f_high):
    """Least PSRR in dB over a band, and the frequency where it lies."""
    freqs, gain_db = _gain_db(freqs, response)
    if not f_low < f_high:
        raise ValueError("the band is empty")
    f_low, f_high = _snap(f_low, freqs), _snap(f_high, freqs)
    if f_low < freqs[0] or f_high > freqs[-1]:
        raise ValueError(f"the band {f_low} to {f_high} Hz lies outside the data ({freqs[0]} to {freqs[-1]} Hz)")

    log_freqs = np.log10(freqs)
    ends = np.log10([f_low, f_high])
    end_db = np.interp(ends, log_freqs, gain_db)
    inner = np.flatnonzero((freqs > f_low) & (freqs < f_high))
    if not inner.size or gain_db[inner].max() <= end_db.max():
        worst = int(np.argmax(end_db))
        return Floor(float(-end_db[worst]), float(10 ** ends[worst]))

    # Fit 1/|H|^2 through the worst point and its neighbours as a quadratic in f^2, which
    # is exact for a second-order resonance and finds its peak between the sampled points
    worst = int(inner[np.argmax(gain_db[inner])])
    squared = (freqs[worst - 1:worst + 2] / freqs[worst]) ** 2 - 1
    curve = np.polyfit(squared, 10 ** (-gain_db[worst - 1:worst + 2] / 10), 2)
    vertex = 0.0
    if curve[0] > 0:
        low = max(squared[0], (f_low / freqs[worst]) ** 2 - 1)
        high = min(squared[2], (f_high / freqs[worst]) ** 2 - 1)
        vertex = float(np.clip(-curve[1] / (2 * curve[0]), low, high))
    least = float(np.polyval(curve, vertex))
    if least <= 0:
        return Floor(float(-gain_db[worst]), float(freqs[worst]))
    return Floor(10 * np.log10(least), float(freqs[worst] * np.sqrt(1 + vertex)))


def step_edges(time, stimulus, vout, band):
    """Each edge of a stepped stimulus, with the output's largest excursion from its value at the
    edge's start and the time from that start until it stays within band of the state's last value."""
    time, stimulus = _pair("time", time, "stimulus", stimulus, 3)
    _, vout = _pair("time", time, "vout", vout, 3)
    if np.any(np.diff(time) <= 0):
        raise ValueError("the times do not increase")
    if not (np.isfinite(band) and band > 0):
        raise ValueError("the settling band must be a positive number")
    swing = stimulus.max() - stimulus.min()
    if swing <= 0:
        raise ValueError("the stimulus never steps")

    # An edge is a run of samples where the stimulus moves, and its state lasts until the next edge
    moving = np.abs(np.diff(stimulus)) > 1e-6 * swing
    starts = np.flatnonzero(moving & ~np.concatenate([[False], moving[:-1]]))
    stops = [*starts[1:], time.size - 1]

    edges = []
    for start, stop in zip(starts, stops):
        window = slice(start, stop + 1)
        times, values = time[window], vout[window]
        excursion = float(np.max(np.abs(values - values[0])))
        distance = np.abs(values - values[-1])
        outside = np.flatnonzero(distance > band)
        settle = 0.0
        if outside.size:
            k = outside[-1]
            entry = times[k] + (times[k + 1] - times[k]) * (distance[k] - band) / (distance[k] - distance[k + 1])
            settle = float(entry - times[0])

        # Call a state unsettled when its last tenth still spans more than the band
        tail = values[times >= times[-1] - 0.1 * (times[-1] - times[0])]
        settled = bool(np.ptp(tail) <= band)
        rising = bool(stimulus[stop] > stimulus[start])
        edges.append(Edge(float(times[0]), rising, excursion, settle, settled))
    return edges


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
