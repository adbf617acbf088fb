import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
GDS_DIR = ROOT / "build" / "gds"
DEVICE_DIR = GDS_DIR / "devices"
DOC_DIR = ROOT / "doc"

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Port labels go on the metal's pin purpose (datatype 2), which Magic reads as a port.
PIN_DATATYPE = 2

# CUT RULES
# size, space, enclosure below, enclosure above; the enclosures include the end-of-line rules
CUTS = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}

# METAL RULES
# minimum width and minimum area (um2)
METAL_MIN = {
    "Metal1": (0.16, 0.09),
    "Metal2": (0.20, 0.144),
    "Metal3": (0.20, 0.144),
    "Metal4": (0.20, 0.144),
    "Metal5": (0.20, 0.144),
    "TopMetal1": (1.64, 0.0),
    "TopMetal2": (2.00, 0.0),
}

# WIDE-LINE SPACE RULES
# metal, width above, run above, space
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
LATCHUP_DISTANCE = 20.0


def layer(name):
    """GDS (layer, datatype) of a kit layer name."""
    return LAYERS[name]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


# RECTANGLES AND PATHS
def rect(cell, name, x0, y0, x1, y1):
    """Draw a rectangle on layer `name`; returns (x0, y0, x1, y1) sorted and on the 5 nm grid."""
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    number, datatype = LAYERS[name]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def path(cell, name, points, width):
    """Draw a Manhattan wire of `width` through `points` on layer `name`, as one rectangle a
    segment with square ends half a width long, so corners are filled."""
    boxes = []
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"path segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        boxes.append(rect(cell, name, min(xa, xb) - half, min(ya, yb) - half,
                          max(xa, xb) + half, max(ya, yb) + half))
    return boxes


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def bbox_of(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# CONTACTS AND VIAS
def _cut_array(cell, cut, box):
    """Fill `box` (the cut area, enclosures already taken off) with cuts of the kit's size and
    space, centred; at least one cut. Returns the box the cuts occupy."""
    size, space, _, _ = CUTS[cut]
    x0, y0, x1, y1 = box
    columns = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    rows = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return (left, bottom, left + width, bottom + height)


def _pad(cell, metal, box):
    """Metal pad over `box`, grown to the metal's minimum width and area."""
    width, area = METAL_MIN[metal]
    x0, y0, x1, y1 = box
    if x1 - x0 < width:
        x0, x1 = (x0 + x1 - width) / 2, (x0 + x1 + width) / 2
    if y1 - y0 < width:
        y0, y1 = (y0 + y1 - width) / 2, (y0 + y1 + width) / 2
    if (x1 - x0) * (y1 - y0) < area:
        side = np.sqrt(area) + 0.01
        x0, x1 = min(x0, (x0 + x1 - side) / 2), max(x1, (x0 + x1 + side) / 2)
        y0, y1 = min(y0, (y0 + y1 - side) / 2), max(y1, (y0 + y1 + side) / 2)
    return rect(cell, metal, x0, y0, x1, y1)


def via(cell, bottom, top, box):
    """Via stack from metal `bottom` to metal `top` (names in METALS) over `box`: every cut
    level filled as far as the box allows (at least one cut), metal pads on every level.
    Returns the pad on the top metal."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low > high:
        low, high = high, low
    pad = None
    for level in range(low, high):
        cut = VIAS[level]
        size, _, below, above = CUTS[cut]
        margin = max(below, above)
        inner = grow(box, -margin)
        if inner[2] - inner[0] < size - 1e-6 or inner[3] - inner[1] < size - 1e-6:
            cx, cy = centre(box)
            inner = (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        cuts = _cut_array(cell, cut, inner)
        _pad(cell, METALS[level], grow(cuts, below) if level > low else bbox_of([grow(cuts, below), box]))
        pad = _pad(cell, METALS[level + 1], bbox_of([grow(cuts, above), box]))
    return pad


def contact(cell, box, base="Activ"):
    """Contacts from `base` (Activ or GatPoly) up to Metal1 over `box`, with the base and Metal1
    drawn around them. Returns the Metal1 pad."""
    size, _, below, above = CUTS["Cont"]
    inner = grow(box, -below)
    if inner[2] - inner[0] < size - 1e-6 or inner[3] - inner[1] < size - 1e-6:
        cx, cy = centre(box)
        inner = (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    cuts = _cut_array(cell, "Cont", inner)
    rect(cell, base, *bbox_of([grow(cuts, below), box]))
    return _pad(cell, "Metal1", grow(cuts, above))


# TIES
# WIRES AND LABELS

def square(x, y, half=0.15):
    """A via-sized square about a point."""
    return (x - half, y - half, x + half, y + half)


def centre_x(box):
    return (box[0] + box[2]) / 2


def wire(cell, metal, x0, y0, x1, y1, width=0.3):
    """A straight wire between two points, its ends covered."""
    half = width / 2
    return rect(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def vertical(cell, metal, x, y0, y1, width=0.3):
    return wire(cell, metal, x, y0, x, y1, width)


def horizontal(cell, metal, y, x0, x1, width=0.3):
    return wire(cell, metal, x0, y, x1, y, width)


def net_name(cell, text, metal, where):
    """Net name on the metal's text purpose, at a point or a box's centre: it names the net for the
    extraction without making it a port."""
    number, _ = LAYERS[metal]
    cell.add(gdstk.Label(text, centre(where) if len(where) == 4 else tuple(where), layer=number, texttype=25))


def gate_contact(cell, gate, above):
    """Poly contact on one finger just outside the Activ; returns its Metal1 pad."""
    x0, y0, x1, y1 = gate
    box = (x0, y1, x1, y1 + 0.30) if above else (x0, y0 - 0.30, x1, y0)
    return contact(cell, box, base="GatPoly")


def row_to_tie(tie_metal, y0, height, mirrored):
    """The edge of a row of height HEIGHT at y0 that faces its tie, and the facing edge of that tie's
    Metal1 (the nearest of TIE_METAL above a mirrored row, below a plain one)."""
    if mirrored:
        tie = min((m for m in tie_metal if m[1] > y0), key=lambda m: m[1])
        return y0 + height, tie[1]
    tie = max((m for m in tie_metal if m[3] < y0), key=lambda m: m[3])
    return y0, tie[3]


def ptap(cell, x0, y0, x1, y1, cuts=None):
    """Substrate tie: p+ Activ with contacts and Metal1 over (x0, y0, x1, y1), outside any NWell;
    contacts only inside `cuts` (a box) where given. The Substrate marker (40/0) is what makes
    Magic extract it as a tie. Returns the Metal1 box."""
    box = rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "pSD", *grow(box, 0.03))
    rect(cell, "Substrate", *box)
    metal = contact(cell, cuts or box)
    return rect(cell, "Metal1", *bbox_of([metal, grow(cuts or box, -0.05)]))


def ptap_ring(cell, x0, y0, x1, y1, width=1.0):
    """Substrate tie ring of `width` around the box (x0, y0, x1, y1), which stays free inside.
    Returns the Metal1 boxes: bottom, top, left, right."""
    bottom = ptap(cell, x0 - width, y0 - width, x1 + width, y0)
    top = ptap(cell, x0 - width, y1, x1 + width, y1 + width)
    left = ptap(cell, x0 - width, y0 - width, x0, y1 + width, cuts=(x0 - width, y0 + 0.3, x0, y1 - 0.3))
    right = ptap(cell, x1, y0 - width, x1 + width, y1 + width, cuts=(x1, y0 + 0.3, x1 + width, y1 - 0.3))
    for box in (left, right):
        rect(cell, "Metal1", box[0], y0 - width + 0.05, box[2], y1 + width - 0.05)
    return bottom, top, left, right


def tie_ladder(cell, left, right, rows, width):
    """Substrate tie rows across a device array (ROWS as (y0, y1)), joined by tie columns WIDTH wide at
    both sides, whose Metal1 runs the array's full height; returns the rows' Metal1."""
    metal = [ptap(cell, left, y0, right, y1) for y0, y1 in rows]
    for (_, below), (above, _) in zip(rows[:-1], rows[1:]):
        for x0 in (left, right - width):
            ptap(cell, x0, below + 0.5, x0 + width, above - 0.5)
    for x0 in (left, right - width):
        rect(cell, "Metal1", x0 + 0.05, 0.05, x0 + width - 0.05, rows[-1][1] - 0.05)
    return metal


def ntap(cell, x0, y0, x1, y1, well=True):
    """N-well tie: n+ Activ with contacts and Metal1 over (x0, y0, x1, y1), and an NWell 0.31 um
    around it unless well=False (the caller draws the well). Returns the Metal1 box."""
    box = rect(cell, "Activ", x0, y0, x1, y1)
    if well:
        rect(cell, "NWell", *grow(box, 0.31))
    metal = contact(cell, box)
    return rect(cell, "Metal1", *bbox_of([metal, grow(box, -0.05)]))


# PORTS
def port(cell, name, metal, box):
    """Port `name` on `metal` over `box`, in the top cell: a pin shape and its text on the pin
    purpose, as Magic's extraction and the sign-off LVS take a port."""
    number, _ = LAYERS[metal]
    box = (snap(box[0]), snap(box[1]), snap(box[2]), snap(box[3]))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(name, centre(box), layer=number, texttype=PIN_DATATYPE))
    return box


