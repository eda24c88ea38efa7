# ============================================================================
# comparator_core.py  preamp, latch, sr_latch and the column array in klayout.db
# ============================================================================
import collections
import contextlib
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes, named as in the schematics
# ----------------------------------------------------------------------------
# w and l as written in the schematic, the fingers drawn for each unit and
# the units (m). A finger is w / fingers wide.
SIZE = {
    "preamp": {
        #           w      l      fingers  units
        "XCpix":  (3.3,   29.4,  1,       1),
        "XCramp": (3.3,   29.4,  1,       1),
        "XCref1": (3.3,   29.4,  1,       1),
        "XCref2": (3.3,   29.4,  1,       1),
        "XSsn":   (0.42,  0.15,  1,       1),
        "XSsp":   (0.42,  0.15,  1,       1),
        "XSrn":   (0.42,  0.15,  1,       1),
        "XSrp":   (0.42,  0.15,  1,       1),
        "XM1t":   (2.8,   2.8,   1,       8),
        "XM1s":   (16,    1.2,   4,       1),
        "XM1r":   (16,    1.2,   4,       1),
        "XM1ls":  (1,     5,     1,       1),
        "XM1lr":  (1,     5,     1,       1),
        "XR1s1":  (0.35,  120,   1,       1),
        "XR1s2":  (0.35,  120,   1,       1),
        "XR1r1":  (0.35,  120,   1,       1),
        "XR1r2":  (0.35,  120,   1,       1),
        "XC1s":   (6.92,  6.92,  1,       1),
        "XC1r":   (6.92,  6.92,  1,       1),
        "XS2sn":  (0.42,  0.15,  1,       1),
        "XS2sp":  (0.42,  0.15,  1,       1),
        "XS2rn":  (0.42,  0.15,  1,       1),
        "XS2rp":  (0.42,  0.15,  1,       1),
        "XM2t":   (2.8,   2.8,   1,       7),
        "XM2s":   (6,     0.6,   2,       1),
        "XM2r":   (6,     0.6,   2,       1),
        "XM2ls":  (1.5,   5,     1,       1),
        "XM2lr":  (1.5,   5,     1,       1),
        "XCns":   (1.4,   1.4,   1,       1),
        "XCnr":   (1.4,   1.4,   1,       1),
        "XR2s1":  (0.35,  110,   1,       1),
        "XR2s2":  (0.35,  110,   1,       1),
        "XR2r1":  (0.35,  110,   1,       1),
        "XR2r2":  (0.35,  110,   1,       1),
        "XC2s":   (6.92,  6.92,  1,       1),
        "XC2r":   (6.92,  6.92,  1,       1),
        "XS3pn":  (0.42,  0.15,  1,       1),
        "XS3pp":  (0.42,  0.15,  1,       1),
        "XS3nn":  (0.42,  0.15,  1,       1),
        "XS3np":  (0.42,  0.15,  1,       1),
        "XMain":  (0.42,  0.15,  1,       1),
        "XMaip":  (0.84,  0.15,  1,       1),
        "XMamn":  (0.42,  0.15,  1,       1),
        "XMamp":  (0.84,  0.15,  1,       1),
        "XMaon":  (0.42,  0.15,  1,       1),
        "XMaop":  (0.84,  0.15,  1,       1),
    },
    "latch": {
        "XMc1":   (0.42,  0.15,  1,       1),
        "XMc2":   (0.42,  0.15,  1,       1),
        "XMc3":   (1.68,  0.15,  1,       1),
        "XMc4":   (1.68,  0.15,  1,       1),
        "XMt":    (5.4,   2,     2,       1),
        "XMip":   (4,     0.5,   1,       1),
        "XMin":   (4,     0.5,   1,       1),
        "XMyn":   (1,     0.5,   1,       1),
        "XMyp":   (1,     0.5,   1,       1),
        "XMxp":   (1,     0.5,   1,       1),
        "XMxn":   (1,     0.5,   1,       1),
        "XMrp":   (0.84,  0.15,  1,       1),
        "XMrn":   (0.84,  0.15,  1,       1),
        "XMeq":   (0.42,  0.15,  1,       1),
    },
    "sr_latch": {
        "XMa1":   (0.42,  1,     1,       1),
        "XMa2":   (1.68,  0.15,  1,       1),
        "XMa3":   (1.68,  0.15,  1,       1),
        "XMa4":   (0.42,  1,     1,       1),
        "XMx1":   (0.42,  1,     1,       1),
        "XMx2":   (1.68,  0.15,  1,       1),
        "XMx3":   (1.68,  0.15,  1,       1),
        "XMx4":   (0.42,  1,     1,       1),
        "XMa5":   (0.42,  0.15,  1,       1),
        "XMa6":   (0.84,  0.15,  1,       1),
        "XMb1":   (0.42,  0.15,  1,       1),
        "XMb2":   (0.42,  0.15,  1,       1),
        "XMb3":   (0.84,  0.15,  1,       1),
        "XMb4":   (0.84,  0.15,  1,       1),
        "XMc1":   (0.42,  0.15,  1,       1),
        "XMc2":   (0.42,  0.15,  1,       1),
        "XMc3":   (0.84,  0.15,  1,       1),
        "XMc4":   (0.84,  0.15,  1,       1),
        "XMd1":   (0.42,  0.15,  1,       1),
        "XMd2":   (0.42,  0.15,  1,       1),
        "XMd3":   (0.84,  0.15,  1,       1),
        "XMd4":   (0.84,  0.15,  1,       1),
        "XMe1":   (0.42,  0.15,  1,       1),
        "XMe2":   (0.84,  0.15,  1,       1),
        "XMf1":   (0.84,  0.15,  1,       1),
        "XMf2":   (1.68,  0.15,  1,       1),
    },
}
SEGMENTS = 8  # res_high_po segments a side, even so that both ends lie on one side

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
GRID = 0.005

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, cut space, enclosure below and above
CUTS = {
    "via":  (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.090, 0.090),
}
VIA_LEVELS = ["met1", "via", "met2", "via2", "met3", "via3", "met4"]
BIG_PAD = 0.5      # met3 and met4 pads meet the minimum area
TRACK_PITCH = 0.56

# ----------------------------------------------------------------------------
# Column strip
# ----------------------------------------------------------------------------
PITCH = 20.0       # every cell spans the column pitch
STRAP = 3.0        # met3 supply strap width
PIN = 0.4          # met2 pin width at a top or bottom edge
GAP = 2.0          # between the cells of a column
MIRROR = db.DTrans(db.DTrans.M90, db.DVector(PITCH, 0))
PIN_P, PIN_N, PIN_HOLD, PIN_TRIP = 8.5, 11.5, 3.0, 10.0  # pin centres on the top and bottom edges

# preamp
MIDDLE = PITCH / 2
VSSA_LANE = (0.5, 0.8)     # met1 joining the VSSA tap rails
VDDA_LANE = (19.2, 19.5)   # met1 joining the VDDA tap rails
LANE = 0.28                # met2 riser width
TRACK = 0.5                # local met3 track width
TRACK_SPACE = 0.3
TRACK_WIDTH = {"AZI": 0.6, "AZM": 0.6, "AZO": 0.6, "VBP": 1.0, "VCMI": 1.0, "VCML": 1.0}
R_PITCH = 1.0              # one rpm over every segment of a block

# lanes and device positions of the preamp
OUTER_X = MIDDLE - SEGMENTS * R_PITCH          # outer resistor ends, outputs
INPUT_X = (1.0, 5.9, 10.8, 15.7)               # capm of ref2, pix, ramp, ref1
GREF_X = 3.6
G2S_X = 5.8
VBP_X, VCMI_X = 1.15, 18.85
LOAD_X = 11.865
TAIL1_X, TAIL2_X = 4.6, 3.675
S1_X = 5.53


def snap(value):
    return round(value / GRID) * GRID


def centre(box):
    return (box[0] + box[2]) / 2


