# rect_core layout
import os
import sys

import gdstk

# SKY130 layers (layer, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
TEXT = {MET1: 5, MET2: 5, MET4: 5}
PIN = {MET1: 16, MET4: 16}

# Cuts: size, least spacing
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2), VIA3: (0.2, 0.2)}

STAGES = 4
PITCH = 21.0

# Switch columns, mirrored about x = 0
SOURCES = (-1.2, 0.0, 1.2)
DRAINS = (-0.6, 0.6)
GATES = (-0.9, -0.3, 0.3, 0.9)
LENGTH = 0.15
DIFF_HALF = 1.425
NMOS_ROW = (-1.0, 0.0)
PMOS_ROW = (1.6, 9.6)
PTAP_ROW = (-1.62, -1.27)
NTAP_ROW = (9.87, 10.22)
STRAP = 0.29

# Wells
HOLE = (-1.9, -1.85, 1.9, 1.0)
DEEP = (-3.0, -2.95, 3.0, 10.6)
WELL_OVERLAP = 0.4

# Capacitors (capm boxes in stage coordinates)
COUPLING = (-19.5, -1.5, -7.5, 10.5)
STORAGE = (-5.0, 9.7, 5.0, 19.7)
PLATE_MARGIN = 0.14
LINK_WIDTH = 2.0
VSS_STRAP = (-5.14, -3.64)

# Cross-coupling and outputs
CONTACT_Y = 0.385
CROSS_Y = 0.835
OUTPUT_Y = 5.6
TAB_X = -6.9
JOIN_Y = 7.3
RING = (-21.0, -7.6, 21.0, 84.6)
RING_WIDTH = 0.6


def grid(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer[0], datatype=layer[1]))

    def mirrored(self, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x1, y0, -x0, y1)

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-9))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-9))
        left = (x0 + x1 - columns * pitch + space) / 2
        bottom = (y0 + y1 - rows * pitch + space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def cut(self, layer, x, y):
        half = CUTS[layer][0] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y, pin=False):
        texttype = PIN[layer] if pin else TEXT[layer]
        if pin:
            self.box((layer[0], texttype), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=texttype))


def stage_nets(stage):
    low = "VSS" if stage == 1 else f"rail{stage - 1}"
    high = "VRECT" if stage == STAGES else f"rail{stage}"
    return low, high


