drc off
units microns
snap internal

# read-only cells are written back as the PCells drew them, EXTBlock over rppd included
gds readonly true
gds rescale false
foreach file [lsort [glob build/layout/devices/*.gds]] { gds read $file }
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load preamp -silent
set spines {}
set drops {}

proc um {text} { return [expr {double([string map {p .} $text])}] }
proc fmt {value} { return [format %.3f $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc place {cell x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}

# rows and channels
# Every terminal rises on metal3 to its net's metal4 track in the channel above its row. Spines on metal5
# join a net's tracks in several channels, and drops on metal5 bring the capacitors down to the top channel.

proc row {name y channel} {
    set ::base($name) $y
    set ::channel_of($name) $channel
    set ::risers($name) {}
}

proc channel {name y nets} {
    set i 0
    foreach net $nets {
        set ::track($name,$net) [expr {$y + 0.3 + 0.6 * $i}]
        set ::extent($name,$net) {}
        incr i
    }
}

proc track_y {channel net} {
    if {![info exists ::track($channel,$net)]} { error "no track for $net in channel $channel" }
    return $::track($channel,$net)
}

proc riser {row net x y} {
    set channel $::channel_of($row)
    set top [track_y $channel $net]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {max($top + 0.145, $y + 0.6)}]
    square via2 $x $y 0.1
    square via3 $x $top 0.1
    lappend ::extent($channel,$net) $x
    lappend ::risers($row) [list $x $net]
}

proc spine {net x} { lappend ::spines [list $x $net] }

proc drop {net x y channel} {
    set bottom [track_y $channel $net]
    rect m5 [expr {$x - 0.15}] [expr {$bottom - 0.2}] [expr {$x + 0.15}] $y
    square via4 $x $bottom 0.1
    lappend ::extent($channel,$net) $x
    lappend ::drops [list $x $net]
}

proc pin {net channel} {
    set x [expr {[lindex [lsort -real $::extent($channel,$net)] 0] - 0.15}]
    set y [track_y $channel $net]
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $net c metal4
}

# devices

# origin at the active's lower left; gate bar above the fingers, contacted right of the last strip
proc mos {row name cell x drain gate source} {
    if {![regexp {^(n|p)mos_w([0-9p]+)_l([0-9p]+)_ng([0-9]+)$} $cell - type width length fingers]} {
        error "$name: $cell is no mos cell"
    }
    set y $::base($row)
    set h [expr {[um $width] / $fingers}]
    set pitch [expr {[um $length] + 0.38}]
    set right [expr {$x + $fingers * $pitch + 0.3}]
    place $cell $x $y

    set gx [expr {$right + 0.4}]
    set gy [expr {$y + $h + 0.4}]
    rect poly [expr {$x + 0.34}] [expr {$y + $h + 0.18}] [expr {$gx + 0.15}] [expr {$y + $h + 0.55}]
    rect m1 [expr {$gx - 0.16}] [expr {$gy - 0.15}] [expr {$gx + 0.16}] [expr {$gy + 0.15}]
    square pc $gx $gy 0.08
    rect m2 [expr {$gx - 0.16}] [expr {$gy - 0.23}] [expr {$gx + 0.16}] [expr {$gy + 0.23}]
    square via1 $gx $gy 0.1
    riser $row $gate $gx $gy

    if {$fingers == 1} {
        set ys [expr {$y + $h / 2}]
        set yd $ys
    } else {
        set ys [expr {$y + round($h * 60) / 200.0}]
        set yd [expr {$y + round($h * 140) / 200.0}]
    }
    # a source on the row's tie strip net runs down to the strip
    set tied [expr {($type eq "n" && $source eq "vss") || ($type eq "p" && $source in {vdd cs1})}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x + 0.15 + $i * $pitch}]
        set yv [expr {$i % 2 ? $yd : $ys}]
        rect m1 [expr {$xs - 0.105}] [expr {$yv - 0.145}] [expr {$xs + 0.105}] [expr {$yv + 0.145}]
        square via1 $xs $yv 0.1
        if {$tied && $i % 2 == 0} {
            rect m1 [expr {$xs - 0.08}] [expr {$y - 1.0}] [expr {$xs + 0.08}] [expr {$y + 0.1}]
        }
    }
    strap $x $ys 0 [expr {$fingers - $fingers % 2}] $pitch
    strap $x $yd 1 [expr {$fingers - 1 + $fingers % 2}] $pitch
    riser $row $source [expr {$x + 0.15}] $ys
    riser $row $drain [expr {$x + 0.15 + $pitch}] $yd
}

# metal2 across strips first to last; a lone strip gets a pad of the minimum area
proc strap {x y first last pitch} {
    if {$first == $last} {
        set xs [expr {$x + 0.15 + $first * $pitch}]
        rect m2 [expr {$xs - 0.15}] [expr {$y - 0.25}] [expr {$xs + 0.15}] [expr {$y + 0.25}]
    } else {
        rect m2 [expr {$x + $first * $pitch}] [expr {$y - 0.15}] [expr {$x + 0.3 + $last * $pitch}] [expr {$y + 0.15}]
    }
}

# origin at the body's lower left; the bottom end rises left of the body, the top end over it
proc res {row name cell x bottom top} {
    lassign [rppd $cell] w l
    set y [expr {$::base($row) + 1.0}]
    place $cell $x $y
    res_end $row $x $y $w $l bottom $bottom
    res_end $row $x $y $w $l top $top
}

proc rppd {cell} {
    if {![regexp {^rppd_w([0-9p]+)_l([0-9p]+)$} $cell - width length]} { error "$cell is no rppd cell" }
    return [list [um $width] [um $length]]
}

proc res_end {row x y w l end net} {
    if {$end eq "bottom"} {
        set xr [expr {$x - 0.6}]
        set yr [expr {$y - 0.28}]
        rect m1 [expr {$x - 0.75}] [expr {$y - 0.43}] [expr {$x + 0.1}] [expr {$y - 0.13}]
    } else {
        set xr [expr {$x + $w / 2}]
        set yr [expr {$y + $l + 0.28}]
    }
    rect m2 [expr {$xr - 0.19}] [expr {$yr - 0.19}] [expr {$xr + 0.19}] [expr {$yr + 0.19}]
    square via1 $xr $yr 0.1
    riser $row $net $xr $yr
}

# equal segments in series, joined top and bottom in turn; an even count ends at the bottom
proc chain {row name cell x count first last} {
    lassign [rppd $cell] w l
    set y [expr {$::base($row) + 1.0}]
    set pitch [expr {$w + 1.0}]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x + $i * $pitch}] $y
        if {$i == $count - 1} { break }
        set left [expr {$x + $i * $pitch + 0.02}]
        set right [expr {$x + ($i + 1) * $pitch + $w - 0.02}]
        if {$i % 2 == 0} {
            rect m1 $left [expr {$y + $l + 0.13}] $right [expr {$y + $l + 0.43}]
        } else {
            rect m1 $left [expr {$y - 0.43}] $right [expr {$y - 0.13}]
        }
    }
    res_end $row $x $y $w $l bottom $first
    set end [expr {$count % 2 ? "top" : "bottom"}]
    res_end $row [expr {$x + ($count - 1) * $pitch}] $y $w $l $end $last
}

# npn13G2 from the kit's library, centred at x and 3.4 um above the row
proc npn {row name x collector base emitter} {
    set y [expr {$::base($row) + 3.4}]
    place npn13G2 $x $y
    rect m2 [expr {$x - 0.95}] [expr {$y - 1.245}] [expr {$x - 0.25}] [expr {$y - 1.035}]
    square via1 [expr {$x - 0.6}] [expr {$y - 1.14}] 0.1
    riser $row $base [expr {$x - 0.6}] [expr {$y - 1.14}]
    riser $row $emitter $x $y
    rect m2 [expr {$x + 0.25}] [expr {$y + 1.025}] [expr {$x + 0.95}] [expr {$y + 1.235}]
    square via1 [expr {$x + 0.6}] [expr {$y + 1.13}] 0.1
    riser $row $collector [expr {$x + 0.6}] [expr {$y + 1.13}]
}

# cmim centred at x y
proc mim {cell x y} {
    regexp {^cmim_w([0-9p]+)_l([0-9p]+)$} $cell - width length
    place $cell [expr {$x - [um $width] / 2}] [expr {$y - [um $length] / 2}]
}

# top plate to an island on metal5 at x y, through a straight TopMetal1 lead from x0 y0 on the plate
proc topvia {x0 y0 x y} {
    if {$y0 == $y} {
        rect metal6 [expr {min($x0, $x - 0.63)}] [expr {$y - 0.82}] [expr {max($x0, $x + 0.63)}] [expr {$y + 0.82}]
    } else {
        rect metal6 [expr {$x - 0.82}] [expr {min($y0, $y - 0.63)}] [expr {$x + 0.82}] [expr {max($y0, $y + 0.63)}]
    }
    square m5 $x $y 0.4
    square via5 $x $y 0.31
}

# ties and wells

proc tap {row kind net x0 x1 {xr ""}} {
    set y $::base($row)
    set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $diffusion $x0 [expr {$y - 1.65}] $x1 [expr {$y - 0.95}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y - 1.63}] [expr {$x1 - 0.02}] [expr {$y - 0.97}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y - 1.58}] [expr {$x1 - 0.07}] [expr {$y - 1.02}]
    if {$xr ne ""} {
        set yr [expr {$y - 1.3}]
        rect m2 [expr {$xr - 0.19}] [expr {$yr - 0.19}] [expr {$xr + 0.19}] [expr {$yr + 0.19}]
        square via1 $xr $yr 0.1
        riser $row $net $xr $yr
    }
}

proc well {row x0 x1 height} {
    set y $::base($row)
    rect nwell $x0 [expr {$y - 2.27}] $x1 [expr {$y + $height + 0.62}]
}

proc ring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.7}] $x0 [expr {$y1 - 0.7}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + 0.7}] $y1 [expr {$x1 - 0.7}] $y0 $x1 $y1] {
        rect psd $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.7}] $x0 [expr {$y1 - 0.7}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + 0.7}] $y1 [expr {$x1 - 0.7}] $y0 $x1 $y1] {
        rect psc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# tracks and spines, with checks that no two verticals of a row or channel touch

proc finish {} {
    foreach entry [array names ::extent] {
        lassign [split $entry ,] channel net
        set xs $::extent($entry)
        foreach spine $::spines {
            lassign $spine x spine_net
            if {$spine_net eq $net} { lappend xs $x }
        }
        if {![llength $::extent($entry)]} { error "track $net in channel $channel joins nothing" }
        set xs [lsort -real $xs]
        set y $::track($entry)
        set left [expr {min([lindex $xs 0] - 0.2, [lindex $xs end] - 0.5)}]
        set right [expr {max([lindex $xs end] + 0.2, [lindex $xs 0] + 0.5)}]
        rect m4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    foreach spine $::spines {
        lassign $spine x net
        set ys {}
        foreach entry [array names ::track *,$net] { lappend ys $::track($entry) }
        set ys [lsort -real $ys]
        rect m5 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
        foreach y $ys { square via4 $x $y 0.1 }
    }
    foreach net [lsort -unique [lmap entry [array names ::track] {lindex [split $entry ,] 1}]] {
        if {[llength [array names ::track *,$net]] > 1 && $net ni [lmap spine $::spines {lindex $spine 1}]} {
            error "$net has tracks in several channels and no spine"
        }
    }
    foreach row [array names ::risers] { apart "row $row" $::risers($row) 0.41 }
    apart "metal5" [concat $::spines $::drops] 0.6
}

proc apart {where verticals distance} {
    set sorted [lsort -real -index 0 $verticals]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {[lindex $b 0] - [lindex $a 0] < $distance - 1e-6 && [lindex $a 1] ne [lindex $b 1]} {
            error "$where: [lindex $a 1] at [lindex $a 0] and [lindex $b 1] at [lindex $b 0] are too close"
        }
    }
}

# floorplan

row r1 5.0 c1
channel c1 26.5 {vss nbias e2 ibias bgate pb pg nbr vdd}
row r2 34.5 c2
channel c2 75.2 {vss vdd e2 c1 c2 b1 b2 outp outn nq nf rb1 rb2 rl1 rl2 nr0 r0a r0b ncr vset va vcas ng pg vbrep vrg nbr nbias ibias nz}
row r3 95.0 c3
channel c3 108.6 {vss vdd nbias pb ng pg cs1 b1 b2 inp inn outp outn pgate vcas va vbrep vrg eq eq_b ref ref_b smp smp_b x2a y2a x2b y2b cmfb vset nz}

ring 0 0 233.5 211.0
tap r1 ptap vss 0.35 233.15
# a second strip above the nmos row, so that no N+ of its 20 um fingers lies over 11 um from a tie (LU.b)
row r1top 27.7 c1
tap r1top ptap vss 0.35 233.15
tap r2 ptap vss 144.5 184.2 183.6
well r3 3.0 26.88 10
tap r3 ntap cs1 3.62 26.26
well r3 28.88 156.9 12.5
tap r3 ntap vdd 29.5 156.28
tap r3 ptap vss 159.0 222.3 221.4

# bias mirrors
mos r1 MB2 nmos_w40_l1_ng4 164.28 pb nbias vss
mos r1 MB0 nmos_w40_l1_ng4 183.6 ibias nbias vss
mos r1 MBS nmos_w10_l1_ng1 222.24 nbias nbias vss
mos r1 MBH nmos_w4_l1_ng1 228.42 vdd bgate nbias
chain r2 RZ rppd_w0p5_l24p3 136 4 ibias nz
mim cmim_w26_l26 101 143
topvia 96 131 96 128.2
drop nz 96 128.4 c3
drop vss 106 129.5 c3
mos r3 MPB0 pmos_w10_l2_ng2 57.2 pb pb vdd

# Vbe/R generator
mos r3 MPQ pmos_w25_l2_ng2 51.14 ng pb vdd
mos r2 MD nmos_w10_l1_ng2 164.48 ng ng nq
npn r2 QR 64.5 nq nq vss
mos r2 MF nmos_w10_l1_ng2 169.04 pg ng nf
mos r1 MB3 nmos_w50_l1_ng4 202.92 pg nbias vss
mos r3 MPG pmos_w20_l2_ng2 45.08 pg pg vdd

# first stage: the input pair ABBA in its own well on cs1, the loads interdigitated with R_B
mos r3 MPT1 pmos_w60_l2_ng6 29.5 cs1 pg vdd
mos r3 DM1 pmos_w10_l1_ng1 3.62 cs1 cs1 cs1
mos r3 M1 pmos_w20_l1_ng2 6.3 b1 inp cs1
mos r3 M2 pmos_w20_l1_ng2 10.36 b2 inn cs1
mos r3 M2 pmos_w20_l1_ng2 14.42 b2 inn cs1
mos r3 M1 pmos_w20_l1_ng2 18.48 b1 inp cs1
mos r3 DM2 pmos_w10_l1_ng1 22.54 cs1 cs1 cs1
res r2 DR1 rppd_w1_l38p4 77 vss vss
res r2 RB1 rppd_w1_l38p4 79 nf rb1
res r2 RL1A rppd_w1_l38p4 81 b1 rl1
res r2 RL2A rppd_w1_l38p4 83 b2 rl2
res r2 RB2 rppd_w1_l38p4 85 rb1 rb2
res r2 RL2B rppd_w1_l38p4 87 rl2 vss
res r2 RL1B rppd_w1_l38p4 89 rl1 vss
res r2 RB3 rppd_w1_l38p4 91 rb2 vss
res r2 DR2 rppd_w1_l38p4 93 vss vss
npn r2 QK1 41.3 b2 b1 b1
npn r2 QK2 47.1 b1 b2 b2

# second stage: Q1 and Q2 as halves ABBA between dummies
mos r3 ML1 pmos_w40_l2_ng4 89.88 outp pgate vdd
mos r3 ML2 pmos_w40_l2_ng4 100.7 outn pgate vdd
mos r2 MK1 nmos_w8_l1_ng1 145.0 c1 nbias vss
mos r2 MC1 nmos_w10_l0p5_ng2 151.18 outp vcas c1
mos r2 MC2 nmos_w10_l0p5_ng2 154.74 outn vcas c2
mos r2 MK2 nmos_w8_l1_ng1 158.3 c2 nbias vss
npn r2 DQ1 6.5 vss vss vss
npn r2 Q1 12.3 c1 b1 e2
npn r2 Q2 18.1 c2 b2 e2
npn r2 Q2 23.9 c2 b2 e2
npn r2 Q1 29.7 c1 b1 e2
npn r2 DQ2 35.5 vss vss vss
mos r1 MT nmos_w400_l1_ng20 3.0 e2 nbias vss

# output clamp and equalizer
npn r2 QO1 52.9 outn outp outp
npn r2 QO2 58.7 outp outn outn
npn r2 DQ3 70.3 vss vss vss
mim cmim_w8p2_l8p2 122 134.1
topvia 120 131 120 128.2
drop outp 120 128.4 c3
drop vdd 124.5 129.5 c3
mim cmim_w8p2_l8p2 132 134.1
topvia 130 131 130 128.2
drop outn 130 128.4 c3
drop vdd 134.5 129.5 c3
mos r3 MEN nmos_w1_l0p45_ng1 159.5 outp eq outn
mos r3 MEP pmos_w2_l0p4_ng1 111.52 outn eq_b outp
mos r3 MED1 pmos_w1_l0p4_ng1 113.6 outp eq outp
mos r3 MED2 pmos_w1_l0p4_ng1 115.68 outn eq outn
mos r3 MED3 nmos_w0p5_l0p45_ng1 162.13 outp eq_b outp
mos r3 MED4 nmos_w0p5_l0p45_ng1 164.76 outn eq_b outn

# cascode, set-point and replica bias
mos r3 MPC pmos_w10_l2_ng2 63.26 vcas pb vdd
mos r2 MCR nmos_w2_l0p5_ng1 173.6 vcas vcas ncr
chain r2 RCR rppd_w0p5_l26p725 109 8 ncr vss
mos r3 MVS pmos_w6_l2_ng1 75.38 va va vdd
chain r2 RS1 rppd_w0p5_l27p225 123 4 vdd vset
chain r2 RS2 rppd_w0p5_l23p35 131 2 vset va
mos r3 MSS nmos_w120_l1_ng12 167.39 va nbias vss
mim cmim_w36p5_l36p5 63 148.3
topvia 58 131 58 128.2
drop vset 58 128.4 c3
drop vdd 68 129.55 c3
mos r3 MLR pmos_w32_l2_ng4 79.06 vbrep vbrep vdd
mos r1 MBR nmos_w166p4_l1_ng16 92.4 nbr nbias vss
mim cmim_w36p5_l36p5 23 148.3
topvia 18 131 18 128.2
drop vbrep 18 128.4 c3
drop vdd 28 129.55 c3
mos r2 MBC nmos_w6p4_l1_ng2 176.28 vbrep vrg nbr
mos r3 MPR pmos_w12p5_l2_ng2 69.32 vrg pb vdd
mos r2 MRG nmos_w2_l1_ng1 180.84 vrg vrg nr0
res r2 DR3 rppd_w1_l38p4 97 vss vss
res r2 R0A rppd_w1_l38p4 99 nr0 r0a
res r2 R0B rppd_w1_l38p4 101 r0a r0b
res r2 R0C rppd_w1_l38p4 103 r0b vss
res r2 DR4 rppd_w1_l38p4 105 vss vss

# dynamic switched-capacitor CMFB: C1 and C2 point-symmetric inside a ring of dummy capacitors
foreach {name x drain gate source} {
    MPRA 117.76 outp ref_b x2a  MPRB 119.84 cmfb ref_b y2a  MPRC 121.92 outn ref_b x2b  MPRD 124.0 cmfb ref_b y2b
    MPSA 126.08 vset smp_b x2a  MPSB 128.16 vbrep smp_b y2a  MPSC 130.24 vset smp_b x2b  MPSD 132.32 vbrep smp_b y2b
} {
    mos r3 $name pmos_w1_l0p4_ng1 $x $drain $gate $source
}

# slots 20 um apart from 148, 139; the core leads run on metal4 down the outer gaps and leave at y 130
set exit 130.0
mim cmim_w14p2_l14p2 168 179
topvia 161.5 182 157.2 182
rect m5 157.4 175.6 160.4 176.4
mim cmim_w8p2_l8p2 168 159
topvia 164.5 159 158.4 159
rect m5 158.6 155.6 163.4 156.4
mim cmim_w8p2_l8p2 188 179
topvia 191.5 179 198.7 179
rect m5 192.6 175.6 198.5 176.4
mim cmim_w14p2_l14p2 188 159
topvia 194.5 162 197.5 162
rect m5 195.6 155.6 197.3 156.4
foreach {net x y} {x2a 157.2 182  y2a 157.8 176  outp 158.4 159  cmfb 159.0 156  outn 198.7 179  cmfb 198.1 176  x2b 197.5 162  y2b 196.9 156} {
    square via4 $x $y 0.1
    rect m4 [expr {$x - 0.15}] [expr {$exit - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    square via4 $x $exit 0.1
    drop $net $x [expr {$exit + 0.2}] c3
}

# dummy ring, both plates on vss: each ties its top plate to an outward tab
foreach {i j tab} {0 0 left 1 0 down 2 0 down 3 0 right 0 1 left 3 1 right 0 2 left 3 2 right 0 3 left 1 3 up 2 3 up 3 3 right} {
    set x [expr {148 + 20 * $i}]
    set y [expr {139 + 20 * $j}]
    mim cmim_w14p2_l14p2 $x $y
    switch $tab {
        left  { rect m5 [expr {$x - 9.5}] [expr {$y - 0.6}] [expr {$x - 7.6}] [expr {$y + 0.6}]; topvia [expr {$x - 6.5}] $y [expr {$x - 8.8}] $y }
        right { rect m5 [expr {$x + 7.6}] [expr {$y - 0.6}] [expr {$x + 9.5}] [expr {$y + 0.6}]; topvia [expr {$x + 6.5}] $y [expr {$x + 8.8}] $y }
        down  { rect m5 [expr {$x - 0.6}] [expr {$y - 9.5}] [expr {$x + 0.6}] [expr {$y - 7.6}]; topvia $x [expr {$y - 6.5}] $x [expr {$y - 8.8}] }
        up    { rect m5 [expr {$x - 0.6}] [expr {$y + 7.6}] [expr {$x + 0.6}] [expr {$y + 9.5}]; topvia $x [expr {$y + 6.5}] $x [expr {$y + 8.8}] }
    }
}
foreach y {139 199} {
    foreach x {148 168 188} { rect m5 [expr {$x + 7.6}] [expr {$y - 1}] [expr {$x + 12.4}] [expr {$y + 1}] }
}
foreach x {148 208} {
    foreach y {139 159 179} { rect m5 [expr {$x - 1}] [expr {$y + 7.6}] [expr {$x + 1}] [expr {$y + 12.4}] }
}
drop vss 168 129.6 c3

# switch dummies
foreach {name x net gate} {
    MDR1 134.4 outp ref  MDR2 136.48 x2a ref  MDR3 138.56 y2a ref  MDR4 140.64 outn ref  MDR5 142.72 x2b ref  MDR6 144.8 y2b ref
    MDS1 148.96 x2a smp  MDS2 151.04 y2a smp  MDS3 153.12 x2b smp  MDS4 155.2 y2b smp
} {
    mos r3 $name pmos_w0p5_l0p4_ng1 $x $net $gate $net
}
mos r3 MDR7 pmos_w1_l0p4_ng1 146.88 cmfb ref cmfb

# spines between channels
foreach {net x} {
    vss 1.5  e2 20  b1 30  b2 31  ng 54  pb 61  outp 102  outn 103  vdd 126  vset 128  va 140  nz 142
    ibias 145  pg 150  vcas 152  vbrep 154  vrg 156  nbr 160  nbias 190
} {
    spine $net $x
}

finish
foreach net {vss ibias bgate} { pin $net c1 }
foreach net {vdd inp inn outp outn pgate cmfb vset eq eq_b ref ref_b smp smp_b} { pin $net c3 }

gds write build/layout/preamp.gds
quit -noprompt
