"""Places the SR latch's schematic and writes it to xschem/srlatch.sch or the path given."""
import sys
from pathlib import Path

from sheet import Sheet

s = Sheet()
W = s.wire
I1, I2, N = -1000, -780, -300
C1, C2 = N + 270, N + 310
B1, B2 = N + 420, N + 620
ROWS = {"set": -560, "reset": -40}


def inverter(name_p, name_n, x, yc, wp, wn, vdd, vss):
    p = s.mos("pmos", name_p, x, yc - 60, wp, 0.5)
    n = s.mos("nmos", name_n, x, yc + 60, wn, 0.6)
    W([p["g"], n["g"]], "")
    W([p["d"], n["d"]], "")
    W([p["b"], p["s"]], "vdd")
    W([p["s"], (p["s"][0], vdd)], "vdd")
    W([n["b"], n["s"]], "vss")
    W([n["s"], (n["s"][0], vss)], "vss")
    return (x - 20, yc), (x + 20, yc)


def row(kind, yc):
    vdd, vss = yc - 150, yc + 180
    d, b, dd, qq, qo, oo = ("dp", "dpb", "dpd", "q", "qx", "outp") if kind == "set" else \
        ("dn", "dnb", "dnd", "qb", "qbx", "outn")
    other = "qb" if kind == "set" else "q"
    names = {"set": ("MPD1", "MND1", "MPD2", "MND2", "MPS1", "MPS2", "MNS1", "MNS2", "MNS3",
                     "MPB1", "MNB1", "MPB2", "MNB2"),
             "reset": ("MPD3", "MND3", "MPD4", "MND4", "MPR1", "MPR2", "MNR1", "MNR2", "MNR3",
                       "MPB3", "MNB3", "MPB4", "MNB4")}[kind]
    stack = "ns" if kind == "set" else "nr"

    # rails: input buffers and nand, then output buffers
    W([(-1180, vdd), (N + 220, vdd)], "vdd")
    W([(-1180, vss), (N + 220, vss)], "vss")
    W([(B1 - 60, vdd), (B2 + 60, vdd)], "vdd")
    W([(B1 - 60, vss), (B2 + 60, vss)], "vss")
    for x in (-1180, B1 - 60):
        s.label(x, vdd, "vdd")
        s.label(x, vss, "vss")

    # input buffers
    s.pin("ipin", d, -1180, yc)
    i1, o1 = inverter(names[0], names[1], I1, yc, 1.2, 0.6, vdd, vss)
    i2, o2 = inverter(names[2], names[3], I2, yc, 1.6, 0.8, vdd, vss)
    W([(-1180, yc), i1], d)
    mid = (i2[0] - 30, yc)
    W([o1, mid], b)
    W([mid, i2], b)
    s.label(*mid, b)

    # nand: parallel pmos, series nmos, clamp on the stack node
    p1 = s.mos("pmos", names[4], N - 140, yc - 80, 2, 0.5)
    p2 = s.mos("pmos", names[5], N + 140, yc - 80, 2, 0.5, flip=True)
    n1 = s.mos("nmos", names[6], N - 20, yc + 20, 2.1, 0.6)
    n2 = s.mos("nmos", names[7], N + 20, yc + 110, 2.1, 0.6, flip=True)
    n3 = s.mos("nmos", names[8], N - 240, yc + 110, 0.6, 0.6)
    for p in (p1, p2):
        W([p["b"], p["s"]], "vdd")
        W([p["s"], (p["s"][0], vdd)], "vdd")
    W([p1["d"], (N - 120, yc - 30), (N, yc - 30)], qq)
    W([(N, yc - 30), (N + 120, yc - 30), p2["d"]], qq)
    W([(N, yc - 30), n1["d"]], qq)
    W([n1["s"], (N, yc + 65)], stack)
    W([(N, yc + 65), n2["d"]], stack)
    W([(N, yc + 65), (N - 220, yc + 65), n3["d"]], stack)
    for n in (n2, n3):
        W([n["b"], n["s"]], "vss")
        W([n["s"], (n["s"][0], vss)], "vss")
    W([n1["b"], (N + 100, yc + 20)], "vss")
    s.label(N + 100, yc + 20, "vss", right=True)
    W([p1["g"], (N - 160, yc + 20), n1["g"]], dd)
    W([o2, (N - 160, yc)], dd)
    W([p2["g"], (N + 200, yc - 80), (N + 200, yc + 110), n2["g"]], other)
    W([n3["g"], (N - 300, yc + 110)], b)
    s.label(N - 300, yc + 110, b)

    # output buffers
    j1, k1 = inverter(names[9], names[10], B1, yc, 2, 1.05, vdd, vss)
    j2, k2 = inverter(names[11], names[12], B2, yc, 7.5, 4, vdd, vss)
    W([(N + 120, yc - 30), (B1 - 20, yc - 30)], qq)
    W([k1, (B2 - 60, yc)], qo)
    W([(B2 - 60, yc), j2], qo)
    s.label(B2 - 60, yc, qo)
    s.label(N - 160, yc + 20, dd)
    s.label(N - 220, yc + 65, stack)
    W([k2, (B2 + 140, yc)], oo)
    s.pin("opin", oo, B2 + 140, yc)


