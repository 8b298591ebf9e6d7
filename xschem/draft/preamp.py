"""Places the preamp's schematic from its listing and writes it to xschem/preamp.sch or the path given.

Sizes, nets and sizing notes come from xschem/src/preamp.txt, which the layout reads too; this script only
places the devices by group and wires each group's nets. A pin whose wire would touch another net's wire or
pin is labelled instead.
"""
import sys
import textwrap
from pathlib import Path

from sheet import Sheet
from typeout import parse, um

ROOT = Path(__file__).resolve().parent.parent
DX, DY = 200, 170
LINE = 25

# each group, stacked down the sheet: rows of device names from the top (vdd) down; a name ending in ~ is mirrored,
# "." leaves a column empty
GROUPS = {
    "bias mirrors": [
        "MPV MSK MSTP . MPB0",
        "MPK RSK . MBH MB2",
        "MV1 MCG CSK MBS .",
        ". RZ CZ MB0 .",
    ],
    "Vbe/R generator": [
        "MPQ . MPG",
        "MD . MF",
        "QR . RB1",
        ". . RB2",
    ],
    "first stage": [
        ". . MPT1 . .",
        ". M1 . M2~ .",
        "RL1A QK2 . QK1 RL2A",
        "RL1B . . . RL2B",
        "RL1C . . . RL2C",
    ],
    "second stage": [
        "ML1 . . ML2~",
        "MC1 . . MC2~",
        "Q1 MK1 MK2~ Q2~",
        ". MT . .",
    ],
    "output clamp and equalizer": [
        "COP CON MED1 MED2 MEP",
        "QO1 QO2 MEN MED3 MED4",
    ],
    "cascode, set-point and replica bias": [
        "MPC MVS RS1 CVS MLR CBR MPR",
        "MCR MCV RS2 . MBC . MRG",
        "RCR . MSS . MBR . R0A",
        ". . . . . . R0B",
        ". . . . . . R0C",
    ],
    "dynamic switched-capacitor CMFB": [
        "MPRA MPRB MPSA MPSB . MPRC MPRD MPSC MPSD",
        "MCX1 MCX2 C2A C1A . C1B C2B MCX3 MCX4",
    ],
    "switch dummies, half size on the complementary phase, so each switch's channel charge is taken back": [
        "MDR1 MDR2 MDR3 MDR4 MDR5 MDR6 MDR7",
        "MDS1 MDS2 MDS3 MDS4",
    ],
}


def place(sheet, words, x, y, flip):
    """Draws one listed device and returns its pins as (point, net)."""
    kind, name = words[0], words[1]
    params = dict(w.split("=") for w in words[2:] if "=" in w)
    if kind in ("nmos", "pmos"):
        pins = sheet.mos(kind, name, x, y, um(params["w"]), um(params["l"]), int(params.get("ng", "1")), flip)
        order = "dgsb"
    elif kind == "npn":
        pins, order = sheet.npn(name, x, y, params["Nx"], flip), "cbes"
    elif kind in ("rppd", "cmim"):
        pins, order = getattr(sheet, kind)(name, x, y, params["w"], params["l"]), "pm"
    else:
        raise ValueError(f"{name}: no symbol for {kind}")
    return [(pins[pin], net) for pin, net in zip(order, words[2:])]


def escape(point, centre):
    """A pin leaves its symbol outward: sideways from a gate, base or bulk, up or down from the others."""
    dx, dy = point[0] - centre[0], point[1] - centre[1]
    if dy == 0:
        return (20 if dx > 0 else -20), 0
    return 0, (20 if dy > 0 else -20)


def sizes(words):
    params = [w for w in words[2:] if "=" in w]
    return " ".join(params)


def wrap(text):
    return "\n  ".join(textwrap.wrap(text, 90))


def on_segment(point, segment):
    (x, y), ((x1, y1), (x2, y2)) = point, segment
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False


