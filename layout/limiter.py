"""Layout of the shunt limiter (circuit/limiter.spice), drawn from the kit's PCells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya  # noqa: E402
from bridge import VIA, Drawing, pcell, snap  # noqa: E402  also registers the kit's library

# floorplan: divider band at the bottom, NMOS row, routing channel, PMOS row; the shunt and
# the Miller capacitor to the right of the rows
DIVIDER_LEFT = 3.0    # left end of the resistor bodies
DIVIDER_Y = 1.0       # body of the lowest resistor row
DIVIDER_PITCH = 2.0
DIVIDER_LENGTH = 116.0
TIE_Y = 15.0          # substrate tie under the NMOS row
NMOS_Y = 16.8         # Activ bottom of the NMOS row and of the shunt
CHANNEL_Y = 23.0      # lowest track
TRACK_PITCH = 0.6
TRACK = 0.3
STUB = 0.2            # Metal2 stubs from the devices to the tracks
STUB_PITCH = 0.41     # stub width and the Metal2 space

# Tracks from the bottom up: NMOS nets first, shared nets, then PMOS nets, so that the
# stubs from the two rows mostly stay apart.
TRACKS = ["vss", "tap_run", "tap", "tap_test",
          "test", "test_n", "d1", "gate", "cdiode", "repl", "udiode", "usum", "upmir", "out", "hold", "t3",
          "vrect", "ib", "tail", "rlim", "vref", "utail", "ctail"]
PMOS_Y = CHANNEL_Y + len(TRACKS) * TRACK_PITCH + 1.1

# shunt, right of the NMOS row and turned so that its fingers run along x: vss leaves to the
# left, vrect to the right. Its buses, the Miller resistor and capacitor follow at these
# offsets from the shunt's Activ.
VSS_BUS = (-2.5, -0.5)
VRECT_BUS = (5.9, 7.9)
BUS_TOP = 22.0
RZ = (8.6, 16.3)
MILLER = (10.4, 15.6)


class Sheet(Drawing):
    """The bridge's drawing helpers, the channel's stubs and tracks, and cuts along x."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.stubs = []    # (net, x, y1, y2)
        self.risers = []   # (net, x, y_top) on Metal4 from the track up

    def vias_along(self, cut, x1, y1, x2, y2, side):
        """Cuts in one row along a narrow horizontal line, side the enclosure across it."""
        size, space, margin = VIA[cut]
        x1, x2 = x1 + margin, x2 - margin
        count = int((x2 - x1 + space) / (size + space) + 1e-6)
        if count < 1 or y2 - y1 < size + 2 * side - 1e-6:
            raise ValueError(f"no room for {cut} along ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        left = snap((x1 + x2 - count * size - (count - 1) * space) / 2)
        bottom = snap((y1 + y2 - size) / 2)
        for k in range(count):
            x = left + k * (size + space)
            self.box(cut, x, bottom, x + size, bottom + size)
        return count

    def stub(self, net, x, y):
        """Metal2 from a Via1 at (x, y) to the net's track."""
        low = track_y(net)
        y1, y2 = (y, low + TRACK) if y < low else (low, y)
        self.stubs.append((net, x, y1, y2))

    def riser(self, net, x, top):
        self.risers.append((net, x, top))

    def channel(self):
        """Stubs, tracks and the Via2 where a stub meets its own track."""
        for i, (net, x, y1, y2) in enumerate(self.stubs):
            for other, x_other, low, high in self.stubs[i + 1:]:
                if net != other and abs(x - x_other) < STUB_PITCH - 1e-6 and y1 < high + 0.21 and low < y2 + 0.21:
                    raise RuntimeError(f"stubs of {net} and {other} meet at x = {x:.2f}")
        spans = {}
        for net, x, y1, y2 in self.stubs:
            self.box("Metal2", x - STUB / 2, y1, x + STUB / 2, y2)
            spans.setdefault(net, []).append(x)
        for net, x, _ in self.risers:
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            y = track_y(net)
            self.box("Metal3", min(xs) - 0.25, y, max(xs) + 0.25, y + TRACK)
        # Two stubs of a net from the two rows may land side by side: they are joined, and
        # take one Via2 between them (V2.b).
        landed = {}
        for net, x, y1, y2 in self.stubs:
            near = [other for other in landed.get(net, []) if abs(other - x) < STUB_PITCH]
            if near:
                self.box("Metal2", min(near[0], x), track_y(net), max(near[0], x), track_y(net) + TRACK)
                continue
            landed.setdefault(net, []).append(x)
            y = track_y(net)
            self.box("Via2", x - 0.095, y + 0.055, x + 0.095, y + 0.245)
        for net, x, top in self.risers:
            y = track_y(net)
            self.box("Metal4", x - 0.15, y, x + 0.15, top)
            self.box("Via3", x - 0.095, y + 0.055, x + 0.095, y + 0.245)
        return spans


def track_y(net):
    return CHANNEL_Y + TRACKS.index(net) * TRACK_PITCH


def via1(draw, x, y1, y2):
    """Metal1 widened to hold one Via1 at x between y1 and y2 (0.34 um)."""
    draw.box("Metal1", x - 0.105, y1, x + 0.105, y2)
    draw.vias("Via1", x - 0.105, y1, x + 0.105, y2, side=0.01)


def mos(draw, layout, kind, x, y, w, l, strips, gates, up, ng=1):
    """A MOS PCell with Activ bottom at y; every strip and gate gets a stub to its track,
    upwards (NMOS row, under the channel) or downwards (PMOS row, over it).

    strips and gates list the nets from left to right. A gate under 0.3 um takes its contact
    0.51 um right of the last strip, since no stub fits between two strips there.
    """
    draw.place(pcell(layout, kind, w=f"{w}u", l=f"{l}u", ng=ng), x, y)
    finger = w / ng
    pitch = l + 0.38
    top = y + finger
    for k, net in enumerate(strips):
        xs = x + 0.15 + k * pitch
        if up:
            via1(draw, xs, top - 0.34, top)
            draw.stub(net, xs, top - 0.34)
        else:
            via1(draw, xs, y, y + 0.34)
            draw.stub(net, xs, y + 0.34)

    for k, net in enumerate(gates):
        left = x + 0.34 + k * pitch
        middle = left + l / 2
        if l < 0.3:
            middle = x + 0.15 + (len(strips) - 1) * pitch + 0.51
            edge = (top + 0.18, top + 0.52) if up else (y - 0.52, y - 0.18)
            draw.box("GatPoly", left, edge[0], middle + 0.15, edge[1])
            contact = (edge[0] + 0.09, edge[0] + 0.25)
            pad = (edge[0] + 0.02, edge[1] - 0.02)
        else:
            width = max(0.3, min(l, 1.0))
            if up:
                draw.box("GatPoly", middle - width / 2, top, middle + width / 2, top + 0.55)
                contact, pad = (top + 0.31, top + 0.47), (top + 0.24, top + 0.54)
            else:
                draw.box("GatPoly", middle - width / 2, y - 0.55, middle + width / 2, y)
                contact, pad = (y - 0.47, y - 0.31), (y - 0.54, y - 0.24)
        draw.box("Cont", middle - 0.08, contact[0], middle + 0.08, contact[1])
        draw.box("Metal1", middle - 0.155, pad[0], middle + 0.155, pad[1])
        centre = (pad[0] + pad[1]) / 2
        draw.box("Via1", middle - 0.095, centre - 0.095, middle + 0.095, centre + 0.095)
        draw.stub(net, middle, centre - 0.15 if up else centre + 0.15)
    return x + 0.3 + ng * pitch if l >= 0.3 else middle + 0.45


def divider(draw, layout, shunt_x):
    """The feedback divider as seven rows of rhigh, the lowest row first in the chain.

    Each row is turned so that its length runs along x. The fourth row holds the 74.2 um and
    41.7 um resistors end to end with tap_run between them.
    """
    rows = [("sense", "t1"), ("t1", "t2"), ("t2", "t3"), ("t3", "tap_test"),
            ("tap_test", "b1"), ("b1", "b2"), ("b2", "vss")]
    left, right = DIVIDER_LEFT, DIVIDER_LEFT + DIVIDER_LENGTH
    split = DIVIDER_LEFT + 41.7 + 1.2   # left end of the 74.2 um body

    def resistor(length, x, y):
        cell = pcell(layout, "rhigh", w="0.5u", l=f"{length}u")
        # turned a quarter left: the PCell's bottom head comes to the right end
        draw.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x + length, y)))

    heads = {}
    for row, _ in enumerate(rows):
        y = DIVIDER_Y + row * DIVIDER_PITCH
        if row == 3:
            resistor(41.7, left, y)
            resistor(74.2, split, y)
            heads[row] = (left - 0.28, split + 74.2 + 0.28)
        else:
            resistor(DIVIDER_LENGTH, left, y)
            heads[row] = (left - 0.28, right + 0.28)

    # joins between rows, alternately at the left and the right end
    for row in range(len(rows) - 1):
        end = 1 if row % 2 == 0 else 0
        x = heads[row][end]
        x_next = heads[row + 1][end]
        y = DIVIDER_Y + row * DIVIDER_PITCH
        draw.box("Metal1", x - 0.13, y + 0.02, x + 0.13, y + DIVIDER_PITCH + 0.48)
        draw.box("Metal1", min(x, x_next) - 0.13, y + DIVIDER_PITCH + 0.02, max(x, x_next) + 0.13, y + DIVIDER_PITCH + 0.48)

    # tap_run between the two resistors of the fourth row
    y3 = DIVIDER_Y + 3 * DIVIDER_PITCH
    draw.box("Metal1", left + 41.85, y3 + 0.02, split - 0.15, y3 + 0.48)
    tap_run_x = 45.3
    draw.vias("Via1", tap_run_x - 0.105, y3 + 0.02, tap_run_x + 0.105, y3 + 0.48, side=0.01)
    draw.stub("tap_run", tap_run_x, y3 + 0.02)

    # tap_test on the join of the fourth and fifth rows, at the left end
    y4 = DIVIDER_Y + 4 * DIVIDER_PITCH
    draw.vias("Via1", heads[4][0] - 0.13, y4 + 0.02, heads[4][0] + 0.13, y4 + 0.48, side=0.035)
    draw.stub("tap_test", heads[4][0], y4 + 0.02)

    # sense: the lowest row's left end, a port on Metal2 at the block's edge
    draw.box("Metal1", 0.8, DIVIDER_Y + 0.02, heads[0][0] + 0.13, DIVIDER_Y + 0.48)
    draw.vias("Via1", 0.9, DIVIDER_Y + 0.02, 1.1, DIVIDER_Y + 0.48, side=0.005)
    draw.box("Metal2", 0.9, DIVIDER_Y + 0.02, 1.1, TIE_Y)
    draw.port("Metal2", "sense", 0.9, TIE_Y - 2.0, 1.1, TIE_Y)

    # t3: from the join at the right end along Metal2 between the fourth and fifth rows
    # to a stub beside the shunt
    t3 = heads[2][1]
    draw.box("Metal1", t3 - 0.13, y3 + 0.48, t3 + 0.13, y3 + 1.5)
    draw.vias("Via1", t3 - 0.13, y3 + 1.0, t3 + 0.13, y3 + 1.5, side=0.035)
    t3_x = shunt_x + VSS_BUS[0] - 0.55
    draw.box("Metal2", t3_x - 0.1, y3 + 1.05, t3 + 0.13, y3 + 1.45)
    draw.stub("t3", t3_x, y3 + 1.05)

    # vss: the top row's right end along Metal1 to the shunt's vss bus
    y6 = DIVIDER_Y + 6 * DIVIDER_PITCH
    vss = heads[6][1]
    draw.box("Metal1", vss - 0.13, y6 + 0.02, vss + 0.13, TIE_Y - 0.7)
    draw.box("Metal1", min(shunt_x + VSS_BUS[0], vss - 0.13), TIE_Y - 1.0, max(shunt_x + VSS_BUS[1], vss + 0.13), TIE_Y - 0.7)


