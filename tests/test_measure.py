import numpy as np
import pytest

from oshtap import measure

PERIOD = 2e-6


def triangle(times, amplitude_pp, period=PERIOD):
    phase = (times / period) % 1.0
    return amplitude_pp * (2 * np.abs(phase - 0.5) - 0.5)


def test_ripple_of_a_triangle_on_a_settling_exponential():
    times = np.linspace(0, 100e-6, 20001)
    values = 0.75 + 2e-3 * np.exp(-times / 80e-6) + triangle(times, 0.5e-3)
    assert measure.ripple_pp(times, values, PERIOD, periods=10, earliest=50e-6) == pytest.approx(0.5e-3, rel=0.03)


def test_ripple_scales_with_the_triangle():
    times = np.linspace(0, 100e-6, 20001)
    values = 0.75 + 2e-3 * np.exp(-times / 80e-6) + triangle(times, 1.0e-3)
    assert measure.ripple_pp(times, values, PERIOD, periods=10, earliest=50e-6) == pytest.approx(1.0e-3, rel=0.03)


def test_ripple_takes_the_last_periods_only():
    times = np.linspace(0, 100e-6, 20001)
    values = np.where(times < 70e-6, triangle(times, 5e-3), triangle(times, 0.2e-3))
    assert measure.ripple_pp(times, values, PERIOD, periods=10, earliest=50e-6) == pytest.approx(0.2e-3, rel=0.03)


