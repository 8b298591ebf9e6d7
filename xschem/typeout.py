#!/usr/bin/env python3
"""Type out a labels-only xschem schematic and its symbol from a cell listing.

usage: typeout.py [--out FOLDER] xschem/src/CELL.txt ...   (writes CELL.sch and CELL.sym, by default in xschem/)
"""
import re
import sys
from pathlib import Path

MOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
TWO_PINS = {"p": (0, -30), "n": (0, 30)}
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
PIN_SYMBOL = {"in": "ipin", "out": "opin", "io": "iopin"}
OUTER, INNER = 0.34, 0.38
KINDS = ("nmos", "pmos", "cap", "npn", "rppd", "cmim")
NPN_PINS = {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)}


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


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, right):
        self.labels += 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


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


def schematic(cell, pins, rows):
    sheet = Sheet()
    for i, (name, direction) in enumerate(pins):
        sheet.lines.append(f"C {{devices/{PIN_SYMBOL[direction]}.sym}} -400 {-800 + 30 * i} 0 0 "
                           f"{{name=p{i + 1} lab={name}}}")
    sheet.text(-400, -900, f"typed out by xschem/typeout.py from xschem/src/{cell}.txt", 0.3)
    y = 0
    for _, title, devices in rows:
        sheet.text(0, y - 120, title, 0.4)
        for column, (words, note) in enumerate(devices):
            x = 700 * column
            kind, name = words[0], words[1]
            if kind == "cap":
                plus, minus, value = words[2:5]
                sheet.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
                for pin, net in zip(("p", "n"), (plus, minus)):
                    dx, dy = TWO_PINS[pin]
                    sheet.label(x + dx, y + dy, net, False)
            elif kind == "npn":
                nets = dict(zip("cbes", words[2:6]))
                params = dict(w.split("=") for w in words[6:])
                sheet.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 "
                                   f"{{name={name} model=npn13G2 spiceprefix=X Nx={params['Nx']}}}")
                for pin, net in nets.items():
                    dx, dy = NPN_PINS[pin]
                    sheet.label(x + dx, y + dy, net, pin != "b")
            elif kind in ("rppd", "cmim"):
                plus, minus = words[2:4]
                params = dict(w.split("=") for w in words[4:])
                width, length = params["w"], params["l"]
                um(width), um(length)
                if kind == "rppd":
                    sheet.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={width} "
                                       f"l={length} model=rppd body=vss spiceprefix=X b=0 m=1}}")
                else:
                    sheet.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                                       f"w={width} l={length} m=1 spiceprefix=X}}")
                for pin, net in zip(("p", "n"), (plus, minus)):
                    dx, dy = TWO_PINS[pin]
                    sheet.label(x + dx, y + dy, net, False)
            else:
                nets = dict(zip("dgsb", words[2:6]))
                params = dict(w.split("=") for w in words[6:])
                width, length = params["w"], params["l"]
                fingers = int(params.get("ng", "1"))
                model = f"sg13_hv_{kind}"
                sheet.lines.append(
                    f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={length} w={width} ng={fingers} "
                    f"m=1 model={model} spiceprefix=X {FORMAT} {junctions(um(width), fingers)}}}")
                places = PMOS_PINS if kind == "pmos" else MOS_PINS
                for pin, net in nets.items():
                    dx, dy = places[pin]
                    sheet.label(x + dx, y + dy, net, pin != "g")
            if note:
                sheet.text(x + 80, y + 40, note)
        y += 400
    return "\n".join(sheet.lines) + "\n"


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
        cell, pins, rows = parse(path)
        if len([p for p in pins if p[1] == "io"]) != 2:
            raise ValueError(f"{path}: exactly two rail pins (vdd, vss) are drawn")
        folder = out or Path(path).resolve().parent.parent
        (folder / f"{cell}.sch").write_text(schematic(cell, pins, rows))
        (folder / f"{cell}.sym").write_text(symbol(pins))


if __name__ == "__main__":
    main(sys.argv[1:])
