from collections import defaultdict

import gdstk
import numpy as np

from layout import kit
from layout.draw import drawer
from layout.kit import net_name, square

# The capacitor takes the lower left corner. The VDCC stands in a column on its right, hs_r12 under
# the CCII's X and W, the OTA mirrored on top so that its tails face up into hs_dac, which overhangs
# the capacitor. hs_buf, turned to put OUT on the top edge, stands over the capacitor, and the logic
# row runs along the top edge over the DAC, behind its own substrate-tie ring. Nothing of the top
# level is drawn on Metal2 to Metal4 inside hs_ccii or hs_buf except where a pin is reached, and the
# capacitor's bottom plate (Metal5) is VSS, so wiring crosses it on Metal2 to Metal4 only.
GAP = 2.0  # between neighbouring leaves
CHANNEL = 8.0  # from the DAC and hs_bias up to the logic ring
SIDE_CHANNEL = 10.0  # from hs_buf to the logic ring
RING = 1.0
RING_GAP = 1.0
TOP_STRIP = 1.34  # over hs_buf, where W and OUT reach its top edge
WIRE = 0.3
PITCH = 0.7
STRAP = 2.0

# SIDE CHANNEL
# centre of each line east of hs_buf, from its edge
SIDE = {"VDD": 1.85, "OUT": 3.35, "w": 4.05, "VDD_row": 5.35, "VDDD": 6.35}
SHIFTERS = ["XLS5", "XLS4", "XLS3", "XLS2", "XLS0", "XLS1", "XLSEN"]
CODES = {"XLS0": "d0", "XLS1": "d1", "XLS2": "d2", "XLS3": "d3", "XLS4": "d4", "XLS5": "d5"}
TAILS = ["TB", "T0", "T1", "T2", "T3", "T4", "T5"]

# direction and use of each pin, for the abstract (layout/lef.py)
USES = {"IN": ("INPUT", "ANALOG"), "OUT": ("OUTPUT", "ANALOG"), "VREF": ("INPUT", "ANALOG"),
        "IREF": ("INOUT", "ANALOG"), "EN": ("INPUT", "SIGNAL"), "VDDD": ("INOUT", "POWER"),
        "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
USES.update({f"CODE{bit}": ("INPUT", "SIGNAL") for bit in range(6)})

# Least spacing checked between the top level's shapes and anything of another net, a little over
# the kit's (0.18 um on Metal1, 0.21 um on Metal2 to Metal5, 0.24 um beside wide lines).
SPACING = {"Metal1": 0.22, "Metal2": 0.25, "Metal3": 0.25, "Metal4": 0.25, "Metal5": 0.25,
           "TopMetal1": 1.7}
NUMBERS = {kit.LAYERS[metal][0]: metal for metal in SPACING}


def moved(box, origin, rotation, mirror):
    """Box under a reference's transform: mirror in x, turn by a multiple of 90 degrees, move."""
    corners = np.array([[box[0], box[1]], [box[2], box[3]]], dtype=float)
    if mirror:
        corners[:, 1] = -corners[:, 1]
    for _ in range(int(round(rotation / 90)) % 4):
        corners = np.stack([-corners[:, 1], corners[:, 0]], axis=1)
    corners += np.array(origin, dtype=float)
    (x0, y0), (x1, y1) = corners.min(axis=0), corners.max(axis=0)
    return (round(float(x0), 4), round(float(y0), 4), round(float(x1), 4), round(float(y1), 4))


class Leaf:
    """One placed reference of a leaf cell, with its pins in the top cell's frame."""

    def __init__(self, top, cell, name, corner, rotation=0, mirror=False):
        self.name = name
        local = cell.bounding_box()
        box = moved((*local[0], *local[1]), (0, 0), rotation, mirror)
        self.origin = (kit.snap(corner[0] - box[0]), kit.snap(corner[1] - box[1]))
        self.rotation, self.mirror = rotation, mirror
        self.reference = gdstk.Reference(cell, self.origin, rotation=np.radians(rotation),
                                         x_reflection=mirror)
        top.add(self.reference)
        self.bbox = moved((*local[0], *local[1]), self.origin, rotation, mirror)
        self.pins, self.metals = {}, {}
        for label in cell.labels:
            if label.texttype != kit.PIN_DATATYPE:
                continue
            for polygon in cell.polygons:
                if (polygon.layer == label.layer and polygon.datatype == kit.PIN_DATATYPE
                        and polygon.contain(label.origin)):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    self.pins[label.text] = moved((x0, y0, x1, y1), self.origin, rotation, mirror)
                    self.metals[label.text] = NUMBERS[label.layer]

    def __getitem__(self, pin):
        return self.pins[pin]

    def x(self, pin):
        return kit.centre(self.pins[pin])[0]

    def y(self, pin):
        return kit.centre(self.pins[pin])[1]

    left = property(lambda self: self.bbox[0])
    bottom = property(lambda self: self.bbox[1])
    right = property(lambda self: self.bbox[2])
    top = property(lambda self: self.bbox[3])


def offset(cell, pin, rotation=0, mirror=False):
    """Pin box of `cell` under the transform, from the transformed bounding box's lower left."""
    return Leaf(gdstk.Cell("probe"), cell, "probe", (0, 0), rotation, mirror)[pin]


def size(cell, rotation=0):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0, y1 - y0) if rotation % 180 == 0 else (y1 - y0, x1 - x0)


