"""Our own check of two of the kit's rules on a GDS: substrate ties (LU.b) and wide-metal spacing."""

import argparse
import math
import re
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, CONT, NWELL = (1, 0), (14, 0), (7, 21), (6, 0), (31, 0)

# LU.b: every part of an N+ area outside a well lies within this reach of a substrate tie
TIE_REACH_UM = 20.0
CIRCLE_SIDES = 64

# layer, drawn number, width above which a line is wide, parallel run above which the rule holds, space
WIDE_SPACE = [
    ("Metal1", 8, 0.3, 1.0, 0.22), ("Metal1", 8, 10.0, 10.0, 0.6),
    *((name, number, 0.39, 1.0, 0.24) for name, number in
      (("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67))),
    *((name, number, 10.0, 10.0, 0.6) for name, number in
      (("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67))),
    ("TopMetal2", 134, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read(path, top=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = [cell for cell in layout.top_cells()]
    if top is not None:
        if not layout.has_cell(top):
            raise RuleError(f"{path} has no cell {top}")
        cell = layout.cell(top)
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path} has {len(tops)} top cells; name one")
    if cell.bbox().empty():
        raise RuleError(f"{path}: the cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius, sides=CIRCLE_SIDES):
    """A polygon inscribed in the circle, so that a reach built from it never overstates."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def tie_violations(layout, cell):
    """Pieces of N+ Activ outside every NWell that lie farther than the reach from any tie.

    A tie is P+ Activ outside every NWell with at least one contact on it.
    """
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    n_plus = (activ - psd - region(layout, cell, NSD_BLOCK)) - well
    ties = ((activ & psd) - well).interacting(region(layout, cell, CONT))
    reach = db.Region()
    if not ties.is_empty():
        reach = ties.minkowski_sum(circle(TIE_REACH_UM / layout.dbu))
    far = n_plus - reach
    far.merge()
    return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in far.each())]


def space_violations(layout, cell, number, wide_um, run_um, space_um):
    """Places where metal comes closer than space to a part of a line wider than wide_um, over a
    parallel run of more than run_um."""
    metal = region(layout, cell, (number, 0))
    half = round(wide_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    # No shielding: the wide part's edges lie on the metal's own, which would hide every gap.
    pairs = metal.separation_check(
        wide, round(space_um / layout.dbu), metrics=db.Metrics.Projection, shielded=False,
        min_projection=round(run_um / layout.dbu) + 1,
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    # the two lines of a pair that are both wide give the same gap twice
    gaps = pairs.polygons()
    gaps.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in gaps.each()]


def same_cell(layout, cell, netlist):
    """The netlist must hold a subcircuit of the cell whose ports are the cell's labels, so that
    the figures belong to the circuit that the other rows simulate."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise RuleError(f"{netlist}: {error.strerror}") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell.name)}\b(.*)$", text)
    if not found:
        raise RuleError(f"{netlist} holds no subcircuit {cell.name}")
    labels = {shape.text_string.lower() for index in layout.layer_indexes()
              for shape in cell.shapes(index).each() if shape.is_text()}
    ports = set(found[1].lower().split())
    if ports != labels:
        raise RuleError(f"{netlist}: the ports of {cell.name} ({' '.join(sorted(ports))}) are not the "
                        f"labels of the layout ({' '.join(sorted(labels))})")


def check(path, top=None, netlist=None):
    layout, cell = read(path, top)
    if netlist is not None:
        same_cell(layout, cell, netlist)
    far = tie_violations(layout, cell)
    spaces = []
    for name, number, wide, run, space in WIDE_SPACE:
        spaces += [(name, wide, run, space, place) for place in space_violations(layout, cell, number, wide, run, space)]
    return far, spaces


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must be of this cell")
    args = parser.parse_args(argv)
    try:
        far, spaces = check(args.gds, args.top, args.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for place in far:
        print(f"LU.b: N+ Activ at {place} lies more than {TIE_REACH_UM:g} um from a substrate tie")
    for name, wide, run, space, place in spaces:
        print(f"{name}: space under {space:g} um beside a line wider than {wide:g} um, run above {run:g} um, at {place}")
    print(f"tie_violations = {len(far)}")
    print(f"wide_space_violations = {len(spaces)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
