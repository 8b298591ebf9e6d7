"""Places the clock generator's schematic, gates drawn as gates, and writes it to xschem/clkgen.sch or the path given."""
import sys
from pathlib import Path

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "clkgen.sch"
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
RAIL_GAP = 400          # vdd rail to vss rail within a row
ROW = 560               # row pitch

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
wires = []
instances = []
texts = []
pins = []               # every symbol pin location, to check that none sits inside a wire
count = {"l": 0}


def wire(x1, y1, x2, y2):
    if (x1, y1) != (x2, y2):
        wires.append((x1, y1, x2, y2))


def path(*points):
    for a, b in zip(points, points[1:]):
        wire(*a, *b)


def text(x, y, words, size=0.16):
    texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def junctions(width):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def mos(kind, name, x, y, width, reason):
    length = 0.5 if kind == "pmos" else 0.6
    instances.append(
        f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={length}u w={width:g}u ng=1 m=1 "
        f"model=sg13_hv_{kind} spiceprefix=X hide_texts=true {FORMAT} {junctions(width)}}}")
    text(x + 60, y - 32, f"{name} {width:g}/{length:g}", 0.3)
    text(x + 60, y - 4, reason, 0.22)
    pins.extend([(x + 20, y - 30), (x - 20, y), (x + 20, y + 30), (x + 20, y)])
    # bulk to its own rail
    return {"top": (x + 20, y - 30), "gate": (x - 20, y), "bottom": (x + 20, y + 30), "bulk": (x + 20, y)}


def label(x, y, net, right):
    count["l"] += 1
    flip = "0 1" if right else "0 0"
    instances.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name=l{count['l']} lab={net}}}")
    pins.append((x, y))


def name_wire(x, y, net):
    count["l"] += 1
    instances.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name=l{count['l']} lab={net}}}")
    pins.append((x, y))


def port(kind, x, y, net):
    count["l"] += 1
    instances.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{count['l']} lab={net}}}")
    pins.append((x, y))


def cap(x, y_node, top, name, value):
    """wire-load capacitor hanging from (x, y_node) to the row's vss rail"""
    instances.append(f"C {{devices/capa.sym}} {x} {y_node + 40} 0 0 {{name={name} m=1 value={value}}}")
    pins.extend([(x, y_node + 10), (x, y_node + 70)])
    wire(x, y_node, x, y_node + 10)
    wire(x, y_node + 70, x, top + RAIL_GAP)


def rails(top):
    return top, top + RAIL_GAP


def inverter(x, top, p_name, p_width, p_reason, n_name, n_width, n_reason):
    """input at (x - 20, top + 220), output at (x + 20, top + 220)"""
    vdd, vss = rails(top)
    p = mos("pmos", p_name, x, top + 140, p_width, p_reason)
    n = mos("nmos", n_name, x, top + 300, n_width, n_reason)
    mid = top + 220
    path(p["top"], (x + 20, vdd))
    path(p["bottom"], (x + 20, mid), n["top"])
    path(n["bottom"], (x + 20, vss))
    path(p["gate"], (x - 20, mid), n["gate"])
    path(p["bulk"], (x + 40, top + 140), (x + 40, vdd))
    path(n["bulk"], (x + 40, top + 300), (x + 40, vss))
    return (x - 20, mid), (x + 20, mid)


def nor(x, top, devices, a_wire=False, b_wire=False):
    """pmos stack (rail side p1 gated by a, output side p2 gated by b), nmos pair na (a), nb (b).

    a: vertical at x - 60 from the rail-side gate to na's gate, reached at (x - 60, top + 220) or at
    (x - 140, top + 60) by a label; b: horizontal from (x - 140, top + 150) to p2's gate, down at x - 40 to
    nb's gate, or reached by a wire at (x - 40, top + 220). Output at (x + 380, top + 220).
    """
    p1, p2, na, nb = devices
    vdd, vss = rails(top)
    mid_y = top + 220
    up = mos("pmos", p1[0], x, top + 60, p1[1], p1[2])
    down = mos("pmos", p2[0], x, top + 160, p2[1], p2[2])
    left = mos("nmos", na[0], x, top + 300, na[1], na[2])
    right = mos("nmos", nb[0], x + 400, top + 300, nb[1], nb[2])
    path(up["top"], (x + 20, vdd))
    path(up["bottom"], (x + 20, top + 110), down["top"])
    path(down["bottom"], (x + 20, mid_y), left["top"])
    path((x + 20, mid_y), (x + 420, mid_y), right["top"])
    path(left["bottom"], (x + 20, vss))
    path(right["bottom"], (x + 420, vss))
    path(up["bulk"], (x + 40, top + 60), (x + 40, vdd))
    path(down["bulk"], (x + 40, top + 160), (x + 40, top + 60))
    path(left["bulk"], (x + 40, top + 300), (x + 40, vss))
    path(right["bulk"], (x + 440, top + 300), (x + 440, vss))
    # input a
    a_points = [(x - 60, mid_y)] if a_wire else []
    path(up["gate"], (x - 60, top + 60), *a_points, (x - 60, top + 300), left["gate"])
    # input b
    b_points = [(x - 40, mid_y)] if b_wire else []
    path(down["gate"], (x - 40, top + 160), *b_points, (x - 40, top + 250), (x + 360, top + 250),
         (x + 360, top + 300), right["gate"])
    return {"a_wire": (x - 60, mid_y), "a_label": (x - 60, top + 60), "b_wire": (x - 40, mid_y),
            "b_label": (x - 40, top + 160), "mid": (x + 20, top + 110), "out": (x + 420, mid_y)}