class Wiring:
    """The top level's wiring, each shape with its net. check() fails on two nets closer than
    SPACING, among the top level's own shapes or against a leaf's, so that a short is found
    before the kit's DRC and LVS run. A leaf's shape belongs to a net once a pin or a point on it
    is claimed for that net."""

    def __init__(self, cell, leaves):
        self.cell = cell
        self.drawn = defaultdict(list)  # metal -> [(box, net)]
        self.leaf_shapes = defaultdict(list)  # metal -> [(polygon, bbox)]
        for leaf in leaves:
            for metal, (number, _) in ((m, kit.LAYERS[m]) for m in SPACING):
                polygons = [p for datatype in (0, kit.PIN_DATATYPE)
                            for p in leaf.reference.get_polygons(layer=number, datatype=datatype)]
                # a nanometre of growth joins shapes that only touch after the leaf's transform
                for polygon in gdstk.offset(polygons, 0.001) if polygons else []:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    self.leaf_shapes[metal].append((polygon, (x0, y0, x1, y1)))
        self.owner = {}  # (metal, index of the leaf shape) -> net

    def claim(self, net, metal, point):
        """The leaf shape on `metal` under `point` is part of `net`."""
        for index, (polygon, _) in enumerate(self.leaf_shapes[metal]):
            if polygon.contain(point):
                self.owner[(metal, index)] = net
                return
        raise ValueError(f"{net}: no {metal} shape at {point}")

    def leaf_shape(self, metal, point):
        for polygon, bbox in self.leaf_shapes[metal]:
            if polygon.contain(point):
                return bbox
        raise ValueError(f"no {metal} shape at {point}")

    def pin(self, net, leaf, name):
        self.claim(net, leaf.metals[name], kit.centre(leaf[name]))

    def _record(self, net, before):
        for polygon in self.cell.polygons[before:]:
            metal = NUMBERS.get(polygon.layer)
            if metal and polygon.datatype == 0:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                self.drawn[metal].append(((x0, y0, x1, y1), net))

    def rect(self, metal, net, box):
        before = len(self.cell.polygons)
        box = kit.rect(self.cell, metal, *box)
        self._record(net, before)
        return box

    def line(self, metal, net, points, width=WIRE):
        """Manhattan wire through `points`, square ends half a width long."""
        before = len(self.cell.polygons)
        boxes = kit.path(self.cell, metal, points, width)
        self._record(net, before)
        return boxes

    def via(self, net, bottom, top, box):
        before = len(self.cell.polygons)
        pad = kit.via(self.cell, bottom, top, box)
        self._record(net, before)
        return pad

    def stack(self, net, x, y, bottom, top, half=WIRE / 2):
        return self.via(net, bottom, top, square(x, y, half))

    def ring(self, net, box, width):
        before = len(self.cell.polygons)
        sides = kit.ptap_ring(self.cell, *box, width=width)
        self._record(net, before)
        return sides

    def clashes(self, metal, box, net):
        """Leaf shapes of other nets, or of no claimed net, within SPACING of `box`."""
        x0, y0, x1, y1 = kit.grow(box, SPACING[metal])
        grown = gdstk.rectangle((x0, y0), (x1, y1))
        found = []
        for index, (polygon, bbox) in enumerate(self.leaf_shapes[metal]):
            if bbox[0] > x1 or bbox[2] < x0 or bbox[1] > y1 or bbox[3] < y0:
                continue
            if self.owner.get((metal, index)) != net and gdstk.boolean(grown, polygon, "and"):
                found.append(bbox)
        return found

    def free(self, net, metals, box):
        """Whether a pad over `box` on each of `metals` would keep clear of other nets."""
        box = kit.grow(box, 0.05)
        return not any(self.clashes(metal, box, net)
                       or any(other != net and near(box, drawn, SPACING[metal])
                              for drawn, other in self.drawn[metal]) for metal in metals)

    def check(self):
        faults = []
        for metal, shapes in self.drawn.items():
            for index, (a, net_a) in enumerate(shapes):
                faults += [f"{metal}: {net_a} {a} against {net_b} {b}" for b, net_b in shapes[index + 1:]
                           if net_a != net_b and near(a, b, SPACING[metal])]
                faults += [f"{metal}: {net_a} {a} against a leaf's shape at {bbox}"
                           for bbox in self.clashes(metal, a, net_a)]
        if faults:
            raise ValueError("wiring clashes:\n" + "\n".join(faults[:60]))


def near(a, b, space):
    """Whether boxes a and b come closer than `space`."""
    return a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]


