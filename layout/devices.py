import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))
from typeout import parse  # noqa: E402

LISTING = ROOT / "xschem/src/preamp.txt"
SCRIPT = ROOT / "layout/preamp.tcl"
OUT = ROOT / "build/layout/devices"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "cmim": "cmim"}
CELL_NAME = re.compile(r"\b(nmos|pmos|rppd|cmim)_w([0-9p]+)_l([0-9p]+)(?:_ng([0-9]+))?\b")


def number(text):
    return float(text.rstrip("u").replace("p", "."))


def word(value):
    return f"{value:g}".replace(".", "p")


def name(kind, width, length, fingers=None):
    return f"{kind}_w{word(width)}_l{word(length)}" + (f"_ng{fingers}" if kind in ("nmos", "pmos") else "")


def listed():
    _, _, rows = parse(LISTING)
    for _, _, devices in rows:
        for words, _ in devices:
            kind = words[0]
            if kind not in PCELLS:
                continue
            values = dict(w.split("=") for w in words[4 if kind in ("rppd", "cmim") else 6:])
            fingers = int(values.get("ng", "1"))
            yield name(kind, number(values["w"]), number(values["l"]), fingers)


# the layout also places pair halves, dummies and resistor segments, which it names in the same way
def placed():
    for match in CELL_NAME.finditer(SCRIPT.read_text()):
        yield match[0]


def draw(cell_name):
    kind, width, length, fingers = CELL_NAME.fullmatch(cell_name).groups()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    parameters = {"w": f"{number(width):g}u", "l": f"{number(length):g}u"}
    if fingers:
        parameters["ng"] = int(fingers)
    device = layout.create_cell(PCELLS[kind], "SG13_dev", parameters)
    if device is None:
        raise SystemExit(f"no PCell for {cell_name}")
    top = layout.create_cell(cell_name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(str(OUT / f"{cell_name}.gds"))


OUT.mkdir(parents=True, exist_ok=True)
for cell_name in sorted(set(listed()) | set(placed())):
    draw(cell_name)
    print(cell_name)
