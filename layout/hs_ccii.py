import gdstk

from layout import kit
from layout.kit import centre_x, gate_contact, net_name as name, square
from layout.rows import Mos, activ_width as width, join, to_rail

# Metal1 carries the devices, their gate bars and the rails, Metal2 runs vertically from a strip or
# a gate bar to a Metal3 level, Metal3 runs horizontally and Metal4 joins levels vertically. Where
# Metal2 stubs come into a channel from both sides, the levels are ordered so that no two stubs of
# different nets share a column.
WIRE = 0.39  # Metal2 to Metal4, as wide as a via pad so that no pad leaves a notch
TIE = 0.55  # Activ gap from a device to its tie
ENCLOSURE = 0.62  # NWell rules inside ThickGateOx
WELL_SPACE = 1.8

# COLUMNS
# x of the Metal4 risers from the bias channel and of the pair's gate lines (Metal2)
COLUMNS = {
    "VDD_left": -16.3, "IB": -15.5, "Z": -15.3, "pair_cascode": -13.0, "ncascode": -12.0,
    "mirror": 0.0, "sense": 15.3,
    "pcascode": 16.4, "X": 17.2, "gate_n": 18.0, "gate_p": 18.8, "ncascode_out": 19.6,
    "float_n_low": 70.6, "float_p_high": 71.4, "VDD_right": 72.2,
}
EDGE = -17.0  # left edge, where IB, EN and ENB leave
RIGHT = 72.4  # right edge of the rails and the thick oxide
W_TAP = 43.515  # left end of the W level; Metal4 stays free under the port for the wire to R2

# PAIR
# D strips of the pair rows, A for XMP1 (pair_x, gate sense), B for XMP2 (pair_z, gate Z). The
# second row is the complement of the first, which puts both centroids at the array centre. The
# fingers are 6.34 um, half the schematic's, so that each half has nine drain strips in each row.
ROW_PLAN = "ABBA" * 4 + "AB"

# MIRROR
# Drain strips of the mirror row, A for XMN1 (mirror_x), B for XMN2 (mirror_z).
MIRROR_PLAN = "BAABBAAB"


def wire(cell, metal, x0, y0, x1, y1):
    return kit.wire(cell, metal, x0, y0, x1, y1, WIRE)


def stack(cell, x, y, bottom="Metal1", top="Metal4"):
    return kit.via(cell, bottom, top, square(x, y))


def drop(cell, strip, y):
    """Strip towards the level at y: a Via1 near the strip's end on that side and Metal2."""
    x = centre_x(strip)
    middle = (strip[1] + strip[3]) / 2
    start = min(strip[1] + 0.2, middle) if y < middle else max(strip[3] - 0.2, middle)
    kit.via(cell, "Metal1", "Metal2", square(x, start))
    wire(cell, "Metal2", x, start, x, y)
    return x


def gate_drop(cell, point, y):
    """From a gate bar's Via1 on Metal2 towards the level at y."""
    x, start = point
    wire(cell, "Metal2", x, start, x, y)
    return x


def level(cell, y, stubs, taps=()):
    """Metal3 level at y over the stubs and taps, with a Via2 on each Metal2 stub. Stubs closer
    than 0.8 um are joined on Metal2 along the level, and a via closer than 0.45 um to the last
    one is left out, which keeps the Metal2 and Via2 spaces."""
    xs = sorted(set(round(x, 4) for x in stubs))
    last = None
    for index, x in enumerate(xs):
        if index and x - xs[index - 1] < 0.8:
            wire(cell, "Metal2", xs[index - 1], y, x, y)
        if last is None or x - last >= 0.45:
            kit.via(cell, "Metal2", "Metal3", square(x, y))
            last = x
    every = list(stubs) + list(taps)
    return wire(cell, "Metal3", min(every), y, max(every), y)


def riser(cell, x, y0, y1, vias=()):
    """Metal4 from y0 to y1 with a Via3 onto each Metal3 level in vias."""
    wire(cell, "Metal4", x, y0, x, y1)
    for y in vias:
        kit.via(cell, "Metal3", "Metal4", square(x, y))


