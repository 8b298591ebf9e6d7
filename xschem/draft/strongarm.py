"""Places the strongArm's schematic and writes it to xschem/strongarm.sch or the path given."""
import sys
from pathlib import Path

from sheet import Sheet

s = Sheet()
W = s.wire
VDD, VSS = -580, 40
X = 240
XP1, XP3 = 440, 620
YP, YN, YI, YT = -460, -330, -200, -60

s.pin("iopin", "vdd", -760, VDD, flip=True)
s.pin("iopin", "vss", -760, VSS, flip=True)
s.pin("ipin", "clk", -760, YT)
s.pin("ipin", "inp", -760, YI)
s.pin("ipin", "inn", 760, YI, flip=True)
W([(-760, VDD), (XP3 + 20, VDD)], "vdd")
W([(-760, VSS), (20, VSS)], "vss")

m5 = s.mos("pmos", "M5", -X + 20, YP, 4, 0.5, flip=True)
m6 = s.mos("pmos", "M6", X - 20, YP, 4, 0.5)
m3 = s.mos("nmos", "M3", -X + 20, YN, 2.6, 0.6, flip=True)
m4 = s.mos("nmos", "M4", X - 20, YN, 2.6, 0.6)
m1 = s.mos("nmos", "M1", -X - 20, YI, 1, 0.6)
m2 = s.mos("nmos", "M2", X + 20, YI, 1, 0.6, flip=True)
mt = s.mos("nmos", "MT", -20, YT, 4, 0.6, ng=2)
mr1 = s.mos("pmos", "MR1", -XP1 - 20, YP, 0.3, 0.5)
mr3 = s.mos("pmos", "MR3", -XP3 + 20, YP, 0.3, 0.5, flip=True)
mr2 = s.mos("pmos", "MR2", XP1 + 20, YP, 0.3, 0.5, flip=True)
mr4 = s.mos("pmos", "MR4", XP3 - 20, YP, 0.3, 0.5)

for m in (m5, m6, mr1, mr2, mr3, mr4):
    W([m["s"], (m["s"][0], VDD)], "vdd")
    W([m["b"], m["s"]], "vdd")
W([mt["s"], (mt["s"][0], VSS)], "vss")
W([mt["b"], mt["s"]], "vss")
for m, right in ((m3, False), (m4, True), (m1, True), (m2, False)):
    x, y = m["b"]
    end = (x + (80 if right else -80), y)
    W([m["b"], end], "vss")
    s.label(*end, "vss", right=right)

# cross coupling: drains down the stacks, gates crossed between them
YDP, YDN = YP + 50, YP + 80
W([m5["d"], m3["d"]], "dp")
W([m6["d"], m4["d"]], "dn")
W([m5["g"], m3["g"]], "dn")
W([m6["g"], m4["g"]], "dp")
W([(-XP1, YDP), (-X, YDP)], "dp")
W([(-X, YDP), (X - 40, YDP)], "dp")
W([(XP1, YDN), (X, YDN)], "dn")
W([(X, YDN), (-X + 40, YDN)], "dn")
W([mr1["d"], (-XP1, YDP)], "dp")
W([mr2["d"], (XP1, YDN)], "dn")

# inner nodes and tail
YX = (YN + YI) // 2
W([m3["s"], m1["d"]], "xp")
W([m4["s"], m2["d"]], "xn")
W([mr3["d"], (-XP3, YX), (-X, YX)], "xp")
W([mr4["d"], (XP3, YX), (X, YX)], "xn")
W([m1["s"], (-X, -130), (X, -130), m2["s"]], "tail")
W([(0, -130), mt["d"]], "tail")
s.label(-XP3, YX, "xp")
s.label(XP3, YX, "xn", right=True)
s.label(-X, -130, "tail")
ct = s.cmim("CT", 340, -60, "4u", "4u")
W([(240, -130), (340, -130), ct["p"]], "tail")
s.label(*ct["m"], "vss")

# precharge gates
W([mr3["g"], mr1["g"]], "pre")
W([mr2["g"], mr4["g"]], "pre")
xg = (XP1 + XP3) // 2
W([(-xg, YP), (-xg, YP - 60)], "pre")
W([(xg, YP), (xg, YP - 60)], "pre")
s.label(-xg, YP - 60, "pre")
s.label(xg, YP - 60, "pre", right=True)

s.pin("opin", "dp", -XP1 - 100, YDP, flip=True)
W([(-XP1, YDP), (-XP1 - 100, YDP)], "dp")
s.pin("opin", "dn", XP1 + 100, YDN)
W([(XP1, YDN), (XP1 + 100, YDN)], "dn")

W([(-760, YI), m1["g"]], "inp")
W([(760, YI), m2["g"]], "inn")
W([(-760, YT), mt["g"]], "clk")
rp = s.rppd("RP", -620, -130, "0.5u", "10u")
s.lines[-1] = s.lines[-1].replace("m=1}", "m=1 value=5.3k}")
W([rp["m"], (-620, YT)], "clk")
W([rp["p"], (-620, -180)], "pre")
s.label(-620, -180, "pre")

# sizing notes
s.text(60, VDD - 110, "M5, M6 4u/0.5u: L 0.5 um rated for 3.6 V; wide, so the winner\nstays held while the loser precharges (that recovery lifted\nthe winner above vdd through the cross-coupled nmos)")
s.text(-740, VDD - 110, "MR1-MR4 0.3u/0.5u: dp, dn, xp, xn high in reset, the inner\npair keeps the kickback symmetric; minimum width, so lat\ncouples little charge into the precharged nodes")
s.text(360, YN - 30, "M3, M4 2.6u/0.6u:\nL 0.6 um rated for 3.6 V,\nW/L as at 0.45 um")
s.text(330, YI + 15, "M1, M2 1u/0.6u: input pair, L 0.6 um rated, 1.3 times\nthe area for a smaller latch offset; no wider, since\nits channel charge is the kickback onto the preamp")
s.text(60, YT - 40, "MT 4u/0.6u: fires the latch, W/L 6.7 for a fast\nfirst discharge; no wider, since its channel\ncharge pulls the tail below vss at turn-off")
s.text(430, -90, "CT 4u x 4u (24 fF): MT's channel charge at turn-off\npushed the tail 0.45 V below vss in the powerup\nbench's overload; 0.25 V with CT", 0.2)
s.text(-740, -10, "RP 0.5u x 10u (5.3 kOhm): lat reaches the precharge gates\nslowed, so their turn-off no longer lifts dp and dn above vdd;\nthe tail still switches on lat's own edge")

s.text(360, 60, "wire loads", 0.3)
for i, (name, net, value) in enumerate((("cw_dp", "dp", "1.5f"), ("cw_dn", "dn", "1.5f"), ("cw_xp", "xp", "1f"),
                                         ("cw_xn", "xn", "1f"), ("cw_tail", "tail", "1f"), ("cw_pre", "pre", "1f"))):
    c = s.cap(name, 380 + 80 * i, 150, value)
    s.label(*c["p"], net)
    s.label(*c["m"], "vss")

s.write(sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "strongarm.sch"))
