import pytest

from oshtap import spread


def sample(folder, seed, **values):
    path = folder / f"tt_sample_{seed}"
    path.mkdir()
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_spread_of_known_samples(tmp_path, capsys):
    sample(tmp_path, 1, vref_code7=0.74)
    sample(tmp_path, 2, vref_code7=0.76)
    runs = spread.samples(tmp_path)
    mean, sigma, three_sigma = spread.spread([found["vref_code7"] for found in runs.values()])
    assert mean == pytest.approx(0.75)
    assert sigma == pytest.approx(0.0141421, rel=1e-5)
    assert three_sigma == pytest.approx(3 * 0.0141421 / 0.75 * 100, rel=1e-5)
    assert spread.main(["spread", str(tmp_path), "vref_code7"]) == 0
    assert "3-sigma/mean 5.657 %" in capsys.readouterr().out


def test_samples_are_taken_in_seed_order(tmp_path):
    for seed in (10, 2, 1):
        sample(tmp_path, seed, vref_code7=seed)
    assert list(spread.samples(tmp_path)) == [1, 2, 10]


def test_one_sample_is_no_spread(tmp_path):
    sample(tmp_path, 1, vref_code7=0.75)
    with pytest.raises(spread.SpreadError):
        spread.samples(tmp_path)


def test_a_garbled_log_fails(tmp_path):
    sample(tmp_path, 1, vref_code7=0.75)
    sample(tmp_path, 2, vref_code7="0.7x5")
    assert spread.main(["spread", str(tmp_path), "vref_code7"]) == 1


def test_a_missing_figure_fails(tmp_path):
    sample(tmp_path, 1, vref_code7=0.75)
    sample(tmp_path, 2, vref_code0=0.4)
    assert spread.main(["spread", str(tmp_path), "vref_code7"]) == 1


def test_record_writes_the_spread_of_each_figure(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    sample(runs, 1, vref_code7=0.74, vref_code0=0.40)
    sample(runs, 2, vref_code7=0.76, vref_code0=0.40)
    (runs / "tt_sample_1" / "cells.spice").write_text("* oshtap_bgr, extracted by Magic\n* oshtap_clamp, extracted by Magic\n")
    record = tmp_path / "record.md"
    assert spread.main(["spread", str(runs), "vref_code7", "vref_code0", "--record", str(record), "mc-test"]) == 0
    text = record.read_text()
    assert "Run `mc-test`: the mc bench at tt, extracted core" in text
    assert "| vref_code7 | 0.75 | 0.01414 | 5.657 | 0.74 | 0.76 |" in text
    assert "| vref_code0 | 0.4 | 0 | 0.000 | 0.4 | 0.4 |" in text


def test_record_without_a_run_name_fails(tmp_path):
    assert spread.main(["spread", str(tmp_path), "vref_code7", "--record", "x.md"]) == 2


def test_record_without_the_cells_of_its_runs_fails(tmp_path):
    sample(tmp_path, 1, vref_code7=0.74)
    sample(tmp_path, 2, vref_code7=0.76)
    assert spread.main(["spread", str(tmp_path), "vref_code7", "--record", str(tmp_path / "r.md"), "mc-test"]) == 1