# ============================================================================
# Drawing primitives
# ============================================================================
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.transform = db.DTrans()

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        box = self.transform * db.DBox(x1, y1, x2, y2)
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.cell.shapes(index).insert(box)

    def label(self, layer, name, x, y):
        index = self.layout.layer(*LABELS[layer])
        point = self.transform * db.DPoint(x, y)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(snap(point.x), snap(point.y)))))

    # ------------------------------------------------------------------------
    # Frames
    # ------------------------------------------------------------------------
    @contextlib.contextmanager
    def placed(self, transform):
        """Draw in a frame moved by transform. Pins come back in that frame."""
        outer = self.transform
        self.transform = outer * transform
        try:
            yield
        finally:
            self.transform = outer

    def twin(self, draw):
        """draw() as given and mirrored about the strip's centre line, with
        both results in the present frame."""
        left = draw()
        with self.placed(MIRROR):
            right = draw()
        return left, moved(MIRROR, right)

    # ------------------------------------------------------------------------
    # Cuts and vias
    # ------------------------------------------------------------------------
    def cuts(self, layer, x1, y1, x2, y2, size, space):
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        left = x1 + math.floor((x2 - x1 - width) / 2 / GRID + 1e-6) * GRID
        bottom = y1 + math.floor((y2 - y1 - height) / 2 / GRID + 1e-6) * GRID
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + width, bottom + height

    def via_stack(self, x, y, lower, upper):
        first = VIA_LEVELS.index(lower)
        last = VIA_LEVELS.index(upper)
        for level in range(first + 1, last, 2):
            cut = VIA_LEVELS[level]
            size, _, below, above = CUTS[cut]
            half = size / 2
            self.box(cut, x - half, y - half, x + half, y + half)
            for metal, enclosure in ((VIA_LEVELS[level - 1], below), (VIA_LEVELS[level + 1], above)):
                pad = half + enclosure
                if metal in ("met3", "met4"):
                    pad = max(pad, BIG_PAD / 2)
                self.box(metal, x - pad, y - pad, x + pad, y + pad)

    def li_to_met1(self, x1, y1, x2, y2):
        left, bottom, right, top = self.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)
        vertical = (y2 - y1) >= (x2 - x1)
        ex, ey = (0.03, 0.06) if vertical else (0.06, 0.03)
        box = (left - ex, bottom - ey, right + ex, top + ey)
        self.box("met1", *box)
        return box

    # ------------------------------------------------------------------------
    # Hand wiring: met1 drops and met2 tracks
    # ------------------------------------------------------------------------
    def drop(self, pin, y):
        """Stretch a met1 pin vertically to y and put a via1 there."""
        x = centre(pin)
        self.box("met1", pin[0], min(pin[1], y - 0.16), pin[2], max(pin[3], y + 0.16))
        # Narrow pads, with the wide enclosure above and below only, keep
        # 0.14 um to the neighbouring column at a finger pitch of 0.79 um.
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for metal in ("met1", "met2"):
            self.box(metal, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        return x

    def strap(self, pin, y):
        """Stretch a met1 pin vertically to y, no via."""
        self.box("met1", pin[0], min(pin[1], y), pin[2], max(pin[3], y))

    def track(self, y, pins, extent=()):
        xs = [self.drop(pin, y) for pin in pins] + list(extent)
        self.box("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    # ------------------------------------------------------------------------
    # Strip wiring: met2 lanes up and down, met3 tracks across
    # ------------------------------------------------------------------------
    def lane(self, x, y1, y2):
        self.box("met2", x - LANE / 2, min(y1, y2) - 0.185, x + LANE / 2, max(y1, y2) + 0.185)

    def via2(self, x, y):
        """Via2 onto a met3 track, enclosed by a narrow met2 pad."""
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)

    # ------------------------------------------------------------------------
    # Diffusion with contacted source and drain columns
    # ------------------------------------------------------------------------
    def diffusion(self, x, y, w, pitch, count, polarity):
        """Diffusion for `count` gates at `pitch`, with its implant and the
        met1 pins of its count + 1 columns, left to right."""
        right = x + count * pitch + 0.29
        self.box("diff", x, y, right, y + w)
        implant = "nsdm" if polarity == "n" else "psdm"
        self.box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)

        columns = []
        for index in range(count + 1):
            cx = x + index * pitch + 0.06
            _, bottom, _, top = self.cuts("licon", cx, y + 0.06, cx + 0.17, y + w - 0.06, 0.17, 0.17)
            self.box("li", cx, bottom - 0.085, cx + 0.17, top + 0.085)
            columns.append(self.li_to_met1(cx, bottom - 0.085, cx + 0.17, top + 0.085))
        return columns

    # ------------------------------------------------------------------------
    # MOSFET with a joined gate
    # ------------------------------------------------------------------------
    def mosfet(self, x, y, w, l, nf, polarity, lvt=False, gate_side="up"):
        """Fingers of width w from the diffusion corner x, y. Columns run
        source, drain, source, ... from the left, and the gate is contacted
        on the poly bar left of the diffusion."""
        column = 0.29
        pitch = l + column
        columns = self.diffusion(x, y, w, pitch, nf, polarity)

        if gate_side == "up":
            bar_low, bar_high = y + w + 0.15, y + w + 0.48
            finger_low, finger_high = y - 0.13, bar_high
        else:
            bar_low, bar_high = y - 0.48, y - 0.15
            finger_low, finger_high = bar_low, y + w + 0.13
        for index in range(nf):
            gx = x + column + index * pitch
            self.box("poly", gx, finger_low, gx + l, finger_high)
        contact_x = x - 0.35
        self.box("poly", contact_x - 0.165, bar_low, x + column + (nf - 1) * pitch + l, bar_high)
        lx1, ly1 = contact_x - 0.085, bar_low + 0.08
        self.box("licon", lx1, ly1, lx1 + 0.17, ly1 + 0.17)
        self.box("npc", lx1 - 0.1, ly1 - 0.1, lx1 + 0.27, ly1 + 0.27)
        self.box("li", lx1 - 0.085, ly1, lx1 + 0.255, ly1 + 0.17)
        gate = self.li_to_met1(lx1 - 0.085, ly1, lx1 + 0.255, ly1 + 0.17)

        if lvt:
            gates_right = x + column + (nf - 1) * pitch + l
            self.box("lvtn", x + column - 0.18, y - 0.18, gates_right + 0.18, y + w + 0.18)
        return columns, gate

    # ------------------------------------------------------------------------
    # Fingers with their own gate contacts
    # ------------------------------------------------------------------------
    def fingers(self, x, y, w, l, count, polarity, lvt=False, gate_side="up"):
        """One diffusion with `count` gates, each contacted on its own end.
        Returns the column pins and the gate pins, left to right."""
        column = 0.29
        pitch = l + column
        columns = self.diffusion(x, y, w, pitch, count, polarity)

        gates = []
        for index in range(count):
            gx = x + column + index * pitch
            gc = gx + l / 2
            if gate_side == "up":
                cy = y + w + 0.3
                self.box("poly", gx, y - 0.13, gx + l, cy + 0.25)
            else:
                cy = y - 0.47
                self.box("poly", gx, cy - 0.08, gx + l, y + w + 0.13)
            self.box("licon", gc - 0.085, cy, gc + 0.085, cy + 0.17)
            self.box("npc", gc - 0.185, cy - 0.1, gc + 0.185, cy + 0.27)
            self.box("li", gc - 0.17, cy, gc + 0.17, cy + 0.17)
            self.box("mcon", gc - 0.085, cy, gc + 0.085, cy + 0.17)
            gates.append((gc - 0.115, cy - 0.06, gc + 0.115, cy + 0.23))
            self.box("met1", *gates[-1])

        if lvt:
            self.box("lvtn", x + column - 0.18, y - 0.18, x + count * pitch + 0.18, y + w + 0.18)
        return columns, gates

    # ------------------------------------------------------------------------
    # Tap rail
    # ------------------------------------------------------------------------
    def tap_strip(self, x1, x2, y, polarity):
        top = y + 0.41
        self.box("tap", x1, y, x2, top)
        implant = "psdm" if polarity == "p" else "nsdm"
        self.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, top + 0.125)
        left, _, right, _ = self.cuts("licon", x1 + 0.12, y + 0.12, x2 - 0.12, top - 0.12, 0.17, 0.17)
        self.box("li", left - 0.08, y + 0.12, right + 0.08, top - 0.12)
        self.cuts("mcon", left - 0.08, y + 0.12, right + 0.08, top - 0.12, 0.17, 0.19)
        self.box("met1", x1, y, x2, top)
        return x1, y, x2, top

    def inner_rail(self, y, polarity):
        """Tap rail inside the cell edges, its met1 reaching the supply lane
        on its own side."""
        if polarity == "p":
            self.tap_strip(0.65, 19.0, y, "p")
            box = (VSSA_LANE[0], y, VDDA_LANE[0] - 0.14, y + 0.41)
        else:
            self.tap_strip(1.0, 19.35, y, "n")
            box = (VSSA_LANE[1] + 0.14, y, VDDA_LANE[1], y + 0.41)
        self.box("met1", *box)
        return box

    # ------------------------------------------------------------------------
    # Strip edges: tap rails, supply straps, global tracks and pins
    # ------------------------------------------------------------------------
    def rail(self, y, polarity):
        """Tap strip whose li and met1 cross the side edges, so that abutted
        rails merge. The implant ends at or inside the side edges and
        encloses the tap by at least 0.125 um, so that a cell alone meets
        psd.5a and nsd.5a at its edges: a p-tap
        stops 0.135 um inside (abutted p-taps 0.27 um apart, the tap
        spacing), and an n-tap 0.625 um inside, because Magic wants 0.18 um
        of nwell beside it, which a cell alone lacks at its edge."""
        top = y + 0.41
        inset = 0.0 if polarity == "p" else 0.5
        tap_inset = inset + (0.135 if polarity == "p" else 0.125)
        self.box("tap", tap_inset, y, PITCH - tap_inset, top)
        self.box("psdm" if polarity == "p" else "nsdm", inset, y - 0.125, PITCH - inset, top + 0.125)
        margin = tap_inset + 0.12  # the tap encloses its cuts by 0.12 um
        self.cuts("licon", margin, y + 0.12, PITCH - margin, top - 0.12, 0.17, 0.17)
        self.box("li", 0, y + 0.12, PITCH, top - 0.12)
        self.cuts("mcon", margin, y + 0.12, PITCH - margin, top - 0.12, 0.17, 0.19)
        self.box("met1", 0, y, PITCH, top)
        return 0, y, PITCH, top

    def supply(self, net, rail, bottom, xs):
        """met3 strap across the pitch from bottom, tied to a tap rail at xs."""
        self.box("met3", 0, bottom, PITCH, bottom + STRAP)
        for x in xs:
            self.via_stack(x, rail_middle(rail), "met1", "met3")
        self.label("met3", net, xs[0], bottom + STRAP / 2)
        self.label("met1", net, xs[0], rail_middle(rail))

    def crossing(self, net, y, width):
        self.box("met3", 0, y - width / 2, PITCH, y + width / 2)
        self.label("met3", net, PITCH / 2, y)

    def pin(self, net, x, edge, end):
        """met2 pin from a top or bottom edge at y = edge to y = end."""
        self.box("met2", x - PIN / 2, edge, x + PIN / 2, end)
        self.label("met2", net, x, (edge + end) / 2)

    # ------------------------------------------------------------------------
    # MIM unit
    # ------------------------------------------------------------------------
    def mim(self, x, y, w, l):
        """cap_mim_m3_1 whose met3 plate has its lower left corner at x, y.
        Returns the met3 plate and the met4 top plate."""
        self.box("met3", x, y, x + w + 0.4, y + l + 0.4)
        self.box("capm", x + 0.2, y + 0.2, x + w + 0.2, y + l + 0.2)
        top = (x + 0.395, y + 0.395, x + w + 0.005, y + l + 0.005)
        self.box("met4", *top)
        self.cuts("via3", x + 0.5, y + 0.5, x + w - 0.1, y + l - 0.1, 0.2, 0.2)
        return (x, y, x + w + 0.4, y + l + 0.4), top

    # ------------------------------------------------------------------------
    # res_high_po segment
    # ------------------------------------------------------------------------
    def res_high_po(self, cx, y, l, w=0.35):
        """Straight vertical segment, body from y to y + l. Returns the met1
        heads, lower first."""
        half = w / 2
        head = 2.08
        self.box("polyres", cx - half, y, cx + half, y + l)
        self.box("poly", cx - half, y - head, cx + half, y + l + head)
        self.box("psdm", cx - half - 0.11, y - head - 0.11, cx + half + 0.11, y + l + head + 0.11)
        self.box("npc", cx - half - 0.095, y - head - 0.095, cx + half + 0.095, y + l + head + 0.095)
        self.box("rpm", cx - 0.635, y - head - 0.2, cx + 0.635, y + l + head + 0.2)
        heads = []
        for start in (y - 2.0, y + l):
            self.box("licon", cx - 0.095, start, cx + 0.095, start + 2.0)
            self.box("li", cx - half, start - 0.08, cx + half, start + 2.08)
            self.cuts("mcon", cx - 0.085, start, cx + 0.085, start + 2.0, 0.17, 0.19)
            heads.append((cx - 0.125, start - 0.055, cx + 0.125, start + 2.05))
            self.box("met1", *heads[-1])
        return heads

    # ------------------------------------------------------------------------
    # CMOS column: an nfet under a pfet with one gate net
    # ------------------------------------------------------------------------
    def column_pair(self, x, y_n, y_p, n_size, p_size):
        wn, ln = n_size[:2]
        wp, lp = p_size[:2]
        n_cols, n_gate = self.mosfet(x, y_n, wn, ln, 1, "n", gate_side="up")
        p_cols, p_gate = self.mosfet(x, y_p, wp, lp, 1, "p", gate_side="down")
        self.box("met1", n_gate[0], n_gate[1], n_gate[2], p_gate[3])
        return n_cols, p_cols, n_gate