# FLOORPLAN
def floorplan(top):
    cells = {name: drawer(name)() for name in
             ("hs_cint", "hs_ota", "hs_ccii", "hs_r12", "hs_dac", "hs_bias", "hs_buf", "hs_ls", "hs_pd")}
    leaves = {}
    cint = leaves["cint"] = Leaf(top, cells["hs_cint"], "XCINT", (0, 0))
    column = cint.right + GAP
    ota_height = size(cells["hs_ota"])[1]
    ota = leaves["ota"] = Leaf(top, cells["hs_ota"], "XOTA", (column, cint.top - ota_height),
                               mirror=True)
    ccii_height = size(cells["hs_ccii"])[1]
    ccii = leaves["ccii"] = Leaf(top, cells["hs_ccii"], "XCCII",
                                 (column, ota.bottom - GAP - ccii_height))

    # the DAC's tails straight above the OTA's
    tail = offset(cells["hs_dac"], "T5", mirror=True)
    dac = leaves["dac"] = Leaf(top, cells["hs_dac"], "XDAC", (ota["T5"][0] - tail[0], ota.top + GAP),
                               mirror=True)

    # R1 and R2 turned so that X faces the CCII's X line and W its W line
    r12_width, r12_height = size(cells["hs_r12"], 90)
    middle = (ccii.x("X") + ccii.x("W")) / 2
    leaves["r12"] = Leaf(top, cells["hs_r12"], "XR12",
                         (middle - r12_width / 2, ccii.bottom - GAP - r12_height), rotation=90)
    buf = leaves["buf"] = Leaf(top, cells["hs_buf"], "XBUF", (0, cint.top + GAP), rotation=-90)
    bias_width, bias_height = size(cells["hs_bias"])
    leaves["bias"] = Leaf(top, cells["hs_bias"], "XBIAS",
                          (ota.right - bias_width, dac.top - bias_height))

    # LOGIC ROW
    # Mirrored, so the inputs face the top edge and the outputs the DAC. XLS0 and XLS1 stand over
    # the DAC, so their lines to its right side pass clear of those to its left side.
    ls_width, ls_height = size(cells["hs_ls"])
    pd_height = size(cells["hs_pd"])[1]
    first = offset(cells["hs_ls"], "Y")[0]
    start = max(buf.right + SIDE_CHANNEL + RING + RING_GAP,
                dac.left + 1.5 - SHIFTERS.index("XLS0") * ls_width - first)
    row_bottom = dac.top + CHANNEL + RING + RING_GAP
    row_top = row_bottom + pd_height
    for index, name in enumerate(SHIFTERS):
        leaves[name] = Leaf(top, cells["hs_ls"], name, (start + index * ls_width, row_top - ls_height),
                            mirror=True)
    leaves["pd"] = Leaf(top, cells["hs_pd"], "XPD", (start + len(SHIFTERS) * ls_width, row_bottom),
                        mirror=True)
    return leaves


def draw():
    top = gdstk.Cell("hakea_shift")
    leaves = floorplan(top)
    wiring = Wiring(top, leaves.values())
    for leaf in leaves.values():
        for supply in ("VDD", "VSS", "VDDD"):
            if supply in leaf.pins:
                wiring.pin(supply, leaf, supply)
    height = leaves["buf"].top + TOP_STRIP
    pins = {}
    ring = logic(top, wiring, leaves, height, pins)
    core(top, wiring, leaves, height, pins)
    channel(top, wiring, leaves, ring, height, pins)
    supplies(wiring, leaves, ring, height, pins)
    wiring.check()
    for net, (metal, box) in pins.items():
        kit.port(top, net, metal, box)
    return top


