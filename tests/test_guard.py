import pytest

from oshtap import guard, spiceraw
from rawfile import operating_point, write

TOP = "xchip.xcore."


def point(tmp_path, **changes):
    plot, = spiceraw.read(write(tmp_path / "op.raw", [("Operating Point", operating_point(**changes))]))
    return plot


def test_a_working_point_passes(tmp_path):
    guard.check(point(tmp_path), 1.8, TOP)


def test_a_filter_left_behind_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="vbgf and vbg differ"):
        guard.check(point(tmp_path, **{f"v({TOP}vbgf)": 0.1}), 1.8, TOP)


def test_a_false_state_of_the_xhigh_resistor_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="outside"):
        guard.check(point(tmp_path, **{f"v({TOP}xfilter.xr1.t1)": 230.0}), 1.8, TOP)


def test_a_node_below_ground_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="outside"):
        guard.check(point(tmp_path, **{"v(vref)": -0.31}), 1.8, TOP)


def test_a_core_without_current_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="core current"):
        guard.check(point(tmp_path, **{f"v({TOP}a)": 0.05, f"v({TOP}b)": 0.05}), 1.8, TOP)


def test_a_supply_current_out_of_window_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="supply current"):
        guard.check(point(tmp_path, **{"i(vsupply)": -2e-6}), 1.8, TOP)


def test_a_small_filter_error_passes_and_a_larger_fails(tmp_path):
    guard.check(point(tmp_path, **{f"v({TOP}vbgf)": 1.00015}), 1.8, TOP)
    with pytest.raises(guard.GuardError):
        guard.check(point(tmp_path, **{f"v({TOP}vbgf)": 1.00025}), 1.8, TOP)


def test_a_point_without_the_filter_nodes_fails(tmp_path):
    plot, = spiceraw.read(write(tmp_path / "op.raw", [("Operating Point", {"v(vref)": [0.75], "i(vsupply)": [-9e-5]})]))
    with pytest.raises(spiceraw.RawError):
        guard.check(plot, 1.8, TOP)


def test_a_block_without_the_core_passes_within_the_rails(tmp_path):
    guard.check_nodes(point(tmp_path), 1.8)


def test_a_block_node_above_the_rail_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="outside"):
        guard.check_nodes(point(tmp_path, **{"v(vtapf)": 2.2}), 1.8)
