"""Layout of the bridge rectifier (circuit/bridge.spice), drawn from the kit's PCells."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["KLAYOUT_PATH"]) / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126,
}
PIN, LABEL = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut: size, space, enclosure. Spaces are the ones for arrays (V1.b1, Cnt.b1).
VIA = {"Cont": (0.16, 0.20, 0.07), "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05),
       "Via3": (0.19, 0.29, 0.05), "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42)}

# finger grid of the kit's MOS PCells
PITCH = 0.51
STRIP = 0.15        # strip centre from the Activ edge
FINGER = 5.0        # finger width and Activ height
UNIT = 2 * PITCH    # two-finger NMOS unit

# Darlington row: D dummy, A the port device M1, B the pull-down M2
PAIR_PATTERN = "DABABABABABABABABD"

# floorplan left of the RF axis (x = 0); the other leg is its mirror image
ROW_END = -9.0        # inner end of both rows
PAIR_Y = 4.0          # Activ bottom of the Darlington row
PMOS_Y = 16.0         # Activ bottom of the upper leg
TRUNK = (-7.0, -5.0)  # the leg's own RF line on Metal2, down to its port at y = 0
CROSS_Y = 12.0        # second track of the port crossover

# store: 24 plates of 74.48 um, the area of the schematic's eight 129 um plates.
# MIM.g allows at most 5625 um2 a plate, so a 129 um plate cannot be drawn.
PLATE = 74.48
PLATE_GAP = 1.8       # MIM to MIM, so that the Metal5 plates keep 0.6 um apart (M5.f)
AXIS_GAP = 8.0        # MIM to MIM across the axis, room for the vrect island
COLUMNS, ROWS = 2, 6  # each side
STORE_Y = 0.6


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2, purpose=0):
        index = self.layout.layer(LAYERS[layer], purpose)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, cut, x1, y1, x2, y2, side=None):
        """Fill the box, less the enclosure, with cuts, centred. side is a smaller enclosure
        across x, for one column of cuts in a narrow line."""
        size, space, margin = VIA[cut]
        inset = margin if side is None else side
        x1, x2 = min(x1, x2) + inset, max(x1, x2) - inset
        y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
        columns = int((x2 - x1 + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {cut} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every layer from bottom to top over the box, with full cut arrays between.
        Returns the number of cuts of each kind."""
        low, high = METALS.index(bottom), METALS.index(top)
        for metal in METALS[low:high + 1]:
            self.box(metal, x1, y1, x2, y2)
        return {cut: self.vias(cut, x1, y1, x2, y2) for cut in CUTS[low:high]}

    def place(self, child, x, y, mirror=False):
        orientation = pya.DTrans.M90 if mirror else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(orientation, x, y)))

    def port(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, x1, y1, x2, y2, PIN)
        index = self.layout.layer(LAYERS[layer], LABEL)
        self.cell.shapes(index).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} was not built")
    return cell


def strip_x(origin, k):
    return origin + k * PITCH + STRIP


def strap_strips(draw, origin, y, strips, buses):
    """Take each source and drain strip of a net in buses up through a Metal2 strap into that
    net's Metal3 bus across the fingers; buses maps a net to its (y1, y2) over the Activ.

    The kit's strips are 0.16 um of Metal1, good for 0.36 mA and too narrow for Via1, so each is
    widened to 0.21 um and hands its current to its strap all along the finger. The straps are
    0.2 um, the least that holds a cut, to keep the comb of neighbouring nets apart.
    """
    for k, net in enumerate(strips):
        if net not in buses:
            continue
        x = strip_x(origin, k)
        draw.box("Metal1", x - 0.105, y, x + 0.105, y + FINGER)
        draw.vias("Via1", x - 0.105, y, x + 0.105, y + FINGER, side=0.01)
        draw.box("Metal2", x - 0.1, y, x + 0.1, y + FINGER)
        draw.vias("Via2", x - 0.1, buses[net][0], x + 0.1, buses[net][1], side=0.005)
    for y1, y2 in buses.values():
        draw.box("Metal3", strip_x(origin, 0) - 0.1, y1, strip_x(origin, len(strips) - 1) + 0.1, y2)


def strip_to(draw, origin, k, y1, y2, width=0.21):
    x = strip_x(origin, k)
    draw.box("Metal1", x - width / 2, y1, x + width / 2, y2)