# ERROR AMPLIFIER
def pair_row(cell, y, plan):
    """One row of the pair: 36 fingers of 6.34 um with its own gate contacts, sense fingers above
    the Activ and Z fingers below. Returns the row and its two gate bars."""
    row = Mos(cell, "pmos", 228.24, 0.4, 36, -width("pmos", 228.24, 0.4, 36) / 2, y, gate=None)
    for finger, gate in enumerate(row.fingers):
        gate_contact(cell, gate, above=plan[finger // 2] == "A")
    left, right = row.fingers[0][0], row.fingers[-1][2]
    top, bottom = row.activ[3], row.activ[1]
    sense = kit.rect(cell, "Metal1", left, top + 0.2, right, top + 0.46)
    z = kit.rect(cell, "Metal1", left, bottom - 0.46, right, bottom - 0.2)
    return row, sense, z


def amplifier(cell, rail):
    """XMT, the pair, its cascodes and the NMOS mirror, one above the other from the VSS rail."""
    points = {}

    # MIRROR
    # XMN1 (A) and XMN2 (B) in one row on a common source, drains B A A B B A A B.
    mirror_width = width("nmos", 90, 1, 16)
    y = rail[3] + TIE
    xmn = Mos(cell, "nmos", 90, 1, 16, -mirror_width / 2, y, gate="top")
    to_rail(cell, xmn.sources, rail)
    points["mirror_gate"] = (COLUMNS["mirror"], xmn.activ[3] + 0.35)
    stack(cell, *points["mirror_gate"])
    lower_z, lower_x = xmn.activ[3] + 1.1, xmn.activ[3] + 1.8

    # NMOS CASCODES
    # XMCN1 in two halves at the ends, XMCN2 between them. The halves' sources come down to
    # mirror_x, above mirror_z, so that no stub of XMCN2 crosses one of XMN1.
    whole, half = width("nmos", 32, 0.45, 8), width("nmos", 16, 0.45, 4)
    y = lower_x + 1.5
    xmcn2 = Mos(cell, "nmos", 32, 0.45, 8, -whole / 2, y)
    xmcn1 = [Mos(cell, "nmos", 16, 0.45, 4, x, y) for x in (-whole / 2 - 1.5 - half, whole / 2 + 1.5)]
    xmcn = [xmcn1[0], xmcn2, xmcn1[1]]
    join(cell, xmcn)
    points["ncascode"] = (COLUMNS["ncascode"], xmcn[0].extend_bar(COLUMNS["ncascode"]))
    stack(cell, *points["ncascode"])
    xs = [drop(cell, strip, lower_x) for strip, unit in zip(xmn.drains, MIRROR_PLAN) if unit == "A"]
    xs += [drop(cell, strip, lower_x) for device in xmcn1 for strip in device.sources]
    name(cell, "mirror_x", "Metal3", level(cell, lower_x, xs))
    xs = [drop(cell, strip, lower_z) for strip, unit in zip(xmn.drains, MIRROR_PLAN) if unit == "B"]
    xs += [drop(cell, strip, lower_z) for strip in xmcn2.sources]
    name(cell, "mirror_z", "Metal3", level(cell, lower_z, xs))

    # PMOS CASCODES, EACH IN A WELL ON ITS SOURCE
    # XMCP1 in two halves at the ends, each in its own well, XMCP2 between them.
    upper, gate_n_level = xmcn2.activ[3] + 0.975, xmcn2.activ[3] + 1.675
    whole, half = width("pmos", 126, 0.4, 12), width("pmos", 63, 0.4, 6)
    gap = WELL_SPACE + 2 * ENCLOSURE
    y = gate_n_level + 0.9
    xmcp2 = Mos(cell, "pmos", 126, 0.4, 12, -whole / 2, y)
    xmcp1 = [Mos(cell, "pmos", 63, 0.4, 6, x, y) for x in (-whole / 2 - gap - half, whole / 2 + gap)]
    xmcp = [xmcp1[0], xmcp2, xmcp1[1]]
    join(cell, xmcp)
    points["pair_cascode"] = (COLUMNS["pair_cascode"], xmcp[0].extend_bar(COLUMNS["pair_cascode"]))
    stack(cell, *points["pair_cascode"])
    ties = []
    for device in xmcp:
        activ = device.activ
        tie = kit.ntap(cell, activ[0], activ[3] + TIE, activ[2], activ[3] + TIE + 0.5, well=False)
        to_rail(cell, device.sources, tie)
        kit.rect(cell, "NWell", activ[0] - ENCLOSURE, activ[1] - ENCLOSURE, activ[2] + ENCLOSURE,
                 tie[3] + 0.05 + ENCLOSURE)
        ties.append(tie)
    xs = [drop(cell, strip, upper) for device in xmcp1 + xmcn1 for strip in device.drains]
    name(cell, "mirror", "Metal3", level(cell, upper, xs, taps=[COLUMNS["mirror"]]))
    xs = [drop(cell, strip, gate_n_level) for strip in xmcp2.drains + xmcn2.drains]
    name(cell, "gate_n", "Metal3", level(cell, gate_n_level, xs, taps=[COLUMNS["gate_n"]]))
    points["mirror_level"] = upper
    points["gate_n_level"] = gate_n_level

    # PAIR
    tie_top = ties[0][3] + 0.05
    pair_z_low, pair_x_low = tie_top + 0.6, tie_top + 1.3
    y = tie_top + ENCLOSURE + WELL_SPACE + ENCLOSURE
    complement = ROW_PLAN.translate(str.maketrans("AB", "BA"))
    lower_row, lower_sense, lower_z = pair_row(cell, y, complement)
    tail_y = lower_row.activ[3] + 0.95
    tail_tie = kit.ntap(cell, lower_row.activ[0], tail_y - 0.25, lower_row.activ[2], tail_y + 0.25,
                        well=False)
    upper_row, upper_sense, upper_z = pair_row(cell, tail_y + 0.95, ROW_PLAN)

    # sources to the tail tie between the rows
    tail_xs = []
    for row in (lower_row, upper_row):
        for strip in row.sources:
            x = centre_x(strip)
            start = strip[3] - 0.2 if row is lower_row else strip[1] + 0.2
            kit.via(cell, "Metal1", "Metal2", square(x, start))
            wire(cell, "Metal2", x, start, x, tail_y)
            tail_xs.append(x)
    for x in sorted(set(tail_xs)):
        stack(cell, x, tail_y, top="Metal3")
    level(cell, tail_y, [], taps=tail_xs)

    # drains of the lower row down, of the upper row up
    a_low = [drop(cell, strip, pair_x_low) for strip, unit in zip(lower_row.drains, complement)
             if unit == "A"]
    b_low = [drop(cell, strip, pair_z_low) for strip, unit in zip(lower_row.drains, complement)
             if unit == "B"]
    pair_top = upper_row.activ[3]
    pair_z_high, pair_x_high, tail_high = pair_top + 0.95, pair_top + 1.65, pair_top + 2.35
    a_high = [drop(cell, strip, pair_x_high) for strip, unit in zip(upper_row.drains, ROW_PLAN)
              if unit == "A"]
    b_high = [drop(cell, strip, pair_z_high) for strip, unit in zip(upper_row.drains, ROW_PLAN)
              if unit == "B"]

    # cascode sources rise in source columns of the lower row, where no drain stub runs
    free = [centre_x(strip) for strip in lower_row.sources]
    for device, target, xs in ((xmcp1[0], pair_x_low, a_low), (xmcp2, pair_z_low, b_low),
                               (xmcp1[1], pair_x_low, a_low)):
        activ = device.activ
        for x in [c for c in free if activ[0] + 1 < c < activ[2] - 1][::2]:
            kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(ties[0])[1]))
            wire(cell, "Metal2", x, kit.centre(ties[0])[1], x, target)
            xs.append(x)

    # drains and tail joined over the rows
    x_risers = (-12.0, -2.0, 8.0)
    z_risers = (-8.0, 2.0, 12.0)
    tail_risers = (-5.0, 5.0)
    name(cell, "pair_x", "Metal3", level(cell, pair_x_low, a_low, taps=x_risers))
    name(cell, "pair_z", "Metal3", level(cell, pair_z_low, b_low, taps=z_risers))
    level(cell, pair_x_high, a_high, taps=x_risers)
    level(cell, pair_z_high, b_high, taps=z_risers)
    for x in x_risers:
        riser(cell, x, pair_x_low, pair_x_high, (pair_x_low, pair_x_high))
    for x in z_risers:
        riser(cell, x, pair_z_low, pair_z_high, (pair_z_low, pair_z_high))
    for x in tail_risers:
        riser(cell, x, tail_y, tail_high, (tail_y, tail_high))

    # gates: sense on the right, Z on the left
    for net, bars in (("sense", (lower_sense, upper_sense)), ("Z", (lower_z, upper_z))):
        x = COLUMNS[net]
        for bar in bars:
            kit.rect(cell, "Metal1", min(bar[0], x - 0.15), bar[1], max(bar[2], x + 0.15), bar[3])
            kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(bar)[1]))
        points[net] = wire(cell, "Metal2", x, kit.centre(bars[0])[1], x, kit.centre(bars[1])[1])
    name(cell, "sense", "Metal2", points["sense"])

    # tail well
    kit.rect(cell, "NWell", lower_row.activ[0] - ENCLOSURE, lower_row.activ[1] - ENCLOSURE,
             lower_row.activ[2] + ENCLOSURE, pair_top + ENCLOSURE)
    name(cell, "tail", "Metal1", tail_tie)

    # TAIL SOURCE
    y = pair_top + ENCLOSURE + WELL_SPACE + ENCLOSURE
    xmt = Mos(cell, "pmos", 215, 1, 20, -width("pmos", 215, 1, 20) / 2, y)
    xs = [drop(cell, strip, tail_high) for strip in xmt.drains]
    level(cell, tail_high, xs, taps=tail_risers)
    points["IB"] = (COLUMNS["IB"], xmt.extend_bar(COLUMNS["IB"]))
    stack(cell, *points["IB"])
    activ = xmt.activ
    vdd = kit.ntap(cell, activ[0], activ[3] + TIE, activ[2], activ[3] + TIE + 0.5, well=False)
    to_rail(cell, xmt.sources, vdd)
    kit.rect(cell, "NWell", activ[0] - ENCLOSURE, activ[1] - ENCLOSURE, activ[2] + ENCLOSURE,
             vdd[3] + 0.05 + ENCLOSURE)
    kit.rect(cell, "Metal1", COLUMNS["VDD_left"] - 0.2, vdd[1], vdd[2], vdd[3])
    points["vdd"] = vdd
    points["top"] = vdd[3] + 0.05 + ENCLOSURE
    return points


