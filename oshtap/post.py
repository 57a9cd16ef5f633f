"""Figures of each Oshtap bench, from the files that its deck wrote in the run folder.

Run as `python3 -m oshtap.post BENCH` after the deck, with SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CODE set.
It prints one 'name = number' line a figure and exits non-zero where a file, a vector or an
operating point is not what the bench needs.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import guard, measure, spiceraw

CHIP = "xchip.xcore."
CLOCK_PERIOD = 2e-6
# the logic divides clk by two, so a chopper period is two clock periods
CHOP_PERIOD = 2 * CLOCK_PERIOD
CHOP = f"v({CHIP}chop)"
FAST = f"v({CHIP}fast)"
QUICK_START_PERIODS = 32
NOMINAL_VBG = 1.0
# en's edges in the power-down decks, and the level under which vref counts as off
PDCURRENT_EN_FALL = 4e-6
SLEEP_EN_FALL = 3e-6
WAKE_CLOCK_START = 10e-6
WAKE_EN_RISE = 12e-6
VREF_OFF = 10e-3


class BenchError(Exception):
    pass


class Run:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"the run's folder or vdd is not set: {error}") from None
        self.code = environment.get("SIGNOFF_CODE", "")
        self.lines = []

    def code_value(self):
        try:
            return int(float(self.code))
        except ValueError:
            raise BenchError(f"SIGNOFF_CODE '{self.code}' is not a code") from None

    def plot(self, name, index=0):
        plots = spiceraw.read(self.folder / name)
        if index >= len(plots):
            raise BenchError(f"{name} holds {len(plots)} plots, not {index + 1}")
        return plots[index]

    def operating_point(self, name, top=CHIP):
        plot = self.plot(name)
        guard.check(plot, self.vdd, top)
        return plot

    def figure(self, name, value):
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
        self.lines.append(f"{name} = {value:.6g}")


def held_phases(run, prefix, top=CHIP):
    return run.operating_point(f"{prefix}a.raw", top), run.operating_point(f"{prefix}b.raw", top)


def scalar(plot, vector):
    return float(plot[vector][0])


def taps(run):
    phase_a, phase_b = held_phases(run, "phase_")
    vref_a, vref_b = scalar(phase_a, "v(vref)"), scalar(phase_b, "v(vref)")
    vref = (vref_a + vref_b) / 2
    run.figure("vref_a", vref_a)
    run.figure("vref_b", vref_b)
    run.figure("vref", vref)
    run.figure("tap_error_pct", measure.tap_error_pct(vref, run.code_value()))


def held_margins(run, phases):
    names = [vector for vector in phases[0].variables if vector.startswith("margin_")]
    if not names:
        raise BenchError("phases.raw holds no margin vectors")
    least = {}
    for vector in names:
        least[vector] = min(scalar(plot, vector) for plot in phases) * 1e3
        run.figure(f"{vector}_mv", least[vector])
    run.figure("margin_least_mv", min(least.values()))


def held_operating_points(run):
    phases = [run.plot("phases.raw", index) for index in (0, 1)]
    for plot in phases:
        guard.check(plot, run.vdd, CHIP)
    return phases


def tb(run):
    phases = held_operating_points(run)
    phase_a, phase_b = phases
    for name, vector in (("vbg", f"v({CHIP}vbg)"), ("vref", "v(vref)"), ("vr12", f"v({CHIP}vr12)")):
        run.figure(name, (scalar(phase_a, vector) + scalar(phase_b, vector)) / 2)
    run.figure("split_mv", (scalar(phase_a, "v(vref)") - scalar(phase_b, "v(vref)")) * 1e3)
    # held-phase operating point; the clocked figure is supply.idd_ua
    run.figure("idd_ua", -(scalar(phase_a, "i(vsupply)") + scalar(phase_b, "i(vsupply)")) / 2 * 1e6)
    held_margins(run, phases)


def mc(run):
    for code in (7, 0):
        phase_a, phase_b = held_phases(run, f"code{code}_")
        for name, vector in (("vref", "v(vref)"), ("vbg", f"v({CHIP}vbg)")):
            run.figure(f"{name}_code{code}", (scalar(phase_a, vector) + scalar(phase_b, vector)) / 2)
        run.figure(f"split_code{code}_mv", (scalar(phase_a, "v(vref)") - scalar(phase_b, "v(vref)")) * 1e3)


def drift(run):
    sweeps = held_phases(run, "drift_")
    temperatures = [sweep["temp-sweep"] for sweep in sweeps]
    if len(temperatures[0]) != len(temperatures[1]) or np.any(temperatures[0] != temperatures[1]):
        raise BenchError("the two phases were swept over different temperatures")
    vref = (sweeps[0]["v(vref)"] + sweeps[1]["v(vref)"]) / 2
    run.figure("tc_ppm", measure.box_drift_ppm(temperatures[0], vref))
    run.figure("vref_min", vref.min())
    run.figure("vref_max", vref.max())


def psrr(run):
    held_phases(run, "op_")
    worst = {}
    for phase in "ab":
        sweep = run.plot(f"ac_{phase}.raw")
        frequency, supply = sweep["frequency"], sweep["v(vdd)"]
        for name, vector in (("psrr", "v(vref)"), ("vbg_psrr", f"v({CHIP}vbg)"), ("vr12_psrr", f"v({CHIP}vr12)")):
            for label, at in (("100hz", 100.0), ("1mhz", 1e6)):
                value = measure.psrr_db(frequency, sweep[vector] / supply, at)
                key = f"{name}_{label}_db"
                worst[key] = min(worst.get(key, np.inf), value)
        # ga should follow vdd, so that the mirror's gate-source voltage holds still
        follow = measure.gain_db_at(frequency, (sweep["v(xchip.ga)"] - supply) / supply, 100.0)
        worst["ga_vdd_residue_100hz_db"] = max(worst.get("ga_vdd_residue_100hz_db", -np.inf), follow)
    for key, value in worst.items():
        run.figure(key, value)


LOOPS = {
    "clamp": ("v(ga_drive)", "v(ga_gate)", "i(vclamp)"),
    "gain": ("v(fb_tap)", "v(fb_input)", "i(vgain)"),
    "buffer": ("v(vref)", "v(vref_sense)", "i(vbuffer)"),
}


def loop_gain(run, loop, phase):
    driver, load, probe = LOOPS[loop]
    series = run.plot(f"{loop}_{phase}_series.raw")
    shunt = run.plot(f"{loop}_{phase}_shunt.raw")
    frequency = series["frequency"]
    if len(frequency) != len(shunt["frequency"]) or np.any(frequency != shunt["frequency"]):
        raise BenchError(f"the two {loop} probes were swept over different frequencies")
    # i(probe) flows from the load side to the driver side inside the source
    i_load = -shunt[probe]
    i_driver = 1 + shunt[probe]
    return frequency, measure.tian_loop_gain((series[driver], series[load]), (i_driver, i_load))


def loop(run):
    held_phases(run, "op_", top="xopen.")
    for name in LOOPS:
        margins = []
        for phase in "ab":
            frequency, gain = loop_gain(run, name, phase)
            margin, crossing = measure.phase_margin(frequency, gain)
            margins.append(margin)
            run.figure(f"ugf_{name}_{phase}_khz", crossing / 1e3)
        run.figure(f"pm_{name}_deg", min(margins))


def open_loop(run):
    """Open-loop gain of an amplifier alone, from the inputs to out at the sweep's lowest frequency."""
    point = run.plot("op.raw")
    guard.check_nodes(point, run.vdd)
    run.figure("out_v", scalar(point, "v(out)"))
    sweep = run.plot("ac.raw")
    gain = np.abs(sweep["v(out)"])
    run.figure("gain_db", 20 * np.log10(gain[0]))
    frequency = np.real(sweep["frequency"])
    if gain[0] <= 1 or gain[-1] >= 1:
        raise BenchError("the gain does not cross 1 within the sweep")
    crossing = np.argmax(gain < 1)
    span = slice(crossing - 1, crossing + 1)
    run.figure("ugf_khz", 10 ** np.interp(0.0, -np.log10(gain[span]), np.log10(frequency[span])) / 1e3)


