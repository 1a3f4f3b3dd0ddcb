import sys

import klayout.db as db

from sky130_layers import (
    NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, MET1_LABEL, MET1_PIN, VIA1, MET2, MET2_LABEL,
    MET2_PIN, VIA2, MET3, NSDM, PSDM, NPC, LVTN,
)

# All sizes in nm.
GATE = 150
SD = 480  # source and drain strips wide enough for a 0.36 um met1 strap each
PITCH = GATE + SD
CUT = 170  # licon and mcon
VIA_CUT = 150
STRAP = 360

# Device widths of spice/lanebuf.spice, per finger
INPUT_N = 2100
INPUT_P = 4200
OUTPUT_N = 8600 // 4
OUTPUT_P = 18500 // 4

# ROWS
RAIL = 1000
VSS_TAP = (290, 710)
N_BOTTOM = 1000
N_STRAP_TOP = 3080
GAP_METAL = (3260, 3900)  # middle and output bars, input pad
GATE_BAR = (3300, 3650)
GATE_CUT = (3390, 3560)
P_BOTTOM = 4050
P_STRAP_BOTTOM = 4100
OUT_STRAP_TOP = 8500
VDD_RAIL = (8640, 9640)
VDD_TAP = (8950, 9370)
HEIGHT = VDD_RAIL[1]

# COLUMNS
# The output stage starts 1.45 um from the input stage, which leaves the lvt implant 0.64 um from
# the regular input nfet (0.36 um needed) and room for the middle node's contacts in the gap.
OUTPUT_START = 1450
CHAIN_PITCH = 4900
MARGIN = 700
PHASES = [("I", "LI"), ("Q", "LQ"), ("IB", "LIB"), ("QB", "LQB")]  # in phase order, 90 degrees apart
WIDTH = 2 * MARGIN + 3 * CHAIN_PITCH + OUTPUT_START + 5 * SD + 4 * GATE


def snap(value):
    return value // 5 * 5


