import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_netlist  # noqa: E402

KIT = """* a two-cell stand-in for the kit's SPICE library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR
+ Y
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""


def port(direction, *bits):
    return {"direction": direction, "bits": list(bits)}


def design():
    """oshtap_ctrl reduced to one inverter per output and a tap cell, in Yosys's JSON form."""
    ports = {"clk": port("input", 2), "hold": port("input", 3), "rst_n": port("input", 4),
             "core_ok": port("input", 5), "code": port("input", 6, 7, 8), "fast": port("output", 9),
             "chop": port("output", 10), "step": port("output", 11), "sel": port("output", *range(12, 20)),
             "en": port("input", 20)}
    cells = {"tap_1": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}}}
    for index, bit in enumerate(range(9, 20)):
        cells[f"out[{index}]$inv"] = {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                                      "connections": {"A": [2 + index % 7], "Y": [bit]}}
    return {"modules": {"oshtap_ctrl": {"ports": ports, "cells": cells, "netnames": {}}}}


@pytest.fixture
def written(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    monkeypatch.setattr(ctrl_netlist, "kit_spice_path", lambda: str(kit))
    source = tmp_path / "oshtap_ctrl.json"
    source.write_text(json.dumps(design()))
    target = tmp_path / "oshtap_ctrl.spice"
    monkeypatch.setattr(sys, "argv", ["ctrl_netlist.py", str(source), str(target)])
    ctrl_netlist.main()
    return target


def test_cells_connect_by_pin_name_and_the_tap_is_dropped(written):
    ports, cells = ctrl_netlist.read_subcircuit(written)
    assert ports == ctrl_netlist.TOP_PORTS
    assert len(cells) == 11
    assert cells["Xout0_inv"] == ("sky130_fd_sc_hd__inv_1", ("clk", "vss", "vss", "vdd", "vdd", "fast"))
    assert "tapvpwrvgnd" not in written.read_text()


def test_a_netlist_equals_itself(written):
    assert ctrl_netlist.compare(written, written) == 0


def test_a_moved_connection_is_found(written, tmp_path):
    changed = tmp_path / "changed.spice"
    changed.write_text(written.read_text().replace("Xout0_inv clk", "Xout0_inv rst_n"))
    found = ctrl_netlist.differences(ctrl_netlist.read_subcircuit(written), ctrl_netlist.read_subcircuit(changed))
    assert len(found) == 1 and found[0].startswith("Xout0_inv")
    assert ctrl_netlist.compare(written, changed) == 1


def test_a_renamed_or_missing_cell_is_found(written, tmp_path):
    changed = tmp_path / "changed.spice"
    changed.write_text(written.read_text().replace("Xout8_inv", "Xspare"))
    found = ctrl_netlist.differences(ctrl_netlist.read_subcircuit(written), ctrl_netlist.read_subcircuit(changed))
    assert found == [
        "Xout8_inv (sky130_fd_sc_hd__inv_1) is only in the first",
        "Xspare (sky130_fd_sc_hd__inv_1) is only in the second",
    ]


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no whole subcircuit"),
    (".subckt oshtap_ctrl vdd vss\nXa a b inv\n", "no whole subcircuit"),
    (".subckt oshtap_ctrl vdd vss\n.ends\n", "holds no cells"),
    (".subckt oshtap_ctrl vdd vss\nR1 a b 1k\n.ends\n", "unparsed line"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        ctrl_netlist.read_subcircuit(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        ctrl_netlist.read_subcircuit(tmp_path / "none.spice")
