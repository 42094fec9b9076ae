import pytest

from layout import merge_fingers
from layout.merge_fingers import NetlistError, merge

HEAD = [".subckt cell a b y vss", "* two fingers and a dummy"]
TAIL = ["C0 y vss 1.5f", ".ends"]


def finger(name, drain, gate, source, ad, as_, pd, ps, model="sg13_lv_nmos", width="5u"):
    return (f"{name} {drain} {gate} {source} vss {model} ad={ad} as={as_} pd={pd} ps={ps} "
            f"w={width} l=0.13u pre_layout=0")


def transistors(lines):
    return [line for line in lines if line.startswith("Xm")]


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_fingers_become_one_device_with_mean_junctions():
    lines = HEAD + [
        finger("X0", "y", "a", "vss", "1p", "2p", "3u", "4u"),
        finger("X1", "y", "a", "vss", "3p", "4p", "5u", "6u"),
        finger("X2", "y", "b", "vss", "1p", "1p", "1u", "1u"),
    ] + TAIL
    merged, counts = merge(lines)
    assert counts == (3, 2, 0)
    first, second = transistors(merged)
    # drain and source are written in name order, so y becomes the source
    assert first.split()[1:5] == ["vss", "a", "y", "vss"]
    assert params(first)["m"] == "2"
    assert float(params(first)["ad"]) == pytest.approx(3e-12)
    assert float(params(first)["as"]) == pytest.approx(2e-12)
    assert float(params(first)["pd"]) == pytest.approx(5e-6)
    assert float(params(first)["ps"]) == pytest.approx(4e-6)
    assert params(second)["m"] == "1"
    assert merged[-2:] == TAIL
    assert merged[:2] == HEAD


def test_swapped_drain_and_source_join_with_their_junctions():
    lines = HEAD + [
        finger("X0", "y", "a", "vss", "1p", "3p", "2u", "6u"),
        finger("X1", "vss", "a", "y", "3p", "1p", "6u", "2u"),
    ] + TAIL
    merged, counts = merge(lines)
    assert counts == (2, 1, 0)
    device = transistors(merged)[0]
    assert params(device)["m"] == "2"
    drain = device.split()[1]
    # the junction on each net keeps its own area whichever side it was written on
    on_y = params(device)["ad" if drain == "y" else "as"]
    on_vss = params(device)["as" if drain == "y" else "ad"]
    assert float(on_y) == pytest.approx(1e-12)
    assert float(on_vss) == pytest.approx(3e-12)


def test_different_width_or_model_stays_apart():
    lines = HEAD + [
        finger("X0", "y", "a", "vss", "1p", "1p", "1u", "1u"),
        finger("X1", "y", "a", "vss", "1p", "1p", "1u", "1u", width="2u"),
        finger("X2", "y", "a", "vss", "1p", "1p", "1u", "1u", model="sg13_lv_pmos"),
    ] + TAIL
    merged, counts = merge(lines)
    assert counts == (3, 3, 0)


def test_dummy_on_one_net_is_dropped():
    lines = HEAD + [
        finger("X0", "y", "a", "vss", "1p", "1p", "1u", "1u"),
        "X1 vss vss vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=5u l=0.13u",
    ] + TAIL
    merged, counts = merge(lines)
    assert counts == (2, 1, 1)
    assert len(transistors(merged)) == 1


@pytest.mark.parametrize("bad", [
    "X0 y a vss vss sg13_lv_nmos ad=1p as=1p pd=1u w=5u l=0.13u",
    "X0 y a vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=five l=0.13u",
    "X0 y a vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=5u l=0.13u m=2",
    "X0 y a vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=5u l=0.13u",
    "X0 y a vss vss sg13_lv_nmos ad=1p as= pd=1u ps=1u w=5u l=0.13u",
])
def test_garbled_transistor_fails(bad):
    with pytest.raises(NetlistError):
        merge(HEAD + [bad] + TAIL)


def test_continuation_line_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + [finger("X0", "y", "a", "vss", "1p", "1p", "1u", "1u"), "+ nf=2"] + TAIL)


def test_netlist_without_transistors_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + TAIL)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers", str(empty), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
