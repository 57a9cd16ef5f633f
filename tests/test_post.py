import numpy as np
import pytest

from oshtap import post
from rawfile import operating_point, write

TOP = "xchip.xcore."


def run(bench, folder, code=7, vdd=1.8):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CODE": str(code)}
    return post.main(["post", bench], environment)


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


def op(folder, name, **changes):
    write(folder / name, [("Operating Point", operating_point(**changes))])


def test_taps_takes_the_mean_of_the_phases(tmp_path, capsys):
    op(tmp_path, "phase_a.raw", **{"v(vref)": 0.760})
    op(tmp_path, "phase_b.raw", **{"v(vref)": 0.744})
    assert run("taps", tmp_path) == 0
    found = figures(capsys)
    assert found["vref"] == pytest.approx(0.752)
    assert found["tap_error_pct"] == pytest.approx(0.002 / 0.75 * 100, rel=1e-3)


def test_taps_at_another_code(tmp_path, capsys):
    op(tmp_path, "phase_a.raw", **{"v(vref)": 0.404})
    op(tmp_path, "phase_b.raw", **{"v(vref)": 0.404})
    assert run("taps", tmp_path, code=0) == 0
    assert figures(capsys)["tap_error_pct"] == pytest.approx(1.0)


def test_taps_with_a_missing_phase_fails(tmp_path, capsys):
    op(tmp_path, "phase_a.raw")
    assert run("taps", tmp_path) == 1
    assert "missing" in capsys.readouterr().err


def test_taps_with_a_bad_operating_point_fails(tmp_path, capsys):
    op(tmp_path, "phase_a.raw")
    op(tmp_path, "phase_b.raw", **{f"v({TOP}vbgf)": 0.1})
    assert run("taps", tmp_path) == 1
    assert "vbgf" in capsys.readouterr().err


def psrr_sweep(folder, phase, floor_db):
    frequency = np.logspace(1, 7, 121)
    supply = np.ones_like(frequency, dtype=complex)
    vref = 10 ** (-floor_db / 20) * (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e5)
    write(folder / f"ac_{phase}.raw", [("AC Analysis", {
        "frequency": frequency.astype(complex), "v(vref)": vref, "v(vdd)": supply, "v(xchip.ga)": supply * 0.999,
        f"v({TOP}vbg)": vref / 2, f"v({TOP}vr12)": vref})])


@pytest.mark.parametrize("floors", [(50, 47), (47, 50)])
def test_psrr_reports_the_worse_phase_in_either_order(tmp_path, capsys, floors):
    op(tmp_path, "op_a.raw")
    op(tmp_path, "op_b.raw")
    psrr_sweep(tmp_path, "a", floors[0])
    psrr_sweep(tmp_path, "b", floors[1])
    assert run("psrr", tmp_path) == 0
    found = figures(capsys)
    assert found["psrr_100hz_db"] == pytest.approx(47, abs=0.01)
    assert found["psrr_1mhz_db"] == pytest.approx(27, abs=0.1)


def loop_files(folder, phase, name, second_pole):
    frequency = np.logspace(0, 8, 161)
    s = 1j * 2 * np.pi * frequency
    amplifier = 1e3 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * second_pole)))
    output, load = 1e3, 1 / (s * 1e-12)
    v_load = 1 / (1 + amplifier + output / load)
    node = 1 / (1 / load + (1 + amplifier) / output)
    nodes = {"clamp": ("v(ga_drive)", "v(ga_gate)"), "gain": ("v(fb_tap)", "v(fb_input)"), "buffer": ("v(vref)", "v(vref_sense)")}
    others = {key: np.full_like(s, 1e-3) for pair in nodes.values() for key in pair}
    driver, sense = nodes[name]
    others[driver], others[sense] = v_load - 1, v_load
    write(folder / f"{name}_{phase}_series.raw", [("AC Analysis", {"frequency": frequency.astype(complex), **others})])
    currents = {"i(vclamp)": np.full_like(s, 1e-3), "i(vgain)": np.full_like(s, 1e-3), "i(vbuffer)": np.full_like(s, 1e-3)}
    currents[{"clamp": "i(vclamp)", "gain": "i(vgain)", "buffer": "i(vbuffer)"}[name]] = -node / load
    write(folder / f"{name}_{phase}_shunt.raw", [("AC Analysis", {"frequency": frequency.astype(complex), **currents})])
    return amplifier


