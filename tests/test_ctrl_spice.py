import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "flow" / "ctrl_spice.py")
ctrl_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_spice)

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def small_design(cells):
    ports = {
        "CKD": {"direction": "input", "bits": [2]},
        "EN": {"direction": "input", "bits": [3]},
        "DEC": {"direction": "input", "bits": [4]},
        "TEST": {"direction": "output", "bits": [5]},
        "ON": {"direction": "output", "bits": list(range(10, 28))},
    }
    return {"modules": {"ring_controller": {"ports": ports, "cells": cells, "netnames": {}}}}


def convert(cells):
    return ctrl_spice.convert(small_design(cells), ctrl_spice.read_pin_orders(LIBRARY))


# PORTS AND PIN ORDER

def test_subcircuit_ports_run_from_on17_down_to_on0():
    text = convert({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}})
    header = text.splitlines()[1].split()
    assert header[:7] == [".subckt", "dldo_ctrl", "VIN", "VSS", "CKD", "EN", "DEC"]
    assert header[7] == "ON[17]" and header[24] == "ON[0]" and header[25] == "TEST"
    assert len(header) == 26


def test_cell_pins_follow_the_library_order():
    # Connections listed output last must still come out output first.
    cells = {"u1": {"type": "sg13g2_nand2_1", "connections": {"B": [3], "A": [2], "Y": [10]}}}
    line = [l for l in convert(cells).splitlines() if l.startswith("X")][0]
    assert line.split() == ["Xu1", "ON[0]", "CKD", "EN", "VIN", "VSS", "sg13g2_nand2_1"]


def test_bus_bits_map_to_their_own_index():
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [27], "Y": [11]}}}
    line = [l for l in convert(cells).splitlines() if l.startswith("X")][0]
    assert line.split()[1:3] == ["ON[1]", "ON[17]"]


def test_internal_nets_get_their_own_names():
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [40]}},
             "u2": {"type": "sg13g2_inv_1", "connections": {"A": [40], "Y": [5]}}}
    lines = [l.split() for l in convert(cells).splitlines() if l.startswith("X")]
    assert lines[0][1] == lines[1][2] == "n40"


# BAD NETLISTS

def test_a_constant_on_a_pin_fails():
    with pytest.raises(ctrl_spice.NetlistError):
        convert({"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [5]}}})


def test_a_cell_outside_the_library_fails():
    with pytest.raises(ctrl_spice.NetlistError):
        convert({"u1": {"type": "sg13g2_nokit_1", "connections": {"A": [4], "Y": [5]}}})


def test_a_missing_port_fails():
    design = small_design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}})
    del design["modules"]["ring_controller"]["ports"]["TEST"]
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(design, ctrl_spice.read_pin_orders(LIBRARY))


def test_an_empty_netlist_fails():
    with pytest.raises(ctrl_spice.NetlistError):
        convert({})


def test_a_garbled_netlist_file_exits_non_zero(tmp_path):
    netlist = tmp_path / "netlist.json"
    netlist.write_text('{"modules": {"ring_controller": ')
    cells = tmp_path / "cells.spice"
    cells.write_text(LIBRARY)
    output = tmp_path / "out.spice"
    assert ctrl_spice.main([str(netlist), str(cells), str(output)]) == 1
    assert not output.exists()


def test_a_good_netlist_file_is_written(tmp_path):
    netlist = tmp_path / "netlist.json"
    netlist.write_text(json.dumps(small_design(
        {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}})))
    cells = tmp_path / "cells.spice"
    cells.write_text(LIBRARY)
    output = tmp_path / "out.spice"
    assert ctrl_spice.main([str(netlist), str(cells), str(output)]) == 0
    assert output.read_text().rstrip().endswith(".ends dldo_ctrl")
