"""Draws qdiv: two latches mirrored about the clock pair, a phase driver pair on each side."""

import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# Gate pitch: a 0.17 um contact between two gates 0.055 um away on each side
PITCH = 0.46
GATE_L = 0.15
SLOTS = 54  # the right half is the left half mirrored about slot 27
X0 = 1.5

# ROWS (um)
VSS_RAIL = (0.0, 0.8)
PTAP = (0.2, 0.61)
N_TOP = 3.0  # every nmos diffusion ends here, on the channel side
N_PAD = 3.45
TRACK_Y = 4.05
TRACK_PITCH = 0.7  # 0.4 um gaps keep the coupling between latch nets small
P_PAD = 9.55
P_BOTTOM = 10.0
NTAP = (13.7, 14.11)
VDD_RAIL = (13.5, 14.3)
N_TAIL_Y = 2.4
P_TAIL_Y = 10.65
P_DRAIN_Y = 11.1

# Tracks from the bottom. The latch nets alternate master and slave so that a net's
# neighbours stand still while it switches, and shields give the outer two the same
# neighbours as the inner two.
TRACKS = ["CKP", "VSS", "master_n", "slave_p", "master_p", "slave_n", "VDD", "CKN"]


def track_y(net):
    return TRACK_Y + TRACK_PITCH * TRACKS.index(net)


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
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [round((first + i * pitch) * 200) / 200 for i in range(count)]