def ladder_alone(run):
    """vtapf over vr12 of the ladder alone at codes 0 and 7, as an error against tap 8 + code of 24."""
    point = run.plot("op.raw")
    guard.check_nodes(point, run.vdd)
    top = scalar(point, "v(vr12)")
    errors = []
    for code in (0, 7):
        ratio = scalar(point, f"v(vtapf{code})") / top
        error = 100 * (ratio * 24 / (8 + code) - 1)
        run.figure(f"ratio_code{code}", ratio)
        run.figure(f"error_code{code}_pct", error)
        errors.append(abs(error))
    run.figure("ratio_error_pct", max(errors))


def gain_alone(run):
    open_loop(run)


def buffer_alone(run):
    open_loop(run)


def transient(run, name, vector="v(vref)"):
    plot = run.plot(name)
    return plot["time"], plot[vector], plot


def check_filter_start(plot, phase_a, phase_b, vdd, tolerance=1e-3):
    """A chopped transient starts vbgf at the held-phase mean and vbg at phase A's point by initial
    conditions, which ngspice's transient operating point can leave without an error; vbg must
    then stay within the rails, off the filter resistor's false states."""
    vbgf, vbg = f"v({CHIP}vbgf)", f"v({CHIP}vbg)"
    held = (scalar(phase_a, vbgf) + scalar(phase_b, vbgf)) / 2
    start = float(np.real(plot[vbgf][0]))
    if abs(start - held) > tolerance:
        raise BenchError(f"vbgf starts at {start:.5f} V, {abs(start - held) * 1e3:.2f} mV from the held-phase mean "
                         f"{held:.5f} V that its initial condition sets")
    core = np.real(np.asarray(plot[vbg]))
    if abs(core[0] - scalar(phase_a, vbg)) > tolerance:
        raise BenchError(f"vbg starts at {core[0]:.5f} V, not at phase A's {scalar(phase_a, vbg):.5f} V")
    if core.min() < -0.3 or core.max() > vdd + 0.3:
        raise BenchError(f"vbg leaves the rails in the transient ({core.min():.3g} to {core.max():.3g} V)")


