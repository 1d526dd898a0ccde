# Measurement functions

import math

import numpy as np
import pytest

from keelgap.measure import (box_tc_ppm, choose_trim, fit_curvature, integrated_noise_vrms,
                             psrr_db)

T0 = 300.15
BOX = np.arange(-40.0, 125.1, 5.0)


def curve(temps_c, a, b, c):
    kelvin = np.asarray(temps_c) + 273.15
    return a + b * kelvin + c * kelvin * np.log(T0 / kelvin)


def inflected(t_inf_c, c=3e-4, v0=1.2):
    # Place the inflection at t_inf_c and the T0 value at v0
    b = c * (1 + math.log((t_inf_c + 273.15) / T0))
    return v0 - b * T0, b, c


# box TC

def test_box_tc_of_a_line():
    alpha = 20e-6
    values = 1.2 * (1 + alpha * (BOX - 27))
    expected = alpha / (1 + alpha * (BOX.mean() - 27)) * 1e6
    assert box_tc_ppm(BOX, values) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm(BOX, values) == pytest.approx(20.0, abs=0.01)


def test_box_tc_is_positive_for_a_falling_line():
    alpha = 20e-6
    rising = box_tc_ppm(BOX, 1.2 * (1 + alpha * (BOX - 27)))
    falling = box_tc_ppm(BOX, 1.2 * (1 - alpha * (BOX - 27)))
    assert falling > 0
    assert falling == pytest.approx(alpha / (1 - alpha * (BOX.mean() - 27)) * 1e6, rel=1e-12)
    assert falling != pytest.approx(rising, rel=1e-6)


def test_box_tc_uses_the_whole_span():
    # A 1 mV spread over 165 C at 1 V is 6.06 ppm/C, not twice or half that
    values = np.array([1.0, 1.001])
    assert box_tc_ppm([-40.0, 125.0], values) == pytest.approx(1e-3 / (1.0005 * 165) * 1e6, rel=1e-12)


def test_box_tc_of_a_bow():
    a, b, c = inflected(45.0)
    values = curve(BOX, a, b, c)
    top = curve(45.0, a, b, c)
    bottom = min(curve(-40.0, a, b, c), curve(125.0, a, b, c))
    assert box_tc_ppm(BOX, values) == pytest.approx((top - bottom) / (values.mean() * 165) * 1e6, rel=1e-12)


def test_box_tc_ignores_order():
    values = 1.2 + 1e-3 * np.sin(BOX / 40)
    order = np.random.default_rng(7).permutation(BOX.size)
    assert box_tc_ppm(BOX[order], values[order]) == box_tc_ppm(BOX, values)
    assert box_tc_ppm(BOX[::-1], values[::-1]) == box_tc_ppm(BOX, values)


def test_box_tc_refuses_bad_input():
    with pytest.raises(ValueError):
        box_tc_ppm([27.0, 27.0], [1.2, 1.2])
    with pytest.raises(ValueError):
        box_tc_ppm([0.0, 10.0, 20.0], [1.2, 1.2])
    with pytest.raises(ValueError):
        box_tc_ppm([0.0, 10.0], [1.2, float("nan")])


# curvature fit

def test_fit_recovers_a_b_c_and_the_inflection():
    a, b, c = inflected(45.0)
    fit = fit_curvature(BOX, curve(BOX, a, b, c))
    assert fit.a == pytest.approx(a, rel=1e-9)
    assert fit.b == pytest.approx(b, rel=1e-9)
    assert fit.c == pytest.approx(c, rel=1e-9)
    assert fit.t_inf_c == pytest.approx(45.0, abs=1e-6)
    assert fit.t_inf_k == pytest.approx(318.15, abs=1e-6)


def test_fit_inflection_is_where_the_slope_vanishes():
    # The form T0*exp(b/c), without the -1, would land near 592 C here
    a, b, c = inflected(45.0)
    fine = np.linspace(-40.0, 125.0, 16501)
    peak = fine[np.argmax(curve(fine, a, b, c))]
    assert fit_curvature(BOX, curve(BOX, a, b, c)).t_inf_c == pytest.approx(peak, abs=0.02)
    assert T0 * math.exp(b / c) - 273.15 > 500


def test_fit_keeps_the_sign_of_c():
    a, b, c = inflected(45.0)
    up = fit_curvature(BOX, curve(BOX, a, b, c))
    down = fit_curvature(BOX, curve(BOX, a, b, -c))
    assert up.c > 0 and down.c < 0
    assert down.c == pytest.approx(-c, rel=1e-9)
    assert down.t_inf_k == pytest.approx(T0 * math.exp(b / -c - 1), rel=1e-9)
    assert abs(down.t_inf_c - 45.0) > 100


def test_fit_ignores_order():
    a, b, c = inflected(30.0)
    values = curve(BOX, a, b, c)
    forward = fit_curvature(BOX, values)
    backward = fit_curvature(BOX[::-1], values[::-1])
    assert backward.t_inf_k == pytest.approx(forward.t_inf_k, rel=1e-12)
    assert backward.c == pytest.approx(forward.c, rel=1e-9)


def test_fit_needs_three_temperatures():
    with pytest.raises(ValueError):
        fit_curvature([0.0, 0.0, 50.0], [1.2, 1.2, 1.21])


# trim choice