# OUTPUT STAGE AND W COPY
def output(cell, rail, left=20.6):
    """XMNO/XMNOW interdigitated A B B A and XMPO/XMPOW A B B A A B B A, each row between two
    dummy fingers, the cascode pairs side by side between them, and the class-AB replicas XMRN1
    and XMRP1 beside the rows they copy."""
    points = {}

    # LOW SIDE
    # The dummies' gate contacts face the rail, so the row stands 0.1 um further off it (Cnt.e).
    y = rail[3] + TIE + 0.1
    xmno = Mos(cell, "nmos", 36, 4, 8, left, y, gate="top", dummies=True)
    to_rail(cell, xmno.sources, rail)
    xmno.tie_dummies(rail)
    centre = (xmno.activ[0] + xmno.activ[2]) / 2
    xmrn1 = Mos(cell, "nmos", 2.24, 4, 1, xmno.activ[2] + 0.6, y, gate="top")
    xmrn1.diode()
    to_rail(cell, xmrn1.sources, rail)
    for device, net in ((xmno, "gate_n"), (xmrn1, "float_n_low")):
        points[net] = (COLUMNS[net], device.extend_bar(COLUMNS[net]))
        stack(cell, *points[net])

    # LOW CASCODES
    nx_y, nw_y = xmno.activ[3] + 1.1, xmno.activ[3] + 1.8
    low_width = width("nmos", 4.5, 0.45, 1)
    x0 = centre - low_width - 0.45
    xmnc = [Mos(cell, "nmos", 4.5, 0.45, 1, x, nw_y + 0.85) for x in (x0, x0 + low_width + 0.9)]
    join(cell, xmnc)
    points["ncascode_out"] = (COLUMNS["ncascode_out"], xmnc[0].extend_bar(COLUMNS["ncascode_out"]))
    stack(cell, *points["ncascode_out"])
    nx = [drop(cell, strip, nx_y) for strip, unit in zip(xmno.drains, "ABBA") if unit == "A"]
    nw = [drop(cell, strip, nw_y) for strip, unit in zip(xmno.drains, "ABBA") if unit == "B"]
    nx.append(drop(cell, xmnc[0].sources[0], nx_y))
    nw.append(drop(cell, xmnc[1].sources[0], nw_y))
    name(cell, "source_nx", "Metal3", level(cell, nx_y, nx))
    name(cell, "source_nw", "Metal3", level(cell, nw_y, nw))

    # HIGH CASCODES
    out_y = xmnc[0].activ[3] + 0.85
    high_width = width("pmos", 18, 0.4, 4)
    x0 = centre - high_width - 0.4
    xmpc = [Mos(cell, "pmos", 18, 0.4, 4, x, out_y + 0.65) for x in (x0, x0 + high_width + 0.8)]
    join(cell, xmpc)
    points["pcascode"] = (COLUMNS["pcascode"], xmpc[0].extend_bar(COLUMNS["pcascode"]))
    stack(cell, *points["pcascode"])
    x_xs = [drop(cell, strip, out_y) for strip in xmpc[0].drains + xmnc[0].drains]
    w_xs = [drop(cell, strip, out_y) for strip in xmpc[1].drains + xmnc[1].drains]
    x_level = level(cell, out_y, x_xs, taps=[COLUMNS["X"]])
    w_level = level(cell, out_y, w_xs, taps=[W_TAP])
    points["X"] = (COLUMNS["X"], out_y)
    points["W"] = (w_level[0], w_level[1], w_level[0] + 0.5, w_level[3])
    name(cell, "X", "Metal3", x_level)
    source_bars = []
    for device in xmpc:
        top = device.activ[3]
        bar = kit.rect(cell, "Metal1", device.sources[0][0], top + 0.2, device.sources[-1][2],
                       top + 0.5)
        to_rail(cell, device.sources, bar)
        source_bars.append(bar)

    # HIGH SIDE
    px_y, pw_y = xmpc[0].activ[3] + 1.1, xmpc[0].activ[3] + 1.8
    row_width = width("pmos", 54, 1.6, 18)
    xmpo = Mos(cell, "pmos", 48, 1.6, 16, centre - row_width / 2, pw_y + 0.9, dummies=True)
    xmrp1 = Mos(cell, "pmos", 3, 1.6, 1, xmpo.activ[2] + 0.8, pw_y + 0.9)
    xmrp1.diode()
    for device, net in ((xmpo, "gate_p"), (xmrp1, "float_p_high")):
        points[net] = (COLUMNS[net], device.extend_bar(COLUMNS[net]))
        stack(cell, *points[net])
    px = [drop(cell, strip, px_y) for strip, unit in zip(xmpo.drains, "ABBAABBA") if unit == "A"]
    pw = [drop(cell, strip, pw_y) for strip, unit in zip(xmpo.drains, "ABBAABBA") if unit == "B"]

    # each cascode's source rises in its own source column farthest from XMPO's drain stubs
    for device, bar, target, xs in ((xmpc[0], source_bars[0], px_y, px),
                                    (xmpc[1], source_bars[1], pw_y, pw)):
        x = max((centre_x(s) for s in device.sources),
                key=lambda c: min(abs(c - centre_x(d)) for d in xmpo.drains))
        kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(bar)[1]))
        wire(cell, "Metal2", x, kit.centre(bar)[1], x, target)
        xs.append(x)
    name(cell, "source_px", "Metal3", level(cell, px_y, px))
    name(cell, "source_pw", "Metal3", level(cell, pw_y, pw))

    # VDD RAIL AND WELL
    top = xmpo.activ[3]
    left = min(xmpc[0].activ[0], xmpo.activ[0])
    vdd = kit.ntap(cell, left, top + TIE, xmrp1.activ[2], top + TIE + 0.5, well=False)
    to_rail(cell, xmpo.sources + xmrp1.sources, vdd)
    xmpo.tie_dummies(vdd)
    kit.rect(cell, "Metal1", vdd[0], vdd[1], COLUMNS["VDD_right"] + 0.15, vdd[3])
    kit.rect(cell, "NWell", left - ENCLOSURE, xmpc[0].activ[1] - ENCLOSURE,
             xmrp1.activ[2] + ENCLOSURE, vdd[3] + 0.05 + ENCLOSURE)
    points["vdd"] = (COLUMNS["VDD_right"], kit.centre(vdd)[1])
    stack(cell, *points["vdd"])
    points["top"] = vdd[3] + 0.05 + ENCLOSURE
    return points