# sheet
y1, y2, y3, y4 = 0, ROW, 2 * ROW, 3 * ROW
left_x = -160
right_x = 3200
NOR_X, INV_A, INV_B, END_X = 1160, 2200, 2680, 3040


def under_rail_cap(x, top, name, value, net):
    """wire-load capacitor of a stack's inner node, hung below the row's vss rail"""
    vss = top + RAIL_GAP
    instances.append(f"C {{devices/capa.sym}} {x} {vss + 50} 2 0 {{name={name} m=1 value={value}}}")
    pins.extend([(x, vss + 20), (x, vss + 80)])
    wire(x, vss, x, vss + 20)
    wire(x, vss + 80, x + 40, vss + 80)
    label(x + 40, vss + 80, net, True)


NOTE_Y = y4 + RAIL_GAP + 130
text(-160, NOTE_Y, "every nmos has L = 0.6 um and every pmos L = 0.5 um, the rated gate for 3.6 V "
     "(process specification, sections 2.4 and 2.5); sizes are W/L in um", 0.3)
text(-160, NOTE_Y + 45, "series pmos: the input that turns off first sits at the rail, so the node between "
     "them never floats at vdd", 0.3)

# supplies: vdd spine on the left, vss spine on the right
port("iopin", left_x, -40, "vdd")
port("iopin", right_x, y4 + RAIL_GAP + 140, "vss")
path((left_x, -40), (left_x, y1), (left_x, y2), (left_x, y3), (left_x, y4))
path((right_x, y1 + RAIL_GAP), (right_x, y2 + RAIL_GAP), (right_x, y3 + RAIL_GAP), (right_x, y4 + RAIL_GAP),
     (right_x, y4 + RAIL_GAP + 140))

# row 1: clock buffer, then ref
text(20, y1 - 60, "clock buffer", 0.35)
port("ipin", -60, y1 + 220, "clk")
i0_in, i0_out = inverter(100, y1, "MPI0", 2.5, "only load on the 50 ohm source",
                         "MNI0", 1.4, "only load on the 50 ohm source")
wire(-60, y1 + 220, *i0_in)
i1_in, i1_out = inverter(560, y1, "MPI1", 3.5, "drives the ref gate and ck1",
                         "MNI1", 1.8, "drives the ref gate and ck1")
path(i0_out, (440, y1 + 220), i1_in)
path((440, y1 + 220), (440, y1 + 360))
label(440, y1 + 360, "ckb", True)
text(1000, y1 - 60, "ref, low while ck is high or smp is closed", 0.35)
ref = nor(NOR_X, y1, [("MPR1", 3, "ck is first off, rx never floats"),
                      ("MPR2", 3, "series pmos, ref closes last"),
                      ("MNR1", 1.4, "opens ref at the rising edge"),
                      ("MNR2", 1.4, "ref waits for smpd")], a_wire=True)
path(i1_out, (920, y1 + 220), (1000, y1 + 220), ref["a_wire"])
path((920, y1 + 220), (920, y1 + 360))
label(920, y1 + 360, "ck", True)
cap(1000, y1 + 220, y1, "cw_ck", "2f")
label(1060, y1 + 160, "smpd", False)
wire(1060, y1 + 160, *ref["b_label"])
name_wire(*ref["mid"], "rx")
under_rail_cap(NOR_X + 80, y1, "cw_rx", "0.5f", "rx")
r3_in, r3_out = inverter(INV_A, y1, "MPR3", 2.5, "drives the refresh switches",
                         "MNR3", 1.4, "drives the refresh switches")
path(ref["out"], (1960, y1 + 220), (INV_A - 20, y1 + 220))
path((1960, y1 + 220), (1960, y1 + 280))
port("opin", 1960, y1 + 280, "ref")
r4_in, r4_out = inverter(INV_B, y1, "MPR4", 1.5, "refd, the copy of ref for smp",
                         "MNR4", 1.4, "holds refd as sx falls")