def write(drawing, folder):
    drawing.layout.write(os.path.join(folder, drawing.cell.name + ".gds"))


def moved(transform, shape):
    """A pin box, or lists of them, under transform."""
    if isinstance(shape[0], (list, tuple)):
        return type(shape)(moved(transform, part) for part in shape)
    box = transform * db.DBox(*shape)
    return box.left, box.bottom, box.right, box.top


def rail_middle(rail):
    return (rail[1] + rail[3]) / 2


def multi_finger_span(size):
    w, l, fingers, units = size
    return fingers * units * (l + 0.29) + 0.29


def pair_span(size):
    w, l, fingers, units = size
    return 2 * (2 * 0.29 + l) + 1.04 + 2 * fingers * (l + 0.29) + 0.29


def centre_y(box):
    return (box[1] + box[3]) / 2


# ============================================================================
# preamp
# ============================================================================
# From the bottom edge up: output clamps, second resistors under the output
# storage and neutralising capacitors, second loads and channel, second pair
# and tail, storage clamps, first storage, first pair and channel, first
# loads and tail, gate clamps, first resistors under the summing and
# reference capacitors, and the VSSA and RAMP tracks under PIX.
def preamp():
    size = SIZE["preamp"]
    d = Drawing("preamp")
    tracks = {}
    landings = {}

    def land(net, x):
        d.via2(x, tracks[net])
        landings.setdefault(net, []).append(x)

    def connect(pin, y, net):
        """Via from a met1 pin at y, and a met2 riser to the net's track."""
        x = d.drop(pin, y)
        d.lane(x, y, tracks[net])
        land(net, x)
        return x

    def hop(pin, y, x):
        """Met1 from a pin sideways to a met2 lane at x, with its via."""
        d.box("met1", min(pin[0], x - 0.13), y - 0.16, max(pin[2], x + 0.13), y + 0.16)
        d.drop((x - 0.13, y - 0.16, x + 0.13, y + 0.16), y)

    def channel(bottom, nets):
        """Tracks from bottom up, returns the top."""
        y = bottom
        for net in nets:
            width = TRACK_WIDTH.get(net, TRACK)
            tracks[net] = y + width / 2
            y += width + TRACK_SPACE
        return y - TRACK_SPACE

    # ------------------------------------------------------------------------
    # Driver and two clamps
    # ------------------------------------------------------------------------
    def clamps(y, control, level, control_b, driver, x_driver, units, passing=()):
        """nfets over a tap rail, the control channel, pfets under a tap rail.
        Each unit is a transmission gate whose drain joins a lane at x_lane."""
        vss = d.inner_rail(y, "p")
        y_n = vss[3] + 0.59
        # The clamp's control runs between its level and its complement, off
        # VBP, whose 127 pF a whole row's AZI edges would otherwise kick.
        top = channel(y_n + 1.25, [*passing, level, control, control_b])
        y_p = top + 0.83
        vdd = d.inner_rail(y_p + 1.4, "n")
        d.box("nwell", 0, y_p - 0.7, PITCH, vdd[3] + 0.3)

        n_cols, p_cols, gate = d.column_pair(x_driver, y_n, y_p, size[driver[0]], size[driver[1]])
        d.strap(n_cols[0], vss[3] - 0.1)
        d.strap(p_cols[0], vdd[1] + 0.1)
        d.box("met1", n_cols[1][0], n_cols[1][1], n_cols[1][2], p_cols[1][3])
        for x, net in ((centre(gate), control), (centre(n_cols[1]), control_b)):
            d.via_stack(x, tracks[net], "met1", "met3")
            landings.setdefault(net, []).append(x)

        for n_name, p_name, x, x_lane in units:
            n_cols, n_gate = d.mosfet(x, y_n, *size[n_name][:2], 1, "n", gate_side="up")
            p_cols, p_gate = d.mosfet(x, y_p, *size[p_name][:2], 1, "p", gate_side="down")
            for index in (0, 1):
                d.box("met1", n_cols[index][0], n_cols[index][1], n_cols[index][2], p_cols[index][3])
            d.strap(n_gate, tracks[control])
            d.strap(p_gate, tracks[control_b])
            for x_via, net in ((centre(n_gate), control), (centre(p_gate), control_b),
                               (centre(n_cols[0]), level)):
                d.via_stack(x_via, tracks[net], "met1", "met3")
                landings.setdefault(net, []).append(x_via)
            hop(n_cols[1], tracks[level], x_lane)
        return vss, vdd

    # ------------------------------------------------------------------------
    # Tail rows
    # ------------------------------------------------------------------------
    def tail(name, x, y, rows, rail):
        """Rows of fingers, lower first, gates joined on the left, sources
        strapped up to the rail and drains down to a bar under the rows.
        Returns the lower gate pin and the bar."""
        w, l = size[name][:2]
        pitch = l + 0.29
        gates = []
        for k, count in enumerate(rows):
            columns, gate = d.mosfet(x, y + k * (w + 0.9), w, l, count, "p", gate_side="up")
            gates.append(gate)
            for index, pin in enumerate(columns):
                d.strap(pin, rail[1] + 0.1 if index % 2 == 0 else y - 0.5)
        d.box("met1", gates[0][0], gates[0][1], gates[0][2], gates[-1][3])
        first, last = x + pitch + 0.145, x + (max(rows) - 1) * pitch + 0.145
        bar = (first - 0.13, y - 0.66, last + 0.13, y - 0.34)
        d.box("met1", *bar)
        return gates[0], bar

    # ------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------
    def pair(x, y, first, pattern, drains, gates, rail, gate_side):
        """Both devices on one diffusion in the order of pattern, with a
        dummy tied to VDDA at each end. Even columns are drains. Returns the
        pins by net, sources under "source"."""
        w, l, fingers, units = size[first]
        w = w / fingers
        dummy = 2 * 0.29 + l
        span = pair_span(size[first])
        for dummy_x in (x, x + span - dummy):
            dummy_cols, dummy_gates = d.fingers(dummy_x, y, w, l, 1, "p", lvt=True, gate_side=gate_side)
            for pin in dummy_cols + dummy_gates:
                d.strap(pin, rail[3] - 0.1)
        columns, gate_pins = d.fingers(x + dummy + 0.52, y, w, l, len(pattern), "p", lvt=True,
                                       gate_side=gate_side)
        d.box("psdm", x - 0.125, y - 0.125, x + span + 0.125, y + w + 0.125)
        pins = {"source": []}
        for index, pin in enumerate(columns):
            if index % 2:
                pins["source"].append(pin)
            else:
                owner = pattern[index - 1] if index else pattern[0]
                pins.setdefault(drains[owner], []).append(pin)
        for owner, pin in zip(pattern, gate_pins):
            pins.setdefault(gates[owner], []).append(pin)
        return pins

    # ------------------------------------------------------------------------
    # Loads, mirrored about the middle
    # ------------------------------------------------------------------------
    def loads(names, y, gate_side, rail_y):
        """The left load is the mirror image of the right one, so both keep
        the drain outside and the gate inside. Returns (drain, gate) pins."""
        pins = []
        for name, frame in zip(names, (MIRROR, db.DTrans())):
            w, l = size[name][:2]
            with d.placed(frame):
                columns, gate = d.mosfet(LOAD_X, y, w, l, 1, "n", lvt=True, gate_side=gate_side)
                d.strap(columns[0], rail_y)
            pins.append((moved(frame, columns[1]), moved(frame, gate)))
        return pins

    # ------------------------------------------------------------------------
    # Sensing resistors
    # ------------------------------------------------------------------------
    def resistors(y, names, nets, ends_up):
        """Two serpentines of SEGMENTS segments mirrored about an empty pitch
        in the middle, outputs at the outer ends. Returns the free heads by
        net and the segment length."""
        ends = {}
        length = (size[names[0]][1] + size[names[1]][1]) / SEGMENTS
        for side, (output, middle) in enumerate(nets):
            step = R_PITCH if side else -R_PITCH
            xs = [MIDDLE + step * (SEGMENTS - k) for k in range(SEGMENTS)]
            heads = [d.res_high_po(x, y, length, size[names[0]][0]) for x in xs]
            for k in range(SEGMENTS - 1):
                low, high = heads[k], heads[k + 1]
                left, right = min(low[0][0], high[0][0]), max(low[0][2], high[0][2])
                if (k % 2 == 0) == ends_up:
                    d.box("met1", left, y - 1.5, right, y - 1.0)
                else:
                    d.box("met1", left, y + length + 1.0, right, y + length + 1.5)
            free = 1 if ends_up else 0
            ends.setdefault(output, []).append(heads[0][free])
            ends.setdefault(middle, []).append(heads[-1][free])
        reach = SEGMENTS * R_PITCH + 0.635
        d.box("rpm", MIDDLE - reach, y - 2.28, MIDDLE + reach, y + length + 2.28)
        return ends, length

    def plate_tab(plate, x):
        """Met3 tab under a bottom plate with a via2 at x, clear of capm."""
        d.box("met3", plate[0], plate[1] - 0.6, plate[2], plate[1])
        d.via2(x, plate[1] - 0.35)
        return plate[1] - 0.35

    # ========================================================================
    # Output clamps
    # ========================================================================
    rails = []
    vss, vdd = clamps(0.5, "AZO", "VCML", "azob", ("XMaon", "XMaop"), 4.6,
                      [("XS3pn", "XS3pp", 7.2, PIN_P), ("XS3nn", "XS3np", 10.2, PIN_N)])
    rails += [vss, vdd]
    d.box("met2", PIN_HOLD - 0.2, 0, PIN_HOLD + 0.2, tracks["AZO"] + 0.185)
    d.via2(PIN_HOLD, tracks["AZO"])
    d.label("met2", "AZO", PIN_HOLD, 0.2)

    # ========================================================================
    # Second resistors under the output storage
    # ========================================================================
    y_r = vdd[3] + 3.2
    ends2, length = resistors(y_r, ("XR2s1", "XR2s2"), (("o2s", "c2"), ("o2r", "c2")), ends_up=True)
    vss_load = d.inner_rail(y_r + length + 2.28 + 0.6, "p")
    rails.append(vss_load)

    # DECP and DECN run straight down from their bottom plates to the pins.
    y_c2 = y_r + 1.0
    unit = size["XC2s"][0] + 0.4
    storage = {}
    for name, x, pin_x, net in (("XC2s", MIDDLE - 0.7 - unit, PIN_P, "DECP"),
                                ("XC2r", MIDDLE + 0.7, PIN_N, "DECN")):
        plate, storage[name] = d.mim(x, y_c2, *size[name][:2])
        y_tab = plate_tab(plate, pin_x)
        d.box("met2", pin_x - 0.2, 0, pin_x + 0.2, y_tab + 0.185)
        d.label("met2", net, pin_x, 0.2)

    # ========================================================================
    # Second loads and channel, neutralising capacitors over the loads
    # ========================================================================
    y_l2 = vss_load[3] + 0.6
    load_pins = loads(("XM2ls", "XM2lr"), y_l2, "up", vss_load[3] - 0.1)
    channel_bottom = y_l2 + size["XM2ls"][0] + 0.48 + 1.0
    channel_top = channel(channel_bottom, ["c2", "o2r", "o2s", "g2r", "g2s"])

    for net in ("c2", "o2s", "o2r"):
        for head in ends2[net]:
            connect(head, head[3] - 0.2, net)
    for (drain, gate), outer, inner in zip(load_pins, (OUTER_X, PITCH - OUTER_X),
                                           (MIDDLE - R_PITCH, MIDDLE + R_PITCH)):
        hop(drain, centre_y(drain), outer)
        hop(gate, centre_y(gate), inner)

    for name, net, x in (("XC2s", "o2s", 2.9), ("XC2r", "o2r", PITCH - 2.9)):
        d.box("met4", x - 0.5, storage[name][3] - 0.2, x + 0.5, tracks[net] + 0.25)
        d.via_stack(x, tracks[net], "met3", "met4")
        landings.setdefault(net, []).append(x)

    # Each unit's top-plate strap runs beside its own bottom-plate riser, so
    # that their coupling only adds to the unit.
    y_n2 = channel_bottom - 1.5 - size["XCns"][1] - 0.2
    for name, x, upper, lower, outside in (("XCns", MIDDLE - 3.9, "g2s", "o2r", -1),
                                           ("XCnr", MIDDLE + 2.1, "g2r", "o2s", 1)):
        plate, top_plate = d.mim(x, y_n2, *size[name][:2])
        riser_x = plate[2] - 0.35 if outside > 0 else plate[0] + 0.35
        strap_x = top_plate[0] + 0.25 if outside > 0 else top_plate[2] - 0.25
        d.box("met3", plate[0], plate[3], plate[2], plate[3] + 0.6)
        d.via2(riser_x, plate[3] + 0.35)
        d.lane(riser_x, plate[3] + 0.35, tracks[lower])
        land(lower, riser_x)
        d.box("met4", strap_x - 0.25, top_plate[1] + 0.2, strap_x + 0.25, tracks[upper] + 0.25)
        d.via_stack(strap_x, tracks[upper], "met3", "met4")
        landings.setdefault(upper, []).append(strap_x)

    # ========================================================================
    # Second pair and tail
    # ========================================================================
    vdd_pair = d.inner_rail(channel_top + 0.6, "n")
    y_m2 = vdd_pair[3] + 1.1
    pins = pair(MIDDLE - pair_span(size["XM2s"]) / 2, y_m2, "XM2s", "ABBA",
                {"A": "o2s", "B": "o2r"}, {"A": "g2s", "B": "g2r"}, vdd_pair, "down")
    for net in ("o2s", "o2r"):
        for pin in pins[net]:
            connect(pin, y_m2 - 0.75, net)
    for net in ("g2s", "g2r"):
        for pin in pins[net]:
            connect(pin, centre_y(pin), net)

    y_t2 = y_m2 + size["XM2s"][0] / size["XM2s"][2] + 1.0
    vdd = d.inner_rail(y_t2 + 2 * size["XM2t"][1] + 0.9 + 0.48 + 0.5, "n")
    rails += [vdd_pair, vdd]
    gate, bar = tail("XM2t", TAIL2_X, y_t2, (3, 4), vdd)   # seven units
    for pin in pins["source"]:
        d.strap(pin, bar[3] - 0.1)
    d.box("nwell", 0, vdd_pair[1] - 0.3, PITCH, vdd[3] + 0.3)
    hop(gate, centre_y(gate), VBP_X)
    vbp_end = centre_y(gate)

    # ========================================================================
    # Storage clamps and first storage
    # ========================================================================
    vss, vdd = clamps(vdd[3] + 0.8, "AZM", "vcmi", "azmb", ("XMamn", "XMamp"), 8.8,
                      [("XS2sn", "XS2sp", 4.4, G2S_X), ("XS2rn", "XS2rp", 12.8, PITCH - G2S_X)])
    rails += [vss, vdd]
    land("vcmi", VCMI_X)

    y_c1 = vdd[3] + 1.8
    unit = size["XC1s"][0] + 0.4
    for name, x, lane_x, net in (("XC1s", MIDDLE - 0.7 - unit, G2S_X, "g2s"),
                                 ("XC1r", MIDDLE + 0.7, PITCH - G2S_X, "g2r")):
        plate, storage[name] = d.mim(x, y_c1, *size[name][:2])
        y_tab = plate_tab(plate, lane_x)
        d.lane(lane_x, y_tab, tracks[net])
        land(net, lane_x)

    # o1s and o1r come down past the dummies of the first pair and step up
    # to met4 clear of the capacitors.
    y_lift = y_c1 + unit - 0.2 + 1.4 + 0.25
    for name, x in (("XC1s", OUTER_X), ("XC1r", PITCH - OUTER_X)):
        top_plate = storage[name]
        inner = top_plate[0] + 0.5 if x < MIDDLE else top_plate[2] - 0.5
        d.via_stack(x, y_lift, "met2", "met4")
        d.box("met4", min(x, inner) - 0.25, y_lift - 0.25, max(x, inner) + 0.25, y_lift + 0.25)
        d.box("met4", inner - 0.25, top_plate[3] - 0.2, inner + 0.25, y_lift + 0.25)

    # ========================================================================
    # First pair and channel
    # ========================================================================
    vdd_pair = d.inner_rail(y_lift + 0.25 + 0.3 + 1.295, "n")
    rails.append(vdd_pair)
    d.supply("VDDA", vdd_pair, rail_middle(vdd_pair) - STRAP / 2, (4.0, 7.0, 13.0, 16.0))

    y_m1 = vdd_pair[3] + 0.89
    w = size["XM1s"][0] / size["XM1s"][2]
    pins = pair(MIDDLE - pair_span(size["XM1s"]) / 2, y_m1, "XM1s", "ABBAABBA",
                {"A": "o1s", "B": "o1r"}, {"A": "gsum", "B": "gref"}, vdd_pair, "up")
    d.box("nwell", 0, vdd_pair[1] - 0.3, PITCH, y_m1 + w + 0.8)
    channel_top = channel(y_m1 + w + 1.3, ["o1s", "o1r", "s1", "gsum", "gref", "c1"])
    for net, track in (("o1s", "o1s"), ("o1r", "o1r"), ("source", "s1")):
        for pin in pins[net]:
            connect(pin, y_m1 + w + 0.8, track)
    for net in ("gsum", "gref"):
        for pin in pins[net]:
            connect(pin, centre_y(pin), net)

    for net, x in (("o1s", OUTER_X), ("o1r", PITCH - OUTER_X)):
        d.lane(x, y_lift, tracks[net])
        land(net, x)

    # ========================================================================
    # First loads and tail
    # ========================================================================
    y_l1 = channel_top + 1.0 + 0.48
    vss_load = d.inner_rail(y_l1 + size["XM1ls"][0] + 0.6, "p")
    load_pins = loads(("XM1ls", "XM1lr"), y_l1, "down", vss_load[1] + 0.1)
    for drain, gate in load_pins:
        connect(gate, centre_y(gate), "c1")

    y_t1 = vss_load[3] + 1.2
    vdd = d.inner_rail(y_t1 + 2 * size["XM1t"][1] + 0.9 + 0.48 + 0.5, "n")
    rails += [vss_load, vdd]
    gate, bar = tail("XM1t", TAIL1_X, y_t1, (4, 4), vdd)
    d.box("met1", S1_X - 0.13, bar[1], bar[0], bar[3])
    d.box("nwell", 0, y_t1 - 1.0, PITCH, vdd[3] + 0.3)
    hop(gate, centre_y(gate), VBP_X)
    connect((S1_X - 0.13, bar[1], S1_X + 0.13, bar[3]), centre_y(bar), "s1")

    # ========================================================================
    # Gate clamps
    # ========================================================================
    vss, vdd = clamps(vdd[3] + 0.8, "AZI", "VCMI", "azib", ("XMain", "XMaip"), 4.6,
                      [("XSsn", "XSsp", 7.4, MIDDLE), ("XSrn", "XSrp", 13.8, PITCH - GREF_X)],
                      passing=["VBP"])
    rails += [vss, vdd]

    # VBP down the left margin to both tails and VCMI down the right one to
    # the storage clamps, each beside an output lane of the first stage for
    # the same length.
    d.lane(VBP_X, tracks["VBP"], vbp_end)
    land("VBP", VBP_X)
    d.lane(VCMI_X, tracks["VCMI"], tracks["vcmi"])
    land("VCMI", VCMI_X)

    # ========================================================================
    # First resistors under the summing and reference capacitors
    # ========================================================================
    y_r = vdd[3] + 3.2
    ends1, length = resistors(y_r, ("XR1s1", "XR1s2"), (("o1s", "c1"), ("o1r", "c1")), ends_up=False)
    for net in ("c1", "o1s", "o1r"):
        for head in ends1[net]:
            connect(head, head[1] + 0.2, net)
    for (drain, gate), outer in zip(load_pins, (OUTER_X, PITCH - OUTER_X)):
        hop(drain, centre_y(drain), outer)

    # Summing units in the middle and reference units outside them, so that
    # PIX and RAMP leave their top plates alike, upwards.
    y_c = y_r + 1.0
    plates = {}
    for name, x in zip(("XCref2", "XCpix", "XCramp", "XCref1"), INPUT_X):
        plates[name] = d.mim(x - 0.2, y_c - 0.2, *size[name][:2])
    for name, x in (("XCref2", GREF_X), ("XCpix", MIDDLE - 1.0), ("XCramp", MIDDLE + 1.0),
                    ("XCref1", PITCH - GREF_X)):
        y_tab = plate_tab(plates[name][0], x)
    d.box("met2", MIDDLE - 1.14, y_tab - 0.185, MIDDLE + 1.14, y_tab + 0.185)
    d.lane(MIDDLE, y_tab, tracks["gsum"])
    land("gsum", MIDDLE)
    for x in (GREF_X, PITCH - GREF_X):
        d.lane(x, y_tab, tracks["gref"])
        land("gref", x)

    # ========================================================================
    # VSSA and RAMP tracks, PIX
    # ========================================================================
    capm_top = y_c + size["XCpix"][1]
    vss = d.inner_rail(max(capm_top + 1.55 + 1.295, y_r + length + 2.28 + 0.6), "p")
    rails.append(vss)
    y_vss = rail_middle(vss)
    d.supply("VSSA", vss, y_vss - STRAP / 2, (2.75, 6.5, 13.5, 17.25))
    y_ramp = y_vss + STRAP / 2 + 0.3 + 1.0
    d.crossing("RAMP", y_ramp, 2.0)
    height = y_ramp + 1.5

    for name, x, y_end in (("XCref2", 2.75, y_vss), ("XCref1", PITCH - 2.75, y_vss),
                           ("XCramp", MIDDLE + 1.5, y_ramp)):
        top_plate = plates[name][1]
        d.box("met4", x - 0.5, top_plate[3] - 0.2, x + 0.5, y_end + 0.5)
        d.cuts("via3", x - 0.4, y_end - 0.4, x + 0.4, y_end + 0.4, 0.2, 0.2)
    top_plate = plates["XCpix"][1]
    d.box("met4", MIDDLE - 2.0, top_plate[3] - 0.2, MIDDLE - 1.0, y_vss + 0.5)
    d.box("met4", MIDDLE - 2.0, y_vss - 0.5, MIDDLE + 0.5, y_vss + 0.5)
    d.box("met4", MIDDLE - 0.5, y_vss - 0.5, MIDDLE + 0.5, height)
    d.label("met4", "PIX", MIDDLE, height - 0.5)

    # ========================================================================
    # Tracks and supply lanes
    # ========================================================================
    # The shorter output track of each stage is stretched to the length of
    # the other one, so that both outputs carry the same wiring.
    for first, second in (("o1s", "o1r"), ("o2s", "o2r")):
        spans = {net: max(landings[net]) - min(landings[net]) for net in (first, second)}
        short, long = sorted(spans, key=spans.get)
        if short == first:
            landings[short].append(min(landings[short]) + spans[long])
        else:
            landings[short].append(max(landings[short]) - spans[long])
    for net, y in tracks.items():
        width = TRACK_WIDTH.get(net, TRACK)
        if net.isupper():
            d.crossing(net, y, width)
        else:
            d.box("met3", min(landings[net]) - 0.3, y - width / 2, max(landings[net]) + 0.3, y + width / 2)

    for lane, polarity in ((VSSA_LANE, "p"), (VDDA_LANE, "n")):
        own = [rail for rail in rails if (rail[0] == VSSA_LANE[0]) == (polarity == "p")]
        d.box("met1", lane[0], min(rail[1] for rail in own), lane[1], max(rail[3] for rail in own))

    return d