def check_chopping(run, plot, start, stop):
    """A divided clock changes the chopper's phase once every clock period; a run that held it, or
    whose divider missed an edge, is not a chopped run."""
    time = np.real(np.asarray(plot["time"]))
    if CHOP not in plot.data:
        raise BenchError(f"the run saved no {CHOP}")
    changes = measure.transitions(time, np.real(np.asarray(plot[CHOP])), run.vdd / 2, start, stop)
    expected = (stop - start) / CLOCK_PERIOD
    if abs(changes - expected) > 1:
        raise BenchError(f"the chopper changed phase {changes} times from {start * 1e6:g} to {stop * 1e6:g} us, "
                         f"not {expected:.0f}: the run did not chop")
    run.figure("chop_changes", changes)


def ripple(run):
    phase_a, phase_b = held_phases(run, "op_")
    time, vref, plot = transient(run, "ripple.raw")
    check_filter_start(plot, phase_a, phase_b, run.vdd)
    check_chopping(run, plot, 0.0, float(np.real(time[-1])))
    for name, vector in (("ripple_pp_mv", "v(vref)"), ("vbg_pp_mv", f"v({CHIP}vbg)"), ("vbgf_pp_mv", f"v({CHIP}vbgf)")):
        run.figure(name, measure.ripple_pp_settling(time, plot[vector], CHOP_PERIOD, periods=5, earliest=11e-6) * 1e3)
    run.figure("split_mv", (scalar(phase_a, "v(vref)") - scalar(phase_b, "v(vref)")) * 1e3)
    run.figure("vbg_split_mv", (scalar(phase_a, f"v({CHIP}vbg)") - scalar(phase_b, f"v({CHIP}vbg)")) * 1e3)


def chopmean(run):
    phase_a, phase_b = held_phases(run, "op_")
    held = (scalar(phase_a, "v(vref)") + scalar(phase_b, "v(vref)")) / 2
    time, vref, plot = transient(run, "chopmean.raw")
    check_filter_start(plot, phase_a, phase_b, run.vdd)
    check_chopping(run, plot, 300e-6, 400e-6)
    running = measure.period_mean(time, vref, CHOP_PERIOD, periods=25, earliest=300e-6)
    run.figure("held_mean", held)
    run.figure("running_mean", running)
    run.figure("mean_error_mv", abs(running - held) * 1e3)
    run.figure("split_mv", (scalar(phase_a, "v(vref)") - scalar(phase_b, "v(vref)")) * 1e3)


