from pathlib import Path

import pytest

from bench.loop import break_net, deck_text, ringing_run
from measure.data import MeasureError

BLOCK = """* a drawn block
.subckt clamp rail sense vss
Xm1 rail gate vss vss sg13_lv_nmos w=5u l=0.13u m=9
Xm2 copy gate vss vss sg13_lv_nmos w=0.9u l=0.13u m=1
Xm3 gate drive vss vss sg13_lv_nmos w=4u l=8u m=2
X4 cc gate vss rppd l=40u w=0.5u b=0
Cw0 gate vss 1.2e-15
.ends clamp
.subckt other a gate vss
Xm1 a gate vss vss sg13_lv_nmos w=1u l=1u m=1
.ends other
"""


def broken(text, block="clamp", net="gate"):
    result = break_net(text, block, net)
    lines = result.splitlines()
    first = lines.index(next(line for line in lines if line.startswith(f".subckt {block}_broken")))
    last = next(index for index in range(first, len(lines)) if lines[index].startswith(".ends"))
    return result, lines[first:last + 1]


def test_gates_on_the_net_move_and_nothing_else():
    result, copy = broken(BLOCK)
    assert copy[0] == ".subckt clamp_broken rail sense vss gate gate_load"
    assert "Xm1 rail gate_load vss vss sg13_lv_nmos w=5u l=0.13u m=9" in copy
    assert "Xm2 copy gate_load vss vss sg13_lv_nmos w=0.9u l=0.13u m=1" in copy
    # the driver's drain, the resistor and the wire stay on the driving side
    assert "Xm3 gate drive vss vss sg13_lv_nmos w=4u l=8u m=2" in copy
    assert "X4 cc gate vss rppd l=40u w=0.5u b=0" in copy
    assert "Cw0 gate vss 1.2e-15" in copy
    assert copy[-1] == ".ends clamp_broken"


def test_original_blocks_are_kept_unchanged():
    result, _ = broken(BLOCK)
    assert result.startswith(BLOCK.rstrip("\n"))
    assert result.count(".subckt other a gate vss") == 1
    assert "Xm1 a gate vss vss" in result


def test_continued_lines_are_joined_before_the_move():
    text = BLOCK.replace("Xm1 rail gate vss vss sg13_lv_nmos w=5u l=0.13u m=9",
                         "Xm1 rail gate vss vss sg13_lv_nmos\n+ w=5u l=0.13u m=9")
    _, copy = broken(text)
    assert "Xm1 rail gate_load vss vss sg13_lv_nmos w=5u l=0.13u m=9" in copy


def test_a_pmos_gate_moves_too():
    text = BLOCK.replace("Xm2 copy gate vss vss sg13_lv_nmos", "Xm2 copy gate rail rail sg13_lv_pmos")
    _, copy = broken(text)
    assert any(line.startswith("Xm2 copy gate_load rail rail sg13_lv_pmos") for line in copy)


def test_missing_block_fails():
    with pytest.raises(MeasureError, match="0 times"):
        break_net(BLOCK, "limiter", "gate")


def test_twice_defined_block_fails():
    with pytest.raises(MeasureError, match="2 times"):
        break_net(BLOCK + BLOCK.split(".subckt other")[0].split("* a drawn block\n")[1], "clamp", "gate")


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no net shunt_gate"):
        break_net(BLOCK, "clamp", "shunt_gate")


def test_net_without_gates_fails():
    with pytest.raises(MeasureError, match="no transistor gate"):
        break_net(BLOCK, "clamp", "cc")


def test_block_without_end_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        break_net(BLOCK.split(".ends clamp")[0], "clamp", "gate")


def test_deck_gets_header_netlist_and_parameters_first(tmp_path):
    deck = tmp_path / "loop.spice"
    deck.write_text("the title\n* body\nvx a 0 1\n.end\n")
    title, body = deck_text(deck, "/h.spice", tmp_path / "n.spice", {"ishunt": 1e-3})
    assert title == "the title"
    lines = body.splitlines()
    assert lines[:3] == ['.include "/h.spice"', f'.include "{tmp_path / "n.spice"}"', ".param ishunt = 0.001"]
    assert lines[3:] == ["* body", "vx a 0 1"]


def test_empty_deck_fails(tmp_path):
    deck = tmp_path / "loop.spice"
    deck.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        deck_text(deck, "/h.spice", tmp_path / "n.spice", {})


def test_a_port_cannot_be_broken_inside_the_block():
    with pytest.raises(MeasureError, match="is a port"):
        break_net(BLOCK, "clamp", "sense")


def test_the_ringing_run_is_the_one_at_its_value():
    assert ringing_run("ishunt=1e-3", {"ishunt": 1e-3})
    assert ringing_run("ishunt=0.001", {"ishunt": 1e-3})
    assert not ringing_run("ishunt=1e-3", {"ishunt": 8e-3})
    assert not ringing_run("ishunt=1e-3", {"ishunt": 1e-5})
    assert not ringing_run(None, {"ishunt": 1e-3})


def test_a_ringing_run_on_an_unknown_parameter_fails():
    with pytest.raises(MeasureError, match="not among the parameters"):
        ringing_run("iload=1e-3", {"ishunt": 1e-3})


def test_a_ringing_run_at_a_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        ringing_run("ishunt=1mA", {"ishunt": 1e-3})


def test_the_regulator_breaks_at_its_pass_gate_alone():
    # both of its loops, through the divider and through the compensation
    # capacitor's cascode, close at the pass device's gate
    text = (Path(__file__).resolve().parent.parent / "circuit" / "ldo.spice").read_text()
    _, copy = broken(text, block="ldo")
    moved = [line.split()[0] for line in copy[1:] if "gate_load" in line.split()]
    assert moved == ["xmpass"]