# ============================================================================
# latch
# ============================================================================
def latch():
    size = SIZE["latch"]
    d = Drawing("latch")
    # Pfets at the bottom by QP and QN, the input pair at the top under INP
    # and INN. Each device of the left half has its mirror image on the
    # right, so that both outputs, both pair drains and both inputs carry the
    # same wiring. lclkb takes the lowest track, so that its drops from the
    # pfet gates stop short of both output tracks and kick QP and QN alike.
    order = ["lclkb", "nc1", None, "QP", None, "QN"]
    tracks = {net: 3.7 + k * TRACK_PITCH for k, net in enumerate(order) if net}
    pins = {net: [] for net in tracks}
    y_p = 1.1
    y_pair = max(tracks.values()) + 0.94
    y_tail = y_pair + 5.4
    tail_w, tail_l, tail_fingers, _ = size["XMt"]
    finger = tail_w / tail_fingers

    # ------------------------------------------------------------------------
    # Rails and supply straps
    # ------------------------------------------------------------------------
    vdd = d.rail(0.3, "n")
    vss = d.rail(y_tail + finger + 0.3, "p")
    height = vss[3] + 0.4
    d.box("nwell", 0, 0, PITCH, y_p + size["XMc3"][0] + 0.3)
    d.supply("VDDA", vdd, 0.2, (1.5, 5.0, 15.0, 18.5))
    d.supply("VSSA", vss, height - STRAP - 0.3, (1.5, 6.0, 14.0, 18.5))
    vdd_strap, vss_strap = vdd[3] - 0.1, vss[1] + 0.1

    # ------------------------------------------------------------------------
    # Reset pull-up, reset, cross-coupled pfets and equaliser
    # ------------------------------------------------------------------------
    # Mirrored devices share a size, so the left one's name serves both.
    def pfet(name, x):
        w, l = size[name][:2]
        return d.mosfet(x, y_p, w, l, 1, "p", gate_side="up")

    c3, c4 = d.twin(lambda: pfet("XMc3", PIN_HOLD + 0.35))
    rp, rn = d.twin(lambda: pfet("XMrp", 5.765))
    # drain on the QP pin
    xp, xn = d.twin(lambda: pfet("XMxp", PIN_P - 0.935))
    # XMeq is its own mirror image, so drawing it twice contacts its gate on
    # both sides and lclkb reaches QP and QN alike.
    eq, eq_mirror = d.twin(lambda: pfet("XMeq", PITCH / 2 - 0.365))
    for (columns, _), nets in ((c3, ("VDDA", "nc1")), (c4, ("lclkb", "nc1")),
                               (rp, ("VDDA", None)), (rn, ("VDDA", None)),
                               (xp, ("VDDA", "QP")), (xn, ("VDDA", "QN"))):
        for pin, net in zip(columns, nets):
            if net == "VDDA":
                d.strap(pin, vdd_strap)
            elif net:
                pins[net].append(pin)
    pins["lclkb"] += [rp[1], rn[1], eq[1], eq_mirror[1]]
    pins["QN"].append(xp[1])
    pins["QP"].append(xn[1])

    # Each output joins its reset, load and equaliser drains and its pin on
    # a met2 bar in the pfet row, which keeps them out of the channel.
    y = y_p + 0.21
    for drains, x, net in (((rp[0][1], xp[0][1], eq[0][0]), PIN_P, "QP"),
                           ((rn[0][1], xn[0][1], eq[0][1]), PIN_N, "QN")):
        # The bars end flush with the via pads to keep 0.14 um apart at XMeq.
        xs = [d.drop(pin, y) for pin in drains]
        d.box("met2", min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)
        d.pin(net, x, 0, y + 0.16)

    # ------------------------------------------------------------------------
    # Reset pull-down and tail
    # ------------------------------------------------------------------------
    def nfet(name, x):
        w, l = size[name][:2]
        return d.mosfet(x, y_tail, w, l, 1, "n", gate_side="down")

    c2, c1 = d.twin(lambda: nfet("XMc2", PIN_HOLD + 0.35))
    # drains outside, away from the nc1 drains of the pull-up
    for columns, _ in (c2, c1):
        pins["lclkb"].append(columns[0])
        d.strap(columns[1], vss_strap)

    tail, tail_gate = d.mosfet(PITCH / 2 - multi_finger_span(size["XMt"]) / 2, y_tail,
                               finger, tail_l, tail_fingers, "n", gate_side="down")
    for pin in tail[::2]:
        d.strap(pin, vss_strap)
    y = (tail_gate[1] + tail_gate[3]) / 2
    d.via_stack(centre(tail_gate), y, "met1", "met3")
    d.crossing("VBN", y, 1.0)

    # ------------------------------------------------------------------------
    # Input pair and cross-coupled nfets
    # ------------------------------------------------------------------------
    w, l = size["XMip"][:2]
    pair, pair_gates = d.fingers(PITCH / 2 - (2 * (l + 0.29) + 0.29) / 2, y_pair, w, l, 2, "n", lvt=True)
    d.strap(pair[1], tail[1][1] + 0.1)

    def cross():
        w, l = size["XMyn"][:2]
        return d.fingers(7.135, y_pair, w, l, 1, "n", gate_side="down")

    yn, yp = d.twin(cross)
    d.track(y_pair + 0.5, [pair[0], yn[0][0]])
    d.track(y_pair + 0.5, [pair[2], yp[0][0]])
    pins["QN"] += [yn[0][1], yp[1][0]]
    pins["QP"] += [yp[0][1], yn[1][0]]

    # ------------------------------------------------------------------------
    # HOLD and LCLK to both halves of the reset NOR
    # ------------------------------------------------------------------------
    for lower, upper in ((c3[1], c2[1]), (c4[1], c1[1])):
        d.box("met1", lower[0], lower[1], lower[2], upper[3])
    y = (c2[1][1] + c2[1][3]) / 2
    d.drop(c2[1], y)
    d.pin("HOLD", PIN_HOLD, height, y - 0.16)
    y = y_pair + 2.0
    d.via_stack(centre(c1[1]), y, "met1", "met3")
    d.crossing("LCLK", y, 1.0)

    # ------------------------------------------------------------------------
    # Pins and channel
    # ------------------------------------------------------------------------
    for gate, x, net in ((pair_gates[0], PIN_P, "INP"), (pair_gates[1], PIN_N, "INN")):
        y = (gate[1] + gate[3]) / 2
        d.drop(gate, y)
        d.box("met2", x, y - 0.16, centre(gate), y + 0.16)
        d.pin(net, x, height, y - 0.16)
    # both outputs over the same length of channel
    span = [centre(pin) for net in ("QP", "QN") for pin in pins[net]]
    for net, y in tracks.items():
        d.track(y, pins[net], extent=(min(span), max(span)) if net in ("QP", "QN") else ())
    return d