# BIAS AND CLASS-AB CONTROL
# A row of NMOS under the VSS rail and a row of PMOS above a VDD rail, with a channel between them.
# Each current source stands under the device it feeds, so the stubs of a net keep to its own
# columns. Levels count down from the NMOS row: ENB first, as only NMOS gates reach it, IB and EN
# last, as only PMOS gates do, and gate_n above gate_p because the floating pair's stubs cross.
LEVELS = {
    "ENB": 0,
    "pair_cascode": 1, "mirror": 1, "ncascode_out": 1, "float_p": 1, "float_n": 1,
    "ncascode": 2, "nbias": 2, "float_p_high": 2,
    "gate_n": 3,
    "gate_p": 4,
    "pcascode": 5, "float_n_low": 5,
    "IB": 6,
    "EN": 7,
}

# name, kind, w, l, ng, x, drain, source, gate
BIAS_ROWS = [
    ("XSB", "pmos", 0.5, 0.4, 1, -16.0, "IB", "VDD", "EN"),
    ("XMB", "pmos", 13, 1, 4, -14.32, "IB", "VDD", "IB"),
    ("XSPA", "nmos", 0.5, 0.45, 1, -7.7, "pair_cascode", "VSS", "ENB"),
    ("XMDC", "nmos", 1.5, 4, 1, -5.97, "pair_cascode", "VSS", "pair_cascode"),
    ("XMBC", "pmos", 3.9, 1, 1, -5.0, "pair_cascode", "VDD", "IB"),
    ("XSNC", "nmos", 0.5, 0.45, 1, -0.7, "ncascode", "VSS", "ENB"),
    ("XMDN", "nmos", 1.35, 4, 1, 1.03, "ncascode", "VSS", "ncascode"),
    ("XMBN2", "pmos", 3.9, 1, 1, 2.0, "ncascode", "VDD", "IB"),
    ("XSM", "nmos", 0.5, 0.45, 1, 6.3, "mirror", "VSS", "ENB"),
    ("XSNO", "nmos", 0.5, 0.45, 1, 8.4, "ncascode_out", "VSS", "ENB"),
    ("XMDO", "nmos", 0.49, 12, 1, 10.13, "ncascode_out", "VSS", "ncascode_out"),
    ("XMBN3", "pmos", 3.9, 1, 1, 11.4, "ncascode_out", "VDD", "IB"),
    ("XSNB", "nmos", 0.5, 0.45, 1, 23.6, "nbias", "VSS", "ENB"),
    ("XMNB", "nmos", 8.4, 4, 2, 25.33, "nbias", "VSS", "nbias"),
    ("XMBN", "pmos", 6.5, 1, 2, 28.0, "nbias", "VDD", "IB"),
    ("XMBP", "nmos", 5, 4, 1, 35.0, "pcascode", "VSS", "nbias"),
    ("XMDP", "pmos", 2.1, 12, 1, 31.66, "pcascode", "VDD", "pcascode"),
    ("XSPC", "pmos", 0.5, 0.4, 1, 44.94, "pcascode", "VDD", "EN"),
    ("XMBFP", "nmos", 5, 4, 1, 42.0, "float_p", "VSS", "nbias"),
    ("XSFP", "pmos", 0.5, 0.4, 1, 46.66, "float_p", "VDD", "EN"),
    ("XMRP2", "pmos", 1.8, 2, 1, 48.34, "float_p", "float_p_high", "float_p"),
    ("XMFK", "nmos", 10, 4, 2, 47.3, "gate_n", "VSS", "nbias"),
    ("XSGN", "nmos", 0.5, 0.45, 1, 56.96, "gate_n", "VSS", "ENB"),
    ("XMFN", "nmos", 0.5, 4, 1, 58.69, "gate_p", "gate_n", "float_n"),
    ("XMFP", "pmos", 1.8, 2, 1, 51.62, "gate_n", "gate_p", "float_p"),
    ("XSGP", "pmos", 0.5, 0.4, 1, 54.9, "gate_p", "VDD", "EN"),
    ("XMFS", "pmos", 7.8, 1, 2, 56.58, "gate_p", "VDD", "IB"),
    ("XMRN2", "nmos", 0.5, 4, 1, 63.97, "float_n", "float_n_low", "float_n"),
    ("XSFN", "nmos", 0.5, 0.45, 1, 69.25, "float_n", "VSS", "ENB"),
    ("XMBFN", "pmos", 3.9, 1, 1, 65.5, "float_n", "VDD", "IB"),
]


