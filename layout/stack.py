import sys

from budget import CUT_OHMS, LI_SQ, MET1_SQ, MET3_SQ, POLY_SQ

SD = 290            # source/drain strip between gates
END_STRIP = 330     # strip beside each end dummy, wide enough for a single gate's contact head
POLY_SPACE = 210

# beyond the diffusion edge (nm): contact heads two poly contacts deep, the gate rail, and on the
# cascode side the cascode rail, kept 0.35 um from the gate rail because g2 sees every fF to vc
HEAD = (170, 840)
LICONS = (250, 760)
GATE_RAIL = (220, 650)
CASCODE_RAIL = (1000, 1290)
CASCODE_GAP = 2 * CASCODE_RAIL[0] + CASCODE_RAIL[1] - CASCODE_RAIL[0]
GATE_GAP = 2 * HEAD[1] + POLY_SPACE
SHARED_RAIL = (300, GATE_GAP - 300)
STRIP = 1300        # m3 strip width over each gap
BAR_EVERY = 1       # units between g2 feeds from the m3 strips

# m2 bands inside a row, above the d2 strap: s, then a vss band that shields s from the gate rail
S_BAND = (300, 800)
SHIELD_SPACE = 140
UPPER_TRIM = 300    # s strips stop short of the diffusion ends

# columns left of the rows and right of them (nm from the row's edge)
D2_LINK = (280, 450)
LEFT_CASCODE = (700, 1700)
S_STRAP = (1900, 3700)
G2_STRAP = (200, 2300)
VSS_STRAP = (2600, 4600)
REFERENCE_GAP = 5100
RING_GAP = 500
LATCHUP = 15000


def nm(value):
    return int(round(value * 1000))


def grid(value):
    return int(value) // 5 * 5


def row_plan(units, length):
    """Strips (x, width, role) and gates (x, kind) of one stacked row, from its left edge.

    A half unit (one M2 and one M2c finger) ends the row on its upper strip, with no dummy there,
    because a dummy between the upper net and the outer strip would be a device of its own.
    """
    pattern = (("gate", "middle"), ("cascode", "upper"), ("cascode", "middle"), ("gate", "lower"))
    pairs = round(2 * units)
    strips = [(0, SD, "lower")]
    gates = [(SD, "dummy")]
    x = SD + length
    strips.append((x, END_STRIP, "lower"))
    x += END_STRIP
    for pair in range(pairs):
        for kind, role in pattern[2 * (pair % 2):2 * (pair % 2) + 2]:
            gates.append((x, kind))
            x += length
            last = pair == pairs - 1 and role in ("lower", "upper")
            width = END_STRIP if last else SD
            strips.append((x, width, role))
            x += width
    if pairs % 2:
        return strips, gates, x
    gates.append((x, "dummy"))
    x += length
    strips.append((x, SD, "lower"))
    return strips, gates, x + SD


