# Reference model of error and noise

from typing import NamedTuple

import numpy as np

from keelgap.measure import KELVIN, Curvature, TrimChoice, box_tc_ppm, choose_trim, fit_curvature, integrated_noise_vrms

T0_K = 27.0 + KELVIN
NOMINAL = {1: 1.2, 0: 0.9}
WINDOW_PCT = 0.4
NOISE_BAND_HZ = (10.0, 100e3)


# Core

def core_voltage(a, b, c, temps_c, t0_k=T0_K):
    """V_REF = a + b*T + c*T*ln(T0/T), T in kelvin."""
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    return a + b * kelvin + c * kelvin * np.log(t0_k / kelvin)


def inflection_k(b, c, t0_k=T0_K):
    """T_INF = T0*exp(b/c - 1), where dV/dT = b + c*(ln(T0/T) - 1) is zero."""
    if c == 0:
        raise ValueError("a core with no curvature has no inflection")
    return float(t0_k * np.exp(b / c - 1))


def quadratic(points, values):
    """Coefficients of the parabola through three points, highest power first."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.shape != (3,) or values.shape != (3,):
        raise ValueError("a parabola needs exactly three points")
    if np.unique(points).size != 3:
        raise ValueError("the three points must differ")
    return np.polyfit(points, values, 2)


class CoreModel:
    """a, b and c fitted at three codes, each quadratic in code between them."""

    def __init__(self, fits):
        if len(fits) != 3:
            raise ValueError(f"the core model needs fits at three codes, got {len(fits)}")
        self.fits = dict(sorted(fits.items()))
        codes = list(self.fits)
        self._a = quadratic(codes, [fit.a for fit in self.fits.values()])
        self._b = quadratic(codes, [fit.b for fit in self.fits.values()])
        self._c = quadratic(codes, [fit.c for fit in self.fits.values()])

    @classmethod
    def from_sweeps(cls, temps_c, sweeps):
        """Fit each code's sweep of the core's output over temperature."""
        return cls({int(code): fit_curvature(temps_c, values) for code, values in sweeps.items()})

    def curvature(self, code):
        a, b, c = (float(np.polyval(part, code)) for part in (self._a, self._b, self._c))
        return Curvature(a, b, c, inflection_k(b, c))

    def voltage(self, code, temps_c):
        a, b, c, _ = self.curvature(code)
        return core_voltage(a, b, c, temps_c)


# Output buffer

class BufferTransfer:
    """Output as offset + gain * input on each range, both linear in temperature between the simulated points."""

    def __init__(self, temps_c, gain, offset):
        self.temps_c = np.asarray(temps_c, dtype=float)
        if self.temps_c.ndim != 1 or self.temps_c.size < 2 or np.any(np.diff(self.temps_c) <= 0):
            raise ValueError("the buffer's temperatures must rise, at least two of them")
        self.gain, self.offset = {}, {}
        for range_high in (1, 0):
            self.gain[range_high] = np.asarray(gain[range_high], dtype=float)
            self.offset[range_high] = np.asarray(offset[range_high], dtype=float)
            if self.gain[range_high].shape != self.temps_c.shape or self.offset[range_high].shape != self.temps_c.shape:
                raise ValueError(f"range {range_high} has a gain or offset at another number of temperatures")

    @classmethod
    def from_points(cls, temps_c, inputs, outputs):
        """Gain and offset from outputs[range][temperature index] at the two inputs."""
        low, high = inputs
        gain, offset = {}, {}
        for range_high in (1, 0):
            points = np.asarray(outputs[range_high], dtype=float)
            gain[range_high] = (points[:, 1] - points[:, 0]) / (high - low)
            offset[range_high] = points[:, 0] - gain[range_high] * low
        return cls(temps_c, gain, offset)

    def _at(self, table, temps_c):
        temps = np.asarray(temps_c, dtype=float)
        if np.any(temps < self.temps_c[0] - 1e-9) or np.any(temps > self.temps_c[-1] + 1e-9):
            raise ValueError("a temperature lies outside the buffer's simulation")
        return np.interp(temps, self.temps_c, table)

    def gain_at(self, range_high, temps_c):
        return self._at(self.gain[range_high], temps_c)

    def output(self, range_high, vin, temps_c):
        return self._at(self.offset[range_high], temps_c) + self._at(self.gain[range_high], temps_c) * vin


# Whole reference

class Offsets(NamedTuple):
    """Sensitivity to each block's offset, and the spread of each offset."""
    amplifier_gain: float
    buffer_gain: float
    sigma_amplifier_v: float
    sigma_buffer_v: float
    sigma_core_code: float


