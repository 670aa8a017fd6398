import os
import sys

import klayout.db as db

# transistors: total width w, length l and fingers nf (um)
MOS = {
    "mn": dict(kind="nfet", w=150, l=0.2, nf=60),
    "mp": dict(kind="pfet", w=150, l=0.25, nf=60),
    "mpr": dict(kind="pfet", w=2.8, l=0.25, nf=2),
    "m2": dict(kind="nfet", w=400, l=0.15, nf=160),
    "m2r": dict(kind="nfet", w=7, l=0.15, nf=4),
    "m2rc": dict(kind="nfet", w=7, l=0.15, nf=4),
    "m2c": dict(kind="nfet", w=400, l=0.15, nf=160),
    "m2cr": dict(kind="nfet", w=2.5, l=0.15, nf=1),
    "m3": dict(kind="lvt", w=50, l=0.2, nf=20),
    "m3r": dict(kind="lvt", w=2.5, l=0.2, nf=1),
    "m3d": dict(kind="lvt", w=2.4, l=0.15, nf=2),
    "m4": dict(kind="pfet", w=210, l=0.3, nf=42),
    "m4r": dict(kind="pfet", w=1.9, l=0.3, nf=2),
    "mf": dict(kind="lvt", w=144, l=0.18, nf=48),
    "mfr": dict(kind="lvt", w=60, l=0.18, nf=6),
    "ms": dict(kind="lvt", w=120, l=0.3, nf=24),
    "msr": dict(kind="lvt", w=3.4, l=0.3, nf=2),
}

# poly resistors: width w and body length l (um)
RES = {
    "rf2": dict(kind="generic", w=36, l=6, rows=4),
    "rf1": dict(kind="generic", w=2, l=31, rows=2),
    "rcm": dict(kind="high", w=0.69, l=26),
    "rvc": dict(kind="high", w=0.35, l=30),
    "rs": dict(kind="high", w=0.69, l=34),
    "rbp": dict(kind="high", w=0.69, l=45),
    "rb2": dict(kind="high", w=0.69, l=45),
    "rb3": dict(kind="high", w=0.69, l=45),
    "rbb": dict(kind="high", w=0.69, l=45),
    "rf4": dict(kind="high", w=0.35, l=55),
    "rfs": dict(kind="high", w=0.35, l=55),
}

# MIM units: count, width w (x) and length l (y) of each (um)
MIM = {
    "cbp": dict(units=3, w=22.36, l=30),
    "cb2": dict(units=8, w=29.86, l=30),
    "cb3": dict(units=1, w=22, l=22),
    "cbb": dict(units=2, w=20.32, l=30),
    "cf4": dict(units=2, w=16.97, l=30),
    "cfs": dict(units=2, w=16.97, l=30),
    "cvc": dict(units=1, w=30, l=30),
}

# strips whose m1 covers only their own band, so that the drain and source strips of a
# signal device face each other in li alone
SHORT_STRIPS = {"mn": "d", "mp": "d", "m2": "d", "m2c": "sd", "m3": "d", "m4": "d"}

# gm at tt (S) of the gates whose resistance is budgeted
GM = {"m2": 0.083, "m2c": 0.083, "mn": 0.025, "mp": 0.0116}

# series resistance of the kit (Magic's tech file)
POLY_SQ = 48.2
LICON_POLY = 152.0
MET1_SQ = 0.125

LAYERS = {
    "dnw": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "m4label": (71, 5),
}

SD = 290          # source/drain strip between gates
BAND = 500        # m2 source and drain bands over the fingers
# m1 gate rail over the poly bar (distance from the diffusion), kept inside the bar so that
# its edges see the bar and not the substrate
RAIL = (220, 450)
RAIL_Y = 335
GATE_EVERY = 9    # centres per gate drop
MIM_GAP = 900     # capm to capm within a row
MIM_EDGE = 150    # m3 bottom plate past the capm
TRACK = 400       # m4 track width
TRACK_GAP = 400   # m4 track to track
# wider tracks: the supplies, and the signal nets that carry the signal current
TRACK_WIDTH = {"vdd": 6000, "vss": 6000, "in": 1500, "tap": 1500, "y": 1500, "s": 1500,
               "out": 1500, "d2": 1500, "g2": 1500, "gp": 1500, "g4": 1000}