class Half:
    """One side of the cell; slot s of the left half is slot SLOTS - s of the right."""

    def __init__(self, mirrored):
        self.mirrored = mirrored

    def x(self, slot):
        return X0 + PITCH * (SLOTS - slot if self.mirrored else slot)

    # DEVICES

    def strip(self, first, fingers, nmos, height):
        """Diffusion with its source and drain contacts; returns its y range."""
        y1, y2 = (N_TOP - height, N_TOP) if nmos else (P_BOTTOM, P_BOTTOM + height)
        box(DIFF, self.x(first) - 0.145 * self.sign(), y1,
            self.x(first + fingers) + 0.145 * self.sign(), y2)
        for slot in range(first, first + fingers + 1):
            x = self.x(slot)
            box(LI, x - 0.135, y1, x + 0.135, y2)
            for y in spread(y1 + 0.08, y2 - 0.08, 0.17, 0.34):
                square(LICON, x, y, 0.17)
        return y1, y2

    def sign(self):
        return -1 if self.mirrored else 1

    def gate(self, fingers, pad, nmos, diffusion):
        """Poly fingers joined by a bar in the channel, with a contact up to met1 at slot pad."""
        row = N_PAD if nmos else P_PAD
        outer = diffusion[0] - 0.15 if nmos else diffusion[1] + 0.15
        for slot in fingers:
            x = self.x(slot)
            box(POLY, x - GATE_L / 2, outer, x + GATE_L / 2, row)
        ends = [self.x(s) - GATE_L / 2 for s in fingers] + [self.x(s) + GATE_L / 2 for s in fingers]
        x = self.x(pad)
        box(POLY, min(ends + [x - 0.135]), row - 0.165, max(ends + [x + 0.135]), row + 0.165)
        square(LICON, x, row, 0.17)
        box(LI, x - 0.165, row - 0.125, x + 0.165, row + 0.125)
        square(MCON, x, row, 0.17)

    # WIRES

    def column(self, slot, y1, y2, contacts=(), vias=()):
        """A met1 column; contacts are diffusion ranges to strap with mcons, vias are met2 crossings."""
        x = self.x(slot)
        box(MET1, x - 0.13, y1, x + 0.13, y2)
        for low, high in contacts:
            for y in spread(low + 0.06, high - 0.06, 0.17, 0.36):
                square(MCON, x, y, 0.17)
        for y in vias:
            square(VIA1, x, y, 0.15)

    def pad_column(self, slot, net, nmos_pad=True, pmos_pad=True):
        """Column from a gate contact (or both) to the net's track."""
        y = track_y(net)
        low = N_PAD - 0.145 if nmos_pad else y - 0.16
        high = P_PAD + 0.145 if pmos_pad else y + 0.16
        self.column(slot, low, high, vias=[y])

    def drain_column(self, slot, net, ndiff, pdiff, strap=None):
        vias = [track_y(net)] + ([strap] if strap else [])
        self.column(slot, ndiff[0], pdiff[1], contacts=[ndiff, pdiff], vias=vias)

    def rail_columns(self, slots, ndiff=None, pdiff=None):
        for slot in slots:
            if ndiff:
                self.column(slot, sum(VSS_RAIL) / 2, ndiff[1], contacts=[ndiff])
            if pdiff:
                self.column(slot, pdiff[0], sum(VDD_RAIL) / 2, contacts=[pdiff])

    def strap(self, first, last, y):
        box(MET2, self.x(first) - 0.16 * self.sign(), y - 0.15, self.x(last) + 0.16 * self.sign(), y + 0.15)

    # CIRCUITS

    def driver(self, v, net_in, net_out):
        """Phase driver: nmos 2 x 2.0 um, pmos 4 x 2.2 um, input contacted at slot v + 2."""
        ndiff = self.strip(v, 2, True, 2.0)
        pdiff = self.strip(v, 4, False, 2.2)
        self.gate([v + 0.5, v + 1.5], v + 2, True, ndiff)
        self.gate([v + 0.5, v + 1.5, v + 2.5, v + 3.5], v + 2, False, pdiff)
        self.rail_columns([v, v + 2], ndiff=ndiff)
        self.rail_columns([v, v + 2, v + 4], pdiff=pdiff)
        self.pad_column(v + 2, net_in)
        self.column(v + 1, ndiff[0], pdiff[1], contacts=[ndiff, pdiff], vias=[P_DRAIN_Y])
        self.column(v + 3, pdiff[0], pdiff[1], contacts=[pdiff], vias=[P_DRAIN_Y])
        self.strap(v + 1, v + 3, P_DRAIN_Y)
        x = self.x(v + 1)
        label(MET1_LABEL, MET1_PIN, net_out, x, (N_PAD + TRACK_Y) / 2)

    def latch(self, k, d, c, q, qb, data, data_b, clock, clock_b):
        """Keepers from slot k, data pair from d, clock switches from c (the centre is c + 4)."""
        # keepers, one strip each side, sharing the rail contact
        ndiff = self.strip(k, 2, True, 0.42)
        pdiff = self.strip(k, 2, False, 1.26)
        for nmos, diffusion in ((True, ndiff), (False, pdiff)):
            self.gate([k + 0.5], k - 1, nmos, diffusion)
            self.gate([k + 1.5], k + 3, nmos, diffusion)
        self.rail_columns([k + 1], ndiff=ndiff, pdiff=pdiff)
        self.drain_column(k, q, ndiff, pdiff)
        self.drain_column(k + 2, qb, ndiff, pdiff)
        self.pad_column(k - 1, qb)
        self.pad_column(k + 3, q)

        # data pair: tail, Q, tail, QB, tail
        ndiff = self.strip(d, 4, True, 1.25)
        pdiff = self.strip(d, 4, False, 3.3)
        for nmos, diffusion in ((True, ndiff), (False, pdiff)):
            self.gate([d + 0.5, d + 1.5], d, nmos, diffusion)
            self.gate([d + 2.5, d + 3.5], d + 4, nmos, diffusion)
        self.drain_column(d + 1, q, ndiff, pdiff)
        self.drain_column(d + 3, qb, ndiff, pdiff)
        self.pad_column(d, data_b)
        self.pad_column(d + 4, data)
        for slot in (d, d + 2, d + 4):
            self.column(slot, ndiff[0], ndiff[1], contacts=[ndiff], vias=[N_TAIL_Y])
            self.column(slot, pdiff[0], pdiff[1], contacts=[pdiff], vias=[P_TAIL_Y])

        # clock switches; the diffusions run on into the other half and share the centre rail contact
        ndiff = (N_TOP - 2.0, N_TOP)
        pdiff = (P_BOTTOM, P_BOTTOM + 2.625)
        self.gate([c + 2.5, c + 3.5], c + 3, True, ndiff)
        self.gate([c + 0.5, c + 1.5, c + 2.5, c + 3.5], c + 2, False, pdiff)
        self.pad_column(c + 3, clock, pmos_pad=False)
        self.pad_column(c + 2, clock_b, nmos_pad=False)
        self.rail_columns([c + 2], ndiff=ndiff)
        self.rail_columns([c, c + 2], pdiff=pdiff)
        self.column(c + 3, ndiff[0], ndiff[1], contacts=[ndiff], vias=[N_TAIL_Y])
        for slot in (c + 1, c + 3):
            self.column(slot, pdiff[0], pdiff[1], contacts=[pdiff], vias=[P_TAIL_Y])
        self.strap(d, c + 3, N_TAIL_Y)
        self.strap(d, c + 3, P_TAIL_Y)