# DEVICES
_KLAYOUT_SCRIPT = """
import json, os
import pya
layout = pya.Layout()
layout.technology_name = 'sg13g2'
device = layout.create_cell(os.environ['HS_PCELL'], 'SG13_dev', json.loads(os.environ['HS_PARAMS']))
if device is None:
    raise SystemExit('PCell %s not found in SG13_dev' % os.environ['HS_PCELL'])
top = layout.create_cell(os.environ['HS_NAME'])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(os.environ['HS_OUT'])
"""

_device_cells = {}


def _klayout_env():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return env


def _klayout(text, result, failure, **variables):
    """Runs a KLayout script in batch mode with VARIABLES in its environment; it must write RESULT."""
    env = _klayout_env()
    env.update(variables)
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(text)
    try:
        run = subprocess.run(["klayout", "-zz", "-r", script.name], env=env, capture_output=True, text=True)
    finally:
        os.unlink(script.name)
    if run.returncode != 0 or not Path(result).exists():
        raise RuntimeError(f"{failure}:\n{run.stdout}{run.stderr}")


def _device_name(pcell, params):
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = f"{pcell}_{text}".replace(".", "p").replace("-", "m")
    if len(name) > 60:
        name = pcell + "_" + hashlib.sha1(text.encode()).hexdigest()[:10]
    return name


