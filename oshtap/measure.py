"""Figures of the Oshtap benches, from simulated vectors."""

import numpy as np
from scipy import integrate, signal


class MeasureError(Exception):
    pass


def _arrays(*vectors):
    arrays = [np.asarray(vector) for vector in vectors]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise MeasureError("the vectors must be one-dimensional and of equal length")
    if len(arrays[0]) < 2:
        raise MeasureError("at least two points are needed")
    if any(not np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a vector holds a value that is not finite")
    return arrays


def ideal_tap(code):
    if code not in range(8):
        raise MeasureError(f"code {code} is outside 0 to 7")
    return 0.40 + 0.05 * code


def tap_error_pct(vref, code):
    ideal = ideal_tap(code)
    return abs(vref - ideal) / ideal * 100


def box_drift_ppm(temperatures, values):
    """Box-method drift in ppm/C: the spread of the values over their mean and the temperature span."""
    temperatures, values = _arrays(temperatures, values)
    if len(temperatures) < 3:
        raise MeasureError("box drift needs at least three temperatures")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    return (values.max() - values.min()) / (abs(values.mean()) * span) * 1e6


def gain_db_at(frequencies, response, frequency):
    """|response| in dB at one frequency, interpolated on a log axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response)
    if frequencies.ndim != 1 or len(frequencies) != len(response) or len(frequencies) < 2:
        raise MeasureError("frequency and response must be vectors of equal length")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response holds a zero or a value that is not finite")
    return float(np.interp(np.log10(frequency), np.log10(frequencies), 20 * np.log10(magnitude)))


def psrr_db(frequencies, vdd_to_out, frequency):
    """Rejection of vdd at one frequency, as a positive number of dB for an output smaller than the ripple."""
    return -gain_db_at(frequencies, vdd_to_out, frequency)


def tian_loop_gain(voltage_test, current_test):
    """Loop gain from a break with a series voltage probe and a shunt current probe (general feedback theorem).

    voltage_test is (v_driver, v_load) with the series source driving; current_test is (i_driver, i_load),
    the currents that flow from the break node into the driver side and into the load side with the
    shunt source driving. T is positive at low frequency for negative feedback.
    """
    v_driver, v_load = (np.asarray(vector, dtype=complex) for vector in voltage_test)
    i_driver, i_load = (np.asarray(vector, dtype=complex) for vector in current_test)
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("a probe reading is exactly zero, so the loop is not broken where the probe is")
    voltage_ratio = -v_driver / v_load
    current_ratio = i_driver / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, loop_gain):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |T| through one."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequencies.ndim != 1 or len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise MeasureError("frequency and loop gain must be vectors of equal length")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the loop gain starts at {magnitude_db[0]:.1f} dB, below unity")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    below = np.nonzero(magnitude_db <= 0)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls to unity within the sweep")
    upper = below[0]
    lower = upper - 1
    share = magnitude_db[lower] / (magnitude_db[lower] - magnitude_db[upper])
    log_frequency = np.log10(frequencies[lower]) + share * (np.log10(frequencies[upper]) - np.log10(frequencies[lower]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return float(180 + crossing_phase), float(10 ** log_frequency)


def _uniform(times, values, start, stop, points):
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, times, values)


def _whole_periods(times, period, periods, earliest):
    stop = times[-1]
    start = stop - periods * period
    if start < earliest - 1e-15:
        raise MeasureError(f"{periods} whole periods before {stop:g} s start at {start:g} s, before {earliest:g} s")
    if start < times[0]:
        raise MeasureError("the run is shorter than the window")
    return start, stop


def ripple_pp(times, values, period, periods=10, earliest=0.0, samples_per_period=400):
    """Peak-to-peak of the last whole periods after a straight-line fit is taken off."""
    times, values = _arrays(times, values)
    if np.any(np.diff(times) < 0):
        raise MeasureError("time must not fall")
    start, stop = _whole_periods(times, period, periods, earliest)
    _, window = _uniform(times, values, start, stop, periods * samples_per_period + 1)
    residue = signal.detrend(window, type="linear")
    return float(residue.max() - residue.min())


def settled_residue(times, values, period, periods=10, earliest=0.0, samples_per_period=400):
    """(time, residue) over the last whole periods after a quadratic and one settling exponential
    are taken off. The exponential's time constant is the one of least residue from two periods
    up, so that it cannot follow the ripple itself."""
    times, values = _arrays(times, values)
    if np.any(np.diff(times) < 0):
        raise MeasureError("time must not fall")
    start, stop = _whole_periods(times, period, periods, earliest)
    grid, window = _uniform(times, values, start, stop, periods * samples_per_period + 1)
    scaled = (grid - start) / (stop - start)
    best = None
    for time_constant in np.geomspace(2 * period, 300e-6, 41):
        basis = np.column_stack([np.ones_like(grid), scaled, scaled ** 2, np.exp(-(grid - start) / time_constant)])
        fit, *_ = np.linalg.lstsq(basis, window, rcond=None)
        residue = window - basis @ fit
        if best is None or residue @ residue < best @ best:
            best = residue
    return grid, best


def ripple_pp_settling(times, values, period, periods=10, earliest=0.0):
    """Peak-to-peak of the last whole periods less the core's settling (see settled_residue)."""
    _, residue = settled_residue(times, values, period, periods, earliest)
    return float(residue.max() - residue.min())


def transitions(times, values, threshold, start, stop):
    """How often the values cross the threshold between start and stop."""
    times, values = _arrays(times, values)
    if stop <= start:
        raise MeasureError("the window is empty")
    slack = 1e-9 * (times[-1] - times[0])
    if start < times[0] - slack or stop > times[-1] + slack:
        raise MeasureError(f"the window {start:g} to {stop:g} s is outside the run")
    inside = (times >= start) & (times <= stop)
    above = values[inside] > threshold
    return int(np.count_nonzero(above[1:] != above[:-1]))


def period_mean(times, values, period, periods=10, earliest=0.0):
    """Mean over the last whole periods, by the trapezoid rule on the simulator's own points."""
    times, values = _arrays(times, values)
    start, stop = _whole_periods(times, period, periods, earliest)
    grid = np.union1d(times[(times > start) & (times < stop)], [start, stop])
    return float(integrate.trapezoid(np.interp(grid, times, values), grid) / (stop - start))


def settling_time(times, values, final, tolerance, start=0.0):
    """Time from start until the values enter final +/- tolerance x |final| for good."""
    times, values = _arrays(times, values)
    if tolerance <= 0 or final == 0:
        raise MeasureError("settling needs a positive tolerance and a final value other than zero")
    band = tolerance * abs(final)
    outside = np.nonzero((np.abs(values - final) > band) & (times >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError("the values are still outside the band at the end of the run")
    # interpolate the entry into the band between the last point outside and the next one
    inside_value, outside_value = values[last + 1] - final, values[last] - final
    edge = band if outside_value > 0 else -band
    share = (outside_value - edge) / (outside_value - inside_value) if outside_value != inside_value else 1.0
    entry = times[last] + share * (times[last + 1] - times[last])
    return float(entry - start)


def time_below(times, values, level, start=0.0):
    """Time from start until the values fall below level for good."""
    times, values = _arrays(times, values)
    above = np.nonzero((values >= level) & (times >= start))[0]
    if not len(above):
        return 0.0
    last = above[-1]
    if last == len(times) - 1:
        raise MeasureError("the values are still above the level at the end of the run")
    share = (values[last] - level) / (values[last] - values[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def rms_noise(frequencies, density, low, high, points=2000):
    """RMS of a noise density (per root hertz) from low to high, integrated on a fine log grid."""
    frequencies, density = _arrays(frequencies, density)
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"{low:g} to {high:g} Hz is outside the sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")

    # the density squared is interpolated in log-log, where 1/f and flat parts are straight lines
    grid = np.logspace(np.log10(low), np.log10(high), points)
    power = np.maximum(density, 1e-30) ** 2
    power_grid = 10 ** np.interp(np.log10(grid), np.log10(frequencies), np.log10(power))
    return float(np.sqrt(integrate.trapezoid(power_grid, grid)))