def pair_row(draw, layout, origin, y):
    """One leg's Darlington pair, interdigitated in two-finger units between two dummies.

    Every unit has vss on its outer strips, shared with its neighbours. Nets: port (this leg's
    RF port, M1's source), x (M1's gate, M2's source) and other (the other RF port, M2's gate).
    """
    unit = pcell(layout, "nmos", w="10u", l="0.13u", ng=2)
    strips = ["vss"]
    for i, kind in enumerate(PAIR_PATTERN):
        draw.place(unit, origin + i * UNIT, y)
        strips += [{"D": "vss", "A": "port", "B": "x"}[kind], "vss"]
    buses = {"port": (y + 0.3, y + 2.3), "x": (y + 3.9, y + 4.7)}
    strap_strips(draw, origin, y, strips, buses)
    end = strip_x(origin, len(strips) - 1) + STRIP

    # vss: the ties under the row and a rail on Metal1 to Metal3 for M1's 4 mA at +10 dBm
    # (1.8 um a layer: 1 and 2 mA/um). The vss strips need no strap, since in the order ABAB
    # each one serves a single M1 finger, 0.25 mA.
    draw.place(pcell(layout, "ptap1", w=f"{end - origin:.2f}u", l="0.8u"), origin, y - 1.18)
    for k, net in enumerate(strips):
        if net == "vss":
            strip_to(draw, origin, k, y - 0.6, y, width=0.16)
    draw.stack("Metal1", "Metal3", origin - 4.0, y - 2.4, end, y - 0.6)
    draw.stack("Metal3", "Metal5", origin - 4.0, y - 2.4, origin - 2.0, y - 0.6)

    # gates: poly bar and contacts on each unit, Metal1 riser to the unit's gate bus
    gate_bus = {"A": (y + 5.9, y + 6.4), "B": (y + 6.8, y + 7.3)}
    for i, kind in enumerate(PAIR_PATTERN):
        x = origin + i * UNIT
        draw.box("GatPoly", x + 0.34, y + 5.18, x + 0.98, y + 5.48)
        draw.vias("Cont", x + 0.34, y + 5.18, x + 0.98, y + 5.48)
        if kind == "D":
            # dummy gates onto the dummy's own two vss strips
            first = 0 if i == 0 else 2 * i + 1
            draw.box("Metal1", min(strip_x(origin, first) - 0.105, x + 0.36), y + 5.2,
                     max(strip_x(origin, first + 1) + 0.105, x + 0.96), y + 5.48)
            for k in (first, first + 1):
                strip_to(draw, origin, k, y + FINGER, y + 5.2)
            continue
        draw.box("Metal1", x + 0.36, y + 5.2, x + 0.96, y + 5.48)
        y1, y2 = gate_bus[kind]
        draw.box("Metal1", x + 0.555, y + 5.48, x + 0.765, y2 - 0.055)
        draw.vias("Via1", x + 0.555, y1, x + 0.765, y2, side=0.01)
    first_gate, last_gate = origin + UNIT, origin + (len(PAIR_PATTERN) - 1) * UNIT

    # x: M1's gate bus round the outer end to the x bus
    x1 = origin - 1.2
    draw.box("Metal2", x1, gate_bus["A"][0], last_gate, gate_bus["A"][1])
    draw.box("Metal2", x1, buses["x"][0], x1 + 0.6, gate_bus["A"][1])
    draw.box("Metal3", x1, buses["x"][0], origin + 0.5, buses["x"][1])
    draw.vias("Via2", x1, buses["x"][0], x1 + 0.6, buses["x"][1])

    # other: M2's gate bus up to Metal3 at the inner end, for the crossover
    draw.box("Metal2", first_gate, gate_bus["B"][0], end + 0.6, gate_bus["B"][1])
    draw.stack("Metal2", "Metal3", end, gate_bus["B"][0], end + 0.6, gate_bus["B"][1])
    return buses, gate_bus["B"]


def upper_leg(draw, layout, origin, y):
    """Diode-connected PMOS: source on the port; gate, drain and well on vrect.

    At +10 dBm each PMOS passes 4 mA, so a bus takes 2 um or more (2 mA/um), and an inner strip
    1 mA, of which its strap carries at most the part from below its bus, under the 0.6 mA of a
    Metal2 line under 0.3 um.
    """
    draw.place(pcell(layout, "pmos", w="40u", l="0.13u", ng=8), origin, y)
    strips = ["vrect" if k % 2 == 0 else "port" for k in range(9)]
    buses = {"port": (y + 0.1, y + 2.1), "vrect": (y + 2.7, y + 4.9)}
    strap_strips(draw, origin, y, strips, buses)
    end = strip_x(origin, 8) + STRIP

    # gate bar onto the drain strips
    draw.box("GatPoly", origin + 0.34, y + 5.18, end - 0.34, y + 5.48)
    draw.vias("Cont", origin + 0.34, y + 5.18, end - 0.34, y + 5.48)
    draw.box("Metal1", origin + 0.045, y + 5.2, end - 0.045, y + 5.48)
    for k in range(0, 9, 2):
        strip_to(draw, origin, k, y + FINGER, y + 5.2)

    # well tie below, on the drain strips. The kit's ntap1 brings a buried layer that must be
    # 1 um wide (NBL.a) and 0.5 um from the P+ Activ (NBL.f).
    draw.place(pcell(layout, "ntap1", w=f"{end - origin:.2f}u", l="1u"), origin, y - 1.9)
    for k in range(0, 9, 2):
        strip_to(draw, origin, k, y - 0.95, y)
    draw.box("NWell", origin - 1.0, y - 2.4, end + 1.0, y + 5.31)
    return buses