def device(pcell, **params):
    """gdstk cell of one SG13_dev PCell, e.g. device('nmosHV', w='0.95u', l='4u', ng=1).
    Units everywhere in this module are um; PCell parameters are strings with a unit ('2u').

    KLayout runs once for each PCell and parameter set; the GDS is kept in build/gds/devices/
    and read back on later calls. Texts are dropped, so that no PCell label names a net."""
    name = _device_name(pcell, params)
    if name in _device_cells:
        return _device_cells[name]
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    gds = DEVICE_DIR / f"{name}.gds"
    if not gds.exists():
        _klayout(_KLAYOUT_SCRIPT, gds.with_suffix(".part.gds"), f"KLayout failed on {pcell} {params}",
                 HS_PCELL=pcell, HS_PARAMS=json.dumps(params), HS_NAME=name,
                 HS_OUT=str(gds.with_suffix(".part.gds")))
        os.replace(gds.with_suffix(".part.gds"), gds)
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    cell.name = name
    cell.remove(*cell.labels)
    _device_cells[name] = cell
    return cell


def shapes(cell, name):
    """Bounding boxes of the polygons of `cell` (flattened) on layer `name`."""
    number, datatype = LAYERS[name]
    boxes = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(float(x0), 4), round(float(y0), 4), round(float(x1), 4), round(float(y1), 4)))
    return boxes