class ReferenceModel:
    def __init__(self, core, divider, buffer):
        if not 0 < divider < 1:
            raise ValueError(f"the divider ratio {divider} is not between 0 and 1")
        self.core = core
        self.divider = float(divider)
        self.buffer = buffer

    def vout(self, code, range_high, temps_c, vbg_shift=0.0, buffer_offset=0.0):
        """VOUT over temperature, with vbg moved by a constant and an offset at the buffer's input."""
        vbg = self.core.voltage(code, temps_c) + vbg_shift
        return self.buffer.output(range_high, self.divider * vbg + buffer_offset, temps_c)

    def vout_per_vbg(self, range_high=1):
        return self.divider * float(self.buffer.gain_at(range_high, 27.0))

    def code_step_v(self, code, range_high=1):
        """VOUT at 27 C per code."""
        return float(self.vout(code + 0.5, range_high, 27.0) - self.vout(code - 0.5, range_high, 27.0))

    def choose(self, codes, temps_c, window_pct=WINDOW_PCT, shift=0.0, **offsets):
        """The trim search's rule applied to the model's curves, the core moved by a fraction of a code."""
        codes = np.asarray(codes)
        at_27 = {r: np.array([float(self.vout(code + shift, r, 27.0, **offsets)) for code in codes]) for r in (1, 0)}
        tcs = [box_tc_ppm(temps_c, self.vout(code + shift, 1, temps_c, **offsets)) for code in codes]
        return choose_trim(codes, at_27[1], at_27[0], tcs, NOMINAL[1], NOMINAL[0], window_pct)

    def nearest(self, codes, shift=0.0, **offsets):
        """The code whose 1.2 V output at 27 C lies nearest nominal, as a single-temperature trim finds it."""
        codes = np.asarray(codes)
        at_27 = np.array([float(self.vout(code + shift, 1, 27.0, **offsets)) for code in codes])
        best = int(np.argmin(np.abs(at_27 - NOMINAL[1])))
        low = float(self.vout(codes[best] + shift, 0, 27.0, **offsets))
        inside = all(abs(value / NOMINAL[r] - 1) * 100 <= WINDOW_PCT for r, value in ((1, at_27[best]), (0, low)))
        return TrimChoice(int(codes[best]), inside)


# Figures

def worst_difference_v(temps_a, curve_a, temps_b, curve_b):
    """Largest difference between two curves over the same temperatures."""
    temps_a, temps_b = np.asarray(temps_a, dtype=float), np.asarray(temps_b, dtype=float)
    curve_a, curve_b = np.asarray(curve_a, dtype=float), np.asarray(curve_b, dtype=float)
    if temps_a.shape != curve_a.shape or temps_b.shape != curve_b.shape:
        raise ValueError("a curve and its temperatures differ in length")
    if temps_a.shape != temps_b.shape or not np.allclose(temps_a, temps_b, rtol=0, atol=1e-6):
        raise ValueError("the curves are not at the same temperatures")
    if not (np.all(np.isfinite(curve_a)) and np.all(np.isfinite(curve_b))):
        raise ValueError("a curve holds a value that is not a finite number")
    return float(np.max(np.abs(curve_a - curve_b)))


