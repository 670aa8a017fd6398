import sys

from devices import LINE, Drawing, above_head, grid, nm, print_budget
from stack import draw_stack, print_budget as print_stack_budget

# transistors: total width w, length l and fingers nf (um)
MOS = {
    "mn": dict(kind="nfet", w=150, l=0.2, nf=60),
    "mp": dict(kind="pfet", w=150, l=0.25, nf=60),
    "mpr": dict(kind="pfet", w=2.99, l=0.25, nf=1),
    "m2": dict(kind="nfet", w=400, l=0.15, nf=160),
    "m2r": dict(kind="nfet", w=6.61, l=0.15, nf=3),
    "m2rc": dict(kind="nfet", w=6.61, l=0.15, nf=3),
    "m2c": dict(kind="nfet", w=400, l=0.15, nf=160),
    "m2cr": dict(kind="nfet", w=2.5, l=0.15, nf=1),
    "m3": dict(kind="lvt", w=50, l=0.2, nf=20),
    "m3r": dict(kind="lvt", w=5, l=0.2, nf=2),
    "m3d": dict(kind="lvt", w=2.4, l=0.15, nf=2),
    "m4": dict(kind="pfet", w=210, l=0.3, nf=42),
    "str": dict(kind="pfet", w=40, l=1, nf=4),
    "st": dict(kind="pfet", w=40, l=1, nf=4),
    "sa": dict(kind="pfet_lvt", w=20, l=1, nf=4),
    "sb": dict(kind="pfet_lvt", w=20, l=1, nf=4),
    "sla": dict(kind="nfet", w=20, l=2, nf=2),
    "slb": dict(kind="nfet", w=20, l=2, nf=2),
    "mf": dict(kind="lvt", w=144, l=0.18, nf=48),
    "mfr": dict(kind="lvt", w=60, l=0.18, nf=6),
    "ms": dict(kind="lvt", w=120, l=0.3, nf=30),
    "msr": dict(kind="lvt", w=3.08, l=0.3, nf=1),
}