def duty(run):
    """The core's running mean against its held-phase mean, scaled to VREF by the tap ratio."""
    phase_a, phase_b = held_phases(run, "op_")
    vbg = f"v({CHIP}vbg)"
    held = (scalar(phase_a, vbg) + scalar(phase_b, vbg)) / 2
    time, running, plot = transient(run, "duty.raw", vbg)
    check_filter_start(plot, phase_a, phase_b, run.vdd)
    check_chopping(run, plot, 60e-6, 80e-6)
    mean = measure.period_mean(time, running, CHOP_PERIOD, periods=5, earliest=60e-6)
    vref_per_vbg = measure.ideal_tap(run.code_value()) / NOMINAL_VBG
    run.figure("mean_error_mv", abs(mean - held) * vref_per_vbg * 1e3)
    run.figure("split_mv", (scalar(phase_a, "v(vref)") - scalar(phase_b, "v(vref)")) * 1e3)


def supply(run):
    time, current, plot = transient(run, "supply.raw", "i(vsupply)")
    check_chopping(run, plot, 20e-6, 40e-6)
    run.figure("idd_ua", -measure.period_mean(time, current, CHOP_PERIOD, periods=5, earliest=20e-6) * 1e6)


def check_quick_start(run, plot, ramp_end, strict):
    """Once the logic's reset releases, fast stays high for 32 clock periods. With 2 ns clock edges,
    or with 500 ns steps, the whole circuit's transient once ran the counter seven periods long
    (startup, ss, 125 C), which moved the settling time by 20 us, and once never ended it. After
    the 1 ms ramp the logic is released during the ramp, with no clock, and the count is not
    yet right (design failures), so that bench prints its length and fails only a quick start
    that never ends."""
    time = np.real(np.asarray(plot["time"]))
    after = time >= ramp_end
    high = np.real(np.asarray(plot[FAST]))[after] > run.vdd / 2
    time = time[after]
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    start = time[rises[-1]] if len(rises) else (time[0] if high[0] else None)
    if start is None:
        raise BenchError(f"fast never rose after {ramp_end * 1e6:g} us")
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    falls = falls[time[falls] > start]
    if len(falls) != 1:
        raise BenchError("the quick start did not end: fast stayed high to the end of the run")
    periods = (time[falls[0]] - start) / CLOCK_PERIOD
    if strict and abs(periods - QUICK_START_PERIODS) > 1.5:
        raise BenchError(f"fast was high for {periods:.2f} clock periods, not {QUICK_START_PERIODS}")
    run.figure("quick_start_periods", round(periods, 2))


def settle(run, name, ramp_end, strict):
    time, vref, plot = transient(run, name)
    stop = float(np.real(time[-1]))
    check_chopping(run, plot, stop - 5 * CHOP_PERIOD, stop)
    check_quick_start(run, plot, ramp_end, strict)
    final = measure.period_mean(time, vref, CHOP_PERIOD, periods=5, earliest=ramp_end)
    run.figure("vref_final", final)
    run.figure("t_settle_us", measure.settling_time(time, vref, final, 0.005, start=0.0 if ramp_end < 100e-6 else ramp_end) * 1e6)


def startup(run):
    settle(run, "startup.raw", 10e-6, strict=True)


def startslow(run):
    settle(run, "startslow.raw", 1e-3, strict=False)


def check_chopper_held(run, plot, start, stop):
    """en low resets the divider, so the chopper rests in phase A while clk runs; a change of phase
    means that the logic was not held in reset."""
    time = np.real(np.asarray(plot["time"]))
    if CHOP not in plot.data:
        raise BenchError(f"the run saved no {CHOP}")
    chop = np.real(np.asarray(plot[CHOP]))
    changes = measure.transitions(time, chop, run.vdd / 2, start, stop)
    inside = (time >= start) & (time <= stop)
    if changes or np.any(chop[inside] > run.vdd / 2):
        raise BenchError(f"the chopper left phase A with en low ({changes} changes from {start * 1e6:g} to "
                         f"{stop * 1e6:g} us)")


