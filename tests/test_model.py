# Reference model

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from keelgap.measure import KELVIN, box_tc_ppm, choose_trim, fit_curvature
from keelgap.model import (BufferTransfer, CoreModel, Offsets, ReferenceModel, core_voltage, inflection_k,
                           output_noise_vrms, quadratic, trimmed_draws, untrimmed_sigma_v, worst_difference_v)
from keelgap.wrdata import InputFileError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T0 = 300.15
TEMPS = np.arange(-40.0, 125.1, 15.0)
LIMIT_V = 1.5e-3


def inflected(t_inf_c, c=2.6e-4, v0=1.22):
    # a, b and c with the inflection at t_inf_c and v0 at T0
    b = c * (1 + math.log((t_inf_c + KELVIN) / T0))
    return v0 - b * T0, b, c


def family_abc(code):
    # Each code adds PTAT weight and a little curvature, unevenly in code
    a, b, c = inflected(40.0)
    return a, b + 8.5e-6 * (code - 16) + 4e-9 * (code - 16) ** 2, c * (1 + 1e-3 * (code - 16))


def family_curve(code, temps):
    return core_voltage(*family_abc(code), temps)


def flat_buffer(gain_1v2=1.5, gain_0v9=1.125):
    temps = np.array([-40.0, 125.0])
    return BufferTransfer(temps, {1: [gain_1v2] * 2, 0: [gain_0v9] * 2}, {1: [0.0] * 2, 0: [0.0] * 2})


def family_model(divider=0.8 / 1.22):
    return ReferenceModel(CoreModel.from_sweeps(TEMPS, {code: family_curve(code, TEMPS) for code in (0, 16, 31)}),
                          divider, flat_buffer())


# core equation

def test_core_voltage_by_hand():
    # At T0 the curvature term vanishes, and at T0/e it equals c*T
    assert core_voltage(1.1, 3e-4, 2e-4, T0 - KELVIN) == pytest.approx(1.1 + 3e-4 * T0, abs=1e-12)
    cold = T0 / math.e
    assert core_voltage(1.1, 3e-4, 2e-4, cold - KELVIN) == pytest.approx(1.1 + 3e-4 * cold + 2e-4 * cold, abs=1e-12)


def test_synthetic_inflection_is_found():
    a, b, c = inflected(45.0)
    assert inflection_k(b, c) - KELVIN == pytest.approx(45.0, abs=1e-9)

    # The curve must peak at the inflection
    fine = np.arange(-40.0, 125.0, 0.01)
    values = core_voltage(a, b, c, fine)
    assert fine[np.argmax(values)] == pytest.approx(45.0, abs=0.02)

    # and a fit to its 15 C samples must return a, b, c and the inflection
    fit = fit_curvature(TEMPS, core_voltage(a, b, c, TEMPS))
    assert (fit.a, fit.b, fit.c) == pytest.approx((a, b, c), rel=1e-6)
    assert fit.t_inf_c == pytest.approx(45.0, abs=1e-4)


def test_inflection_keeps_the_minus_one():
    # Without the -1 the inflection would lie a factor e higher
    a, b, c = inflected(45.0)
    assert inflection_k(b, c) == pytest.approx(T0 * math.exp(b / c - 1), rel=1e-12)
    assert inflection_k(b, c) != pytest.approx(T0 * math.exp(b / c), rel=0.1)


def test_curvature_slips_are_caught_by_the_agreement_figure():
    a, b, c = inflected(40.0)
    true = core_voltage(a, b, c, TEMPS)
    kelvin = TEMPS + KELVIN
    slipped = {
        "sign": a + b * kelvin - c * kelvin * np.log(T0 / kelvin),
        "factor 2": a + b * kelvin + 2 * c * kelvin * np.log(T0 / kelvin),
    }
    print("comparing the true curve with each slip")
    for name, curve in slipped.items():
        assert worst_difference_v(TEMPS, curve, TEMPS, true) > LIMIT_V, name

    # A slipped model also moves the inflection out of the box
    assert inflection_k(b, -c) - KELVIN > 125 or inflection_k(b, -c) - KELVIN < -40
    assert inflection_k(b, 2 * c) - KELVIN != pytest.approx(40.0, abs=5.0)


# interpolation in code

def test_quadratic_is_exact_for_a_parabola():
    coefficients = quadratic([0, 16, 31], [1.0 + 0.01 * x - 2e-4 * x ** 2 for x in (0, 16, 31)])
    assert coefficients == pytest.approx([-2e-4, 0.01, 1.0], rel=1e-9)
    with pytest.raises(ValueError):
        quadratic([0, 16, 16], [1, 2, 3])
    with pytest.raises(ValueError):
        quadratic([0, 16], [1, 2])


