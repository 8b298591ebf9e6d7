"""Drafting aid: collects placed symbols, wires, labels and notes, writes an xschem sheet."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from typeout import junctions

FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.n = 0

    def mos(self, kind, name, x, y, w, l, ng=1, flip=False):
        model = f"sg13_hv_{kind}"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 {1 if flip else 0} {{name={name} l={l:g}u w={w:g}u ng={ng} m=1 "
            f"model={model} spiceprefix=X {FORMAT} {junctions(w, ng)}}}")
        s = -1 if flip else 1
        if kind == "nmos":
            return dict(d=(x + 20 * s, y - 30), g=(x - 20 * s, y), s=(x + 20 * s, y + 30), b=(x + 20 * s, y))
        return dict(s=(x + 20 * s, y - 30), g=(x - 20 * s, y), d=(x + 20 * s, y + 30), b=(x + 20 * s, y))

    def rppd(self, name, x, y, w, l):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss "
                          f"spiceprefix=X b=0 m=1}}")
        return dict(p=(x, y - 30), m=(x, y + 30))

    def cmim(self, name, x, y, w, l):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 "
                          f"spiceprefix=X}}")
        return dict(p=(x, y - 30), m=(x, y + 30))

    def npn(self, name, x, y, nx, flip=False):
        self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 {1 if flip else 0} {{name={name} model=npn13G2 "
                          f"spiceprefix=X Nx={nx}}}")
        s = -1 if flip else 1
        return dict(c=(x + 20 * s, y - 30), b=(x - 20 * s, y), e=(x + 20 * s, y + 30), s=(x + 20 * s, y))

    def cap(self, name, x, y, value):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        return dict(p=(x, y - 30), m=(x, y + 30))

    def pin(self, kind, name, x, y, flip=False):
        self.n += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{self.n} lab={name}}}")

    def label(self, x, y, net, right=False):
        self.n += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.n} lab={net}}}")

    def wire(self, points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def text(self, x, y, words, size=0.25, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{{props}}}")

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")
