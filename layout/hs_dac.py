import gdstk

from layout import kit
from layout.kit import horizontal, net_name, square, vertical

# UNIT ARRAY
# Nine rows, each one 12-finger nmosHV of 5/4 um units with a dummy finger at both ends. The two
# fingers on either side of a drain strip belong to one bit, so PLAN lists the ten inner fingers of a
# row in drain-sharing pairs, from the bottom row up. B is the base, 0 to 5 the bits, and x a dummy
# finger that only lends its drain strip to its neighbour's bit. The plan is point symmetric about the
# array centre, the drain strip of bit 1 in the middle row, except for bit 0 and one base unit, which
# share the two places beside it. Their partners (the two x) are dummies.
PLAN = [
    "55BB55BB55",
    "3344442244",
    "BB553355BB",
    "55BB55BB55",
    "44xB110x44",
    "55BB55BB55",
    "BB553355BB",
    "4422444433",
    "55BB55BB55",
]
UNITS = {"B": 25, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32}
DRAINS = {"B": "base", "0": "drain0", "1": "drain1", "2": "drain2", "3": "drain3", "4": "drain4",
          "5": "drain5"}
UNIT_W = 5.0
UNIT_L = 4.0
FINGERS = 12
TIE = 0.6  # p+ rows between row pairs and around the array
TIE_GAP = 0.7  # Activ gap from a row to its tie, past the gate contacts of the dummies
GATE_GAP = 1.04  # Activ gap between two rows whose gate contacts face each other
TRACKS = [0.0, 0.8, -0.8, 1.6]  # drain tracks on Metal3, from the row centre
CLEAR = 0.6  # least distance from a collector to a drain strip's Via1

# SWITCHES
# name, bit, w, l, ng; left to right in the order of the tail ports
SWITCHES = [
    ("XSW5", "5", 16, 0.45, 8),
    ("XSW4", "4", 8, 0.45, 4),
    ("XSW3", "3", 4, 0.45, 2),
    ("XSW2", "2", 2, 0.45, 1),
    ("XSW1", "1", 1, 0.45, 1),
    ("XSW0", "0", 0.5, 0.45, 1),
    ("XSWB", "B", 12.5, 0.45, 5),
]
TAILS = {"B": "TB", "0": "T0", "1": "T1", "2": "T2", "3": "T3", "4": "T4", "5": "T5"}
GATES = {"B": "EN", "0": "D0", "1": "D1", "2": "D2", "3": "D3", "4": "D4", "5": "D5"}
LEFT_SWITCHES = 4  # gates to the left edge; the others go right
SWITCH_START = 6.0
SWITCH_GAP = 1.6
PORT_PITCH = 0.7
LEVEL_PITCH = 0.7

WIRE = 0.3


def gate_contact(cell, gate, y0, y1):
    """Poly contact of one finger between y0 and y1, outside the Activ."""
    return kit.contact(cell, (gate[0], y0, gate[2], y1), base="GatPoly")


def check_plan():
    counts = {bit: sum(row.count(bit) for row in PLAN) for bit in UNITS}
    assert counts == UNITS, counts
    for index, row in enumerate(PLAN):
        assert len(row) == FINGERS - 2, row
        for slot in range(0, len(row), 2):
            pair = set(row[slot:slot + 2]) - {"x"}
            assert len(pair) == 1, (index, row)
        opposite = PLAN[-1 - index][::-1]
        unmatched = [finger for finger in range(len(row)) if row[finger] != opposite[finger]]
        assert unmatched in ([], [3, 6]), (index, unmatched)