def draw_switches(draw, y):
    """Cross-coupled NMOS and PMOS pairs of one stage, origin on the axis."""
    # Draw the diffusion, implants and gates
    draw.box(DIFF, -DIFF_HALF, y + NMOS_ROW[0], DIFF_HALF, y + NMOS_ROW[1])
    draw.box(DIFF, -DIFF_HALF, y + PMOS_ROW[0], DIFF_HALF, y + PMOS_ROW[1])
    draw.box(NSDM, -1.55, y - 1.135, 1.55, y + 0.125)
    draw.box(PSDM, -1.55, y + 1.475, 1.55, y + 9.735)
    draw.box(LVTN, -DIFF_HALF - 0.18, y + NMOS_ROW[0] - 0.18, DIFF_HALF + 0.18, y + NMOS_ROW[1] + 0.18)
    for x in GATES:
        draw.box(POLY, x - LENGTH / 2, y + NMOS_ROW[0] - 0.13, x + LENGTH / 2, y + PMOS_ROW[1] + 0.13)

    # Tie the isolated p-well and the n-well
    draw.box(TAP, -1.6, y + PTAP_ROW[0], 1.6, y + PTAP_ROW[1])
    draw.box(PSDM, -1.725, y - 1.745, 1.725, y - 1.135)
    draw.box(TAP, -1.6, y + NTAP_ROW[0], 1.6, y + NTAP_ROW[1])
    draw.box(NSDM, -1.725, y + 9.735, 1.725, y + 10.345)
    for row in (PTAP_ROW, NTAP_ROW):
        middle = y + (row[0] + row[1]) / 2
        draw.cuts(LICON, -1.5, middle - 0.085, 1.5, middle + 0.085)
        draw.box(LI, -1.55, middle - 0.085, 1.55, middle + 0.085)
        draw.cuts(MCON, -1.45, middle - 0.085, 1.45, middle + 0.085)
        draw.box(MET1, -1.6, middle - 0.155, 1.6, middle + 0.155)

    # Contact the sources and drains
    for x in SOURCES + DRAINS:
        for row in (NMOS_ROW, PMOS_ROW):
            draw.cuts(LICON, x - 0.085, y + row[0] + 0.06, x + 0.085, y + row[1] - 0.06)
    ptap_middle = y + (PTAP_ROW[0] + PTAP_ROW[1]) / 2
    ntap_middle = y + (NTAP_ROW[0] + NTAP_ROW[1]) / 2
    for x in SOURCES:
        draw.box(LI, x - 0.085, ptap_middle - 0.085, x + 0.085, y + 0.005)
        draw.cuts(MCON, x - 0.085, y - 1.0, x + 0.085, y - 0.08)
        draw.box(LI, x - 0.085, y + 1.695, x + 0.085, ntap_middle + 0.085)
        draw.cuts(MCON, x - 0.085, y + 1.72, x + 0.085, y + 9.55)
    for x in DRAINS:
        draw.box(LI, x - 0.085, y - 1.005, x + 0.085, y + 9.505)
        draw.cuts(MCON, x - 0.085, y - 0.95, x + 0.085, y + 9.45)
        draw.box(MET1, x - STRAP / 2, y - 1.01, x + STRAP / 2, y + 9.51)

    # Contact the gates, one each side of the axis
    draw.mirrored(POLY, -1.365, y + 0.25, -0.225, y + 0.52)
    draw.mirrored(NPC, -1.385, y + 0.2, -1.015, y + 0.57)
    for x in (-1.2, 1.2):
        draw.cut(LICON, x, y + CONTACT_Y)
        draw.box(LI, x - 0.085, y + 0.22, x + 0.085, y + 0.6)
        draw.cut(MCON, x, y + CONTACT_Y)
    draw.mirrored(MET1, -1.36, y + 0.225, -1.04, y + 0.995)

    # Cross the gates over to the opposite drains
    draw.cut(VIA1, -1.2, y + CONTACT_Y)
    draw.cut(VIA1, 0.6, y + CONTACT_Y)
    draw.box(MET2, -1.36, y + CONTACT_Y - 0.13, 0.76, y + CONTACT_Y + 0.13)
    draw.cut(VIA1, 1.2, y + CROSS_Y)
    draw.cut(VIA1, -0.6, y + CROSS_Y)
    draw.box(MET2, -0.76, y + CROSS_Y - 0.13, 1.36, y + CROSS_Y + 0.13)

    # Open the NMOS p-well as a hole in the n-well over the deep n-well
    x0, y0, x1, y1 = DEEP
    draw.box(DNWELL, x0, y + y0, x1, y + y1)
    outer = gdstk.rectangle((x0 - WELL_OVERLAP, y + y0 - WELL_OVERLAP), (x1 + WELL_OVERLAP, y + y1 + WELL_OVERLAP))
    hole = gdstk.rectangle((HOLE[0], y + HOLE[1]), (HOLE[2], y + HOLE[3]))
    for polygon in gdstk.boolean(outer, hole, "not", layer=NWELL[0], datatype=NWELL[1]):
        draw.cell.add(polygon)