ys, yr = ROWS["set"], ROWS["reset"]
row("set", ys)
row("reset", yr)

# cross coupling between the nands
W([(C1, ys - 30), (C1, yr + 40), (N + 200, yr + 40)], "q")
W([(C2, yr - 30), (C2, ys + 40), (N + 200, ys + 40)], "qb")
s.label(C1, yr + 40, "q", right=True)
s.label(C2, ys + 40, "qb", right=True)

s.pin("iopin", "vdd", -1180, -900, flip=True)
s.pin("iopin", "vss", -1180, -860, flip=True)
W([(-1180, -900), (-1140, -900)], "vdd")
W([(-1180, -860), (-1140, -860)], "vss")
s.label(-1140, -900, "vdd", right=True)
s.label(-1140, -860, "vss", right=True)

# sizing notes
s.text(-1140, -800, "MPD1-MND4: two inverters buffer dp and dn, so the strongarm sees\none inverter a side whatever the latch holds (a nand input's\ncapacitance follows the other input); first 1.2u/0.6u, second\n1.6u/0.8u. L 0.5 um pmos and 0.6 um nmos: rated gates for 3.6 V")
s.text(-380, -800, "MPS, MNS and MPR, MNR: dp low sets q, so outp goes high.\nSeries nmos 2.1u/0.6u at twice the inverter width, pmos 2u/0.5u")
s.text(140, -800, "MPB1, MNB1 2u/1.05u: first stage loads q and qb equally\nMPB2, MNB2 7.5u/4u: drives 50 fF in well under 0.5 ns")
s.text(-900, -300, "MNS3, MNR3 0.6u/0.6u: hold the stack node (ns, nr) at vss while the\nupper nmos is off; left floating it was pumped 0.35 V below vss\nwhen q or qb fell, and stayed there while the latch held")

s.text(-1140, 240, "wire loads", 0.3)
for i, (name, net, value) in enumerate((("cw_dpb", "dpb", "1f"), ("cw_dnb", "dnb", "1f"), ("cw_dpd", "dpd", "1f"),
                                         ("cw_dnd", "dnd", "1f"), ("cw_q", "q", "1.5f"), ("cw_qb", "qb", "1.5f"),
                                         ("cw_qx", "qx", "1f"), ("cw_qbx", "qbx", "1f"), ("cw_outp", "outp", "3f"),
                                         ("cw_outn", "outn", "3f"))):
    c = s.cap(name, -1120 + 90 * i, 330, value)
    s.label(*c["p"], net)
    s.label(*c["m"], "vss")

s.write(sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "srlatch.sch"))
