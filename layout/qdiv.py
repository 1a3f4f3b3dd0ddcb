import sys

import klayout.db as db

from sky130_layers import (
    NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LVTN, LI, MCON, MET1, MET1_LABEL, MET1_PIN,
    VIA1, MET2, MET2_LABEL, MET2_PIN, VIA2, MET3, MET3_LABEL, MET3_PIN, VIA3, MET4, MET4_LABEL,
    MET4_PIN, CAPM, RPM, POLY_RES,
)

# DEVICE SIZES (um), as in spice/qdiv.spice: total width and drawn fingers; a single number is
# one finger
LAST_N = (6.7, 4)
LAST_P = (17.6, 4)
SECOND_N = (3.0, 2)
SECOND_P = (6.6, 2)
FIRST_N = (1.8, 1)  # the NAND input and its hold_b footer
FIRST_P = (1.98, 1)
TRIM = (7.0, 4)
SKEW = (5.0, 4)  # lvt
KEEP_N = 0.42
KEEP_P = 1.26
BREAK = 1.5  # the equal state breakers and their dummies
HOLD_B_N, HOLD_B_P = 0.84, 1.68
DATA_N = (2.5, 2)
DATA_P = (6.6, 2)
CLOCK_N = (4.0, 2)
CLOCK_P = (10.5, 4)

# Swing detector
DELAY_N, DELAY_P = 0.42, 0.84
EDGE = 0.84  # the edge and late stacks
LEAK = (0.42, 4.0)  # width and length
CLEAR = 1.0
SWINGING_N, SWINGING_P = 0.42, 1.68  # the NOR: nmos in parallel, pmos in series
RELEASE_N, RELEASE_P = 0.84, 1.26
COUNT_C = 5.0

# Mid-scale reference and the trim capacitors
REFERENCE_L = 60.0
REFERENCE_C = 10.0
SKEW_C = 7.0


def finger(size):
    return round(size[0] / size[1], 3)


N_HEIGHT = 2.0  # the tallest nmos fingers
assert max(finger(LAST_N), finger(SECOND_N), finger(DATA_N), finger(CLOCK_N), finger(TRIM), finger(SKEW),
           BREAK) <= N_HEIGHT
P_HEIGHT = max(finger(LAST_P), finger(SECOND_P), finger(DATA_P), finger(CLOCK_P))  # the tallest pmos fingers

# Gate pitch: a 0.17 um contact between two gates 0.055 um away on each side
PITCH = 0.46
GATE_L = 0.15
X0 = 1.0

# ROWS (um)
VSS_RAIL = (0.0, 0.8)
PTAP = (0.2, 0.61)
N_TOP = 1.0 + N_HEIGHT  # every nmos diffusion ends here, on the channel side
N_PAD = N_TOP + 0.3  # the closest a poly contact may come to diffusion
TRACK_Y = N_PAD + 0.46
TRACK_PITCH = 0.5
P_PAD = N_PAD + 2.42
P_BOTTOM = P_PAD + 0.33  # poly contacts keep 0.235 um from p diffusion
NTAP = (P_BOTTOM + P_HEIGHT + 0.4, P_BOTTOM + P_HEIGHT + 0.81)
VDD_RAIL = (P_BOTTOM + P_HEIGHT + 0.2, P_BOTTOM + P_HEIGHT + 1.0)
N_TAIL_Y = N_TOP - 0.6
P_TAIL_Y = P_BOTTOM + 0.75
BREAK_Y = 1.1  # met2 under the nmos row
HOLD_B_Y = 1.95  # met3 under the nmos row
SKEW_C_Y = 3.95  # bottom of the SKI and SKQ capacitors' plates
OUT_Y = N_TOP - 0.25  # met2 from the trim drains to the last stage
REFERENCE_Y = P_BOTTOM + 4.2  # met2 along the top of the pmos row

# Latch nets from the bottom of the channel. Master and slave alternate, so a net's
# neighbours stand still while it switches, and the two outputs of one latch, which
# switch together in opposite directions, never lie side by side.
# Beyond its data pair a latch has the channel to itself, so its outer net jogs to the far track
# there, to keep the two outputs of the latch apart over most of their length.
TRACKS = ["master_n", "slave_p", "master_p", "slave_n"]
OWN_TRACKS = {"master_n": 0, "master_p": 3, "slave_p": 0, "slave_n": 3}


def track_y(net, own=False):
    return TRACK_Y + TRACK_PITCH * (OWN_TRACKS[net] if own else TRACKS.index(net))


# SLOTS OF THE LEFT HALF
# A driver's body is its skew and trim devices and its last two stages; its head, nearer the
# latch, is the first stage (a NAND with hold_b) and the keeper of its latch net. Between the
# heads and the data pair lies the equal state breaker of the half's latch, so that the stretch
# where the four latch tracks run side by side holds only the data pairs and the clock switches.
SKEW_START = 0  # from the driver's first slot
TRIM_START = SKEW_START + SKEW[1] + 2
LAST_START = TRIM_START + TRIM[1] + 2
LAST_PAD = LAST_START + LAST_N[1] + 1
SECOND_START = LAST_PAD + 1
SECOND_PAD = SECOND_START + SECOND_N[1] + 1
BODY = SECOND_PAD + 2
HEAD_PAD, HEAD_KEEP, HEAD = 2, 3, 7  # first stage, its gate contact and the keeper, from the head's first slot
BODY_OUTER, BODY_INNER = 0, BODY
HEAD_OUTER, HEAD_INNER = 2 * BODY, 2 * BODY + HEAD
PAIR = 2 * BODY + 2 * HEAD
DATA = PAIR + 9
FIRST_OUTER_Y, FIRST_INNER_Y = P_BOTTOM + 2.4, P_BOTTOM + 2.9  # met2 over the pmos row
FIRST_TRIM = 2.3  # um of the outer strap beyond its second stage, for the inner strap's load
CLOCK = DATA + 6
JOG = DATA - 1  # the outer latch nets change tracks here
CENTRE = CLOCK + 4
SLOTS = 2 * CENTRE