def box(cell, layer, left, bottom, right, top):
    assert all(value % 5 == 0 for value in (left, bottom, right, top)), (layer, left, bottom)
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def cuts(cell, layer, left, bottom, right, top, size, space):
    """Fill a region with as many square cuts as fit, centered."""
    columns = max(1, (right - left + space) // (size + space))
    rows = max(1, (top - bottom + space) // (size + space))
    x0 = left + snap((right - left - (columns * size + (columns - 1) * space)) // 2)
    y0 = bottom + snap((top - bottom - (rows * size + (rows - 1) * space)) // 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def label(cell, metal, pin, text, left, bottom, right, top):
    box(cell, pin, left, bottom, right, top)
    position = db.Trans(db.Vector((left + right) // 2, (bottom + top) // 2))
    name = db.Text(text, position)
    name.halign = db.Text.HAlignCenter
    name.valign = db.Text.VAlignCenter
    cell.shapes(layout.layer(*metal)).insert(name)


def contact_strip(cell, center, bottom, top, metal_bottom, metal_top):
    """Licons, li, mcons and a met1 strap on one source or drain strip."""
    left = center - CUT // 2
    cuts(cell, LICON, left, bottom + 100, left + CUT, top - 100, CUT, CUT)
    count = (top - bottom - 200 + CUT) // (2 * CUT)
    used = count * 2 * CUT - CUT
    first = bottom + 100 + snap((top - bottom - 200 - used) // 2)
    box(cell, LI, left, first - 80, left + CUT, first + used + 80)
    box(cell, MET1, center - STRAP // 2, metal_bottom, center + STRAP // 2, metal_top)
    low = max(first - 80, metal_bottom + 60)
    high = min(first + used + 80, metal_top - 60)
    cuts(cell, MCON, left, low, left + CUT, high, CUT, 190)


def stage(cell, x, fingers, n_width, p_width, straps):
    """One inverter: fingers of poly across an nfet and a pfet row sharing source and drain strips.

    straps names each strip from left to right: "rail" straps run down into the VSS rail on the
    nfet side and up into the VDD rail on the pfet side, "drain" straps run on into the gap
    between the two rows."""
    right = x + fingers * PITCH + SD
    n_top = N_BOTTOM + n_width
    p_top = P_BOTTOM + p_width
    box(cell, DIFF, x, N_BOTTOM, right, n_top)
    box(cell, DIFF, x, P_BOTTOM, right, p_top)
    for finger in range(fingers):
        gate = x + SD + finger * PITCH
        box(cell, POLY, gate, N_BOTTOM - 130, gate + GATE, p_top + 130)

    for strip, kind in enumerate(straps):
        center = x + strip * PITCH + SD // 2
        if kind == "rail":
            contact_strip(cell, center, N_BOTTOM, n_top, 0, N_STRAP_TOP)
            contact_strip(cell, center, P_BOTTOM, p_top, P_STRAP_BOTTOM, VDD_RAIL[0] + 200)
        else:
            contact_strip(cell, center, N_BOTTOM, n_top, N_BOTTOM + 150, GAP_METAL[0] + 200)
            contact_strip(cell, center, P_BOTTOM, p_top, GAP_METAL[1] - 200, OUT_STRAP_TOP)
    return right


def chain(cell, x, input_name, output_name):
    # INPUT STAGE
    stage(cell, x, 1, INPUT_N, INPUT_P, ["rail", "drain"])
    middle = x + PITCH + SD // 2

    # input pad on the poly, to the left of the gate so that it stays clear of the middle strap
    box(cell, POLY, x + 130, GATE_BAR[0], x + SD + GATE, GATE_BAR[1])
    box(cell, LICON, x + 250, GATE_CUT[0], x + 420, GATE_CUT[1])
    box(cell, NPC, x + 150, GATE_CUT[0] - 100, x + 520, GATE_CUT[1] + 100)
    box(cell, LI, x + 170, GATE_CUT[0] - 30, x + 500, GATE_CUT[1] + 30)
    box(cell, MCON, x + 250, GATE_CUT[0], x + 420, GATE_CUT[1])
    box(cell, MET1, x + 175, GAP_METAL[0], x + 495, GAP_METAL[1])
    cuts(cell, VIA1, x + 260, GAP_METAL[0] + 85, x + 410, GAP_METAL[1] - 85, VIA_CUT, 170)
    box(cell, MET2, x + 85, GAP_METAL[0], x + 585, HEIGHT)
    label(cell, MET2_LABEL, MET2_PIN, input_name, x + 85, HEIGHT - 500, x + 585, HEIGHT)

    # OUTPUT STAGE
    start = x + OUTPUT_START
    right = stage(cell, start, 4, OUTPUT_N, OUTPUT_P, ["rail", "drain", "rail", "drain", "rail"])
    box(cell, LVTN, start - 180, N_BOTTOM - 180, right + 180, N_BOTTOM + OUTPUT_N + 180)

    # gate bar joining the four fingers, contacted between every pair and at both ends
    first = start + SD // 2
    last = start + 4 * PITCH + SD // 2
    box(cell, POLY, first - 135, GATE_BAR[0], last + 135, GATE_BAR[1])
    for strip in range(5):
        center = start + strip * PITCH + SD // 2
        box(cell, LICON, center - 85, GATE_CUT[0], center + 85, GATE_CUT[1])
    box(cell, NPC, first - 185, GATE_CUT[0] - 100, last + 185, GATE_CUT[1] + 100)

    # middle: the input drain strap, a met1 bar across the gap and li along the gate bar
    drain_left = start + PITCH + SD // 2 - STRAP // 2
    box(cell, LI, middle - 170, GATE_CUT[0] - 80, last + 135, GATE_CUT[1] + 80)
    box(cell, MET1, middle - STRAP // 2, GAP_METAL[0], drain_left - 140, GAP_METAL[1])
    cuts(cell, MCON, middle - 110, GATE_CUT[0], drain_left - 170, GATE_CUT[1], CUT, 190)

    # OUTPUT WIRES
    # The two drain straps are joined by a met1 bar in the gap and a met2 bar over it with ten
    # vias. Met2 doubles each drain strap, and a 0.6 um met2 stub takes the 4 mA edges to the
    # lower edge.
    drain_right = start + 3 * PITCH + SD // 2 + STRAP // 2
    box(cell, MET1, drain_left, GAP_METAL[0], drain_right, GAP_METAL[1])
    box(cell, MET2, drain_left, GAP_METAL[0], drain_right, GAP_METAL[1])
    cuts(cell, VIA1, drain_left + 85, GAP_METAL[0] + 85, drain_right - 85, GAP_METAL[1] - 85, VIA_CUT, 170)
    for strip in (1, 3):
        center = start + strip * PITCH + SD // 2
        for bottom, top in ((N_BOTTOM + 150, GAP_METAL[0]), (GAP_METAL[1], OUT_STRAP_TOP)):
            box(cell, MET2, center - STRAP // 2, bottom, center + STRAP // 2, top)
            cuts(cell, VIA1, center - 75, bottom + 85, center + 75, top - 85, VIA_CUT, 170)
    stub = start + 2 * PITCH + SD // 2
    box(cell, MET2, stub - 300, 0, stub + 300, GAP_METAL[0])
    label(cell, MET2_LABEL, MET2_PIN, output_name, stub - 300, 0, stub + 300, 500)


def met3_rail(cell, bottom, top, stubs):
    """Met3 over a met1 rail, joined through met2 pads in the room that the met2 stubs leave."""
    box(cell, MET3, 0, bottom, WIDTH, top)
    edges = [0] + [edge for stub in sorted(stubs) for edge in stub] + [WIDTH]
    for left, right in zip(edges[0::2], edges[1::2]):
        left, right = left + 140, right - 140
        if right - left < 1000:
            continue
        middle = snap((left + right) // 2)
        box(cell, MET2, left, bottom, right, top)
        cuts(cell, VIA1, left + 85, bottom + 85, middle - 100, top - 85, VIA_CUT, 170)
        cuts(cell, VIA2, middle + 100, bottom + 85, right - 85, top - 85, 200, 200)


def shield(cell, x):
    """VDD met2 line to the left of a chain's input stub, tied to the met1 rail."""
    box(cell, MET2, x - 570, RAIL + 140, x - 250, HEIGHT)
    cuts(cell, VIA1, x - 570 + 85, VDD_RAIL[0] + 85, x - 250 - 85, VDD_RAIL[1] - 85, VIA_CUT, 170)


def rails(cell):
    # VSS rail over the substrate tap
    box(cell, MET1, 0, 0, WIDTH, RAIL)
    box(cell, TAP, 200, VSS_TAP[0], WIDTH - 200, VSS_TAP[1])
    box(cell, PSDM, 75, VSS_TAP[0] - 125, WIDTH - 75, VSS_TAP[1] + 125)
    cuts(cell, LICON, 300, VSS_TAP[0] + 105, WIDTH - 300, VSS_TAP[1] - 105, CUT, CUT)
    box(cell, LI, 220, VSS_TAP[0] + 20, WIDTH - 220, VSS_TAP[1] - 20)
    cuts(cell, MCON, 300, VSS_TAP[0] + 105, WIDTH - 300, VSS_TAP[1] - 105, CUT, 190)
    # rail pins sit between the phase stubs, apart from their labels
    label(cell, MET1_LABEL, MET1_PIN, "VSS", 5000, 0, 6000, RAIL)

    # VDD rail over the well tap
    box(cell, MET1, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    box(cell, TAP, 200, VDD_TAP[0], WIDTH - 200, VDD_TAP[1])
    box(cell, NSDM, 75, VDD_TAP[0] - 125, WIDTH - 75, VDD_TAP[1] + 125)
    cuts(cell, LICON, 300, VDD_TAP[0] + 105, WIDTH - 300, VDD_TAP[1] - 105, CUT, CUT)
    box(cell, LI, 220, VDD_TAP[0] + 20, WIDTH - 220, VDD_TAP[1] - 20)
    cuts(cell, MCON, 300, VDD_TAP[0] + 105, WIDTH - 300, VDD_TAP[1] - 105, CUT, 190)
    label(cell, MET1_LABEL, MET1_PIN, "VDD", 2000, VDD_RAIL[0], 3000, VDD_RAIL[1])

    # Met3 over both rails quarters their resistance and gives the level above a place to connect.
    chains = [MARGIN + index * CHAIN_PITCH for index in range(len(PHASES))]
    output_stub = OUTPUT_START + 2 * PITCH + SD // 2
    met3_rail(cell, 0, RAIL, [(x + output_stub - 300, x + output_stub + 300) for x in chains])
    shields = [(x - 570, x - 250) for x in chains + [chains[-1] + CHAIN_PITCH]]
    met3_rail(cell, VDD_RAIL[0], VDD_RAIL[1], [(x + 85, x + 585) for x in chains] + shields)

    # wells and implants of the device rows
    box(cell, NWELL, 0, P_BOTTOM - 180, WIDTH, HEIGHT)
    box(cell, NSDM, 0, N_BOTTOM - 125, WIDTH, N_BOTTOM + OUTPUT_N + 125)
    box(cell, PSDM, 0, P_BOTTOM - 125, WIDTH, P_BOTTOM + OUTPUT_P + 125)


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lanebuf")
rails(top)
for index, (input_name, output_name) in enumerate(PHASES):
    chain(top, MARGIN + index * CHAIN_PITCH, input_name, output_name)

# Each input stub had 0.2 fF to the output of the chain on its left, which switches with the
# next phase, and the first chain had none, so every chain gets a quiet VDD line on its left and
# the last one on its right too.
for index in range(len(PHASES) + 1):
    shield(top, MARGIN + index * CHAIN_PITCH)
layout.write(sys.argv[1])