def test_core_model_follows_a_family_between_its_codes():
    model = family_model()
    print("checking every code against the family")
    for code in range(32):
        difference = worst_difference_v(TEMPS, model.core.voltage(code, TEMPS), TEMPS, family_curve(code, TEMPS))
        assert difference < 1e-6, code


def test_core_model_needs_three_codes():
    with pytest.raises(ValueError):
        CoreModel.from_sweeps(TEMPS, {0: family_curve(0, TEMPS), 31: family_curve(31, TEMPS)})


def test_model_and_search_choose_one_code():
    # The search's rule on the transistor-like family and the model's choice agree
    divider = 0.8 / 1.22
    model = family_model(divider)
    codes = np.arange(32)
    at_27 = np.array([float(family_curve(code, 27.0)) for code in codes]) * divider
    tcs = [box_tc_ppm(TEMPS, family_curve(code, TEMPS)) for code in codes]
    search = choose_trim(codes, 1.5 * at_27, 1.125 * at_27, tcs)
    own = model.choose(codes, TEMPS)
    assert search.qualified and own.qualified
    assert own.code == search.code


# buffer and offsets

def test_buffer_transfer_from_two_points():
    temps = np.array([-40.0, 125.0])
    outputs = {1: [[1.17, 1.23], [1.171, 1.231]], 0: [[0.8775, 0.9225], [0.878, 0.923]]}
    buffer = BufferTransfer.from_points(temps, (0.78, 0.82), outputs)
    assert buffer.gain_at(1, [-40.0, 42.5, 125.0]) == pytest.approx([1.5, 1.5, 1.5], rel=1e-9)
    assert buffer.output(1, 0.8, -40.0) == pytest.approx(1.2, abs=1e-12)
    assert buffer.output(1, 0.8, 125.0) == pytest.approx(1.201, abs=1e-12)
    assert buffer.gain_at(0, 27.0) == pytest.approx(1.125, rel=1e-9)
    with pytest.raises(ValueError):
        buffer.output(1, 0.8, 150.0)


def test_offset_moves_the_output_by_its_gain():
    model = family_model()
    base = model.vout(16, 1, TEMPS)
    moved = model.vout(16, 1, TEMPS, vbg_shift=1e-3)
    assert moved - base == pytest.approx(np.full(TEMPS.size, 1e-3 * model.vout_per_vbg(1)), abs=1e-12)
    buffered = model.vout(16, 0, TEMPS, buffer_offset=1e-3)
    assert buffered - model.vout(16, 0, TEMPS) == pytest.approx(np.full(TEMPS.size, 1.125e-3), abs=1e-12)


def test_untrimmed_sigma_adds_in_power():
    offsets = Offsets(amplifier_gain=-10.0, buffer_gain=1.5, sigma_amplifier_v=3e-4, sigma_buffer_v=4e-4,
                      sigma_core_code=1.0)
    sigma, shares = untrimmed_sigma_v(offsets, vout_per_vbg=1.0, code_step_v=2e-3)
    assert shares == pytest.approx({"amplifier": 3e-3, "buffer": 6e-4, "core": 2e-3})
    assert sigma == pytest.approx(math.sqrt(3e-3 ** 2 + 6e-4 ** 2 + 2e-3 ** 2), rel=1e-12)


def test_output_noise_adds_in_power():
    freqs = np.logspace(1, 5, 41)
    white = np.full(freqs.size, 100e-9)
    total = output_noise_vrms(freqs, white, white * 0, 1.5)
    assert total == pytest.approx(1.5 * 100e-9 * math.sqrt(100e3 - 10), rel=1e-9)
    both = output_noise_vrms(freqs, white, 1.5 * white, 1.5)
    assert both == pytest.approx(total * math.sqrt(2), rel=1e-9)


def test_trimmed_draws_are_repeatable_and_trimmed():
    model = family_model()
    offsets = Offsets(-13.0, 1.5, 3.4e-4, 5e-4, 1.2)
    first = trimmed_draws(model, offsets, TEMPS, np.arange(32), 40, seed=7)
    again = trimmed_draws(model, offsets, TEMPS, np.arange(32), 40, seed=7)
    assert np.array_equal(first, again)
    codes, tcs, errors, untrimmed, inflections, qualified = first.T
    assert np.all(qualified == 1)
    assert np.all(np.abs(errors) <= 0.4 + 1e-9)
    assert np.std(untrimmed) > np.std(errors)