path(r3_out, (2560, y1 + 220), (INV_B - 20, y1 + 220))
path((2560, y1 + 220), (2560, y1 + 280))
port("opin", 2560, y1 + 280, "ref_b")
path(r4_out, (3000, y1 + 220), (END_X + 40, y1 + 220))
label(END_X + 40, y1 + 220, "refd", True)
cap(3000, y1 + 220, y1, "cw_refd", "1f")

# row 2: smp
text(1000, y2 - 60, "smp, high only once eq and ref are open", 0.35)
smp = nor(NOR_X, y2, [("MPS1", 3, "eq is first off, sx never floats"),
                      ("MPS2", 3, "series pmos"),
                      ("MNS1", 1.4, "opens smp as eq closes"),
                      ("MNS2", 1.4, "smp waits for refd")])
label(1040, y2 + 60, "eq", False)
wire(1040, y2 + 60, *smp["a_label"])
label(1060, y2 + 160, "refd", False)
wire(1060, y2 + 160, *smp["b_label"])
name_wire(*smp["mid"], "sx")
under_rail_cap(NOR_X + 80, y2, "cw_sx", "0.5f", "sx")
s3_in, s3_out = inverter(INV_A, y2, "MPS3", 2.5, "drives the sample switches",
                         "MNS3", 1.4, "drives the sample switches")
path(smp["out"], (1960, y2 + 220), (INV_A - 20, y2 + 220))
path((1960, y2 + 220), (1960, y2 + 280))
port("opin", 1960, y2 + 280, "smp")
s4_in, s4_out = inverter(INV_B, y2, "MPS4", 1.5, "ref waits for this copy",
                         "MNS4", 1.4, "holds smpd as rx falls")
path(s3_out, (2560, y2 + 220), (INV_B - 20, y2 + 220))
path((2560, y2 + 220), (2560, y2 + 280))
port("opin", 2560, y2 + 280, "smp_b")
path(s4_out, (3000, y2 + 220), (END_X + 40, y2 + 220))
label(END_X + 40, y2 + 220, "smpd", True)
cap(3000, y2 + 220, y2, "cw_smpd", "1f")

# row 3: the rest of the clock buffer, then eq
i2_in, i2_out = inverter(100, y3, "MPI2", 1, "small, so eq opens after ref",
                         "MNI2", 0.6, "small, so eq opens after ref")
label(-60, y3 + 220, "ck", False)
wire(-60, y3 + 220, *i2_in)
i3_in, i3_out = inverter(560, y3, "MPI3", 2.5, "drives the eq gate",
                         "MNI3", 1.4, "drives the eq gate")
path(i2_out, (440, y3 + 220), i3_in)
name_wire(440, y3 + 220, "ck1")
text(20, y3 - 60, "clock buffer, delayed copy for eq", 0.35)
text(1000, y3 - 60, "eq, open while ck is high or lat is high", 0.35)
eq = nor(NOR_X, y3, [("MPE1", 3, "ckd is first off, ex never floats"),
                     ("MPE2", 3, "lat must fall before eq closes"),
                     ("MNE1", 1, "slow fall, small kick on eq_b"),
                     ("MNE2", 1.4, "lat holds eq open")], a_wire=True)
path(i3_out, (920, y3 + 220), (1000, y3 + 220), eq["a_wire"])
name_wire(920, y3 + 220, "ckd")
cap(1000, y3 + 220, y3, "cw_ckd", "1f")
label(1060, y3 + 160, "lat", False)
wire(1060, y3 + 160, *eq["b_label"])
name_wire(*eq["mid"], "ex")
under_rail_cap(NOR_X + 80, y3, "cw_ex", "0.5f", "ex")
e3_in, e3_out = inverter(INV_A, y3, "MPE3", 3, "stiff eq_b against the preamp",
                         "MNE3", 2, "stiff eq_b against the preamp")
path(eq["out"], (1960, y3 + 220), (INV_A - 20, y3 + 220))
path((1960, y3 + 220), (1960, y3 + 280))
port("opin", 1960, y3 + 280, "eq")
path(e3_out, (INV_A + 200, y3 + 220))
port("opin", INV_A + 200, y3 + 220, "eq_b")

# row 4: lat
text(20, y4 - 60, "eq delayed", 0.35)
d1_in, d1_out = inverter(100, y4, "MPD1", 4, "pmos-heavy, eqx rises early",
                         "MND1", 1, "pmos-heavy, eqx rises early")