def logic(top, wiring, leaves, height, pins):
    """The logic row's ring, its inputs up to the top edge, the code lines down to the DAC and the
    enable into hs_pd. Returns the ring's sides: bottom, top, left, right."""
    dac, pd = leaves["dac"], leaves["pd"]
    shifters = [leaves[name] for name in SHIFTERS]

    # SUBSTRATE RING
    inner = (shifters[0].left - RING_GAP, pd.bottom - RING_GAP, pd.right + RING_GAP, pd.top + RING_GAP)
    ring = wiring.ring("VSS", inner, RING)
    _, _, left, right = ring
    rail = pd["VSS"]
    wiring.rect("Metal1", "VSS", (left[2] - 0.1, rail[1], shifters[0].left + 0.1, rail[3]))
    wiring.rect("Metal1", "VSS", (pd.right - 0.1, rail[1], right[0] + 0.1, rail[3]))

    # INPUTS
    for leaf in shifters:
        net = "EN" if leaf.name == "XLSEN" else "CODE" + leaf.name[-1]
        wiring.pin(net, leaf, "A")
        x = leaf.x("A")
        wiring.line("Metal2", net, [(x, leaf.y("A")), (x, height - WIRE / 2)])
        pins[net] = ("Metal2", (x - WIRE / 2, height - 0.5, x + WIRE / 2, height))

    # CODE LINES
    # Each leaves on Metal4 under its shifter and runs down over the DAC or beside it, then along to
    # its gate pin. The lowest pin takes the line from the farthest shifter, so no line crosses
    # another.
    below = shifters[0].bottom - 1.8
    for leaf in shifters:
        net = CODES.get(leaf.name, "en_raw")
        wiring.pin(net, leaf, "Y")
        x = leaf.x("Y")
        wiring.line("Metal2", net, [(x, leaf.y("Y")), (x, below)])
        wiring.stack(net, x, below, "Metal2", "Metal4")
        if net == "en_raw":
            continue
        pin = "D" + net[-1]
        wiring.pin(net, dac, pin)
        wiring.line("Metal4", net, [(x, below), (x, dac.y(pin)), (dac.x(pin), dac.y(pin))])
        wiring.stack(net, dac.x(pin), dac.y(pin), "Metal3", "Metal4")
        net_name(top, net, "Metal4", square(x, (below + dac.y(pin)) / 2))

    # ENABLE INTO HS_PD, OVER THE ROW
    x = leaves["XLSEN"].x("Y")
    wiring.pin("en_raw", pd, "ENIN")
    wiring.line("Metal4", "en_raw", [(x, below), (pd.x("ENIN"), below), (pd.x("ENIN"), pd.y("ENIN"))])
    wiring.stack("en_raw", pd.x("ENIN"), pd.y("ENIN"), "Metal3", "Metal4")
    net_name(top, "en_raw", "Metal4", square((x + pd.x("ENIN")) / 2, below))
    return ring


def core(top, wiring, leaves, height, pins):
    """z, x, w, IN and the tails."""
    cint, ota, ccii, dac, r12, buf, pd = (leaves[name] for name in
                                          ("cint", "ota", "ccii", "dac", "r12", "buf", "pd"))

    # TAILS
    for tail in TAILS:
        net = tail.lower()
        wiring.pin(net, ota, tail)
        wiring.pin(net, dac, tail)
        box = wiring.rect("Metal2", net, (ota[tail][0], ota[tail][1], ota[tail][2], dac[tail][3]))
        net_name(top, net, "Metal2", box)

    # Z
    # The OTA's output current reaches the capacitor's plate by a line of its own (force), so that
    # the CCII's Z, the OTA's N and the hold switch, which draw none, read the plate itself (sense)
    # and not the drop along that line. Both leave the plate east over the capacitor, between its
    # bottom plate's edge and its ring.
    for pin, leaf in (("Z", cint), ("Z", ccii), ("Z", ota), ("N", ota), ("Z", pd)):
        wiring.pin("z", leaf, pin)
    plate = cint["Z"]
    force_x, sense_x = cint.right - 1.46, cint.right - 2.46
    force_y, sense_y = plate[3] - 1.0, plate[1] + 1.0
    join_y = ota.top + 0.85  # IN onto P
    gap_y = ota.top + 1.5  # the sense line to N, between the OTA and the DAC
    wiring.stack("z", ota.x("Z"), ota.y("Z"), "Metal3", "Metal4")
    wiring.line("Metal4", "z", [(ota.x("Z"), ota.y("Z")), (force_x, ota.y("Z")), (force_x, force_y)])
    wiring.stack("z", force_x, force_y, "Metal3", "Metal4")
    wiring.line("Metal3", "z", [(plate[2] - 0.5, force_y), (force_x, force_y)])
    wiring.line("Metal3", "z", [(plate[2] - 0.5, sense_y), (sense_x, sense_y)])
    wiring.stack("z", sense_x, sense_y, "Metal3", "Metal4")
    wiring.line("Metal4", "z", [(sense_x, ccii.y("Z")), (sense_x, gap_y)])
    wiring.stack("z", sense_x, ccii.y("Z"), "Metal2", "Metal4")
    wiring.line("Metal2", "z", [(sense_x, ccii.y("Z")), (ccii.x("Z"), ccii.y("Z"))])
    wiring.stack("z", sense_x, gap_y, "Metal3", "Metal4")
    wiring.line("Metal3", "z", [(sense_x, gap_y), (ota.x("N"), gap_y)])
    wiring.stack("z", ota.x("N"), gap_y, "Metal2", "Metal3")
    wiring.line("Metal2", "z", [(ota.x("N"), ota.y("N")), (ota.x("N"), gap_y)])
    wiring.line("Metal2", "z", [(pd.x("Z"), pd.y("Z")), (pd.x("Z"), gap_y), (ota.x("N"), gap_y)])
    net_name(top, "z", "Metal4", square(sense_x, (sense_y + ccii.y("Z")) / 2))

    # X
    # On down the CCII's own X line on Metal4 to R1, as wide as its bias risers on either side allow:
    # R1 carries the follower's whole output current, and this line adds to its rx.
    wiring.pin("x", ccii, "X")
    wiring.pin("x", r12, "X")
    line = kit.centre(wiring.leaf_shape("Metal4", kit.centre(ccii["X"])))[0]
    wiring.claim("x", "Metal4", kit.centre(ccii["X"]))
    wiring.line("Metal4", "x", [(line, ccii.y("X")), (line, r12.y("X"))], width=0.7)
    wiring.stack("x", line, r12.y("X"), "Metal2", "Metal4", half=0.7)  # nine cuts a level
    box = wiring.line("Metal2", "x", [(line, r12.y("X")), (r12.x("X"), r12.y("X"))])[0]
    net_name(top, "x", "Metal2", box)

    # W
    # Down the CCII on Metal4 to R2, then under R1 and R2 and up over the capacitor and the side
    # channel on Metal2, which is farther than Metal4 from the capacitor's bottom plate, and along
    # the top edge to the buffer's input.
    wiring.pin("w", ccii, "W")
    wiring.pin("w", r12, "W")
    wiring.pin("w", buf, "INP")
    low = r12.bottom - 2.0
    rise = buf.right + SIDE["w"]
    high = height - 0.4
    wiring.stack("w", ccii.x("W"), ccii.y("W"), "Metal3", "Metal4")
    wiring.line("Metal4", "w", [(ccii.x("W"), ccii.y("W")), (ccii.x("W"), low)])
    wiring.stack("w", ccii.x("W"), r12.y("W"), "Metal2", "Metal4")
    wiring.line("Metal2", "w", [(ccii.x("W"), r12.y("W")), (r12.x("W"), r12.y("W"))])
    wiring.stack("w", ccii.x("W"), low, "Metal2", "Metal4")
    wiring.line("Metal2", "w", [(ccii.x("W"), low), (rise, low), (rise, high), (buf.x("INP"), high)])
    wiring.stack("w", buf.x("INP"), high, "Metal2", "Metal3")
    wiring.line("Metal3", "w", [(buf.x("INP"), buf.y("INP")), (buf.x("INP"), high)],
                width=buf["INP"][2] - buf["INP"][0])
    net_name(top, "w", "Metal2", square(rise, cint.top / 2))

    # IN
    # R1 and R2 to the pin on the bottom edge on a wide line, which adds to the source's resistance,
    # and up on Metal5 over the CCII and the OTA's P line to P.
    wiring.pin("IN", r12, "IN")
    wiring.pin("IN", ota, "P")
    x = r12.right + 4.3
    low = r12.bottom - 1.2
    wiring.line("Metal2", "IN", [(r12.x("IN"), r12.y("IN")), (x, r12.y("IN")), (x, 0.5)], width=1.0)
    wiring.line("Metal2", "IN", [(x, low), (ota.x("P"), low)])
    wiring.stack("IN", ota.x("P"), low, "Metal2", "Metal5")
    wiring.line("Metal5", "IN", [(ota.x("P"), low), (ota.x("P"), join_y)])
    wiring.stack("IN", ota.x("P"), join_y, "Metal2", "Metal5")
    wiring.line("Metal2", "IN", [(ota.x("P"), ota.y("P")), (ota.x("P"), join_y)])
    pins["IN"] = ("Metal2", (x - 0.5, 0, x + 0.5, 0.5))


