import gdstk

from layout import kit
from layout.hs_ls import ENCLOSURE, RAILS, TIE, WIRE, Mos, rail
from layout.kit import gate_contact, net_name, square, wire

# The cell stands in the shifters' row on their VDDD, VSS and VDD rails. The detector's pull-up
# chain lies under the VSS rail in a VDD well of its own, the logic runs left to right between VSS
# and VDD, and the transmission gates stand above the VDD rail.
WIDTH = 55.6
HEIGHT = 22.5
PAD = 0.39  # a via's Metal2 pad; drain bars are as wide, so that no pad leaves a notch
SIDE_WELL = 1.8  # chain well from the side edges: NW.b1 against a shifter's VDDD well

# LOGIC ROW
# NMOS tops and PMOS bottoms are level, so every gate bar lies in one gap with a Metal2 hop
# between neighbours at its middle height and the drains' Metal2 bars above and below it.
NMOS_TOP = RAILS["VSS"] + 0.5 + TIE + 1.0
PMOS_BOTTOM = RAILS["VDD"] - TIE - 2.0
GAP_Y = (NMOS_TOP + PMOS_BOTTOM) / 2
NMOS_BAR = NMOS_TOP - 0.25
PMOS_BAR = PMOS_BOTTOM + 0.5
COLUMN_SPACE = 0.6  # from a column's output line to the next column's input
INPUT_OFFSET = 0.35  # from a column's input line to its devices

# CHAIN
CHAIN_X = SIDE_WELL + ENCLOSURE
CHAIN_Y = RAILS["VDDD"] + 0.73
CHAIN_PITCH = 0.8  # the gate fingers overlap, so the four gates are one poly plate
CHAIN_TABS = (1.0, 25.0, 49.0)  # poly contacts onto the VDDD rail, from the chain's left end

# SWITCHES
SWITCH_PMOS_Y = RAILS["VDD"] + 0.5 + 0.72
SWITCH_GAP = 0.8
SWITCH_OFFSET = 1.4  # from the EN line to the switches


class Column:
    """One logic stage: an NMOS under a PMOS (or an NMOS alone), gates joined at x_in."""

    def __init__(self, cell, x_in, nmos, pmos=None, top="Metal2"):
        x = x_in + INPUT_OFFSET
        w, l, ng = nmos
        height = w / ng
        self.n = Mos(cell, "nmos", w, l, ng, x, NMOS_TOP - height, "top")
        self.devices = [self.n]
        if pmos:
            self.p = Mos(cell, "pmos", *pmos, x, PMOS_BOTTOM, "bottom")
            self.devices.append(self.p)
        self.x_in = x_in
        self.x_out = max(device.activ[2] for device in self.devices) + INPUT_OFFSET

        # gate join and input
        (low, high), _ = self.n.band()
        kit.rect(cell, "Metal1", x_in - WIRE / 2, low, self.n.bar[2], high)
        if pmos:
            (p_low, p_high), _ = self.p.band()
            kit.rect(cell, "Metal1", x_in - WIRE / 2, p_low, self.p.bar[2], p_high)
            high = p_high
        kit.rect(cell, "Metal1", x_in - WIRE / 2, low, x_in + WIRE / 2,
                 max(high, GAP_Y + WIRE / 2))
        kit.via(cell, "Metal1", top, square(x_in, GAP_Y))

        # sources to the rails, drains on Metal2 bars to the output line
        strips = self.n.strips
        outputs(cell, self.x_out, NMOS_BAR, strips[0::2], strips[1::2], RAILS["VSS"])
        if pmos:
            strips = self.p.strips
            outputs(cell, self.x_out, PMOS_BAR, strips[0::2], strips[1::2], RAILS["VDD"])
        wire(cell, "Metal2", self.x_out, NMOS_BAR, self.x_out, PMOS_BAR if pmos else GAP_Y)


def outputs(cell, x_out, y, sources, drains, rail):
    """Sources run on Metal1 to the rail whose lower edge is at `rail`; drains join on a Metal2
    bar at y that ends on the output line at x_out."""
    for strip in sources:
        kit.rect(cell, "Metal1", strip[0], min(strip[1], rail + 0.4), strip[2],
                 max(strip[3], rail + 0.1))
    for strip in drains:
        kit.via(cell, "Metal1", "Metal2", square(kit.centre(strip)[0], y))
    first = kit.centre(drains[0])[0]
    kit.rect(cell, "Metal2", first - PAD / 2, y - PAD / 2, x_out + WIRE / 2, y + PAD / 2)


