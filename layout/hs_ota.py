import gdstk

from layout import kit
from layout.kit import gate_contact, horizontal, net_name, square, vertical

# PAIR ARRAY
# Each row is one 16-finger nmosHV: eight units, each a P finger and an N finger on either side of
# the unit's tail. Units alternate P N and N P along the row, so the drains between them alternate
# mirror and Z. PLAN gives the tail of every unit and is point symmetric about the array centre,
# except for T0 and one TB unit, which share the two places beside it.
PLAN = [
    ["T5"] * 8,
    ["T5"] * 8,
    ["T4"] * 8,
    ["TB"] * 8,
    ["T3", "TB", "T2", "T3", "T3", "T2", "TB", "T3"],
    ["T1", "TB", "TB", "T0", "TB", "TB", "TB", "T1"],
    ["T3", "TB", "T2", "T3", "T3", "T2", "TB", "T3"],
    ["TB"] * 8,
    ["T4"] * 8,
    ["T5"] * 8,
    ["T5"] * 8,
]
UNITS = {"TB": 25, "T0": 1, "T1": 2, "T2": 4, "T3": 8, "T4": 16, "T5": 32}
ROW_PITCH = 2.5
TRACKS = [0.0, 0.8, -0.8]  # tail tracks on Metal3, from the row centre
GATE_LINES = {"P": [3, 12], "N": [6, 9]}  # fingers under the Metal2 gate lines
DUMMY_GAP = 0.5  # Activ gap to the end dummies
RING = 0.6
RING_SPACE = 0.5  # Activ gap from the end dummies to the ring

# MIRROR
LOAD_PAIRS = "ABBAABBA"  # finger pairs of XM3 (A) and XM4 (B)
WELL_SPACE = 1.8
WELL_ENCLOSURE = 0.62

WIRE = 0.3


def columns(placed):
    return sorted(placed["S"] + placed["D"])


def tie_off(cell, placed, bar_top):
    """Dummy: gates contacted above the Activ, strips run up into the same Metal1 bar."""
    for gate in placed["G"]:
        gate_contact(cell, gate, above=True)
    strips = columns(placed)
    for x0, y0, x1, _ in strips:
        kit.rect(cell, "Metal1", x0, y0, x1, bar_top)
    return kit.rect(cell, "Metal1", strips[0][0], bar_top - 0.26, strips[-1][2], bar_top)