def channel(top, wiring, leaves, ring, height, pins):
    """The nets between hs_pd, hs_bias and the DAC, run west to the CCII and the buffer."""
    cint, ota, ccii, dac, buf, bias, pd = (leaves[name] for name in
                                           ("cint", "ota", "ccii", "dac", "buf", "bias", "pd"))
    right = ring[3]

    # TRACKS
    # One Metal3 track a net under the logic ring, Metal2 down from hs_pd and up from hs_bias and
    # the DAC. The nets for the CCII and the buffer go on west to a bus beside the DAC.
    nets = ["nb", "run", "run_b", "ibc", "ibb", "OUT", "VREF"]
    track = {net: dac.top + 1.0 + index * PITCH for index, net in enumerate(nets)}
    bus = {net: dac.left - 4.0 + index * PITCH for index, net in enumerate(["ibb", "run", "run_b", "ibc"])}
    out_rise = buf.right + SIDE["OUT"]
    vref_rise = right[2] + 3.0
    to_dac = dac.right + 1.2  # run down to the DAC's EN
    to_ota = ota.x("EN")  # run down on Metal5 to the OTA's EN
    taps = {net: [] for net in nets}
    for net, leaf, pin in (("nb", bias, "NB"), ("nb", dac, "NB"), ("run", pd, "EN"), ("run", bias, "EN"),
                           ("run_b", pd, "ENB"), ("run_b", bias, "ENB"), ("ibc", bias, "IBC"),
                           ("ibb", bias, "IBB"), ("OUT", pd, "OUT"), ("VREF", pd, "VREF")):
        wiring.pin(net, leaf, pin)
        x = leaf.x(pin)
        wiring.line("Metal2", net, [(x, leaf.y(pin)), (x, track[net])])
        wiring.stack(net, x, track[net], "Metal2", "Metal3")
        taps[net].append(x)
    for net, x in list(bus.items()) + [("OUT", out_rise), ("VREF", vref_rise)]:
        wiring.stack(net, x, track[net], "Metal2", "Metal3")
        taps[net].append(x)
    taps["run"] += [to_dac, to_ota]
    for net, xs in taps.items():
        box = wiring.line("Metal3", net, [(min(xs), track[net]), (max(xs), track[net])])[0]
        net_name(top, net, "Metal3", box)

    # RUN TO THE DAC AND THE OTA
    wiring.pin("run", dac, "EN")
    wiring.pin("run", ota, "EN")
    wiring.stack("run", to_dac, track["run"], "Metal3", "Metal4")
    wiring.line("Metal4", "run", [(to_dac, track["run"]), (to_dac, dac.y("EN")), (dac.x("EN"), dac.y("EN"))])
    wiring.stack("run", dac.x("EN"), dac.y("EN"), "Metal3", "Metal4")
    wiring.stack("run", to_ota, track["run"], "Metal3", "Metal5")
    wiring.line("Metal5", "run", [(to_ota, track["run"]), (to_ota, ota.y("EN"))])
    wiring.stack("run", to_ota, ota.y("EN"), "Metal3", "Metal5")

    # VREF AND IREF TO THE TOP EDGE
    wiring.line("Metal2", "VREF", [(vref_rise, track["VREF"]), (vref_rise, height - WIRE / 2)])
    pins["VREF"] = ("Metal2", (vref_rise - WIRE / 2, height - 0.5, vref_rise + WIRE / 2, height))
    wiring.pin("IREF", bias, "IREF")
    x = bias.x("IREF")
    wiring.line("Metal2", "IREF", [(x, bias.y("IREF")), (x, height - WIRE / 2)])
    pins["IREF"] = ("Metal2", (x - WIRE / 2, height - 0.5, x + WIRE / 2, height))

    # OUT
    # Up the side channel and along the top edge to the buffer's OUT, which goes on to the edge.
    wiring.pin("OUT", buf, "OUT")
    high = buf.top + 0.29
    wiring.line("Metal2", "OUT", [(out_rise, track["OUT"]), (out_rise, high)])
    wiring.stack("OUT", out_rise, high, "Metal2", "Metal4")
    wiring.line("Metal4", "OUT", [(out_rise, high), (buf.x("OUT"), high)])
    wiring.stack("OUT", buf.x("OUT"), high, "Metal3", "Metal4")
    width = buf["OUT"][2] - buf["OUT"][0]
    wiring.line("Metal3", "OUT", [(buf.x("OUT"), buf.y("OUT")), (buf.x("OUT"), height - width / 2)],
                width=width)
    pins["OUT"] = ("Metal3", (buf["OUT"][0], height - 0.5, buf["OUT"][2], height))

    # OVER THE CAPACITOR'S TOP EDGE
    # A Metal3 level a net: run_b and run from the buffer's pins to their lines down to the CCII,
    # ibb from the buffer to its bus line, ibc from its bus line down to the CCII.
    level = {"run_b": cint.top - 2.36, "run": cint.top - 1.66, "ibb": cint.top - 0.96,
             "ibc": cint.top - 0.96}
    drop = {"run": cint.right - 8.46, "run_b": cint.right - 7.76, "ibc": cint.right - 7.06}
    ends = {"run_b": "ENB", "run": "EN", "ibb": "IB"}
    for net, x in bus.items():
        wiring.line("Metal2", net, [(x, track[net]), (x, level[net])])
        wiring.stack(net, x, level[net], "Metal2", "Metal3")
        xs = [x]
        if net in ends:
            pin = ends[net]
            wiring.pin(net, buf, pin)
            wiring.line("Metal3", net, [(buf.x(pin), level[net]), (buf.x(pin), buf.y(pin))])
            xs.append(buf.x(pin))
        if net in drop:
            xs.append(drop[net])
        wiring.line("Metal3", net, [(min(xs), level[net]), (max(xs), level[net])])

    # down over the capacitor to the CCII's pins on its west edge
    for net, pin in (("run", "EN"), ("run_b", "ENB"), ("ibc", "IB")):
        wiring.pin(net, ccii, pin)
        x, y = drop[net], ccii.y(pin)
        wiring.stack(net, x, level[net], "Metal2", "Metal3")
        wiring.line("Metal2", net, [(x, level[net]), (x, y)])
        wiring.stack(net, x, y, "Metal2", "Metal3")
        wiring.line("Metal3", net, [(x, y), (ccii.x(pin), y)])