# ============================================================================
# sr_latch
# ============================================================================
def sr_latch():
    size = SIZE["sr_latch"]
    d = Drawing("sr_latch")
    # Two sections share the middle VSSA rail: the input inverters of the set
    # decode above it, where QP and QN enter, and below it, flipped, the rest
    # of the decode, the NOR latch and the output buffer, whose drains lie on
    # the centre line over TRIP. Each section is drawn in a frame with its
    # nfets over the VSSA rail at y = 0.
    y_n = 1.0
    upper_slots = [["qnx", "qnl"], ["qph", "qpx"], [], ["QP", "QN"]]
    lower_slots = [["qph", "qnl"], ["qnh"], ["set"], ["q"], [], ["qb"], [], ["qn2"], ["SR_RST"],
                   ["nb1"], ["nc1"], ["nd1"]]
    # qph and qnl cross the VSSA rail on met2 here, between their drains
    down = {"qph": 9.0, "qnl": 13.74}

    def section(slots, n_width, p_width):
        """Track heights, pfet row and VDDA rail of one section's frame."""
        first = y_n + n_width + 1.02
        tracks = {net: first + k * TRACK_PITCH for k, nets in enumerate(slots) for net in nets}
        y_p = first + len(slots) * TRACK_PITCH + 0.44
        return tracks, y_p, y_p + p_width + 0.62

    def wire(pins, columns, nets, rail):
        """nets: gate, nfet drain, pfet source, pfet drain."""
        n_cols, p_cols, gate = columns
        gate_net, n_drain, p_source, p_drain = nets
        d.strap(n_cols[0], 0.31)
        pins[gate_net].append(gate)
        pins[n_drain].append(n_cols[1])
        if p_source == "VDDA":
            d.strap(p_cols[0], rail + 0.1)
        else:
            pins[p_source].append(p_cols[0])
        pins[p_drain].append(p_cols[1])

    upper_tracks, upper_p, upper_rail = section(upper_slots, 1.68, 1.68)
    lower_tracks, lower_p, lower_rail = section(lower_slots, 0.84, 1.68)
    middle = 0.3 + lower_rail
    upper = db.DTrans(db.DVector(0, middle))
    lower = db.DTrans(db.DTrans.M0, db.DVector(0, middle + 0.41))

    # ------------------------------------------------------------------------
    # Rails and straps
    # ------------------------------------------------------------------------
    vdd_low = d.rail(0.3, "n")
    vss = d.rail(middle, "p")
    vdd_high = d.rail(middle + upper_rail, "n")
    height = vdd_high[3] + 0.39
    d.supply("VDDA", vdd_low, 0.2, (19.0, 15.0, 5.0, 2.5))
    d.supply("VSSA", vss, rail_middle(vss) - STRAP / 2, (2.5, 6.0, 11.5, 16.0))
    d.supply("VDDA", vdd_high, height - STRAP - 0.2, (19.0, 15.0, 5.0, 2.5))
    d.box("met2", 18.84, rail_middle(vdd_low), 19.16, rail_middle(vdd_high))

    # ------------------------------------------------------------------------
    # Decode inputs
    # ------------------------------------------------------------------------
    # The dummies (XMx) mirror the inverters of QP and QN, so that both
    # outputs of the latch see the same gates and the same wiring.
    pins = collections.defaultdict(list)
    with d.placed(upper):
        d.box("nwell", 0, upper_p - 0.7, PITCH, upper_rail + 0.8)
        outer = d.twin(lambda: d.column_pair(5.25, y_n, upper_p, size["XMx3"], size["XMx4"]))
        inner = d.twin(lambda: d.column_pair(8.1, y_n, upper_p, size["XMa1"], size["XMa2"]))
        for columns, gate, output in ((outer[0], "QP", "qnx"), (inner[0], "QP", "qph"),
                                      (inner[1], "QN", "qpx"), (outer[1], "QN", "qnl")):
            wire(pins, columns, (gate, output, "VDDA", output), upper_rail)
        extent = dict(down, QP=PIN_P, QN=PIN_N)
        for net, y in upper_tracks.items():
            d.track(y, pins[net], extent=[extent[net]] if net in extent else ())
    for net, x in (("QP", PIN_P), ("QN", PIN_N)):
        d.pin(net, x, height, middle + upper_tracks[net] - 0.16)

    # ------------------------------------------------------------------------
    # Set decode, NOR latch and output buffer
    # ------------------------------------------------------------------------
    columns = [
        # nfet    pfet    gate      nfet drain  pfet source  pfet drain
        ("XMc1", "XMc3", "SR_RST", "q",        "VDDA",      "nc1"),
        ("XMc2", "XMc4", "qb",     "q",        "nc1",       "q"),
        ("XMd2", "XMd4", "q",      "qb",       "nd1",       "qb"),
        ("XMe1", "XMe2", "q",      "qn2",      "VDDA",      "qn2"),
        ("XMf1", "XMf2", "qn2",    "TRIP",     "VDDA",      "TRIP"),
        ("XMd1", "XMd3", "set",    "qb",       "VDDA",      "nd1"),
        ("XMb1", "XMb3", "qph",    "set",      "VDDA",      "nb1"),
        ("XMb2", "XMb4", "qnh",    "set",      "nb1",       "set"),
        ("XMa5", "XMa6", "qnl",    "qnh",      "VDDA",      "qnh"),
    ]
    pins = collections.defaultdict(list)
    with d.placed(lower):
        d.box("nwell", 0, lower_p - 0.7, PITCH, lower_rail + 0.71)
        for k, (n_name, p_name, *nets) in enumerate(columns):
            # XMf's drains, 0.585 um from its diffusion edge, on the centre line
            x = PITCH / 2 - 0.585 + (k - 4) * 2.0
            wire(pins, d.column_pair(x, y_n, lower_p, size[n_name], size[p_name]), nets, lower_rail)
        low, high = pins.pop("TRIP")
        d.box("met1", low[0], low[1], low[2], high[3])
        y = lower_p + 0.8
        d.drop(high, y)
        trip_y = middle + 0.41 - y
        for net, y in lower_tracks.items():
            if net == "SR_RST":
                d.via_stack(centre(pins[net][0]), y, "met1", "met3")
                d.crossing(net, y, 0.6)
            else:
                d.track(y, pins[net], extent=[down[net]] if net in down else ())
    d.pin("TRIP", PIN_TRIP, 0, trip_y + 0.16)
    for net, x in down.items():
        d.box("met2", x - 0.16, middle + 0.41 - lower_tracks[net], x + 0.16, middle + upper_tracks[net])
    return d