def test_ripple_window_before_the_earliest_time_fails():
    times = np.linspace(0, 60e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_pp(times, triangle(times, 1e-3), PERIOD, periods=10, earliest=50e-6)


CHOP = 4e-6


def core_settling(times):
    """The core's settling from phase A (9 us) seen through the 80 us filter, and the filter's own drift."""
    return 3e-3 * np.exp(-times / 9e-6) + 4e-3 * (np.exp(-times / 80e-6) - np.exp(-times / 9e-6)) + 1e-3 * np.exp(-times / 80e-6)


def test_settled_ripple_of_a_triangle_on_the_core_settling():
    times = np.linspace(0, 60e-6, 30001)
    values = 0.75 + core_settling(times) + triangle(times, 0.3e-3, CHOP)
    assert measure.ripple_pp_settling(times, values, CHOP, periods=10, earliest=20e-6) == pytest.approx(0.3e-3, rel=0.05)


def test_settled_ripple_scales_with_the_triangle():
    times = np.linspace(0, 60e-6, 30001)
    values = 0.75 + core_settling(times) + triangle(times, 0.6e-3, CHOP)
    assert measure.ripple_pp_settling(times, values, CHOP, periods=10, earliest=20e-6) == pytest.approx(0.6e-3, rel=0.05)


def test_a_straight_line_alone_leaves_the_settling_in():
    times = np.linspace(0, 60e-6, 30001)
    values = 0.75 + core_settling(times) + triangle(times, 0.3e-3, CHOP)
    assert measure.ripple_pp(times, values, CHOP, periods=10, earliest=20e-6) > 1.1 * 0.3e-3


def test_settled_ripple_before_the_earliest_time_fails():
    times = np.linspace(0, 60e-6, 3001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_pp_settling(times, triangle(times, 1e-3, CHOP), CHOP, periods=10, earliest=30e-6)


def test_transitions_of_a_divided_clock():
    times = np.linspace(0, 20e-6, 20001)
    chop = np.where(((times - 1e-6) // 2e-6) % 2 == 0, 1.8, 0.0) * (times >= 1e-6)
    assert measure.transitions(times, chop, 0.9, 0.0, 20e-6) == 10
    assert measure.transitions(times, chop, 0.9, 4e-6, 8e-6) == 2


def test_transitions_of_a_held_level_are_none():
    times = np.linspace(0, 20e-6, 2001)
    assert measure.transitions(times, np.zeros_like(times), 0.9, 0.0, 20e-6) == 0


def test_transitions_outside_the_run_fail():
    times = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.transitions(times, np.zeros_like(times), 0.9, 10e-6, 30e-6)


def test_period_mean_of_a_triangle_is_its_centre():
    times = np.linspace(0, 40e-6, 4001)
    assert measure.period_mean(times, 0.6 + triangle(times, 1e-3), PERIOD, periods=10) == pytest.approx(0.6, abs=1e-7)


def test_period_mean_of_an_unequal_square_wave():
    times = np.sort(np.concatenate([np.linspace(0, 40e-6, 4001), np.arange(1, 41) * 1e-6 - 1e-12]))
    square = np.where((times / PERIOD) % 1.0 < 0.5, 1.0, 0.0)
    assert measure.period_mean(times, square, PERIOD, periods=10) == pytest.approx(0.5, abs=2e-3)


def test_box_drift_of_a_parabola():
    temperatures = np.linspace(-40, 125, 11)
    values = 1.0 - 1e-6 * (temperatures - 42.5) ** 2
    spread = 1e-6 * 82.5 ** 2
    expected = spread / (values.mean() * 165) * 1e6
    assert measure.box_drift_ppm(temperatures, values) == pytest.approx(expected, rel=1e-9)
    assert measure.box_drift_ppm(temperatures, values) == pytest.approx(41.25, rel=0.01)


def test_box_drift_of_a_falling_line_is_positive():
    temperatures = np.array([-40.0, 27.0, 125.0])
    values = 1.0 - 50e-6 * (temperatures - 27)
    assert measure.box_drift_ppm(temperatures, values) == pytest.approx(50, rel=0.001)


def test_box_drift_needs_a_span():
    with pytest.raises(measure.MeasureError):
        measure.box_drift_ppm([27, 27, 27], [1, 1, 1])


def test_psrr_of_a_first_order_low_pass():
    frequencies = np.logspace(1, 7, 121)
    response = 0.01 / (1 + 1j * frequencies / 1e3)
    assert measure.psrr_db(frequencies, response, 100.0) == pytest.approx(40 + 10 * np.log10(1.01), abs=0.01)
    assert measure.psrr_db(frequencies, response, 1e6) == pytest.approx(100, abs=0.05)


def test_psrr_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.psrr_db([100, 1000], [0.1, 0.1], 10.0)


def test_phase_margin_of_two_poles():
    frequencies = np.logspace(0, 9, 901)
    s = 1j * frequencies
    gain = 1e4 / ((1 + s / 100) * (1 + s / 1e6))
    margin, crossing = measure.phase_margin(frequencies, gain)
    # |T| = 1 where 1e4 = (f/100) sqrt(1 + (f/1e6)^2)
    f = 1e6 * np.sqrt((np.sqrt(1 + 4 * (1e4 * 100 / 1e6) ** 2) - 1) / 2)
    expected = 180 - np.degrees(np.arctan(f / 100) + np.arctan(f / 1e6))
    assert crossing == pytest.approx(f, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 55


def test_phase_margin_of_a_single_pole_is_near_90():
    frequencies = np.logspace(0, 8, 801)
    margin, crossing = measure.phase_margin(frequencies, 1e3 / (1 + 1j * frequencies / 10))
    assert margin == pytest.approx(90.06, abs=0.2)
    assert crossing == pytest.approx(1e4, rel=0.01)


def test_phase_margin_without_a_crossing_fails():
    frequencies = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, 1e3 / (1 + 1j * frequencies / 1e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, 0.5 / (1 + 1j * frequencies))


def test_tian_recovers_a_loaded_loop():
    # amplifier of gain -A with output impedance Zo, driving a load Zin at the break
    frequencies = np.logspace(0, 6, 61)
    s = 1j * 2 * np.pi * frequencies
    amplifier = 1e3 / (1 + s / (2 * np.pi * 100))
    output, load = 5e3 + 0 * s, 1 / (s * 1e-12) + 10e3
    # series test: v_load - v_driver = 1, v_driver = -A v_load - i Zo, i = v_load / Zin
    v_load = 1 / (1 + amplifier + output / load)
    v_driver = v_load - 1
    # shunt test: node voltage v with 1 A injected, split into load and driver
    node = 1 / (1 / load + (1 + amplifier) / output)
    i_load, i_driver = node / load, node * (1 + amplifier) / output
    gain = measure.tian_loop_gain((v_driver, v_load), (i_driver, i_load))
    np.testing.assert_allclose(gain, amplifier * load / (load + output), rtol=1e-9)


def test_settling_of_a_rising_exponential():
    times = np.linspace(0, 1e-3, 100001)
    values = 0.75 * (1 - np.exp(-times / 50e-6))
    # within 0.5 % after ln(200) time constants
    assert measure.settling_time(times, values, 0.75, 0.005) == pytest.approx(50e-6 * np.log(200), rel=1e-3)


def test_settling_counts_from_the_start_given():
    times = np.linspace(0, 1e-3, 100001)
    values = np.where(times < 200e-6, 0.0, 0.75 * (1 - np.exp(-(times - 200e-6) / 50e-6)))
    assert measure.settling_time(times, values, 0.75, 0.005, start=200e-6) == pytest.approx(50e-6 * np.log(200), rel=1e-3)


def test_settling_of_a_falling_overshoot():
    times = np.linspace(0, 1e-3, 100001)
    values = 0.75 * (1 + np.exp(-times / 20e-6))
    assert measure.settling_time(times, values, 0.75, 0.005) == pytest.approx(20e-6 * np.log(200), rel=1e-3)


def test_settling_that_never_ends_fails():
    times = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, 0.75 * times / 1e-3, 0.8, 0.005)


def test_tap_error_is_positive_on_both_sides():
    assert measure.tap_error_pct(0.7575, 7) == pytest.approx(1.0)
    assert measure.tap_error_pct(0.7425, 7) == pytest.approx(1.0)
    assert measure.tap_error_pct(0.404, 0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.tap_error_pct(0.8, 8)


def test_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.ripple_pp([0, 1, 2], [0, 1], 1.0, periods=1)


def test_rms_noise_of_white_and_flicker_densities():
    frequency = np.logspace(-1, 6, 71)
    assert measure.rms_noise(frequency, np.full_like(frequency, 10e-9), 10, 1e5) == pytest.approx(10e-9 * np.sqrt(1e5 - 10), rel=1e-6)
    flicker = 1e-6 / np.sqrt(frequency)
    assert measure.rms_noise(frequency, flicker, 0.1, 10) == pytest.approx(np.sqrt(1e-12 * np.log(100)), rel=1e-5)


def test_rms_noise_outside_the_sweep_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.rms_noise(frequency, np.ones_like(frequency), 0.1, 10)


def test_time_below_takes_the_last_crossing():
    times = np.linspace(0, 10e-6, 10001)
    values = 0.5 * np.exp(-times / 1e-6) + np.where((times > 1.5e-6) & (times < 1.6e-6), 0.5, 0.0)
    assert measure.time_below(times, values, 0.01, start=1e-6) == pytest.approx(np.log(50) * 1e-6 - 1e-6, rel=1e-3)


def test_time_below_a_level_never_reached_fails():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="still above"):
        measure.time_below(times, np.full_like(times, 0.5), 0.01)