def bias(cell, rail):
    """The bias branches, the floating pair and the clamps. Returns each net's level height, the
    stubs on each level and the VDD rail."""
    nmos_bottom = rail[1] - TIE - 5.0
    heights = {net: nmos_bottom - 1.1 - 0.7 * index for net, index in LEVELS.items()}
    pmos_top = heights["EN"] - 0.9
    spans = {net: [] for net in LEVELS}
    devices = {}
    for label, kind, w, l, ng, x, drain, source, gate in BIAS_ROWS:
        if kind == "nmos":
            device = Mos(cell, kind, w, l, ng, x, nmos_bottom, gate="bottom")
        else:
            device = Mos(cell, kind, w, l, ng, x, 0, gate="top", top=pmos_top)
        devices[label] = device
        if drain == gate:
            device.diode()
        spans[drain] += [drop(cell, strip, heights[drain]) for strip in device.drains]
        if source in LEVELS:
            spans[source] += [drop(cell, strip, heights[source]) for strip in device.sources]
        if gate in ("EN", "ENB"):
            point = device.gate_point(centre_x(device.sources[0]))
            spans[gate].append(gate_drop(cell, point, heights[gate]))
        elif gate == "IB" and drain != gate:
            spans[gate].append(gate_drop(cell, device.gate_point(), heights[gate]))

    # SHARED GATE BARS
    for members in (("XMNB", "XMBP", "XMBFP", "XMFK"), ("XMFN", "XMRN2"), ("XMRP2", "XMFP")):
        join(cell, [devices[label] for label in members])
    name(cell, "nbias", "Metal1", devices["XMNB"].bar)
    name(cell, "float_n", "Metal1", devices["XMRN2"].bar)
    name(cell, "float_p", "Metal1", devices["XMRP2"].bar)

    # RAILS
    pmos = [d for d in devices.values() if d.side == "top"]
    pmos_bottom = min(d.activ[1] for d in pmos)
    left = min(d.activ[0] for d in pmos)
    right = max(d.activ[2] for d in pmos)
    vdd = kit.ntap(cell, left, pmos_bottom - TIE - 0.5, right, pmos_bottom - TIE, well=False)
    kit.rect(cell, "Metal1", COLUMNS["VDD_left"] - 0.2, vdd[1], RIGHT, vdd[3])
    for label, *_, source, gate in BIAS_ROWS:
        if source in ("VDD", "VSS"):
            to_rail(cell, devices[label].sources, vdd if source == "VDD" else rail)
    kit.rect(cell, "NWell", left - ENCLOSURE, vdd[1] - 0.05 - ENCLOSURE, right + ENCLOSURE,
             pmos_top + ENCLOSURE)

    # The PMOS stand closer than pSD.b allows between their own implants, so one pSD covers the row.
    kit.rect(cell, "pSD", left - 0.18, pmos_bottom - 0.4, right + 0.18, pmos_top + 0.4)
    return heights, spans, vdd


