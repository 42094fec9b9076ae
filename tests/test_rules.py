import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(folder, shapes, name="case.gds", labels=()):
    """Write a GDS with one cell holding the boxes (layer, x1, y1, x2, y2), in um, and the labels
    (text, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))
    path = folder / name
    layout.write(str(path))
    return path


def tie(x, y):
    """A 1 um substrate tie with one contact, its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def counts(path):
    far, spaces = rules.check(path)
    return len(far), len(spaces)


# LU.b

def test_tie_within_reach(tmp_path):
    assert counts(draw(tmp_path, n_plus(0, 0, 2, 5) + tie(17, 2))) == (0, 0)


def test_tie_beyond_reach(tmp_path):
    assert counts(draw(tmp_path, n_plus(0, 0, 2, 5) + tie(23, 2))) == (1, 0)


def test_tie_at_15_and_25_um(tmp_path):
    # a reach of 10 or 40 um fails one of the two
    near = draw(tmp_path, n_plus(0, 0, 1, 1) + tie(16, 0), "near.gds")
    far = draw(tmp_path, n_plus(0, 0, 1, 1) + tie(26, 0), "far.gds")
    assert counts(near)[0] == 0
    assert counts(far)[0] == 1


def test_every_part_of_a_long_area_counts(tmp_path):
    # the strip touches the reach at one end only; its far end is 40.5 um from the tie
    far, _ = rules.check(draw(tmp_path, n_plus(0, 0, 40, 1) + tie(-1.5, 0)))
    assert len(far) == 1
    assert far[0].left == pytest.approx(19.5, abs=0.05)
    assert far[0].right == pytest.approx(40)


def test_reach_is_round(tmp_path):
    # 15 um across and up is 21.2 um away; 13 um across and up is 18.4 um
    assert counts(draw(tmp_path, n_plus(0, 0, 1, 1) + tie(16, 16), "out.gds"))[0] == 1
    assert counts(draw(tmp_path, n_plus(0, 0, 1, 1) + tie(14, 14), "in.gds"))[0] == 0


def test_n_plus_in_a_well_needs_no_tie(tmp_path):
    shapes = n_plus(0, 0, 2, 5) + [(NWELL, -1, -1, 3, 6)] + tie(40, 0)
    assert counts(draw(tmp_path, shapes))[0] == 0


def test_tie_in_a_well_is_no_substrate_tie(tmp_path):
    shapes = n_plus(0, 0, 2, 5) + tie(5, 2) + [(NWELL, 4, 1, 7, 4)]
    assert counts(draw(tmp_path, shapes))[0] == 1


def test_p_plus_without_contact_is_no_tie(tmp_path):
    shapes = n_plus(0, 0, 2, 5) + [(ACTIV, 5, 0, 6, 1), (PSD, 4.9, -0.1, 6.1, 1.1)]
    assert counts(draw(tmp_path, shapes))[0] == 1


def test_each_area_counts_once(tmp_path):
    shapes = n_plus(0, 0, 2, 5) + n_plus(50, 0, 52, 5) + n_plus(100, 0, 102, 5) + tie(48, 2)
    assert counts(draw(tmp_path, shapes))[0] == 2


# wide-metal spacing

def metal_pair(layer, wide, narrow, space, run, wide_first=True):
    """Two parallel lines along y, the wide one left unless wide_first is false."""
    widths = (wide, narrow) if wide_first else (narrow, wide)
    return [(layer, 0, 0, widths[0], run), (layer, widths[0] + space, 0, widths[0] + space + widths[1], run)]


@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_beside_a_wide_line(tmp_path, wide_first):
    tight = draw(tmp_path, metal_pair(METAL1, 0.5, 0.16, 0.20, 2, wide_first), "tight.gds")
    legal = draw(tmp_path, metal_pair(METAL1, 0.5, 0.16, 0.22, 2, wide_first), "legal.gds")
    assert counts(tight) == (0, 1)
    assert counts(legal) == (0, 0)