# poly resistors: width w and body length l (um), rows of contacts across each head
RES = {
    "rf2": dict(kind="generic", w=36, l=6, rows=12),
    "rf1": dict(kind="generic", w=2, l=31, rows=4),
    "rcm": dict(kind="high", w=0.69, l=26),
    "rvc": dict(kind="high", w=0.35, l=30),
    "rs": dict(kind="high", w=0.69, l=22),
    "rsn": dict(kind="high", w=0.35, l=30),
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

# diffusion contacts on each source strip of a mirror reference. The kit's contact resistance (185 ohm a
# cut on n+, 585 ohm on p+) drops a few mV in every source strip, so each reference carries about the
# current per contact of its device's strips, to keep its vgs equal to the device's
SOURCE_LICONS = {"mpr": 4, "msr": 4}

# strips whose m1 covers only their own band, so that the drain and source strips of a
# signal device face each other in li alone
SHORT_STRIPS = {"mn": "d", "mp": "d", "m2": "d", "m2c": "sd", "m3": "d", "m4": "d"}

# gm at tt (S) of the gates whose resistance is budgeted
GM = {"m2": 0.072, "m2c": 0.072, "mn": 0.025, "mp": 0.0116}

GAP = 1500        # ring to ring
WELL_GAP = 3000   # deep n-well pocket to an n-well
POCKET_GAP = 4500 # deep n-well pocket to another pocket
BUS_GAP = 400
SUPPLY = 2000     # supply bus width
SIGNAL = 1500     # signal bus width
BIAS = 600        # bias bus width

# the servo's long lines and the vss line between them, 0.3 um wide: y of each under the vss edge and x of
# each under the vss riser on the left side. vb4 coupling onto sn is positive feedback round the servo, so
# the two never run side by side
TRACKS = {"vb4": (-2000, 0), "vss": (-1350, 700), "sn": (-750, 1400)}
TRACK = 300


def devices(d, parts, x, y, kelvin=False, **options):
    """Devices side by side from (x, y), the lower left corner of the first one's box.

    With kelvin set, a mirror reference (the diode of a pair) has no source drop of its own. Its source
    band runs across the gap onto its device's source band instead, so that it sees the device's own
    sources and not the bus, which the device's current drops through its drops and lines.
    """
    boxes, drops, bands = [], [], []
    for name, nets, dummies, diode in parts:
        part = d.mos(name, MOS[name], x + 1165, y + 1445, nets, dummies=dummies, diode=diode,
                     short=SHORT_STRIPS.get(name, ""), gate_every=3 if name == "mn" else 9,
                     source_drops=not (kelvin and diode), source_licons=SOURCE_LICONS.get(name),
                     **options)
        boxes.append(part["box"])
        drops += part["drops"]
        bands.append(part["source_band"])
        x = part["box"][2] + 1000
    if kelvin:
        assert len(parts) == 2 and parts[0][3] != parts[1][3], "a Kelvin pair is one diode and one device"
        assert parts[0][1][2] == parts[1][1][2], "a Kelvin pair shares its source net"
        low, high = max(bands[0][1], bands[1][1]), min(bands[0][3], bands[1][3])
        assert high - low >= 280, ("source bands too far apart for a bridge", bands)
        d.box("m2", bands[0][2] - 100, low, bands[1][0] + 100, high)
    box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return box, drops


def stack_buses(y, nets, widths=None):
    """Bus y ranges upward from y in the order given; returns them and the top."""
    buses = {}
    for net in nets:
        width = (widths or {}).get(net, BIAS)
        buses[net] = (y, y + width)
        y += width + BUS_GAP
    return buses, y


def inverter(d, x, y):
    """Mp and its reference in one n-well, y above it, then Mn in its ring and the in bus."""
    below, top = stack_buses(y, ["vss", "vdd", "ib_inv", "gp"], {"vss": SUPPLY, "vdd": SUPPLY, "gp": 1000})
    box, drops = devices(d, [("mpr", ("ib_inv", "ib_inv", "vdd"), True, True),
                             ("mp", ("y", "gp", "vdd"), True, False)], x + 1680, top + BUS_GAP + 1680,
                         kelvin=True, gate_side="lower")
    well, more = d.nwell_group(box)
    y_bus = (well[3] + 300, well[3] + 300 + SIGNAL)
    below["y"] = y_bus
    lower = d.route(drops + more, below, extend={"gp": [x - 1800], "ib_inv": [x - 4000], "vss": [x - 500]})

    # Mn upside down, so that its drains face y and its gate drops leave on the side of in alone
    box, drops = devices(d, [("mn", ("y", "in", "vss"), True, False)], x + 790, y_bus[1] + 300 + 790,
                         flip=True, gate_side="upper")
    ring, more = d.ring(box, "p", "vss", side="upper")
    above, _ = stack_buses(ring[3] + BUS_GAP, ["vss", "in"], {"vss": SUPPLY, "in": 3000})
    above["y"] = y_bus
    upper = d.route(drops + more, above)
    return dict(lower=lower, upper=upper, right=max(well[2], ring[2]))


def s_cluster(d, x, y, g3_end):
    """M3 in its pocket and M4 beside it in an n-well, their bias buses below and s above.

    rsn lies under the s bus with its s head on the bus, so that the sense line adds little to s; its sn
    head sits over the gap between the two wells, where sn leaves downward.
    """
    buses, top = stack_buses(y, ["vss", "vdd", "g4"], {"vss": SUPPLY, "vdd": SUPPLY})
    buses["g3"] = buses["g4"]
    box, drops = devices(d, [("m3", ("vdd", "g3", "s"), False, False)], x + 3310, top + 3310)
    pocket, more = d.pocket(box, "s", side="upper")
    drops += more
    box, group = devices(d, [("m4", ("s", "g4", "vdd"), True, False)], pocket[2] + WELL_GAP + 1680, top + 1680)
    well, more = d.nwell_group(box)
    drops += group + more
    level = max(pocket[3], well[3]) + BUS_GAP
    buses["s"] = (level, level + SUPPLY)
    routed = d.route(drops, buses, extend={"g3": [g3_end]})
    routed["right"] = well[2]

    # rsn under the s bus. Its s drop lies inside the bus, where a routed line would start at the drop and
    # leave the lower via3 of the bus without m3, so a patch covers the bus's whole height instead
    gap = (pocket[2] + well[0]) // 10 * 5
    low = level + SUPPLY // 2 - nm(RES["rsn"]["w"]) // 2 // 5 * 5
    head, sn = d.res_high(RES["rsn"], gap + 1080, low, "s", "sn", across=True)
    d.via3_patch("s", (head[1] - LINE // 2, level, head[1] + LINE // 2, level + SUPPLY))
    routed["sn"] = sn[1:]
    return routed


def buffer(d, x, y, extra):
    """Follower and its replica in pockets, the sink and its reference above, out between them."""
    buses, top = stack_buses(y, ["gb", "vss", "vdd"], {"vss": SUPPLY, "vdd": SUPPLY})
    buses["ib_buf"] = buses["gb"]
    box, drops = devices(d, [("mf", ("vdd", "gb", "out"), False, False)], x + 3310, top + 3310)
    follower, more = d.pocket(box, "out", side="upper")
    drops += more
    box, replica = devices(d, [("mfr", ("ib_buf", "ib_buf", "vbs"), False, True)],
                           follower[2] + POCKET_GAP + 3310, top + 3310)
    replica_pocket, more = d.pocket(box, "vbs", side="upper")
    drops += replica + more
    level = max(follower[3], replica_pocket[3]) + BUS_GAP
    buses["out"] = (level, level + SIGNAL)
    buses["vbs"] = (level + SIGNAL + BUS_GAP, level + SIGNAL + BUS_GAP + BIAS)
    lower = d.route(drops + extra, buses)

    box, drops = devices(d, [("ms", ("out", "gs", "vss"), True, False),
                             ("msr", ("vbs", "vbs", "vss"), True, True)], x + 790, buses["vbs"][1] + 300 + 790,
                           kelvin=True)
    ring, more = d.ring(box, "p", "vss", side="upper")
    above, _ = stack_buses(ring[3] + BUS_GAP, ["vss", "gs"], {"vss": SUPPLY})
    above["out"], above["vbs"] = buses["out"], buses["vbs"]
    upper = d.route(drops + more, above, extend={net: lower[net][0::2] for net in ("out", "vbs")})
    return dict(lower=lower, upper=upper, right=max(replica_pocket[2], ring[2]))


def m3_level(d, x, y):
    """M3's gate-level replica: m3r in its pocket and m3d beside it, both over rs; buses at the bottom."""
    rs = d.res_high(RES["rs"], x + 2160, y + 500, "vr3", "vss", across=True)
    buses, top = stack_buses(y + 2000, ["vss", "vdd", "ib_m3", "vr3"], {"vss": SUPPLY, "vdd": SUPPLY})
    box, drops = devices(d, [("m3r", ("ib_m3", "ib_m3", "vr3"), False, True)], x + 3310, top + 3310)
    pocket, more = d.pocket(box, "vr3")
    drops += more
    box, diode = devices(d, [("m3d", ("vr3", "vr3", "vss"), False, True)], pocket[2] + WELL_GAP + 790, top + 790)
    ring, more = d.ring(box, "p", "vss")
    routed = d.route(drops + diode + more + rs, buses)
    routed["right"] = ring[2]
    routed["top"] = max(pocket[3], ring[3])
    return routed


def servo(d, x, y, vr3_end):
    """M4's gate servo: the loads in a ring, then the pair and the tail mirror in one n-well; buses at the bottom."""
    buses, top = stack_buses(y, ["vb4", "vss", "vdd", "vr3", "sn", "na", "tail", "ib_pu"],
                             {"vss": SUPPLY, "vdd": SUPPLY})
    box, drops = devices(d, [("sla", ("na", "na", "vss"), True, True),
                             ("slb", ("vb4", "na", "vss"), True, False)], x + 790, top + 790, kelvin=True)
    ring, more = d.ring(box, "p", "vss")
    drops += more
    pair, more = devices(d, [("sa", ("na", "sn", "tail"), True, False),
                             ("sb", ("vb4", "vr3", "tail"), True, False)], ring[2] + GAP + 1680, top + 1680)
    drops += more
    mirror, more = devices(d, [("st", ("tail", "ib_pu", "vdd"), True, False),
                               ("str", ("ib_pu", "ib_pu", "vdd"), True, True)], pair[2] + 1000, top + 1680,
                           kelvin=True)
    well, group = d.nwell_group((pair[0], pair[1], mirror[2], max(pair[3], mirror[3])))
    drops += more + group
    ends = {net: [left] for net, (_, left) in TRACKS.items()}
    return d.route(drops, buses, extend=dict(ends, vss=[0], vdd=[3600], vr3=[vr3_end]))


def servo_lines(d, ends, buses):
    """sn and vb4 from their drops down under the vss edge, along it and up the left side to the servo's
    buses, the vss line between them tied to the edge past sn's drop and to the servo's vss bus."""
    shield = ends["sn"][0] + 1100
    for net, (x, y) in dict(ends, vss=(shield, None)).items():
        low, left = TRACKS[net]
        bus = buses[net]
        d.wire("m3", net, left, low, x, low + TRACK)
        d.wire("m3", net, left, low, left + TRACK, bus[3])
        d.via3_patch(net, (left, bus[1], left + LINE, bus[3]))
        if y is None:
            d.via3_patch(net, (x - LINE, low - 50, x, low + TRACK + 50))
        else:
            d.wire("m3", net, x - LINE // 2, low, x + LINE // 2, y + 165)


def cascode_level(d, x, y, extra, ib_cas_x):
    """M2c's gate level: m2cr over rcm; buses at the bottom."""
    rcm = d.res_high(RES["rcm"], x + 2160, y + 500, "vcm", "vss", across=True)
    buses, top = stack_buses(y + 2000, ["vss", "ib_cas", "vcm"], {"vss": SUPPLY})
    box, drops = devices(d, [("m2cr", ("ib_cas", "ib_cas", "vcm"), False, True)], x + 790, top + 790)
    ring, more = d.ring(box, "p", "vss")
    return d.route(drops + more + rcm + extra, buses, extend={"ib_cas": [ib_cas_x]})


def centred(box):
    return (box[0] + box[2]) // 10 * 5, (box[1] + box[3]) // 10 * 5


def mim_size(name, columns):
    size = MIM[name]
    rows = (size["units"] + columns - 1) // columns
    return columns * (nm(size["w"]) + 900) - 900, rows * (nm(size["l"]) + 900) - 900


def rect(pads, net, layer):
    return [box for kind, box in pads[net] if kind == layer][0]


def input_side(d):
    """Inverter, Mp's coupling on the in bus, the feedback pair, cb3 and rb3 beside them."""
    inv = inverter(d, 6000, 0)
    lower, in_bus = inv["lower"], inv["upper"]["in"]
    y_bus, gp_bus, vdd_top = lower["y"], lower["gp"], lower["vdd"][3]

    # Mp's coupling above the in bus, gp down its left side, rbp beside that
    cbp = d.mim(4350, in_bus[3] + 1400, MIM["cbp"], 2, "in", "gp")
    d.wire("m4", "in", 0, in_bus[1], in_bus[0] + 5, in_bus[3])
    d.wire("m4", "in", 8000, in_bus[1], 12000, cbp["top"][1] + 1000)
    d.wire("m4", "in", 26000, in_bus[1], 30000, cbp["top"][1] + 1000)
    d.via3_patch("gp", (4200, gp_bus[1], 5400, gp_bus[3]))
    d.wire("m3", "gp", 4200, gp_bus[1], 5400, cbp["bottom"][1] + 1000)
    rbp = d.res_high(RES["rbp"], 2500, centred(lower["ib_inv"])[1] + 1080, "gp", "ib_inv")
    d.route(rbp[1:], {"ib_inv": lower["ib_inv"][1::2]}, extend={"ib_inv": [lower["ib_inv"][0] + 100]})
    d.wire("m3", "gp", rbp[0][1] - 200, rbp[0][2] - 165, 4300, rbp[0][2] + 600)

    # Rf1 from y up to the tap, rb3 beside it with its gate end on cb3's plate
    x = inv["right"] + GAP
    rf1 = d.res_generic("rf1", RES["rf1"], x, above_head(RES["rf1"], centred(y_bus)[1]), "tap", "y")
    d.wire("m4", "y", y_bus[2] - 5, y_bus[1], rf1["y"][2], y_bus[3])
    rb3 = d.res_high(RES["rb3"], rf1["y"][2] + 900, vdd_top + 2100, "ib_m3", "g3")
    x = rf1["y"][2] + 3000
    cb3 = d.mim(x, vdd_top + 450, MIM["cb3"], 1, "y", "g3")
    d.wire("m4", "y", rf1["y"][2] - 5, y_bus[1], cb3["top"][0] + 2000, y_bus[3])
    d.wire("m3", "g3", rb3[1][1] - 200, rb3[1][2] - 300, cb3["bottom"][0] + 500, rb3[1][2] + 300)

    # Rf2 over cb3 from the in bus, one strap over both tap heads
    rf2 = d.res_generic("rf2", RES["rf2"], x, above_head(RES["rf2"], centred(in_bus)[1] + 700), "tap", "in")
    d.wire("m4", "in", in_bus[2] - 5, in_bus[1], rf2["in"][2], in_bus[3])
    tap = d.wire("m4", "tap", rf1["tap"][0], rf2["tap"][1], rf2["tap"][2], rf1["tap"][3])

    # the in bus doubled in m5 from clear of the supply risers to Rf2's far end
    for x in range(7200, rf2["in"][2] - 3000, 10000):
        d.via4_patch("in", (x, in_bus[1], x + 3000, in_bus[3]))
    d.wire("m5", "in", 7200, in_bus[1], rf2["in"][2], in_bus[3])
    return dict(inv=inv, cbp=cbp, rb3=rb3, cb3=cb3, rf2=rf2, tap=tap)


def cancel_path(d, pad):
    """M3 and M4 round s, the stack above them and cb2 above the stack; rb2 on cb2's right."""
    plate, lower = pad["cb3"]["bottom"][2], pad["inv"]["lower"]
    s = s_cluster(d, plate + 1600, 0, plate + 100)
    g3 = s["g3"]
    d.wire("m3", "g3", plate - 5, g3[1], plate + 300, g3[3])
    d.via3_patch("g3", (plate + 100, g3[1], plate + 900, g3[3]))
    d.wire("m4", "vss", lower["vss"][2] - 5, 0, s["vss"][0] + 5, SUPPLY)
    d.wire("m4", "vdd", lower["vdd"][2] - 5, lower["vdd"][1], s["vdd"][0] + 5, lower["vdd"][3])

    # the stack over s, cb2's plate run down onto the stack's top g2 strap
    m2, m2r = MOS["m2"], MOS["m2r"]
    array = draw_stack(d, pad["rf2"]["tap"][2] + 4000, s["s"][3] + 1000, fingers=m2["nf"],
                       finger_width=m2["w"] / m2["nf"], length=m2["l"], reference_fingers=m2r["nf"],
                       reference_width=m2r["w"] / m2r["nf"], gm=GM["m2"])
    stack, pads = array["box"], array["nets"]
    strap = max((box for layer, box in pads["g2"] if layer == "m3" and box[2] - box[0] > box[3] - box[1]),
                key=lambda box: box[1])
    width, _ = mim_size("cb2", 2)
    cb2 = d.mim(grid((stack[0] + stack[2] - width) / 2), stack[3] + 3000, MIM["cb2"], 2, "tap", "g2")
    d.wire("m3", "g2", strap[0] + 1500, strap[1], strap[2] - 1500, cb2["bottom"][1] + 5)

    # the tap strap rises beside the stack and turns into cb2's first unit
    tap = pad["tap"]
    riser = d.wire("m4", "tap", tap[2] - 3500, tap[1], stack[0] - 2000, cb2["top"][1] + 2000)
    d.wire("m4", "tap", riser[0], cb2["top"][1], cb2["top"][0] + 2000, cb2["top"][1] + 2000)

    # s down the stack's left edge onto the s bus, vss from the stack's strap down in m5
    strip = rect(pads, "s", "m2")
    d.via2_patch("s", strip)
    d.wire("m3", "s", strip[0], s["s"][1], strip[2], strip[3])
    d.via3_patch("s", (strip[0], s["s"][1], strip[2], s["s"][3]))
    # M2's sources carry 6 mA, so its strap is doubled in m3, m4 and m5 over its whole length
    rail = rect(pads, "vss", "m2")
    d.via2_patch("vss", rail)
    d.via3_patch("vss", rail)
    d.via4_patch("vss", rail)
    d.wire("m5", "vss", rail[0] - 1000, 0, rail[2] + 1000, rail[3])
    d.via4_patch("vss", (rail[0] - 1000, 0, rail[2] + 1000, SUPPLY))

    # rb2 from the reference's ib_m2 pad up cb2's right side
    ib_pad = rect(pads, "ib_m2", "m2")
    d.via2_patch("ib_m2", ib_pad)
    rb2 = d.res_high(RES["rb2"], cb2["bottom"][2] + 1500, ib_pad[3] + 2500, "g2", "ib_m2")
    d.wire("m3", "g2", cb2["bottom"][2] - 500, rb2[0][2] - 300, rb2[0][1] + 200, rb2[0][2] + 300)
    d.wire("m3", "ib_m2", rb2[1][1] - 200, ib_pad[1], rb2[1][1] + 200, rb2[1][2] + 165)
    d.wire("m3", "ib_m2", ib_pad[0], ib_pad[1], rb2[1][1] + 200, ib_pad[3])
    return dict(s=s, array=array, stack=stack, cb2=cb2, rb2=rb2, ib_pad=ib_pad, rail=rail)


def output_side(d, cancel):
    """cf4 beside M4 with rf4 under both, cbb above, the buffer, then cfs and rfs up the right side."""
    s, vdd_top = cancel["s"], cancel["s"]["vdd"][3]
    cx = max(s["right"] + 4500, cancel["rb2"][0][1] + 3500)
    cf4 = d.mim(cx, vdd_top - 1300, MIM["cf4"], 2, "vdd", "g4")
    g4 = s["g4"]
    d.via3_patch("g4", (cx - 1200, g4[1], cx - 200, g4[3]))
    d.wire("m4", "g4", g4[2] - 5, g4[1], cx - 1195, g4[3])
    d.wire("m3", "g4", cx - 205, g4[1], cx + 500, g4[3])
    d.wire("m4", "vdd", s["vdd"][2] - 5, s["vdd"][1], cf4["top"][0] + 1000, s["vdd"][3])
    x = cf4["bottom"][2] + 1500 - nm(RES["rf4"]["l"])
    while not d.free("m3", "vb4", (x - 1280, TRACKS["vb4"][0], x - 880, 1500)):
        x += 100
    rf4 = d.res_high(RES["rf4"], x, 500, "g4", "vb4", across=True)
    d.wire("m3", "g4", rf4[0][1] - 200, rf4[0][2] - 165, rf4[0][1] + 200, cf4["bottom"][1] + 1000)
    d.wire("m3", "g4", cf4["bottom"][2] - 500, cf4["bottom"][1] + 400, rf4[0][1] + 200, cf4["bottom"][1] + 1000)

    # cbb over cf4, s run up to it beside cf4
    cbb = d.mim(cx, cf4["bottom"][3] + 2500, MIM["cbb"], 2, "s", "gb")
    riser = (cx - 2500, s["s"][1], cx - 500, cbb["top"][1] + 3000)
    d.wire("m4", "s", s["s"][2] - 5, s["s"][1], riser[2], s["s"][3])
    d.wire("m4", "s", *riser)
    d.wire("m4", "s", riser[0], riser[3] - 2000, cbb["top"][0] + 2000, riser[3])

    # the buffer above cbb, with rbb between them
    rbb = d.res_high(RES["rbb"], cx + 2500, cbb["bottom"][3] + 600, "ib_buf", "gb", across=True)
    d.wire("m3", "gb", rbb[1][1] - 200, cbb["bottom"][3] - 500, rbb[1][1] + 200, rbb[1][2] + 165)
    buf = buffer(d, cx - 150, cbb["bottom"][3] + 2000, rbb)

    # cfs above the sink, rfs up the right side from vbs
    gs, vbs = buf["upper"]["gs"], buf["lower"]["vbs"]
    x = max(buf["right"], rbb[0][1] + 600) + 1500
    rfs = d.res_high(RES["rfs"], x, centred(vbs)[1] + 1080, "gs", "vbs")
    d.route(rfs[1:], {"vbs": vbs[1::2]}, extend={"vbs": [vbs[2] - 100]})
    width, _ = mim_size("cfs", 1)
    cfs = d.mim(x - 2000 - width, gs[3] + 1000, MIM["cfs"], 1, "vss", "gs")
    d.wire("m4", "gs", gs[2] - 5, gs[1], cfs["bottom"][0] + 2000, gs[3])
    d.via3_patch("gs", (cfs["bottom"][0] + 1000, gs[1], cfs["bottom"][0] + 2000, gs[3]))
    d.wire("m3", "gs", cfs["bottom"][0] + 1000, gs[1], cfs["bottom"][0] + 2000, cfs["bottom"][1] + 500)
    d.wire("m3", "gs", cfs["bottom"][2] - 500, rfs[0][2] - 300, rfs[0][1] + 200, rfs[0][2] + 300)

    # vss in m5 and vdd in m4 up the right side
    right = rfs[0][1] + 1500
    d.wire("m5", "vss", right, 0, right + SUPPLY, cfs["top"][3])
    vdd = d.wire("m4", "vdd", right + SUPPLY + BUS_GAP, cf4["top"][1], right + 2 * SUPPLY + BUS_GAP,
                 buf["lower"]["vdd"][3])
    d.wire("m4", "vdd", cf4["top"][2] - 1000, cf4["top"][1], vdd[2], cf4["top"][1] + SUPPLY)
    d.wire("m4", "vss", s["vss"][2] - 5, 0, right + SUPPLY, SUPPLY)
    d.via4_patch("vss", (right, 0, right + SUPPLY, SUPPLY))

    # vss along the bottom edge widened below the rows and doubled in m5, since Mn's and M2's sources
    # return through it to the port at M2's drop
    d.wire("m4", "vss", 0, -2000, right + SUPPLY, 0)
    d.wire("m5", "vss", 0, -2000, right + SUPPLY, 800)
    for x in range(0, right - 1000, 10000):
        d.via4_patch("vss", (x, -2000, x + 3000, 800))
    for row in (buf["lower"]["vss"], buf["upper"]["vss"]):
        d.wire("m4", "vss", row[2] - 5, row[1], right + SUPPLY, row[3])
        d.via4_patch("vss", (right, row[1], right + SUPPLY, row[3]))
    row = buf["lower"]["vdd"]
    d.wire("m4", "vdd", row[2] - 5, row[1], vdd[2], row[3])
    d.wire("m4", "vss", cfs["top"][2] - 1000, cfs["top"][3] - SUPPLY, right + SUPPLY, cfs["top"][3])
    d.via4_patch("vss", (right, cfs["top"][3] - SUPPLY, right + SUPPLY, cfs["top"][3]))
    return dict(buf=buf, right=right, vb4=rf4[1][1:])


def bias_levels(d, pad, cancel):
    """M3's and M2c's gate levels above cbp, M4's servo over M3's, cvc under M2c's, fed up the left side in m5."""
    lower, cbp, stack = pad["inv"]["lower"], pad["cbp"], cancel["stack"]
    upper = pad["inv"]["upper"]["vss"]
    d.wire("m4", "vss", 0, upper[1], upper[0] + 5, upper[3])
    d.via4_patch("vss", (0, upper[1], SUPPLY, upper[3]))
    d.wire("m4", "vss", 0, 0, lower["vss"][0] + 5, SUPPLY)
    d.wire("m4", "vdd", 3600, lower["vdd"][1], lower["vdd"][0] + 5, lower["vdd"][3])
    d.via4_patch("vss", (0, 0, SUPPLY, SUPPLY))
    d.via4_patch("vdd", (3600, lower["vdd"][1], 3600 + SUPPLY, lower["vdd"][3]))

    level = cbp["bottom"][3] + 1000
    m3l = m3_level(d, 6000, level)
    lane = cbp["bottom"][2] + 1400
    _, height = mim_size("cvc", 1)
    cvc = d.mim(lane + 1550, level - 3500 - height, MIM["cvc"], 1, "vc", "vss")
    centre = cvc["bottom"][2] + 1400
    vc_x = centre + 700
    rvc = d.res_high(RES["rvc"], centre - nm(RES["rvc"]["w"]) // 2, level - 2000 - nm(RES["rvc"]["l"]), "ib_cas", "vc")
    d.wire("m3", "vc", rvc[1][1] - 200, rvc[1][2] - 300, vc_x + 200, rvc[1][2] + 300)
    casc = cascode_level(d, cvc["bottom"][0] - 400, level, [rvc[0]], rvc[0][1] + 300)

    # the servo over M3's level, vr3 up from rs's end of its bus
    x = m3l["vr3"][2] - LINE - 100
    loop = servo(d, 6000, m3l["top"] + BUS_GAP, x)
    vr3 = loop["vr3"]
    d.wire("m3", "vr3", x, m3l["vr3"][1], x + LINE, vr3[3])
    d.via3_patch("vr3", (x, m3l["vr3"][1], x + LINE, m3l["vr3"][3]))
    d.via3_patch("vr3", (x, vr3[1], x + LINE, vr3[3]))
    d.wire("m5", "vss", 0, 0, SUPPLY, loop["vss"][3])
    d.wire("m5", "vdd", 3600, lower["vdd"][1], 3600 + SUPPLY, loop["vdd"][3])
    d.via4_patch("vss", (0, loop["vss"][1], SUPPLY, loop["vss"][3]))
    d.via4_patch("vdd", (3600, loop["vdd"][1], 3600 + SUPPLY, loop["vdd"][3]))
    d.wire("m4", "vss", 0, m3l["vss"][1], m3l["vss"][0] + 5, m3l["vss"][3])
    d.via4_patch("vss", (0, m3l["vss"][1], SUPPLY, m3l["vss"][3]))
    d.wire("m4", "vdd", 3600, m3l["vdd"][1], m3l["vdd"][0] + 5, m3l["vdd"][3])
    d.via4_patch("vdd", (3600, m3l["vdd"][1], 3600 + SUPPLY, m3l["vdd"][3]))
    d.wire("m4", "vss", m3l["vss"][2] - 5, m3l["vss"][1], casc["vss"][0] + 5, m3l["vss"][3])

    # vc from the stack's corner up cb2's left side; cvc's plates onto vc and vss
    vc_pad = rect(cancel["array"]["nets"], "vc", "m2")
    d.box("m2", vc_pad[0], vc_pad[1], vc_pad[2], stack[3] + 1600)
    d.via2_patch("vc", (vc_pad[0], stack[3] + 600, vc_pad[2], stack[3] + 1600))
    d.wire("m3", "vc", vc_x - 200, stack[3] + 600, vc_pad[2], stack[3] + 1600)
    d.wire("m3", "vc", vc_x - 200, stack[3] + 600, vc_x + 200, cvc["top"][1] + 4000)
    d.wire("m4", "vc", cvc["top"][2] - 1000, cvc["top"][1] + 2000, vc_x + 400, cvc["top"][1] + 4000)
    d.via3_patch("vc", (vc_x - 200, cvc["top"][1] + 2000, vc_x + 400, cvc["top"][1] + 4000))
    x = cvc["bottom"][0] + 1300
    while not d.free("m3", "vss", (x, cvc["bottom"][3] - 500, x + 1000, casc["vss"][3])):
        x += 100
    d.wire("m3", "vss", x, cvc["bottom"][3] - 500, x + 1000, casc["vss"][3])
    d.via3_patch("vss", (x, casc["vss"][1], x + 1000, casc["vss"][3]))

    # ib_m3 from rb3's top head between the couplings to M3's level
    rb3 = pad["rb3"]
    d.wire("m3", "ib_m3", lane - 200, rb3[0][2] - 300, rb3[0][1] + 200, rb3[0][2] + 300)
    d.wire("m3", "ib_m3", lane - 200, rb3[0][2] - 300, lane + 200, m3l["ib_m3"][3])
    d.wire("m4", "ib_m3", m3l["ib_m3"][2] - 5, m3l["ib_m3"][1], lane + 200, m3l["ib_m3"][3])
    d.via3_patch("ib_m3", (lane - 200, m3l["ib_m3"][1], lane + 400, m3l["ib_m3"][3]))
    return dict(m3l=m3l, casc=casc, servo=loop)


def main():
    d = Drawing("abaxo_core")
    pad = input_side(d)
    cancel = cancel_path(d, pad)
    output = output_side(d, cancel)
    bias = bias_levels(d, pad, cancel)
    servo_lines(d, {"sn": cancel["s"]["sn"], "vb4": output["vb4"]}, bias["servo"])

    lower = pad["inv"]["lower"]
    d.label("in", 300, centred(pad["inv"]["upper"]["in"])[1])
    d.label("vss", centred(cancel["rail"])[0], SUPPLY // 2)
    d.label("vdd", *centred(lower["vdd"]))
    d.label("out", *centred(output["buf"]["lower"]["out"]))
    d.label("ib_inv", *centred(lower["ib_inv"]))
    d.label("ib_pu", *centred(bias["servo"]["ib_pu"]))
    d.label("ib_buf", *centred(output["buf"]["lower"]["ib_buf"]))
    d.label("ib_m3", *centred(bias["m3l"]["ib_m3"]))
    d.label("ib_cas", *centred(bias["casc"]["ib_cas"]))
    d.label("ib_m2", *centred(cancel["ib_pad"]), "m3label")

    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/abaxo_core.gds"
    d.write(path)
    print_budget(d.report, GM)
    print_stack_budget(cancel["array"]["budget"])
    print("wrote %s" % path)


if __name__ == "__main__":
    main()