# ============================================================================
# column and column_array4
# ============================================================================
COLUMN_PORTS = ["VDDA", "VSSA", "PIX", "RAMP", "AZI", "AZM", "AZO", "LCLK", "SR_RST", "VBP", "VBN",
                "VCMI", "VCML", "TRIP"]
# pins joined across the gaps: lower cell, upper cell, pin centres
JOINS = [("sr_latch", "latch", (PIN_P, PIN_N)), ("latch", "preamp", (PIN_P, PIN_N, PIN_HOLD))]

# supply risers on met4 and bands on met5
RISER = {"VSSA": (0.5, 1.1), "VDDA": (18.9, 19.5)}
MET4_SPACE = 0.3
VIA4, VIA4_SPACE, VIA4_MET4, VIA4_MET5 = 0.8, 0.8, 0.19, 0.31
CAPM_CLEAR = 1.0   # met5 kept off the MIM units by this much
# Bands from the bottom edge up (net, bottom, top). They keep 0.8 um inside
# the top and bottom edges, so that met5 of the blocks above and below keeps
# its spacing. Over the preamp they cover only its supply straps, because a
# band over the gain stages adds about 5.5 fF to each output, which the
# cell's own extraction, the one every bench simulates, would not see.
BANDS = [
    ("VDDA",   0.80,   7.00),   # sr_latch lower strap
    ("VSSA",   8.60,  16.00),   # sr_latch middle strap
    ("VDDA",  17.60,  28.00),   # sr_latch upper strap, latch lower strap
    ("VSSA",  29.60,  40.45),   # latch upper strap
    ("VDDA", 123.95, 128.90),   # first pair strap
    ("VSSA", 194.40, 199.90),   # preamp upper strap
]