# PASSIVES
def passives(cell, rail):
    """XRS between the sense line and X, XCAB above the output stage, XCC and XRC beside it."""
    points = {}

    # SENSE RESISTOR
    low, high = kit.rppd(2, 1).place(cell, (16.2, 40.0))["ends"]
    kit.rect(cell, "Metal1", COLUMNS["sense"] - 0.15, high[1], high[2], high[3])
    kit.via(cell, "Metal1", "Metal2", square(COLUMNS["sense"], kit.centre(high)[1]))
    points["X"] = (COLUMNS["X"], kit.centre(low)[1])
    stack(cell, *points["X"])

    # GATE LINK
    # gate_p reaches the top plate through a TopMetal1 tab over its own Metal5 island below the
    # bottom plate, which is gate_n.
    link = kit.cmim(48, 48).place(cell, (19.8, 26.8))
    plate = link["bottom"][0]
    points["gate_n"] = (COLUMNS["gate_n"], plate[1] + 0.5)
    kit.via(cell, "Metal4", "Metal5", square(*points["gate_n"]))
    kit.rect(cell, "Metal5", COLUMNS["gate_n"] - WIRE / 2, plate[1] + 0.1, plate[0] + 0.3,
             plate[1] + 0.9)
    points["gate_p"] = (COLUMNS["gate_p"], plate[1] - 1.7)
    island = (link["top"][0][0] + 0.82, points["gate_p"][1])
    wire(cell, "Metal4", COLUMNS["gate_p"], island[1], island[0], island[1])
    kit.via(cell, "Metal4", "TopMetal1", square(*island, half=0.35))
    kit.rect(cell, "TopMetal1", link["top"][0][0], island[1] - 0.82, link["top"][0][0] + 1.64,
             link["top"][0][1] + 1.0)
    name(cell, "gate_p", "TopMetal1", link["top"][0])

    # COMPENSATION
    # XCC's bottom plate sits on the VSS rail over the output stage. XRC lies on its side above
    # the stage, its left end under XCAB's bottom plate (gate_n) and its right end clear of both
    # plates, where comp rises to a TopMetal1 tab down onto XCC's top plate, far enough right of
    # XCAB's top plate for TM1.b.
    hold = kit.cmim(24, 24).place(cell, (47.2, rail[3] + 0.05))
    plate = hold["bottom"][0]
    for index in range(9):
        x = plate[0] + 1.0 + index * (plate[2] - plate[0] - 2.0) / 8
        if min(abs(x - COLUMNS[net]) for net in ("float_n_low", "float_p_high", "VDD_right")) > 0.8:
            kit.via(cell, "Metal1", "Metal5", square(x, kit.centre(rail)[1]))
    gate_end, comp_end = sorted(kit.rppd(1, 6).place(cell, (70.0, 27.0), rotation=90)["ends"])
    kit.via(cell, "Metal1", "Metal5", square(*kit.centre(gate_end)))
    comp = kit.centre(comp_end)
    kit.via(cell, "Metal1", "TopMetal1", square(*comp, half=0.35))
    kit.rect(cell, "TopMetal1", comp[0] - 0.82, hold["top"][0][3] - 0.6, comp[0] + 0.82, comp[1] + 0.82)
    name(cell, "comp", "TopMetal1", hold["top"][0])
    return points


