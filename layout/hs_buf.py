from collections import defaultdict

import gdstk

from layout import kit
from layout.kit import centre_x, gate_contact, net_name as name, square
from layout.rows import Mos, activ_width as width, join, to_rail

# The capacitors stand below the VSS rail, their bottom plates tied to it, and the transistors above it:
# the NMOS row on the rail, channel A, the PMOS wells, channel B and the VDD row under the VDD rail.
# Metal1 carries the devices and the rails, Metal2 runs vertically from a strip or a gate bar to a
# Metal3 level of its channel, and Metal4 joins the channels vertically. INP and OUT leave at the left
# edge, IB, EN and ENB at the right edge.
WIRE = 0.39  # Metal2 to Metal4, as wide as a via pad so that no pad leaves a notch
PITCH = 0.7  # Metal3 levels
TIE = 0.55  # Activ gap from a device to its tie
ENCLOSURE = 0.62  # NWell around Activ inside ThickGateOx
WELL_SPACE = 1.8
GAP = 1.0  # Activ gap between devices in a row
SPACE = 0.21  # Metal2 to Metal4 space

# PAIR
# D strips of the two pair rows, A for XMA (pair_a, gate INP) and B for XMF (pair_f, gate feedback). The
# second row is the complement of the first, so both centroids sit at the array centre. The fingers are
# 7.5 um, half the schematic's, in 40 fingers a row.
ROW_PLAN = "ABBA" * 5


class Wires:
    """Metal2 to Metal4 of the wiring with their nets, so that a short between two nets on those
    layers is found before the kit's DRC and LVS run."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = defaultdict(list)  # metal -> [(box, net)]

    def rect(self, metal, net, box):
        box = kit.rect(self.cell, metal, *box)
        self.shapes[metal].append((box, net))
        return box

    def wire(self, metal, net, x0, y0, x1, y1):
        half = WIRE / 2
        return self.rect(metal, net, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                                      max(y0, y1) + half))

    def stack(self, net, x, y, bottom="Metal1", top="Metal4"):
        """Via stack over a 0.3 um square; its pads on Metal2 to Metal4 are about 0.4 um."""
        pad = kit.via(self.cell, bottom, top, square(x, y))
        low, high = kit.METALS.index(bottom), kit.METALS.index(top)
        for metal in kit.METALS[max(low, 1):high + 1]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.shapes[metal].append((square(x, y, 0.2), net))
        return pad

    def check(self):
        """Fails on two nets closer than the metal space on Metal2, Metal3 or Metal4."""
        faults = []
        for metal, shapes in self.shapes.items():
            for index, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[index + 1:]:
                    if net_a == net_b:
                        continue
                    if (a[0] - SPACE < b[2] and b[0] - SPACE < a[2] and a[1] - SPACE < b[3]
                            and b[1] - SPACE < a[3]):
                        faults.append(f"{metal}: {net_a} {a} against {net_b} {b}")
        if faults:
            raise ValueError("wiring shorts:\n" + "\n".join(faults[:40]))


class Channel:
    """Metal3 levels between two rows. Stubs come in on Metal2 from a strip or a gate bar above or
    below; taps are places on a level that a riser or a port reaches without a stub."""

    def __init__(self, wires, base):
        self.wires = wires
        self.base = base
        self.stubs = defaultdict(list)  # net -> [(x, y of the Via1)]
        self.taps = defaultdict(list)
        self.heights = {}

    def strip(self, net, strip, toward):
        """A strip's Via1 near its end toward the channel ('up' or 'down')."""
        x = centre_x(strip)
        middle = (strip[1] + strip[3]) / 2
        y = max(strip[3] - 0.2, middle) if toward == "up" else min(strip[1] + 0.2, middle)
        kit.via(self.wires.cell, "Metal1", "Metal2", square(x, y))
        self.wires.shapes["Metal2"].append((square(x, y, 0.2), net))
        self.stubs[net].append((x, y))
        return x

    def gate(self, net, device, x=None):
        """A Via1 on a device's gate bar at x (a finger centre by default)."""
        if x is None:
            x = centre_x(device.fingers[0])
        y = device.extend_bar(x)
        kit.via(self.wires.cell, "Metal1", "Metal2", square(x, y))
        self.wires.shapes["Metal2"].append((square(x, y, 0.2), net))
        self.stubs[net].append((x, y))
        return x

    def at(self, net, x, y):
        """A Via1 at (x, y) on Metal1 drawn elsewhere: a tie or a resistor head."""
        kit.via(self.wires.cell, "Metal1", "Metal2", square(x, y))
        self.wires.shapes["Metal2"].append((square(x, y, 0.2), net))
        self.stubs[net].append((x, y))
        return x

    def tap(self, net, x):
        self.taps[net].append(x)

    def draw(self, order):
        """Levels from the base up; each entry of order is a net or a tuple of nets that share a
        height. Returns each net's height."""
        for index, entry in enumerate(order):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.heights[net] = self.base + index * PITCH
        for net, y in self.heights.items():
            xs = sorted({round(x, 4) for x, _ in self.stubs[net]})
            for x, start in self.stubs[net]:
                self.wires.wire("Metal2", net, x, start, x, y)
            last = None
            for index, x in enumerate(xs):
                if index and x - xs[index - 1] < 0.8:
                    self.wires.wire("Metal2", net, xs[index - 1], y, x, y)
                if last is None or x - last >= 0.45:
                    kit.via(self.wires.cell, "Metal2", "Metal3", square(x, y))
                    last = x
            every = xs + list(self.taps[net])
            if every:
                box = self.wires.wire("Metal3", net, min(every), y, max(every), y)
                name(self.wires.cell, net, "Metal3", box)
        return self.heights

    def top(self, order):
        return self.base + (len(order) - 1) * PITCH


