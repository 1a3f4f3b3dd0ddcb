import sys

import klayout.db as db

from sky130_layers import (
    NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LVTN, LI, MCON, MET1, MET1_LABEL, MET1_PIN,
    VIA1, MET2, VIA2, MET3, MET3_LABEL, MET3_PIN,
)

# Gate pitch: a 0.17 um contact between two gates 0.055 um away on each side
PITCH = 0.46
GATE_L = 0.15
SLOTS = 60  # the right half is the left half mirrored about slot 30
X0 = 1.0

# ROWS (um)
VSS_RAIL = (0.0, 0.8)
PTAP = (0.2, 0.61)
N_TOP = 3.0  # every nmos diffusion ends here, on the channel side
N_PAD = N_TOP + 0.3  # the closest a poly contact may come to diffusion
TRACK_Y = N_PAD + 0.46
TRACK_PITCH = 0.5
P_PAD = N_PAD + 2.42
P_BOTTOM = P_PAD + 0.33  # poly contacts keep 0.235 um from p diffusion
P_HEIGHT = 4.4  # the drivers' pmos fingers, the tallest
NTAP = (P_BOTTOM + P_HEIGHT + 0.4, P_BOTTOM + P_HEIGHT + 0.81)
VDD_RAIL = (P_BOTTOM + P_HEIGHT + 0.2, P_BOTTOM + P_HEIGHT + 1.0)
N_TAIL_Y = 2.4
P_TAIL_Y = P_BOTTOM + 0.75

# Latch nets from the bottom of the channel. Master and slave alternate, so a net's
# neighbours stand still while it switches, and the two outputs of one latch, which
# switch together in opposite directions, never lie side by side.
TRACKS = ["master_n", "slave_p", "master_p", "slave_n"]


def track_y(net):
    return TRACK_Y + TRACK_PITCH * TRACKS.index(net)


TAPS = {}  # x of every tap onto each latch track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("qdiv")
layers = {}


def box(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Box(
        round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
        round(max(x1, x2) * 1000), round(max(y1, y2) * 1000)))


def label(layer, pin, text, x, y):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Text(text, round(x * 1000), round(y * 1000)))
    box(pin, x - 0.07, y - 0.07, x + 0.07, y + 0.07)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high, on the 5 nm grid."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    first = round(((low + high) / 2 - (count - 1) * pitch / 2) * 200)
    return [(first + i * round(pitch * 200)) / 200 for i in range(count)]


