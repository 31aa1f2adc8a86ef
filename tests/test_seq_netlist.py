import pytest

from scripts import seq_netlist

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
        "sg13g2_buf_4": ["X", "A", "VDD", "VSS"]}


def design(cell_type="sg13g2_dfrbpq_1"):
    ports = {name: {"direction": "input", "bits": [bit]} for name, bit in (("clk", 2), ("rst_n", 3))}
    ports["ph"] = {"direction": "output", "bits": [4, 5, 6, 7]}
    for name, bit in (("trk", 8), ("xfer", 9), ("rint", 10), ("sh", 11), ("valid", 12)):
        ports[name] = {"direction": "output", "bits": [bit]}
    cells = {
        "ff": {"type": cell_type, "connections": {"Q": [4], "CLK": [2], "D": [13], "RESET_B": [3]}},
        "inv": {"type": "sg13g2_inv_1", "connections": {"Y": [13], "A": [4]}},
    }
    netnames = {"clk": {"bits": [2]}, "rst_n": {"bits": [3]}, "ph": {"bits": [4, 5, 6, 7]},
                "$abc$n13": {"bits": [13], "hide_name": 1}}
    return {"modules": {"hall_seq": {"ports": ports, "cells": cells, "netnames": netnames}}}


def test_ports_follow_the_top_order_and_kit_pin_order():
    text = seq_netlist.netlist(design(), PINS, "hall_seq", "VDDD", "VSS", "clk", "sg13g2_buf_4")
    lines = text.splitlines()
    assert lines[1].split()[2:] == ["CLK", "RST_N", "PH_0", "PH_1", "PH_2", "PH_3", "N8", "N9", "N10",
                                    "N11", "N12", "VDDD", "VSS"]
    assert "xclkbuf CLK_BUF CLK VDDD VSS sg13g2_buf_4" in lines
    flop = next(line for line in lines if line.endswith("sg13g2_dfrbpq_1"))
    # the flop sees the buffered clock, never the pin
    assert flop.split()[1:5] == ["PH_0", "CLK_BUF", "ABC_N13", "RST_N"]


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        seq_netlist.netlist(design("sg13g2_mystery_1"), PINS, "hall_seq", "VDDD", "VSS")


def test_missing_port_fails():
    broken = design()
    del broken["modules"]["hall_seq"]["ports"]["valid"]
    with pytest.raises(ValueError):
        seq_netlist.netlist(broken, PINS, "hall_seq", "VDDD", "VSS")


def test_unconnected_pin_fails():
    broken = design()
    del broken["modules"]["hall_seq"]["cells"]["ff"]["connections"]["D"]
    with pytest.raises(ValueError):
        seq_netlist.netlist(broken, PINS, "hall_seq", "VDDD", "VSS")


def test_every_inner_net_has_one_wire_load():
    text = seq_netlist.netlist(design(), PINS, "hall_seq", "VDDD", "VSS", "clk", "sg13g2_buf_4")
    loads = [line.split() for line in text.splitlines() if line.endswith("cparasitic c=2f")]
    assert sorted(load[1] for load in loads) == ["ABC_N13", "CLK_BUF"]
    assert all(load[2] == "VSS" for load in loads)