def row_bottoms():
    """Activ bottom of every row. Even rows have their tie below and their gate contacts above;
    odd rows are mirrored, so two rows share a tie or a gate bar."""
    pair_pitch = 2 * UNIT_W + GATE_GAP + 2 * TIE_GAP + TIE
    return [TIE + TIE_GAP + (row // 2) * pair_pitch + (row % 2) * (UNIT_W + GATE_GAP)
            for row in range(len(PLAN))]


def unit_array(cell):
    """The nine rows, their ties and gate bars, and the drains out to Metal3 tracks. Returns
    where the nets leave."""
    check_plan()
    device = kit.mos("nmos", w=UNIT_W * FINGERS, l=UNIT_L, ng=FINGERS)
    width = device.terminals["activ"][0][2]
    bottoms = row_bottoms()
    left, right = -TIE_GAP - TIE, width + TIE_GAP + TIE

    # TIES
    # A p+ row under row 0, between the row pairs and over the last row's gate bar, joined by
    # columns at both sides.
    tie_rows = [(0.0, TIE)]
    for row in range(1, len(PLAN) - 1, 2):
        top = bottoms[row] + UNIT_W
        tie_rows.append((top + TIE_GAP, top + TIE_GAP + TIE))
    last_top = bottoms[-1] + UNIT_W
    tie_rows.append((last_top + 1.0, last_top + 1.0 + TIE))
    tie_metal = kit.tie_ladder(cell, left, right, tie_rows, TIE)

    sources = [0, 1] + list(range(3, FINGERS, 2)) + [FINGERS]  # strips on VSS
    nb_bars = []
    drains = {net: [] for net in DRAINS.values()}
    for row, plan in enumerate(PLAN):
        y0 = bottoms[row]
        mirrored = row % 2 == 1
        placed = device.place(cell, (0, y0 + UNIT_W) if mirrored else (0, y0), mirror=mirrored)
        strips = sorted(placed["S"] + placed["D"])
        gates = placed["G"]
        fingers = "x" + plan + "x"
        nb_x = kit.centre(gates[-1])[0]  # over the right end dummy

        # sources and dummies to the tie
        edge, tie_edge = kit.row_to_tie(tie_metal, y0, UNIT_W, mirrored)
        low, high = sorted((edge, tie_edge))
        for index in sources:
            kit.rect(cell, "Metal1", strips[index][0], low, strips[index][2], high)
        for finger, net in enumerate(fingers):
            if net != "x":
                continue
            box = (edge + 0.18, edge + 0.48) if mirrored else (edge - 0.48, edge - 0.18)
            pad = gate_contact(cell, gates[finger], *box)
            fill_left = strips[finger][0] if finger in sources else pad[0]
            fill_right = strips[finger + 1][2] if finger + 1 in sources else pad[2]
            low, high = sorted((pad[1] if mirrored else pad[3], tie_edge))
            kit.rect(cell, "Metal1", fill_left, low, fill_right, high)

        # drains onto one Metal3 track for each bit in the row
        centre = y0 + UNIT_W / 2
        order = sorted({net for net in plan if net != "x"}, key=plan.index)
        for slot in range(0, len(plan), 2):
            net = (set(plan[slot:slot + 2]) - {"x"}).pop()
            x = kit.centre(strips[slot + 2])[0]
            track = centre + TRACKS[order.index(net)]
            kit.via(cell, "Metal1", "Metal3", square(x, track))
            drains[DRAINS[net]].append((track, x))

        # gate bar above even rows, shared with the odd row above
        if mirrored:
            continue
        units_below = [net != "x" for net in fingers]
        above = "x" + PLAN[row + 1] + "x" if row + 1 < len(PLAN) else "x" * FINGERS
        units_above = [net != "x" for net in above]
        top = y0 + UNIT_W
        for finger, gate in enumerate(gates):
            if units_below[finger] and units_above[finger]:
                gate_contact(cell, gate, top + 0.18, top + GATE_GAP - 0.18)
            elif units_below[finger]:
                gate_contact(cell, gate, top + 0.18, top + 0.48)
            elif units_above[finger]:
                gate_contact(cell, gate, top + GATE_GAP - 0.48, top + GATE_GAP - 0.18)
        high = top + GATE_GAP - 0.2 if row + 1 < len(PLAN) else top + 0.46
        bar = kit.rect(cell, "Metal1", gates[1][0], top + 0.2, nb_x + WIRE / 2 + 0.05, high)
        nb_bars.append(bar)
        kit.via(cell, "Metal1", "Metal2", square(nb_x, kit.centre(bar)[1]))

    kit.rect(cell, "ThickGateOx", left - 0.4, -0.4, right + 0.4, tie_rows[-1][1] + 0.4)
    return {
        "drains": drains,
        "d_columns": sorted({x for ends in drains.values() for _, x in ends}),
        "nb_x": nb_x,
        "nb_top": kit.centre(nb_bars[-1])[1],
        "left": left,
        "right": right,
        "top": tie_rows[-1][1],
        "VSS": (left + 0.05, 0.05, right - 0.05, TIE - 0.05),
    }


def collector_x(low, high, array):
    """A collector column under a switch's source bar (low to high), clear of every drain strip's
    Via1 and of the NB line."""
    avoid = array["d_columns"] + [array["nb_x"]]
    x = (low + high) / 2
    for column in sorted(avoid, key=lambda c: abs(c - x)):
        if abs(x - column) < CLEAR:
            x = column - CLEAR if x < column else column + CLEAR
    return x


def switches(cell, array):
    """The drain switches in one row above the array. Each source bar takes its bit's collector
    from the array, the drains rise to the bit's Metal3 level and over to the tail ports, and the
    gates leave on the same level towards the side edges. Returns the ports drawn here."""
    ports = {}
    row_y = array["top"] + 1.2
    x = SWITCH_START
    placed = []
    for index, (name, bit, w, l, ng) in enumerate(SWITCHES):
        device = kit.mos("nmos", w=w, l=l, ng=ng)
        height = device.terminals["activ"][0][3]
        item = device.place(cell, (x, row_y))
        placed.append((bit, item, height))
        x = item["activ"][0][2] + SWITCH_GAP
        if index == LEFT_SWITCHES - 1:
            port_left = x + 0.4
            x = port_left + PORT_PITCH * (len(SWITCHES) - 1) + 2.0
    row_right = x - SWITCH_GAP
    cell_right = max(array["right"], row_right + 1.0)
    port_x = {bit: port_left + PORT_PITCH * index for index, (_, bit, *_) in enumerate(SWITCHES)}

    tallest = max(height for _, _, height in placed)
    strap_top = row_y + tallest + 0.16 + 0.35
    levels = []
    for index in range(LEFT_SWITCHES):
        levels.append(strap_top + 0.6 + LEVEL_PITCH * index)
    top_edge = levels[-1] + 1.2

    # left switches take the levels from the highest down, the right ones from the lowest up
    for index, (bit, item, height) in enumerate(placed):
        left_side = index < LEFT_SWITCHES
        level = levels[LEFT_SWITCHES - 1 - index] if left_side else levels[index - LEFT_SWITCHES]
        strips = sorted(item["S"] + item["D"])
        sources, drains = strips[0::2], strips[1::2]
        activ = item["activ"][0]

        # sources to a bar below and the collector
        bar_low, bar_high = activ[1] - 0.55, activ[1] - 0.25
        column = collector_x(activ[0], activ[2], array)
        kit.rect(cell, "Metal1", min(activ[0], column - 0.2), bar_low, max(activ[2], column + 0.2),
                 bar_high)
        for strip in sources:
            kit.rect(cell, "Metal1", strip[0], bar_low, strip[2], strip[1])
        bar_y = (bar_low + bar_high) / 2
        kit.via(cell, "Metal1", "Metal2", square(column, bar_y))
        ends = array["drains"][DRAINS[bit]]
        vertical(cell, "Metal2", column, min(track for track, _ in ends), bar_y)
        for track in sorted({track for track, _ in ends}):
            xs = [x for level_y, x in ends if level_y == track] + [column]
            horizontal(cell, "Metal3", track, min(xs), max(xs))
            kit.via(cell, "Metal2", "Metal3", square(column, track))
        net_name(cell, DRAINS[bit], "Metal2", (column, bar_y))

        # drains up to the level and across to the tail port
        middle = (activ[1] + activ[3]) / 2
        xs = []
        for strip in drains:
            x = kit.centre(strip)[0]
            kit.via(cell, "Metal1", "Metal2", square(x, middle))
            vertical(cell, "Metal2", x, middle, level)
            kit.via(cell, "Metal2", "Metal3", square(x, level))
            xs.append(x)
        horizontal(cell, "Metal3", level, min(xs + [port_x[bit]]), max(xs + [port_x[bit]]))
        kit.via(cell, "Metal2", "Metal3", square(port_x[bit], level))
        vertical(cell, "Metal2", port_x[bit], level, top_edge - WIRE / 2)
        ports[TAILS[bit]] = (port_x[bit] - WIRE / 2, top_edge - 0.5, port_x[bit] + WIRE / 2, top_edge)

        # gate strap out to its own column, then along the level to the side edge
        strap = kit.gate_strap(cell, item, side="top")
        gate_x = activ[0] - 0.5 if left_side else activ[2] + 0.5
        # a lone contact's pad is grown towards the strips, so the run out keeps to the usual band
        strap_y = activ[3] + 0.33
        kit.rect(cell, "Metal1", min(gate_x - 0.15, strap[0]), strap_y - 0.13,
                 max(gate_x + 0.15, strap[2]), strap_y + 0.13)
        kit.via(cell, "Metal1", "Metal2", square(gate_x, strap_y))
        vertical(cell, "Metal2", gate_x, strap_y, level)
        kit.via(cell, "Metal2", "Metal3", square(gate_x, level))
        edge = array["left"] if left_side else cell_right
        horizontal(cell, "Metal3", level, gate_x, edge + (WIRE / 2 if left_side else -WIRE / 2))
        side = (edge, edge + 0.5) if left_side else (edge - 0.5, edge)
        ports[GATES[bit]] = (side[0], level - WIRE / 2, side[1], level + WIRE / 2)

    kit.rect(cell, "ThickGateOx", array["left"] - 0.4, row_y - 0.8, cell_right + 0.4,
             row_y + tallest + 0.9)
    return ports


def draw():
    cell = gdstk.Cell("hs_dac")
    array = unit_array(cell)
    ports = switches(cell, array)

    # NB down to the bottom edge
    nb_x = array["nb_x"]
    vertical(cell, "Metal2", nb_x, WIRE / 2, array["nb_top"])
    ports["NB"] = (nb_x - WIRE / 2, 0.0, nb_x + WIRE / 2, 0.5)
    ports["VSS"] = array["VSS"]

    metals = {"VSS": "Metal1", "NB": "Metal2"}
    for bit in UNITS:
        metals[TAILS[bit]] = "Metal2"
        metals[GATES[bit]] = "Metal3"
    for net, box in ports.items():
        kit.port(cell, net, metals[net], box)
    return cell