def test_metal1_short_run_is_exempt(tmp_path):
    assert counts(draw(tmp_path, metal_pair(METAL1, 0.5, 0.16, 0.20, 0.9))) == (0, 0)


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    assert counts(draw(tmp_path, metal_pair(METAL1, 0.3, 0.3, 0.20, 5))) == (0, 0)


def test_two_wide_lines_count_once(tmp_path):
    assert counts(draw(tmp_path, metal_pair(METAL1, 0.5, 0.5, 0.20, 5))) == (0, 1)


@pytest.mark.parametrize("space, found", [(0.5, 1), (0.6, 0)])
def test_metal1_beside_a_line_over_10_um(tmp_path, space, found):
    assert counts(draw(tmp_path, metal_pair(METAL1, 12, 0.5, space, 12))) == (0, found)


def test_metal1_over_10_um_needs_the_run_too(tmp_path):
    assert counts(draw(tmp_path, metal_pair(METAL1, 12, 0.5, 0.5, 9.5))) == (0, 0)


@pytest.mark.parametrize("wide, found", [(0.39, 0), (0.40, 1)])
def test_metal2_width_threshold(tmp_path, wide, found):
    assert counts(draw(tmp_path, metal_pair(METAL2, wide, 0.2, 0.23, 3))) == (0, found)


def test_metal2_space_threshold(tmp_path):
    assert counts(draw(tmp_path, metal_pair(METAL2, 1.0, 0.2, 0.24, 3))) == (0, 0)


def test_notch_in_one_shape(tmp_path):
    # a wide line and a narrow arm of the same shape, 0.2 um apart over 3 um
    shapes = [(METAL1, 0, 0, 1, 4), (METAL1, 0, 4, 1.36, 4.2), (METAL1, 1.2, 0.5, 1.36, 4.2)]
    assert counts(draw(tmp_path, shapes)) == (0, 1)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("run, space, found", [(60, 4, 1), (40, 4, 0), (60, 5, 0)])
def test_topmetal2(tmp_path, wide_first, run, space, found):
    assert counts(draw(tmp_path, metal_pair(TOPMETAL2, 6, 2, space, run, wide_first))) == (0, found)


# the command

def run(*argv):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], capture_output=True, text=True)


def test_command_prints_both_figures(tmp_path):
    done = run(draw(tmp_path, n_plus(0, 0, 2, 5) + tie(23, 2) + metal_pair(METAL1, 0.5, 0.16, 0.2, 2)))
    assert done.returncode == 0
    assert "tie_violations = 1" in done.stdout.splitlines()
    assert "wide_space_violations = 1" in done.stdout.splitlines()


def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "violations =" not in done.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    done = run(path)
    assert done.returncode != 0
    assert "violations =" not in done.stdout


def test_empty_cell_fails(tmp_path):
    done = run(draw(tmp_path, []))
    assert done.returncode != 0
    assert "violations =" not in done.stdout


def test_unknown_cell_fails(tmp_path):
    done = run(draw(tmp_path, tie(0, 0)), "--top", "other")
    assert done.returncode != 0


def labelled(folder):
    return draw(folder, [(METAL1, 0, 0, 1, 1), (METAL2, 0, 0, 1, 1)],
                labels=[("in", (8, 25), 0.5, 0.5), ("out", (10, 25), 0.5, 0.5)])


def test_netlist_of_the_cell_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt case out in\nr1 in out 1k\n.ends case\n")
    done = run(labelled(tmp_path), "--netlist", netlist)
    assert done.returncode == 0
    assert "tie_violations = 0" in done.stdout.splitlines()


@pytest.mark.parametrize("text", [".subckt other in out\n.ends\n", ".subckt case in out extra\n.ends\n", ""])
def test_netlist_of_another_cell_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    done = run(labelled(tmp_path), "--netlist", netlist)
    assert done.returncode != 0
    assert "violations =" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run(labelled(tmp_path), "--netlist", tmp_path / "none.spice")
    assert done.returncode != 0
