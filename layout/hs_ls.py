import gdstk

from layout import kit
from layout.kit import net_name, square, wire

# Three rails run the full width, so shifters placed side by side at the pitch WIDTH share them:
# VDDD at the bottom in the input PMOS's own well, VSS across the middle with NMOS on both sides,
# and VDD near the top in a second well. Metal2 runs vertically; Metal3 only crosses the keepers'
# gates.
WIDTH = 7.8
HEIGHT = 17.2
RAILS = {"VDDD": 0.62, "VSS": 7.46, "VDD": 13.3}  # lower edges of the rails, shared with hs_pd
TIE = 0.55  # Activ gap from a device to its rail's tie
ENCLOSURE = 0.62  # NWell rules inside ThickGateOx
PMOS_MARGIN = 0.62  # PMOS Activ from the side edges, so the PCell's own well stays inside
TAP_MARGIN = 0.62  # tie Activ from the side edges, for the NWell and pSD rules of abutted cells
WIRE = 0.3

# COLUMNS
# x of the Metal2 lines; right and YB mirror left and Y about the cell's centre
Y_COLUMN = 0.77
LEFT_LOW = 1.48  # left from XN1's drain up to the output gates
LEFT_HIGH = 3.15  # left on to the keepers
A_COLUMN = 2.9
KEEPER_GATE = 1.6  # where each keeper's gate bar is reached from its track
LEFT_TRACK = 16.0  # Metal3, left to XP2's gate
RIGHT_TRACK = 16.7  # Metal3, right to XP1's gate


def mirror(x):
    return WIDTH - x


def activ_width(kind, w, l, ng):
    return kit.mos(kind, w, l, ng).terminals["activ"][0][2]


def drain_x(kind, w, l, ng):
    return kit.centre(kit.mos(kind, w, l, ng).terminals["D"][0])[0]


class Mos:
    """A placed sg13_hv device with its strips left to right and its gate bar on `side`."""

    def __init__(self, cell, kind, w, l, ng, x, y, side):
        self.cell = cell
        self.placed = kit.mos(kind, w, l, ng).place(cell, (x, y))
        self.strips = sorted(self.placed["S"] + self.placed["D"])
        self.activ = self.placed["activ"][0]
        self.side = side
        self.bar = kit.gate_strap(cell, self.placed, side=side)

    def strip_x(self, index):
        return kit.centre(self.strips[index])[0]

    def gate_x(self):
        return kit.centre(self.bar)[0]

    def band(self):
        """Metal1 band of the gate bar, kept 0.18 um off the strips' ends and deep enough for a
        via pad; returns the band and the height of a via on it."""
        if self.side == "bottom":
            edge = self.activ[1]
            return (edge - 0.50, edge - 0.18), edge - 0.35
        edge = self.activ[3]
        return (edge + 0.18, edge + 0.50), edge + 0.35

    def gate_via(self, x, top="Metal2"):
        """Gate bar run on Metal1 to x, with a via up to `top` there; returns the via's centre."""
        (low, high), y = self.band()
        kit.rect(self.cell, "Metal1", min(x - WIRE / 2, self.bar[0]), low,
                 max(x + WIRE / 2, self.bar[2]), high)
        kit.via(self.cell, "Metal1", top, square(x, y))
        return x, y

    def strip_via(self, index, y=None):
        x = self.strip_x(index)
        y = kit.centre(self.strips[index])[1] if y is None else y
        kit.via(self.cell, "Metal1", "Metal2", square(x, y))
        return x, y

    def to_rail(self, indices, rail):
        for index in indices:
            x0, y0, x1, y1 = self.strips[index]
            kit.rect(self.cell, "Metal1", x0, min(y0, rail[3] - 0.1), x1, max(y1, rail[1] + 0.1))


def rail(cell, kind, y, width=WIDTH):
    """A tie across the cell at height y (Activ 0.5 um high) with its Metal1 run to both edges."""
    if kind == "p":
        kit.ptap(cell, TAP_MARGIN, y, width - TAP_MARGIN, y + 0.5)
    else:
        kit.ntap(cell, TAP_MARGIN, y, width - TAP_MARGIN, y + 0.5, well=False)
    return kit.rect(cell, "Metal1", 0, y, width, y + 0.5)


