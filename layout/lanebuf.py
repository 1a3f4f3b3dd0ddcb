import sys

import klayout.db as db

from sky130_layers import (
    NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, MET1_LABEL, MET1_PIN, VIA1, MET2, MET2_LABEL,
    MET2_PIN, VIA2, MET3, NSDM, PSDM, NPC,
)

# DEVICE SIZES (nm), as in spice/lanebuf.spice
N_WIDTH = 10000
P_WIDTH = 22000
FINGERS = 4  # even, so that both outer strips go to the rails
N_FINGER = N_WIDTH // FINGERS
P_FINGER = P_WIDTH // FINGERS
assert N_FINGER % 5 == 0 and P_FINGER % 5 == 0 and FINGERS % 2 == 0

# All sizes in nm.
GATE = 150
SD = 480  # source and drain strips wide enough for a 0.36 um met1 strap each
PITCH = GATE + SD
CUT = 170  # licon and mcon
VIA_CUT = 150
STRAP = 360

# ROWS
RAIL = 1000
VSS_TAP = (290, 710)
N_BOTTOM = 1000
N_TOP = N_BOTTOM + N_FINGER
N_STRAP_TOP = N_TOP - 70
GAP_METAL = (N_TOP + 110, N_TOP + 750)  # output bar and input pad
GATE_BAR = (N_TOP + 150, N_TOP + 500)
GATE_CUT = (N_TOP + 240, N_TOP + 410)
P_BOTTOM = N_TOP + 900
P_TOP = P_BOTTOM + P_FINGER
P_STRAP_BOTTOM = P_BOTTOM + 50
OUT_STRAP_TOP = P_TOP - 175
VDD_RAIL = (P_TOP - 35, P_TOP + 965)
VDD_TAP = (P_TOP + 275, P_TOP + 695)
HEIGHT = VDD_RAIL[1]

# COLUMNS
STAGE_WIDTH = (FINGERS + 1) * SD + FINGERS * GATE
INPUT_STUB = (80, 530)  # from the left edge of a stage's diffusion
CHAIN_PITCH = STAGE_WIDTH + 400
MARGIN = 700
PHASES = [("I", "LI"), ("Q", "LQ"), ("IB", "LIB"), ("QB", "LQB")]  # in phase order, 90 degrees apart
WIDTH = 2 * MARGIN + 3 * CHAIN_PITCH + STAGE_WIDTH
OUTPUT_STUB = FINGERS // 2 * PITCH + SD // 2  # centre of the output stub, from the same edge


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


def strip_center(x, strip):
    return x + strip * PITCH + SD // 2


def stage(cell, x):
    """One inverter: fingers of poly across an nfet and a pfet row sharing source and drain strips.
    Even strips are sources, strapped into the rails; odd strips are drains, strapped into the gap
    between the two rows."""
    box(cell, DIFF, x, N_BOTTOM, x + STAGE_WIDTH, N_TOP)
    box(cell, DIFF, x, P_BOTTOM, x + STAGE_WIDTH, P_TOP)
    for finger in range(FINGERS):
        gate = x + SD + finger * PITCH
        box(cell, POLY, gate, N_BOTTOM - 130, gate + GATE, P_TOP + 130)

    for strip in range(FINGERS + 1):
        center = strip_center(x, strip)
        if strip % 2 == 0:
            contact_strip(cell, center, N_BOTTOM, N_TOP, 0, N_STRAP_TOP)
            contact_strip(cell, center, P_BOTTOM, P_TOP, P_STRAP_BOTTOM, VDD_RAIL[0] + 200)
        else:
            contact_strip(cell, center, N_BOTTOM, N_TOP, N_BOTTOM + 150, GAP_METAL[0] + 200)
            contact_strip(cell, center, P_BOTTOM, P_TOP, GAP_METAL[1] - 200, OUT_STRAP_TOP)