def nmos_row(draw, layout):
    """Left to right: tap select, the mirror, the hold comparator's load, the hold driver, the
    shunt replica and the up boost's mirrors. Returns where the shunt's Activ begins."""
    y, x = NMOS_Y, 4.0
    x = mos(draw, layout, "nmos", x, y, 0.5, 0.5, ["test_n", "vss"], ["test"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 0.5, 0.5, ["tap_run", "tap"], ["test_n"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 0.5, 0.5, ["tap_test", "tap"], ["test"], True) + 1.0
    # mirror, common-centroid ABBA: M3 (diode, A) outside, M4 (B) inside, 4 um fingers
    x = mos(draw, layout, "nmos", x, y, 16, 8, ["d1", "vss", "gate", "vss", "d1"], ["d1"] * 4, True, ng=4)
    x += 2.0  # tap_run passes here
    x = mos(draw, layout, "nmos", x, y, 1, 2, ["cdiode", "vss"], ["cdiode"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 1, 2, ["out", "vss"], ["cdiode"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 2, 0.13, ["hold", "vss"], ["out"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 8, 0.5, ["vss", "gate", "vss"], ["hold"] * 2, True, ng=2) + 1.0
    x = mos(draw, layout, "nmos", x, y, 0.9, 0.13, ["repl", "vss"], ["gate"], True) + 1.0
    # up boost: dead zone and gain of 10
    x = mos(draw, layout, "nmos", x, y, 1, 2, ["udiode", "vss"], ["udiode"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 1.3, 2, ["usum", "vss"], ["udiode"], True) + 1.0
    x = mos(draw, layout, "nmos", x, y, 0.5, 2, ["usum", "vss"], ["usum"], True) + 1.0
    end = mos(draw, layout, "nmos", x, y, 5, 2, ["upmir", "vss"], ["usum"], True)

    # substrate ties under the row, on to the shunt's vss bus
    shunt_x = end + 3.5
    bus = shunt_x + VSS_BUS[0]
    draw.place(pcell(layout, "ptap1", w=f"{bus + 0.3 - 3.9:.2f}u", l="0.8u"), 3.9, TIE_Y)
    draw.box("Metal1", 3.97, TIE_Y + 0.1, bus + 0.5, TIE_Y + 0.7)
    return shunt_x


def pmos_row(draw, layout):
    """Left to right: inverter, bias, OTA tail and pair, replica mirror, up boost, the hold
    comparator and the hold pull-up."""
    y, x = PMOS_Y, 4.2
    x = mos(draw, layout, "pmos", x, y, 0.5, 0.5, ["test_n", "vrect"], ["test"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 2, 2, ["ib", "vrect"], ["ib"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 8, 2, ["vrect", "tail", "vrect", "tail", "vrect"], ["ib"] * 4, False, ng=4) + 1.0
    # input pair, common-centroid ABBA: M1 (tap, A) outside, M2 (vref, B) inside, sources shared
    x = mos(draw, layout, "pmos", x, y, 32, 2, ["d1", "tail", "gate", "tail", "d1"],
            ["tap", "vref", "vref", "tap"], False, ng=4) + 1.0
    # shunt replica mirror, into the tail through its limiting resistor
    x = mos(draw, layout, "pmos", x, y, 2, 0.5, ["repl", "vrect"], ["repl"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 2, 0.5, ["rlim", "vrect"], ["repl"], False) + 1.0
    # up boost: tail, pair and the gain of 4 into the tail
    x = mos(draw, layout, "pmos", x, y, 2, 2, ["utail", "vrect"], ["ib"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 4, 1, ["udiode", "utail"], ["tap"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 4, 1, ["utail", "usum"], ["vref"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 0.5, 0.5, ["upmir", "vrect"], ["upmir"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 2, 0.5, ["tail", "vrect"], ["upmir"], False) + 1.0
    # hold comparator and the hold pull-up
    x = mos(draw, layout, "pmos", x, y, 2, 2, ["ctail", "vrect"], ["ib"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 2, 1, ["cdiode", "ctail"], ["t3"], False) + 1.0
    x = mos(draw, layout, "pmos", x, y, 8, 1, ["ctail", "out", "ctail", "out", "ctail"], ["vref"] * 4, False, ng=4) + 1.0
    end = mos(draw, layout, "pmos", x, y, 0.5, 2, ["hold", "vrect"], ["out"], False)

    # well tie 1 um above the 8 um fingers of the pair, 1 um wide for its buried layer (NBL.a),
    # which then keeps 0.76 um from the P+ Activ (NBL.f); and the well
    tie_y = y + 8.0 + 1.0
    draw.place(pcell(layout, "ntap1", w=f"{end + 1.0 - 4.0:.2f}u", l="1u"), 4.0, tie_y)
    well_x = end + 0.6
    via1(draw, well_x, tie_y + 0.3, tie_y + 0.64)
    draw.stub("vrect", well_x, tie_y + 0.64)
    draw.box("NWell", 3.4, y - 1.0, end + 1.6, tie_y + 1.5)
    return tie_y + 1.5


def shunt(draw, layout, x):
    """The shunt, nine 5 um fingers along x, every strip contacted by the kit's PCell.

    Even strips are vss and leave to the left, odd strips are vrect and cross the gate bar to
    the right. An inner strip carries 1.78 mA of the 8 mA, so every strip is a stack of Metal1
    (0.21 um, 1 mA/um) and Metal2 to Metal5 (0.2 um each, 2 mA/um): 1.81 mA. Each bus is
    2 um of Metal1 to Metal5, where 8 mA needs 4 um of Metal2 to Metal5 at 2 mA/um; the buses
    hold 8 um.
    """
    y = NMOS_Y
    vss_bus = (x + VSS_BUS[0], x + VSS_BUS[1])
    vrect_bus = (x + VRECT_BUS[0], x + VRECT_BUS[1])
    cell = pcell(layout, "nmos", w="45u", l="0.13u", ng=9)
    draw.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x + 5.0, y)))
    right = x + 5.0

    for k in range(10):
        middle = y + 0.15 + k * 0.51
        x1, x2 = (vss_bus[1], right) if k % 2 == 0 else (x, vrect_bus[0])
        draw.box("Metal1", x1, middle - 0.105, x2, middle + 0.105)
        draw.vias_along("Via1", max(x1, x), middle - 0.105, min(x2, right), middle + 0.105, side=0.01)
        for metal, cut in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", None)):
            draw.box(metal, x1, middle - 0.1, x2, middle + 0.1)
            if cut:
                draw.vias_along(cut, max(x1, x), middle - 0.1, min(x2, right), middle + 0.1, side=0.005)

    # buses
    draw.stack("Metal1", "Metal5", vss_bus[0], TIE_Y - 1.0, vss_bus[1], BUS_TOP)
    draw.stack("Metal1", "Metal5", vrect_bus[0], y, vrect_bus[1], BUS_TOP)
    draw.port("Metal5", "vss", vss_bus[0], TIE_Y - 1.0, vss_bus[1], TIE_Y + 1.0)
    draw.port("Metal5", "vrect", vrect_bus[0], y, vrect_bus[1], y + 2.0)

    # gate bar on the right heads, contacted above the fingers (to the channel) and below
    # them (to the Miller resistor)
    bar = (right + 0.18, right + 0.48)
    draw.box("GatPoly", bar[0], y - 0.8, bar[1], y + 4.89 + 0.83)
    for pad in ((y - 0.8, y - 0.5), (y + 5.42, y + 5.72)):
        draw.box("Cont", bar[0] + 0.07, pad[0] + 0.07, bar[1] - 0.07, pad[1] - 0.07)
        draw.box("Metal1", bar[0], pad[0], bar[1], pad[1])
    gate_x = (bar[0] + bar[1]) / 2
    draw.box("Metal1", bar[0], y + 5.42, bar[1], y + 5.92)
    draw.box("Via1", gate_x - 0.095, y + 5.63, gate_x + 0.095, y + 5.82)
    draw.stub("gate", gate_x, y + 5.53)

    # risers to the channel: vss and vrect
    draw.stub("vss", vss_bus[0] + 0.5, BUS_TOP - 0.4)
    draw.stub("vrect", vrect_bus[0] + 1.0, BUS_TOP - 0.4)
    return bar, (y - 0.8, y - 0.5)


def miller(draw, layout, x, bar, pad):
    """The Miller capacitor, 52 um square (2704 um2, one plate under MIM.g), and its resistor."""
    miller_x, miller_y = x + MILLER[0], MILLER[1]
    rz_x, rz_y = x + RZ[0], RZ[1]
    draw.place(pcell(layout, "cmim", w="52u", l="52u"), miller_x, miller_y)
    # bottom plate on the vrect bus
    draw.box("Metal5", x + VRECT_BUS[1], NMOS_Y, miller_x - 0.6, BUS_TOP)

    draw.place(pcell(layout, "rppd", w="0.5u", l="40u"), rz_x, rz_y)
    # lower end to the gate bar
    draw.box("Metal1", bar[0], rz_y - 0.43, rz_x + 0.48, pad[1])
    # upper end up to TopMetal1 and into the top plate
    top = rz_y + 40.0 + 0.13
    x1, x2 = rz_x + 0.5 - 1.8, rz_x + 0.5
    draw.stack("Metal1", "Metal5", x1, top, x2, top + 1.8)
    draw.box("TopMetal1", x1, top, miller_x + 1.0, top + 1.8)
    draw.vias("TopVia1", x1, top, x2, top + 1.8)


def small_capacitors(draw, layout, y):
    """The hold capacitor (vrect over hold) and the out capacitor (out over vss), above the
    PMOS row, fed by Metal4 risers from their tracks."""
    for x, size, top_net, bottom_net in ((10.0, 6.3, "vrect", "hold"), (22.0, 1.8, "out", "vss")):
        plate_y = y + 2.6
        draw.place(pcell(layout, "cmim", w=f"{size}u", l=f"{size}u"), x, plate_y)
        # bottom plate: a Metal5 tab to the left
        tab_x = x - 0.6 - 1.2
        draw.box("Metal4", tab_x, plate_y, tab_x + 1.0, plate_y + 1.0)
        draw.box("Metal5", tab_x, plate_y, x - 0.6, plate_y + 1.0)
        draw.vias("Via4", tab_x, plate_y, tab_x + 1.0, plate_y + 1.0)
        draw.riser(bottom_net, tab_x + 0.5, plate_y + 0.5)
        # top plate: a TopMetal1 tab down past the bottom plate onto its own Metal5 pad.
        # Under 1.98 um the PCell's top plate is narrower than TM1.a allows, so TopMetal1 of
        # 1.64 um is drawn over it, still within the MIM.
        left = x + size / 2 - 0.82
        pad_y = y - 0.2
        draw.box("TopMetal1", left, pad_y, left + 1.64, plate_y + 0.6)
        if size < 1.98:
            draw.box("TopMetal1", left, plate_y + size / 2 - 0.82, left + 1.64, plate_y + size / 2 + 0.82)
        draw.stack("Metal4", "Metal5", left, pad_y, left + 1.64, pad_y + 1.64)
        draw.vias("TopVia1", left, pad_y, left + 1.64, pad_y + 1.64)
        draw.riser(top_net, left + 0.82, pad_y + 0.82)


def replica_limit(draw, layout, y, right):
    """The replica's 40 um rppd from rlim to tail, along x above the PMOS well and left of the
    Miller resistor, each head on a Metal4 riser from its track."""
    length = 40.0
    x = right - length
    cell = pcell(layout, "rppd", w="0.5u", l=f"{length}u")
    # turned a quarter left, as the divider's rows: the PCell's bottom head comes to the right end
    draw.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x + length, y)))
    for head, net in ((x - 0.28, "tail"), (x + length + 0.28, "rlim")):
        draw.box("Metal1", head - 0.13, y + 0.02, head + 0.13, y + 0.48)
        draw.stack("Metal1", "Metal4", head - 0.3, y + 0.48, head + 0.3, y + 1.08)
        draw.riser(net, head, y + 0.78)


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("limiter")
    draw = Sheet(layout, top)

    shunt_x = nmos_row(draw, layout)
    divider(draw, layout, shunt_x)
    well_top = pmos_row(draw, layout)
    bar, pad = shunt(draw, layout, shunt_x)
    miller(draw, layout, shunt_x, bar, pad)
    small_capacitors(draw, layout, well_top + 1.0)
    replica_limit(draw, layout, well_top + 1.5, shunt_x + RZ[0] - 3.0)
    spans = draw.channel()

    # ports on the tracks
    for net in ("vref", "ib", "test"):
        y = track_y(net)
        draw.port("Metal3", net, min(spans[net]) - 0.25, y, min(spans[net]) + 0.75, y + TRACK)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/limiter.gds"))
