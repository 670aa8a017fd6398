import os

import klayout.db as db

from budget import CUT_OHMS, gate_ohms, head_ohms, POLY_SQ

LAYERS = {
    "dnw": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "m3label": (70, 5), "m4label": (71, 5), "m5label": (72, 5),
}

SD = 290          # source/drain strip between gates
BAND = 500        # m2 source and drain bands over the fingers
# m1 gate rail over the poly bar (distance from the diffusion), kept inside the bar so that
# its edges see the bar and not the substrate
RAIL = (220, 450)
RAIL_Y = 335
MIM_GAP = 900     # capm to capm
MIM_EDGE = 150    # m3 bottom plate past the capm
LINE = 400        # m3 line from a drop to its bus
SPACING = {"m3": 300, "m4": 400, "m5": 1600}
PLATE_SPACING = 1200   # MIM bottom plate to other m3
CUT_SPACING = {"via2": 200, "via3": 200, "via4": 800}


def nm(value):
    return int(round(value * 1000))


def grid(value):
    return int(value) // 5 * 5


def head_length(size):
    return 110 + 340 * size["rows"]


def above_head(size, centre):
    """Body start that centres a res_generic's lower head plate on centre."""
    return grid(centre + (head_length(size) + 120) // 2)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.wires = {"m3": [], "m4": [], "m5": []}   # (net, box) of every m3, m4 and m5 shape with a net
        self.plates = []
        self.via3 = set()
        self.placed = {}    # cuts of the upper vias by 2 um tile, so that patches skip cuts already there
        self.report = []
        self.across = False    # mirror about the diagonal, for a resistor laid along x

    # shapes
    def box(self, layer, x0, y0, x1, y1, net=None):
        if self.across:
            x0, y0, x1, y1 = y0, x0, y1, x1
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            assert value % 5 == 0, (layer, x0, y0, x1, y1)
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))
        if net and layer in self.wires:
            self.wires[layer].append((net, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def frame(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def label(self, text, x, y, layer="m4label"):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch_x, pitch_y=None):
        """Array of square cuts centred in a box; returns the count."""
        pitch_y = pitch_y or pitch_x
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        count_x = max(0, (x1 - x0 - size) // pitch_x + 1)
        count_y = max(0, (y1 - y0 - size) // pitch_y + 1)
        start_x = x0 + ((x1 - x0 - size - (count_x - 1) * pitch_x) // 10) * 5
        start_y = y0 + ((y1 - y0 - size - (count_y - 1) * pitch_y) // 10) * 5
        spaced = CUT_SPACING.get(layer)
        count = 0
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch_x
                y = start_y + j * pitch_y
                if spaced is not None:
                    tiles = self.placed.setdefault(layer, {})
                    key = (x // 2000, y // 2000)
                    near = [cut for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                            for cut in tiles.get((key[0] + dx, key[1] + dy), [])]
                    if any(cx < x + size + spaced and x < cx + size + spaced and cy < y + size + spaced
                           and y < cy + size + spaced for cx, cy in near):
                        continue
                    tiles.setdefault(key, []).append((x, y))
                self.box(layer, x, y, x + size, y + size)
                count += 1
        return count

    def via2_drop(self, net, x, y):
        """via2 on m2 at (x, y), where an m3 line starts."""
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 140, y - 185, x + 140, y + 185)
        return (net, x, y)

    def m1_drop(self, net, x, y):
        """via1 and via2 stacked off an m1 shape at (x, y)."""
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        self.box("m1", x - 160, y - 160, x + 160, y + 160)
        return self.via2_drop(net, x, y)

    def via3_patch(self, net, box):
        """m3 and m4 over one box joined by as many via3 as fit."""
        x0, y0, x1, y1 = box
        self.box("m3", *box, net=net)
        self.box("m4", *box, net=net)
        return self.cuts("via3", x0 + 65, y0 + 65, x1 - 65, y1 - 65, 200, 400)

    def via2_patch(self, net, box):
        """m2 and m3 over one box joined by as many via2 as fit."""
        x0, y0, x1, y1 = box
        self.box("m2", *box)
        self.box("m3", *box, net=net)
        return self.cuts("via2", x0 + 85, y0 + 85, x1 - 85, y1 - 85, 200, 400)

    def via4_patch(self, net, box):
        """m4 and m5 over one box joined by as many via4 as fit."""
        x0, y0, x1, y1 = box
        self.box("m4", *box, net=net)
        self.box("m5", *box, net=net)
        return self.cuts("via4", x0 + 310, y0 + 310, x1 - 310, y1 - 310, 800, 1600)

    def wire(self, layer, net, x0, y0, x1, y1):
        return self.box(layer, x0, y0, x1, y1, net=net)

    # transistors
    def mos(self, name, size, x0, y0, nets, dummies=False, diode=False, short="", gate_every=9, flip=False,
            gate_side=None, source_drops=True, source_licons=None):
        """Multi-finger transistor with its gate contacted at both ends.

        nets is (drain, gate, source). The drain band is on top, or at the bottom when flipped; gate_side
        ("upper" or "lower") puts every gate drop on that rail. Returns the drawn box and the drops.
        """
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
            return y0 + top - value if flip else y0 + value

        # strip roles; each dummy's outer strip takes its inner neighbour's net, so that the dummy is
        # shorted (a drain-side dummy of an odd finger count sits on the drain)
        roles = ["s" if (index - (1 if dummies else 0)) % 2 == 0 else "d" for index in range(strips)]
        if dummies:
            roles[0], roles[-1] = roles[1], roles[-2]

        # diffusion, implants and threshold layers
        self.box("diff", X(0), Y(0), X(right), Y(top))
        implant = "psdm" if kind in ("pfet", "pfet_lvt") else "nsdm"
        self.box(implant, X(-125), Y(-125), X(right + 125), Y(top + 125))
        if kind in ("lvt", "pfet_lvt"):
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

        # dummy gates tied to their outer strips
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
            licon_pitch = 340
            if role == "s" and source_licons == 1:
                licon_pitch = 2 * top
            elif role == "s" and source_licons:
                licon_pitch = max(340, (top - 290) // (source_licons - 1) // 5 * 5)
            self.cuts("licon", X(sx + 60), Y(60), X(sx + 230), Y(top - 60), 170, licon_pitch)
            self.box("li", X(sx + 60), Y(-20), X(sx + 230), Y(top + 20))
            lo, hi = 0, top
            if role in short and not diode:
                if role == "d":
                    lo = (top - 30 - BAND - 250) // 5 * 5
                else:
                    hi = 30 + BAND + 250
            self.cuts("mcon", X(sx + 60), Y(lo + 60), X(sx + 230), Y(hi - 60), 170, 360)
            self.box("m1", X(sx + 15), Y(lo), X(sx + 275), Y(hi))
            if diode and role == "d":
                self.box("li", X(sx + 60), Y(-420), X(sx + 230), Y(top + 420))
                # a drain at the bar's end (one finger) reaches the bar's li sideways
                for low, high in ((Y(top + 250), Y(top + 420)), (Y(-420), Y(-250))):
                    self.box("li", X(min(sx + 60, bar_x0 - 30)), low, X(max(sx + 230, bar_x1 + 30)), high)
        if dummies and roles[-1] == "d":
            # m1 across the drain-side dummy joins its outer strip to the last drain
            self.box("m1", X((strips - 2) * pitch + 15), Y(0), X((strips - 1) * pitch + 275), Y(top))

        # m2 bands over the fingers: source below, drain above
        if diode:
            bands = {"s": (130, top - 130)}
        else:
            bands = {"s": (30, 30 + BAND), "d": (top - 30 - BAND, top - 30)}
        for role, (lo, hi) in bands.items():
            assert hi - lo >= 280, (name, role, lo, hi)
            self.box("m2", X(-100), Y(lo), X(right + 100), Y(hi))
            for index, strip_role in enumerate(roles):
                if strip_role == role:
                    sx = index * pitch
                    self.cuts("via1", X(sx + 70), Y(lo + 55), X(sx + 220), Y(hi - 55), 150, 320)

        # drops: source and drain take every other gate centre in turn, and the gate one in
        # gate_every, because the m1 rails need few feeds and every gate drop loads the gate net
        drain, gate, source = nets
        step = 2 if gates < 40 else 4
        centres = [SD + k * pitch + length // 2 for k in range(0, gates, step)]
        band_y = {role: (lo + hi) // 2 // 5 * 5 for role, (lo, hi) in bands.items()}
        drops = []
        gate_count = 0
        channel_count = 0
        for count, cx in enumerate(centres):
            if diode:
                role = ["s", "g"][count % 2]
            elif count % gate_every == gate_every // 2:
                role = "g"
            else:
                role = ["s", "d"][channel_count % 2]
                channel_count += 1
            if role == "g":
                rails = sorted((Y(-RAIL_Y), Y(top + RAIL_Y)))
                rail = {"lower": rails[0], "upper": rails[1]}.get(gate_side, rails[gate_count % 2])
                drops.append(self.m1_drop(gate, X(cx), rail))
                gate_count += 1
            elif role == "d" or source_drops:
                drops.append(self.via2_drop(source if role == "s" else drain, X(cx), Y(band_y[role])))
        rail = sorted((Y(-RAIL_Y), Y(top + RAIL_Y)))[1 if gate_side == "upper" else 0]
        drops.append(self.m1_drop(gate, X(-665), rail))
        drops.append(self.m1_drop(gate, X(right + 665), rail))

        # each m1 rail is fed at its own drops and at the side straps; with the drops on one rail, the
        # other is counted as fed at the side straps alone
        feeds = 2 if gate_side else max(1, (gate_count + 1) // 2) + 1
        poly, contacts, rails = gate_ohms(finger / 1000, length / 1000, nf, licon_count,
                                          (right + 2330) / 1000, (RAIL[1] - RAIL[0]) / 1000, feeds)
        self.report.append(("gate", name, poly, contacts, rails, licon_count))
        low, high = sorted((Y(-1445), Y(top + 1445)))
        band_lo, band_hi = sorted((Y(bands["s"][0]), Y(bands["s"][1])))
        band = (X(-100), band_lo, X(right + 100), band_hi)
        return dict(box=(X(-1165), low, X(right + 1165), high), drops=drops, source_band=band)

    # taps
    def ring(self, box, kind, net, margin=500, side="lower"):
        """Tap ring round box, in li and m1, with a drop at each corner of one side."""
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
        y = y0 + 145 if side == "lower" else y1 - 145
        drops = [self.m1_drop(net, x0 + 145, y), self.m1_drop(net, x1 - 145, y)]
        return (x0, y0, x1, y1), drops

    def nwell_group(self, box):
        """pfets: n-tap ring to vdd in an n-well, then a substrate ring."""
        ring, drops = self.ring(box, "n", "vdd")
        well = (ring[0] - 300, ring[1] - 300, ring[2] + 300, ring[3] + 300)
        self.box("nwell", *well)
        outer, more = self.ring(well, "p", "vss", margin=300)
        return outer, drops + more

    def pocket(self, box, body, side="lower"):
        """Isolated p-well over deep n-well, n-well ring to vdd, substrate ring."""
        inner, drops = self.ring(box, "p", body, margin=500, side=side)
        # n-well ring from 0.4 um outside to 1.03 um inside the deep n-well
        hole = (inner[0] - 500, inner[1] - 500, inner[2] + 500, inner[3] + 500)
        dnw = (hole[0] - 1030, hole[1] - 1030, hole[2] + 1030, hole[3] + 1030)
        outer = (dnw[0] - 400, dnw[1] - 400, dnw[2] + 400, dnw[3] + 400)
        self.box("dnw", *dnw)
        self.frame("nwell", *outer, 1430)
        tap = (outer[0] + 570, outer[1] + 570, outer[2] - 570, outer[3] - 570)
        _, more = self.ring((tap[0] + 790, tap[1] + 790, tap[2] - 790, tap[3] - 790), "n", "vdd")
        ring, last = self.ring(outer, "p", "vss", margin=300)
        return ring, drops + more + last

    # resistors
    def res_generic(self, name, size, x0, y0, top_net, bottom_net):
        """res_generic_po along y, each head contacted over its whole area and stacked up to m4.

        Returns the m4 box of each head.
        """
        width, length = nm(size["w"]), nm(size["l"])
        head = head_length(size)
        self.box("poly", x0, y0 - head, x0 + width, y0 + length + head)
        self.box("polyres", x0, y0, x0 + width, y0 + length)
        heads = {}
        counts = []
        for net, lo, hi in ((top_net, y0 + length + 200, y0 + length + head - 80),
                            (bottom_net, y0 - head + 80, y0 - 200)):
            count = {"licon": self.cuts("licon", x0 + 80, lo, x0 + width - 80, hi, 170, 340)}
            self.box("npc", x0 - 20, lo - 100, x0 + width + 20, hi + 100)
            self.box("li", x0, lo - 80, x0 + width, hi + 80)
            count["mcon"] = self.cuts("mcon", x0 + 80, lo, x0 + width - 80, hi, 170, 360)
            self.box("m1", x0, lo - 80, x0 + width, hi + 80)
            count["via1"] = self.cuts("via1", x0 + 100, lo + 10, x0 + width - 100, hi - 10, 150, 340)
            plate = (x0, lo - 80, x0 + width, hi + 80)
            count["via2"] = self.via2_patch(net, plate)
            count["via3"] = self.via3_patch(net, plate)
            counts.append(count)
            heads[net] = plate
        body = POLY_SQ * length / width
        self.report.append(("res", name, body, counts))
        return heads

    def res_high(self, size, x0, y0, top_net, bottom_net, across=False):
        """res_high_po along y from y0 up, or along x from x0 when across; heads of 2.16 um with one
        contact slot. Returns the drops of its upper (right) and lower (left) head."""
        if across:
            self.across = True
            try:
                drops = self.res_high(size, y0, x0, top_net, bottom_net)
            finally:
                self.across = False
            return [(net, y, x) for net, x, y in drops]
        width, length = nm(size["w"]), nm(size["l"])
        head = 2160
        self.box("poly", x0, y0 - head, x0 + width, y0 + length + head)
        self.box("polyres", x0, y0, x0 + width, y0 + length)
        grow = max(200, (1270 - width + 9) // 10 * 5)
        self.box("rpm", x0 - grow, y0 - head - 200, x0 + width + grow, y0 + length + head + 200)
        self.box("psdm", x0 - 110, y0 - head - 110, x0 + width + 110, y0 + length + head + 110)
        self.box("npc", x0 - 95, y0 - head - 95, x0 + width + 95, y0 + length + head + 95)
        centre = x0 + width // 2 // 5 * 5
        drops = []
        for net, lo in ((top_net, y0 + length), (bottom_net, y0 - head)):
            self.box("licon", centre - 95, lo + 80, centre + 95, lo + 2080)
            self.box("li", centre - 175, lo, centre + 175, lo + head)
            self.cuts("mcon", centre - 85, lo + 80, centre + 85, lo + 2080, 170, 360)
            self.box("m1", centre - 175, lo + 20, centre + 175, lo + head - 20)
            drops.append(self.m1_drop(net, centre, lo + head // 2 // 5 * 5))
        return drops

    # capacitors
    def mim(self, x0, y0, size, columns, top_net, bottom_net):
        """cap_mim_m3_1 units in columns on one m3 bottom plate, their top plates joined in m4.

        The plate covers the units and the gaps between them only. Returns the plate's bounding
        box and the span of the top plates.
        """
        width, length, units = nm(size["w"]), nm(size["l"]), size["units"]
        rows = (units + columns - 1) // columns
        pitch_x, pitch_y = width + MIM_GAP, length + MIM_GAP
        x1 = x0 + columns * pitch_x - MIM_GAP
        y1 = y0 + rows * pitch_y - MIM_GAP
        plate = (x0 - MIM_EDGE, y0 - MIM_EDGE, x1 + MIM_EDGE, y1 + MIM_EDGE)
        self.plates.append((bottom_net, plate))
        # a part-filled grid keeps a whole plate, since a notch is a plate-to-plate space
        if units % columns:
            self.wire("m3", bottom_net, *plate)
        for unit in range(units):
            column, row = unit % columns, unit // columns
            x, y = x0 + column * pitch_x, y0 + row * pitch_y
            right = x + width + (MIM_GAP if column < columns - 1 and unit + 1 < units else MIM_EDGE)
            upper = y + length + (MIM_GAP if unit + columns < units else MIM_EDGE)
            self.wire("m3", bottom_net, x - MIM_EDGE, y - MIM_EDGE, right, upper)
            self.box("capm", x, y, x + width, y + length)
            self.wire("m4", top_net, x + 200, y + 200, x + width - 200, y + length - 200)
            self.cuts("via3", x + 340, y + 340, x + width - 340, y + length - 340, 200, 1000)
            if column:
                self.wire("m4", top_net, x - MIM_GAP - 200, y + length // 2 - 2000, x + 200, y + length // 2 + 2000)
            if row:
                self.wire("m4", top_net, x + width // 2 - 2000, y - MIM_GAP - 200, x + width // 2 + 2000, y + 200)
        return dict(bottom=plate, top=(x0 + 200, y0 + 200, x1 - 200, y1 - 200))

    # wiring
    def route(self, drops, buses, extend=None):
        """An m3 line from each drop to its net's m4 bus, which spans its lines.

        buses maps a net to the bus's (y0, y1); extend maps a net to x values its bus must reach.
        Returns each bus's box.
        """
        ends = {}
        half = LINE // 2
        for net, x, y in drops:
            lo, hi = buses[net]
            if y > hi:
                self.wire("m3", net, x - half, lo, x + half, max(y + 165, lo + 700))
            else:
                self.wire("m3", net, x - half, min(y - 165, hi - 700), x + half, hi)
            # a line beside another of its own net on the same bus shares that line's cuts
            if not any(abs(x - other) < 600 for other, low, high in self.via3 if (low, high) == (lo, hi)):
                self.via3.add((x, lo, hi))
                self.cuts("via3", x - half + 100, lo + 65, x + half - 100, hi - 65, 200, 400)
            ends.setdefault(net, []).extend((x - half - 100, x + half + 100))
        for net, xs in (extend or {}).items():
            ends.setdefault(net, []).extend(xs)
        boxes = {}
        for net, xs in ends.items():
            lo, hi = buses[net]
            boxes[net] = self.wire("m4", net, grid(min(xs)), lo, grid(max(xs)) + 5, hi)
        return boxes

    def free(self, layer, net, box):
        """True when box keeps the spacing to every shape of another net on layer, and to the plates."""
        def apart(a, b, space):
            return b[0] >= a[2] + space or a[0] >= b[2] + space or b[1] >= a[3] + space or a[1] >= b[3] + space
        plates = [(other, b) for other, b in self.plates if other != net] if layer == "m3" else []
        return (all(other == net or apart(box, b, SPACING[layer]) for other, b in self.wires[layer])
                and all(apart(box, b, PLATE_SPACING) for other, b in plates))

    def check(self):
        """Fail on m3 or m4 of two nets that touch or lie closer than the spacing."""
        for layer, shapes in self.wires.items():
            space = SPACING[layer]
            shapes = sorted(shapes, key=lambda item: item[1][0])
            for i, (net, a) in enumerate(shapes):
                for other, b in shapes[i + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if other != net and b[1] < a[3] + space and a[1] < b[3] + space:
                        raise AssertionError("%s: %s %s too close to %s %s" % (layer, net, a, other, b))
        for net, plate in self.plates:
            for other, b in self.wires["m3"]:
                if other != net and not (b[0] >= plate[2] + PLATE_SPACING or plate[0] >= b[2] + PLATE_SPACING
                                         or b[1] >= plate[3] + PLATE_SPACING or plate[1] >= b[3] + PLATE_SPACING):
                    raise AssertionError("m3: %s %s too close to the %s plate %s" % (other, b, net, plate))

    def write(self, path):
        self.check()
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def print_budget(report, gm):
    """Feedback resistors' heads, every cut counted, and the gate resistance of the signal devices."""
    print("resistor heads (licon %.0f, mcon %.1f, via1 %.1f, via2 and via3 %.2f ohm a cut)"
          % (CUT_OHMS["licon"], CUT_OHMS["mcon"], CUT_OHMS["via1"], CUT_OHMS["via2"]))
    for entry in report:
        if entry[0] == "res":
            _, name, body, counts = entry
            ends = [head_ohms(count) for count in counts]
            print("  %-4s body %7.2f ohm  heads %5.2f and %5.2f ohm  %4.1f %% of the body  (%s an end)"
                  % (name, body, ends[0], ends[1], 100 * sum(ends) / body,
                     ", ".join("%d %s" % (counts[0][layer], layer) for layer in CUT_OHMS)))
    print("gate resistance against a tenth of 1/gm")
    for entry in report:
        if entry[0] == "gate" and entry[1] in gm:
            _, name, poly, contacts, rails, licons = entry
            total = poly + contacts + rails
            print("  %-4s fingers %5.2f  contacts %5.2f (%d)  rails %5.2f  total %5.2f ohm  limit %5.2f ohm"
                  % (name, poly, contacts, licons, rails, total, 0.1 / gm[name]))