# PLACEMENT (slots of the left half)
DRIVER_OUTER, DRIVER_INNER, KEEPERS, DATA, CLOCK = 0, 6, 12, 17, 23
CENTRE = CLOCK + 4

left = Half(False)
right = Half(True)
left.driver(DRIVER_OUTER, "master_p", "IB")
left.driver(DRIVER_INNER, "master_n", "I")
left.latch(KEEPERS, DATA, CLOCK, "master_p", "master_n", "slave_n", "slave_p", "CKP", "CKN")
right.driver(DRIVER_OUTER, "slave_p", "QB")
right.driver(DRIVER_INNER, "slave_n", "Q")
right.latch(KEEPERS, DATA, CLOCK, "slave_p", "slave_n", "master_p", "master_n", "CKN", "CKP")

# CLOCK SWITCH DIFFUSIONS, shared by both halves at the centre
centre = left.x(CENTRE)
ndiff = left.strip(CLOCK + 2, 4, True, 2.0)
pdiff = left.strip(CLOCK, 8, False, 2.625)
left.rail_columns([CENTRE], ndiff=ndiff, pdiff=pdiff)

# TRACKS
# The four latch nets run the same length, from the outer drivers' inputs across.
west, east = left.x(DRIVER_OUTER + 1.5), right.x(DRIVER_OUTER + 1.5)
for net in ("master_n", "slave_p", "master_p", "slave_n"):
    box(MET2, west, track_y(net) - 0.15, east, track_y(net) + 0.15)
for net in ("CKP", "CKN"):
    box(MET2, left.x(CLOCK + 1.5), track_y(net) - 0.15, right.x(CLOCK + 1.5), track_y(net) + 0.15)
    label(MET2_LABEL, MET2_PIN, net, centre, track_y(net))

# Shields, tied to the rails beyond the drivers at both ends
west, east = left.x(-2), right.x(-2)
for net, rail in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
    y = track_y(net)
    box(MET2, west - 0.16, y - 0.15, east + 0.16, y + 0.15)
    for half in (left, right):
        half.column(-2, min(y - 0.16, sum(rail) / 2), max(y + 0.16, sum(rail) / 2), vias=[y])

# RAILS, TAPS AND WELLS
west, east = left.x(-3), right.x(-3)
box(MET1, west, VSS_RAIL[0], east, VSS_RAIL[1])
box(MET1, west, VDD_RAIL[0], east, VDD_RAIL[1])
label(MET1_LABEL, MET1_PIN, "VSS", centre, sum(VSS_RAIL) / 2)
label(MET1_LABEL, MET1_PIN, "VDD", centre, sum(VDD_RAIL) / 2)
for (y1, y2), implant in ((PTAP, PSDM), (NTAP, NSDM)):
    box(TAP, west + 0.3, y1, east - 0.3, y2)
    box(implant, west + 0.175, y1 - 0.125, east - 0.175, y2 + 0.125)
    box(LI, west + 0.25, y1 - 0.05, east - 0.25, y2 + 0.05)
    for slot in range(-2, SLOTS + 3):
        square(LICON, left.x(slot), (y1 + y2) / 2, 0.17)
        square(MCON, left.x(slot), (y1 + y2) / 2, 0.17)
box(NWELL, west, P_PAD + 0.15, east, NTAP[1] + 0.3)

# Implants over the device rows; the lvt nmos are the data pairs and the clock switches.
inner_west, inner_east = left.x(0) - 0.27, right.x(0) + 0.27
box(NSDM, inner_west, N_TOP - 2.125, inner_east, N_TOP + 0.125)
box(PSDM, inner_west, P_BOTTOM - 0.125, inner_east, P_BOTTOM + 3.425)
box(LVTN, left.x(DATA) - 0.345, N_TOP - 2.2, right.x(DATA) + 0.345, N_TOP + 0.2)
box(NPC, inner_west, N_PAD - 0.185, inner_east, N_PAD + 0.185)
box(NPC, inner_west, P_PAD - 0.185, inner_east, P_PAD + 0.185)

layout.write(sys.argv[1])
