import os
import re
from pathlib import Path

import pytest

from rtl import netlist
from rtl.netlist import NetlistError
from tests.logic import bench
from tests.logic.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl/testmode.sv"

KIT_CELLS = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.SUBCKT sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
"""


def design(cells, ports=None):
    ports = ports or {
        "tm": {"direction": "input", "bits": [2, 3, 4]},
        "out": {"direction": "output", "bits": [5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


# netlist writer

def test_kit_port_order_is_read_in_either_case():
    ports = netlist.cell_ports(KIT_CELLS)
    assert ports == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2b_1": ["Y", "A_N", "B", "VDD", "VSS"]}


def test_bus_bits_are_named_most_significant_first():
    assert netlist.bit_names("tm", {"bits": [2, 3, 4]}) == [(4, "tm2"), (3, "tm1"), (2, "tm0")]
    assert netlist.bit_names("tm", {"bits": [2, 3, 4], "upto": 1}) == [(2, "tm2"), (3, "tm1"), (4, "tm0")]
    assert netlist.bit_names("tm", {"bits": [7, 8], "offset": 4}) == [(8, "tm5"), (7, "tm4")]
    assert netlist.bit_names("out", {"bits": [5]}) == [(5, "out")]


def test_cells_follow_the_kit_pin_order_on_the_vrect_rail():
    cells = {
        "b": {"type": "sg13g2_nand2b_1", "connections": {"B": [4], "Y": [9], "A_N": [2]}},
        "a": {"type": "sg13g2_inv_1", "connections": {"A": [9], "Y": [5]}},
    }
    lines = netlist.subcircuit(design(cells), "top", netlist.cell_ports(KIT_CELLS))
    assert lines[0] == ".subckt top tm2 tm1 tm0 out vrect vss"
    assert lines[1] == "x1 net9 tm0 tm2 vrect vss sg13g2_nand2b_1"
    assert lines[2] == "x2 out net9 vrect vss sg13g2_inv_1"
    assert "xcw_out out vss cparasitic c=5f" in lines
    assert not any(line.startswith("xcw_tm") for line in lines)
    assert lines[-1] == ".ends top"


@pytest.mark.parametrize("cell, message", [
    ({"type": "sg13g2_nor9_1", "connections": {}}, "not in the kit"),
    ({"type": "sg13g2_inv_1", "connections": {"Y": [5]}}, "not connected"),
    ({"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [5]}}, "constant"),
    ({"type": "sg13g2_inv_1", "connections": {"A": [2, 3], "Y": [5]}}, "bits wide"),
])
def test_a_cell_that_cannot_be_written_fails(cell, message):
    with pytest.raises(NetlistError, match=message):
        netlist.subcircuit(design({"u": cell}), "top", netlist.cell_ports(KIT_CELLS))


def test_missing_top_module_fails():
    with pytest.raises(NetlistError):
        netlist.subcircuit(design({}), "other", {})


def test_testmode_netlist_keeps_the_deck_port_order(tmp_path):
    out = tmp_path / "testmode.spice"
    netlist.write(str(DESIGN), "testmode", out)
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt testmode tm2 tm1 tm0 ldo_en lim_test sel_vreg sel_rfa sel_rfb vrect vss"
    kit = netlist.cell_ports((Path(os.environ["PDK_ROOT"]) / netlist.CELL_SPICE).read_text())
    cells = [line.split() for line in lines if re.match(r"x\d+ ", line)]
    assert cells
    for words in cells:
        assert words[-1] in kit
        assert words[-3:-1] == ["vrect", "vss"]
    loads = [line for line in lines if line.startswith("xcw_")]
    assert len(loads) == 5


def test_synthesis_of_a_missing_source_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.write(str(tmp_path / "none.sv"), "testmode", tmp_path / "out.spice")


# bench output

def test_bench_figures_are_read():
    text = "code 100: sel_rfa is 0, expected 1\ncodes = 8\nmismatches = 2\n"
    assert bench.judge(text, "mismatches", ("codes", 8)) == 2


@pytest.mark.parametrize("text", [
    "codes = 8\n",
    "mismatches = 0\n",
    "codes = 7\nmismatches = 0\n",
    "codes = 8\nmismatches = 0\nmismatches = 0\n",
    "codes = 8\nmismatches = x\n",
    "",
])
def test_bench_output_that_cannot_be_judged_fails(text):
    with pytest.raises(BenchError):
        bench.judge(text, "mismatches", ("codes", 8))


# bench runs on the RTL and on broken copies of it

def run_bench(capsys, source):
    bench.main(source)
    return {name: int(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "testmode.sv"
    path.write_text(text.replace(old, new))
    return path


def test_bench_passes_on_the_design(capsys):
    assert run_bench(capsys, DESIGN) == {"mismatches": 0, "unknown_outputs": 0}


def test_a_moved_leg_code_gives_four_mismatches(tmp_path, capsys):
    source = variant(tmp_path, "3'b100: sel_rfa", "3'b110: sel_rfa")
    # code 100 loses sel_rfa and lim_test, code 110 gains both
    assert run_bench(capsys, source) == {"mismatches": 4, "unknown_outputs": 0}


def test_lim_test_left_low_in_force(tmp_path, capsys):
    source = variant(tmp_path, "sel_vreg | sel_rfa", "sel_rfa")
    assert run_bench(capsys, source) == {"mismatches": 1, "unknown_outputs": 0}


def test_an_undriven_output_is_unknown_at_power_up(tmp_path, capsys):
    source = variant(tmp_path, "    assign lim_test = sel_vreg | sel_rfa | sel_rfb;\n", "")
    assert run_bench(capsys, source) == {"mismatches": 8, "unknown_outputs": 1}


def test_an_output_that_follows_no_pin_is_unknown_at_power_up(tmp_path, capsys):
    source = variant(tmp_path, "        ldo_en   = 1'b1;\n", "")
    result = run_bench(capsys, source)
    assert result["unknown_outputs"] == 1


def test_bench_without_icarus_fails(monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="not on PATH"):
        bench.main(DESIGN)


def test_bench_on_a_missing_design_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.main(tmp_path / "testmode.sv")


def test_bench_on_a_design_that_does_not_compile_fails(tmp_path):
    source = variant(tmp_path, "endmodule", "")
    with pytest.raises(BenchError, match="iverilog failed"):
        bench.main(source)