class Router:
    """Wires kept apart: no wire may end on, or run over, another net's wire or pin."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.segments = []          # (net, segment)
        self.points = []            # (net, point): pins and labels

    def clear(self, net, segments):
        for segment in segments:
            for other, point in self.points:
                if other != net and on_segment(point, segment):
                    return False
            for other, placed in self.segments:
                if other != net and (any(on_segment(end, placed) for end in segment)
                                     or any(on_segment(end, segment) for end in placed)):
                    return False
        return True

    def add(self, net, segments):
        for a, b in segments:
            if a != b:
                self.sheet.wire([a, b], net)
                self.segments.append((net, (a, b)))

    def trunk(self, net, pins, lanes):
        """Each pin leaves its symbol along its own direction and drops to a lane, and the lane joins them;
        the lane that wires the most pins is taken, and a pin it leaves out is labelled where it leaves."""
        best = (0, None, [], [])
        for lane in lanes:
            wired, paths = [], []
            for point, (dx, dy) in pins:
                end = (point[0] + dx, point[1] + dy)
                if dy and (lane - end[1]) * dy < 0:
                    continue
                path = [(point, end), (end, (end[0], lane))]
                if self.clear(net, path):
                    wired.append((end[0], lane))
                    paths += path
            xs = sorted({x for x, _ in wired})
            if len(xs) > 1:
                span = [((xs[0], lane), (xs[-1], lane))]
                if not self.clear(net, span):
                    continue
                paths += span
            if len(wired) > best[0]:
                best = (len(wired), lane, paths, wired)
        count, lane, paths, wired = best
        if count < 2 and net not in ("vdd", "vss"):
            count, paths, wired = 0, [], []
        self.add(net, paths)
        done = {point for point, _ in pins if any(on_segment(point, segment) for segment in paths)}
        for point, (dx, dy) in pins:
            if point not in done:
                end = (point[0] + dx, point[1] + dy)
                if self.clear(net, [(point, end)]):
                    self.add(net, [(point, end)])
                    self.label(net, end, right=dx > 0)
                else:
                    self.label(net, point, right=dx > 0)
        if wired:
            self.label(net, min(wired), right=False)

    def label(self, net, point, right=False):
        self.sheet.label(*point, net, right=right)
        self.points.append((net, point))


def main(path):
    _, pins, rows = parse(ROOT / "src" / "preamp.txt")
    devices = {words[1]: (words, note) for _, _, group in rows for words, note in group}
    placed = set()
    sheet = Sheet()
    router = Router(sheet)

    for i, (name, direction) in enumerate(pins):
        kind = {"in": "ipin", "out": "opin", "io": "iopin"}[direction]
        sheet.pin(kind, name, -500, -300 + 40 * i)
        sheet.wire([(-500, -300 + 40 * i), (-440, -300 + 40 * i)], name)
        router.label(name, (-440, -300 + 40 * i), right=True)
    sheet.text(-520, -460, "placed by xschem/draft/preamp.py from the listing xschem/src/preamp.txt", 0.3)
    sheet.text(-520, -360, "ports", 0.4)

    x0, y0 = 0, 0
    for title, layout in GROUPS.items():
        sheet.text(x0 - 40, y0 - 200, title, 0.4)
        nets = {}
        where = []
        for r, line in enumerate(layout):
            for c, entry in enumerate(line.split()):
                if entry == ".":
                    continue
                name, flip = entry.rstrip("~"), entry.endswith("~")
                words, note = devices[name]
                x, y = x0 + DX * c, y0 + DY * r
                placed.add(name)
                where.append((name, words, note))
                for point, net in place(sheet, words, x, y, flip):
                    nets.setdefault(net, []).append((point, escape(point, (x, y))))
        for net, points in nets.items():
            for point, _ in points:
                router.points.append((net, point))

        # rails first along the group's top and bottom, then the other nets by their size
        top, bottom = y0 - 80, y0 + DY * (len(layout) - 1) + 80
        inner = [y0 + DY * r + offset for r in range(len(layout)) for offset in range(-115, 120, 10) if abs(offset) > 50]
        for net in sorted(nets, key=lambda n: (n not in ("vdd", "vss"), len(nets[n]))):
            pins_here = sorted(set(nets[net]))
            lanes = {"vdd": [top], "vss": [bottom]}.get(net, sorted({p[1] for p, _ in pins_here}) + inner)
            router.trunk(net, pins_here, lanes)

        notes = [wrap(f"{name} {sizes(words)}: {note}") for name, words, note in where if note]
        if notes:
            sheet.text(x0 + DX * max(len(line.split()) for line in layout) - 40, y0 - 120, "\n".join(notes), 0.2)
        lines = sum(note.count("\n") + 1 for note in notes)
        y0 += max(DY * len(layout), LINE * lines) + 400

    missing = set(devices) - placed
    if missing:
        raise SystemExit(f"not placed: {sorted(missing)}")
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "preamp.sch"))
