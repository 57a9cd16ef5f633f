import numpy as np
import pytest

from oshtap import model, spiceraw
from rawfile import write

TEMPERATURES = np.array([125, 108.5, 92, 75.5, 59, 42.5, 26, 9.5, -7, -23.5, -40])
TEMPERATURE_FIT = 300.15


def environment(folder, vdd=1.8, temperature=27):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temperature)}


def bench_without_simulator(folder):
    bench = model.Bench(environment(folder))
    bench.simulate = lambda *arguments, **keywords: None
    bench.parameter("temperature_fit", TEMPERATURE_FIT)
    bench.parameter("supply_fit", 1.8)
    return bench


def sweep(folder, name, supply=1.8, **vectors):
    point = {"temp-sweep": TEMPERATURES, "v(vdd)": np.full(len(TEMPERATURES), supply)}
    point.update({key: np.broadcast_to(value, TEMPERATURES.shape).astype(float) for key, value in vectors.items()})
    write(folder / name, [("DC transfer characteristic", point)])


def test_a_polynomial_fit_returns_its_coefficients():
    x = np.linspace(-65, 100, 11)
    assert model.fit_polynomial(x, 1.0 + 2e-5 * x - 5e-7 * x ** 2, 2) == pytest.approx([1.0, 2e-5, -5e-7], rel=1e-6)


def test_a_fit_with_too_few_points_fails():
    with pytest.raises(model.ModelError, match="at least"):
        model.fit_polynomial([1.0, 2.0], [1.0, 2.0], 2)


def test_a_degenerate_fit_fails():
    with pytest.raises(model.ModelError, match="degenerate"):
        model.fit_linear(np.column_stack([np.ones(5), np.ones(5)]), np.arange(5.0))


def test_a_fit_of_a_value_that_is_not_finite_fails():
    with pytest.raises(model.ModelError, match="finite"):
        model.fit_polynomial(np.arange(5.0), [1, 2, np.nan, 4, 5], 1)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_picks_the_worst_in_either_order(order):
    reference = np.array([0.748, 0.750, 0.751, 0.749])[::order]
    fitted = reference + np.array([0.1e-3, -2.5e-3, 1.0e-3, 0.5e-3])[::order]
    assert model.largest_error(fitted, reference) == pytest.approx(2.5e-3)


def test_largest_error_of_unequal_vectors_fails():
    with pytest.raises(model.ModelError):
        model.largest_error([1.0, 2.0], [1.0])


@pytest.mark.parametrize("vdd, other", [(1.8, 1.62), (1.62, 1.98), (1.98, 1.62)])
def test_the_second_supply_is_the_far_end_of_the_range(vdd, other):
    assert model.second_supply(vdd) == other


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.check_log(tmp_path / "core.log", 0)