def nand(cell, x_in):
    """run_bar = NAND(ENIN, present). One two-finger NMOS is the series pair (VSS, stack,
    run_bar from the left) and one two-finger PMOS the parallel pair (VDD, run_bar, VDD). The
    left fingers take present from the left; the right fingers are joined in the gap, where ENIN
    arrives on Metal3. Returns the output line's x and ENIN's x."""
    x = x_in + INPUT_OFFSET
    n = kit.mos("nmos", 2, 0.45, 2).place(cell, (x, NMOS_TOP - 1.0))
    p = kit.mos("pmos", 2, 0.4, 2).place(cell, (x, PMOS_BOTTOM))
    n_strips = sorted(n["S"] + n["D"])
    p_strips = sorted(p["S"] + p["D"])
    x_out = max(n["activ"][0][2], p["activ"][0][2]) + INPUT_OFFSET
    n_pads = [gate_contact(cell, gate, above=True) for gate in n["G"]]
    p_pads = [gate_contact(cell, gate, above=False) for gate in p["G"]]

    # present: left fingers, bars out to the input line
    n_band = (NMOS_TOP + 0.18, NMOS_TOP + 0.50)
    p_band = (PMOS_BOTTOM - 0.50, PMOS_BOTTOM - 0.18)
    kit.rect(cell, "Metal1", x_in - WIRE / 2, n_band[0], n_pads[0][2], n_band[1])
    kit.rect(cell, "Metal1", x_in - WIRE / 2, p_band[0], p_pads[0][2], p_band[1])
    kit.rect(cell, "Metal1", x_in - WIRE / 2, n_band[0], x_in + WIRE / 2, p_band[1])
    kit.via(cell, "Metal1", "Metal2", square(x_in, GAP_Y))

    # ENIN: right fingers joined across the gap
    joint = kit.bbox_of([n_pads[1], p_pads[1]])
    kit.rect(cell, "Metal1", joint[0], n_band[0], joint[2], p_band[1])
    enin_x = kit.centre(joint)[0]
    kit.via(cell, "Metal1", "Metal3", square(enin_x, GAP_Y))

    # run_bar
    outputs(cell, x_out, NMOS_BAR, [n_strips[0]], [n_strips[2]], RAILS["VSS"])
    outputs(cell, x_out, PMOS_BAR, [p_strips[0], p_strips[2]], [p_strips[1]], RAILS["VDD"])
    wire(cell, "Metal2", x_out, NMOS_BAR, x_out, PMOS_BAR)
    return x_out, enin_x


def chain(cell):
    """XDP1 to XDP4 stacked from the VDDD rail up, in series end to end: XDP1's left end is
    absent, XDP4's left end VDD. The well's tie above the stack is VDD. Returns the absent end's
    via centre and the tie's Metal1."""
    device = kit.mos("pmos", 0.5, 50, 1)
    rows = [device.place(cell, (CHAIN_X, CHAIN_Y + index * CHAIN_PITCH)) for index in range(4)]
    strips = [sorted(row["S"] + row["D"]) for row in rows]
    activ = kit.bbox_of([row["activ"][0] for row in rows])

    # series joins: up1 on the right of XDP1/XDP2, up2 on the left of XDP2/XDP3, up3 on the right
    # of XDP3/XDP4
    for lower, side in ((0, 1), (1, 0), (2, 1)):
        a, b = strips[lower][side], strips[lower + 1][side]
        kit.rect(cell, "Metal1", a[0], a[1], a[2], b[3])

    # VDD tie and well
    tie = kit.ntap(cell, activ[0], activ[3] + TIE, activ[2], activ[3] + TIE + 0.5, well=False)
    top = strips[3][0]
    kit.rect(cell, "Metal1", top[0], top[1], top[2], tie[1] + 0.1)
    kit.rect(cell, "NWell", activ[0] - ENCLOSURE, activ[1] - ENCLOSURE, activ[2] + ENCLOSURE,
             tie[3] + 0.05 + ENCLOSURE)

    # gates onto the VDDD rail
    gate_bottom = rows[0]["G"][0][1]
    for offset in CHAIN_TABS:
        x = CHAIN_X + offset
        kit.rect(cell, "GatPoly", x, RAILS["VDDD"], x + 0.5, gate_bottom + 0.01)
        kit.contact(cell, (x, RAILS["VDDD"], x + 0.5, RAILS["VDDD"] + 0.5), base="GatPoly")

    bottom = strips[0][0]
    absent = kit.centre(bottom)
    kit.via(cell, "Metal1", "Metal2", square(*absent))
    return absent, tie