def draw_capacitor(draw, box):
    """MIM capacitor: capm over its metal3 plate, via3 to the metal4 top plate."""
    x0, y0, x1, y1 = box
    draw.box(CAPM, x0, y0, x1, y1)
    draw.box(MET3, x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
    draw.cuts(VIA3, x0 + 0.14, y0 + 0.14, x1 - 0.14, y1 - 0.14)
    draw.box(MET4, x0, y0, x1, y1)


def draw_stage(draw, stage):
    y = (stage - 1) * PITCH
    high = stage_nets(stage)[1]
    draw_switches(draw, y)

    # Place the coupling capacitors, RFP on the left and RFN on the right
    x0, y0, x1, y1 = COUPLING
    for side in (-1, 1):
        draw_capacitor(draw, (min(side * x0, side * x1), y + y0, max(side * x0, side * x1), y + y1))

    # Link the top plates up to the next stage's, along the outer edge
    if stage < STAGES:
        draw.mirrored(MET4, x0, y + y1, x0 + LINK_WIDTH, y + PITCH + y0)

    # Run the bottom plates to the drains
    draw.mirrored(MET3, x1 + PLATE_MARGIN - 0.04, y + OUTPUT_Y - 0.6, TAB_X + 0.4, y + OUTPUT_Y + 0.6)
    for side in (-1, 1):
        draw.cut(VIA2, side * TAB_X, y + OUTPUT_Y)
        draw.cut(VIA1, side * 0.6, y + OUTPUT_Y)
    draw.mirrored(MET2, TAB_X - 0.185, y + OUTPUT_Y - 0.2, -0.445, y + OUTPUT_Y + 0.2)
    draw.label(MET2, f"a{stage}", -3.0, y + OUTPUT_Y)
    draw.label(MET2, f"b{stage}", 3.0, y + OUTPUT_Y)

    # Place the stage capacitor from the high rail to VSS
    # It sits between the stages rather than over the switches, which keeps its
    # VSS plate off the drains of a and b.
    draw_capacitor(draw, (STORAGE[0], y + STORAGE[1], STORAGE[2], y + STORAGE[3]))

    # Join the source straps, the next stage's low rail and the stage capacitor's top plate
    top = y + PITCH - 0.05 if stage < STAGES else y + NTAP_ROW[1]
    for x in SOURCES:
        draw.box(MET1, x - STRAP / 2, y + 1.7, x + STRAP / 2, top)
    draw.box(MET2, -1.5, y + JOIN_Y - 0.3, 1.5, y + JOIN_Y + 0.3)
    for x in SOURCES:
        draw.cut(VIA1, x, y + JOIN_Y)
    for x in (-0.6, 0.6):
        draw.cut(VIA2, x, y + JOIN_Y)
    draw.box(MET3, -1.2, y + JOIN_Y - 0.3, 1.2, y + JOIN_Y + 0.9)
    draw.cuts(VIA3, -0.9, y + JOIN_Y + 0.4, 0.9, y + JOIN_Y + 0.8)
    draw.box(MET4, -1.0, y + JOIN_Y - 0.3, 1.0, y + STORAGE[1])
    if stage < STAGES:
        draw.label(MET1, high, 0.0, y + 12.0)
    else:
        draw.label(MET4, high, 0.0, y + (STORAGE[1] + STORAGE[3]) / 2, pin=True)


def draw_ring(draw):
    """Substrate tie around the core, on VSS."""
    x0, y0, x1, y1 = RING
    width = RING_WIDTH
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        draw.box(TAP, sx0, sy0, sx1, sy1)
        draw.box(PSDM, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        draw.box(LI, sx0 + 0.05, sy0 + 0.05, sx1 - 0.05, sy1 - 0.05)
        draw.box(MET1, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        draw.cuts(LICON, sx0 + 0.8, sy0 + 0.12, sx1 - 0.8, sy1 - 0.12)
        draw.cuts(MCON, sx0 + 0.8, sy0 + 0.12, sx1 - 0.8, sy1 - 0.12)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        draw.cuts(LICON, sx0 + 0.12, sy0 + 0.8, sx1 - 0.12, sy1 - 0.8)
        draw.cuts(MCON, sx0 + 0.12, sy0 + 0.8, sx1 - 0.12, sy1 - 0.8)
    draw.label(MET1, "VSS", 0.0, y0 + width / 2, pin=True)


def draw_core(cell):
    draw = Drawing(cell)
    for stage in range(1, STAGES + 1):
        print(f"rect_core: stage {stage}, {' to '.join(stage_nets(stage))}")
        draw_stage(draw, stage)

    # Pin RFP and RFN on the links between stages 2 and 3
    last = (STAGES - 1) * PITCH
    link_x = COUPLING[0] + LINK_WIDTH / 2
    link_y = PITCH + (COUPLING[3] + PITCH + COUPLING[1]) / 2
    draw.label(MET4, "RFP", link_x, link_y, pin=True)
    draw.label(MET4, "RFN", -link_x, link_y, pin=True)

    # Join stage 1's sources, the stage capacitors' bottom plates and the ring on VSS
    ring_y = RING[1] + RING_WIDTH / 2
    for x in SOURCES:
        draw.box(MET1, x - STRAP / 2, RING[1], x + STRAP / 2, -0.05)
    draw.mirrored(MET3, VSS_STRAP[0], RING[1], VSS_STRAP[1], last + STORAGE[1] + 1.0)
    draw.mirrored(MET2, VSS_STRAP[0], RING[1], VSS_STRAP[1], RING[1] + RING_WIDTH)
    for side in (-1, 1):
        left, right = sorted((side * VSS_STRAP[0], side * VSS_STRAP[1]))
        draw.cuts(VIA2, left + 0.1, ring_y - 0.2, right - 0.1, ring_y + 0.2)
        draw.cuts(VIA1, left + 0.1, ring_y - 0.2, right - 0.1, ring_y + 0.2)
    draw_ring(draw)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rect_core.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("rect_core")
    draw_core(cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"rect_core: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