def labels(cell):
    """(text, layer, position) of each label in the cell itself."""
    found = []
    for layer in LABELS.values():
        for shape in cell.shapes(cell.layout().layer(*layer)).each(db.Shapes.STexts):
            text = shape.dtext
            found.append((text.string, layer, db.DVector(text.x, text.y)))
    return found


def place(d, cell, offset, rename=None):
    """An instance of cell at offset, with its port labels repeated in d."""
    d.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    for text, layer, position in labels(cell):
        name = (rename or {}).get(text, text)
        if name:
            d.cell.shapes(d.layout.layer(*layer)).insert(db.DText(name, db.DTrans(position + offset)))


def column(cells):
    """sr_latch, latch and preamp stacked from the bottom at their drawn heights."""
    d = Drawing("column")
    spans, y = {}, 0.0
    for name in ("sr_latch", "latch", "preamp"):
        copy = d.layout.create_cell(name)
        copy.copy_tree(cells[name].cell)
        place(d, copy, db.DVector(0, y), {text: None for text, _, _ in labels(copy) if text not in COLUMN_PORTS})
        spans[name] = y, y + copy.dbbox().top
        y = spans[name][1] + GAP
    for lower, upper, xs in JOINS:
        for x in xs:
            d.box("met2", x - PIN / 2, spans[lower][1], x + PIN / 2, spans[upper][0])
    supplies(d, cells, spans)
    return d