def pair_array(cell):
    """The seven slices, the dummy ring and the substrate ring. Returns where the nets leave."""
    counts = {tail: sum(row.count(tail) for row in PLAN) for tail in UNITS}
    assert counts == UNITS, counts
    for row_index, row in enumerate(PLAN):
        opposite = PLAN[-1 - row_index][::-1]
        unmatched = [unit for unit in range(len(row)) if row[unit] != opposite[unit]]
        assert unmatched in ([], [3, 4]), (row_index, unmatched)

    units = len(PLAN[0])
    row_device = kit.mos("nmos", w=0.95 * 2 * units, l=4, ng=2 * units)
    dummy = kit.mos("nmos", w=1.9, l=4, ng=2)
    row_width = row_device.terminals["activ"][0][2]
    dummy_width = dummy.terminals["activ"][0][2]
    left_dummy = -dummy_width - DUMMY_GAP
    right_dummy = row_width + DUMMY_GAP
    bar_top = 1.41

    # ROWS
    # Odd rows have their P bus below and their N bus above, so P buses face P buses and N buses
    # face N buses across the gaps between rows, keeping the input-to-input capacitance down.
    drains = {}
    gate_lines = {"P": set(), "N": set()}
    tracks = {tail: [] for tail in UNITS}
    rows = range(-1, len(PLAN) + 1)
    for row_index in rows:
        y = row_index * ROW_PITCH
        placed = row_device.place(cell, (0, y))
        for x in (left_dummy, right_dummy):
            tie_off(cell, dummy.place(cell, (x, y)), y + bar_top)
        if row_index not in range(len(PLAN)):
            tie_off(cell, placed, y + bar_top)
            kit.rect(cell, "Metal1", left_dummy, y + bar_top - 0.26, right_dummy + dummy_width,
                     y + bar_top)
            continue
        plan = PLAN[row_index]
        strips = columns(placed)
        gates = placed["G"]
        centre = y + 0.475

        # gates
        upper = "N" if row_index % 2 else "P"
        for finger, gate in enumerate(gates):
            half = "P" if finger % 4 in (0, 3) else "N"
            gate_contact(cell, gate, above=(half == upper))
        above = kit.rect(cell, "Metal1", gates[0][0], y + 1.15, gates[-1][2], y + 1.41)
        below = kit.rect(cell, "Metal1", gates[0][0], y - 0.46, gates[-1][2], y - 0.20)
        buses = {upper: above, "N" if upper == "P" else "P": below}
        for half, fingers in GATE_LINES.items():
            for finger in fingers:
                x = kit.centre(gates[finger])[0]
                kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(buses[half])[1]))
                gate_lines[half].add(x)

        # drains
        for column in range(0, len(strips), 2):
            x = kit.centre(strips[column])[0]
            kit.via(cell, "Metal1", "Metal2", square(x, centre))
            drains[x] = "mirror" if column % 4 == 0 else "Z"

        # tails
        order = sorted(set(plan), key=plan.index)
        for unit, tail in enumerate(plan):
            x = kit.centre(strips[2 * unit + 1])[0]
            track = centre + TRACKS[order.index(tail)]
            if track == centre:
                kit.via(cell, "Metal1", "Metal3", square(x, centre))
            else:
                kit.via(cell, "Metal1", "Metal2", square(x, centre))
                vertical(cell, "Metal2", x, centre, track)
                kit.via(cell, "Metal2", "Metal3", square(x, track))
            tracks[tail].append((track, x))

    # SUBSTRATE RING
    activ_left = left_dummy
    activ_right = right_dummy + dummy_width
    top = len(PLAN) * ROW_PITCH
    left = activ_left - RING_SPACE - RING
    right = activ_right + RING_SPACE + RING
    bottom = -ROW_PITCH - 0.6 - RING
    ring_top = top + 1.7
    gap = 0.5
    kit.ptap(cell, left, bottom, right, bottom + RING)
    kit.ptap(cell, left, ring_top, right, ring_top + RING)
    kit.ptap(cell, left, bottom + RING + gap, left + RING, ring_top - gap)
    kit.ptap(cell, right - RING, bottom + RING + gap, right, ring_top - gap)
    for x in (left, right - RING):
        kit.rect(cell, "Metal1", x + 0.05, bottom + 0.05, x + RING - 0.05, ring_top + RING - 0.05)
    for row_index in rows:
        y = row_index * ROW_PITCH + bar_top
        kit.rect(cell, "Metal1", left + 0.05, y - 0.26, activ_left + 0.2, y)
        kit.rect(cell, "Metal1", activ_right - 0.2, y - 0.26, right - 0.05, y)
    kit.rect(cell, "Metal1", activ_left, top + bar_top - 0.26, activ_right, ring_top + 0.1)
    kit.rect(cell, "ThickGateOx", left - 0.4, bottom - 0.4, right + 0.4, ring_top + RING + 0.4)

    return {
        "drains": drains,
        "P": sorted(gate_lines["P"]),
        "N": sorted(gate_lines["N"]),
        "gates_top": (len(PLAN) - 1) * ROW_PITCH + 1.41,
        "tracks": tracks,
        "left": left,
        "right": right,
        "bottom": bottom,
        "top": ring_top + RING,
        "VSS": (left + 0.05, bottom + 0.05, right - 0.05, bottom + RING - 0.05),
    }


def tail_lines(cell, array, edge):
    """Each tail's tracks out to the left and down its own Metal2 line to the bottom edge."""
    ports = {}
    for index, tail in enumerate(UNITS):
        x = array["left"] - 0.8 - index * 0.7
        ends = array["tracks"][tail]
        vertical(cell, "Metal2", x, edge + WIRE / 2, max(track for track, _ in ends))
        for track in sorted({track for track, _ in ends}):
            farthest = max(source for level, source in ends if level == track)
            horizontal(cell, "Metal3", track, x, farthest)
            kit.via(cell, "Metal2", "Metal3", square(x, track))
        ports[tail] = (x - WIRE / 2, edge, x + WIRE / 2, edge + 0.5)
    return ports