def riser(wires, net, x, y0, y1, levels=()):
    """Metal4 from y0 to y1 with a Via3 onto each Metal3 level in levels."""
    wires.wire("Metal4", net, x, y0, x, y1)
    for y in levels:
        kit.via(wires.cell, "Metal3", "Metal4", square(x, y))


# NMOS ROW
# name, w, l, ng, drain, gate, source; left to right on the VSS rail, gates up. XMNS stands beside the
# fold sink XMK that it mirrors, XNA beside XNB, and the clamps beside the nets they hold.
NMOS = [
    ("XMK", 18.9, 1, 14, "fold", "sink_gate", "VSS"),
    ("XMNS", 1.35, 1, 1, "sink_feed", "sink_feed", "VSS"),
    ("XM3", 10, 0.45, 2, "shunt", "cascode_feed", "fold"),
    ("XSI", 4, 0.45, 1, "mirror", "EN", "pair_in"),
    ("XSO", 4, 0.45, 1, "drive", "EN", "pair_out"),
    ("XNB", 14.6, 3.5, 4, "drive", "mirror", "VSS"),
    ("XNA", 14.6, 3.5, 4, "mirror", "mirror", "VSS"),
    ("XQM", 1, 0.45, 1, "mirror", "ENB", "VSS"),
    ("XQK", 1, 0.45, 1, "sink_feed", "ENB", "VSS"),
    ("XNCB", 1, 2, 1, "cascode_gate", "sink_feed", "VSS"),
    ("XMNC", 1, 10, 1, "cascode_feed", "cascode_feed", "VSS"),
    ("XQC", 1, 0.45, 1, "cascode_feed", "ENB", "VSS"),
]

# VDD ROW
# Under the VDD rail, gates down: the shunt pair XM2/XMD, then XMT/XMB/XMPS/XMPC side by side above the pair.
# XMD is drawn as two 4.5 um fingers to keep the row's height.
PMOS = [
    ("XM2", 30, 0.4, 6, "OUT", "shunt_gate", 1.5),
    ("XMD", 9, 0.4, 2, "shunt", "shunt", None),
    ("XQS", 1, 0.4, 1, "shunt", "EN", None),
    ("XQD", 1, 0.4, 1, "drive", "EN", None),
    ("XMT", 115, 1, 23, "tail", "IB", 30.6),
    ("XMB", 20, 1, 4, "IB", "IB", None),
    ("XMPS", 5, 1, 1, "sink_feed", "IB", None),
    ("XMPC", 2.5, 1, 1, "cascode_feed", "IB", None),
    ("XQB", 1, 0.4, 1, "IB", "EN", None),
]

