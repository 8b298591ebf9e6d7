#!/usr/bin/env python3
"""Type out a cell's xschem symbol from its listing, and read the listing for the drafting script and layout.

usage: typeout.py [--out FOLDER] xschem/src/CELL.txt ...   (writes CELL.sym, by default in xschem/)
"""
import re
import sys
from pathlib import Path

OUTER, INNER = 0.34, 0.38
KINDS = ("nmos", "pmos", "cap", "npn", "rppd", "cmim")


def um(text):
    scale = {"u": 1.0, "n": 1e-3}
    match = re.fullmatch(r"([0-9.]+)([un]?)", text)
    if not match:
        raise ValueError(f"bad length {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def junctions(width, fingers):
    """Source and drain areas (p) and perimeters (u) of a fingered device."""
    finger = width / fingers
    strips = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    area = {"s": 0.0, "d": 0.0}
    perimeter = {"s": 0.0, "d": 0.0}
    for i, kind in enumerate(strips):
        length = OUTER if i in (0, fingers) else INNER
        area[kind] += finger * length
        perimeter[kind] += 2 * (finger + length)
    return (f"as={area['s']:.4g}p ad={area['d']:.4g}p "
            f"ps={perimeter['s']:.4g}u pd={perimeter['d']:.4g}u")


def parse(path):
    cell, pins, rows = None, [], []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        body, _, note = line.partition(" : ")
        words = body.split()
        if words[0] == "cell":
            cell = words[1]
        elif words[0] == "pins":
            pins = [tuple(w.split(":")) for w in words[1:]]
        elif words[0] == "group":
            rows.append(("group", " ".join(words[1:]), []))
        elif words[0] in KINDS:
            if not rows:
                raise ValueError(f"{path}: device before any group")
            rows[-1][2].append((words, note.strip()))
        else:
            raise ValueError(f"{path}: cannot read '{raw}'")
    if cell is None or not pins:
        raise ValueError(f"{path}: no cell or pins line")
    return cell, pins, rows


def symbol(pins):
    left = [p for p in pins if p[1] == "in"]
    right = [p for p in pins if p[1] == "out"]
    rails = [p for p in pins if p[1] == "io"]
    height = 40 * max(len(left), len(right), 2) + 40
    top, bottom = -height // 2, height // 2
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -120 {top} 120 {top} {{}}", f"L 4 120 {top} 120 {bottom} {{}}",
             f"L 4 120 {bottom} -120 {bottom} {{}}", f"L 4 -120 {bottom} -120 {top} {{}}"]
    for name, direction in pins:
        if direction == "io":
            x, y = (0, top - 20) if rails.index((name, direction)) == 0 else (0, bottom + 20)
            edge = (x, top) if y < 0 else (x, bottom)
        elif direction == "in":
            x, y = -140, top + 40 + 40 * left.index((name, direction))
            edge = (-120, y)
        else:
            x, y = 140, top + 40 + 40 * right.index((name, direction))
            edge = (120, y)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={'inout' if direction == 'io' else direction}}}")
        lines.append(f"L 7 {x} {y} {edge[0]} {edge[1]} {{}}")
        anchor = "0 1" if x > 0 else "0 0"
        lines.append(f"T {{{name}}} {x + (-25 if x > 0 else 25) if x else 5} {y - 10} {anchor} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(arguments):
    out = None
    if arguments[:1] == ["--out"]:
        out, arguments = Path(arguments[1]), arguments[2:]
    if not arguments:
        raise SystemExit(__doc__)
    for path in arguments:
        cell, pins, _ = parse(path)
        if len([p for p in pins if p[1] == "io"]) != 2:
            raise ValueError(f"{path}: exactly two rail pins (vdd, vss) are drawn")
        folder = out or Path(path).resolve().parent.parent
        (folder / f"{cell}.sym").write_text(symbol(pins))


if __name__ == "__main__":
    main(sys.argv[1:])
