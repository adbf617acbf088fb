"""Parallel fingers of an extracted cell merged into one device each, for faster macro benches.

Magic writes every gate finger as its own transistor (hs_ota 286, hs_ccii 225), and every operating point of
a macro bench pays for each. Fingers that share drain, gate, source, bulk, model and length become one device
with the sum of their widths, junction areas and perimeters. A transistor with every terminal on one net (a
tied dummy) is dropped, as LVS drops it. Every other line, the extracted capacitances among them, is kept.

Every transistor is written with pre_layout=1. Magic writes pre_layout=0, which drops the gate's overlap
charge, and adds back only the part of it that it extracts as wire capacitance (about 5.5 fF of the 27 fF on
each side of the CCII pair). With the flag set, a few fF of fringe count twice, which is the safe side.
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    """A netlist line that can't be read as a transistor of the kit."""


def value(text):
    """A SPICE number with an optional scale letter (0.95u, 1.3564m, 2.5e-16)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """(name, drain, gate, source, bulk, model, parameters) of one extracted transistor line."""
    match = DEVICE.match(line)
    if not match:
        raise MergeError(f"not a transistor line: {line!r}")
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = dict(PARAMETER.findall(rest))
    missing = [key for key in SUMMED + ("l",) if key not in parameters]
    if missing:
        raise MergeError(f"{name}: no {', '.join(missing)}")
    numbers = {key: value(parameters[key]) for key in SUMMED + ("l",)}
    extra = {key: text for key, text in parameters.items() if key not in numbers}
    return name, drain, gate, source, bulk, model, numbers, extra


def merge(lines):
    """The netlist's lines with parallel fingers merged and tied dummies dropped."""
    groups, order, kept = {}, [], []
    for line in lines:
        if not line[:1].upper() == "X" or not DEVICE.match(line):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, numbers, extra = device(line)
        extra["pre_layout"] = "1"
        if drain == gate == source == bulk:
            continue
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(numbers["l"] * 1e12),
               tuple(sorted(extra.items())))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "l": numbers["l"], "extra": extra, "ng": 0,
                           **{part: 0.0 for part in SUMMED}}
            order.append(key)
            kept.append(None)
        group = groups[key]
        reversed_finger = drain != group["drain"]
        for part in SUMMED:
            group[SWAPPED.get(part, part) if reversed_finger else part] += numbers[part]
        group["ng"] += 1
    out, written = [], 0
    for line in kept:
        if line is None:
            group = groups[order[written]]
            written += 1
            extra = "".join(f" {key}={text}" for key, text in group["extra"].items())
            out.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                       f"{group['model']} w={group['w']:.6g} l={group['l']:.6g} ng={group['ng']} "
                       f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}{extra}")
        else:
            out.append(line)
    return out


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m hakea.merge EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[0]), Path(argv[1])
    lines = source.read_text().splitlines()
    if not any(DEVICE.match(line) for line in lines):
        sys.exit(f"{source}: no transistor of the kit")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    count = sum(1 for line in lines if DEVICE.match(line))
    print(f"{target}: {count} transistors merged into {sum(1 for line in merged if DEVICE.match(line))}")


if __name__ == "__main__":
    main(sys.argv[1:])