def _transform(box, origin, rotation, mirror):
    """Box under gdstk's reference transform: x-mirror, rotate (multiple of 90 degrees), move."""
    corners = np.array([[box[0], box[1]], [box[2], box[3]]], dtype=float)
    if mirror:
        corners[:, 1] = -corners[:, 1]
    turns = int(round(rotation / 90)) % 4
    for _ in range(turns):
        corners = np.stack([-corners[:, 1], corners[:, 0]], axis=1)
    corners += np.array(origin, dtype=float)
    (x0, y0), (x1, y1) = corners.min(axis=0), corners.max(axis=0)
    return (round(float(x0), 4), round(float(y0), 4), round(float(x1), 4), round(float(y1), 4))


class Device:
    """A device cell and its terminal boxes in the cell's own frame.

    terminals maps a name to a list of boxes; `place` puts a reference into a parent cell and
    returns a Placed with the same terminals moved to the parent's frame."""

    def __init__(self, cell, terminals, layers):
        self.cell = cell
        self.terminals = terminals
        self.layers = layers  # terminal name -> layer of its boxes
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))

    def place(self, parent, origin=(0, 0), rotation=0, mirror=False):
        parent.add(gdstk.Reference(self.cell, origin, rotation=np.radians(rotation),
                                   x_reflection=mirror))
        moved = {key: [_transform(box, origin, rotation, mirror) for box in boxes]
                 for key, boxes in self.terminals.items()}
        return Placed(moved, self.layers, _transform(self.bbox, origin, rotation, mirror))


class Placed:
    """Terminal boxes of a placed device, in the parent's frame (see Device)."""

    def __init__(self, terminals, layers, bbox):
        self.terminals = terminals
        self.layers = layers
        self.bbox = bbox

    def __getitem__(self, key):
        return self.terminals[key]


def mos(kind, w, l, ng=1):
    """sg13_hv_nmos or sg13_hv_pmos (kind 'nmos' or 'pmos') as PCell nmosHV / pmosHV, w the total
    width in um. Terminals, all from left to right:
      S, D   Metal1 strips over the source and drain contacts; the strips alternate S D S D ...
             from the left, so ng even puts S at both ends
      G      one GatPoly finger each, 0.18 um past the Activ at both ends and not joined:
             join them with gate_strap
      activ  the Activ box; well (pmos only) the NWell box
    The PCell draws no body tie: ptap / ntap do that."""
    pcell = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
    cell = device(pcell, w=f"{w:g}u", l=f"{l:g}u", ng=int(ng))
    strips = sorted(shapes(cell, "Metal1"))
    gates = sorted(shapes(cell, "GatPoly"))
    activ = bbox_of(shapes(cell, "Activ"))
    terminals = {"S": strips[0::2], "D": strips[1::2], "G": gates, "activ": [activ]}
    layers = {"S": "Metal1", "D": "Metal1", "G": "GatPoly", "activ": "Activ"}
    if kind == "pmos":
        terminals["well"] = shapes(cell, "NWell")
        layers["well"] = "NWell"
    return Device(cell, terminals, layers)


def rppd(w, l, b=0):
    """rppd poly resistor (PCell rppd, w and l in um, b bends). Terminals: ends, the two Metal1
    heads (bottom first, then top, for b=0); body, the PolyRes box. The body is vertical."""
    cell = device("rppd", w=f"{w:g}u", l=f"{l:g}u", b=int(b))
    heads = sorted(shapes(cell, "Metal1"), key=lambda box: box[1])
    return Device(cell, {"ends": heads, "body": shapes(cell, "PolyRes")},
                  {"ends": "Metal1", "body": "PolyRes"})