def mirror(cell, array):
    """XM5 and XM6, each in its own well on its source; above them XM3/XM4 common-centroid in
    the VDD well with the clamps. Returns the ports drawn here."""
    drains = array["drains"]
    centre_x = (min(drains) + max(drains)) / 2
    mirror_y = array["top"] + 1.0
    z_y = mirror_y + 0.9

    # DRAINS OF THE PAIR
    for x, net in drains.items():
        high = mirror_y if net == "mirror" else z_y
        vertical(cell, "Metal2", x, 0.475, high)
        kit.via(cell, "Metal2", "Metal3", square(x, high))

    # CASCODES
    cascode = kit.mos("pmos", w=36, l=0.5, ng=4)
    _, _, width, height = cascode.terminals["activ"][0]
    y0 = z_y + 1.6
    top_in_y = y0 + height + 1.5
    top_out_y = top_in_y + 0.9
    offset = WELL_SPACE / 2 + WELL_ENCLOSURE
    cascodes = {"XM5": (centre_x - offset - width, top_in_y, mirror_y),
                "XM6": (centre_x + offset, top_out_y, z_y)}
    for device, (x0, source_y, drain_y) in cascodes.items():
        placed = cascode.place(cell, (x0, y0))
        strips = columns(placed)
        gate = kit.gate_strap(cell, placed, side="bottom")

        # well on the source, tied on the outer side
        if device == "XM5":
            tap = (x0 - 0.95, y0, x0 - 0.45, y0 + height)
            bridge = (tap[0] + 0.05, y0 + 1, strips[0][2], y0 + height - 1)
        else:
            tap = (x0 + width + 0.45, y0, x0 + width + 0.95, y0 + height)
            bridge = (strips[-1][0], y0 + 1, tap[2] - 0.05, y0 + height - 1)
        well = kit.grow(kit.bbox_of([tap, (x0, y0, x0 + width, y0 + height)]), WELL_ENCLOSURE)
        kit.rect(cell, "NWell", *well)
        kit.rect(cell, "ThickGateOx", *well)
        kit.ntap(cell, *tap, well=False)
        kit.rect(cell, "Metal1", *bridge)

        # sources join above, drains go down to their bus
        bar = kit.rect(cell, "Metal1", strips[0][0], y0 + height + 0.4, strips[-1][2],
                       y0 + height + 0.7)
        middle = y0 + height / 2
        for index, strip in enumerate(strips):
            x = kit.centre(strip)[0]
            if index % 2 == 0:
                kit.rect(cell, "Metal1", strip[0], strip[3], strip[2], bar[3])
                continue
            kit.via(cell, "Metal1", "Metal2", square(x, middle))
            vertical(cell, "Metal2", x, drain_y, middle)
            kit.via(cell, "Metal2", "Metal3", square(x, drain_y))
            if device == "XM5":
                kit.rect(cell, "Metal1", strip[0], gate[3] - 0.1, strip[2], strip[1])
        x = kit.centre(strips[2])[0]
        kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(bar)[1]))
        vertical(cell, "Metal2", x, kit.centre(bar)[1], source_y)
        kit.via(cell, "Metal2", "Metal3", square(x, source_y))

        # XM6 gate, out past the inner edge and down to mirror
        if device == "XM6":
            x = x0 - 0.5
            gate_y = kit.centre(gate)[1]
            kit.rect(cell, "Metal1", x - 0.15, gate[1], gate[0] + 0.1, gate[3])
            kit.via(cell, "Metal1", "Metal2", square(x, gate_y))
            vertical(cell, "Metal2", x, mirror_y, gate_y)
            kit.via(cell, "Metal2", "Metal3", square(x, mirror_y))

    # LOAD PAIR
    load = kit.mos("pmos", w=96, l=1, ng=16)
    _, _, load_width, load_height = load.terminals["activ"][0]
    x3 = centre_x - load_width / 2
    y3 = top_out_y + 2.4
    placed = load.place(cell, (x3, y3))
    strips = columns(placed)
    gate = kit.gate_strap(cell, placed, side="bottom")
    vdd_y = y3 + load_height + 0.5
    middle = y3 + load_height / 2
    fingers = placed["G"]
    for finger in (0, len(fingers) // 2, len(fingers) - 1):
        x = kit.centre(fingers[finger])[0]
        kit.via(cell, "Metal1", "Metal2", square(x, kit.centre(gate)[1]))
        vertical(cell, "Metal2", x, top_in_y, kit.centre(gate)[1])
        kit.via(cell, "Metal2", "Metal3", square(x, top_in_y))
    for index, strip in enumerate(strips):
        x = kit.centre(strip)[0]
        if index % 2 == 0:
            kit.rect(cell, "Metal1", strip[0], strip[3], strip[2], vdd_y + 0.25)
            continue
        low = top_in_y if LOAD_PAIRS[index // 2] == "A" else top_out_y
        kit.via(cell, "Metal1", "Metal2", square(x, middle))
        vertical(cell, "Metal2", x, low, middle)
        kit.via(cell, "Metal2", "Metal3", square(x, low))

    # CLAMPS
    # one two-finger device: VDD in the middle, top_in on the left, mirror on the right
    clamp = kit.mos("pmos", w=2, l=0.4, ng=2)
    _, _, clamp_width, clamp_height = clamp.terminals["activ"][0]
    xc = x3 + load_width + 1.5
    yc = y3 + 2.0
    placed = clamp.place(cell, (xc, yc))
    clamp_strips = columns(placed)
    clamp_gate = kit.gate_strap(cell, placed, side="bottom")
    kit.rect(cell, "Metal1", clamp_strips[1][0], clamp_strips[1][3], clamp_strips[1][2],
             vdd_y + 0.25)
    for strip, low in ((clamp_strips[0], top_in_y), (clamp_strips[2], mirror_y)):
        x = kit.centre(strip)[0]
        kit.via(cell, "Metal1", "Metal2", square(x, yc + clamp_height / 2))
        vertical(cell, "Metal2", x, low, yc + clamp_height / 2)
        kit.via(cell, "Metal2", "Metal3", square(x, low))
    clamp_right = xc + clamp_width
    enable = (clamp_right + 0.8, kit.centre(clamp_gate)[1])
    kit.rect(cell, "Metal1", clamp_gate[2] - 0.1, clamp_gate[1], enable[0] + 0.15, clamp_gate[3])
    kit.via(cell, "Metal1", "Metal3", square(*enable))
    horizontal(cell, "Metal3", enable[1], enable[0], array["right"] - WIRE / 2)

    # VDD WELL AND BAR
    tap_y = vdd_y + 0.6
    kit.rect(cell, "Metal1", x3 - 0.3, vdd_y - 0.25, clamp_right + 0.3, tap_y + 0.55)
    kit.ntap(cell, x3, tap_y, clamp_right, tap_y + 0.6, well=False)
    well = (x3 - WELL_ENCLOSURE, y3 - WELL_ENCLOSURE - 0.5, clamp_right + WELL_ENCLOSURE,
            tap_y + 0.6 + WELL_ENCLOSURE)
    kit.rect(cell, "NWell", *well)
    kit.rect(cell, "ThickGateOx", *well)

    # BUSES
    z_left = min(x for x, net in drains.items() if net == "Z")
    buses = {
        "mirror": horizontal(cell, "Metal3", mirror_y, min(drains), max(drains)),
        "top_in": horizontal(cell, "Metal3", top_in_y, x3, kit.centre(clamp_strips[0])[0]),
        "top_out": horizontal(cell, "Metal3", top_out_y, x3, x3 + load_width),
    }
    for net, box in buses.items():
        net_name(cell, net, "Metal3", kit.centre(box))
    z_bus = horizontal(cell, "Metal3", z_y, z_left, array["right"] - WIRE / 2)
    return {
        "Z": (array["right"] - 0.5, z_bus[1], array["right"], z_bus[3]),
        "EN": (array["right"] - 0.5, enable[1] - WIRE / 2, array["right"], enable[1] + WIRE / 2),
        "VDD": (x3, vdd_y - 0.25, x3 + 1.0, vdd_y + 0.25),
    }


def draw():
    cell = gdstk.Cell("hs_ota")
    array = pair_array(cell)
    edge = array["bottom"] - 0.6
    ports = tail_lines(cell, array, edge)
    for half in ("P", "N"):
        for x in array[half]:
            vertical(cell, "Metal2", x, edge + WIRE / 2, array["gates_top"])
        x = array[half][0]
        ports[half] = (x - WIRE / 2, edge, x + WIRE / 2, edge + 0.5)
    ports.update(mirror(cell, array))
    ports["VSS"] = array["VSS"]

    metals = {"VSS": "Metal1", "VDD": "Metal1", "Z": "Metal3", "EN": "Metal3"}
    for net, box in ports.items():
        kit.port(cell, net, metals.get(net, "Metal2"), box)
    return cell