def switches(cell, x, en, enb):
    """XZP and XHP in the VDD well above the rail, XZN and XHN above them, each NMOS's middle or
    right strip in line with its PMOS's. VREF is the outer strips, joined by a Metal1 bar under the
    PMOS and over the NMOS. EN and ENB reach the gate bars from their lines at x = en and enb.
    Returns the ports."""
    x_hp = x + kit.mos("pmos", 8, 0.4, 2).terminals["activ"][0][2] + SWITCH_GAP
    pmos = [Mos(cell, "pmos", 8, 0.4, 2, x, SWITCH_PMOS_Y, "top"),
            Mos(cell, "pmos", 4, 0.4, 1, x_hp, SWITCH_PMOS_Y, "top")]
    well_top = pmos[0].activ[3] + ENCLOSURE
    nmos_y = well_top + ENCLOSURE
    nmos = [Mos(cell, "nmos", 4, 0.45, 2, x - 0.05, nmos_y, "bottom"),
            Mos(cell, "nmos", 2, 0.45, 1, x_hp - 0.05, nmos_y, "bottom")]
    right = max(device.activ[2] for device in pmos + nmos)
    vref_x = right + 0.5

    # gate bars out to the EN and ENB lines
    for devices, line in ((pmos, en), (nmos, enb)):
        (low, high), y = devices[0].band()
        kit.rect(cell, "Metal1", line - WIRE / 2, low, devices[-1].bar[2], high)
        kit.via(cell, "Metal1", "Metal2", square(line, y))

    # VREF bars
    bars = []
    for devices, below in ((pmos, True), (nmos, False)):
        outer = [devices[0].strips[0], devices[0].strips[2], devices[1].strips[0]]
        if below:
            edge = devices[0].activ[1]
            bar = kit.rect(cell, "Metal1", outer[0][0], edge - 0.45, vref_x + WIRE / 2, edge - 0.18)
        else:
            edge = devices[0].activ[3]
            bar = kit.rect(cell, "Metal1", outer[0][0], edge + 0.18, vref_x + WIRE / 2, edge + 0.45)
        for strip in outer:
            kit.rect(cell, "Metal1", strip[0], min(strip[1], bar[1]), strip[2],
                     max(strip[3], bar[3]))
        kit.via(cell, "Metal1", "Metal2", square(vref_x, kit.centre(bar)[1]))
        bars.append(bar)
    wire(cell, "Metal2", vref_x, kit.centre(bars[0])[1], vref_x, HEIGHT - WIRE / 2)

    # Z and OUT straight up to the top edge
    ports = {"VREF": vref_x}
    for name, p_device, n_device in (("Z", pmos[0], nmos[0]), ("OUT", pmos[1], nmos[1])):
        x_line = p_device.strip_x(1)
        _, bottom = p_device.strip_via(1)
        n_device.strip_via(1)
        wire(cell, "Metal2", x_line, bottom, x_line, HEIGHT - WIRE / 2)
        ports[name] = x_line

    kit.rect(cell, "NWell", x - ENCLOSURE, RAILS["VDD"] - ENCLOSURE, right + ENCLOSURE, well_top)
    return ports