def leaf_shapes(cell, layer, offset):
    """Boxes of one layer of a leaf cell, moved by offset."""
    shapes = cell.shapes(cell.layout().layer(*LAYERS[layer]))
    return [shape.dbox.moved(offset) for shape in shapes.each(db.Shapes.SBoxes)]


def supplies(d, cells, spans):
    """Join each supply's met3 straps on a met4 riser and carry the row
    current on met5 bands across the pitch."""
    offset = {name: db.DVector(0, spans[name][0]) for name in spans}
    preamp = cells["preamp"].cell
    keepout = db.Region()
    for box in leaf_shapes(preamp, "met4", offset["preamp"]):
        keepout.insert(box.enlarged(MET4_SPACE, MET4_SPACE).to_itype(d.layout.dbu))
    capm = leaf_shapes(preamp, "capm", offset["preamp"])
    met4 = d.layout.layer(*LAYERS["met4"])

    straps = collections.defaultdict(list)
    for name in spans:
        cell = cells[name].cell
        boxes = [box for box in leaf_shapes(cell, "met3", offset[name])
                 if box.width() == PITCH and abs(box.height() - STRAP) < GRID]
        for text, _, position in labels(cell):
            if text in RISER:
                point = db.DPoint(position.x, position.y) + offset[name]
                straps[text] += [box for box in boxes if box.contains(point)]

    # ------------------------------------------------------------------------
    # Risers and their via3 onto the straps
    # ------------------------------------------------------------------------
    # Each riser ends at its last strap or band. The VDDA one thus stops
    # below the input units instead of running beside XCref1, whose bottom
    # plate is gref.
    for net, (left, right) in RISER.items():
        ends = [y for box in straps[net] for y in (box.bottom, box.top)]
        ends += [y for band in BANDS if band[0] == net for y in band[1:]]
        riser = db.Region(db.DBox(left, min(ends), right, max(ends)).to_itype(d.layout.dbu)) - keepout
        if riser.count() != 1:
            raise SystemExit(f"column: the {net} riser is cut by the preamp's met4")
        d.cell.shapes(met4).insert(riser)
        size, space, below, above = CUTS["via3"]
        for strap in straps[net]:
            d.cuts("via3", left + above, strap.bottom + below, right - above, strap.top - below, size, space)

    # ------------------------------------------------------------------------
    # Bands and their via4 onto the risers
    # ------------------------------------------------------------------------
    width = collections.Counter()
    for net, bottom, top in BANDS:
        band = db.DBox(0, bottom, PITCH, top)
        if any(box.overlaps(band.enlarged(0, CAPM_CLEAR)) for box in capm):
            raise SystemExit(f"column: the {net} band at y = {bottom} um lies over a capacitor")
        d.box("met5", 0, bottom, PITCH, top)
        d.label("met5", net, PITCH / 2, (bottom + top) / 2)
        width[net] += top - bottom

        left, right = RISER[net]
        x = left + VIA4_MET4 if net == "VSSA" else right - VIA4_MET4 - VIA4
        y = bottom + VIA4_MET5
        while y + VIA4 + VIA4_MET5 <= top + 1e-6:
            pad = db.DBox(x - VIA4_MET4, y - VIA4_MET4, x + VIA4 + VIA4_MET4, y + VIA4 + VIA4_MET4)
            if not keepout.interacting(db.Region(pad.to_itype(d.layout.dbu))):
                d.box("via4", x, y, x + VIA4, y + VIA4)
                d.box("met4", pad.left, pad.bottom, pad.right, pad.top)
            y += VIA4 + VIA4_SPACE
    print("column supply met5: " + ", ".join(f"{net} {width[net]:.1f} um" for net in ("VDDA", "VSSA")))


def column_array4(strip):
    """Four columns abutted at the pitch, in the layout of strip."""
    d = strip
    one = d.cell
    d.cell = d.layout.create_cell("column_array4")
    for k in range(4):
        place(d, one, db.DVector(k * PITCH, 0), {"PIX": f"PIX{k}", "TRIP": f"TRIP{k}"})
    return d


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    cells = {}
    for build in (preamp, latch, sr_latch):
        drawing = build()
        write(drawing, folder)
        box = drawing.cell.dbbox()
        print(f"{drawing.cell.name:8} {box.width():6.2f} x {box.height():6.2f} um")
        cells[drawing.cell.name] = drawing
    strip = column(cells)
    box = strip.cell.dbbox()
    print(f"column   {box.width():6.2f} x {box.height():6.2f} um, {box.area():.0f} um2")
    write(column_array4(strip), folder)