# CHANNELS
# Levels from the bottom. A net that a stub reaches from above stands higher than every net whose stub
# comes up from below at the same place, so that no two stubs of different nets overlap.
CHANNEL_A = [("fold", "ENB"), "sink_gate", ("shunt", "mirror"), "EN", "sink_feed", "cascode_feed",
             "drive", "cascode_gate", "pair_in", "pair_out", "pair_f", "pair_a"]
CHANNEL_B = [("pair_f", "OUT"), ("pair_a", "shunt_gate"), ("shunt", "sink_feed"),
             ("drive", "cascode_feed"), "tail", "EN", "IB"]

# RISERS
# x of the Metal4 risers between the channels and down to the passives
RISERS = {"shunt": 14.6, "drive": 15.3, "EN": 16.0, "sink_feed": 72.7, "cascode_feed": 73.4}


def nmos_row(cell, channel, rail):
    """The NMOS on the VSS rail, gates up, their strips and gates into channel A."""
    devices = {}
    x = 1.0
    for label, w, l, ng, drain, gate, source in NMOS:
        device = Mos(cell, "nmos", w, l, ng, x, rail[3] + TIE, gate="top")
        devices[label] = device
        x = device.activ[2] + GAP
        if drain == gate:
            device.diode()
        for strip in device.drains:
            channel.strip(drain, strip, "up")
        if source == "VSS":
            to_rail(cell, device.sources, rail)
        else:
            for strip in device.sources:
                channel.strip(source, strip, "up")
    join(cell, [devices["XSI"], devices["XSO"]])
    join(cell, [devices["XNB"], devices["XNA"]])

    # gates: on a source strip where the sources go to the rail, else in the gap to the left
    channel.gate("sink_gate", devices["XMK"], centre_x(devices["XMK"].sources[5]))
    channel.gate("cascode_feed", devices["XM3"], devices["XM3"].activ[0] - 0.5)
    channel.gate("EN", devices["XSI"], devices["XSI"].activ[0] - 0.5)
    for label in ("XQM", "XQK", "XQC"):
        channel.gate("ENB", devices[label], centre_x(devices[label].sources[0]))
    channel.gate("sink_feed", devices["XNCB"], centre_x(devices["XNCB"].sources[0]))