def untrimmed_sigma_v(offsets, vout_per_vbg, code_step_v):
    """Spread of VOUT at 27 C before trim, and each block's share."""
    shares = {
        "amplifier": abs(offsets.amplifier_gain * vout_per_vbg) * offsets.sigma_amplifier_v,
        "buffer": abs(offsets.buffer_gain) * offsets.sigma_buffer_v,
        "core": abs(code_step_v) * offsets.sigma_core_code,
    }
    return float(np.sqrt(sum(share ** 2 for share in shares.values()))), shares


def output_noise_vrms(freqs, core_density, buffer_density, gain, band=NOISE_BAND_HZ):
    """Integrated noise at VOUT: the core's noise at vtap through the buffer's gain, plus the buffer's own."""
    core_density = np.asarray(core_density, dtype=float)
    buffer_density = np.asarray(buffer_density, dtype=float)
    if core_density.shape != buffer_density.shape:
        raise ValueError("the core's and the buffer's spectra are at different frequencies")
    density = np.sqrt((gain * core_density) ** 2 + buffer_density ** 2)
    return integrated_noise_vrms(freqs, density, *band)


def trimmed_draws(model, offsets, temps_c, codes, draws, seed, rule="search"):
    """Trim each draw of offsets, by the search's rule or to the nominal output at 27 C alone.

    Each row holds the code, the box TC, the 27 C error, the untrimmed 27 C
    error, the inflection and whether the code met the window.
    """
    if rule not in ("search", "nominal"):
        raise ValueError(f"no trim rule named {rule}")
    generator = np.random.default_rng(seed)
    amplifier = generator.normal(0.0, offsets.sigma_amplifier_v, draws)
    buffer = generator.normal(0.0, offsets.sigma_buffer_v, draws)
    core = generator.normal(0.0, offsets.sigma_core_code, draws)
    results = []
    for amplifier_offset, buffer_offset, shift in zip(amplifier, buffer, core):
        drawn = dict(vbg_shift=offsets.amplifier_gain * amplifier_offset, buffer_offset=buffer_offset)
        if rule == "search":
            choice = model.choose(codes, temps_c, shift=shift, **drawn)
        else:
            choice = model.nearest(codes, shift=shift, **drawn)
        curve = model.vout(choice.code + shift, 1, temps_c, **drawn)
        error = (float(model.vout(choice.code + shift, 1, 27.0, **drawn)) / NOMINAL[1] - 1) * 100
        untrimmed = (float(model.vout(16 + shift, 1, 27.0, **drawn)) / NOMINAL[1] - 1) * 100
        results.append((choice.code, box_tc_ppm(temps_c, curve), error, untrimmed,
                        model.core.curvature(choice.code + shift).t_inf_c, choice.qualified))
    return np.array(results, dtype=float)


# Parameters on disk

def to_parameters(model, offsets):
    """The model's parameters as plain numbers, for JSON."""
    return {
        "fits": {str(code): fit._asdict() for code, fit in model.core.fits.items()},
        "divider": model.divider,
        "buffer": {"temps_c": model.buffer.temps_c.tolist(),
                   "gain": {str(r): model.buffer.gain[r].tolist() for r in (1, 0)},
                   "offset": {str(r): model.buffer.offset[r].tolist() for r in (1, 0)}},
        "offsets": offsets._asdict(),
    }


def from_parameters(parameters):
    """The model and its offsets from to_parameters' numbers."""
    try:
        fits = {int(code): Curvature(**fit) for code, fit in parameters["fits"].items()}
        buffer = parameters["buffer"]
        transfer = BufferTransfer(buffer["temps_c"], {r: buffer["gain"][str(r)] for r in (1, 0)},
                                  {r: buffer["offset"][str(r)] for r in (1, 0)})
        model = ReferenceModel(CoreModel(fits), parameters["divider"], transfer)
        offsets = Offsets(**parameters["offsets"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"the model's parameters are incomplete ({error})") from None
    return model, offsets