def pdcurrent(run):
    """Supply current with en low, averaged over the last clock periods of the run, since clk still
    drives the logic's flip-flops. The bias gates of the clamp and the buffer discharge slowly once
    en falls, so the window sits late."""
    time, current, plot = transient(run, "pdcurrent.raw", "i(vsupply)")
    stop = float(np.real(time[-1]))
    check_chopper_held(run, plot, PDCURRENT_EN_FALL + CLOCK_PERIOD, stop)
    vref = np.real(np.asarray(plot["v(vref)"]))
    if vref[-1] > VREF_OFF:
        raise BenchError(f"vref is still {vref[-1] * 1e3:.1f} mV at the end of the run")
    run.figure("idd_ua", -measure.period_mean(time, current, CLOCK_PERIOD, periods=5, earliest=PDCURRENT_EN_FALL) * 1e6)


def sleep(run):
    """Time from en's fall, with the chopper running, until vref stays under 10 mV."""
    time, vref, plot = transient(run, "sleep.raw")
    time, vref = np.real(np.asarray(time)), np.real(np.asarray(vref))
    stop = float(time[-1])
    running = float(np.interp(SLEEP_EN_FALL, time, vref))
    code = run.code_value() if run.code else 7
    if measure.tap_error_pct(running, code) > 2.0:
        raise BenchError(f"vref is {running:.4f} V as en falls, not near code {code}: the part was not running")
    check_chopper_held(run, plot, SLEEP_EN_FALL + CLOCK_PERIOD, stop)
    run.figure("vref_running", running)
    run.figure("t_off_us", measure.time_below(time, vref, VREF_OFF, start=SLEEP_EN_FALL) * 1e6)


def wake(run):
    """VREF within 0.5 % of its final value, counted from en's rise on a live supply. Before en
    rises the part must be off with clk running, and after it the start-up, core_ok and the quick
    start run as after a supply ramp."""
    time, vref, plot = transient(run, "wake.raw")
    time, vref = np.real(np.asarray(time)), np.real(np.asarray(vref))
    stop = float(time[-1])
    asleep = float(np.interp(WAKE_EN_RISE, time, vref))
    if asleep > VREF_OFF:
        raise BenchError(f"vref is {asleep * 1e3:.1f} mV as en rises, so the part was not powered down")
    check_chopper_held(run, plot, WAKE_CLOCK_START, WAKE_EN_RISE)
    check_chopping(run, plot, stop - 5 * CHOP_PERIOD, stop)
    check_quick_start(run, plot, WAKE_EN_RISE, strict=True)
    final = measure.period_mean(time, vref, CHOP_PERIOD, periods=5, earliest=WAKE_EN_RISE)
    run.figure("vref_final", final)
    run.figure("t_settle_us", measure.settling_time(time, vref, final, 0.005, start=WAKE_EN_RISE) * 1e6)


def codestep(run):
    """Settling of VREF to 0.1 % after a step from code 0 to the run's code and after the step
    back. The final value of each is the mean over the last chopper period before the next change
    or the end of the run. The jump is the step of vtapf as the logic's step window closes, which
    VREF follows through the buffer: straight lines through 100 ns of vtapf on either side of the
    edge are carried to it, so that the ladder's own settling stays out of the figure."""
    # the deck's code changes, each 0.2 us before a rising clk edge
    changes = (80.8e-6, 98.8e-6)
    time, vref, plot = transient(run, "codestep.raw")
    time, vref = np.real(np.asarray(time)), np.real(np.asarray(vref))
    window = np.real(np.asarray(plot[f"v({CHIP}step)"]))
    vtapf = np.real(np.asarray(plot[f"v({CHIP}vtapf)"]))
    if np.real(np.asarray(plot[f"v({CHIP}fast)"]))[time >= changes[0] - CLOCK_PERIOD].max() > run.vdd / 2:
        raise BenchError("the quick start was still running at the first code change")
    check_chopping(run, plot, changes[0], float(time[-1]))

    # the row sets no code, and the deck's own is 7
    code = run.code_value() if run.code else 7
    settling, jumps = {}, {}
    for name, start, stop, target in (("up", changes[0], changes[1], code), ("down", changes[1], float(time[-1]), 0)):
        before = time <= stop
        final = measure.period_mean(time[before], vref[before], CHOP_PERIOD, periods=1, earliest=start)
        if measure.tap_error_pct(final, target) > 1.0:
            raise BenchError(f"VREF settles at {final:.5f} V after the step {name}, not near code {target}")
        settling[name] = measure.settling_time(time[before], vref[before], final, 0.001, start=start) * 1e6

        inside = (time > start) & (time < stop)
        falls = np.nonzero(inside[1:] & (window[:-1] > run.vdd / 2) & (window[1:] <= run.vdd / 2))[0]
        if len(falls) != 1:
            raise BenchError(f"the step window closed {len(falls)} times after the step {name}, not once")
        closed = time[falls[0] + 1]
        if np.any(window[(time > start + 20e-9) & (time < closed)] < run.vdd / 2):
            raise BenchError(f"the step window did not open at the step {name}")
        span, lead, lag = 100e-9, 10e-9, 30e-9
        early, late = np.interp([closed - lead - span, closed - lead], time, vtapf)
        first, last = np.interp([closed + lag, closed + lag + span], time, vtapf)
        jumps[name] = ((first - (last - first) * lag / span) - (late + (late - early) * lead / span)) * 1e3

        run.figure(f"vref_{name}", final)
        run.figure(f"t_settle_{name}_us", settling[name])
        run.figure(f"window_{name}_us", (closed - start) * 1e6)
        run.figure(f"jump_{name}_mv", jumps[name])
    run.figure("t_settle_us", max(settling.values()))
    run.figure("jump_mv", max(abs(value) for value in jumps.values()))