CODES = np.arange(8)
VOUT_1V2 = 1.2 * (1 + 0.003 * (CODES - 4))
VOUT_0V9 = 0.9 * (1 + 0.003 * (CODES - 4))
TC_1V2 = np.array([40.0, 31.0, 22.0, 15.0, 12.0, 9.0, 14.0, 20.0])


def test_choose_takes_the_least_tc_inside_the_window():
    # Codes 3 to 5 lie within 0.4 %, code 5 has the least TC among them
    choice = choose_trim(CODES, VOUT_1V2, VOUT_0V9, TC_1V2)
    assert choice == (5, True)


def test_choose_needs_both_ranges_inside():
    vout_0v9 = VOUT_0V9.copy()
    vout_0v9[5] = 0.9 * 1.006
    assert choose_trim(CODES, VOUT_1V2, vout_0v9, TC_1V2) == (4, True)


def test_choose_falls_back_to_the_nearest_code():
    vout_1v2 = VOUT_1V2 + 0.01
    choice = choose_trim(CODES, vout_1v2, VOUT_0V9, TC_1V2)
    assert choice.qualified is False
    assert choice.code == int(np.argmin(np.abs(vout_1v2 - 1.2)))


def test_choose_ignores_order():
    order = np.random.default_rng(3).permutation(CODES.size)
    for tc in (TC_1V2, TC_1V2[::-1].copy()):
        forward = choose_trim(CODES, VOUT_1V2, VOUT_0V9, tc)
        shuffled = choose_trim(CODES[order], VOUT_1V2[order], VOUT_0V9[order], tc[order])
        reverse = choose_trim(CODES[::-1], VOUT_1V2[::-1], VOUT_0V9[::-1], tc[::-1])
        assert forward == shuffled == reverse


def test_choose_breaks_a_tie_the_same_way_in_either_order():
    tc = np.array([40.0, 31.0, 22.0, 9.0, 12.0, 9.0, 14.0, 20.0])
    assert choose_trim(CODES, VOUT_1V2, VOUT_0V9, tc) == choose_trim(CODES[::-1], VOUT_1V2[::-1], VOUT_0V9[::-1], tc[::-1])


def test_choose_refuses_bad_input():
    with pytest.raises(ValueError):
        choose_trim([0, 0], [1.2, 1.2], [0.9, 0.9], [1.0, 2.0])
    with pytest.raises(ValueError):
        choose_trim([0, 1], [1.2, 1.2], [0.9, 0.9], [1.0, float("nan")])


# PSRR

FREQS = np.logspace(0, 6, 61)


def test_psrr_uses_twenty_log():
    response = np.full(FREQS.size, 0.01)
    assert psrr_db(FREQS, response, 1e3) == pytest.approx(40.0, abs=1e-9)


def test_psrr_takes_the_magnitude_of_a_complex_response():
    response = 0.01 * np.exp(1j * np.linspace(0, 3, FREQS.size))
    assert psrr_db(FREQS, response, 1e3) == pytest.approx(40.0, abs=1e-9)


def test_psrr_interpolates_in_log_frequency():
    freqs = np.array([100.0, 1e4])
    response = np.array([0.01, 0.1])
    assert psrr_db(freqs, response, 1e3) == pytest.approx(30.0, abs=1e-9)


def test_psrr_refuses_a_frequency_outside_the_data():
    with pytest.raises(ValueError):
        psrr_db(FREQS, np.full(FREQS.size, 0.01), 2e6)


def test_psrr_refuses_falling_frequencies():
    with pytest.raises(ValueError):
        psrr_db(FREQS[::-1], np.full(FREQS.size, 0.01), 1e3)


# integrated noise

def test_noise_of_a_white_spectrum():
    density = np.full(FREQS.size, 10e-9)
    expected = 10e-9 * math.sqrt(100e3 - 10)
    assert integrated_noise_vrms(FREQS, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_noise_of_a_flicker_spectrum():
    # A density of 1 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f) gives sqrt(1e-12 * ln(1e4))
    density = 1e-6 / np.sqrt(FREQS)
    expected = math.sqrt(1e-12 * math.log(1e4))
    assert integrated_noise_vrms(FREQS, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_noise_band_edges_between_points():
    density = 1e-6 / np.sqrt(FREQS)
    expected = math.sqrt(1e-12 * math.log(77e3 / 13))
    assert integrated_noise_vrms(FREQS, density, 13, 77e3) == pytest.approx(expected, rel=1e-9)


def test_noise_adds_power_not_amplitude():
    density = np.full(FREQS.size, 10e-9)
    one = integrated_noise_vrms(FREQS, density, 10, 100e3)
    doubled = integrated_noise_vrms(FREQS, density * math.sqrt(2), 10, 100e3)
    assert doubled == pytest.approx(one * math.sqrt(2), rel=1e-9)


def test_noise_band_may_end_a_rounding_error_beyond_the_data():
    freqs = np.logspace(1, 5, 81) * (1 - 2e-9)
    density = np.full(freqs.size, 10e-9)
    expected = 10e-9 * math.sqrt(freqs[-1] - freqs[0])
    assert integrated_noise_vrms(freqs, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_noise_refuses_a_band_outside_the_data():
    density = np.full(FREQS.size, 10e-9)
    with pytest.raises(ValueError):
        integrated_noise_vrms(FREQS, density, 0.1, 100e3)
    with pytest.raises(ValueError):
        integrated_noise_vrms(FREQS, density, 10, 1e7)
    with pytest.raises(ValueError):
        integrated_noise_vrms(FREQS, density, 1e3, 10)