@pytest.mark.parametrize("poles", [(1e6, 1e5), (1e5, 1e6)])
def test_loop_reports_the_worse_phase_in_either_order(tmp_path, capsys, poles):
    for phase in "ab":
        op(tmp_path, f"op_{phase}.raw", **{"v(xopen.vbg)": 1.0, "v(xopen.vbgf)": 1.0, "v(xopen.a)": 0.6, "v(xopen.b)": 0.6})
    for name in post.LOOPS:
        for phase, pole in zip("ab", poles):
            loop_files(tmp_path, phase, name, pole)
    assert run("loop", tmp_path) == 0
    found = figures(capsys)
    # 1e3 x 100 Hz puts unity near 100 kHz; a second pole there leaves about 52 deg, at 1 MHz about 84 deg
    for name in post.LOOPS:
        assert 45 < found[f"pm_{name}_deg"] < 56


def test_an_unknown_bench_is_refused(tmp_path):
    assert run("nothing", tmp_path) == 2


def tb_files(folder, phase_a_margins, phase_b_margins):
    write(folder / "phases.raw", [("Operating Point", {**operating_point(**{"v(vref)": 0.76}), **phase_a_margins}),
                                  ("Operating Point", {**operating_point(**{"v(vref)": 0.74}), **phase_b_margins})])


@pytest.mark.parametrize("swap", [False, True])
def test_tb_reports_the_least_margin_of_either_phase(tmp_path, capsys, swap):
    first = {"margin_clamp_xm8": 0.250, "margin_gain_xm6": 0.180}
    second = {"margin_clamp_xm8": 0.090, "margin_gain_xm6": 0.300}
    tb_files(tmp_path, *((second, first) if swap else (first, second)))
    assert run("tb", tmp_path) == 0
    found = figures(capsys)
    assert found["margin_clamp_xm8_mv"] == pytest.approx(90)
    assert found["margin_gain_xm6_mv"] == pytest.approx(180)
    assert found["margin_least_mv"] == pytest.approx(90)
    assert found["vref"] == pytest.approx(0.75)
    assert found["split_mv"] == pytest.approx(20)


def test_tb_keeps_a_negative_margin(tmp_path, capsys):
    tb_files(tmp_path, {"margin_gain_xm6": -0.125}, {"margin_gain_xm6": 0.2})
    assert run("tb", tmp_path) == 0
    assert figures(capsys)["margin_least_mv"] == pytest.approx(-125)


def test_tb_without_margins_fails(tmp_path, capsys):
    write(tmp_path / "phases.raw", [("Operating Point", operating_point()), ("Operating Point", operating_point())])
    assert run("tb", tmp_path) == 1
    assert "margin" in capsys.readouterr().err


def test_tb_with_one_phase_fails(tmp_path, capsys):
    write(tmp_path / "phases.raw", [("Operating Point", {**operating_point(), "margin_gain_xm6": 0.2})])
    assert run("tb", tmp_path) == 1


def gain_alone_files(folder, dc_gain, out=1.2):
    """The gain stage alone with one pole at 100 Hz."""
    write(folder / "op.raw", [("Operating Point", {"v(out)": out, "v(inp)": 1.0, "v(inn)": 1.0, "i(vsupply)": -15e-6})])
    frequency = np.logspace(-2, 8, 101)
    gain = dc_gain / (1 + 1j * frequency / 100.0)
    write(folder / "ac.raw", [("AC Analysis", {"frequency": frequency.astype(complex), "v(out)": gain})])