def chain(cell, x, input_name, output_name):
    stage(cell, x)
    first = strip_center(x, 0)
    last = strip_center(x, FINGERS)
    drain_left = strip_center(x, 1) - STRAP // 2
    drain_right = strip_center(x, FINGERS - 1) + STRAP // 2

    # GATE BAR
    # Poly joins the fingers in the gap and is contacted between every pair and at both ends,
    # with li along it.
    box(cell, POLY, first - 135, GATE_BAR[0], last + 135, GATE_BAR[1])
    for strip in range(FINGERS + 1):
        center = strip_center(x, strip)
        box(cell, LICON, center - 85, GATE_CUT[0], center + 85, GATE_CUT[1])
    box(cell, NPC, first - 185, GATE_CUT[0] - 100, last + 185, GATE_CUT[1] + 100)
    box(cell, LI, first - 170, GATE_CUT[0] - 80, last + 135, GATE_CUT[1] + 80)

    # INPUT
    # A met1 pad on the gate bar's li, left of the output bar, and a met2 stub up to the top edge
    pad_left, pad_right = x + INPUT_STUB[0] - 20, x + INPUT_STUB[1] + 20
    box(cell, MET1, pad_left, GAP_METAL[0], pad_right, GAP_METAL[1])
    cuts(cell, MCON, pad_left + 60, GATE_CUT[0], pad_right - 60, GATE_CUT[1], CUT, 190)
    cuts(cell, VIA1, pad_left + 85, GAP_METAL[0] + 85, pad_right - 85, GAP_METAL[1] - 85, VIA_CUT, 170)
    box(cell, MET2, x + INPUT_STUB[0], GAP_METAL[0], x + INPUT_STUB[1], HEIGHT)
    label(cell, MET2_LABEL, MET2_PIN, input_name, x + INPUT_STUB[0], HEIGHT - 500, x + INPUT_STUB[1], HEIGHT)

    # OUTPUT WIRES
    # The drain straps are joined by a met1 bar in the gap and a met2 bar over it. Met2 doubles
    # each drain strap, and a 0.6 um met2 stub takes the 4 mA edges to the lower edge.
    box(cell, MET1, drain_left, GAP_METAL[0], drain_right, GAP_METAL[1])
    box(cell, MET2, drain_left, GAP_METAL[0], drain_right, GAP_METAL[1])
    cuts(cell, VIA1, drain_left + 85, GAP_METAL[0] + 85, drain_right - 85, GAP_METAL[1] - 85, VIA_CUT, 170)
    for strip in range(1, FINGERS, 2):
        center = strip_center(x, strip)
        for bottom, top in ((N_BOTTOM + 150, GAP_METAL[0]), (GAP_METAL[1], OUT_STRAP_TOP)):
            box(cell, MET2, center - STRAP // 2, bottom, center + STRAP // 2, top)
            cuts(cell, VIA1, center - 75, bottom + 85, center + 75, top - 85, VIA_CUT, 170)
    stub = x + OUTPUT_STUB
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
    chains = [MARGIN + index * CHAIN_PITCH for index in range(len(PHASES))]

    # VSS rail over the substrate tap
    box(cell, MET1, 0, 0, WIDTH, RAIL)
    box(cell, TAP, 200, VSS_TAP[0], WIDTH - 200, VSS_TAP[1])
    box(cell, PSDM, 75, VSS_TAP[0] - 125, WIDTH - 75, VSS_TAP[1] + 125)
    cuts(cell, LICON, 300, VSS_TAP[0] + 105, WIDTH - 300, VSS_TAP[1] - 105, CUT, CUT)
    box(cell, LI, 220, VSS_TAP[0] + 20, WIDTH - 220, VSS_TAP[1] - 20)
    cuts(cell, MCON, 300, VSS_TAP[0] + 105, WIDTH - 300, VSS_TAP[1] - 105, CUT, 190)
    # rail pins sit between the phase stubs, apart from their labels
    middle = snap((chains[1] + chains[2] + STAGE_WIDTH) // 2)
    label(cell, MET1_LABEL, MET1_PIN, "VSS", middle - 500, 0, middle + 500, RAIL)

    # VDD rail over the well tap
    box(cell, MET1, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    box(cell, TAP, 200, VDD_TAP[0], WIDTH - 200, VDD_TAP[1])
    box(cell, NSDM, 75, VDD_TAP[0] - 125, WIDTH - 75, VDD_TAP[1] + 125)
    cuts(cell, LICON, 300, VDD_TAP[0] + 105, WIDTH - 300, VDD_TAP[1] - 105, CUT, CUT)
    box(cell, LI, 220, VDD_TAP[0] + 20, WIDTH - 220, VDD_TAP[1] - 20)
    cuts(cell, MCON, 300, VDD_TAP[0] + 105, WIDTH - 300, VDD_TAP[1] - 105, CUT, 190)
    middle = snap((chains[0] + chains[1] + STAGE_WIDTH) // 2)
    label(cell, MET1_LABEL, MET1_PIN, "VDD", middle - 500, VDD_RAIL[0], middle + 500, VDD_RAIL[1])

    # Met3 over both rails quarters their resistance and gives the level above a place to connect.
    met3_rail(cell, 0, RAIL, [(x + OUTPUT_STUB - 300, x + OUTPUT_STUB + 300) for x in chains])
    shields = [(x - 570, x - 250) for x in chains + [chains[-1] + CHAIN_PITCH]]
    met3_rail(cell, VDD_RAIL[0], VDD_RAIL[1], [(x + INPUT_STUB[0], x + INPUT_STUB[1]) for x in chains] + shields)

    # wells and implants of the device rows
    box(cell, NWELL, 0, P_BOTTOM - 180, WIDTH, HEIGHT)
    box(cell, NSDM, 0, N_BOTTOM - 125, WIDTH, N_TOP + 125)
    box(cell, PSDM, 0, P_BOTTOM - 125, WIDTH, P_TOP + 125)


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lanebuf")
rails(top)
for index, (input_name, output_name) in enumerate(PHASES):
    chain(top, MARGIN + index * CHAIN_PITCH, input_name, output_name)

# Each input stub would couple to the drain straps of the chain on its left, which switch with
# the next phase, and the first chain would have none, so every chain gets a quiet VDD line on
# its left and the last one on its right too.
for index in range(len(PHASES) + 1):
    shield(top, MARGIN + index * CHAIN_PITCH)
layout.write(sys.argv[1])