def cmim(w, l):
    """cap_cmim (PCell cmim, w and l in um). Terminals: top, the TopMetal1 plate (first in the
    schematic); bottom, the Metal5 plate, 0.6 um larger than the MIM on every side."""
    cell = device("cmim", w=f"{w:g}u", l=f"{l:g}u")
    return Device(cell, {"top": shapes(cell, "TopMetal1"), "bottom": shapes(cell, "Metal5"),
                         "mim": shapes(cell, "MIM")},
                  {"top": "TopMetal1", "bottom": "Metal5", "mim": "MIM"})


def gate_strap(cell, placed, side="top", metal_height=0.26):
    """Join the gate fingers of a placed mos with a GatPoly bar on `side` ('top' or 'bottom' of
    the Activ, for an unrotated device) and contact it to Metal1 across all fingers. The bar
    keeps the kit's contact-to-Activ space. Returns the Metal1 box."""
    gates = placed["G"]
    activ = placed["activ"][0]
    left, right = gates[0][0], gates[-1][2]
    if side == "top":
        y0 = activ[3] + 0.16
        bar = (left, y0, right, y0 + metal_height + 0.04)
    else:
        y1 = activ[1] - 0.16
        bar = (left, y1 - metal_height - 0.04, right, y1)
    rect(cell, "GatPoly", *bar)
    return contact(cell, bar, base="GatPoly")


# RULE MEASURES
def _merged(cell, name):
    number, datatype = LAYERS[name]
    polygons = cell.get_polygons(layer=number, datatype=datatype)
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype)


def _edges(polygon):
    points = polygon.points
    return np.concatenate([points, np.roll(points, -1, axis=0)], axis=1)


def _point_polygon_distance(points, polygons):
    """Smallest distance from every point to any of the polygons (zero inside one)."""
    best = np.full(len(points), np.inf)
    for polygon in polygons:
        edges = _edges(polygon)
        a, b = edges[:, :2], edges[:, 2:]
        ab = b - a
        length = np.maximum((ab ** 2).sum(axis=1), 1e-12)
        ap = points[:, None, :] - a[None, :, :]
        t = np.clip((ap * ab[None]).sum(axis=2) / length[None], 0, 1)
        nearest = a[None] + t[..., None] * ab[None]
        distance = np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
        inside = np.array(polygon.contain(*[tuple(p) for p in points]), dtype=bool).reshape(-1)
        distance[inside] = 0
        best = np.minimum(best, distance)
    return best


def latchup_distance(cell, step=0.5):
    """LU.b measure: the largest distance (um) from any N+ area outside an NWell to a substrate
    tie (p+ Activ outside an NWell). N+ is Activ outside pSD and NWell. Returns None where the
    cell has no such N+ area, inf where it has no tie."""
    flat = cell.copy(cell.name + "_flat").flatten()
    activ = _merged(flat, "Activ")
    psd = _merged(flat, "pSD")
    nwell = _merged(flat, "NWell")
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not") if activ else []
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not") if activ else []
    if not nplus:
        return None
    if not ties:
        return float("inf")
    points = []
    for polygon in nplus:
        points.append(polygon.points)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        xs = np.arange(x0, x1 + step, step)
        ys = np.arange(y0, y1 + step, step)
        grid = np.array([(x, y) for x in xs for y in ys])
        inside = np.array(polygon.contain(*[tuple(p) for p in grid]), dtype=bool).reshape(-1)
        points.append(grid[inside])
    points = np.concatenate(points)
    return float(_point_polygon_distance(points, ties).max())


def _wide_parts(polygons, width):
    """Parts of the merged polygons wider than `width` (an opening by half the width)."""
    half = width / 2 + 1e-4
    shrunk = gdstk.offset(polygons, -half)
    return gdstk.offset(shrunk, half) if shrunk else []


