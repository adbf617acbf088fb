import gdstk

from layout import kit

UNIT_W = 2.0  # rppd unit, as in the schematic
UNIT_L = 12.1
UNIT_PITCH = 3.0
WIRE = 0.6

CAP_SIDE = 54.4  # cap_cmim plate, as in the schematic
CAP_ARRAY = 3


def hs_r12():
    """R1 and R2 = 2 R1 from three equal rppd units in one row, dummy R2A R1 R2B dummy.

    R2 is wired from the two outer units and R1 is the centre one, so both see the same mean
    gradient. LVS merges the series pair and cannot tell this from a centre-and-outer R2."""
    cell = gdstk.Cell("hs_r12")
    unit = kit.rppd(UNIT_W, UNIT_L)

    # ROW
    order = ["RD1", "R2A", "R1", "R2B", "RD2"]
    units = {name: unit.place(cell, (index * UNIT_PITCH, 0)) for index, name in enumerate(order)}
    heads = {name: placed["ends"] for name, placed in units.items()}
    row = kit.bbox_of([placed.bbox for placed in units.values()])

    # SUBSTRATE RING
    inner = (row[0] - 1.0, row[1] - 3.0, row[2] + 1.0, row[3] + 4.0)
    bottom_tie, top_tie, _, _ = kit.ptap_ring(cell, *inner)

    # DUMMIES ON VSS
    for name in ("RD1", "RD2"):
        low, high = heads[name]
        kit.rect(cell, "Metal1", low[0], bottom_tie[3] - 0.1, low[2], low[3])
        kit.rect(cell, "Metal1", high[0], high[1], high[2], top_tie[1] + 0.1)

    # IN: R1 and R2B bottom heads
    r1_low, r1_high = heads["R1"]
    r2a_low, r2a_high = heads["R2A"]
    r2b_low, r2b_high = heads["R2B"]
    kit.rect(cell, "Metal1", r1_low[0], r1_low[1], r2b_low[2], r1_low[3])

    # MID: R2A and R2B top heads, over R1 on Metal2
    mid_y = r1_high[3] + 0.8
    for head in (r2a_high, r2b_high):
        x = kit.centre(head)[0]
        kit.rect(cell, "Metal1", x - WIRE / 2, head[1], x + WIRE / 2, mid_y + WIRE)
        kit.via(cell, "Metal1", "Metal2", (x - WIRE / 2, mid_y, x + WIRE / 2, mid_y + WIRE))
    kit.rect(cell, "Metal2", kit.centre(r2a_high)[0] - WIRE / 2, mid_y,
             kit.centre(r2b_high)[0] + WIRE / 2, mid_y + WIRE)

    # PORTS OUT OVER THE RING ON METAL2
    x_column = kit.centre(r1_high)[0]
    x_via_y = mid_y + WIRE + 0.6
    kit.rect(cell, "Metal1", x_column - WIRE / 2, r1_high[1], x_column + WIRE / 2, x_via_y + WIRE)
    kit.via(cell, "Metal1", "Metal2", (x_column - WIRE / 2, x_via_y, x_column + WIRE / 2, x_via_y + WIRE))
    port_top = top_tie[3] + 1.0
    x_wire = kit.rect(cell, "Metal2", x_column - WIRE / 2, x_via_y, x_column + WIRE / 2, port_top)
    kit.port(cell, "X", "Metal2", (x_wire[0], port_top - WIRE, x_wire[2], port_top))

    port_bottom = bottom_tie[1] - 1.0
    for name, head in (("W", r2a_low), ("IN", r2b_low)):
        x = kit.centre(head)[0]
        via_y = head[1] - 0.6 - WIRE
        kit.rect(cell, "Metal1", x - WIRE / 2, via_y, x + WIRE / 2, head[3])
        kit.via(cell, "Metal1", "Metal2", (x - WIRE / 2, via_y, x + WIRE / 2, via_y + WIRE))
        wire = kit.rect(cell, "Metal2", x - WIRE / 2, port_bottom, x + WIRE / 2, via_y + WIRE)
        kit.port(cell, name, "Metal2", (wire[0], port_bottom, wire[2], port_bottom + WIRE))

    kit.port(cell, "VSS", "Metal1", bottom_tie)
    return cell


def hs_cint():
    """40 pF from nine cap_cmim plates in a 3 x 3 array. The top plates (TopMetal1) are joined
    on TopMetal1 and brought down to Z on Metal3 above the array; the bottom plates (Metal5)
    form one VSS sheet, tied to the substrate ring below it."""
    cell = gdstk.Cell("hs_cint")
    plate = kit.cmim(CAP_SIDE, CAP_SIDE)
    x0, y0, x1, y1 = plate.bbox
    pitch = x1 - x0 + 0.8

    # ARRAY
    caps = [[plate.place(cell, (column * pitch, row * pitch)) for column in range(CAP_ARRAY)]
            for row in range(CAP_ARRAY)]
    tops = [[placed["top"][0] for placed in row] for row in caps]
    bottom = kit.bbox_of([placed["bottom"][0] for row in caps for placed in row])

    # The bottom plates are drawn as one sheet, because a gap between them under 0.6 um would
    # break the wide-line space rule and a wider one would leave the top plates too close.
    kit.rect(cell, "Metal5", *bottom)

    # TOP PLATES JOINED
    bridge = 10.0
    for row in tops:
        for left, right in zip(row[:-1], row[1:]):
            y = kit.centre(left)[1]
            kit.rect(cell, "TopMetal1", left[2] - 1, y - bridge / 2, right[0] + 1, y + bridge / 2)
    for low, high in zip(tops[:-1], tops[1:]):
        for lower, upper in zip(low, high):
            x = kit.centre(lower)[0]
            kit.rect(cell, "TopMetal1", x - bridge / 2, lower[3] - 1, x + bridge / 2, upper[1] + 1)

    # Z DOWN TO METAL3 ABOVE THE ARRAY
    # The landing is a Metal5 island 3 um clear of the bottom plate.
    middle = kit.centre(tops[-1][CAP_ARRAY // 2])[0]
    island = (middle - 4.0, bottom[3] + 3.0, middle + 4.0, bottom[3] + 8.0)
    kit.rect(cell, "TopMetal1", middle - 4.0, tops[-1][0][3] - 1, middle + 4.0, island[3])
    kit.via(cell, "Metal3", "TopMetal1", island)
    kit.port(cell, "Z", "Metal3", island)

    # SUBSTRATE RING AND BOTTOM PLATE TIES
    ring = kit.ptap_ring(cell, bottom[0] - 2.0, bottom[1] - 2.0, bottom[2] + 2.0, island[3] + 2.0)
    lower = ring[0]
    kit.rect(cell, "Metal5", bottom[0], lower[1], bottom[2], bottom[1] + 1)
    for index in range(8):
        x = bottom[0] + 5.0 + index * (bottom[2] - bottom[0] - 10.0) / 7
        kit.via(cell, "Metal1", "Metal5", (x - 1.0, lower[1], x + 1.0, lower[3]))
    kit.port(cell, "VSS", "Metal1", lower)
    return cell


CELLS = {"hs_r12": hs_r12, "hs_cint": hs_cint}