class Half:
    """One side of the cell; slot s of the left half is slot SLOTS - s of the right."""

    def __init__(self, mirrored):
        self.mirrored = mirrored
        self.sign = -1 if mirrored else 1

    def x(self, slot):
        return X0 + PITCH * (SLOTS - slot if self.mirrored else slot)

    # DEVICES

    def strip(self, first, fingers, nmos, height):
        """Diffusion with its source and drain contacts, returning its y range."""
        y1, y2 = (N_TOP - height, N_TOP) if nmos else (P_BOTTOM, P_BOTTOM + height)
        box(DIFF, self.x(first) - 0.145 * self.sign, y1, self.x(first + fingers) + 0.145 * self.sign, y2)
        for slot in range(first, first + fingers + 1):
            x = self.x(slot)
            box(LI, x - 0.085, y1, x + 0.085, y2)
            for y in spread(y1 + 0.08, y2 - 0.08, 0.17, 0.34):
                square(LICON, x, y, 0.17)
        return y1, y2

    def gate(self, fingers, pad, nmos, diffusion, more=()):
        """Poly fingers joined by a bar in the channel, with a contact up to met1 at slot pad.
        More are (slot, diffusion) of fingers of another strip on the same bar."""
        row = N_PAD if nmos else P_PAD
        for slot, strip in [(f, diffusion) for f in fingers] + list(more):
            outer = strip[0] - 0.15 if nmos else strip[1] + 0.15
            x = self.x(slot)
            box(POLY, x - GATE_L / 2, outer, x + GATE_L / 2, row)
        fingers = list(fingers) + [f for f, _ in more]
        ends = [self.x(s) - GATE_L / 2 for s in fingers] + [self.x(s) + GATE_L / 2 for s in fingers]
        x = self.x(pad)
        box(POLY, min(ends + [x - 0.135]), row - 0.165, max(ends + [x + 0.135]), row + 0.165)
        square(LICON, x, row, 0.17)
        box(LI, x - 0.165, row - 0.125, x + 0.165, row + 0.125)
        square(MCON, x, row, 0.17)

    # WIRES

    def column(self, slot, y1, y2, contacts=(), vias=(), narrow=False):
        """Contacts are diffusion ranges to strap with mcons, vias the met2 taps. A narrow column
        is minimum width between them, to cut what it adds to a latch net."""
        x = self.x(slot)
        box(MET1, x - (0.07 if narrow else 0.13), y1, x + (0.07 if narrow else 0.13), y2)
        for low, high in contacts:
            box(MET1, x - 0.13, low, x + 0.13, high)
            for y in spread(low + 0.06, high - 0.06, 0.17, 0.36):
                square(MCON, x, y, 0.17)
        for y in vias:
            box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            square(VIA1, x, y, 0.15)
            box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def pad_column(self, slot, net):
        TAPS.setdefault(net, []).append(self.x(slot))
        self.column(slot, N_PAD - 0.145, P_PAD + 0.145, contacts=[(N_PAD - 0.145, N_PAD + 0.145)],
                    vias=[track_y(net)], narrow=True)
        box(MET1, self.x(slot) - 0.13, P_PAD - 0.145, self.x(slot) + 0.13, P_PAD + 0.145)

    def drain_column(self, slot, net, ndiff, pdiff):
        """The li strips carry the drain current along the fingers and met1 stays in the channel,
        away from the tail and rail columns."""
        TAPS.setdefault(net, []).append(self.x(slot))
        near_n = (ndiff[1] - 0.4, ndiff[1])
        near_p = (pdiff[0], pdiff[0] + 0.4)
        self.column(slot, near_n[0], near_p[1], contacts=[near_n, near_p], vias=[track_y(net)], narrow=True)

    def rail_columns(self, slots, ndiff=None, pdiff=None):
        for slot in slots:
            if ndiff:
                self.column(slot, sum(VSS_RAIL) / 2, ndiff[1], contacts=[ndiff])
            if pdiff:
                self.column(slot, pdiff[0], sum(VDD_RAIL) / 2, contacts=[pdiff])

    def strap(self, first, last, y):
        box(MET2, self.x(first) - 0.16 * self.sign, y - 0.15, self.x(last) + 0.16 * self.sign, y + 0.15)

    def clock_stack(self, slot, y):
        x = self.x(slot)
        box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        square(VIA1, x, y, 0.15)
        square(MET2, x, y, 0.37)
        square(VIA2, x, y, 0.2)

    # CIRCUITS

    def driver(self, v, net_in, net_out, kept):
        """The output stage is contacted at v + 3 and fed from the first stage's drain beside it.
        The latch keeper whose gate is the latch net sits on the first stage's gate bar, which is
        contacted between them at v + 6, and drains net kept."""
        ndiff = self.strip(v, 2, True, 2.0)
        pdiff = self.strip(v, 2, False, P_HEIGHT)
        nfirst = self.strip(v + 4, 1, True, 1.24)
        pfirst = self.strip(v + 4, 1, False, 1.98)
        nkeep = self.strip(v + 7, 1, True, 0.42)
        pkeep = self.strip(v + 7, 1, False, 1.26)
        for nmos, diffusion, first, keeper in ((True, ndiff, nfirst, nkeep), (False, pdiff, pfirst, pkeep)):
            self.gate([v + 0.5, v + 1.5], v + 3, nmos, diffusion)
            self.gate([v + 4.5], v + 6, nmos, first, more=[(v + 7.5, keeper)])
        self.rail_columns([v, v + 2], ndiff=ndiff, pdiff=pdiff)
        self.rail_columns([v + 5], ndiff=nfirst, pdiff=pfirst)
        self.rail_columns([v + 8], ndiff=nkeep, pdiff=pkeep)
        self.column(v + 1, ndiff[0], pdiff[1], contacts=[ndiff, pdiff], narrow=True)
        label(MET1_LABEL, MET1_PIN, net_out, self.x(v + 1), (N_TOP + N_PAD) / 2)

        # first stage output to the output stage's gates, joined on the gate contact row
        self.column(v + 3, N_PAD - 0.145, P_PAD + 0.145, contacts=[(N_PAD - 0.145, N_PAD + 0.145)], narrow=True)
        box(MET1, self.x(v + 3) - 0.13, P_PAD - 0.145, self.x(v + 3) + 0.13, P_PAD + 0.145)
        near_n = (nfirst[1] - 0.4, nfirst[1])
        near_p = (pfirst[0], pfirst[0] + 0.4)
        self.column(v + 4, near_n[0], near_p[1], contacts=[near_n, near_p], narrow=True)
        box(MET1, self.x(v + 3) - 0.13 * self.sign, N_PAD - 0.145, self.x(v + 4) + 0.13 * self.sign, N_PAD + 0.145)

        self.pad_column(v + 6, net_in)
        self.drain_column(v + 7, kept, nkeep, pkeep)

    def latch(self, d, c, q, qb, data, data_b, flip=False):
        """A flipped data pair has its QB side outermost."""
        # data pair: tail, Q, tail, QB, tail
        ndiff = self.strip(d, 4, True, 1.25)
        pdiff = self.strip(d, 4, False, 3.3)
        inner, outer = (d + 4, d) if flip else (d, d + 4)
        for nmos, diffusion in ((True, ndiff), (False, pdiff)):
            self.gate([d + 0.5, d + 1.5], d, nmos, diffusion)
            self.gate([d + 2.5, d + 3.5], d + 4, nmos, diffusion)
        self.drain_column((inner + d + 2) // 2, q, ndiff, pdiff)
        self.drain_column((outer + d + 2) // 2, qb, ndiff, pdiff)
        self.pad_column(inner, data_b)
        self.pad_column(outer, data)
        for slot in (d, d + 2, d + 4):
            self.column(slot, ndiff[0], ndiff[1], contacts=[ndiff], vias=[N_TAIL_Y])
            self.column(slot, pdiff[0], pdiff[1], contacts=[pdiff], vias=[P_TAIL_Y])

        # clock switches; their diffusions run on into the other half and share the centre rail contact
        ndiff = (N_TOP - 2.0, N_TOP)
        pdiff = (P_BOTTOM, P_BOTTOM + 2.625)
        self.gate([c + 2.5, c + 3.5], c + 3, True, ndiff)
        self.gate([c + 0.5, c + 1.5, c + 2.5, c + 3.5], c + 2, False, pdiff)
        self.rail_columns([c + 2], ndiff=ndiff)
        self.rail_columns([c, c + 2], pdiff=pdiff)
        self.column(c + 3, ndiff[0], ndiff[1], contacts=[ndiff], vias=[N_TAIL_Y])
        for slot in (c + 1, c + 3):
            self.column(slot, pdiff[0], pdiff[1], contacts=[pdiff], vias=[P_TAIL_Y])
        self.strap(d, c + 3, N_TAIL_Y)
        self.strap(d, c + 3, P_TAIL_Y)


# PLACEMENT (slots of the left half)
DRIVER_OUTER, DRIVER_INNER, DATA, CLOCK = 0, 10, 20, 26
CENTRE = CLOCK + 4

left = Half(False)
right = Half(True)
left.driver(DRIVER_OUTER, "master_p", "I", "master_n")
left.driver(DRIVER_INNER, "master_n", "IB", "master_p")
left.latch(DATA, CLOCK, "master_p", "master_n", "slave_n", "slave_p")
right.driver(DRIVER_OUTER, "slave_p", "Q", "slave_n")
right.driver(DRIVER_INNER, "slave_n", "QB", "slave_p")
right.latch(DATA, CLOCK, "slave_p", "slave_n", "master_p", "master_n", flip=True)

# CLOCK SWITCH DIFFUSIONS, shared by both halves at the centre
centre = left.x(CENTRE)
ndiff = left.strip(CLOCK + 2, 4, True, 2.0)
pdiff = left.strip(CLOCK, 8, False, 2.625)
left.rail_columns([CENTRE], ndiff=ndiff, pdiff=pdiff)

# CLOCKS
# Each clock runs on met3 along the gate contact row of its nearer switch. The slave's two
# contacts reach across the channel, so each latch track is crossed once by either clock.
master_n_clock, master_p_clock = CLOCK + 3, CLOCK + 2
left.clock_stack(master_n_clock, N_PAD)
left.clock_stack(master_p_clock, P_PAD)
right.column(master_n_clock, N_PAD - 0.145, P_PAD + 0.16, contacts=[(N_PAD - 0.145, N_PAD + 0.145)], narrow=True)
right.column(master_p_clock, N_PAD - 0.16, P_PAD + 0.145, contacts=[(P_PAD - 0.145, P_PAD + 0.145)], narrow=True)
right.clock_stack(master_n_clock, P_PAD)
right.clock_stack(master_p_clock, N_PAD)
for net, y, first, last in (("CKP", N_PAD, master_n_clock, master_p_clock),
                            ("CKN", P_PAD, master_p_clock, master_n_clock)):
    box(MET3, left.x(first) - 0.2, y - 0.2, right.x(last) + 0.2, y + 0.2)
    label(MET3_LABEL, MET3_PIN, net, (left.x(first) + right.x(last)) / 2, y)

# LATCH TRACKS
# A latch track is crossed by every column in its span, so it is minimum width between taps
# and ends at its outermost taps. The slave's data pair is flipped and the drivers ordered so
# that the four spans differ by two slots, and the shorter two are drawn out at their outer end.
length = max(max(xs) - min(xs) for xs in TAPS.values())
for net, xs in TAPS.items():
    first, last = min(xs), max(xs)
    if abs(first - centre) > abs(last - centre):
        first = last - length
    else:
        last = first + length
    box(MET2, first - 0.16, track_y(net) - 0.07, last + 0.16, track_y(net) + 0.07)

# RAILS, TAPS AND WELLS
west, east = left.x(-1.5), right.x(-1.5)
box(MET1, west, VSS_RAIL[0], east, VSS_RAIL[1])
box(MET1, west, VDD_RAIL[0], east, VDD_RAIL[1])
label(MET1_LABEL, MET1_PIN, "VSS", centre, sum(VSS_RAIL) / 2)
label(MET1_LABEL, MET1_PIN, "VDD", centre, sum(VDD_RAIL) / 2)
for (y1, y2), implant in ((PTAP, PSDM), (NTAP, NSDM)):
    box(TAP, west + 0.3, y1, east - 0.3, y2)
    box(implant, west + 0.175, y1 - 0.125, east - 0.175, y2 + 0.125)
    box(LI, west + 0.25, y1 - 0.05, east - 0.25, y2 + 0.05)
    for slot in range(SLOTS + 1):
        square(LICON, left.x(slot), (y1 + y2) / 2, 0.17)
        square(MCON, left.x(slot), (y1 + y2) / 2, 0.17)
box(NWELL, west, P_BOTTOM - 0.2, east, NTAP[1] + 0.3)

# Implants over the device rows; the lvt nmos are the data pairs and the clock switches.
inner_west, inner_east = left.x(0) - 0.27, right.x(0) + 0.27
box(NSDM, inner_west, N_TOP - 2.125, inner_east, N_TOP + 0.125)
box(PSDM, inner_west, P_BOTTOM - 0.125, inner_east, P_BOTTOM + P_HEIGHT + 0.125)
box(LVTN, left.x(DATA) - 0.345, N_TOP - 2.2, right.x(DATA) + 0.345, N_TOP + 0.2)
box(NPC, inner_west, N_PAD - 0.185, inner_east, N_PAD + 0.185)
box(NPC, inner_west, P_PAD - 0.185, inner_east, P_PAD + 0.185)

layout.write(sys.argv[1])