def _facing_space(wide, others, run):
    """Smallest space between an edge of a wide part and a parallel, facing edge of another
    polygon, counted where the two edges run side by side for more than `run`."""
    best = np.inf
    mine = np.concatenate([_edges(p) for p in wide])
    theirs = np.concatenate([_edges(p) for p in others])
    for vertical in (True, False):
        axis, along = (0, 1) if vertical else (1, 0)
        a = mine[np.isclose(mine[:, axis], mine[:, axis + 2])]
        b = theirs[np.isclose(theirs[:, axis], theirs[:, axis + 2])]
        if not len(a) or not len(b):
            continue
        a_lo = np.minimum(a[:, along], a[:, along + 2])
        a_hi = np.maximum(a[:, along], a[:, along + 2])
        b_lo = np.minimum(b[:, along], b[:, along + 2])
        b_hi = np.maximum(b[:, along], b[:, along + 2])
        overlap = np.minimum(a_hi[:, None], b_hi[None]) - np.maximum(a_lo[:, None], b_lo[None])
        gap = np.abs(a[:, axis][:, None] - b[:, axis][None])
        chosen = (overlap > run) & (gap > 1e-4)
        if chosen.any():
            best = min(best, float(gap[chosen].min()))
    return best


def wide_spaces(cell):
    """Wide-line space measure: for each rule in WIDE_RULES with wide lines in the cell, the
    smallest space (um) from a wide line to another shape of the same metal over a run above the
    rule's, as (metal, width, run, rule space, measured space); inf where no neighbour runs
    alongside. Spaces between a wide part and its own polygon (notches) are not counted."""
    flat = cell.copy(cell.name + "_flat").flatten()
    results = []
    for metal, width, run, space in WIDE_RULES:
        merged = _merged(flat, metal)
        measured = np.inf
        found = False
        for index, polygon in enumerate(merged):
            wide = _wide_parts([polygon], width)
            if not wide:
                continue
            found = True
            (x0, y0), (x1, y1) = polygon.bounding_box()
            margin = 5 + 2 * space
            window = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)
            others = []
            for other_index, other in enumerate(merged):
                if other_index == index:
                    continue
                (u0, v0), (u1, v1) = other.bounding_box()
                if u1 < window[0] or u0 > window[2] or v1 < window[1] or v0 > window[3]:
                    continue
                others.append(other)
            if others:
                measured = min(measured, _facing_space(wide, others, run))
        if found:
            results.append((metal, width, run, space, measured))
    return results


def report_rules(cell):
    """Print both rule measures of `cell`; judges nothing (the kit's DRC is the check)."""
    distance = latchup_distance(cell)
    if distance is None:
        print(f"{cell.name}: LU.b  no N+ area outside an NWell")
    else:
        print(f"{cell.name}: LU.b  farthest N+ point {distance:.2f} um from a substrate tie "
              f"(rule {LATCHUP_DISTANCE:g} um)")
    spaces = wide_spaces(cell)
    if not spaces:
        print(f"{cell.name}: wide-line space  no wide lines")
    for metal, width, run, space, measured in spaces:
        text = "no neighbour alongside" if not np.isfinite(measured) else f"{measured:.3f} um"
        print(f"{cell.name}: wide-line space  {metal} wider than {width:g} um, run above {run:g} um: "
              f"{text} (rule {space:g} um)")
    return distance, spaces


# OUTPUT
def write(cell):
    """Write `cell` and everything under it to build/gds/CELL.gds; returns the path."""
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(name=cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    target = GDS_DIR / f"{cell.name}.gds"
    library.write_gds(str(target))
    return target


_PNG_SCRIPT = """
import os
import pya
view = pya.LayoutView()
view.load_layout(os.environ['HS_GDS'], 'sg13g2')
view.load_layer_props(os.environ['HS_LYP'])
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image(os.environ['HS_PNG'], int(os.environ['HS_SIZE']), int(os.environ['HS_SIZE']))
"""


def png(gds, target=None, size=400):
    """Render a GDS with the PDK's layer colours, by default to doc/layout_CELL.png."""
    gds = Path(gds)
    target = Path(target) if target else DOC_DIR / f"layout_{gds.stem}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    _klayout(_PNG_SCRIPT, target, f"KLayout could not render {gds}", HS_GDS=str(gds), HS_PNG=str(target),
             HS_SIZE=str(size), HS_LYP=str(Path(_klayout_env()["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"))
    return target