def head_spans(gates, length):
    """(x0, x1, kind) of every contact head: pairs of like gates, a single gate at each end."""
    real = [(x, kind) for x, kind in gates if kind != "dummy"]
    spans = []
    index = 0
    while index < len(real):
        x, kind = real[index]
        if index + 1 < len(real) and real[index + 1][1] == kind:
            spans.append((x, real[index + 1][0] + length, kind))
            index += 2
            continue
        # a single gate sits between an end strip and a cascode gate
        if index == 0:
            low, high = x - END_STRIP + POLY_SPACE, x + length + SD - POLY_SPACE
        else:
            low, high = x - SD + POLY_SPACE, x + length + END_STRIP - POLY_SPACE
        slack = high - low - 330
        assert slack >= 0, ("no room for a single gate's head", x)
        spans.append((low + grid(slack // 2), low + grid(slack // 2) + 330, kind))
        index += 1
    return spans


def cascode_centres(units, length):
    _, gates, _ = row_plan(units, length)
    return [grid((x0 + x1) // 2) for x0, x1, kind in head_spans(gates, length) if kind == "cascode"]


def stacked_row(drawing, x0, y0, finger, length, units, flipped=False, shield=True, both_ends=True,
                single_contacts=False):
    """One row of stacked units with its heads, strips and band vias.

    The row is drawn with its cascode side on top, or at the bottom when flipped. The gate is
    contacted on the other side too when both_ends is set, and single_contacts leaves one diffusion contact
    in each half of the lower strips. Rails and bands are the caller's.
    """
    strips, gates, width = row_plan(units, length)
    mid = grid(finger // 2)
    heads = head_spans(gates, length)

    def X(value):
        return x0 + value

    def Y(value):
        return y0 + (finger - value if flipped else value)

    # diffusion and implant
    drawing.box("diff", X(0), Y(0), X(width), Y(finger))
    drawing.box("nsdm", X(-125), Y(-125), X(width + 125), Y(finger + 125))

    # gate fingers: cascode gates end at the plain side
    for x, kind in gates:
        low = -HEAD[1] if both_ends and kind == "gate" else -130
        high = 130 if kind == "dummy" else HEAD[1]
        drawing.box("poly", X(x), Y(low), X(x + length), Y(finger + high))

    # end dummies tied to the outer strip on the cascode side
    for x, kind in gates:
        if kind != "dummy":
            continue
        if x < width // 2:
            pad = (x + length - 330, x + length)
            strip_x = 0
        else:
            pad = (x, x + 330)
            strip_x = x + length
        drawing.box("poly", X(pad[0]), Y(finger + 130), X(pad[1]), Y(finger + 500))
        drawing.box("licon", X(pad[0] + 80), Y(finger + 250), X(pad[0] + 250), Y(finger + 420))
        drawing.box("li", X(min(pad[0], strip_x + 60)), Y(finger + 250), X(max(pad[1], strip_x + 230)),
                    Y(finger + 420))
        drawing.box("li", X(strip_x + 60), Y(finger), X(strip_x + 230), Y(finger + 420))

    # contact heads: M2c only on the cascode side, because its gate noise reaches s through d2's
    # capacitance alone, about a hundredth of M2's weight at 1.6 GHz
    licons = {"gate": 0, "cascode": 0}
    for side in ("cascode", "plain") if both_ends else ("cascode",):
        def YB(value):
            return Y(finger + value) if side == "cascode" else Y(-value)

        for hx0, hx1, kind in heads:
            if side == "plain" and kind == "cascode":
                continue
            centre = grid((hx0 + hx1) // 2)
            drawing.box("poly", X(hx0), YB(HEAD[0]), X(hx1), YB(HEAD[1]))
            licons[kind] += drawing.cuts("licon", X(centre - 85), YB(LICONS[0]), X(centre + 85), YB(LICONS[1]),
                                         170, 340)
            if kind == "gate":
                drawing.box("li", X(centre - 85), YB(HEAD[0]), X(centre + 85), YB(HEAD[1]))
                drawing.cuts("mcon", X(centre - 85), YB(LICONS[0]), X(centre + 85), YB(LICONS[1]), 170, 360)
            else:
                # the cascode's li runs under the gate rail to its own rail
                drawing.box("li", X(centre - 85), YB(HEAD[0]), X(centre + 85), YB(CASCODE_RAIL[1]))
                drawing.box("mcon", X(centre - 85), YB(CASCODE_RAIL[0] + 60), X(centre + 85),
                            YB(CASCODE_RAIL[1] - 60))
        # on the plain side the npc reaches halfway to the facing row, whose own band it then meets
        far = LICONS[1] + 100 if side == "cascode" else GATE_GAP // 2 // 5 * 5 + 5
        drawing.box("npc", X(90), YB(LICONS[0] - 100), X(width - 90), YB(far))

    # strips: the outer nets in li pieces round the middle strap, the middle net contacted at the strap only
    for x, strip_width, role in strips:
        left, right = x + 60, x + strip_width - 60
        if role == "middle":
            drawing.box("licon", X(left), Y(mid - 85), X(right), Y(mid + 85))
            continue
        # the li stops at the diffusion edge to keep its space to the heads' li
        trim = UPPER_TRIM if role == "upper" else 0
        pitch = finger if role == "lower" and single_contacts else 340
        for lo, hi in ((trim, mid - 255), (mid + 255, finger - trim)):
            drawing.box("li", X(left), Y(lo), X(right), Y(hi))
            drawing.cuts("licon", X(left), Y(lo + 80), X(right), Y(hi - 80), 170, pitch)
            drawing.cuts("mcon", X(left), Y(lo + 80), X(right), Y(hi - 80), 170, 360)
        if role == "lower" and shield:
            # vss m1 spreads over both neighbouring gates, which shields them from the s band above
            drawing.box("m1", X(max(0, x - length)), Y(0), X(min(width, x + strip_width + length)), Y(finger))
        else:
            drawing.box("m1", X(x + 15), Y(trim), X(x + strip_width - 15), Y(finger - trim))

    # via1 into the bands
    bands = {"lower": [(30, mid - 300)], "upper": [(mid + S_BAND[0], mid + S_BAND[1])]}
    if shield:
        bands["lower"].append((mid + S_BAND[1] + SHIELD_SPACE, finger - 30))
    for x, strip_width, role in strips:
        for lo, hi in bands.get(role, []):
            drawing.cuts("via1", X(x + 70), Y(lo + 55), X(x + strip_width - 70), Y(hi - 55), 150, 320)

    middles = [x for x, _, role in strips if role == "middle"]
    return {
        "width": width,
        "mid": Y(mid),
        "bands": {role: [tuple(sorted((Y(lo), Y(hi)))) for lo, hi in spans] for role, spans in bands.items()},
        "strap": (X(middles[0] - 20), X(middles[-1] + SD + 20)),
        "cascode_edge": Y(finger),
        "plain_edge": Y(0),
        "outward": -1 if flipped else 1,
        "licons": licons,
    }


def ring(drawing, x0, y0, x1, y1):
    """Substrate tap ring whose tap runs from (x0, y0) to (x1, y1) on its outer edge."""
    drawing.box("tap", x0, y0, x1, y0 + 290)
    drawing.box("tap", x0, y1 - 290, x1, y1)
    drawing.box("tap", x0, y0, x0 + 290, y1)
    drawing.box("tap", x1 - 290, y0, x1, y1)
    drawing.box("psdm", x0 - 125, y0 - 125, x1 + 125, y0 + 415)
    drawing.box("psdm", x0 - 125, y1 - 415, x1 + 125, y1 + 125)
    drawing.box("psdm", x0 - 125, y0 - 125, x0 + 415, y1 + 125)
    drawing.box("psdm", x1 - 415, y0 - 125, x1 + 125, y1 + 125)
    for layer, pitch in (("licon", 340), ("mcon", 360)):
        drawing.cuts(layer, x0 + 400, y0 + 60, x1 - 400, y0 + 230, 170, pitch)
        drawing.cuts(layer, x0 + 400, y1 - 230, x1 - 400, y1 - 60, 170, pitch)
        drawing.cuts(layer, x0 + 60, y0 + 400, x0 + 230, y1 - 400, 170, pitch)
        drawing.cuts(layer, x1 - 230, y0 + 400, x1 - 60, y1 - 400, 170, pitch)
    for layer, inset, width in (("li", 60, 170), ("m1", 0, 290)):
        drawing.box(layer, x0 + inset, y0 + inset, x1 - inset, y0 + inset + width)
        drawing.box(layer, x0 + inset, y1 - inset - width, x1 - inset, y1 - inset)
        drawing.box(layer, x0 + inset, y0 + inset, x0 + inset + width, y1 - inset)
        drawing.box(layer, x1 - inset - width, y0 + inset, x1 - inset, y1 - inset)


def via_stack(drawing, x, y_rail, y_strip):
    """via1 on a gate rail at y_rail, m2 up to an m3 strip, via2 at y_strip."""
    lo, hi = sorted((y_rail, y_strip))
    drawing.box("m2", x - 200, lo - 200, x + 200, hi + 200)
    drawing.box("via1", x - 75, y_rail - 75, x + 75, y_rail + 75)
    drawing.box("via2", x - 100, y_strip - 100, x + 100, y_strip + 100)


def span(edge, outward, offsets):
    """Global (low, high) of a band at offsets (near, far) beyond an edge."""
    return tuple(sorted((edge + outward * offsets[0], edge + outward * offsets[1])))


def centre_of(pair):
    return grid((pair[0] + pair[1]) // 2)


def draw_stack(drawing, x0, y0, fingers, finger_width, length, reference_fingers, reference_width, gm, rows=5):
    """M2 and M2c stacked in rows, m2r and m2rc beside the last row, in one tap ring.

    (x0, y0) is the lower left corner of the bounding box. Returns the box and, for each net, the
    (layer, rectangle) pieces where the level above connects.
    """
    assert fingers % (2 * rows) == 0, "each row holds whole units of two M2 and two M2c fingers"
    units = fingers // 2 // rows
    finger = 5 * round(nm(finger_width) / 5)
    reference_finger = 5 * round(nm(reference_width) / 5)
    gate_length = nm(length)
    row_width = row_plan(units, gate_length)[2]
    reference_units = reference_fingers / 2
    reference_row = row_plan(reference_units, gate_length)[2]

    # rows alternate, so that cascode sides face each other and plain sides share one gate rail
    flips = [row % 2 == 1 for row in range(rows)]
    gaps = [CASCODE_GAP if row % 2 == 0 else GATE_GAP for row in range(rows - 1)]
    below = HEAD[1]
    above = CASCODE_RAIL[1] if not flips[-1] else HEAD[1]
    height = rows * finger + sum(gaps)

    margin = 125 + 290 + RING_GAP
    left = x0 + margin + S_STRAP[1]
    bottom = y0 + margin + below
    right = left + row_width
    reference_x = right + REFERENCE_GAP
    inner = (left - S_STRAP[1], bottom - below, reference_x + reference_row, bottom + height + above)
    tap = (inner[0] - RING_GAP - 290, inner[1] - RING_GAP - 290, inner[2] + RING_GAP + 290,
           inner[3] + RING_GAP + 290)
    box = (tap[0] - 125, tap[1] - 125, tap[2] + 125, tap[3] + 125)
    # the kit's latch-up rule keeps every n-diffusion within 15 um of a substrate tap, and the ring is the only one
    assert (inner[3] - inner[1]) // 2 + RING_GAP < LATCHUP, "too many rows for the ring alone: add tap strips"

    # rows
    placed = []
    y = bottom
    for row in range(rows):
        placed.append(stacked_row(drawing, left, y, finger, gate_length, units, flipped=flips[row]))
        y += finger + (gaps[row] if row < rows - 1 else 0)
    last = placed[-1]
    edge = last["cascode_edge"]
    reference_y = edge - reference_finger if not flips[-1] else edge
    # one diffusion contact in each half of m2r's source strips, about the current per contact of M2's own
    # strips with their band's drop added, so that m2r's vgs is M2's
    reference = stacked_row(drawing, reference_x, reference_y, reference_finger, gate_length, reference_units,
                            flipped=flips[-1], shield=False, both_ends=False, single_contacts=True)

    # rails and m3 strips, gap by gap: each cascode side has its gate rail and the cascode rail shared with
    # the facing row, under an m3 strip that feeds both gate rails; a plain side has a gate rail of its own
    # at the array's edge, else one rail shared with the facing row, with its own strip
    bars = [left + x for x in cascode_centres(units, gate_length)][::BAR_EVERY]
    feeds = []              # (x, rail y, strip y)
    strips = []
    rails = []              # (heads served, width)
    cascode_rails = []
    heads = units + 1
    for row, placed_row in enumerate(placed):
        out = placed_row["outward"]

        cascode = placed_row["cascode_edge"]
        rail = span(cascode, out, GATE_RAIL)
        drawing.box("m1", left, rail[0], right, rail[1])
        rails.append((heads, GATE_RAIL[1] - GATE_RAIL[0]))
        cascode_rail = span(cascode, out, CASCODE_RAIL)
        feeds += [(x, centre_of(rail), centre_of(cascode_rail)) for x in bars]
        if cascode_rail not in cascode_rails:
            cascode_rails.append(cascode_rail)
            strips.append((centre_of(cascode_rail) - STRIP // 2, centre_of(cascode_rail) + STRIP // 2))

        plain_edge = placed_row["plain_edge"]
        facing = [other for other in placed if other is not placed_row
                  and abs(other["plain_edge"] - plain_edge) == GATE_GAP]
        if facing and facing[0] in placed[:row]:
            continue
        rail = span(plain_edge, -out, SHARED_RAIL if facing else GATE_RAIL)
        drawing.box("m1", left, rail[0], right, rail[1])
        rails.append((2 * heads if facing else heads, rail[1] - rail[0]))
        strips.append((centre_of(rail) - STRIP // 2, centre_of(rail) + STRIP // 2) if facing else rail)
        feeds += [(x, centre_of(rail), centre_of(rail)) for x in bars]

    # the cascode rail beside the last row runs on to the reference
    last_rail = span(edge, last["outward"], CASCODE_RAIL)
    for cascode_rail in cascode_rails:
        end = reference_x + reference_row if cascode_rail == last_rail else right
        drawing.box("m1", left - LEFT_CASCODE[1], cascode_rail[0], end, cascode_rail[1])
    drawing.box("m1", left - LEFT_CASCODE[1], min(r[0] for r in cascode_rails), left - LEFT_CASCODE[0],
                max(r[1] for r in cascode_rails))

    # strips at the array's edges reach the box, so that the coupling's plate can land on them
    landed = []
    for lo, hi in strips:
        if lo == min(s[0] for s in strips):
            lo = box[1]
        if hi == max(s[1] for s in strips):
            hi = box[3]
        drawing.box("m3", left, lo, right + G2_STRAP[1], hi)
        landed.append((left, lo, right + G2_STRAP[1], hi))
    for x, rail_y, strip_y in feeds:
        via_stack(drawing, x, rail_y, strip_y)
    g2_strap = (right + G2_STRAP[0], box[1], right + G2_STRAP[1], box[3])
    drawing.box("m3", *g2_strap)

    # d2 strap: li across the middle of every row, joined at the left. It carries no signal current, since
    # each M2 finger feeds the M2c finger beside it through their shared strip, so li is enough, and it
    # passes under the vss and s metal without a cut
    for placed_row in placed:
        drawing.box("li", left - D2_LINK[1], placed_row["mid"] - 85, placed_row["strap"][1], placed_row["mid"] + 85)
    drawing.box("li", left - D2_LINK[1], placed[0]["mid"] - 85, left - D2_LINK[0], placed[-1]["mid"] + 85)
    d2r = (reference["strap"][0], reference["mid"] - 85, reference["strap"][1], reference["mid"] + 85)
    drawing.box("li", *d2r)

    # s bands to the left strap, vss bands to the right strap
    for placed_row in placed:
        for lo, hi in placed_row["bands"]["upper"]:
            drawing.box("m2", left - S_STRAP[1], lo, right, hi)
        for lo, hi in placed_row["bands"]["lower"]:
            drawing.box("m2", left - 200, lo, right + VSS_STRAP[1], hi)
    s_strap = (left - S_STRAP[1], inner[1], left - S_STRAP[0], inner[3])
    drawing.box("m2", *s_strap)
    vss_strap = (right + VSS_STRAP[0], tap[1], right + VSS_STRAP[1], tap[3])
    drawing.box("m2", *vss_strap)
    for y in (tap[1] + 145, tap[3] - 145):
        drawing.cuts("via1", vss_strap[0] + 100, y - 75, vss_strap[2] - 100, y + 75, 150, 340)

    # m2r's source joins the vss strap directly, and its gate and m2rc's drain share one m2 plate
    lo, hi = reference["bands"]["lower"][0]
    drawing.box("m2", vss_strap[0], lo, reference_x + reference_row + 200, hi)
    out = reference["outward"]
    reference_rail = span(reference["cascode_edge"], out, GATE_RAIL)
    drawing.box("m1", reference_x, reference_rail[0], reference_x + reference_row, reference_rail[1])
    band = reference["bands"]["upper"][0]
    ib_plate = (reference_x, min(band[0], reference_rail[0]), reference_x + reference_row,
                max(band[1], reference_rail[1]))
    drawing.box("m2", *ib_plate)
    drawing.cuts("via1", reference_x + 200, reference_rail[0] + 85, reference_x + reference_row - 200,
                 reference_rail[1] - 85, 150, 500)

    # vc pad over the left cascode strap, at the rail that runs on to the reference
    vc_pad = (left - LEFT_CASCODE[1], last_rail[0], left - LEFT_CASCODE[0], last_rail[1])
    drawing.box("m2", *vc_pad)
    drawing.cuts("via1", vc_pad[0] + 100, vc_pad[1] + 70, vc_pad[2] - 100, vc_pad[3] - 70, 150, 340)

    ring(drawing, *tap)

    licons = sum(placed_row["licons"]["gate"] for placed_row in placed)
    cascode_licons = sum(placed_row["licons"]["cascode"] for placed_row in placed)
    edges = sorted(landed, key=lambda rect: rect[1])
    return {
        "box": box,
        "nets": {
            "g2": [("m3", edges[0]), ("m3", edges[-1]), ("m3", g2_strap)],
            "s": [("m2", s_strap)],
            "vss": [("m2", vss_strap), ("m1", (tap[0], tap[1], tap[2], tap[1] + 290)),
                    ("m1", (tap[0], tap[3] - 290, tap[2], tap[3]))],
            "vc": [("m2", vc_pad)],
            "ib_m2": [("m2", ib_plate)],
            "d2r": [("li", d2r)],
            "d2": [("li", (left - D2_LINK[1], placed[0]["mid"] - 85, left - D2_LINK[0], placed[-1]["mid"] + 85))],
        },
        "budget": gate_budget(fingers, finger_width, length, rows, units, licons, cascode_licons, rails,
                              len(strips), len(cascode_rails), gm),
    }


def gate_budget(fingers, finger_width, length, rows, units, licons, cascode_licons, rails, strips, cascode_rails,
                gm):
    """Gate resistance of M2 and M2c (ohm): fingers, contacts, rails, straps.

    rails lists each gate rail as (heads served, width in nm); every rail is fed from its m3 strip at
    every BAR_EVERY units through one via1 and one via2. The rails' term is what the rails add to
    fingers and contacts with the heads' groups in parallel. The straps' term counts the m3 strips,
    each fed from the right, and the right strap fed from the bottom landing.
    """
    if min(fingers, licons, cascode_licons, len(rails), strips, cascode_rails) <= 0:
        raise ValueError("every count of the budget must be positive")
    squares = finger_width / length
    stub = HEAD[0] / 1000 / length
    row_length = row_plan(units, nm(length))[2] / 1000
    height = (rows * finger_width * 1000 + (rows - 1) * (CASCODE_GAP + GATE_GAP) / 2) / 1000

    # M2: fingers fed at both ends through a stub each, two contacts and one mcon a head
    fingers_r = (POLY_SQ * squares / 12 + POLY_SQ * stub / 2) / fingers
    contacts = CUT_OHMS["licon"] / licons + CUT_OHMS["mcon"] / (licons // 2)
    feeds = len(range(0, units, BAR_EVERY))
    total_heads = sum(heads for heads, _ in rails)
    conductance = 0.0
    for heads, width in rails:
        rail = (MET1_SQ * row_length / feeds / (width / 1000) / 12 + CUT_OHMS["via1"] + CUT_OHMS["via2"]) / feeds
        conductance += 1 / ((fingers_r + contacts) * total_heads / heads + rail)
    rails_r = 1 / conductance - fingers_r - contacts
    strip_r = MET3_SQ * row_length / (STRIP / 1000) / 3 / strips
    strap_r = MET3_SQ * height / ((G2_STRAP[1] - G2_STRAP[0]) / 1000) / 3
    m2 = dict(fingers=fingers_r, contacts=contacts, rails=rails_r, straps=strip_r + strap_r, licons=licons,
              limit=0.1 / gm)

    # M2c: contacted on its cascode side only, through li under the gate rail, rails fed from the left
    heads = cascode_licons // 2
    li_squares = ((CASCODE_RAIL[0] + CASCODE_RAIL[1]) - (LICONS[0] + LICONS[1])) / 2 / 170
    cascode_width = (CASCODE_RAIL[1] - CASCODE_RAIL[0]) / 1000
    side_width = (LEFT_CASCODE[1] - LEFT_CASCODE[0]) / 1000
    m2c = dict(fingers=(POLY_SQ * squares / 3 + POLY_SQ * stub) / fingers,
               contacts=CUT_OHMS["licon"] / cascode_licons + (CUT_OHMS["mcon"] + LI_SQ * li_squares) / heads,
               rails=MET1_SQ * row_length / cascode_width / 3 / cascode_rails,
               straps=MET1_SQ * height / side_width / 3, licons=cascode_licons, limit=None)
    return {"m2": m2, "m2c": m2c}


def print_budget(budget):
    print("gate resistance against a tenth of 1/gm")
    for name, terms in budget.items():
        total = terms["fingers"] + terms["contacts"] + terms["rails"] + terms["straps"]
        limit = "limit %5.2f ohm" % terms["limit"] if terms["limit"] else "no limit"
        print("  %-4s fingers %5.2f  contacts %5.2f (%d)  rails %5.2f  straps %5.2f  total %5.2f ohm  %s"
              % (name, terms["fingers"], terms["contacts"], terms["licons"], terms["rails"], terms["straps"], total,
                 limit))


def main():
    import klayout.db as db
    from devices import Drawing
    from core import GM, MOS

    m2, m2r = MOS["m2"], MOS["m2r"]
    drawing = Drawing("stack")
    ports = draw_stack(drawing, 0, 0, m2["nf"], m2["w"] / m2["nf"], m2["l"], m2r["nf"], m2r["w"] / m2r["nf"], GM["m2"])

    # port labels on the metal that the level above meets
    label_layers = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
    for net in ("g2", "s", "vss", "vc", "ib_m2"):
        layer, (x0, y0, x1, y1) = ports["nets"][net][0]
        index = drawing.layout.layer(*label_layers[layer])
        drawing.cell.shapes(index).insert(db.Text(net, db.Trans((x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5)))

    path = sys.argv[1] if len(sys.argv) > 1 else "build/stack/stack.gds"
    drawing.write(path)
    x0, y0, x1, y1 = ports["box"]
    print("stack: %.2f by %.2f um, %.0f um2" % ((x1 - x0) / 1000, (y1 - y0) / 1000, (x1 - x0) * (y1 - y0) / 1e6))
    print_budget(ports["budget"])
    print("wrote %s" % path)


if __name__ == "__main__":
    main()
