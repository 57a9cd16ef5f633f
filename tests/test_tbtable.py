from oshtap import tbtable
from oshtap.spread import SpreadError

import pytest

POST = """vbg = 1.00157
vref = 0.75125
vr12 = 1.20186
idd_ua = 81.5
margin_bgr_xm2_mv = 488.0
margin_clamp_xm11_mv = 161.3
margin_buffer_xm3_mv = 312.9
margin_least_mv = 161.3
"""


def write_run(folder, text):
    run = folder / "tt_code_7.0"
    run.mkdir()
    (run / "post.log").write_text(text)


def test_least_margin_leads_with_its_device(tmp_path, capsys):
    write_run(tmp_path, POST)
    assert tbtable.main(["tbtable", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| least margin | 161.3 mV (clamp_xm11) |" in out
    assert out.index("| clamp_xm11 | 161.3 |") < out.index("| buffer_xm3 | 312.9 |") < out.index("| bgr_xm2 | 488.0 |")
    assert "| least |" not in out


def test_missing_supply_current_fails(tmp_path, capsys):
    write_run(tmp_path, POST.replace("idd_ua = 81.5\n", ""))
    assert tbtable.main(["tbtable", str(tmp_path)]) == 1
    assert "idd_ua" in capsys.readouterr().err


def test_no_margins_fails():
    with pytest.raises(SpreadError):
        tbtable.devices({"vbg": 1.0, "margin_least_mv": 100.0})


def test_empty_folder_fails(tmp_path):
    assert tbtable.main(["tbtable", str(tmp_path)]) == 1


def test_unreadable_line_fails(tmp_path):
    write_run(tmp_path, POST + "margin_clamp_xm1_mv = nan?\n")
    assert tbtable.main(["tbtable", str(tmp_path)]) == 1
