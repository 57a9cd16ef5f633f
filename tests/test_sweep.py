import pytest

from oshtap import sweep

DECK = """* Oshtap model at code 7 in each held phase
.model oshtap_model oshtap
nchip vdd 0 code0 code1 code2 clk rst_n vref oshtap_model vbg_a=1.0015
+ gain=1.2 tap_ratio7=0.625
.control
"""


def test_the_fitted_parameters_are_read_from_the_model_deck(tmp_path):
    (tmp_path / "model.sp").write_text(DECK)
    assert sweep.fitted_parameters(tmp_path) == {"vbg_a": 1.0015, "gain": 1.2, "tap_ratio7": 0.625}


def test_a_garbled_parameter_fails(tmp_path):
    (tmp_path / "model.sp").write_text(DECK.replace("gain=1.2", "gain=1.2x"))
    with pytest.raises(sweep.SweepError):
        sweep.fitted_parameters(tmp_path)


def test_a_deck_without_the_model_instance_fails(tmp_path):
    (tmp_path / "model.sp").write_text("* empty\n.control\n")
    with pytest.raises(sweep.SweepError):
        sweep.fitted_parameters(tmp_path)


def test_the_core_label_follows_the_cells_file(tmp_path):
    (tmp_path / "cells.spice").write_text("* oshtap_bgr, extracted by Magic\n* oshtap_clamp, extracted by Magic\n")
    assert sweep.core_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text("* oshtap_bgr, extracted by Magic\n")
    assert not sweep.core_extracted(tmp_path)
