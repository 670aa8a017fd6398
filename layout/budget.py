# series resistance of the kit (Magic's tech file)
POLY_SQ = 48.2
LI_SQ = 12.8
MET1_SQ = 0.125
MET3_SQ = 0.047
CUT_OHMS = {"licon": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}


def head_ohms(counts):
    """Resistance of one resistor head: each layer's cuts in parallel, the layers in series."""
    missing = [layer for layer in CUT_OHMS if not counts.get(layer)]
    if missing:
        raise ValueError("head without %s" % ", ".join(missing))
    unknown = set(counts) - set(CUT_OHMS)
    if unknown:
        raise ValueError("no resistance for %s" % ", ".join(sorted(unknown)))
    return sum(CUT_OHMS[layer] / count for layer, count in counts.items())


def head_share(body, heads):
    """Both heads as a fraction of the body."""
    if body <= 0:
        raise ValueError("body of %r ohm" % body)
    return sum(head_ohms(counts) for counts in heads) / body


def gate_ohms(finger, length, fingers, licons, rail_length, rail_width, feeds):
    """Gate of fingers contacted at both ends: the poly, the poly contacts and the m1 rails fed at feeds points."""
    poly = POLY_SQ * finger / length / 12 / fingers
    contacts = CUT_OHMS["licon"] / licons
    rails = MET1_SQ * rail_length / feeds / rail_width / 12 / feeds / 2
    return poly, contacts, rails