# m3 line from a MIM plate or island to its track: the coupling current of the whole row runs in it
LINE = 400
PLATE_LINE = 1200


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.drops = []        # (net, x, y) start of an m3 line to the net's track
        self.widths = {}       # (net, x): width of a line wider than LINE
        self.places = {}       # device name: drawn box
        self.report = []

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            assert value % 5 == 0, (layer, x0, y0, x1, y1)
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def frame(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def label(self, text, x, y):
        self.cell.shapes(self.index["m4label"]).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch_x, pitch_y=None):
        """Array of square cuts centred in a box; returns the count."""
        pitch_y = pitch_y or pitch_x
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        count_x = max(0, (x1 - x0 - size) // pitch_x + 1)
        count_y = max(0, (y1 - y0 - size) // pitch_y + 1)
        start_x = x0 + ((x1 - x0 - size - (count_x - 1) * pitch_x) // 10) * 5
        start_y = y0 + ((y1 - y0 - size - (count_y - 1) * pitch_y) // 10) * 5
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch_x
                y = start_y + j * pitch_y
                self.box(layer, x, y, x + size, y + size)
        return count_x * count_y

    def via2_drop(self, net, x, y):
        """via2 on m2 at (x, y) and an m3 line from there to the net's track."""
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 140, y - 185, x + 140, y + 185)
        self.drops.append((net, x, y))

    def m1_drop(self, net, x, y):
        """via1 and via2 stacked off an m1 shape at (x, y)."""
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        self.box("m1", x - 160, y - 160, x + 160, y + 160)
        self.via2_drop(net, x, y)

    # transistors
    def mos(self, name, x0, y0, nets, dummies=False, diode=False):
        """Multi-finger transistor with its gate contacted at both ends.

        nets is (drain, gate, source). Returns the bounding box of what was drawn.
        """
        size = MOS[name]
        kind = size["kind"]
        length = nm(size["l"])
        finger = nm(size["w"] / size["nf"])
        nf = size["nf"]
        pitch = SD + length
        gates = nf + (2 if dummies else 0)
        strips = gates + 1
        right = gates * pitch + SD
        top = finger

        def X(value):
            return x0 + value

        def Y(value):
            return y0 + value

        # strip roles, with the dummies' outer strips as source
        roles = []
        for index in range(strips):
            real = index - (1 if dummies else 0)
            if dummies and (index == 0 or index == strips - 1):
                roles.append("s")
            else:
                roles.append("s" if real % 2 == 0 else "d")

        # diffusion, implants and threshold layers
        self.box("diff", X(0), Y(0), X(right), Y(top))
        implant = "psdm" if kind == "pfet" else "nsdm"
        self.box(implant, X(-125), Y(-125), X(right + 125), Y(top + 125))
        if kind == "lvt":
            self.box("lvtn", X(-180), Y(-180), X(right + 180), Y(top + 180))

        # gate fingers and the contact bars at both ends
        bar_lo, bar_hi = 170, 500
        first_real = 1 if dummies else 0
        last_real = gates - 1 - (1 if dummies else 0)
        for k in range(gates):
            gx = SD + k * pitch
            if first_real <= k <= last_real:
                self.box("poly", X(gx), Y(-bar_hi), X(gx + length), Y(top + bar_hi))
            else:
                self.box("poly", X(gx), Y(-130), X(gx + length), Y(top + 130))
        bar_x0 = SD + first_real * pitch
        bar_x1 = SD + last_real * pitch + length
        if bar_x1 - bar_x0 < 330:
            grow = (330 - (bar_x1 - bar_x0) + 9) // 10 * 5
            bar_x0, bar_x1 = bar_x0 - grow, bar_x1 + grow
        licon_count = 0
        for sign in (1, -1):
            def YB(value):
                return Y(top + value) if sign > 0 else Y(-value)
            self.box("poly", X(bar_x0), YB(bar_lo), X(bar_x1), YB(bar_hi))
            row = self.cuts("licon", X(bar_x0 + 50), YB(250), X(bar_x1 - 50), YB(420), 170, 340)
            licon_count += row
            self.box("li", X(bar_x0 + 50 - 80), YB(250), X(bar_x1 - 50 + 80), YB(420))
            self.cuts("mcon", X(bar_x0 + 50), YB(250), X(bar_x1 - 50), YB(420), 170, 360)
            self.box("m1", X(-1165), YB(RAIL[0]), X(right + 1165), YB(RAIL[1]))
        self.box("npc", X(min(bar_x0 + 50, 190) - 100), Y(top + 150),
                 X(max(bar_x1 - 50, right - 190) + 100), Y(top + 520))
        self.box("npc", X(min(bar_x0 + 50, 190) - 100), Y(-520),
                 X(max(bar_x1 - 50, right - 190) + 100), Y(-150))
        # side straps join the two bars in m1
        self.box("m1", X(-1165), Y(-RAIL[1]), X(-165), Y(top + RAIL[1]))
        self.box("m1", X(right + 165), Y(-RAIL[1]), X(right + 1165), Y(top + RAIL[1]))

        # dummy gates tied to the outer source strip
        if dummies:
            for side in ("left", "right"):
                if side == "left":
                    gx = SD
                    pad = (gx + length - 330, gx + length)
                    strip_x = 0
                else:
                    gx = SD + (gates - 1) * pitch
                    pad = (gx, gx + 330)
                    strip_x = (strips - 1) * pitch
                self.box("poly", X(pad[0]), Y(top + 130), X(pad[1]), Y(top + 500))
                self.box("licon", X(pad[0] + 80), Y(top + 250), X(pad[0] + 250), Y(top + 420))
                li_x0 = min(pad[0], strip_x + 60)
                li_x1 = max(pad[1], strip_x + 230)
                self.box("li", X(li_x0), Y(top + 250), X(li_x1), Y(top + 420))
                self.box("li", X(strip_x + 60), Y(top), X(strip_x + 230), Y(top + 420))

        # source and drain strips
        for index, role in enumerate(roles):
            sx = index * pitch
            self.cuts("licon", X(sx + 60), Y(60), X(sx + 230), Y(top - 60), 170, 340)
            self.box("li", X(sx + 60), Y(-20), X(sx + 230), Y(top + 20))
            lo, hi = 0, top
            if role in SHORT_STRIPS.get(name, "") and not diode:
                if role == "d":
                    lo = (top - 30 - BAND - 250) // 5 * 5
                else:
                    hi = 30 + BAND + 250
            self.cuts("mcon", X(sx + 60), Y(lo + 60), X(sx + 230), Y(hi - 60), 170, 360)
            self.box("m1", X(sx + 15), Y(lo), X(sx + 275), Y(hi))
            if diode and role == "d":
                self.box("li", X(sx + 60), Y(-420), X(sx + 230), Y(top + 420))

        # m2 bands over the fingers: source below, drain above
        if diode:
            bands = {"s": (130, top - 130)}
        else:
            band = BAND
            bands = {"s": (30, 30 + band), "d": (top - 30 - band, top - 30)}
        for role, (lo, hi) in bands.items():
            assert hi - lo >= 280, (name, role, lo, hi)
            self.box("m2", X(-100), Y(lo), X(right + 100), Y(hi))
            for index, strip_role in enumerate(roles):
                if strip_role == role:
                    sx = index * pitch
                    self.cuts("via1", X(sx + 70), Y(lo + 55), X(sx + 220), Y(hi - 55), 150, 320)

        # drops: source and drain take every other gate centre in turn, and the gate one in
        # GATE_EVERY, because the m1 rails need few feeds and every gate drop loads the gate net
        drain, gate, source = nets
        step = 2 if gates < 40 else 4
        centres = [SD + k * pitch + length // 2 for k in range(0, gates, step)]
        band_y = {role: (lo + hi) // 2 // 5 * 5 for role, (lo, hi) in bands.items()}
        gate_count = 0
        channel_count = 0
        for count, cx in enumerate(centres):
            if diode:
                role = ["s", "g"][count % 2]
            elif count % GATE_EVERY == GATE_EVERY // 2:
                role = "g"
            else:
                role = ["s", "d"][channel_count % 2]
                channel_count += 1
            if role == "g":
                self.m1_drop(gate, X(cx), Y(-RAIL_Y) if gate_count % 2 == 0 else Y(top + RAIL_Y))
                gate_count += 1
            else:
                self.via2_drop(source if role == "s" else drain, X(cx), Y(band_y[role]))
        self.m1_drop(gate, X(-665), Y(-RAIL_Y))
        self.m1_drop(gate, X(right + 665), Y(-RAIL_Y))

        # gate resistance of fingers contacted at both ends
        squares = finger / length
        fingers_r = POLY_SQ * squares / 12 / nf
        contacts_r = LICON_POLY / licon_count
        # each m1 rail is fed at its own drops and at the side straps
        feeds = max(1, (gate_count + 1) // 2) + 1
        segment = (right + 2330) / feeds / 1000
        strap_r = MET1_SQ * segment / ((RAIL[1] - RAIL[0]) / 1000) / 12 / feeds
        bar_r = strap_r / 2
        self.report.append((name, fingers_r, contacts_r, bar_r, licon_count))
        self.places[name] = (X(-1165), Y(-1445), X(right + 1165), Y(top + 1445))
        return self.places[name]

    # taps
    def ring(self, box, kind, net, margin=500, drops="down"):
        """Tap ring round box, in li and m1, with a drop at each lower corner.

        With drops="up" the drops leave the top side at free places instead.
        """
        x0, y0, x1, y1 = box
        x0 -= margin + 290
        y0 -= margin + 290
        x1 += margin + 290
        y1 += margin + 290
        self.frame("tap", x0, y0, x1, y1, 290)
        self.frame("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125, 540)
        self.cuts("licon", x0 + 400, y0 + 60, x1 - 400, y0 + 230, 170, 340)
        self.cuts("licon", x0 + 400, y1 - 230, x1 - 400, y1 - 60, 170, 340)
        self.cuts("licon", x0 + 60, y0 + 400, x0 + 230, y1 - 400, 170, 340)
        self.cuts("licon", x1 - 230, y0 + 400, x1 - 60, y1 - 400, 170, 340)
        self.frame("li", x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170)
        self.cuts("mcon", x0 + 400, y0 + 60, x1 - 400, y0 + 230, 170, 360)
        self.cuts("mcon", x0 + 400, y1 - 230, x1 - 400, y1 - 60, 170, 360)
        self.frame("m1", x0, y0, x1, y1, 290)
        if drops == "down":
            self.m1_drop(net, x0 + 145, y0 + 145)
            self.m1_drop(net, x1 - 145, y0 + 145)
        else:
            placed = 0
            for wanted in (x0 + 1000, x1 - 1000):
                try:
                    x = self.free_x(wanted, x0 + 700, x1 - 700)
                except RuntimeError:
                    continue
                self.m1_drop(net, x, y1 - 145)
                placed += 1
            assert placed, ("ring without a drop", box)
        return (x0, y0, x1, y1)

    def nwell_group(self, box):
        """pfets: n-tap ring to vdd in an n-well, then a substrate ring."""
        ring = self.ring(box, "n", "vdd")
        well = (ring[0] - 300, ring[1] - 300, ring[2] + 300, ring[3] + 300)
        self.box("nwell", *well)
        return self.ring(well, "p", "vss", margin=300)

    def pocket(self, box, body):
        """Isolated p-well over deep n-well, n-well ring to vdd, substrate ring."""
        inner = self.ring(box, "p", body, margin=500)
        # n-well ring from 0.4 um outside to 1.03 um inside the deep n-well
        hole = (inner[0] - 500, inner[1] - 500, inner[2] + 500, inner[3] + 500)
        dnw = (hole[0] - 1030, hole[1] - 1030, hole[2] + 1030, hole[3] + 1030)
        outer = (dnw[0] - 400, dnw[1] - 400, dnw[2] + 400, dnw[3] + 400)
        self.box("dnw", *dnw)
        self.frame("nwell", *outer, 1430)
        tap = (outer[0] + 570, outer[1] + 570, outer[2] - 570, outer[3] - 570)
        self.ring((tap[0] + 790, tap[1] + 790, tap[2] - 790, tap[3] - 790), "n", "vdd")
        return self.ring(outer, "p", "vss", margin=300)

    # resistors
    def res_generic(self, name, x0, y0, top_net, bottom_net):
        """res_generic_po along y, with rows of contacts across each head."""
        size = RES[name]
        width, length, rows = nm(size["w"]), nm(size["l"]), size["rows"]
        head = 200 + rows * 340 - 170 + 80
        self.box("poly", x0, y0 - head, x0 + width, y0 + length + head)
        self.box("polyres", x0, y0, x0 + width, y0 + length)
        contacts = 0
        for net, lo, hi in ((top_net, y0 + length + 200, y0 + length + head - 80),
                            (bottom_net, y0 - head + 80, y0 - 200)):
            count = self.cuts("licon", x0 + 80, lo, x0 + width - 80, hi, 170, 340)
            contacts = count
            self.box("npc", x0 - 20, lo - 100, x0 + width + 20, hi + 100)
            self.box("li", x0, lo - 80, x0 + width, hi + 80)
            self.cuts("mcon", x0 + 80, lo, x0 + width - 80, hi, 170, 360)
            self.box("m1", x0, lo - 80, x0 + width, hi + 80)
            self.cuts("via1", x0 + 100, lo + 10, x0 + width - 100, hi - 10, 150, 340)
            self.box("m2", x0, lo - 80, x0 + width, hi + 80)
        ohms = POLY_SQ * length / width
        self.report.append((name, ohms, contacts, LICON_POLY / contacts))
        head_y = {top_net: y0 + length + head // 2 // 5 * 5, bottom_net: y0 - head // 2 // 5 * 5}
        return head, head_y

    def res_high(self, name, x0, y0, top_net, bottom_net):
        """res_high_po along y from y0 up; heads of 2.16 um with one contact slot."""
        size = RES[name]
        width, length = nm(size["w"]), nm(size["l"])
        head = 2160
        self.box("poly", x0, y0 - head, x0 + width, y0 + length + head)
        self.box("polyres", x0, y0, x0 + width, y0 + length)
        grow = max(200, (1270 - width + 9) // 10 * 5)
        self.box("rpm", x0 - grow, y0 - head - 200, x0 + width + grow, y0 + length + head + 200)
        self.box("psdm", x0 - 110, y0 - head - 110, x0 + width + 110, y0 + length + head + 110)
        self.box("npc", x0 - 95, y0 - head - 95, x0 + width + 95, y0 + length + head + 95)
        centre = x0 + width // 2 // 5 * 5
        ends = {}
        for net, lo in ((top_net, y0 + length), (bottom_net, y0 - head)):
            self.box("licon", centre - 95, lo + 80, centre + 95, lo + 2080)
            self.box("li", centre - 175, lo, centre + 175, lo + head)
            self.cuts("mcon", centre - 85, lo + 80, centre + 85, lo + 2080, 170, 360)
            self.box("m1", centre - 175, lo + 20, centre + 175, lo + head - 20)
            ends[net] = lo + head // 2
        # the lower head's drop steps 1 um aside so that it passes the upper head
        low = y0 - head
        self.box("m1", centre - 175, low + 800, centre + 1160, low + 1360)
        self.m1_drop(top_net, centre, ends[top_net])
        self.m1_drop(bottom_net, centre + 1000, low + 1080)
        return centre

    # capacitors
    def mim_row(self, x0, y0, width, length, units, top_net, bottom_net, top_x, bottom_x, above=False):
        """cap_mim_m3_1 units side by side on one bottom plate, their top plates bridged in m4.

        One m3 island takes the top plate to the channel and one line the bottom plate, at top_x
        and bottom_x, each an (x, line width) pair, so the row adds two drops however many units
        it has. A row above the channel (above=True) has its island below it.
        """
        pitch = width + MIM_GAP
        right = x0 + units * pitch - MIM_GAP
        self.box("m3", x0 - MIM_EDGE, y0 - MIM_EDGE, right + MIM_EDGE, y0 + length + MIM_EDGE)
        for unit in range(units):
            x = x0 + unit * pitch
            self.box("capm", x, y0, x + width, y0 + length)
            self.box("m4", x + 200, y0 + 200, x + width - 200, y0 + length - 200)
            self.cuts("via3", x + 340, y0 + 340, x + width - 340, y0 + length - 340, 200, 1000)
            if unit:
                self.box("m4", x - MIM_GAP - 200, y0 + length // 2 - 2000, x + 200, y0 + length // 2 + 2000)
        # top plate strap in m4 to an m3 island clear of the bottom plate
        if above:
            edge, sign = y0, -1
        else:
            edge, sign = y0 + length, 1
        self.box("m4", top_x[0] - 1000, edge - sign * 1000, top_x[0] + 1000, edge + sign * 3000)
        self.box("m3", top_x[0] - 1000, edge + sign * 2000, top_x[0] + 1000, edge + sign * 3000)
        self.cuts("via3", top_x[0] - 900, edge + sign * 2100, top_x[0] + 900, edge + sign * 2900, 200, 400)
        self.drops.append((top_net, top_x[0], edge + sign * 2500))
        self.widths[(top_net, top_x[0])] = top_x[1]
        self.drops.append((bottom_net, bottom_x[0], edge + sign * MIM_EDGE))
        self.widths[(bottom_net, bottom_x[0])] = bottom_x[1]
        return right

    # channel
    def channel(self, tracks, top):
        """One m4 track a net below y=top; every drop runs in m3 to its track."""
        y = top
        track_y = {}
        for net in tracks:
            if isinstance(net, int):
                y -= net
                continue
            width = TRACK_WIDTH.get(net, TRACK)
            y -= TRACK_GAP + width
            track_y[net] = (y, y + width)
        spans = {}
        ends = {}
        for net, x, start in self.drops:
            lo, hi = track_y[net]
            centre = (lo + hi) // 2 // 5 * 5
            half = self.widths.get((net, x), LINE) // 2
            # via3 across the whole track and the whole line, since each cut is 3.4 ohm
            if start > hi:
                self.box("m3", x - half, min(lo, centre - 200), x + half, start + 165)
            else:
                self.box("m3", x - half, start - 165, x + half, max(hi, centre + 200))
            self.cuts("via3", x - half + 100, lo + 65, x + half - 100, hi - 65, 200, 400)
            spans.setdefault(net, []).append(x)
            ends.setdefault(net, []).extend((x - half - 200, x + half + 200))
        for net, xs in ends.items():
            lo, hi = track_y[net]
            self.box("m4", min(xs), lo, max(xs), hi)
        return track_y, spans

    def clear(self, x, line=LINE, clearance=800):
        """True when a line of width line at x keeps clearance (for two LINE lines) to every drop."""
        return all(abs(x - other) >= clearance + (self.widths.get((net, other), LINE) - LINE) // 2
                   + (line - LINE) // 2 for net, other, _ in self.drops)

    def plate_x(self, wanted, low, high):
        """(x, width) of a plate's line: PLATE_LINE wide where the drops leave room, else LINE."""
        try:
            return self.free_x(wanted, low, high, line=PLATE_LINE), PLATE_LINE
        except RuntimeError:
            return self.free_x(wanted, low, high), LINE

    def free_x(self, wanted, low=None, high=None, clearance=800, line=LINE):
        """Nearest x on the 5 nm grid whose line keeps clearance to every existing drop."""
        low = wanted - 40000 if low is None else low
        high = wanted + 40000 if high is None else high
        for offset in range(0, 80000, 5):
            for x in (wanted + offset, wanted - offset):
                if low <= x <= high and self.clear(x, line, clearance):
                    return x
        raise RuntimeError("no free x near %d" % wanted)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# the signal nets lie at the top of the channel, nearest the devices that most of their drops
# come from, in pairs that follow each other (y and g3, in and gp, tap and g2, s and gb) with
# a space between pairs; y is on top, so that no line of y crosses in or gp
SPACE = 800
TRACKS = ["y", "g3", SPACE, "in", "gp", SPACE, "tap", "g2", SPACE, "d2", SPACE, "s", "gb", SPACE,
          "vc", "ib_inv", "ib_m2", "d2r", "ib_cas", "vcm", "ib_m3", "vr3", "g4", "ib_pu", "gs", "vbs",
          "ib_buf", "out", "vdd", "vss"]
PORTS = ["in", "out", "ib_inv", "ib_m2", "ib_m3", "ib_pu", "ib_cas", "ib_buf", "vdd", "vss"]

# upper row: transistor groups (devices, well), each device (name, (drain, gate, source),
# dummies, diode), and the feedback resistors, M3's coupling and the gate resistors whose
# gate side must stay short
GROUPS = [
    ("res", [("rbp", "ib_inv", "gp")]),
    ([("mpr", ("ib_inv", "ib_inv", "vdd"), True, True),
      ("mp", ("y", "gp", "vdd"), True, False)], "nwell"),
    ([("mn", ("y", "in", "vss"), True, False)], "vss"),
    ("cap", ("cb3", "y", "g3")),
    ("feedback", None),
    ("res", [("rb3", "ib_m3", "g3")]),
    ([("m3", ("vdd", "g3", "s"), False, False)], "pocket:s"),
    ([("m3r", ("ib_m3", "ib_m3", "vr3"), False, True)], "pocket:vr3"),
    ([("m3d", ("vr3", "vr3", "vss"), False, True)], "vss"),
    ([("m2c", ("s", "vc", "d2"), False, False),
      ("m2cr", ("ib_cas", "ib_cas", "vcm"), False, True)], "vss"),
    ([("m4r", ("ib_pu", "ib_pu", "vdd"), True, True),
      ("m4", ("s", "g4", "vdd"), True, False)], "nwell"),
    ([("m2r", ("d2r", "ib_m2", "vss"), True, False),
      ("m2", ("d2", "g2", "vss"), True, False),
      ("m2rc", ("ib_m2", "vc", "d2r"), True, False)], "vss"),
    ("res", [("rb2", "ib_m2", "g2")]),
    ([("msr", ("vbs", "vbs", "vss"), True, True),
      ("ms", ("out", "gs", "vss"), True, False)], "vss"),
    ([("mf", ("vdd", "gb", "out"), False, False)], "pocket:out"),
    ([("mfr", ("ib_buf", "ib_buf", "vbs"), False, True)], "pocket:vbs"),
]

# lower row: MIM units (top plate, bottom plate) and bias resistors (upper, lower head),
# each resistor group in its own substrate ring beside the MIM that it biases
LOWER = [
    ("cap", "cbp", "in", "gp", {"island": "right", "plate": "mp"}),
    ("res", [("rs", "vr3", "vss")]),
    ("cap", "cb2", "tap", "g2", {"plate": "m2"}),
    ("cap", "cbb", "s", "gb"),
    ("res", [("rbb", "ib_buf", "gb")]),
    ("res", [("rcm", "vcm", "vss"), ("rvc", "ib_cas", "vc")]),
    ("cap", "cvc", "vc", "vss"),
    ("cap", "cf4", "vdd", "g4"),
    ("res", [("rf4", "ib_pu", "g4")]),
    ("res", [("rfs", "vbs", "gs")]),
    ("cap", "cfs", "vss", "gs"),
]

GAP = 5000
ROW_Y = 0
DEVICE_Y = ROW_Y + 4755


def mos_width(name, dummies):
    size = MOS[name]
    gates = size["nf"] + (2 if dummies else 0)
    return gates * (SD + nm(size["l"])) + SD + 2330


def feedback(drawing, x):
    """Rf1 and Rf2 side by side in a substrate ring, Rf1 next to the inverter's drains."""
    rf2, rf1 = RES["rf2"], RES["rf1"]
    head2 = 200 + rf2["rows"] * 340 - 170 + 80
    head1 = 200 + rf1["rows"] * 340 - 170 + 80
    base = ROW_Y + 290 + 1500 + 290
    x1 = x + 290 + 1500
    _, heads1 = drawing.res_generic("rf1", x1, base + head1, "tap", "y")
    drawing.via2_drop("y", x1 + 500, heads1["y"])
    drawing.via2_drop("tap", x1 + nm(rf1["w"]) - 500, heads1["tap"])
    x2 = x1 + nm(rf1["w"]) + 3000
    _, heads2 = drawing.res_generic("rf2", x2, base + head2, "in", "tap")
    width2 = nm(rf2["w"])
    for offset in range(500, width2 - 2400, 4000):
        drawing.via2_drop("tap", x2 + offset, heads2["tap"])
        drawing.via2_drop("in", x2 + offset + 2000, heads2["in"])
    top = max(base + 2 * head2 + nm(rf2["l"]), base + 2 * head1 + nm(rf1["l"]))
    ring = drawing.ring((x1, base, x2 + width2, top), "p", "vss", margin=1500)
    return ring[2]


def draw_row(drawing):
    x = 0
    for devices, well in GROUPS:
        if devices == "feedback":
            x = feedback(drawing, x) + GAP
            continue
        if devices == "res":
            # gate-side head at the bottom, next to the channel
            ring_x = x
            x += 290 + 1500 + 500
            base = ROW_Y + 290 + 1500 + 290
            top = base
            for name, upper, lower in well:
                centre = drawing.free_x(x + 345, low=x + 345)
                drawing.res_high(name, centre - nm(RES[name]["w"]) // 2 // 5 * 5, base + 2160, upper, lower)
                top = max(top, base + 2 * 2160 + nm(RES[name]["l"]))
                x = centre + 3000
            ring = drawing.ring((ring_x + 790, base, x - 1500, top), "p", "vss", margin=1500)
            x = ring[2] + GAP
            continue
        if devices == "cap":
            name, top_net, bottom_net = well
            size = MIM[name]
            width, length = nm(size["w"]), nm(size["l"])
            x0 = x + MIM_EDGE
            right = x0 + size["units"] * (width + MIM_GAP) - MIM_GAP
            island = drawing.plate_x(x0 + 1200, x0 + 1200, x0 + width - 1200)
            plate = drawing.plate_x(island[0] + 2600, island[0] + 2600, right - 300)
            drawing.mim_row(x0, ROW_Y + 1500, width, length, size["units"], top_net, bottom_net,
                            island, plate, above=True)
            x = right + MIM_EDGE + GAP
            continue
        inset = {"nwell": 1680, "vss": 790}.get(well, 3310)
        cursor = x + inset + 1165
        boxes = []
        for name, nets, dummies, diode in devices:
            boxes.append(drawing.mos(name, cursor, DEVICE_Y, nets, dummies=dummies, diode=diode))
            cursor += mos_width(name, dummies) + 1000
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes))
        if well == "nwell":
            outer = drawing.nwell_group(box)
        elif well == "vss":
            outer = drawing.ring(box, "p", "vss")
        else:
            outer = drawing.pocket(box, well.split(":")[1])
        x = outer[2] + GAP


def draw_lower(drawing, top):
    x = 0
    for item in LOWER:
        if item[0] == "cap":
            name, top_net, bottom_net = item[1:4]
            where = item[4] if len(item) > 4 else {}
            size = MIM[name]
            width, length = nm(size["w"]), nm(size["l"])
            y0 = top - 3000 - length
            right = x + size["units"] * (width + MIM_GAP) - MIM_GAP
            # the top plate's island at the end nearer the resistors and drains that it meets
            if where.get("island") == "right":
                island = drawing.plate_x(right - 2500, right - width + 1200, right - 1200)
                plate = drawing.plate_x(x + 800, x - 300, island[0] - 2600)
            else:
                island = drawing.plate_x(x + 1200, x + 1200, x + width - 1200)
                try:
                    plate = drawing.plate_x(island[0] + 2600, island[0] + 2600, right - 300)
                except RuntimeError:
                    # the wide island line pushed the bottom plate's line out of the row
                    island = (drawing.free_x(x + 1200, x + 1200, x + width - 1200), LINE)
                    plate = drawing.plate_x(island[0] + 2600, island[0] + 2600, right - 300)
            if "plate" in where:
                # the bottom plate rises under the gate that it feeds
                lo, hi = drawing.places[where["plate"]][0], drawing.places[where["plate"]][2]
                lo, hi = max(lo, x - 300), min(hi, right - 300)
                if lo > hi:
                    lo = hi = right - 300 if lo > right - 300 else x - 300
                # one wide line as near the gate as the drops allow, clear of the island
                near = (island[0] + 2600, right - 300) if island[0] < lo else (x - 300, island[0] - 2600)
                plate = drawing.plate_x(min(max((lo + hi) // 10 * 5, near[0]), near[1]), *near)
                print("%s: bottom plate line %d nm wide at x %.2f um" % (name, plate[1], plate[0] / 1000))
            x = drawing.mim_row(x, y0, width, length, size["units"], top_net, bottom_net, island, plate) + 3000
            continue
        ring_x = x
        x += 290 + 1500 + 500
        bottom = top
        for name, upper, lower in item[1]:
            length = nm(RES[name]["l"])
            while True:
                centre = drawing.free_x(x + 345, low=x + 345)
                if drawing.clear(centre + 1000):
                    break
                x = centre + 5
            x0 = centre - nm(RES[name]["w"]) // 2 // 5 * 5
            y0 = top - 2500 - 2160 - length
            drawing.res_high(name, x0, y0, upper, lower)
            bottom = min(bottom, y0 - 2160)
            x = centre + 3000
        ring = drawing.ring((ring_x + 790, bottom, x - 1500, top - 2500), "p", "vss",
                            margin=1500, drops="up")
        x = ring[2] + 3000


def build():
    drawing = Drawing("abaxo_core")
    draw_row(drawing)
    channel_top = ROW_Y - 2000
    height = sum(net if isinstance(net, int) else TRACK_GAP + TRACK_WIDTH.get(net, TRACK) for net in TRACKS)
    lower_top = channel_top - height - 1500
    draw_lower(drawing, lower_top)
    tracks, spans = drawing.channel(TRACKS, channel_top)
    # each port is labelled at the middle of its track, which halves the longest run from the pin
    for net in PORTS:
        lo, hi = tracks[net]
        drawing.label(net, (min(spans[net]) + max(spans[net])) // 10 * 5, (lo + hi) // 2 // 5 * 5)
    return drawing


def print_budget(drawing):
    print("feedback resistors (contacts at each end, licon on poly %.0f ohm)" % LICON_POLY)
    for entry in drawing.report:
        if entry[0] in ("rf1", "rf2"):
            name, ohms, contacts, per_end = entry
            print("  %-4s body %7.2f ohm  %4d contacts an end  %6.2f ohm an end  %5.1f %% of the body"
                  % (name, ohms, contacts, per_end, 200 * per_end / ohms))
    print("gate resistance against a tenth of 1/gm")
    for entry in drawing.report:
        if entry[0] in GM:
            name, fingers, contacts, bars, licons = entry
            total = fingers + contacts + bars
            print("  %-4s fingers %5.2f  contacts %5.2f (%d)  straps %5.2f  total %5.2f ohm  limit %5.2f ohm"
                  % (name, fingers, contacts, licons, bars, total, 0.1 / GM[name]))


def main():
    drawing = build()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/abaxo_core.gds"
    drawing.write(path)
    print_budget(drawing)
    print("wrote %s" % path)


if __name__ == "__main__":
    main()
