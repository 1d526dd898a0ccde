# Measurement functions

import math

import numpy as np
import pytest

from keelgap.measure import (box_tc_ppm, choose_trim, fit_curvature, integrated_noise_vrms, psrr_db,
                             psrr_floor, step_edges)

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


# PSRR floor

BENCH_FREQS = np.logspace(1, 7, 121)


def resonance(freqs, gain, q, f0):
    return gain / (1 - (freqs / f0) ** 2 + 1j * freqs / (q * f0))


def bumps(freqs, first_db, second_db):
    # Ripple gain in dB with narrow peaks at 10 kHz and 1 MHz on a -40 dB floor
    log_freqs = np.log10(freqs)
    gain_db = -40 + first_db * np.exp(-((log_freqs - 4) / 0.1) ** 2) + second_db * np.exp(-((log_freqs - 6) / 0.1) ** 2)
    return 10 ** (gain_db / 20)


def test_floor_of_a_resonance():
    # The peak of a second-order low-pass is gain*Q/sqrt(1 - 1/(4Q^2)) at f0*sqrt(1 - 1/(2Q^2))
    gain, q, f0 = 0.1, 4.0, 300e3
    floor = psrr_floor(BENCH_FREQS, resonance(BENCH_FREQS, gain, q, f0), 1e3, 10e6)
    expected = -20 * math.log10(gain * q / math.sqrt(1 - 1 / (4 * q * q)))
    assert floor.psrr_db == pytest.approx(expected, abs=1e-6)
    assert floor.psrr_db == pytest.approx(7.8904, abs=1e-4)
    assert floor.at_hz == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * q * q)), rel=1e-6)


def test_floor_finds_a_peak_between_points():
    # With Q = 10 the sampled points alone read 3.5 dB, where the peak gives -0.01 dB
    floor = psrr_floor(BENCH_FREQS, resonance(BENCH_FREQS, 0.1, 10.0, 300e3), 1e3, 10e6)
    assert floor.psrr_db == pytest.approx(-20 * math.log10(1 / math.sqrt(1 - 1 / 400)), abs=1e-6)


def test_floor_lies_below_every_sampled_psrr():
    response = resonance(BENCH_FREQS, 0.1, 4.0, 300e3)
    floor = psrr_floor(BENCH_FREQS, response, 1e3, 10e6)
    inside = (BENCH_FREQS >= 1e3) & (BENCH_FREQS <= 10e6)
    assert floor.psrr_db <= np.min(-20 * np.log10(np.abs(response[inside]))) + 1e-12


def test_floor_picks_the_deeper_of_two_dips_in_either_order():
    first = psrr_floor(BENCH_FREQS, bumps(BENCH_FREQS, 30, 25), 1e3, 10e6)
    second = psrr_floor(BENCH_FREQS, bumps(BENCH_FREQS, 25, 30), 1e3, 10e6)
    assert first.psrr_db == pytest.approx(10.0, abs=0.3)
    assert first.at_hz == pytest.approx(1e4, rel=0.02)
    assert second.psrr_db == pytest.approx(10.0, abs=0.3)
    assert second.at_hz == pytest.approx(1e6, rel=0.02)


def test_floor_may_lie_at_a_band_edge():
    # A zero at 1 kHz amplifies ripple more and more, so the floor is at 10 MHz
    response = 1e-3 * (1 + 1j * BENCH_FREQS / 1e3)
    floor = psrr_floor(BENCH_FREQS, response, 1e3, 10e6)
    assert floor.psrr_db == pytest.approx(60 - 10 * math.log10(1 + 1e8), abs=1e-6)
    assert floor.at_hz == pytest.approx(10e6, rel=1e-9)
    low = psrr_floor(BENCH_FREQS, 1 / response, 1e3, 10e6)
    assert low.at_hz == pytest.approx(1e3, rel=1e-9)
    assert low.psrr_db == pytest.approx(-60 + 10 * math.log10(2), abs=1e-3)


def test_floor_refuses_bad_input():
    good = resonance(BENCH_FREQS, 0.1, 4.0, 300e3)
    garbled = good.astype(object)
    garbled[5] = "abc"
    not_finite = good.copy()
    not_finite[40] = complex("nan")
    cases = [(None, good), (BENCH_FREQS, None), ([], []), (BENCH_FREQS, garbled), (BENCH_FREQS, not_finite),
             (BENCH_FREQS, good[:-1]), (BENCH_FREQS[::-1], good)]
    for freqs, response in cases:
        with pytest.raises(ValueError):
            psrr_floor(freqs, response, 1e3, 10e6)