def pair_row(cell, x, y, plan):
    """One row of the pair: 40 fingers of 7.5 um with their own gate contacts, INP fingers above
    the Activ and feedback fingers below. Returns the row and its two gate bars."""
    row = Mos(cell, "pmos", 300, 0.5, 40, x, y, gate=None)
    for finger, gate in enumerate(row.fingers):
        gate_contact(cell, gate, above=plan[finger // 2] == "A")
    left, right = row.fingers[0][0], row.fingers[-1][2]
    top, bottom = row.activ[3], row.activ[1]
    inp = kit.rect(cell, "Metal1", left, top + 0.2, right, top + 0.46)
    feedback = kit.rect(cell, "Metal1", left, bottom - 0.46, right, bottom - 0.2)
    return row, inp, feedback


def well(cell, devices, tie_top):
    """NWell around the devices up to a tie above them."""
    left = min(d.activ[0] for d in devices)
    right = max(d.activ[2] for d in devices)
    bottom = min(d.activ[1] for d in devices)
    kit.rect(cell, "NWell", left - ENCLOSURE, bottom - ENCLOSURE, right + ENCLOSURE,
             tie_top + 0.05 + ENCLOSURE)


def pmos_band(cell, wires, low, high, bottom):
    """XM1, the probe resistors, the pair cascodes and the pair, each group in its own well. Stubs
    go down into channel A (low) and up into channel B (high). Returns what the cell wires later."""

    # OUTPUT DEVICE, WELL ON OUT
    xm1 = Mos(cell, "pmos", 45, 0.4, 6, 1.5, bottom)
    for strip in xm1.drains:
        low.strip("fold", strip, "down")
    low.gate("drive", xm1, centre_x(xm1.sources[0]))
    activ = xm1.activ
    tie = kit.ntap(cell, activ[0], activ[3] + TIE, activ[2], activ[3] + TIE + 0.5, well=False)
    to_rail(cell, xm1.sources, tie)
    well(cell, [xm1], tie[3])
    high.at("OUT", centre_x(xm1.drains[0]), kit.centre(tie)[1])
    name(cell, "OUT", "Metal1", tie)

    # PROBE RESISTORS
    # XRF from OUT to the feedback gates and XRG from shunt to the shunt gate, both heads up into
    # channel B except the feedback head, which leaves on Metal3.
    feedback_low, out_high = kit.rppd(2, 1).place(cell, (8.6, bottom + 1.0))["ends"]
    shunt_low, gate_high = kit.rppd(2, 1).place(cell, (11.6, bottom + 1.0))["ends"]
    high.at("OUT", feedback_low[2] - 0.3, kit.centre(out_high)[1])
    high.at("shunt", shunt_low[0] + 0.3, kit.centre(shunt_low)[1])
    high.at("shunt_gate", gate_high[2] - 0.3, kit.centre(gate_high)[1])
    feedback = (feedback_low[0] + 0.3, kit.centre(feedback_low)[1])
    wires.stack("feedback", *feedback, top="Metal3")
    name(cell, "feedback", "Metal1", feedback_low)
    name(cell, "shunt_gate", "Metal1", gate_high)

    # PAIR CASCODES, EACH IN A WELL ON ITS SOURCE
    xca = Mos(cell, "pmos", 40, 0.4, 4, 17.5, bottom)
    xcb = Mos(cell, "pmos", 40, 0.4, 4, xca.activ[2] + 2 * ENCLOSURE + WELL_SPACE, bottom)
    join(cell, [xca, xcb])
    low.gate("cascode_gate", xca, (xca.activ[2] + xcb.activ[0]) / 2)
    for device, source, drain in ((xca, "pair_a", "pair_in"), (xcb, "pair_f", "pair_out")):
        for strip in device.sources:
            low.strip(source, strip, "down")
        for strip in device.drains:
            low.strip(drain, strip, "down")
        activ = device.activ
        tie = kit.ntap(cell, activ[0], activ[3] + TIE, activ[2], activ[3] + TIE + 0.5, well=False)
        to_rail(cell, device.sources, tie)
        well(cell, [device], tie[3])

    # PAIR
    row_left = xcb.activ[2] + 2 * ENCLOSURE + WELL_SPACE + 0.2
    complement = ROW_PLAN.translate(str.maketrans("AB", "BA"))
    lower, lower_inp, lower_feedback = pair_row(cell, row_left, bottom, complement)
    tail_y = lower.activ[3] + 0.95
    upper, upper_inp, upper_feedback = pair_row(cell, row_left, tail_y + 0.95, ROW_PLAN)

    # cascode bias diode on the tail, right of the upper row
    xmcb = Mos(cell, "pmos", 1, 3, 1, upper.activ[2] + GAP, tail_y + 0.25 + TIE, gate="top")
    xmcb.diode()
    low.strip("cascode_gate", xmcb.drains[0], "down")
    tail_tie = kit.ntap(cell, lower.activ[0], tail_y - 0.25, xmcb.sources[0][2] + 0.3, tail_y + 0.25,
                        well=False)
    to_rail(cell, xmcb.sources, tail_tie)
    name(cell, "tail", "Metal1", tail_tie)

    # sources to the tail tie between the rows
    tail_xs = []
    for row in (lower, upper):
        for strip in row.sources:
            x = centre_x(strip)
            start = strip[3] - 0.2 if row is lower else strip[1] + 0.2
            kit.via(cell, "Metal1", "Metal2", square(x, start))
            wires.wire("Metal2", "tail", x, start, x, tail_y)
            tail_xs.append(x)
    for x in sorted(set(tail_xs)):
        wires.stack("tail", x, tail_y, top="Metal3")
    wires.wire("Metal3", "tail", min(tail_xs), tail_y, max(tail_xs), tail_y)

    # drains of the lower row down, of the upper row up
    for strip, unit in zip(lower.drains, complement):
        low.strip("pair_a" if unit == "A" else "pair_f", strip, "down")
    for strip, unit in zip(upper.drains, ROW_PLAN):
        high.strip("pair_a" if unit == "A" else "pair_f", strip, "up")

    # gates: INP and feedback columns left of the rows
    columns = {"INP": row_left - 0.8, "feedback": row_left - 1.6}
    for net, bars in (("INP", (lower_inp, upper_inp)), ("feedback", (lower_feedback, upper_feedback))):
        x = columns[net]
        for bar in bars:
            kit.rect(cell, "Metal1", x - 0.15, bar[1], bar[2], bar[3])
            kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(bar)[1]))
        wires.wire("Metal2", net, x, kit.centre(bars[0])[1], x, kit.centre(bars[1])[1])
    inp = (columns["INP"], tail_y + 4.0)
    wires.stack("INP", *inp, bottom="Metal2", top="Metal3")
    wires.stack("feedback", columns["feedback"], feedback[1], bottom="Metal2", top="Metal3")
    wires.wire("Metal3", "feedback", *feedback, columns["feedback"], feedback[1])

    # TAIL WELL
    kit.rect(cell, "NWell", lower.activ[0] - ENCLOSURE, lower.activ[1] - ENCLOSURE,
             xmcb.activ[2] + ENCLOSURE, upper.activ[3] + ENCLOSURE)
    return {"INP": inp, "tail_y": tail_y, "row_left": row_left, "row_right": lower.activ[2]}