TAPS = {}  # x of every tap onto each latch track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("qdiv")
layers = {}


MIRROR = None  # while set, every shape is mirrored from y to MIRROR - y


def box(layer, x1, y1, x2, y2):
    if MIRROR is not None:
        y1, y2 = MIRROR - y1, MIRROR - y2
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


def snap(value):
    return round(value * 200) / 200


def spread(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high, on the 5 nm grid."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    first = round(((low + high) / 2 - (count - 1) * pitch / 2) * 200)
    return [(first + i * round(pitch * 200)) / 200 for i in range(count)]


def via_stack(x, y, top_layer):
    """Met1 pad up to met2 or met3 at one point."""
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    square(VIA1, x, y, 0.15)
    if top_layer == MET2:
        box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        square(MET2, x, y, 0.37)
        square(VIA2, x, y, 0.2)
        square(MET3, x, y, 0.4)


class Half:
    """One side of the cell; slot s of the left half is slot SLOTS - s of the right."""

    def __init__(self, mirrored):
        self.mirrored = mirrored
        self.sign = -1 if mirrored else 1
        self.run_stubs = []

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

    def inverter(self, first, size_n, size_p, pad):
        """Both rows of one stage, drains on even strips from first; the pad is its gate contact."""
        fingers = size_n[1]
        assert size_p[1] == fingers
        ndiff = self.strip(first, fingers, True, finger(size_n))
        pdiff = self.strip(first, fingers, False, finger(size_p))
        slots = [first + index + 0.5 for index in range(fingers)]
        self.gate(slots, pad, True, ndiff)
        self.gate(slots, pad, False, pdiff)
        rails = [first + index for index in range(1, fingers + 1, 2)]
        drains = [first + index for index in range(0, fingers + 1, 2)]
        self.rail_columns(rails, ndiff=ndiff, pdiff=pdiff)
        return ndiff, pdiff, drains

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

    def bar(self, first, last, y):
        """Met1 along a gate contact row, joining the columns of one net."""
        box(MET1, self.x(first) - 0.13 * self.sign, y - 0.145, self.x(last) + 0.13 * self.sign, y + 0.145)

    def pad_column(self, slot, net):
        TAPS.setdefault(net, []).append(self.x(slot))
        self.column(slot, N_PAD - 0.145, P_PAD + 0.145, contacts=[(N_PAD - 0.145, N_PAD + 0.145)],
                    vias=[track_y(net, slot < JOG)], narrow=True)
        box(MET1, self.x(slot) - 0.13, P_PAD - 0.145, self.x(slot) + 0.13, P_PAD + 0.145)

    def gate_tap(self, slot, net):
        """An nmos gate contact up to its latch track only."""
        TAPS.setdefault(net, []).append(self.x(slot))
        y = track_y(net, slot < JOG)
        self.column(slot, N_PAD - 0.145, y + 0.16, contacts=[(N_PAD - 0.145, N_PAD + 0.145)], vias=[y], narrow=True)

    def gate_column(self, slot):
        """A gate contact column across the channel, joining its nmos and pmos pads."""
        self.column(slot, N_PAD - 0.145, P_PAD + 0.145, contacts=[(N_PAD - 0.145, N_PAD + 0.145)], narrow=True)
        box(MET1, self.x(slot) - 0.13, P_PAD - 0.145, self.x(slot) + 0.13, P_PAD + 0.145)

    def drain_column(self, slot, net, ndiff, pdiff):
        """The li strips carry the drain current along the fingers and met1 stays in the channel,
        away from the tail and rail columns."""
        TAPS.setdefault(net, []).append(self.x(slot))
        near_n = (ndiff[1] - 0.4, ndiff[1])
        near_p = (pdiff[0], pdiff[0] + 0.4)
        self.column(slot, near_n[0], near_p[1], contacts=[near_n, near_p], vias=[track_y(net, slot < JOG)],
                    narrow=True)

    def tap_column(self, slot, net, ndiff):
        """An nmos drain up to its latch track only."""
        TAPS.setdefault(net, []).append(self.x(slot))
        near_n = (ndiff[1] - 0.4, ndiff[1])
        y = track_y(net, slot < JOG)
        self.column(slot, near_n[0], y + 0.16, contacts=[near_n], vias=[y], narrow=True)

    def drain_stubs(self, slots, ndiff, pdiff, near=False):
        """Drains strapped to the gate contact rows beside their diffusions."""
        for slot in slots:
            low = (ndiff[1] - 0.4) if near else ndiff[0]
            high = (pdiff[0] + 0.4) if near else pdiff[1]
            self.column(slot, low, N_PAD + 0.145, contacts=[(low, ndiff[1])])
            self.column(slot, P_PAD - 0.145, high, contacts=[(pdiff[0], high)])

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

    def driver(self, v, h, net_in, net_out, kept, outer, first_y, first_from):
        """Three inverting stages from the latch net to the node. The skew device is outermost,
        then the trim device on the last stage's gate bar; their shared net runs on met1 along
        the gate contact row, and the trim drains reach the last stage on met2. The keeper whose
        gate is the latch net sits on the first stage's gate bar, beside one finger of each
        keeper switch."""
        # skew and trim devices
        fingers = SKEW[1]
        skew = self.strip(v, fingers, True, finger(SKEW))
        self.gate([v + index + 0.5 for index in range(fingers)], v, True, skew)
        self.rail_columns([v + index for index in range(0, fingers + 1, 2)], ndiff=skew)
        trims = [v + index for index in range(1, fingers, 2)]
        t0 = v + TRIM_START
        trim = self.strip(t0, TRIM[1], True, finger(TRIM))
        trims += [t0 + index for index in range(1, TRIM[1], 2)]
        outs = [t0 + index for index in range(0, TRIM[1] + 1, 2)]
        for slot in trims:
            diffusion = skew if slot < t0 else trim
            self.column(slot, diffusion[0], N_PAD + 0.145, contacts=[diffusion])
        self.bar(trims[0], trims[-1], N_PAD)
        for slot in outs:
            self.column(slot, trim[0], OUT_Y + 0.16, contacts=[trim], vias=[OUT_Y])
        self.skew_pad = self.x(v)
        box(MET1, self.skew_pad - 0.13, N_PAD - 0.16, self.skew_pad + 0.13, N_PAD + 0.2)
        if outer:
            label(MET1_LABEL, MET1_PIN, outer, self.skew_pad, N_PAD)
        else:
            self.column(v, N_PAD, REFERENCE_Y + 0.16, narrow=True, vias=[REFERENCE_Y])

        # last stage, the trim fingers on its nmos gate bar
        last = v + LAST_START
        fingers = LAST_N[1]
        ndiff = self.strip(last, fingers, True, finger(LAST_N))
        pdiff = self.strip(last, fingers, False, finger(LAST_P))
        slots = [last + index + 0.5 for index in range(fingers)]
        self.gate(slots, v + LAST_PAD, True, ndiff, more=[(t0 + index + 0.5, trim) for index in range(TRIM[1])])
        self.gate(slots, v + LAST_PAD, False, pdiff)
        self.rail_columns([last + index for index in range(1, fingers + 1, 2)], ndiff=ndiff, pdiff=pdiff)
        nodes = [last + index for index in range(0, fingers + 1, 2)]
        self.drain_stubs(nodes, ndiff, pdiff)
        self.column(nodes[0], OUT_Y, OUT_Y, vias=[OUT_Y])
        self.strap(outs[0], nodes[0], OUT_Y)
        self.bar(nodes[0], nodes[-1], N_PAD)
        self.bar(nodes[0], nodes[-1], P_PAD)
        middle = nodes[len(nodes) // 2]
        self.column(middle, N_PAD, P_PAD, narrow=True)
        label(MET1_LABEL, MET1_PIN, net_out, self.x(middle), (N_TOP + N_PAD) / 2)

        # second stage, its drains joined to the last stage's gate column
        self.gate_column(v + LAST_PAD)
        second = v + SECOND_START
        ndiff, pdiff, drains = self.inverter(second, SECOND_N, SECOND_P, v + SECOND_PAD)
        self.drain_stubs(drains, ndiff, pdiff)
        self.bar(v + LAST_PAD, drains[-1], N_PAD)
        self.bar(v + LAST_PAD, drains[-1], P_PAD)

        # first stage and keeper near the latch, on one gate bar contacted between them; the NAND
        # input on hold_b is the outer finger of the first stage's strips, contacted in the channel
        # and taken up to the hold_b line. The first stage's drains go back to the second stage on
        # met2 over the pmos row.
        self.gate_column(v + SECOND_PAD)
        self.column(v + SECOND_PAD, P_PAD, first_y + 0.16, narrow=True, vias=[first_y])
        first = h
        nfirst = self.strip(first - 1, 2, True, finger(FIRST_N))
        pfirst = self.strip(first - 1, 2, False, finger(FIRST_P))
        keep = h + HEAD_KEEP
        nkeep = self.strip(keep, 1, True, KEEP_N)
        pkeep = self.strip(keep, 1, False, KEEP_P)
        for nmos, diffusion, keeper in ((True, nfirst, nkeep), (False, pfirst, pkeep)):
            self.gate([first + 0.5], h + HEAD_PAD, nmos, diffusion, more=[(keep + 0.5, keeper)])
            self.gate([first - 0.5], first - 0.5, nmos, diffusion)
        self.gate_column(first - 0.5)
        via_stack(self.x(first - 0.5), N_PAD, MET3)
        self.run_stubs.append(self.x(first - 0.5))
        self.rail_columns([first - 1], ndiff=nfirst)
        self.rail_columns([first], pdiff=pfirst)
        near_n = (nfirst[1] - 0.4, nfirst[1])
        self.column(first + 1, near_n[0], first_y + 0.16, contacts=[near_n, pfirst], vias=[first_y], narrow=True)
        self.column(first - 1, pfirst[0], first_y + 0.16, contacts=[pfirst], vias=[first_y], narrow=True)
        ends = [self.x(v + SECOND_PAD), self.x(first - 1), self.x(first + 1), self.x(first_from)]
        if v == BODY_OUTER:
            ends.append(self.x(v + SECOND_PAD) - FIRST_TRIM * self.sign)
        box(MET2, min(ends) - 0.16, first_y - 0.15, max(ends) + 0.16, first_y + 0.15)
        self.pad_column(h + HEAD_PAD, net_in)
        self.drain_column(keep + 1, kept, nkeep, pkeep)
        self.rail_columns([keep], ndiff=nkeep, pdiff=pkeep)

    def breaker(self, net_x, net_y):
        """A stack from net_x to VSS, its upper device gated by net_y and its lower one by net_x, and
        an off device with its drain on net_y. The stack's gates reach only up to their tracks, and
        its taps are ordered so that no tap of net_x stands beside one of net_y. The stack's middle
        node runs on met2 under the nmos row."""
        b = PAIR
        upper = self.strip(b, 1, True, BREAK)
        lower = self.strip(b + 3, 1, True, BREAK)
        self.gate([b + 0.5], b - 1, True, upper)
        self.gate([b + 3.5], b + 2, True, lower)
        self.gate_tap(b - 1, net_y)
        self.gate_tap(b + 2, net_x)
        self.tap_column(b + 1, net_x, upper)
        self.rail_columns([b + 3], ndiff=lower)
        off = self.strip(b + 6, 1, True, BREAK)
        self.gate([b + 6.5], b + 7, True, off)
        self.column(b + 7, sum(VSS_RAIL) / 2, N_PAD + 0.145, contacts=[off])
        self.tap_column(b + 6, net_y, off)
        for slot, diffusion in ((b, upper), (b + 4, lower)):
            self.column(slot, BREAK_Y - 0.16, diffusion[1], contacts=[diffusion], vias=[BREAK_Y])
        self.strap(b, b + 4, BREAK_Y)

    def latch(self, d, c, q, qb, data, data_b, flip=False):
        """A flipped data pair has its QB side outermost."""
        # data pair: tail, Q, tail, QB, tail
        ndiff = self.strip(d, DATA_N[1] * 2, True, finger(DATA_N))
        pdiff = self.strip(d, DATA_P[1] * 2, False, finger(DATA_P))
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
        ndiff = (N_TOP - finger(CLOCK_N), N_TOP)
        pdiff = (P_BOTTOM, P_BOTTOM + finger(CLOCK_P))
        self.gate([c + 2.5, c + 3.5], c + 3, True, ndiff)
        self.gate([c + 0.5, c + 1.5, c + 2.5, c + 3.5], c + 2, False, pdiff)
        self.rail_columns([c + 2], ndiff=ndiff)
        self.rail_columns([c, c + 2], pdiff=pdiff)
        self.column(c + 3, ndiff[0], ndiff[1], contacts=[ndiff], vias=[N_TAIL_Y])
        for slot in (c + 1, c + 3):
            self.column(slot, pdiff[0], pdiff[1], contacts=[pdiff], vias=[P_TAIL_Y])
        self.strap(d, c + 3, N_TAIL_Y)
        self.strap(d, c + 3, P_TAIL_Y)


# RESISTORS, CAPACITORS AND THE GROUP AT THE END

RUN_PITCH = 0.65  # p+ poly resistor runs, 0.35 um wide
HEAD = 2.08  # poly of a contact head beyond the body
FIELD = (1.15, 11.0)  # y range of the resistor runs


def head(x, y, up):
    """Contact head of a p+ poly resistor whose body ends at y; returns the y range of its met1."""
    s = 1 if up else -1
    box(LICON, x - 0.095, y, x + 0.095, y + 2.0 * s)
    box(LI, x - 0.175, y - 0.08 * s, x + 0.175, y + 2.16 * s)
    for y1 in spread(min(y, y + 2.0 * s) + 0.01, max(y, y + 2.0 * s) - 0.01, 0.17, 0.36):
        square(MCON, x, y1, 0.17)
    box(MET1, x - 0.125, y - 0.055 * s, x + 0.125, y + 2.05 * s)
    return sorted((y - 0.055 * s, y + 2.05 * s))


def resistor(x0, runs, length, bottom_first=True):
    """A p+ poly resistor of 0.35 um width folded into vertical runs from x0 to the right, first
    run's head at the bottom. The runs are as tall as the length needs; returns both heads as
    (x, met1 range) and the x after the last run."""
    bends = runs - 1
    height = (length + 2 * HEAD + bends * 0.05) / runs  # Magic counts 0.05 um less at each bend
    height = round(height * 200) / 200
    low = FIELD[0]
    high = low + height
    xs = [x0 + index * RUN_PITCH for index in range(runs)]
    for x in xs:
        box(POLY, x - 0.175, low, x + 0.175, high)
    for index in range(bends):
        y = high - 0.35 if index % 2 == 0 else low
        box(POLY, xs[index] - 0.175, y, xs[index + 1] + 0.175, y + 0.35)
    first = head(xs[0], low + HEAD, False)
    last_up = runs % 2 == 1
    last = head(xs[-1], high - HEAD if last_up else low + HEAD, last_up)
    box(POLY_RES, xs[0] - 0.175, low + HEAD, xs[0] + 0.175, high)
    box(POLY_RES, xs[-1] - 0.175, low if last_up else low + HEAD, xs[-1] + 0.175, high - HEAD if last_up else high)
    for x in xs[1:-1]:
        box(POLY_RES, x - 0.175, low, x + 0.175, high)
    for index in range(bends):
        y = high - 0.35 if index % 2 == 0 else low
        box(POLY_RES, xs[index] + 0.175, y, xs[index + 1] - 0.175, y + 0.35)
    return (xs[0], first), (xs[-1], last), xs[-1] + RUN_PITCH


class End(Half):
    def __init__(self, x0):
        super().__init__(False)
        self.x0 = x0

    def x(self, slot):
        return self.x0 + PITCH * slot


class Band(Half):
    """The end group's slots drawn from right to left."""

    def __init__(self, x0):
        super().__init__(True)
        self.x0 = x0

    def x(self, slot):
        return self.x0 - PITCH * slot


def end_track(index):
    return TRACK_Y + TRACK_PITCH * index


def track_column(x, y1, y2, contacts=()):
    """A narrow met1 column at an absolute x, with a via onto the met2 track at y2."""
    box(MET1, x - 0.07, min(y1, y2), x + 0.07, max(y1, y2))
    for low, high in contacts:
        box(MET1, x - 0.13, low, x + 0.13, high)
        for y in spread(low + 0.06, high - 0.06, 0.17, 0.36):
            square(MCON, x, y, 0.17)
    box(MET1, x - 0.13, y2 - 0.16, x + 0.13, y2 + 0.16)
    square(VIA1, x, y2, 0.15)
    box(MET2, x - 0.16, y2 - 0.13, x + 0.16, y2 + 0.13)


def poly_pad(x, y):
    square(LICON, x, y, 0.17)
    box(LI, x - 0.165, y - 0.125, x + 0.165, y + 0.125)
    square(MCON, x, y, 0.17)
    box(MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def inverter_1(half, slot, size_n, size_p, pad):
    """A one-finger inverter on slot and slot + 1, gate contacted at pad, the other strip its rail."""
    ndiff = half.strip(slot, 1, True, size_n)
    pdiff = half.strip(slot, 1, False, size_p)
    half.gate([slot + 0.5], pad, True, ndiff)
    half.gate([slot + 0.5], pad, False, pdiff)
    half.rail_columns([pad], ndiff=ndiff, pdiff=pdiff)
    half.gate_column(pad)
    return ndiff, pdiff


def mim(x, y, size, plate):
    """Capm from (x, y) with its via3 array and met4 top plate; plate is the met3 bottom plate's
    (left, bottom, right, top), or None where it is drawn apart."""
    if plate:
        box(MET3, *plate)
    box(CAPM, x, y, x + size, y + size)
    for vx in spread(x + 0.3, x + size - 0.3, 0.2, 0.4):
        for vy in spread(y + 0.3, y + size - 0.3, 0.2, 0.4):
            square(VIA3, vx, vy, 0.2)
    box(MET4, x + 0.135, y + 0.135, x + size - 0.135, y + size - 0.135)



# PLACEMENT
left = Half(False)
right = Half(True)
# The first stage's drain runs back to its second stage on a strap over the same stretch in both
# drivers.
for half, nets in ((left, ("master_p", "I", "master_n", "SKI", "master_n", "IB", "master_p")),
                   (right, ("slave_p", "Q", "slave_n", "SKQ", "slave_n", "QB", "slave_p"))):
    half.driver(BODY_OUTER, HEAD_OUTER, *nets[:4], FIRST_OUTER_Y, HEAD_INNER)
    half.driver(BODY_INNER, HEAD_INNER, *nets[4:], None, FIRST_INNER_Y, SECOND_PAD)
left.latch(DATA, CLOCK, "master_p", "master_n", "slave_n", "slave_p")
left.breaker("master_n", "master_p")
right.latch(DATA, CLOCK, "slave_p", "slave_n", "master_p", "master_n", flip=True)
right.breaker("slave_n", "slave_p")

# CLOCK SWITCH DIFFUSIONS, shared by both halves at the centre
centre = left.x(CENTRE)
ndiff = left.strip(CLOCK + 2, 4, True, finger(CLOCK_N))
pdiff = left.strip(CLOCK, 8, False, finger(CLOCK_P))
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
# The nets that jog reach their nmos taps from the far track, so the other two are drawn out by
# INNER_TRIM more, which evens the extracted wiring of the four within 0.1 fF.
INNER_TRIM = 2.3  # um
length = max(max(xs) - min(xs) for xs in TAPS.values())
for net, xs in TAPS.items():
    first, last = min(xs), max(xs)
    extra = 0 if OWN_TRACKS[net] != TRACKS.index(net) else INNER_TRIM
    if abs(first - centre) > abs(last - centre):
        first = last - length - extra
    else:
        last = first + length + extra
    shared, own = track_y(net), track_y(net, True)
    if own == shared:
        box(MET2, first - 0.16, shared - 0.07, last + 0.16, shared + 0.07)
        continue
    half = left if net.startswith("master") else right
    jog = half.x(JOG)
    outer, inner = (first, last) if half is left else (last, first)
    box(MET2, outer - 0.16 * half.sign, own - 0.07, jog, own + 0.07)
    box(MET2, jog, shared - 0.07, inner + 0.16 * half.sign, shared + 0.07)
    box(MET2, jog - 0.07, min(own, shared) - 0.07, jog + 0.07, max(own, shared) + 0.07)

# SKI AND SKQ CAPACITORS
# Each lies over the skew, trim and last stage of its outer driver. Beyond the driver's end its
# VSS plate drops to the rail and its top plate comes down to the skew pad.
for half in (left, right):
    edge = half.x(0) - 0.5 * half.sign
    x1, x2 = sorted((edge, edge + (SKEW_C + 0.4) * half.sign))
    low = SKEW_C_Y
    mim(x1 + 0.2, low + 0.2, SKEW_C, (x1, low, x2, low + SKEW_C + 0.4))
    ground = edge - 0.3 * half.sign
    box(MET3, *sorted((ground - 0.3 * half.sign, edge))[:1], low, *sorted((ground - 0.3 * half.sign, edge))[1:], low + 1.0)
    box(MET1, ground - 0.13, sum(VSS_RAIL) / 2, ground + 0.13, low + 0.65)
    via_stack(ground, low + 0.5, MET3)
    island = edge - 2.1 * half.sign
    strap_y = low + 1.6
    box(MET4, min(island, edge + half.sign) - 0.3, strap_y - 0.3, max(island, edge + half.sign) + 0.3, strap_y + 0.3)
    box(MET4, island - 0.3, N_PAD - 0.3, island + 0.3, strap_y + 0.3)
    square(VIA3, island, N_PAD + 0.05, 0.2)
    box(MET3, island - 0.25, N_PAD - 0.2, island + 0.25, N_PAD + 0.3)
    square(VIA2, island, N_PAD + 0.05, 0.2)
    box(MET2, min(island, half.x(0)) - 0.185, N_PAD - 0.185, max(island, half.x(0)) + 0.185, N_PAD + 0.235)
    square(VIA1, half.x(0), N_PAD, 0.15)
west = left.x(-7.5)

# SWING DETECTOR AND HOLD_B
# Their own group beyond the right end of the drivers, in the same rows, with its own tracks in
# the channel. Each inverter has its rail strip and gate contact on one slot and its output on
# the next. The detector's clock inputs are drawn apart, in a band at the centre.
end = End(right.x(-8.5))
HOLD_T, COUNT_N_T, COUNT_P_T = end_track(0), end_track(2), end_track(3)


def unit(slot, size_n, size_p, mirrored=False, group=end):
    """A one-finger inverter: rail and gate contact on one slot, output on the other."""
    out, rail = (slot, slot + 1) if mirrored else (slot + 1, slot)
    ndiff = group.strip(slot, 1, True, size_n) if size_n else None
    pdiff = group.strip(slot, 1, False, size_p) if size_p else None
    if ndiff:
        group.gate([slot + 0.5], rail, True, ndiff)
    if pdiff:
        group.gate([slot + 0.5], rail, False, pdiff)
    group.rail_columns([rail], ndiff=ndiff, pdiff=pdiff)
    if ndiff and pdiff:
        group.gate_column(rail)
        group.column(out, ndiff[0], pdiff[1], contacts=[ndiff, pdiff], narrow=True)
    return ndiff, pdiff


def track_via(slot, y):
    x = end.x(slot)
    square(VIA1, x, y, 0.15)
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def track(first, last, y):
    box(MET2, end.x(first) - 0.16, y - 0.07, end.x(last) + 0.16, y + 0.07)


def clock_pad(group, slot, y):
    """A clock gate contact taken up to met4 at a gate contact row."""
    x = group.x(slot)
    via_stack(x, y, MET3)
    square(VIA3, x, y, 0.2)
    box(MET3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    box(MET4, x - 0.165, y - 0.2, x + 0.165, y + 0.2)


def lift(x, low, high):
    """Met2 at low up to met2 at high over met4."""
    for y in (low, high):
        square(MET2, x, y, 0.37)
        square(VIA2, x, y, 0.2)
        box(MET3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        square(VIA3, x, y, 0.2)
    box(MET4, x - 0.165, min(low, high) - 0.2, x + 0.165, max(low, high) + 0.2)


def long_pmos(drain, length, vss_slot):
    """A weak pmos along the top of the pmos row from drain over length (negative: to the left),
    its source strapped to the VDD rail and its gate contacted below it on a VSS column."""
    low, high = P_BOTTOM + P_HEIGHT - LEAK[0], P_BOTTOM + P_HEIGHT
    source = drain + (length + 0.31 * (1 if length > 0 else -1))
    x1, x2 = sorted((drain, source))
    box(DIFF, x1 - 0.145, low, x2 + 0.145, high)
    for x in (drain, source):
        box(LI, x - 0.085, low, x + 0.085, high)
        for y in spread(low + 0.08, high - 0.08, 0.17, 0.34):
            square(LICON, x, y, 0.17)
    box(POLY, x1 + 0.155, low - 0.13, x2 - 0.155, high + 0.13)
    pad = end.x(vss_slot), low - 0.33
    box(POLY, pad[0] - 0.135, pad[1] - 0.165, pad[0] + 0.135, low)
    poly_pad(*pad)
    box(NPC, pad[0] - 0.185, pad[1] - 0.185, pad[0] + 0.185, pad[1] + 0.185)
    box(MET1, pad[0] - 0.13, sum(VSS_RAIL) / 2, pad[0] + 0.13, pad[1])
    box(MET1, source - 0.13, low, source + 0.13, sum(VDD_RAIL) / 2)
    for y in spread(low + 0.06, high - 0.06, 0.17, 0.36):
        square(MCON, source, y, 0.17)
    return low


# hold_b inverter, its gate on hold and its output on the hold_b line
ndiff, pdiff = unit(0, HOLD_B_N, HOLD_B_P)
track_via(0, HOLD_T)
end.column(1, HOLD_B_Y, ndiff[0])
via_stack(end.x(1), HOLD_B_Y, MET3)

# NOR of the counts: nmos swinging, VSS, swinging; pmos VDD, stack, swinging; count_p's gate
# contacted on slot 53 and count_n's on slot 57
nor_n = end.strip(54, 2, True, SWINGING_N)
nor_p = end.strip(54, 2, False, SWINGING_P)
for nmos, diffusion in ((True, nor_n), (False, nor_p)):
    end.gate([54.5], 53, nmos, diffusion)
    end.gate([55.5], 57, nmos, diffusion)
end.rail_columns([55], ndiff=nor_n)
end.rail_columns([54], pdiff=nor_p)
end.gate_column(53)
end.gate_column(57)
track_via(53, COUNT_P_T)
track_via(57, COUNT_N_T)
end.column(54, nor_n[0], N_PAD + 0.145, contacts=[nor_n])
end.column(56, nor_n[0], nor_p[1], contacts=[nor_n, nor_p], narrow=True)
end.bar(54, 56, N_PAD)

# release inverter, swinging in over a met2 jumper past count_n's gate contact, hold out
unit(59, RELEASE_N, RELEASE_P)
for slot in (56, 59):
    track_via(slot, N_PAD)
track(56, 59, N_PAD)
track_via(60, HOLD_T)
track(0, 60, HOLD_T)

# clears on EN, their drains on the counts, and the two leaks along the top of the pmos row
clear = end.strip(62, 1, False, CLEAR)
end.gate([62.5], 63, False, clear)
clear_n = end.strip(65, 1, False, CLEAR)
end.gate([65.5], 65, False, clear_n)
end.rail_columns([63], pdiff=clear)
end.rail_columns([65], pdiff=clear_n)
end.bar(63, 65, P_PAD)
label(MET1_LABEL, MET1_PIN, "EN", end.x(64), P_PAD)
leak_low = long_pmos(end.x(62), -LEAK[1], 58)
long_pmos(end.x(66), LEAK[1], 69)
for slot, y in ((62, COUNT_P_T), (66, COUNT_N_T)):
    diffusion = clear if slot == 62 else clear_n
    end.column(slot, y - 0.16, P_BOTTOM + P_HEIGHT, contacts=[diffusion, (leak_low, P_BOTTOM + P_HEIGHT)], vias=[y])
track(35, 62, COUNT_P_T)
track(39, 66, COUNT_N_T)
count_lines = {}
for slot, y in ((62, leak_low - 1.2), (66, leak_low - 2.5)):
    x = end.x(slot)
    via_stack(x, y, MET3)
    square(VIA3, x, y, 0.2)
    box(MET3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    count_lines[slot] = (x, y)

end_east = end.x(69) + 3.5

# REFERENCE FIELD
# The two resistors lie out of the well, with the count and reference capacitors on one VSS plate
# over them.
field = end_east + 1.2
top_low, top_high, x = resistor(field, 7, REFERENCE_L)
bottom_first, bottom_last, x = resistor(x, 8, REFERENCE_L)
runs_end = x - RUN_PITCH + 0.175
plate_left = field - 0.2
count_n_cap = (plate_left + 0.2, FIELD[0] + 0.45)
count_p_cap = (count_n_cap[0] + COUNT_C + 0.9, FIELD[0] + 0.45)
reference_cap = (count_p_cap[0] + COUNT_C + 0.9, 0.6)
plate_top = reference_cap[1] + REFERENCE_C + 0.2
plate_right = reference_cap[0] + REFERENCE_C + 0.2
box(MET3, plate_left, 0.15, plate_right, plate_top)
for corner, size in ((count_n_cap, COUNT_C), (count_p_cap, COUNT_C), (reference_cap, REFERENCE_C)):
    mim(*corner, size, None)
for x in spread(plate_left + 0.3, plate_right - 0.3, 0.2, 1.0):
    square(VIA2, x, 0.35, 0.2)
    square(MET2, x, 0.35, 0.37)
    square(VIA1, x, 0.35, 0.15)
for slot, corner in ((66, count_n_cap), (62, count_p_cap)):
    x, y = count_lines[slot]
    box(MET4, x - 0.165, y - 0.165, corner[0] + 1.0, y + 0.165)
    box(MET4, corner[0] + 0.135, corner[1] + COUNT_C - 0.5, corner[0] + 1.0, y + 0.165)
island = (plate_right + 1.5, REFERENCE_Y)
box(MET4, reference_cap[0] + REFERENCE_C - 0.5, island[1] - 0.3, island[0] + 0.3, island[1] + 0.3)
square(VIA3, *island, 0.2)
box(MET3, island[0] - 0.3, island[1] - 0.3, island[0] + 0.3, island[1] + 0.3)
square(VIA2, *island, 0.2)
square(MET2, *island, 0.4)
field_end = max(runs_end, island[0] + 0.3)
box(RPM, field - 0.635, FIELD[0] - 0.2, runs_end + 0.46, FIELD[1] + 0.2)
box(PSDM, field - 0.285, PTAP[1], runs_end + 0.11, FIELD[1] + 0.11)
box(NPC, field - 0.27, FIELD[0] - 0.095, runs_end + 0.095, FIELD[1] + 0.095)
east = field_end + 1.0

# resistor heads: VSS down to the rail, VDD up to its rail, the reference onto a met2 line
x, (y1, y2) = bottom_last
box(MET1, x - 0.125, sum(VSS_RAIL) / 2, x + 0.125, y1 + 0.1)
x, (y1, y2) = top_high
box(MET1, x - 0.125, y2 - 0.1, x + 0.125, sum(VDD_RAIL) / 2)
reference_low = FIELD[0] - 0.05
for x, (y1, y2) in (top_low, bottom_first):
    box(MET1, x - 0.14, reference_low - 0.16, x + 0.14, y1 + 0.3)
    square(VIA1, x, reference_low, 0.15)
box(MET2, top_low[0] - 0.25, reference_low - 0.15, bottom_first[0] + 0.25, reference_low + 0.15)
riser = top_low[0]
box(MET2, riser - 0.15, reference_low, riser + 0.15, REFERENCE_Y + 0.15)
box(MET2, west + 0.2, REFERENCE_Y - 0.15, island[0] + 0.2, REFERENCE_Y + 0.15)

# CLOCK INPUTS OF THE SWING DETECTOR
# The delay inverters and edge stacks hang under the VSS rail at the centre, in the end group's rows
# mirrored about the rail with a channel for the two count tracks only. The clocks reach them over
# a few um of met4 from the clock switches, and only the slow counts run on to the end.
rows = N_TOP, N_PAD, P_PAD, P_BOTTOM, VDD_RAIL, NTAP
N_TOP = 1.0 + EDGE
N_PAD = N_TOP + 0.3
P_PAD = N_PAD + 1.42
P_BOTTOM = P_PAD + 0.33
VDD_RAIL = (P_BOTTOM + DELAY_P + 0.2, P_BOTTOM + DELAY_P + 1.0)
NTAP = (P_BOTTOM + DELAY_P + 0.4, P_BOTTOM + DELAY_P + 0.81)
BAND_COUNT_N, BAND_COUNT_P = N_PAD + 0.46, N_PAD + 0.96
MIRROR = sum(VSS_RAIL)
band = Band(centre + 2 * PITCH + 36 * PITCH)
band_west, band_east = sorted((band.x(27), band.x(46.5)))

# CKP delay inverter and edge stack into count_p
unit(30, DELAY_N, DELAY_P, group=band)
band.bar(31, 33, N_PAD)
clock_pad(band, 30, N_PAD)
edge = band.strip(33, 2, True, EDGE)
band.gate([33.5], 33, True, edge)
band.gate([34.5], 36, True, edge)
band.rail_columns([33], ndiff=edge)
box(MET1, band.x(36) - 0.13, N_PAD - 0.145, band.x(36) + 0.13, N_PAD + 0.145)
clock_pad(band, 36, N_PAD)
band.column(35, edge[0], BAND_COUNT_P + 0.16, contacts=[edge], vias=[BAND_COUNT_P], narrow=True)

# CKN edge stack into count_n and delay inverter, mirrored
edge = band.strip(39, 2, True, EDGE)
band.gate([39.5], 38, True, edge)
band.gate([40.5], 41, True, edge)
band.rail_columns([41], ndiff=edge)
box(MET1, band.x(38) - 0.13, N_PAD - 0.145, band.x(38) + 0.13, N_PAD + 0.145)
clock_pad(band, 38, N_PAD)
band.column(39, edge[0], BAND_COUNT_N + 0.16, contacts=[edge], vias=[BAND_COUNT_N], narrow=True)
unit(44, DELAY_N, DELAY_P, mirrored=True, group=band)
band.bar(41, 44, N_PAD)
clock_pad(band, 45, N_PAD)

# count tracks, rail, tap, well and implants
box(MET2, band.x(35) - 0.16, BAND_COUNT_P - 0.07, end.x(35) + 0.16, BAND_COUNT_P + 0.07)
box(MET2, band.x(39) - 0.16, BAND_COUNT_N - 0.07, end.x(39) + 0.16, BAND_COUNT_N + 0.07)
box(MET1, band_west, VDD_RAIL[0], band_east, VDD_RAIL[1])
box(TAP, band_west + 0.3, NTAP[0], band_east - 0.3, NTAP[1])
box(NSDM, band_west + 0.175, NTAP[0] - 0.125, band_east - 0.175, NTAP[1] + 0.125)
box(LI, band_west + 0.25, NTAP[0] - 0.05, band_east - 0.25, NTAP[1] + 0.05)
for x in spread(band_west + 0.4, band_east - 0.4, 0.17, PITCH):
    square(LICON, x, sum(NTAP) / 2, 0.17)
    square(MCON, x, sum(NTAP) / 2, 0.17)
box(NWELL, band_west, P_BOTTOM - 0.2, band_east, NTAP[1] + 0.3)
box(NSDM, snap(band.x(29.1)), N_TOP - EDGE - 0.125, snap(band.x(45.9)), N_TOP + 0.125)
box(PSDM, snap(band.x(29.1)), P_BOTTOM - 0.125, snap(band.x(45.9)), P_BOTTOM + DELAY_P + 0.125)
for y in (N_PAD, P_PAD):
    box(NPC, snap(band.x(29.1)), y - 0.185, snap(band.x(45.9)), y + 0.185)
band_clock_y = MIRROR - N_PAD
band_count_p_y, band_count_n_y = MIRROR - BAND_COUNT_P, MIRROR - BAND_COUNT_N
band_vdd_y = MIRROR - sum(VDD_RAIL) / 2
MIRROR = None
N_TOP, N_PAD, P_PAD, P_BOTTOM, VDD_RAIL, NTAP = rows

# counts up to their tracks in the end group, and the band's VDD up to the cell's rail
lift(end.x(35), band_count_p_y, COUNT_P_T)
lift(end.x(39), band_count_n_y, COUNT_N_T)
for y in (band_vdd_y, sum(VDD_RAIL) / 2):
    via_stack(band.x(28), y, MET3)
    square(VIA3, band.x(28), y, 0.2)
    box(MET3, band.x(28) - 0.2, y - 0.3, band.x(28) + 0.2, y + 0.3)
box(MET4, band.x(28) - 0.165, band_vdd_y - 0.3, band.x(28) + 0.165, sum(VDD_RAIL) / 2 + 0.3)

# Met4 spurs drop from the far ends of the two clock lines at the centre, so neither crosses the
# other clock's line. With equal clock loads the I and Q pairs came out 1.4 degrees out of
# balance at tt, so CKN's line runs on west by CKN_TRIM, which loads CKN about 0.7 fF more than
# CKP, as extracted, and brings the balance within 0.1 degree.
CKN_TRIM = 9.0  # um
for y, spur, first, last in ((N_PAD, right.x(master_p_clock), band.x(30), band.x(36)),
                             (P_PAD, left.x(master_p_clock), band.x(38), band.x(45) - CKN_TRIM)):
    square(VIA3, spur, y, 0.2)
    box(MET4, spur - 0.165, band_clock_y - 0.2, spur + 0.165, y + 0.2)
    box(MET4, first - 0.165, band_clock_y - 0.15, last + 0.165, band_clock_y + 0.15)

# HOLD_B LINE
box(MET3, west + 0.2, HOLD_B_Y - 0.15, end.x(1) + 0.2, HOLD_B_Y + 0.15)
for x in left.run_stubs + right.run_stubs:
    box(MET3, x - 0.15, HOLD_B_Y - 0.15, x + 0.15, N_PAD)

# RAILS, TAPS AND WELLS
box(MET1, west, VSS_RAIL[0], east, VSS_RAIL[1])
box(MET1, west, VDD_RAIL[0], east, VDD_RAIL[1])
label(MET1_LABEL, MET1_PIN, "VSS", centre, sum(VSS_RAIL) / 2)
label(MET1_LABEL, MET1_PIN, "VDD", centre, sum(VDD_RAIL) / 2)
for (y1, y2), implant, last in ((PTAP, PSDM, east), (NTAP, NSDM, end_east)):
    box(TAP, west + 0.3, y1, last - 0.3, y2)
    box(implant, west + 0.175, y1 - 0.125, last - 0.175, y2 + 0.125)
    box(LI, west + 0.25, y1 - 0.05, last - 0.25, y2 + 0.05)
    for x in spread(west + 0.4, last - 0.4, 0.17, PITCH):
        square(LICON, x, (y1 + y2) / 2, 0.17)
        square(MCON, x, (y1 + y2) / 2, 0.17)
box(NWELL, west, P_BOTTOM - 0.2, end_east, NTAP[1] + 0.3)

# Implants over the device rows; the lvt nmos are the skew devices, the data pairs and the clock
# switches.
inner_west, inner_east = left.x(0) - 0.27, end_east - 0.4
box(NSDM, inner_west, N_TOP - N_HEIGHT - 0.125, inner_east, N_TOP + 0.125)
box(PSDM, inner_west, P_BOTTOM - 0.125, inner_east, P_BOTTOM + P_HEIGHT + 0.125)
for half in (left, right):
    box(LVTN, half.x(DATA) - 0.345 * half.sign, N_TOP - N_HEIGHT - 0.2, half.x(DATA + 4) + 0.345 * half.sign, N_TOP + 0.2)
for half in (left, right):
    for v in (BODY_OUTER, BODY_INNER):
        box(LVTN, half.x(v) - 0.345 * half.sign, N_TOP - finger(SKEW) - 0.2, half.x(v + SKEW[1]) + 0.345 * half.sign, N_TOP + 0.2)
box(LVTN, left.x(CLOCK + 2) - 0.345, N_TOP - N_HEIGHT - 0.2, right.x(CLOCK + 2) + 0.345, N_TOP + 0.2)
box(NPC, inner_west, N_PAD - 0.185, inner_east, N_PAD + 0.185)
box(NPC, inner_west, P_PAD - 0.185, inner_east, P_PAD + 0.185)

layout.write(sys.argv[1])