def test_gain_alone_reads_the_gain_at_the_lowest_frequency(tmp_path, capsys):
    gain_alone_files(tmp_path, 1e4)
    assert run("gain_alone", tmp_path) == 0
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(80, abs=0.01)
    # 1e4 x 100 Hz
    assert found["ugf_khz"] == pytest.approx(1e3, rel=0.02)


def test_gain_alone_with_out_beyond_the_rails_fails(tmp_path):
    gain_alone_files(tmp_path, 1e4, out=2.5)
    assert run("gain_alone", tmp_path) == 1


def test_gain_alone_that_never_falls_to_one_fails(tmp_path, capsys):
    gain_alone_files(tmp_path, 1e9)
    assert run("gain_alone", tmp_path) == 1
    assert "cross" in capsys.readouterr().err


def ladder_alone_files(folder, vtapf0=0.4, vtapf7=0.75, vr12=1.2):
    write(folder / "op.raw", [("Operating Point", {"v(vr12)": vr12, "v(vtapf0)": vtapf0, "v(vtapf7)": vtapf7,
                                                   "v(fb0)": 1.0, "v(fb7)": 1.0, "i(vsupply)": -1e-9})])


def test_ladder_alone_reads_the_worse_code(tmp_path, capsys):
    # 0.3 % low at code 0, exact at code 7
    ladder_alone_files(tmp_path, vtapf0=0.4 * 0.997)
    assert run("ladder_alone", tmp_path) == 0
    found = figures(capsys)
    assert found["error_code0_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert found["error_code7_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(0.3, abs=1e-6)


def test_ladder_alone_with_a_node_beyond_the_rails_fails(tmp_path):
    ladder_alone_files(tmp_path, vtapf7=2.5)
    assert run("ladder_alone", tmp_path) == 1


def test_buffer_alone_reads_the_gain_at_the_lowest_frequency(tmp_path, capsys):
    gain_alone_files(tmp_path, 1e4, out=0.75)
    assert run("buffer_alone", tmp_path) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(80, abs=0.01)


def ripple_files(folder, filter_start, core_shift=0.0, core_jump=0.0, chopping=True):
    """Held phases with vbgf and vbg at 0.99 and 1.01 V, and a 31 us run whose vbgf starts at
    filter_start and whose vbg starts at phase A's point, shifted by core_shift, and jumps by
    core_jump at 20 us.
    The chopper changes phase on every clock edge from 1 us, or not at all."""
    op(folder, "op_a.raw", **{"v(vref)": 0.74, f"v({TOP}vbg)": 0.99, f"v({TOP}vbgf)": 0.99})
    op(folder, "op_b.raw", **{"v(vref)": 0.76, f"v({TOP}vbg)": 1.01, f"v({TOP}vbgf)": 1.01})
    time = np.linspace(0, 31e-6, 3101)
    triangle = np.abs(((time - 1e-6) / 4e-6) % 1 - 0.5) - 0.25
    vbgf = 1.0 + (filter_start - 1.0) * np.exp(-time / 80e-6) + 20e-6 * triangle
    vbg = 0.99 + core_shift + 4e-3 * triangle + core_jump * (time > 20e-6)
    chop = np.where(((time - 1e-6) // 2e-6) % 2 == 0, 1.8, 0.0) * (time >= 1e-6) if chopping else np.zeros_like(time)
    write(folder / "ripple.raw", [("Transient Analysis", {"time": time, "v(vref)": 0.75 * vbgf,
                                                           f"v({TOP}vbg)": vbg, f"v({TOP}vbgf)": vbgf,
                                                           f"v({TOP}chop)": chop})])


def test_ripple_started_at_the_held_mean_is_measured(tmp_path, capsys):
    ripple_files(tmp_path, 1.0)
    assert run("ripple", tmp_path) == 0
    found = figures(capsys)
    assert found["ripple_pp_mv"] == pytest.approx(0.75 * 20e-3 * 0.5, rel=0.05)
    assert abs(found["chop_changes"] - 15.5) <= 1


def test_ripple_that_did_not_chop_fails(tmp_path, capsys):
    ripple_files(tmp_path, 1.0, chopping=False)
    assert run("ripple", tmp_path) == 1
    assert "did not chop" in capsys.readouterr().err


def test_ripple_whose_filter_left_its_initial_condition_fails(tmp_path, capsys):
    ripple_files(tmp_path, 0.95)
    assert run("ripple", tmp_path) == 1
    assert "initial condition" in capsys.readouterr().err


def test_ripple_whose_core_starts_off_phase_a_fails(tmp_path, capsys):
    ripple_files(tmp_path, 1.0, core_shift=2e-3)
    assert run("ripple", tmp_path) == 1
    assert "phase A" in capsys.readouterr().err


def test_ripple_whose_core_leaves_the_rails_fails(tmp_path, capsys):
    ripple_files(tmp_path, 1.0, core_jump=-413.0)
    assert run("ripple", tmp_path) == 1
    assert "rails" in capsys.readouterr().err


def supply_file(folder, chop_edges):
    """A 40 us run drawing 80 uA, with 20 uA more in phase B, whose chopper changes phase at the clock edges given."""
    time = np.sort(np.concatenate([np.linspace(0, 40e-6, 4001), np.asarray(chop_edges) + 1e-12]))
    count = np.searchsorted(np.asarray(chop_edges), time, side="left")
    phase_b = (count % 2).astype(float)
    write(folder / "supply.raw", [("Transient Analysis", {"time": time, "i(vsupply)": -(80e-6 + 20e-6 * phase_b),
                                                           "v(vref)": np.full_like(time, 0.75),
                                                           f"v({TOP}chop)": 1.8 * phase_b})])


def test_supply_averages_whole_chopper_periods(tmp_path, capsys):
    supply_file(tmp_path, np.arange(1e-6, 40e-6, 2e-6))
    assert run("supply", tmp_path) == 0
    assert figures(capsys)["idd_ua"] == pytest.approx(90.0, rel=2e-3)


def test_supply_whose_divider_missed_edges_fails(tmp_path, capsys):
    supply_file(tmp_path, np.arange(1e-6, 40e-6, 4e-6))
    assert run("supply", tmp_path) == 1
    assert "did not chop" in capsys.readouterr().err


def startup_file(folder, fast_periods):
    """A 160 us start-up whose VREF settles from 30 us with a time constant of 5 us, whose
    chopper changes phase on every clock edge from 10 us, and whose quick start runs from 16 us
    for the clock periods given."""
    time = np.sort(np.concatenate([np.linspace(0, 160e-6, 16001), np.arange(10e-6, 160e-6, 2e-6) + 1e-12]))
    vref = 0.75 - 0.05 * np.exp(-np.clip(time - 30e-6, 0, None) / 5e-6)
    chop = np.where(((time - 10e-6) // 2e-6) % 2 == 0, 1.8, 0.0) * (time >= 10e-6)
    fast = np.where((time >= 16e-6) & (time < 16e-6 + fast_periods * 2e-6), 1.8, 0.0)
    write(folder / "startup.raw", [("Transient Analysis", {"time": time, "v(vref)": vref,
                                                            f"v({TOP}chop)": chop, f"v({TOP}fast)": fast})])


def test_startup_settles_after_a_quick_start_of_32_periods(tmp_path, capsys):
    startup_file(tmp_path, 32)
    assert run("startup", tmp_path) == 0
    found = figures(capsys)
    assert found["quick_start_periods"] == pytest.approx(32)
    assert found["t_settle_us"] == pytest.approx(30 + 5 * np.log(0.05 / 0.00375), rel=0.01)


def test_startup_whose_counter_missed_edges_fails(tmp_path, capsys):
    startup_file(tmp_path, 39)
    assert run("startup", tmp_path) == 1
    assert "not 32" in capsys.readouterr().err


def test_startup_whose_quick_start_never_ended_fails(tmp_path, capsys):
    startup_file(tmp_path, 100)
    assert run("startup", tmp_path) == 1
    assert "did not end" in capsys.readouterr().err


def noise_spectrum(folder, phase, white, clamp_flicker_at_1hz):
    frequency = np.logspace(-1, 6, 36)
    flicker = clamp_flicker_at_1hz / np.sqrt(frequency)
    write(folder / f"noise_{phase}.raw", [("Noise Spectral Density Curves", {
        "frequency": frequency, "onoise_spectrum": np.sqrt(white ** 2 + flicker ** 2),
        f"onoise.m.{TOP}xclamp.x1.msky130_fd_pr__nfet_01v8.1overf": flicker})])


def test_noise_takes_the_worse_phase_and_removes_the_clamp_flicker(tmp_path, capsys):
    op(tmp_path, "op_a.raw")
    op(tmp_path, "op_b.raw")
    noise_spectrum(tmp_path, "a", 100e-9, 10e-6)
    noise_spectrum(tmp_path, "b", 200e-9, 10e-6)
    assert run("noise", tmp_path) == 0
    found = figures(capsys)
    assert found["chopped_10hz_100khz_uv"] == pytest.approx(200e-9 * np.sqrt(1e5 - 10) * 1e6, rel=1e-3)
    assert found["chopped_1khz_nv"] == pytest.approx(200, rel=1e-3)
    held = np.sqrt((200e-9) ** 2 * 9.9 + (10e-6) ** 2 * np.log(100)) * 1e6
    assert found["held_0p1_10hz_uv"] == pytest.approx(held, rel=1e-3)


def test_noise_without_the_clamp_share_fails(tmp_path, capsys):
    op(tmp_path, "op_a.raw")
    op(tmp_path, "op_b.raw")
    frequency = np.logspace(-1, 6, 36)
    for phase in "ab":
        write(tmp_path / f"noise_{phase}.raw", [("Noise Spectral Density Curves", {
            "frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-7)})])
    assert run("noise", tmp_path) == 1
    assert "clamp" in capsys.readouterr().err


def codestep_file(folder, up_tau=0.2e-6, down_tau=0.2e-6, window=True, jump=0.0):
    """A 116.8 us run stepping from code 0 to 7 at 80.8 us and back at 98.8 us, settling with the
    time constants given, the step window open for 2.2 us after each change, and vtapf jumping by
    jump as each window closes."""
    time = np.sort(np.concatenate([np.linspace(0, 116.8e-6, 116801), [80.8e-6 + 1e-12, 98.8e-6 + 1e-12]]))
    vref = np.full_like(time, 0.4)
    up = (time > 80.8e-6) & (time <= 98.8e-6)
    down = time > 98.8e-6
    vref[up] = 0.75 - 0.35 * np.exp(-(time[up] - 80.8e-6) / up_tau)
    vref[down] = 0.4 + 0.35 * np.exp(-(time[down] - 98.8e-6) / down_tau)
    step = np.zeros_like(time)
    if window:
        step[((time > 80.8e-6) & (time < 83.0e-6)) | ((time > 98.8e-6) & (time < 101.0e-6))] = 1.8
    vtapf = vref + jump * (((time >= 83.0e-6) & (time <= 98.8e-6)) | (time >= 101.0e-6))
    chop = np.where(((time - 1e-6) // 2e-6) % 2 == 0, 1.8, 0.0) * (time >= 1e-6)
    fast = np.where((time > 5e-6) & (time < 69e-6), 1.8, 0.0)
    write(folder / "codestep.raw", [("Transient Analysis", {
        "time": time, "v(vref)": vref, f"v({TOP}step)": step, f"v({TOP}fast)": fast,
        f"v({TOP}chop)": chop, f"v({TOP}vtapf)": vtapf})])


def test_codestep_takes_the_slower_direction(tmp_path, capsys):
    codestep_file(tmp_path, up_tau=0.3e-6, down_tau=0.2e-6)
    assert run("codestep", tmp_path, code="") == 0
    found = figures(capsys)
    assert found["t_settle_up_us"] == pytest.approx(0.3 * np.log(0.35 / 0.00075), rel=0.01)
    assert found["t_settle_down_us"] == pytest.approx(0.2 * np.log(0.35 / 0.0004), rel=0.01)
    assert found["t_settle_us"] == pytest.approx(found["t_settle_up_us"])


def test_codestep_takes_the_slower_direction_the_other_way(tmp_path, capsys):
    codestep_file(tmp_path, up_tau=0.2e-6, down_tau=0.3e-6)
    assert run("codestep", tmp_path, code="") == 0
    found = figures(capsys)
    assert found["t_settle_us"] == pytest.approx(0.3 * np.log(0.35 / 0.0004), rel=0.01)


def test_codestep_measures_the_jump_as_the_window_closes(tmp_path, capsys):
    codestep_file(tmp_path, jump=0.1e-3)
    assert run("codestep", tmp_path, code="") == 0
    assert figures(capsys)["jump_mv"] == pytest.approx(0.1, rel=0.05)


def test_codestep_without_a_window_fails(tmp_path, capsys):
    codestep_file(tmp_path, window=False)
    assert run("codestep", tmp_path, code="") == 1
    assert "window" in capsys.readouterr().err


def chop_wave(time, start, stop):
    """The divided clock: a change of phase at every clock edge from start until stop, then phase A."""
    running = (time >= start) & (time < stop)
    return np.where(running & (((time - start) // 2e-6) % 2 == 0), 1.8, 0.0)


def pdcurrent_file(folder, chop_stops=4e-6, vref_end=0.0):
    """A 60.5 us run drawing 80 uA until en falls at 4 us and 0.3 uA after, with a spike of 20 uA
    for 10 ns at every clock edge."""
    time = np.sort(np.concatenate([np.linspace(0, 60.5e-6, 12101), np.arange(1e-6, 60.5e-6, 1e-6) + 5e-9]))
    edge = (time % 1e-6) < 10e-9
    current = np.where(time < 4e-6, 80e-6, 0.3e-6) + np.where(edge & (time > 1e-6), 20e-6, 0.0)
    vref = np.where(time < 4e-6, 0.75, vref_end)
    write(folder / "pdcurrent.raw", [("Transient Analysis", {"time": time, "i(vsupply)": -current, "v(vref)": vref,
                                                              f"v({TOP}chop)": chop_wave(time, 1e-6, chop_stops)})])


def test_pdcurrent_averages_the_last_clock_periods(tmp_path, capsys):
    pdcurrent_file(tmp_path)
    assert run("pdcurrent", tmp_path) == 0
    assert figures(capsys)["idd_ua"] == pytest.approx(0.3 + 20 * 0.01, rel=0.02)


def test_pdcurrent_whose_chopper_kept_running_fails(tmp_path, capsys):
    pdcurrent_file(tmp_path, chop_stops=60.5e-6)
    assert run("pdcurrent", tmp_path) == 1
    assert "left phase A" in capsys.readouterr().err


def test_pdcurrent_with_vref_still_up_fails(tmp_path, capsys):
    pdcurrent_file(tmp_path, vref_end=0.2)
    assert run("pdcurrent", tmp_path) == 1
    assert "vref is still" in capsys.readouterr().err


def sleep_file(folder, tau=1e-6, running=0.75, chop_stops=3e-6):
    """A 25 us run whose vref decays from its running level with the time constant given once en
    falls at 3 us."""
    time = np.sort(np.concatenate([np.linspace(0, 25e-6, 5001), [3e-6]]))
    vref = np.where(time < 3e-6, running, running * np.exp(-np.clip(time - 3e-6, 0, None) / tau))
    write(folder / "sleep.raw", [("Transient Analysis", {"time": time, "v(vref)": vref,
                                                          f"v({TOP}chop)": chop_wave(time, 1e-6, chop_stops)})])


def test_sleep_times_vref_under_10_mv(tmp_path, capsys):
    sleep_file(tmp_path, tau=2e-6)
    assert run("sleep", tmp_path) == 0
    found = figures(capsys)
    assert found["vref_running"] == pytest.approx(0.75)
    assert found["t_off_us"] == pytest.approx(2 * np.log(75), rel=0.01)


def test_sleep_of_a_part_that_was_not_running_fails(tmp_path, capsys):
    sleep_file(tmp_path, running=0.2)
    assert run("sleep", tmp_path) == 1
    assert "was not running" in capsys.readouterr().err


def test_sleep_whose_vref_stays_up_fails(tmp_path, capsys):
    sleep_file(tmp_path, tau=1e-3)
    assert run("sleep", tmp_path) == 1
    assert "still above" in capsys.readouterr().err


def test_sleep_whose_chopper_kept_running_fails(tmp_path, capsys):
    sleep_file(tmp_path, chop_stops=25e-6)
    assert run("sleep", tmp_path) == 1
    assert "left phase A" in capsys.readouterr().err


def wake_file(folder, fast_periods=32, asleep=0.0):
    """A 140 us run with clk from 10 us and en rising at 12 us: vref sits at the level given until
    then, and settles from 20 us with a time constant of 5 us; the chopper runs from 14 us and the
    quick start from 16 us for the clock periods given."""
    time = np.sort(np.concatenate([np.linspace(0, 140e-6, 14001), np.arange(14e-6, 140e-6, 2e-6) + 1e-12]))
    vref = np.where(time < 12e-6, asleep, 0.75 - 0.75 * np.exp(-np.clip(time - 20e-6, 0, None) / 5e-6))
    fast = np.where((time >= 16e-6) & (time < 16e-6 + fast_periods * 2e-6), 1.8, 0.0)
    write(folder / "wake.raw", [("Transient Analysis", {"time": time, "v(vref)": vref, f"v({TOP}fast)": fast,
                                                         f"v({TOP}chop)": chop_wave(time, 14e-6, 1.0)})])


def test_wake_counts_from_the_rise_of_en(tmp_path, capsys):
    wake_file(tmp_path)
    assert run("wake", tmp_path) == 0
    found = figures(capsys)
    assert found["quick_start_periods"] == pytest.approx(32)
    assert found["t_settle_us"] == pytest.approx(8 + 5 * np.log(1 / 0.005), rel=0.01)


def test_wake_of_a_part_that_was_not_off_fails(tmp_path, capsys):
    wake_file(tmp_path, asleep=0.3)
    assert run("wake", tmp_path) == 1
    assert "not powered down" in capsys.readouterr().err


def test_wake_whose_counter_missed_edges_fails(tmp_path, capsys):
    wake_file(tmp_path, fast_periods=36)
    assert run("wake", tmp_path) == 1
    assert "not 32" in capsys.readouterr().err


def filter_point(folder, vbgf):
    write(folder / "filter_alone.raw", [("Operating Point", {"v(vbg)": 1.0, "v(vbgf)": vbgf})])


def test_filter_alone_gives_the_drop_in_millivolts(tmp_path, capsys):
    filter_point(tmp_path, 0.99998)
    assert run("filter_alone", tmp_path) == 0
    assert figures(capsys)["drop_mv"] == pytest.approx(0.02, rel=1e-6)


def test_filter_alone_refuses_the_false_state(tmp_path, capsys):
    filter_point(tmp_path, -412.0)
    assert run("filter_alone", tmp_path) == 1
    assert "false operating point" in capsys.readouterr().err