def leg(layout):
    """The half of the bridge left of the RF axis: Darlington pair below, PMOS above."""
    cell = layout.create_cell("bridge_leg")
    draw = Drawing(layout, cell)
    origin = ROW_END - len(PAIR_PATTERN) * UNIT - 2 * STRIP
    pair, other = pair_row(draw, layout, origin, PAIR_Y)
    pmos_origin = ROW_END - 8 * PITCH - 2 * STRIP
    pmos = upper_leg(draw, layout, pmos_origin, PMOS_Y)

    # own RF line: the pair's port bus and the PMOS source bus onto the trunk, 2 um for 4 mA
    left, right = TRUNK
    draw.box("Metal2", left, 0.0, right, pmos["port"][1])
    for y1, y2 in (pair["port"], pmos["port"]):
        draw.box("Metal3", ROW_END - 0.5, y1, right, y2)
        draw.vias("Via2", left, y1, right, y2)

    # vrect bus on to the axis, where the mirror image joins it
    draw.box("Metal3", pmos_origin, pmos["vrect"][0], 0.0, pmos["vrect"][1])
    return cell, other, pmos["vrect"]


def crossover(draw, other):
    """Each leg's M2 gates to the other leg's port, on Metal3. Mirror images would meet on the
    axis, so the path to rfa runs one track above the path to rfb; both are 15.5 um across."""
    y1, y2 = other
    start, land = ROW_END, (TRUNK[0] + TRUNK[1]) / 2
    # left gates to rfb
    draw.box("Metal3", start, y1, -land + 0.5, y2)
    draw.box("Metal3", -land - 0.5, y1 - 1.2, -land + 0.5, y2)
    draw.vias("Via2", -land - 0.5, y1 - 1.2, -land + 0.5, y1 - 0.2)
    # right gates to rfa
    draw.box("Metal3", -start - 0.6, y1, -start, CROSS_Y + 0.5)
    draw.box("Metal3", land - 0.5, CROSS_Y, -start, CROSS_Y + 0.5)
    draw.box("Metal3", land - 0.5, CROSS_Y, land + 0.5, CROSS_Y + 1.0)
    draw.vias("Via2", land - 0.5, CROSS_Y, land + 0.5, CROSS_Y + 1.0)


def store(layout, draw):
    """Storage plates, Metal5 on vss and TopMetal1 on vrect, joined across their gaps."""
    plate = pcell(layout, "cmim", w=f"{PLATE}u", l=f"{PLATE}u")
    pitch = PLATE + PLATE_GAP
    columns = [AXIS_GAP / 2 + column * pitch for column in range(COLUMNS)]
    rows = [STORE_Y + row * pitch for row in range(ROWS)]
    for side in (-1, 1):
        for x in columns:
            for y in rows:
                draw.place(plate, x if side > 0 else -x - PLATE, y)

    # straps 10 um wide across every gap; Metal5 round the plates, TopMetal1 within them
    for side in (-1, 1):
        for x in columns:
            middle = side * (x + PLATE / 2)
            for y in rows[1:]:
                draw.box("Metal5", middle - 5, y - PLATE_GAP, middle + 5, y)
                draw.box("TopMetal1", middle - 5, y - PLATE_GAP - 0.1, middle + 5, y + 0.1)
        for y in rows:
            middle = y + PLATE / 2
            draw.box("Metal5", side * (columns[0] + PLATE), middle - 5, side * columns[1], middle + 5)
            draw.box("TopMetal1", side * (columns[0] + PLATE - 0.1), middle - 5, side * (columns[1] + 0.1), middle + 5)
    for y in rows:
        middle = y + PLATE / 2
        draw.box("Metal5", -columns[0], middle - 5, columns[0], middle + 5)


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bridge")
    draw = Drawing(layout, top)

    leg_cell, other, vrect = leg(layout)
    draw.place(leg_cell, 0, 0)
    draw.place(leg_cell, 0, 0, mirror=True)
    crossover(draw, other)
    store(layout, draw)

    # vrect up to the top plates on the axis. 8 mA at +10 dBm needs 4 um of Metal3 to Metal5
    # (2 mA/um), 20 cuts each of Via3 and Via4 (0.4 mA) and 6 of TopVia1 (1.4 mA).
    y1, y2 = vrect[0] - 0.5, vrect[1] + 0.5
    cuts = draw.stack("Metal3", "TopMetal1", -2.5, y1, 2.5, y2)
    if min(cuts["Via3"], cuts["Via4"]) < 20 or cuts["TopVia1"] < 6:
        raise RuntimeError(f"the vrect island has too few cuts for 8 mA: {cuts}")
    draw.box("TopMetal1", -AXIS_GAP / 2 - 0.1, y1, AXIS_GAP / 2 + 0.1, y2)

    # ports
    draw.port("Metal2", "rfa", TRUNK[0], 0.0, TRUNK[1], 1.0)
    draw.port("Metal2", "rfb", -TRUNK[1], 0.0, -TRUNK[0], 1.0)
    draw.port("TopMetal1", "vrect", -2.0, y1, 2.0, y2)
    draw.port("Metal5", "vss", -AXIS_GAP / 2 - 20, 0.0, -AXIS_GAP / 2 - 18, 1.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bridge.gds"))
