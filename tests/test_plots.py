import numpy as np
import pytest

from oshtap import plots, spiceraw
from rawfile import write


def ac_runs(folder, names):
    frequency = np.logspace(1, 7, 61)
    for name in names:
        run = folder / name
        run.mkdir()
        for phase in "ab":
            write(run / f"ac_{phase}.raw", [("AC Analysis", {
                "frequency": frequency.astype(complex), "v(vref)": np.full(61, 0.01, dtype=complex),
                "v(vdd)": np.ones(61, dtype=complex)})])


def test_psrr_plot_takes_the_run_at_the_corners_own_point(tmp_path):
    ac_runs(tmp_path, ["tt_code_7.0", "tt_code_7.0_temp_-40.0_vdd_1.62", "tt_code_7.0_temp_125.0_vdd_1.62"])
    plots.psrr(tmp_path, tmp_path / "psrr.png")
    assert (tmp_path / "psrr.png").stat().st_size > 0


def test_psrr_plot_without_that_run_fails(tmp_path):
    ac_runs(tmp_path, ["tt_code_7.0_temp_-40.0_vdd_1.62"])
    with pytest.raises(spiceraw.RawError):
        plots.psrr(tmp_path, tmp_path / "psrr.png")


def test_codestep_plot_of_both_directions(tmp_path):
    (tmp_path / "tt").mkdir()
    time = np.linspace(0, 116.8e-6, 11681)
    vref = np.where((time > 80.8e-6) & (time <= 98.8e-6), 0.75, 0.4)
    write(tmp_path / "tt" / "codestep.raw", [("Transient Analysis", {"time": time, "v(vref)": vref})])
    plots.codestep(tmp_path, tmp_path / "codestep.png")
    assert (tmp_path / "codestep.png").stat().st_size > 0


def test_codestep_plot_without_the_typical_run_fails(tmp_path):
    (tmp_path / "ss").mkdir()
    with pytest.raises(plots.PlotError):
        plots.codestep(tmp_path, tmp_path / "codestep.png")