label(-60, y4 + 220, "eq", False)
wire(-60, y4 + 220, *d1_in)
d2_in, d2_out = inverter(560, y4, "MPD2", 2.5, "eqd, eq to lat 0.5 ns",
                         "MND2", 2, "holds eqd as lx falls")
path(d1_out, (440, y4 + 220), d2_in)
name_wire(440, y4 + 220, "eqx")
text(1000, y4 - 60, "lat, rises a set gap after eq opens", 0.35)
lat = nor(NOR_X, y4, [("MPL2", 5, "ckb is first off, lx never floats"),
                      ("MPL1", 3, "small, little kick into eqd"),
                      ("MNL2", 0.7, "slow latn fall, small kick"),
                      ("MNL1", 1.4, "latn falls as eq opens")], b_wire=True)
label(1040, y4 + 60, "ckb", False)
wire(1040, y4 + 60, *lat["a_label"])
path(d2_out, (920, y4 + 220), (1000, y4 + 220), lat["b_wire"])
name_wire(920, y4 + 220, "eqd")
cap(1000, y4 + 220, y4, "cw_eqd", "1f")
name_wire(*lat["mid"], "lx")
under_rail_cap(NOR_X + 80, y4, "cw_lx", "0.5f", "lx")
l3_in, l3_out = inverter(INV_A, y4, "MPL3", 5, "latn load damps eqd's kick",
                         "MNL3", 3, "latn load damps eqd's kick")
path(lat["out"], (1960, y4 + 220), (INV_A - 20, y4 + 220))
name_wire(1960, y4 + 220, "latn")
cap(1960, y4 + 220, y4, "cw_latn", "1f")
l4_in, l4_out = inverter(INV_B, y4, "MPL4", 10, "strongArm tail and precharge gates",
                         "MNL4", 5.4, "strongArm tail and precharge gates")
path(l3_out, (2560, y4 + 220), (INV_B - 20, y4 + 220))
cap(2560, y4 + 220, y4, "cw_latx", "1f")
name_wire(2560, y4 + 220, "latx")
path(l4_out, (END_X + 40, y4 + 220))
port("opin", END_X + 40, y4 + 220, "lat")

# rails, split where anything lands on them
for top in (y1, y2, y3, y4):
    vdd, vss = rails(top)
    xs_vdd = sorted({left_x} | {w[0] for w in wires if w[1] == vdd and w[0] == w[2] and w[3] > vdd}
                    | {w[2] for w in wires if w[3] == vdd and w[0] == w[2] and w[1] > vdd})
    for a, b in zip(xs_vdd, xs_vdd[1:]):
        wire(a, vdd, b, vdd)
    xs_vss = sorted({right_x} | {w[0] for w in wires if w[1] == vss and w[0] == w[2] and w[3] < vss}
                    | {w[2] for w in wires if w[3] == vss and w[0] == w[2] and w[1] < vss})
    for a, b in zip(xs_vss, xs_vss[1:]):
        wire(a, vss, b, vss)


# split every wire at every wire end that lands inside it
def split(all_wires):
    ends = {(w[0], w[1]) for w in all_wires} | {(w[2], w[3]) for w in all_wires}
    out = []
    for x1, y1_, x2, y2_ in all_wires:
        cuts = [(x1, y1_), (x2, y2_)]
        for px, py in ends:
            inside = (x1 == x2 == px and min(y1_, y2_) < py < max(y1_, y2_)) or \
                     (y1_ == y2_ == py and min(x1, x2) < px < max(x1, x2))
            if inside:
                cuts.append((px, py))
        cuts = sorted(set(cuts))
        out.extend((a[0], a[1], b[0], b[1]) for a, b in zip(cuts, cuts[1:]))
    return out


wires = split(wires)
for px, py in pins:
    for x1, y1_, x2, y2_ in wires:
        inside = (x1 == x2 == px and min(y1_, y2_) < py < max(y1_, y2_)) or \
                 (y1_ == y2_ == py and min(x1, x2) < px < max(x1, x2))
        if inside:
            raise SystemExit(f"pin at {px},{py} inside wire {x1},{y1_} {x2},{y2_}")

lines += [f"N {x1} {y1_} {x2} {y2_} {{}}" for x1, y1_, x2, y2_ in wires]
order = ["vdd", "vss", "clk", "lat", "eq", "eq_b", "ref", "ref_b", "smp", "smp_b"]
ports = sorted([i for i in instances if "pin.sym}" in i and "lab_pin" not in i],
               key=lambda i: order.index(i.split("lab=")[1].rstrip("}")))
assert len(ports) == len(order)
lines += ports + [i for i in instances if i not in ports] + texts
OUT.write_text("\n".join(lines) + "\n")
print(f"{len(wires)} wires, {len(instances)} instances")