# CELL
def draw():
    cell = gdstk.Cell("hs_ccii")
    rail = kit.ptap(cell, COLUMNS["VDD_left"] - 0.2, 0.0, 72.0, 0.6)
    upper_left = amplifier(cell, rail)
    lower_right = output(cell, rail)
    plates = passives(cell, rail)
    heights, spans, vdd = bias(cell, rail)

    # RISERS FROM THE BIAS CHANNEL
    # net: top of the riser and the levels it meets on the way
    tops = {
        "IB": (upper_left["IB"][1], ()),
        "pair_cascode": (upper_left["pair_cascode"][1], ()),
        "ncascode": (upper_left["ncascode"][1], ()),
        "mirror": (upper_left["mirror_level"], (upper_left["mirror_level"],)),
        "pcascode": (lower_right["pcascode"][1], ()),
        "gate_n": (plates["gate_n"][1], (upper_left["gate_n_level"],)),
        "gate_p": (plates["gate_p"][1], ()),
        "ncascode_out": (lower_right["ncascode_out"][1], ()),
        "float_n_low": (lower_right["float_n_low"][1], ()),
        "float_p_high": (lower_right["float_p_high"][1], ()),
    }
    for net, (top, vias) in tops.items():
        riser(cell, COLUMNS[net], heights[net], top, (heights[net],) + vias)
    for net, y in heights.items():
        taps = [COLUMNS[net]] if net in tops else []
        if net in ("IB", "EN", "ENB"):
            taps.append(EDGE)
        box = level(cell, y, spans[net], taps=taps)
        name(cell, net, "Metal3", box)
        if net in ("IB", "EN", "ENB"):
            kit.port(cell, net, "Metal3", (EDGE - WIRE / 2, box[1], EDGE + 0.5, box[3]))

    # VDD AND X
    for x, top in ((COLUMNS["VDD_left"], kit.centre(upper_left["vdd"])[1]),
                   (COLUMNS["VDD_right"], lower_right["vdd"][1])):
        riser(cell, x, kit.centre(vdd)[1], top)
        stack(cell, x, kit.centre(vdd)[1])
    stack(cell, COLUMNS["VDD_left"], kit.centre(upper_left["vdd"])[1])
    riser(cell, COLUMNS["X"], lower_right["X"][1], plates["X"][1], (lower_right["X"][1],))

    # THICK GATE OXIDE OVER EVERY DEVICE AND TIE
    kit.rect(cell, "ThickGateOx", EDGE, vdd[1] - 1.0, RIGHT, rail[3] + 0.35)
    kit.rect(cell, "ThickGateOx", EDGE, rail[1], 15.7, upper_left["top"] + 0.3)
    kit.rect(cell, "ThickGateOx", 15.7, rail[1], RIGHT, lower_right["top"] + 0.05)

    # PORTS
    x = COLUMNS["X"]
    kit.port(cell, "VDD", "Metal1", vdd)
    kit.port(cell, "VSS", "Metal1", rail)
    kit.port(cell, "Z", "Metal2", upper_left["Z"])
    kit.port(cell, "X", "Metal3", (x - 0.15, lower_right["X"][1] - WIRE / 2, x + 0.45,
                                   lower_right["X"][1] + WIRE / 2))
    kit.port(cell, "W", "Metal3", lower_right["W"])
    return cell
