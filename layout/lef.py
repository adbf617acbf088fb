import importlib
import sys

import gdstk

from layout import kit

LEF_DIR = kit.ROOT / "build" / "lef"
CELL_DIR = kit.ROOT / "cells"


def port_order(name):
    """Ports of the .subckt line in cells/NAME.spice, continuation lines included."""
    lines = (CELL_DIR / f"{name}.spice").read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == name:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words[2:]
    raise ValueError(f"cells/{name}.spice has no .subckt {name}")


def pin_shapes(cell):
    """{port: [(metal, box)]} from the pin shapes that a port label of the top cell marks."""
    metals = {kit.LAYERS[metal][0]: metal for metal in kit.METALS}
    found = {}
    for label in cell.labels:
        if label.texttype != kit.PIN_DATATYPE or label.layer not in metals:
            continue
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == (label.layer, kit.PIN_DATATYPE) \
                    and polygon.contain(label.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.setdefault(label.text, []).append((metals[label.layer], (x0, y0, x1, y1)))
    return found


def obstructions(cell, pins, box):
    """Each metal that the cell uses, as the whole box less a clearance of the metal's least width
    and space around that metal's pins."""
    flat = cell.copy(cell.name + "_flat").flatten()
    used = {polygon.layer for polygon in flat.polygons}
    shapes = {}
    for metal in kit.METALS:
        number, _ = kit.LAYERS[metal]
        if number not in used:
            continue
        clearance = 2 * kit.METAL_MIN[metal][0]
        holes = [gdstk.rectangle((x0 - clearance, y0 - clearance), (x1 + clearance, y1 + clearance))
                 for boxes in pins.values() for layer, (x0, y0, x1, y1) in boxes if layer == metal]
        whole = gdstk.rectangle(box[:2], box[2:])
        shapes[metal] = gdstk.boolean(whole, holes, "not") if holes else [whole]
    return shapes


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def text(name, cell, pins, uses):
    """The LEF of block `name`: its size, its pins in the schematic's port order and OBS."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise ValueError(f"{name}: the layout's lower left corner is not at the origin")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
             "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(x1)} BY {number(y1)} ;"]
    for port in port_order(name):
        if port not in pins:
            raise ValueError(f"{name}: port {port} has no pin shape")
        direction, use = uses[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, (a, b, c, d) in pins[port]:
            lines += [f"      LAYER {metal} ;",
                      f"        RECT {number(a)} {number(b)} {number(c)} {number(d)} ;"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, polygons in obstructions(cell, pins, (x0, y0, x1, y1)).items():
        lines.append(f"    LAYER {metal} ;")
        for polygon in polygons:
            points = " ".join(f"{number(x)} {number(y)}" for x, y in polygon.points)
            lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(name):
    """build/lef/NAME.lef from build/gds/NAME.gds; the pins' directions and uses come from the
    layout script's USES."""
    library = gdstk.read_gds(str(kit.GDS_DIR / f"{name}.gds"))
    cell = next(cell for cell in library.top_level() if cell.name == name)
    uses = importlib.import_module(f"layout.{name}").USES
    LEF_DIR.mkdir(parents=True, exist_ok=True)
    target = LEF_DIR / f"{name}.lef"
    target.write_text(text(name, cell, pin_shapes(cell), uses))
    return target


def main(names):
    for name in names:
        print(f"{name}: wrote {write(name).relative_to(kit.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