def vdd_row(cell, channel, top):
    """The PMOS under the VDD rail, gates down. Returns the rail."""
    devices = {}
    x = 1.5
    for label, w, l, ng, drain, gate, fixed in PMOS:
        if fixed is not None:
            x = fixed
        device = Mos(cell, "pmos", w, l, ng, x, 0, top=top)
        devices[label] = device
        x = device.activ[2] + GAP
        if drain == gate:
            device.diode()
        else:
            channel.gate(gate, device, centre_x(device.sources[0]))
        for strip in device.drains:
            channel.strip(drain, strip, "down")
    left = min(d.activ[0] for d in devices.values())
    right = max(d.activ[2] for d in devices.values())
    bottom = min(d.activ[1] for d in devices.values())
    vdd = kit.ntap(cell, left, top + TIE, right, top + TIE + 0.5, well=False)
    for device in devices.values():
        to_rail(cell, device.sources, vdd)
    kit.rect(cell, "NWell", left - ENCLOSURE, bottom - ENCLOSURE, right + ENCLOSURE,
             vdd[3] + 0.05 + ENCLOSURE)
    # The PMOS stand closer than pSD.b allows between their own implants, so one pSD covers the row.
    kit.rect(cell, "pSD", left - 0.18, bottom - 0.4, right + 0.18, top + 0.4)
    return vdd


# PASSIVES
def rhigh(w, l):
    """The rhigh PCell as a device with its two Metal1 heads, bottom first."""
    cell = kit.device("rhigh", w=f"{w:g}u", l=f"{l:g}u", b=0)
    heads = sorted(kit.shapes(cell, "Metal1"), key=lambda box: box[1])
    return kit.Device(cell, {"ends": heads}, {"ends": "Metal1"})


def passives(cell, wires, rail):
    """XCF and XCS hang below the VSS rail with their bottom plates tied to it. XRZ stands in the
    gap between them and XRS lies below XCS. Returns the riser feet: (net, x, y)."""
    feet = []

    # CAPACITORS
    # Each bottom plate reaches 0.55 um into the rail, where Metal1 to Metal5 stacks tie it.
    xcf = kit.cmim(60, 60).place(cell, (0.6, rail[3] - 0.05 - 60.6))
    xcs = kit.cmim(36, 36).place(cell, (66.6, rail[3] - 0.05 - 36.6))

    # ZERO RESISTOR
    # drive_zero leaves XCF's top plate by a TopMetal1 tab to a Metal5 island in the gap.
    low, high = kit.rppd(2, 4).place(cell, (63.0, -7.5))["ends"]
    island = (64.0, -9.7)
    kit.via(cell, "Metal1", "TopMetal1", square(*island, half=0.35))
    plate = xcf["top"][0]
    kit.rect(cell, "TopMetal1", plate[2] - 1.0, island[1] - 0.82, island[0] + 0.82, island[1] + 0.82)
    kit.rect(cell, "Metal1", island[0] - 0.3, island[1], island[0] + 0.3, low[3])
    name(cell, "drive_zero", "TopMetal1", plate)
    foot = (kit.centre(high)[0], kit.centre(high)[1])
    wires.stack("drive", *foot)
    feet.append(("drive", *foot))

    # SINK FILTER
    # XRS lies under XCS, its right head on XCS's top plate through a tab at the corner.
    resistor = rhigh(0.5, 40).place(cell, (103.2 - 0.7, -40.0), rotation=90)
    left, right = sorted(resistor["ends"])
    plate = xcs["top"][0]
    island = (plate[2] - 1.2, plate[1] - 2.6)
    kit.via(cell, "Metal1", "TopMetal1", square(*island, half=0.35))
    kit.rect(cell, "TopMetal1", island[0] - 0.82, island[1] - 0.82, island[0] + 0.82, plate[1] + 1.0)
    kit.rect(cell, "Metal1", island[0] - 0.3, min(island[1], right[1]), right[2], max(island[1], right[3]))
    name(cell, "sink_gate", "TopMetal1", plate)
    wires.stack("sink_gate", *island, top="Metal4")
    feet.append(("sink_gate", *island))
    foot = kit.centre(left)
    wires.stack("sink_feed", *foot)
    feet.append(("sink_feed", *foot))

    # bottom plate ties, clear of the risers that rise through the rail
    for plate, count in ((xcf["bottom"][0], 12), (xcs["bottom"][0], 7)):
        for index in range(count):
            x = plate[0] + 2.0 + index * (plate[2] - plate[0] - 4.0) / (count - 1)
            if all(abs(x - foot[1]) > 1.0 for foot in feet):
                wires.stack("VSS", x, kit.centre(rail)[1], top="Metal5")
    return feet