def supplies(wiring, leaves, ring, height, pins):
    cint, ota, ccii, dac, r12, buf, bias = (leaves[name] for name in
                                            ("cint", "ota", "ccii", "dac", "r12", "buf", "bias"))
    first, pd = leaves[SHIFTERS[0]], leaves["pd"]
    ring_bottom, _, ring_left, ring_right = ring

    # VDD
    # A Metal5 strap over the logic row joins one down the side channel, which takes the buffer's
    # rail, and one down the east edge, which takes hs_bias's pin, the OTA's rail and the CCII's.
    row_y = first.y("VDD")
    west = buf.right + SIDE["VDD"]
    east = ccii.right + 2.55 + STRAP / 2
    wiring.rect("Metal5", "VDD", (west - STRAP / 2, buf.bottom + 0.5, west + STRAP / 2, height))
    wiring.rect("Metal5", "VDD", (west - STRAP / 2, row_y - STRAP / 2, east + STRAP / 2, row_y + STRAP / 2))
    wiring.rect("Metal5", "VDD", (east - STRAP / 2, ccii.y("VDD") - 0.5, east + STRAP / 2, row_y + STRAP / 2))
    pins["VDD"] = ("Metal5", (west - STRAP / 2, height - 0.5, west + STRAP / 2, height))

    # the buffer's rail, every 20 um
    rail = buf["VDD"]
    for y in np.arange(rail[1] + 4.0, rail[3] - 2.0, 20.0):
        wiring.rect("Metal1", "VDD", (rail[0], y - 0.3, west + 0.8, y + 0.3))
        wiring.via("VDD", "Metal1", "Metal5", (west - 0.8, y - 0.3, west + 0.8, y + 0.3))

    # the logic row's rail at both ends, on Metal2 across the ring
    for edge, side, x in ((first.left, -1, buf.right + SIDE["VDD_row"]), (pd.right, 1, pd.right + 2.5)):
        gap = edge + side * RING_GAP / 2
        wiring.rect("Metal1", "VDD", (min(edge, gap) - 0.2, row_y - 0.25, max(edge, gap) + 0.2, row_y + 0.25))
        wiring.stack("VDD", gap, row_y, "Metal1", "Metal2")
        wiring.line("Metal2", "VDD", [(gap, row_y), (x, row_y)])
        wiring.stack("VDD", x, row_y, "Metal2", "Metal5")

    # hs_bias's pin, which feeds no device
    stub = bias["VDD"]
    wiring.rect("Metal1", "VDD", (east - 0.5, stub[1], stub[2], stub[3]))
    wiring.stack("VDD", east, kit.centre(stub)[1], "Metal1", "Metal5")

    # the CCII's rail, run on east under its empty corner
    rail = ccii["VDD"]
    wiring.rect("Metal1", "VDD", (rail[2] - 0.2, rail[1], east + 0.8, rail[3]))
    wiring.via("VDD", "Metal1", "Metal5", (east - 0.8, rail[1], east + 0.8, rail[3]))

    # the OTA's rail, from a strap along it with a via stack wherever Metal2 to Metal4 are free
    bar = wiring.leaf_shape("Metal1", kit.centre(ota["VDD"]))
    y = ota.y("VDD")
    spots = spread(x for x in np.arange(bar[0] + 1.0, bar[2] - 1.0, 0.5)
                   if wiring.free("VDD", ("Metal2", "Metal3", "Metal4"), square(x, y, 0.2)))
    wiring.rect("Metal5", "VDD", (spots[0] - 0.5, y - STRAP / 2, east, y + STRAP / 2))
    for x in spots:
        wiring.stack("VDD", x, y, "Metal1", "Metal5")

    # VDDD
    # The logic row's rail at its west end across the ring on Metal2, and up on Metal4 to the pin.
    y = first.y("VDDD")
    gap = first.left - RING_GAP / 2
    x = buf.right + SIDE["VDDD"]
    wiring.rect("Metal1", "VDDD", (gap - 0.2, y - 0.25, first.left + 0.2, y + 0.25))
    wiring.stack("VDDD", gap, y, "Metal1", "Metal2")
    wiring.line("Metal2", "VDDD", [(gap, y), (x, y)])
    wiring.stack("VDDD", x, y, "Metal2", "Metal4", half=0.5)
    wiring.rect("Metal4", "VDDD", (x - 0.5, y - 0.5, x + 0.5, height))
    pins["VDDD"] = ("Metal4", (x - 0.5, height - 0.5, x + 0.5, height))

    # VSS
    # The capacitor's bottom plate (Metal5) carries it. A Metal5 strap rises from the plate over the
    # DAC, along the DAC's tie and down over hs_bias to its tie. The CCII's and the buffer's rails
    # come down to the plate by their own via stacks, and every substrate ring is joined on Metal1
    # or Metal2.
    wiring.pin("VSS", cint, "VSS")
    plate = wiring.leaf_shape("Metal5", (cint.right - 5.0, 1.0))
    wiring.claim("VSS", "Metal5", (cint.right - 5.0, 1.0))
    pins["VSS"] = ("Metal5", (plate[2] - 40.0, 0.0, plate[2] - 2.0, 0.5))
    wiring.rect("Metal5", "VSS", (plate[2] - 40.0, 0.0, plate[2] - 2.0, plate[1] + 0.5))

    tie = dac["VSS"]
    tie_y = kit.centre(tie)[1]
    spine = dac.left + 12.5
    column = bias.left + 3.0
    links = (dac.left + 8.0, dac.left + 22.0, dac.left + 36.0)  # Metal2 up to the logic ring
    wiring.rect("Metal5", "VSS", (spine - STRAP / 2, plate[3] - 2.0, spine + STRAP / 2, tie_y + STRAP / 2))
    wiring.rect("Metal5", "VSS", (spine - STRAP / 2, tie_y - STRAP / 2, column + STRAP / 2, tie_y + STRAP / 2))
    for x in spread(x for x in np.arange(tie[0] + 1.0, tie[2] - 1.0, 0.5)
                    if min(abs(x - link) for link in links) > 2.0
                    and wiring.free("VSS", ("Metal2", "Metal3", "Metal4"), (x - 0.5, tie[1], x + 0.5, tie[3]))):
        wiring.via("VSS", "Metal1", "Metal5", (x - 0.5, tie[1], x + 0.5, tie[3]))
    tie = bias["VSS"]
    wiring.rect("Metal5", "VSS", (column - STRAP / 2, tie[1], column + STRAP / 2, tie_y + STRAP / 2))
    for x in spread(x for x in np.arange(column - 2.0, column + 8.0, 0.5)
                    if wiring.free("VSS", ("Metal2", "Metal3", "Metal4"), (x - 0.5, tie[1], x + 0.5, tie[3]))):
        wiring.via("VSS", "Metal1", "Metal5", (x - 0.5, tie[1], x + 0.5, tie[3]))
        wiring.rect("Metal5", "VSS", (column - STRAP / 2, tie[1], x + 0.5, tie[3]))

    # the CCII's rail, on Metal1 to the capacitor's ring and by a via stack in the gap to the plate
    rail = ccii["VSS"]
    y = kit.centre(rail)[1]
    wiring.rect("Metal1", "VSS", (cint.right - 1.0, rail[1], rail[0] + 0.5, rail[3]))
    wiring.via("VSS", "Metal1", "Metal5", (cint.right + 0.5, rail[1], cint.right + 1.5, rail[3]))
    wiring.rect("Metal5", "VSS", (plate[2] - 2.0, y - STRAP / 2, cint.right + 1.5, y + STRAP / 2))

    # the buffer's rail, down to the capacitor's ring and by a via stack in the gap to the plate
    rail = buf["VSS"]
    corner = wiring.leaf_shape("Metal1", (cint.right - 0.5, cint.top - 0.5))
    x = kit.centre(rail)[0]
    gap_y = (cint.top + buf.bottom) / 2
    wiring.rect("Metal1", "VSS", (rail[0], corner[3] - 0.85, rail[2], rail[1] + 0.5))
    wiring.via("VSS", "Metal1", "Metal5", (rail[0], gap_y - 0.5, rail[2], gap_y + 0.5))
    wiring.rect("Metal5", "VSS", (x - STRAP / 2, plate[3] - 2.0, x + STRAP / 2, gap_y + 0.5))

    # the OTA's ring west to the capacitor's ring, under the tails
    rail = ota["VSS"]
    wiring.rect("Metal1", "VSS", (cint.right - 1.0, max(rail[1], corner[3] - 0.9), rail[0] + 0.5, rail[3]))

    # the DAC's tie up to the logic ring, and the ring down the side channel to the capacitor's ring
    tie = dac["VSS"]
    for x in links:
        wiring.via("VSS", "Metal1", "Metal2", (x - 0.5, tie[1], x + 0.5, tie[3]))
        wiring.rect("Metal2", "VSS", (x - 0.5, tie[1], x + 0.5, ring_bottom[3]))
        wiring.via("VSS", "Metal1", "Metal2", (x - 0.5, ring_bottom[1], x + 0.5, ring_bottom[3]))
    x0, x1 = ring_left[0] + 0.05, ring_left[2] - 0.05
    wiring.rect("Metal2", "VSS", (x0, corner[3] - 0.9, x1, ring_bottom[3]))
    wiring.via("VSS", "Metal1", "Metal2", (x0, corner[3] - 0.9, x1, corner[3]))
    wiring.via("VSS", "Metal1", "Metal2", (x0, ring_bottom[1], x1, ring_bottom[3]))

    # R1 and R2's ring down to the capacitor's ring
    x = kit.centre(r12.bbox)[0]
    wiring.rect("Metal1", "VSS", (x - 0.5, plate[1], x + 0.5, r12.bottom + 0.9))
    wiring.rect("Metal1", "VSS", (cint.right - 1.0, plate[1], x + 0.5, plate[1] + 0.9))


def spread(spots, pitch=4.0):
    """Spots at least `pitch` apart, from the first on."""
    chosen = []
    for spot in spots:
        if not chosen or spot - chosen[-1] >= pitch:
            chosen.append(spot)
    return chosen
