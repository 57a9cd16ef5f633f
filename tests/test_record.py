import pytest

from oshtap import record


def post(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "post.log").write_text(text)


def test_each_run_is_a_row_in_order(tmp_path):
    post(tmp_path, "ss_code_7", "t_settle_us = 3.5\nvref_final = 0.7501\n")
    post(tmp_path, "ff_code_7", "t_settle_us = 1.25\nvref_final = 0.7499\n")
    out = tmp_path / "record.md"
    assert record.main(["record", str(tmp_path), str(out), "--title", "Code step", "Run x.", "t_settle_us"]) == 0
    lines = out.read_text().splitlines()
    assert lines[-2:] == ["| ff_code_7 | 1.25 |", "| ss_code_7 | 3.5 |"]


def test_a_run_without_the_figure_fails(tmp_path):
    post(tmp_path, "ss_code_7", "vref_final = 0.7501\n")
    assert record.main(["record", str(tmp_path), str(tmp_path / "r.md"), "--title", "T", "x", "t_settle_us"]) == 1


def test_a_garbled_figure_fails(tmp_path):
    post(tmp_path, "ss_code_7", "t_settle_us = fast\n")
    assert record.main(["record", str(tmp_path), str(tmp_path / "r.md"), "--title", "T", "x", "t_settle_us"]) == 1


def test_an_empty_folder_fails(tmp_path):
    assert record.main(["record", str(tmp_path), str(tmp_path / "r.md"), "--title", "T", "x", "t_settle_us"]) == 1