# CELL
def draw():
    cell = gdstk.Cell("hs_buf")
    wires = Wires(cell)
    right_edge = 103.2
    rail = kit.ptap(cell, 0.0, 0.0, right_edge, 0.6)

    # ROWS AND CHANNELS
    low = Channel(wires, 7.3)
    nmos_row(cell, low, rail)
    bottom = low.top(CHANNEL_A) + 1.25
    high = Channel(wires, bottom + 18.3)
    band = pmos_band(cell, wires, low, high, bottom)
    vdd = vdd_row(cell, high, high.top(CHANNEL_B) + 6.0)
    feet = passives(cell, wires, rail)

    # RISERS AND PORT TAPS
    for net, x in RISERS.items():
        low.tap(net, x)
        high.tap(net, x)
    for net, x, _ in feet:
        low.tap(net, x)
    low.tap("ENB", right_edge)
    for net in ("EN", "IB"):
        high.tap(net, right_edge)
    high.tap("OUT", 0.0)
    lower = low.draw(CHANNEL_A)
    upper = high.draw(CHANNEL_B)
    for net, x in RISERS.items():
        riser(wires, net, x, lower[net], upper[net], (lower[net], upper[net]))
    for net, x, y in feet:
        riser(wires, net, x, y, lower[net], (lower[net],))

    # pair drains and the tail join the channels over the rows
    left, right = band["row_left"], band["row_right"]
    span = right - left
    for net, fractions in (("pair_a", (0.1, 0.5, 0.9)), ("pair_f", (0.3, 0.7))):
        for fraction in fractions:
            x = left + fraction * span
            riser(wires, net, x, lower[net], upper[net], (lower[net], upper[net]))
    for fraction in (0.2, 0.6):
        x = left + fraction * span
        riser(wires, "tail", x, band["tail_y"], upper["tail"], (band["tail_y"], upper["tail"]))

    # INP out to the left edge
    inp = band["INP"]
    wires.wire("Metal3", "INP", 0.0, inp[1], inp[0], inp[1])

    # THICK GATE OXIDE OVER EVERY DEVICE AND TIE
    kit.rect(cell, "ThickGateOx", -0.3, -0.3, right_edge + 0.3, vdd[3] + 0.7)

    # RAILS AND PORTS
    kit.rect(cell, "Metal1", 0.0, vdd[1], right_edge, vdd[3])
    kit.port(cell, "VDD", "Metal1", (0.0, vdd[1], right_edge, vdd[3]))
    kit.port(cell, "VSS", "Metal1", rail)
    half = WIRE / 2
    kit.port(cell, "INP", "Metal3", (0.0, inp[1] - half, 0.5, inp[1] + half))
    kit.port(cell, "OUT", "Metal3", (0.0, upper["OUT"] - half, 0.5, upper["OUT"] + half))
    for net, y in (("IB", upper["IB"]), ("EN", upper["EN"]), ("ENB", lower["ENB"])):
        kit.port(cell, net, "Metal3", (right_edge - 0.5, y - half, right_edge, y + half))
    wires.check()
    return cell