def draw():
    cell = gdstk.Cell("hs_ls")

    # VDDD RAIL AND INPUT PMOS
    # XIP stands under XIN with its drain in line with XIN's
    vddd = rail(cell, "n", ENCLOSURE)
    xin_x = WIDTH / 2 - activ_width("nmos", 1, 0.45, 1) / 2
    xip_x = xin_x + drain_x("nmos", 1, 0.45, 1) - drain_x("pmos", 2, 0.4, 1)
    xip = Mos(cell, "pmos", 2, 0.4, 1, xip_x, vddd[3] + TIE, "top")
    xip.to_rail([0], vddd)
    vddd_well_top = xip.activ[3] + ENCLOSURE
    kit.rect(cell, "NWell", 0, 0, WIDTH, vddd_well_top)

    # NMOS BELOW THE VSS RAIL
    # XN1 and XN2 either side of XIN, sources at their outer strips and up to the rail
    low = vddd_well_top + ENCLOSURE
    xn1 = Mos(cell, "nmos", 4, 0.45, 2, 0.5, low, "bottom")
    xin = Mos(cell, "nmos", 1, 0.45, 1, xin_x, low, "bottom")
    xn2_x = mirror(0.5 + activ_width("nmos", 4, 0.45, 2))
    xn2 = Mos(cell, "nmos", 4, 0.45, 2, xn2_x, low, "bottom")
    vss = rail(cell, "p", xn1.activ[3] + TIE)
    xn1.to_rail([0, 2], vss)
    xn2.to_rail([0, 2], vss)
    xin.to_rail([0], vss)

    # A: XN1's and XIN's bars joined, XIP's bar up to them, down to the bottom edge
    (band_low, band_high), band_y = xn1.band()
    kit.rect(cell, "Metal1", xn1.bar[0], band_low, xin.bar[2], band_high)
    kit.rect(cell, "Metal1", xip.gate_x() - 0.155, xip.activ[3] + 0.18, xip.gate_x() + 0.155,
             band_high)
    xn1.gate_via(A_COLUMN)
    wire(cell, "Metal2", A_COLUMN, WIRE / 2, A_COLUMN, band_y)
    a_port = (A_COLUMN - WIRE / 2, 0, A_COLUMN + WIRE / 2, 0.5)

    # a_bar: XIP's and XIN's drains to XN2's gate
    x, top = xin.strip_via(1)
    _, bottom = xip.strip_via(1)
    wire(cell, "Metal2", x, bottom, x, top)
    gate = xn2.gate_via(kit.centre(xn2.placed["G"][0])[0])
    wire(cell, "Metal2", x, gate[1], gate[0], gate[1])
    net_name(cell, "a_bar", "Metal2", (x, (top + bottom) / 2))

    # OUTPUT NMOS ON THE VSS RAIL
    middle = vss[3] + TIE
    xyn = Mos(cell, "nmos", 1, 0.45, 1, PMOS_MARGIN, middle, "top")
    xbn_x = mirror(PMOS_MARGIN + activ_width("nmos", 1, 0.45, 1))
    xbn = Mos(cell, "nmos", 1, 0.45, 1, xbn_x, middle, "top")
    xyn.to_rail([1], vss)
    xbn.to_rail([0], vss)

    # VDD WELL: OUTPUT PMOS BELOW THE RAIL, KEEPERS ABOVE IT
    vdd_well_bottom = xyn.activ[3] + ENCLOSURE
    upper = vdd_well_bottom + ENCLOSURE
    xyp = Mos(cell, "pmos", 2, 0.4, 1, PMOS_MARGIN, upper, "bottom")
    xbp_x = mirror(PMOS_MARGIN + activ_width("pmos", 2, 0.4, 1))
    xbp = Mos(cell, "pmos", 2, 0.4, 1, xbp_x, upper, "bottom")
    vdd = rail(cell, "n", xyp.activ[3] + TIE)
    xyp.to_rail([1], vdd)
    xbp.to_rail([0], vdd)
    keeper_y = vdd[3] + TIE
    xp1 = Mos(cell, "pmos", 0.5, 2, 1, PMOS_MARGIN, keeper_y, "top")
    xp2_x = mirror(PMOS_MARGIN + activ_width("pmos", 0.5, 2, 1))
    xp2 = Mos(cell, "pmos", 0.5, 2, 1, xp2_x, keeper_y, "top")
    xp1.to_rail([0], vdd)
    xp2.to_rail([1], vdd)
    vdd_well_top = xp1.activ[3] + ENCLOSURE
    kit.rect(cell, "NWell", 0, vdd_well_bottom, WIDTH, vdd_well_top)

    # LATCH NODES
    # Each rises from its pull-down's drain, meets both output gates in the gap between the output
    # devices, and goes on to its keeper's drain. The keepers' gates cross on Metal3 above them.
    gap_y = (xyn.activ[3] + xyp.activ[1]) / 2
    for name, pull_down, n_out, p_out, keeper, other, sign in (
            ("left", xn1, xyn, xyp, xp1, xp2, 1), ("right", xn2, xbn, xbp, xp2, xp1, -1)):
        low_x = LEFT_LOW if sign > 0 else mirror(LEFT_LOW)
        high_x = LEFT_HIGH if sign > 0 else mirror(LEFT_HIGH)
        gate_x = KEEPER_GATE if sign < 0 else mirror(KEEPER_GATE)
        track = LEFT_TRACK if sign > 0 else RIGHT_TRACK
        _, start = pull_down.strip_via(1)
        left = min(n_out.gate_x(), p_out.gate_x()) - 0.155
        right = max(n_out.gate_x(), p_out.gate_x()) + 0.155
        kit.rect(cell, "Metal1", left, n_out.band()[0][0], right, p_out.band()[0][1])
        kit.rect(cell, "Metal1", min(low_x - WIRE / 2, left), gap_y - WIRE / 2,
                 max(low_x + WIRE / 2, right), gap_y + WIRE / 2)
        kit.via(cell, "Metal1", "Metal2", square(low_x, gap_y))
        wire(cell, "Metal2", low_x, start, low_x, gap_y)
        wire(cell, "Metal2", low_x, gap_y, high_x, gap_y)
        drain = keeper.strip_via(1 if sign > 0 else 0)
        wire(cell, "Metal2", high_x, gap_y, high_x, track)
        kit.via(cell, "Metal2", "Metal3", square(high_x, track))
        wire(cell, "Metal3", high_x, track, gate_x, track)
        kit.via(cell, "Metal2", "Metal3", square(gate_x, track))
        point = other.gate_via(gate_x)
        wire(cell, "Metal2", gate_x, point[1], gate_x, track)
        net_name(cell, name, "Metal2", (high_x, (gap_y + drain[1]) / 2))

    # OUTPUTS
    ports = {}
    for name, n_out, p_out, x in (("Y", xyn, xyp, Y_COLUMN), ("YB", xbn, xbp, mirror(Y_COLUMN))):
        index = 0 if x < WIDTH / 2 else 1
        _, bottom = n_out.strip_via(index)
        p_out.strip_via(index)
        kit.rect(cell, "Metal2", x - WIRE / 2, bottom - WIRE / 2, x + WIRE / 2, HEIGHT)
        ports[name] = (x - WIRE / 2, HEIGHT - 0.5, x + WIRE / 2, HEIGHT)

    assert [vddd[1], vss[1], vdd[1]] == list(RAILS.values()), (vddd, vss, vdd)

    # THICK GATE OXIDE OVER THE WHOLE CELL
    kit.rect(cell, "ThickGateOx", 0, 0, WIDTH, HEIGHT)

    # PORTS
    kit.port(cell, "A", "Metal2", a_port)
    for name, box in ports.items():
        kit.port(cell, name, "Metal2", box)
    kit.port(cell, "VDDD", "Metal1", vddd)
    kit.port(cell, "VSS", "Metal1", vss)
    kit.port(cell, "VDD", "Metal1", vdd)
    return cell
