# ------------------------------------------------------------------------------
# test_netlist_to_spice.py  gate netlist to kit-cell SPICE
# ------------------------------------------------------------------------------

import json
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


def test_no_buffers_when_fanout_is_unlimited():
    cells = {f"g{index:02d}": {"type": "demo_nand2_1", "connections": {"A": [2], "B": [3], "Y": [10 + index]}}
             for index in range(50)}
    heavy = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]}},
        "netnames": {f"y{index}": {"bits": [10 + index]} for index in range(50)}, "cells": cells},
        "demo_nand2_1": {"ports": {"A": {"direction": "input", "bits": [1]}, "B": {"direction": "input", "bits": [1]},
                                   "Y": {"direction": "output", "bits": [1]}}}}}
    text = convert.convert(heavy, "top", convert.kit_ports(KIT), max_fanout=0)
    assert not any(line.startswith("xbuffer_") for line in text.splitlines())
    assert sum(line.split()[1] == "a" for line in text.splitlines() if line.startswith("xg")) == 50


def test_supply_only_cells_sit_on_the_rails():
    kit = convert.kit_ports(KIT + ".subckt demo_tap_1 VGND VPWR\n.ends\n.subckt demo_fill_1 VGND VNB VPB VPWR\n.ends\n")
    with_taps = netlist({"Y": [4], "B": [3], "A": [2]})
    with_taps["modules"]["top"]["cells"].update({"tap": {"type": "demo_tap_1", "connections": {}},
                                                 "fill": {"type": "demo_fill_1", "connections": {}}})
    lines = convert.convert(with_taps, "top", kit).splitlines()
    assert "xtap vss vddd demo_tap_1" in lines
    assert "xfill vss vss vddd vddd demo_fill_1" in lines


def test_ports_follow_the_reference_order():
    flow_order = netlist({"Y": [4], "B": [3], "A": [2]})
    ports = flow_order["modules"]["top"]["ports"]
    flow_order["modules"]["top"]["ports"] = {name: ports[name] for name in ("y", "b", "a")}
    reference = {"a": 1, "b": 1, "y": 2}
    text = convert.convert(flow_order, "top", convert.kit_ports(KIT), port_order=reference)
    assert ".subckt top_gates a b y_0 y_1 vddd vss" in text


def test_ports_unlike_the_reference_fail():
    flow_order = netlist({"Y": [4], "B": [3], "A": [2]})
    with pytest.raises(convert.NetlistError, match="ports differ"):
        convert.convert(flow_order, "top", convert.kit_ports(KIT), port_order={"a": 1, "b": 1, "y": 3})
    with pytest.raises(convert.NetlistError, match="ports differ"):
        convert.convert(flow_order, "top", convert.kit_ports(KIT), port_order={"a": 1, "y": 2})


def test_reference_without_the_module_fails(tmp_path):
    (tmp_path / "top.json").write_text(json.dumps(netlist({"Y": [4], "B": [3], "A": [2]})))
    (tmp_path / "other.json").write_text(json.dumps({"modules": {"other": {"ports": {}}}}))
    (tmp_path / "kit.spice").write_text(KIT)
    arguments = [str(tmp_path / "top.json"), str(tmp_path / "out.spice"), "--top", "top",
                 "--kit", str(tmp_path / "kit.spice"), "--max-fanout", "0"]
    assert convert.main(arguments) == 0
    assert convert.main(arguments + ["--ports-like", str(tmp_path / "other.json")]) == 1


def test_nets_joined_by_cleaning_fail():
    joined = netlist({"Y": [4], "B": [3], "A": [6]})
    joined["modules"]["top"]["netnames"].update({"x.y": {"bits": [6]}, "x_y": {"bits": [7]}})
    joined["modules"]["top"]["cells"]["g2"] = {"type": "demo_nand2_1", "connections": {"A": [7], "B": [3], "Y": [8]}}
    joined["modules"]["top"]["netnames"]["z"] = {"bits": [8]}
    with pytest.raises(convert.NetlistError, match="both become"):
        convert.convert(joined, "top", convert.kit_ports(KIT))