# bands of the output noise: the low-frequency band of a reference, and the regulator's band
NOISE_BANDS = {"0p1_10hz": (0.1, 10.0), "10hz_100khz": (10.0, 1e5)}


def clamp_flicker(spectrum):
    """Flicker noise of the clamp's devices at VREF. The running chopper moves it to the clock
    frequency and its odd harmonics, where the filter takes it out."""
    names = [name for name in spectrum.data if f".{CHIP}xclamp." in name and name.endswith(".1overf")]
    if not names:
        raise BenchError("the noise run wrote no flicker share of the clamp's devices")
    return np.sqrt(sum(np.abs(spectrum[name]) ** 2 for name in names))


def noise(run):
    """Output noise at VREF, the worse held phase. A held phase leaves the clamp's flicker noise
    unchopped, so a second figure takes it out as an estimate of the running chopper."""
    held_phases(run, "op_")
    worst = {}
    for phase in "ab":
        spectrum = run.plot(f"noise_{phase}.raw")
        frequency = np.real(spectrum["frequency"])
        held = np.abs(spectrum["onoise_spectrum"])
        chopped = np.sqrt(np.maximum(held ** 2 - clamp_flicker(spectrum) ** 2, 0.0))
        for kind, density in (("held", held), ("chopped", chopped)):
            for label, (low, high) in NOISE_BANDS.items():
                key = f"{kind}_{label}_uv"
                worst[key] = max(worst.get(key, 0.0), measure.rms_noise(frequency, density, low, high) * 1e6)
            key = f"{kind}_1khz_nv"
            at_1khz = 10 ** np.interp(3.0, np.log10(frequency), np.log10(np.maximum(density, 1e-30))) * 1e9
            worst[key] = max(worst.get(key, 0.0), at_1khz)
    for key, value in worst.items():
        run.figure(key, value)


def filter_alone(run):
    plot = run.plot("filter_alone.raw")
    vbg, vbgf = scalar(plot, "v(vbg)"), scalar(plot, "v(vbgf)")
    # the xhigh resistor's false state puts vbgf volts away without an error from ngspice
    if abs(vbg - NOMINAL_VBG) > 1e-3 or not 0.0 < vbgf < run.vdd:
        raise BenchError(f"false operating point: vbg {vbg:.6g} V, vbgf {vbgf:.6g} V")
    run.figure("drop_mv", abs(vbgf - vbg) * 1e3)


BENCHES = {function.__name__: function for function in
           (taps, tb, mc, drift, psrr, loop, ripple, chopmean, duty, supply, startup, startslow, codestep, noise,
             gain_alone, buffer_alone, pdcurrent, sleep, wake, filter_alone, ladder_alone)}


def main(argv, environment=os.environ):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m oshtap.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        run = Run(environment)
        BENCHES[argv[1]](run)
    except (BenchError, guard.GuardError, measure.MeasureError, spiceraw.RawError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(run.lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