# figures

def test_worst_difference_is_the_same_in_either_order():
    first = 1.2 + 1e-3 * np.sin(TEMPS / 30)
    second = first + np.linspace(-0.4e-3, 0.9e-3, TEMPS.size)
    assert worst_difference_v(TEMPS, first, TEMPS, second) == pytest.approx(0.9e-3, abs=1e-12)
    assert worst_difference_v(TEMPS, second, TEMPS, first) == worst_difference_v(TEMPS, first, TEMPS, second)


def test_worst_difference_refuses_other_temperatures():
    with pytest.raises(ValueError):
        worst_difference_v(TEMPS, TEMPS * 0, TEMPS + 1, TEMPS * 0)
    with pytest.raises(ValueError):
        worst_difference_v(TEMPS, TEMPS * np.nan, TEMPS, TEMPS * 0)


# simulation files of the bench

def write_sweep(path, vbg):
    rows = [f"{temp:g} {value:.9f} {value * 0.655:.9f} 0.63" for temp, value in zip(TEMPS, vbg)]
    path.write_text("\n".join(rows) + "\n")


def test_core_sweep_is_read(tmp_path):
    write_sweep(tmp_path / "core.txt", family_curve(16, TEMPS))
    vbg, vtap, nbias = bench.read_core_sweep(tmp_path / "core.txt")
    assert vbg == pytest.approx(family_curve(16, TEMPS), abs=1e-9)
    assert vtap / vbg == pytest.approx(np.full(TEMPS.size, 0.655), rel=1e-6)


@pytest.mark.parametrize("name", ["empty.txt", "garbled_token.txt", "nan_value.txt", "ragged_columns.txt"])
def test_garbled_sweep_is_refused(name):
    with pytest.raises(InputFileError) as refused:
        bench.read_core_sweep(CASES / name)
    assert name in str(refused.value)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(InputFileError, match="no such file"):
        bench.read_core_sweep(tmp_path / "core_c16.txt")


def test_short_or_latched_sweep_is_refused(tmp_path):
    write_sweep(tmp_path / "short.txt", family_curve(16, TEMPS))
    lines = (tmp_path / "short.txt").read_text().splitlines()[:-1]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputFileError, match="temperatures"):
        bench.read_core_sweep(tmp_path / "short.txt")
    write_sweep(tmp_path / "latched.txt", np.full(TEMPS.size, 0.6))
    with pytest.raises(InputFileError, match="does not regulate"):
        bench.read_core_sweep(tmp_path / "latched.txt")


def test_points_written_twice_or_missing_are_refused(tmp_path):
    (tmp_path / "points.txt").write_text("1.8 0 0.8\n1.8 1 0.801\n1.8 1 0.802\n")
    with pytest.raises(InputFileError, match="twice"):
        bench.read_points(tmp_path / "points.txt", [0, 1])
    (tmp_path / "points.txt").write_text("1.8 0 0.8\n")
    with pytest.raises(InputFileError, match="missing"):
        bench.read_points(tmp_path / "points.txt", [0, 1])


def test_noise_breakdown_must_cover_the_total(tmp_path):
    lines = ["onoise_total = 5.000000e-05",
             "onoise_total_m.xamp.x1.msky130 = 3.000000e-05", "onoise_total_m.xamp.x1.msky130_id = 3.000000e-05",
             "onoise_total_r.xres.x4.x0.rbody = 4.000000e-05", "onoise_total_r.xres.x4.x0.rbody_thermal = 4.000000e-05"]
    (tmp_path / "totals.txt").write_text("\n".join(lines) + "\n")
    groups = bench.read_noise_groups(tmp_path / "totals.txt")
    assert groups["amplifier"] == pytest.approx(3e-5)
    assert groups["resistors"] == pytest.approx(4e-5)
    (tmp_path / "totals.txt").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(InputFileError, match="cover"):
        bench.read_noise_groups(tmp_path / "totals.txt")


def test_mismatch_header_switches_mismatch_on(tmp_path):
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=0\n.option seed=4 reltol=1e-4\n.temp 27\n")
    text = bench.mismatch_header(tmp_path / "header.spice")
    assert ".param MC_MM_SWITCH=1" in text and "seed" not in text and "reltol=1e-4" in text
    (tmp_path / "header.spice").write_text(".option reltol=1e-4\n")
    with pytest.raises(bench.BenchFailed):
        bench.mismatch_header(tmp_path / "header.spice")
