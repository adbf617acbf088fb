import gdstk

from layout import kit
from layout.kit import horizontal, square, vertical

# MIRROR ARRAY
# Three rows, each one 8-finger nmosHV of 4.25/4 um fingers with a dummy finger at both ends. The two
# fingers on either side of a drain strip belong to one device: A is the diode XDIODE, B is XIBC and
# C is XIBB. Each device has one pair in every row and every column, so all three centroids fall on
# the array centre.
PLAN = [
    "AABBCC",
    "BBCCAA",
    "CCAABB",
]
DRAINS = {"A": "NB", "B": "IBC", "C": "IBB"}
FINGER_W = 4.25
FINGER_L = 4.0
FINGERS = 8
TIE = 0.6
TIE_GAP = 0.7
GATE_GAP = 1.04
TRACKS = [0.0, 0.8, -0.8]  # drain tracks on Metal3, from the row centre
COLUMNS = {"NB": 11.1, "IBC": 15.48, "IBB": 19.86}  # Metal2 risers, over gate centres

WIRE = 0.3


def gate_contact(cell, gate, y0, y1):
    return kit.contact(cell, (gate[0], y0, gate[2], y1), base="GatPoly")


def mirror_array(cell):
    """The three rows, their ties and gate bars, and the drains out to the risers. Returns the
    top of the array and the VSS rail."""
    for device in DRAINS:
        assert all(row[0::2].count(device) == 1 for row in PLAN), device
        assert sorted(row[0::2].index(device) for row in PLAN) == [0, 1, 2], device
    device = kit.mos("nmos", w=FINGER_W * FINGERS, l=FINGER_L, ng=FINGERS)
    width = device.terminals["activ"][0][2]
    pair_pitch = 2 * FINGER_W + GATE_GAP + 2 * TIE_GAP + TIE
    bottoms = [TIE + TIE_GAP + (row // 2) * pair_pitch + (row % 2) * (FINGER_W + GATE_GAP)
               for row in range(len(PLAN))]
    left, right = -TIE_GAP - TIE, width + TIE_GAP + TIE

    # TIES
    top_row = bottoms[-1] + FINGER_W
    tie_rows = [(0.0, TIE), (bottoms[1] + FINGER_W + TIE_GAP, bottoms[1] + FINGER_W + TIE_GAP + TIE),
                (top_row + 1.0, top_row + 1.0 + TIE)]
    tie_metal = kit.tie_ladder(cell, left, right, tie_rows, TIE)

    ends = {net: [] for net in DRAINS.values()}
    bars = []
    sources = [0, 1] + list(range(3, FINGERS, 2)) + [FINGERS]
    for row, plan in enumerate(PLAN):
        y0 = bottoms[row]
        mirrored = row % 2 == 1
        placed = device.place(cell, (0, y0 + FINGER_W) if mirrored else (0, y0), mirror=mirrored)
        strips = sorted(placed["S"] + placed["D"])
        gates = placed["G"]

        # sources and end dummies to the tie
        edge, tie_edge = kit.row_to_tie(tie_metal, y0, FINGER_W, mirrored)
        low, high = sorted((edge, tie_edge))
        for index in sources:
            kit.rect(cell, "Metal1", strips[index][0], low, strips[index][2], high)
        for finger in (0, FINGERS - 1):
            gate = gates[finger]
            box = (edge + 0.18, edge + 0.48) if mirrored else (edge - 0.48, edge - 0.18)
            pad = gate_contact(cell, gate, *box)
            low, high = sorted((pad[1] if mirrored else pad[3], tie_edge))
            kit.rect(cell, "Metal1", strips[finger][0], low, strips[finger + 1][2], high)

        # drains onto one Metal3 track for each device
        centre = y0 + FINGER_W / 2
        for slot in range(0, len(plan), 2):
            net = DRAINS[plan[slot]]
            x = kit.centre(strips[slot + 2])[0]
            track = centre + TRACKS[slot // 2]
            kit.via(cell, "Metal1", "Metal3", square(x, track))
            ends[net].append((track, x))

        # gate bar above even rows, shared with the odd row above
        if mirrored:
            continue
        top = y0 + FINGER_W
        shared = row + 1 < len(PLAN)
        for gate in gates[1:-1]:
            gate_contact(cell, gate, top + 0.18, top + (GATE_GAP - 0.18 if shared else 0.48))
        high = top + GATE_GAP - 0.2 if shared else top + 0.46
        bars.append(kit.rect(cell, "Metal1", gates[1][0], top + 0.2, gates[-2][2], high))

    # RISERS
    # Each net's tracks meet its own Metal2 riser, which goes on up to the cell's top edge. The NB
    # riser also takes both gate bars.
    for net, points in ends.items():
        x = COLUMNS[net]
        for track in sorted({track for track, _ in points}):
            xs = [column for level, column in points if level == track] + [x]
            horizontal(cell, "Metal3", track, min(xs), max(xs))
            kit.via(cell, "Metal2", "Metal3", square(x, track))
    for bar in bars:
        kit.via(cell, "Metal1", "Metal2", square(COLUMNS["NB"], kit.centre(bar)[1]))

    kit.rect(cell, "ThickGateOx", left - 0.4, -0.4, right + 0.4, tie_rows[-1][1] + 0.4)
    return {
        "lowest": {net: min(track for track, _ in points) for net, points in ends.items()},
        "left": left,
        "right": right,
        "top": tie_rows[-1][1],
        "tie_top": tie_metal[-1],
        "VSS": (left + 0.05, 0.05, right - 0.05, TIE - 0.05),
    }


def switches(cell, array):
    """XSWITCH (IREF to NB) and XCLAMPNB (NB to VSS) above the array, either side of the NB riser,
    each strip on NB joined to it below the device. Returns the ports drawn here."""
    row_y = array["top"] + 1.2
    nb_x = COLUMNS["NB"]
    switch = kit.mos("nmos", w=4, l=0.45, ng=1)
    clamp = kit.mos("nmos", w=1, l=0.45, ng=1)
    switch_width = switch.terminals["activ"][0][2]
    placed = {
        "XSWITCH": switch.place(cell, (nb_x - 0.8 - switch_width, row_y)),
        "XCLAMPNB": clamp.place(cell, (nb_x + 0.8, row_y)),
    }
    top_edge = row_y + switch.terminals["activ"][0][3] + 2.0
    ports = {}
    for name, item in placed.items():
        activ = item["activ"][0]
        strips = sorted(item["S"] + item["D"])
        outer, inner = (strips[0], strips[1]) if name == "XSWITCH" else (strips[1], strips[0])

        # NB strip down to a bar over to the riser
        bar_low, bar_high = activ[1] - 0.55, activ[1] - 0.25
        kit.rect(cell, "Metal1", inner[0], bar_low, inner[2], inner[1])
        kit.rect(cell, "Metal1", min(inner[0], nb_x), bar_low, max(inner[2], nb_x), bar_high)

        # the switch's outer strip is IREF, the clamp's is VSS on the tie below
        if name == "XSWITCH":
            x = kit.centre(outer)[0]
            middle = (activ[1] + activ[3]) / 2
            kit.via(cell, "Metal1", "Metal2", square(x, middle))
            vertical(cell, "Metal2", x, middle, top_edge - WIRE / 2)
            ports["IREF"] = (x - WIRE / 2, top_edge - 0.5, x + WIRE / 2, top_edge)
        else:
            kit.rect(cell, "Metal1", outer[0], array["tie_top"][3] - 0.1, outer[2], outer[1])

        # gate out on the outer side and up to the top edge
        strap = kit.gate_strap(cell, item, side="top")
        gate_x = activ[0] - 0.6 if name == "XSWITCH" else activ[2] + 0.6
        strap_y = activ[3] + 0.33
        kit.rect(cell, "Metal1", min(gate_x - 0.15, strap[0]), strap_y - 0.13,
                 max(gate_x + 0.15, strap[2]), strap_y + 0.13)
        kit.via(cell, "Metal1", "Metal2", square(gate_x, strap_y))
        vertical(cell, "Metal2", gate_x, strap_y, top_edge - WIRE / 2)
        net = "EN" if name == "XSWITCH" else "ENB"
        ports[net] = (gate_x - WIRE / 2, top_edge - 0.5, gate_x + WIRE / 2, top_edge)

    bar_y = row_y - 0.4
    kit.via(cell, "Metal1", "Metal2", square(nb_x, bar_y))
    for net, x in COLUMNS.items():
        vertical(cell, "Metal2", x, array["lowest"][net], top_edge - WIRE / 2)
        ports[net] = (x - WIRE / 2, top_edge - 0.5, x + WIRE / 2, top_edge)

    kit.rect(cell, "ThickGateOx", array["left"] - 0.4, row_y - 0.8, array["right"] + 0.4,
             row_y + switch.terminals["activ"][0][3] + 0.9)
    return ports, top_edge


def draw():
    cell = gdstk.Cell("hs_bias")
    array = mirror_array(cell)
    ports, top_edge = switches(cell, array)
    ports["VSS"] = array["VSS"]

    # VDD has no device here; its pin is a Metal1 stub on the top edge for the level above
    x = array["right"] - 2.0
    ports["VDD"] = kit.rect(cell, "Metal1", x - 1.0, top_edge - 0.5, x, top_edge)

    metals = {"VSS": "Metal1", "VDD": "Metal1"}
    for net, box in ports.items():
        kit.port(cell, net, metals.get(net, "Metal2"), box)
    return cell