def draw():
    cell = gdstk.Cell("hs_pd")

    # RAILS
    vddd = kit.rect(cell, "Metal1", 0, RAILS["VDDD"], WIDTH, RAILS["VDDD"] + 0.5)
    vss = rail(cell, "p", RAILS["VSS"], WIDTH)
    vdd = rail(cell, "n", RAILS["VDD"], WIDTH)
    vdd_well_bottom = NMOS_TOP + ENCLOSURE
    kit.rect(cell, "NWell", 0, vdd_well_bottom, WIDTH, RAILS["VDD"] + 0.5 + ENCLOSURE)

    # DETECTOR
    # VDDD rises on the detector's input line, just left of where absent leaves the chain.
    absent, chain_tie = chain(cell)
    detector = Column(cell, absent[0] - 0.67, (1, 1, 1))
    vddd_x = detector.x_in
    kit.via(cell, "Metal1", "Metal2", square(vddd_x, kit.centre(vddd)[1]))
    wire(cell, "Metal2", vddd_x, kit.centre(vddd)[1], vddd_x, GAP_Y)
    wire(cell, "Metal2", absent[0], absent[1], detector.x_out, absent[1])
    wire(cell, "Metal2", detector.x_out, absent[1], detector.x_out, GAP_Y)
    net_name(cell, "absent", "Metal2", (detector.x_out, GAP_Y - 1.0))

    # The chain's well tie takes VDD from the rail at the right end.
    riser = chain_tie[2] - 0.5
    kit.via(cell, "Metal1", "Metal2", square(riser, kit.centre(chain_tie)[1]))
    kit.via(cell, "Metal1", "Metal2", square(riser, kit.centre(vdd)[1]))
    wire(cell, "Metal2", riser, kit.centre(chain_tie)[1], riser, kit.centre(vdd)[1])

    # LOGIC, LEFT TO RIGHT
    inverter = Column(cell, detector.x_out + COLUMN_SPACE, (0.5, 0.45, 1), (1, 0.4, 1))
    nand_in = inverter.x_out + COLUMN_SPACE
    nand_out, enin_x = nand(cell, nand_in)
    run = Column(cell, nand_out + COLUMN_SPACE, (1.5, 0.45, 2), (3, 0.4, 2))
    run_b = Column(cell, run.x_out + COLUMN_SPACE, (12, 0.45, 12), (24, 0.4, 12))
    stop = Column(cell, run_b.x_out + COLUMN_SPACE, (1.5, 0.45, 2), (3, 0.4, 2), top="Metal3")
    go = Column(cell, stop.x_out + COLUMN_SPACE, (1.5, 0.45, 2), (3, 0.4, 2))
    enable = Column(cell, go.x_out + COLUMN_SPACE, (12, 0.45, 12), (24, 0.4, 12))
    hops = ((detector.x_out, inverter.x_in), (inverter.x_out, nand_in), (nand_out, run.x_in),
            (run.x_out, run_b.x_in), (stop.x_out, go.x_in), (go.x_out, enable.x_in))
    for start, end in hops:
        wire(cell, "Metal2", start, GAP_Y, end, GAP_Y)

    # run_bar also goes past the ENB driver to the EN chain, on Metal3
    kit.via(cell, "Metal2", "Metal3", square(nand_out, GAP_Y))
    wire(cell, "Metal3", nand_out, GAP_Y, stop.x_in, GAP_Y)
    net_name(cell, "present", "Metal2", ((inverter.x_out + nand_in) / 2, GAP_Y))
    net_name(cell, "run_bar", "Metal3", ((nand_out + stop.x_in) / 2, GAP_Y))

    # ENIN from the bottom edge on Metal3
    wire(cell, "Metal3", enin_x, WIRE / 2, enin_x, GAP_Y)

    # EN AND ENB TO THE TOP EDGE AND THE SWITCHES
    for line in (run_b.x_out, enable.x_out):
        wire(cell, "Metal2", line, PMOS_BAR, line, HEIGHT - WIRE / 2)
    ports = switches(cell, enable.x_out + SWITCH_OFFSET, enable.x_out, run_b.x_out)
    ports.update(EN=enable.x_out, ENB=run_b.x_out)

    # THICK GATE OXIDE OVER THE WHOLE CELL
    kit.rect(cell, "ThickGateOx", 0, 0, WIDTH, HEIGHT)

    # PORTS
    for name, x in ports.items():
        kit.port(cell, name, "Metal2", (x - WIRE / 2, HEIGHT - 0.5, x + WIRE / 2, HEIGHT))
    kit.port(cell, "ENIN", "Metal3", (enin_x - WIRE / 2, 0, enin_x + WIRE / 2, 0.5))
    kit.port(cell, "VDDD", "Metal1", vddd)
    kit.port(cell, "VSS", "Metal1", vss)
    kit.port(cell, "VDD", "Metal1", vdd)
    return cell