def test_floor_refuses_a_band_outside_the_data():
    response = resonance(BENCH_FREQS, 0.1, 4.0, 300e3)
    for band in ((1e3, 20e6), (1.0, 10e6), (1e5, 1e3)):
        with pytest.raises(ValueError):
            psrr_floor(BENCH_FREQS, response, *band)


# step edges

STEP_TIME = np.arange(0, 45.001e-6, 10e-9)
BAND = 1.2e-3


def stepped(first_mv, second_mv, tau_s=(0.5e-6, 0.3e-6)):
    # A stimulus up at 5 us and back at 25 us, and an output that jumps at the end of each edge and decays
    rise = np.clip((STEP_TIME - 5e-6) / 0.1e-6, 0, 1)
    fall = np.clip((STEP_TIME - 25e-6) / 0.1e-6, 0, 1)
    stimulus = 1.8 + 0.1 * (rise - fall)
    vout = np.full(STEP_TIME.size, 1.2)
    for at, size, tau in ((5.1e-6, first_mv, tau_s[0]), (25.1e-6, -second_mv, tau_s[1])):
        after = STEP_TIME >= at - 1e-12
        vout[after] += 1e-3 * size * np.exp(-(STEP_TIME[after] - at) / tau)
    return stimulus, vout


def test_edges_measure_excursion_and_settling():
    stimulus, vout = stepped(50, 30)
    up, down = step_edges(STEP_TIME, stimulus, vout, BAND)
    assert (up.rising, down.rising) == (True, False)
    assert up.start_s == pytest.approx(5e-6, abs=1e-12)
    assert down.start_s == pytest.approx(25e-6, abs=1e-12)
    assert up.excursion_v == pytest.approx(50e-3, rel=1e-6)
    assert down.excursion_v == pytest.approx(30e-3, rel=1e-6)
    assert up.settle_s == pytest.approx(0.1e-6 + 0.5e-6 * math.log(50e-3 / BAND), rel=0.005)
    assert down.settle_s == pytest.approx(0.1e-6 + 0.3e-6 * math.log(30e-3 / BAND), rel=0.005)
    assert up.settled and down.settled


def test_edges_keep_each_excursion_in_either_order():
    forward = step_edges(STEP_TIME, *stepped(50, 30), BAND)
    backward = step_edges(STEP_TIME, *stepped(30, 50), BAND)
    assert [edge.excursion_v for edge in forward] == pytest.approx([50e-3, 30e-3], rel=1e-6)
    assert [edge.excursion_v for edge in backward] == pytest.approx([30e-3, 50e-3], rel=1e-6)
    assert max(edge.excursion_v for edge in forward) == pytest.approx(max(edge.excursion_v for edge in backward))


def test_edges_within_the_band_settle_at_once():
    stimulus, vout = stepped(1, 1)
    assert [edge.settle_s for edge in step_edges(STEP_TIME, stimulus, vout, BAND)] == [0.0, 0.0]


def test_edges_flag_an_output_that_never_settles():
    stimulus, vout = stepped(50, 30)
    ringing = STEP_TIME > 25e-6
    vout[ringing] += 20e-3 * np.sin(2 * np.pi * 1e6 * STEP_TIME[ringing])
    up, down = step_edges(STEP_TIME, stimulus, vout, BAND)
    assert up.settled and not down.settled
    assert down.settle_s > 19e-6


def test_edges_refuse_bad_input():
    stimulus, vout = stepped(50, 30)
    not_finite = vout.copy()
    not_finite[100] = float("nan")
    cases = [(None, stimulus, vout, BAND), (STEP_TIME, stimulus, vout[:-1], BAND),
             (STEP_TIME, stimulus, not_finite, BAND), (STEP_TIME[::-1], stimulus, vout, BAND),
             (STEP_TIME, np.full(STEP_TIME.size, 1.8), vout, BAND), (STEP_TIME, stimulus, vout, 0.0),
             (STEP_TIME, stimulus, vout, float("nan")), (STEP_TIME, ["abc"] * STEP_TIME.size, vout, BAND)]
    for case in cases:
        with pytest.raises(ValueError):
            step_edges(*case)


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
