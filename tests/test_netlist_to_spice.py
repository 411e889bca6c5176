# ------------------------------------------------------------------------------
# test_netlist_to_spice.py  gate netlist to kit-cell SPICE
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import netlist_to_spice as convert  # noqa: E402

KIT = """
.subckt demo_nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt demo_conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(connections):
    return {"modules": {
        "top": {
            "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                      "y": {"direction": "output", "bits": [4, 5]}},
            "netnames": {"inner": {"bits": [5]}},
            "cells": {"g1": {"type": "demo_nand2_1", "connections": connections},
                      "tie": {"type": "demo_conb_1", "connections": {"HI": [5]}}},
        },
        "demo_conb_1": {"ports": {"HI": {"direction": "output", "bits": [9]}, "LO": {"direction": "output", "bits": [8]}}},
    }}


def test_pins_in_kit_order_with_supplies():
    text = convert.convert(netlist({"Y": [4], "B": [3], "A": [2]}), "top", convert.kit_ports(KIT))
    assert ".subckt top_gates a b y_0 y_1 vddd vss" in text
    assert "xg1 a b vss vss vddd vddd y_0 demo_nand2_1" in text


def test_open_output_gets_its_own_node():
    text = convert.convert(netlist({"Y": [4], "B": [3], "A": [2]}), "top", convert.kit_ports(KIT))
    tie = next(line for line in text.splitlines() if line.startswith("xtie"))
    assert tie.split()[5] == "y_1" and tie.split()[6].startswith("n_open_")


def test_open_input_fails():
    with pytest.raises(convert.NetlistError):
        convert.convert(netlist({"Y": [4], "A": [2]}), "top", convert.kit_ports(KIT))


def test_unknown_cell_fails():
    bad = netlist({"Y": [4], "B": [3], "A": [2]})
    bad["modules"]["top"]["cells"]["g1"]["type"] = "demo_xor2_1"
    with pytest.raises(convert.NetlistError):
        convert.convert(bad, "top", convert.kit_ports(KIT))


def test_garbled_json_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{not json")
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    assert convert.main([str(tmp_path / "bad.json"), str(tmp_path / "out.spice"), "--kit", str(kit)]) == 1


def test_heavy_net_is_split_over_buffers():
    cells = {f"g{index:02d}": {"type": "demo_nand2_1", "connections": {"A": [2], "B": [3], "Y": [10 + index]}}
             for index in range(20)}
    heavy = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]}},
        "netnames": {f"y{index}": {"bits": [10 + index]} for index in range(20)}, "cells": cells},
        "demo_nand2_1": {"ports": {"A": {"direction": "input", "bits": [1]}, "B": {"direction": "input", "bits": [1]},
                                   "Y": {"direction": "output", "bits": [1]}}}}}
    text = convert.convert(heavy, "top", convert.kit_ports(KIT), max_fanout=16)
    buffers = [line for line in text.splitlines() if line.startswith("xbuffer_")]
    assert len(buffers) == 4  # a and b, each 16 + 4 loads
    assert all(line.split()[1] in ("a", "b") and line.endswith(convert.BUFFER) for line in buffers)
    gates = [line.split() for line in text.splitlines() if line.startswith("xg")]
    first = [gate[1] for gate in gates]
    assert first.count("a_buffered_0") == 16 and first.count("a_buffered_1") == 4
    assert "a" not in first