def test_a_run_log_with_an_error_fails(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("Circuit: * core\nError: unknown subckt: xbgr vdd 0 ga a b oshtap_bgr\n")
    with pytest.raises(model.ModelError, match="unknown subckt"):
        model.check_log(log, 0)


def test_a_run_that_exits_badly_fails(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("Circuit: * core\n")
    with pytest.raises(model.ModelError, match="exit 1"):
        model.check_log(log, 1)


def test_a_clean_run_log_passes(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("Circuit: * core\nNote: Dynamic gmin stepping completed\n")
    model.check_log(log, 0)


def core_sweeps(folder, coefficients, split=0.0):
    value, tc1, tc2, slope = coefficients
    delta_t = TEMPERATURES + model.KELVIN - TEMPERATURE_FIT
    for index, supply in enumerate((1.8, 1.62)):
        for phase, sign in (("a", 1), ("b", -1)):
            vbg = value + tc1 * delta_t + tc2 * delta_t ** 2 + slope * (supply - 1.8) + sign * split / 2
            sweep(folder, f"core_{phase}_{index}.raw", supply, **{"v(vbg)": vbg, "v(vbgf)": vbg - 1e-6,
                  "v(a)": 0.62, "v(b)": 0.62, "i(vsupply)": -40e-6 - 2e-6 * (supply - 1.8)})


def test_the_core_fit_returns_the_known_curve_of_each_phase(tmp_path, capsys):
    bench = bench_without_simulator(tmp_path)
    core_sweeps(tmp_path, (1.0015, 1.8e-5, -5.4e-7, 4e-4), split=2e-3)
    model.fit_core(bench)
    found = bench.parameters
    assert found["vbg_a"] == pytest.approx(1.0025, abs=1e-9)
    assert found["vbg_b"] == pytest.approx(1.0005, abs=1e-9)
    for phase in "ab":
        assert found[f"vbg_{phase}_tc1"] == pytest.approx(1.8e-5, rel=1e-6)
        assert found[f"vbg_{phase}_tc2"] == pytest.approx(-5.4e-7, rel=1e-6)
        assert found[f"vbg_{phase}_supply"] == pytest.approx(4e-4, rel=1e-6)
    assert found["filter_drop"] == pytest.approx(1e-6, rel=1e-6)
    assert found["filter_leak"] == pytest.approx(0, abs=1e-12)
    assert found["idd_supply"] == pytest.approx(2e-6, rel=1e-6)


def test_the_core_fit_stops_on_a_false_operating_point(tmp_path):
    bench = bench_without_simulator(tmp_path)
    core_sweeps(tmp_path, (1.0015, 1.8e-5, -5.4e-7, 4e-4))
    sweep(tmp_path, "core_b_1.raw", 1.62, **{"v(vbg)": 1.0, "v(vbgf)": 230.0, "v(a)": 0.62, "v(b)": 0.62,
                                              "i(vsupply)": -40e-6})
    with pytest.raises(Exception, match="outside|differ"):
        model.fit_core(bench)


def test_the_core_fit_with_a_missing_sweep_fails(tmp_path):
    bench = bench_without_simulator(tmp_path)
    core_sweeps(tmp_path, (1.0015, 1.8e-5, -5.4e-7, 4e-4))
    (tmp_path / "core_a_1.raw").unlink()
    with pytest.raises(spiceraw.RawError, match="missing"):
        model.fit_core(bench)


def test_the_core_fit_with_a_garbled_sweep_fails(tmp_path):
    bench = bench_without_simulator(tmp_path)
    core_sweeps(tmp_path, (1.0015, 1.8e-5, -5.4e-7, 4e-4))
    raw = tmp_path / "core_b_0.raw"
    raw.write_text(raw.read_text().replace("e-01", "e-0l", 1))
    with pytest.raises(spiceraw.RawError):
        model.fit_core(bench)


def test_the_ladder_fit_returns_each_tap_ratio(tmp_path):
    bench = bench_without_simulator(tmp_path)
    for code in range(8):
        sweep(tmp_path, f"ladder_{code}.raw", **{"v(vtapf)": 1.2 * (8 + code) / 24, "v(top)": 1.2})
    model.fit_ladder(bench)
    for code in range(8):
        assert bench.parameters[f"tap_ratio{code}"] == pytest.approx((8 + code) / 24, rel=1e-9)


def test_the_amplifier_fit_returns_gain_offsets_and_output_resistance(tmp_path):
    bench = bench_without_simulator(tmp_path)
    gain, gain_offset, buffer_offset, slope = 1.1997, 0.3e-3, -0.1e-3, -0.3e-3
    common = {"v(vbg)": 1.0, "v(vbgf)": 1.0, "v(a)": 0.62, "v(b)": 0.62, "i(vsupply)": -82e-6}
    for index, (gain_input, buffer_input) in enumerate(zip(model.GAIN_INPUTS, model.BUFFER_INPUTS)):
        vref = buffer_input + buffer_offset + slope * (buffer_input - 0.75)
        sweep(tmp_path, f"amplifiers_{index}.raw", **common,
              **{"v(vr12)": gain * (gain_input + gain_offset), "v(vref)": vref})
    for index, drop in enumerate((0.0, 73.0 * model.LOAD_CURRENT)):
        write(tmp_path / f"load_{index}.raw", [("Operating Point", {"v(vdd)": 1.8, "v(vref)": 0.75 - drop, **{
            key: value for key, value in common.items()}})])
    model.fit_amplifiers(bench)
    found = bench.parameters
    assert found["gain"] == pytest.approx(gain, rel=1e-9)
    assert found["gain_offset"] == pytest.approx(gain_offset, abs=1e-9)
    assert found["buffer_offset"] == pytest.approx(buffer_offset, abs=1e-9)
    assert found["buffer_offset_input"] == pytest.approx(slope, rel=1e-6)
    assert found["buffer_rout"] == pytest.approx(73.0, rel=1e-6)
    assert found["idd"] == pytest.approx(82e-6, rel=1e-6)


def chip_and_model(folder, chip_vref, model_vref):
    for phase, shift in (("a", 5e-3), ("b", -5e-3)):
        sweep(folder, f"chip_{phase}.raw", **{"v(vref)": chip_vref + shift, "v(xchip.xcore.vbg)": 1.0,
              "v(xchip.xcore.vbgf)": 1.0, "v(xchip.xcore.a)": 0.62, "v(xchip.xcore.b)": 0.62, "i(vsupply)": -82e-6})
        sweep(folder, f"model_{phase}.raw", **{"v(vref)": model_vref + shift})


@pytest.mark.parametrize("order", [1, -1])
def test_the_comparison_prints_the_largest_error_of_the_held_mean(tmp_path, order):
    bench = bench_without_simulator(tmp_path)
    chip_vref = np.linspace(0.748, 0.751, len(TEMPERATURES))
    error = np.zeros(len(TEMPERATURES))
    error[3], error[8] = 1.5e-3, -0.5e-3
    chip_and_model(tmp_path, chip_vref, chip_vref + error[::order])
    model.compare(bench, tmp_path / "oshtap.osdi")
    printed = dict(line.split(" = ") for line in bench.lines)
    assert float(printed["vref_error_mv"]) == pytest.approx(1.5, rel=1e-6)
