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
set shields {}
set shared {}
# the halves of each differential pair: their tracks in a channel get the same extent
array set partner {b1 b2 b2 b1 rl1 rl2 rl2 rl1 c1 c2 c2 c1 outp outn outn outp inp inn inn inp x2a x2b x2b x2a y2a y2b y2b y2a}

proc um {text} { return [expr {double([string map {p .} $text])}] }
proc fmt {value} { return [format %.3f $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [fmt [expr {min($x0, $x1)}]] [fmt [expr {min($y0, $y1)}]] [fmt [expr {max($x0, $x1)}]] [fmt [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc place {cell x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}

# rows and channels
# Every terminal rises on metal3 to its net's metal4 track in the channel above its row. Spines on metal5
# join a net's tracks in several channels, and drops on metal5 bring the capacitors to a channel.
# A net named again in a channel is a shield: a track on it from the net's leftmost spine to past its
# neighbours' ends. A "-" leaves its slot empty, and nets joined by "|" share a slot over spans apart.

proc row {name y channel {under ""}} {
    set ::base($name) $y
    set ::channel_of($name) $channel
    set ::under($name) $under
    set ::risers($name) {}
}

proc channel {name y nets} {
    set ::order($name) $nets
    set i 0
    foreach slot $nets {
        set y_track [expr {$y + 0.3 + 0.6 * $i}]
        if {[llength [split $slot |]] > 1} { lappend ::shared [list $name [split $slot |]] }
        foreach net [split $slot |] {
            if {[info exists ::track($name,$net)]} {
                lappend ::shields [list $name $net $y_track $i]
            } elseif {$net ne "-"} {
                set ::track($name,$net) $y_track
                set ::extent($name,$net) {}
            }
        }
        incr i
    }
}

proc track_y {channel net} {
    if {![info exists ::track($channel,$net)]} { error "no track for $net in channel $channel" }
    return $::track($channel,$net)
}

# a pair's halves rise, or drop, to the farther of their two tracks, so that both meet the same neighbours
proc reach {channel net pick} {
    set y [track_y $channel $net]
    if {[info exists ::partner($net)] && [info exists ::track($channel,$::partner($net))]} {
        set y [::tcl::mathfunc::$pick $y $::track($channel,$::partner($net))]
    }
    return $y
}

# a riser from below the row goes down to the channel under it
proc riser {row net x y {side top}} {
    if {$side eq "bottom"} {
        set channel $::under($row)
        set end [track_y $channel $net]
        rect m3 [expr {$x - 0.1}] [expr {min([reach $channel $net min] - 0.145, $y - 0.6)}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        set channel $::channel_of($row)
        set end [track_y $channel $net]
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {max([reach $channel $net max] + 0.145, $y + 0.6)}]
    }
    square via2 $x $y 0.1
    square via3 $x $end 0.1
    lappend ::extent($channel,$net) $x
    lappend ::risers($row) [list $x $net]
}

proc spine {net x} { lappend ::spines [list $x $net] }

proc drop {net x y channel} {
    set bottom [track_y $channel $net]
    set end [expr {$y > $bottom ? [reach $channel $net min] - 0.2 : [reach $channel $net max] + 0.2}]
    rect m5 [expr {$x - 0.15}] $end [expr {$x + 0.15}] $y
    square via4 $x $bottom 0.1
    lappend ::extent($channel,$net) $x
    lappend ::drops [list $x $net]
}

# a track carried on to x with nothing joined there
proc extend {net x channel} {
    track_y $channel $net
    lappend ::extent($channel,$net) $x
}

proc pin {net channel} {
    set x [expr {[lindex [lsort -real $::extent($channel,$net)] 0] - 0.15}]
    set y [track_y $channel $net]
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $net c metal4
}

# devices

# origin at the active's lower left; gate bar above the fingers, or below them on the bottom side, contacted
# right of the last strip, or left of the first when flipped (the mirror image), or over the finger when
# centred (one finger only)
proc mos {row name cell x drain gate source {shape plain} {side top}} {
    if {![regexp {^(n|p)mos_w([0-9p]+)_l([0-9p]+)_ng([0-9]+)$} $cell - type width length fingers]} {
        error "$name: $cell is no mos cell"
    }
    set y $::base($row)
    set h [expr {[um $width] / $fingers}]
    set pitch [expr {[um $length] + 0.38}]
    set active [expr {$fingers * $pitch + 0.3}]
    set origin [expr {$shape eq "flip" ? $x + $active : $x}]
    set dir [expr {$shape eq "flip" ? -1 : 1}]
    place $cell $x $y

    set edge [expr {$side eq "bottom" ? $y - 0.55 : $y + $h + 0.18}]
    set gy [expr {$side eq "bottom" ? $y - 0.4 : $y + $h + 0.4}]
    if {$shape eq "centre"} {
        if {$fingers != 1} { error "$name: only one finger can be contacted over itself" }
        set gx [at [expr {0.15 + $pitch / 2}]]
        rect poly [at 0.34] $edge [at [expr {0.34 + [um $length]}]] [expr {$edge + 0.37}]
    } else {
        set gx [at [expr {$active + 0.4}]]
        rect poly [at 0.34] $edge [at [expr {$active + 0.55}]] [expr {$edge + 0.37}]
    }
    rect m1 [expr {$gx - 0.16}] [expr {$gy - 0.15}] [expr {$gx + 0.16}] [expr {$gy + 0.15}]
    square pc $gx $gy 0.08
    rect m2 [expr {$gx - 0.16}] [expr {$gy - 0.23}] [expr {$gx + 0.16}] [expr {$gy + 0.23}]
    square via1 $gx $gy 0.1
    riser $row $gate $gx $gy $side

    if {$fingers == 1} {
        set ys [expr {$y + $h / 2}]
        set yd $ys
    } else {
        set ys [expr {$y + round($h * 60) / 200.0}]
        set yd [expr {$y + round($h * 140) / 200.0}]
    }
    # a source on the row's tie strip net runs down to the strip
    set tied [expr {($type eq "n" && $source eq "vss") || ($type eq "p" && $source in {vdd cs1 ibias})}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [at [expr {0.15 + $i * $pitch}]]
        set yv [expr {$i % 2 ? $yd : $ys}]
        rect m1 [expr {$xs - 0.105}] [expr {$yv - 0.145}] [expr {$xs + 0.105}] [expr {$yv + 0.145}]
        square via1 $xs $yv 0.1
        if {$tied && $i % 2 == 0} {
            rect m1 [expr {$xs - 0.08}] [expr {$y - 1.0}] [expr {$xs + 0.08}] [expr {$y + 0.1}]
        }
    }
    strap $origin $dir $ys 0 [expr {$fingers - $fingers % 2}] $pitch
    strap $origin $dir $yd 1 [expr {$fingers - 1 + $fingers % 2}] $pitch
    riser $row $source [at 0.15] $ys
    riser $row $drain [at [expr {0.15 + $pitch}]] $yd
}

# a device's local offset as a layout x, through the caller's origin and direction
proc at {u} {
    upvar 1 origin origin dir dir
    return [expr {$origin + $dir * $u}]
}

# metal2 across strips first to last; a lone strip gets a pad of the minimum area
proc strap {origin dir y first last pitch} {
    if {$first == $last} {
        set xs [at [expr {0.15 + $first * $pitch}]]
        rect m2 [expr {$xs - 0.15}] [expr {$y - 0.25}] [expr {$xs + 0.15}] [expr {$y + 0.25}]
    } else {
        rect m2 [at [expr {$first * $pitch}]] [expr {$y - 0.15}] [at [expr {0.3 + $last * $pitch}]] [expr {$y + 0.15}]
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

# an end on "-" is joined below the row by join_ends
proc res_end {row x y w l end net} {
    if {$net eq "-"} { return }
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

# bottom ends of segments at xs joined on metal1, level 0 across the heads of neighbours, deeper levels
# below the row's other heads
proc join_ends {row xs level} {
    set y [expr {$::base($row) + 1.0}]
    set top [expr {$y - 0.13 - 0.57 * $level}]
    set xs [lsort -real $xs]
    foreach x $xs { rect m1 [expr {$x + 0.02}] [expr {$top - 0.3}] [expr {$x + 0.98}] [expr {$y - 0.13}] }
    rect m1 [expr {[lindex $xs 0] + 0.02}] [expr {$top - 0.3}] [expr {[lindex $xs end] + 0.98}] $top
}

# top ends of adjacent segments of length l at xs joined on metal1, as in a chain
proc join_tops {row xs l} {
    set y [expr {$::base($row) + 1.0 + $l}]
    set xs [lsort -real $xs]
    rect m1 [expr {[lindex $xs 0] + 0.02}] [expr {$y + 0.13}] [expr {[lindex $xs end] + 0.98}] [expr {$y + 0.43}]
}

# npn13G2 from the kit's library, centred at x and just under the channel, so that its risers are short;
# the base rises left of the emitter and the collector right, or the other way round when flipped
proc npn {row name x collector base emitter {shape plain}} {
    set y [expr {$::base($row) + 36.2}]
    set side [expr {$shape eq "flip" ? -1 : 1}]
    place npn13G2 $x $y
    set xb [expr {$x - 0.6 * $side}]
    rect m2 [expr {$xb - 0.35}] [expr {$y - 1.245}] [expr {$xb + 0.35}] [expr {$y - 1.035}]
    square via1 $xb [expr {$y - 1.14}] 0.1
    riser $row $base $xb [expr {$y - 1.14}]
    riser $row $emitter $x $y
    set xc [expr {$x + 0.6 * $side}]
    rect m2 [expr {$xc - 0.35}] [expr {$y + 1.025}] [expr {$xc + 0.35}] [expr {$y + 1.235}]
    square via1 $xc [expr {$y + 1.13}] 0.1
    riser $row $collector $xc [expr {$y + 1.13}]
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

proc tap {row kind net x0 x1 args} {
    set y $::base($row)
    set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $diffusion $x0 [expr {$y - 1.65}] $x1 [expr {$y - 0.95}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y - 1.63}] [expr {$x1 - 0.02}] [expr {$y - 0.97}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y - 1.58}] [expr {$x1 - 0.07}] [expr {$y - 1.02}]
    foreach xr $args {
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

# tracks, shields and spines, with checks that no two verticals of a row or channel touch

proc finish {} {
    foreach entry [array names ::extent] {
        lassign [split $entry ,] channel net
        if {![llength $::extent($entry)]} { error "track $net in channel $channel joins nothing" }
        set names [list $net]
        if {[info exists ::partner($net)] && [info exists ::extent($channel,$::partner($net))]} {
            lappend names $::partner($net)
        }
        set xs {}
        foreach name $names {
            set xs [concat $xs $::extent($channel,$name)]
            foreach spine $::spines {
                lassign $spine x spine_net
                if {$spine_net eq $name} { lappend xs $x }
            }
        }
        set xs [lsort -real $xs]
        set y $::track($entry)
        set left [expr {min([lindex $xs 0] - 0.2, [lindex $xs end] - 0.5)}]
        set right [expr {max([lindex $xs end] + 0.2, [lindex $xs 0] + 0.5)}]
        set ::span($entry) [list $left $right]
        rect m4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    foreach slot $::shared {
        lassign $slot channel nets
        set spans [lsort -real -index 0 [lmap net $nets {set ::span($channel,$net)}]]
        foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
            if {[lindex $b 0] - [lindex $a 1] < 0.5} { error "nets $nets share a slot in channel $channel and overlap" }
        }
    }
    foreach shield $::shields {
        lassign $shield channel net y i
        set xs [lmap spine $::spines {if {[lindex $spine 1] ne $net} continue; lindex $spine 0}]
        if {![llength $xs]} { error "shield $net in channel $channel has no spine" }
        set right 0
        foreach step {-1 1} {
            set k [expr {$i + $step}]
            while {[lindex $::order($channel) $k] eq "-"} { incr k $step }
            foreach neighbour [split [lindex $::order($channel) $k] |] {
                if {[info exists ::span($channel,$neighbour)]} {
                    set right [expr {max($right, [lindex $::span($channel,$neighbour) 1] + 0.5)}]
                }
            }
        }
        rect m4 [expr {[lindex [lsort -real $xs] 0] - 0.2}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    foreach spine $::spines {
        lassign $spine x net
        set ys {}
        foreach entry [array names ::track *,$net] { lappend ys $::track($entry) }
        foreach shield $::shields { if {[lindex $shield 1] eq $net} { lappend ys [lindex $shield 2] } }
        set range $ys
        if {[info exists ::partner($net)]} {
            foreach entry [array names ::track *,$::partner($net)] { lappend range $::track($entry) }
        }
        set range [lsort -real $range]
        rect m5 [expr {$x - 0.15}] [expr {[lindex $range 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $range end] + 0.2}]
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
# Each differential pair's tracks lie side by side with a vss shield on either side, those of b and of the
# outputs one slot apart to keep their capacitance low, those of the C2 plates and cmfb one slot from their
# shields, and the halves' devices are mirror images about the pair's axis, so that each half meets the
# same neighbours.
# The clock phases' gates in the pmos row are contacted below the devices and go down to tracks at the top
# of c2, so that no phase riser runs beside a signal riser and every signal net sees a phase and its
# complement alike.

row r1 5.0 c1
channel c1 26.5 {vss nbias e2 bdrv bgate pb nbr vdd vcg stb nk}
row r2 34.5 c2
channel c2 75.2 {vss c1 c2 vss - b1 - b2 - vss - outp|rl1 - outn|rl2 - vss vdd e2 nq nf nr0 r0a r0b ncr vset va vcas ng pg vbrep vrg nbr nbias bdrv nz - ref ref_b smp smp_b eq eq_b}
row r3 101.0 c3 c2
channel c3 113.4 {vss - outp - outn - vss - x2a y2a y2b x2b - vss - b1 - b2 - vss inp inn vss - cmfb pgate vset vbrep - - - - - vdd pb ng pg cs1 vcas va vrg nz vcg ibias bdrv}

ring 0 0 246.0 223.0
tap r1 ptap vss 0.35 208.3
tap r1 ptap vss 218.9 245.65
# a second strip above the nmos row, so that no N+ of its 20 um fingers lies over 11 um from a tie (LU.b)
row r1top 27.7 c1
tap r1top ptap vss 0.35 245.65
tap r2 ptap vss 172.2 245.65 225.2
well r3 3.0 26.88 10
tap r3 ntap cs1 3.62 26.26
well r3 28.88 216.65 12.5
tap r3 ntap vdd 29.5 216.03
tap r3 ptap vss 218.75 228.35 219.5 227.64
well r3 230.45 234.75 10
tap r3 ntap ibias 231.07 234.13

# bias mirrors, and the pin's cascode in its own well on ibias
mos r3 MPK pmos_w20_l1_ng2 231.07 bdrv vcg ibias
mos r3 MPV pmos_w2p5_l2_ng1 111.32 vcg pb vdd
mos r1 MV1 nmos_w2_l3_ng1 141.0 vcg vcg vss
mos r1 MCG nmos_w20_l10_ng2 118.0 vss vcg vss
mos r1 MB2 nmos_w40_l1_ng4 164.28 pb nbias vss
mos r1 MB0 nmos_w40_l1_ng4 183.6 bdrv nbias vss
mos r1 MBS nmos_w10_l1_ng1 230.0 nbias nbias vss
mos r1 MBH nmos_w4_l1_ng1 236.18 vdd bgate nbias
chain r2 RZ rppd_w0p5_l24p3 130.2 4 bdrv nz
mim cmim_w26_l26 101 155
topvia 96 143 96 140.2
drop nz 96 140.4 c3
drop vss 106 141.5 c3
mos r3 MPB0 pmos_w10_l2_ng2 57.2 pb pb vdd

# start-up kick beside MB0, its pmos in a vdd well of their own and its capacitor in the nmos row, so that
# nk and stb stay in the row's own channel
chain r1 RSK rppd_w0p5_l16p2 191.3 12 bdrv nk
well r1 210.4 216.8 3
tap r1 ntap vdd 211.02 216.18
mos r1 MSK pmos_w2_l1_ng1 211.02 nk stb vdd
mos r1 MSTP pmos_w2_l1_ng1 213.92 stb pb vdd
mim cmim_w8p2_l8p2 223.0 14
topvia 221 16 221 21
drop stb 221 21 c1
drop vss 225 18.5 c1

# Vbe/R generator
mos r3 MPQ pmos_w25_l2_ng2 51.14 ng pb vdd
mos r2 MD nmos_w10_l1_ng2 187.74 ng ng nq
npn r2 QR 165.3 nq nq vss
mos r2 MF nmos_w10_l1_ng2 192.3 pg ng nf
mos r3 MPG pmos_w18_l2_ng2 45.08 pg pg vdd

# first stage: the input pair ABBA in its own well on cs1, the loads placed mirror-wise about x 80.7, between R_B's halves
# Each load is three units in series, b at the top of the longer inner one. Its tap rises on the outer side
# of b1 or b2, the lower joins are made below the row and the upper ones across adjacent heads, so no long
# riser runs between b1 and b2. The taps share the output tracks' slots in c2, left of where the outputs
# begin.
mos r3 MPT1 pmos_w60_l2_ng6 29.5 cs1 pg vdd
mos r3 DM1 pmos_w10_l1_ng1 3.62 cs1 cs1 cs1
mos r3 M1 pmos_w20_l1_ng2 6.3 b1 inp cs1
mos r3 M2 pmos_w20_l1_ng2 10.36 b2 inn cs1
mos r3 M2 pmos_w20_l1_ng2 14.42 b2 inn cs1
mos r3 M1 pmos_w20_l1_ng2 18.48 b1 inp cs1
mos r3 DM2 pmos_w10_l1_ng1 22.54 cs1 cs1 cs1
res r2 DR1 rppd_w1_l38p4 71.2 vss vss
res r2 RB2 rppd_w1_l38p4 73.2 - vss
res r2 RL1C rppd_w1_l23p04 75.2 vss -
res r2 RL1B rppd_w1_l23p04 77.2 - -
res r2 RL1A rppd_w1_l30p72 79.2 rl1 b1
res r2 RL2A rppd_w1_l30p72 81.2 - b2
res r2 RL2B rppd_w1_l23p04 83.2 rl2 -
res r2 RL2C rppd_w1_l23p04 85.2 vss -
res r2 RB1 rppd_w1_l38p4 87.2 - nf
res r2 DR2 rppd_w1_l38p4 89.2 vss vss
join_ends r2 {77.2 79.2} 0
join_ends r2 {81.2 83.2} 0
join_ends r2 {73.2 87.2} 2
join_tops r2 {75.2 77.2} 23.04
join_tops r2 {83.2 85.2} 23.04
npn r2 QK1 58.7 rl2 b1 b1
npn r2 QK2 64.5 rl1 b2 b2 flip

# second stage: Q1 and Q2 ABBA with a dummy beside each, the loads mirrored about their shared gate, the
# cascodes and bleeds mirrored 1.4 um apart so that their thick-oxide areas keep the 0.86 um space (TGO.e)
mos r3 ML1 pmos_w40_l2_ng4 118.47 outp pgate vdd
mos r3 ML2 pmos_w40_l2_ng4 129.09 outn pgate vdd flip
mos r2 MK1 nmos_w8_l1_ng1 172.7 c1 nbias vss
mos r2 MC1 nmos_w10_l0p6_ng2 175.78 outp vcas c1
mos r2 MC2 nmos_w10_l0p6_ng2 179.44 outn vcas c2 flip
mos r2 MK2 nmos_w8_l1_ng1 183.1 c2 nbias vss flip
npn r2 DQ1 6.5 vss vss vss
npn r2 Q1 12.3 c1 b1 e2
npn r2 DQ5 18.1 vss vss vss
npn r2 Q2 23.9 c2 b2 e2
npn r2 DQ6 29.7 vss vss vss
npn r2 Q2 35.5 c2 b2 e2 flip
npn r2 DQ7 41.3 vss vss vss
npn r2 Q1 47.1 c1 b1 e2 flip
npn r2 DQ2 52.9 vss vss vss
mos r1 MT nmos_w400_l1_ng20 3.0 e2 nbias vss

# output clamp and equalizer
npn r2 DQ4 142.1 vss vss vss
npn r2 QO1 147.9 outn outp outp
npn r2 QO2 153.7 outp outn outn flip
npn r2 DQ3 159.5 vss vss vss
mos r3 MED3 nmos_w0p5_l0p6_ng1 220.25 outp eq_b outp plain bottom
mos r3 MEN nmos_w1_l0p6_ng1 222.93 outp eq outn centre bottom
mos r3 MED4 nmos_w0p5_l0p6_ng1 225.61 outn eq_b outn flip bottom

# cascode, set-point and replica bias
mos r3 MPC pmos_w6_l2_ng2 63.26 vcas pg vdd
mos r2 MCR nmos_w2_l0p6_ng1 196.86 vcas vcas ncr
# the vcas filter at the right end of the row, past MSS, where vcas reaches it along its own track
mos r2 MCV nmos_w10_l16_ng1 226.0 vss vcas vss
chain r2 RCR rppd_w0p5_l26p725 103.2 8 ncr vss
mos r3 MVS pmos_w6_l2_ng1 75.38 va va vdd
chain r2 RS1 rppd_w0p5_l27p225 117.2 4 vdd vset
chain r2 RS2 rppd_w0p5_l23p35 125.2 2 vset va
mos r2 MSS nmos_w120_l1_ng12 207.26 va nbias vss
mim cmim_w36p5_l36p5 63 160.3
topvia 58 143 58 140.2
drop vset 58 140.4 c3
drop vdd 68 141.55 c3
mos r3 MLR pmos_w32_l2_ng4 79.06 vbrep vbrep vdd
mos r1 MBR nmos_w166p4_l1_ng16 92.4 nbr nbias vss
mim cmim_w36p5_l36p5 23 160.3
topvia 18 143 18 140.2
drop vbrep 18 140.4 c3
drop vdd 37 141.55 c3
mos r2 MBC nmos_w6p4_l1_ng2 199.54 vbrep vrg nbr
mos r3 MPR pmos_w12p5_l2_ng2 69.32 vrg pb vdd
mos r2 MRG nmos_w2_l1_ng1 204.1 vrg vrg nr0
res r2 DR3 rppd_w1_l38p4 91.2 vss vss
res r2 R0A rppd_w1_l38p4 93.2 nr0 r0a
res r2 R0B rppd_w1_l38p4 95.2 r0a r0b
res r2 R0C rppd_w1_l38p4 97.2 r0b vss
res r2 DR4 rppd_w1_l38p4 99.2 vss vss

# dynamic switched-capacitor CMFB and the equalizer's pmos: one row mirrored about x 178, the axis of the
# capacitor array, with MEP on the axis and MDR7 in two halves; eleven switches a side at a 2.08 um pitch,
# each twin flipped over the mirror image of its 1.18 um active
set axis 178.0
set k 0
foreach {name cell drain gate source twin twin_drain twin_source} {
    MDS2 pmos_w0p5_l0p5_ng1 y2a smp y2a    MDS4 y2b y2b
    MDS1 pmos_w0p5_l0p5_ng1 x2a smp x2a    MDS3 x2b x2b
    MDR3 pmos_w0p5_l0p5_ng1 y2a ref y2a    MDR6 y2b y2b
    MDR2 pmos_w0p5_l0p5_ng1 x2a ref x2a    MDR5 x2b x2b
    MPSB pmos_w1_l0p5_ng1 vbrep smp_b y2a  MPSD vbrep y2b
    MPSA pmos_w1_l0p5_ng1 vset smp_b x2a   MPSC vset x2b
    MPRB pmos_w1_l0p5_ng1 cmfb ref_b y2a   MPRD cmfb y2b
    MPRA pmos_w1_l0p5_ng1 outp ref_b x2a   MPRC outn x2b
    MDR7 pmos_w0p5_l0p5_ng1 cmfb ref cmfb  MDR7 cmfb cmfb
    MDR1 pmos_w0p5_l0p5_ng1 outp ref outp  MDR4 outn outn
    MED1 pmos_w1_l0p5_ng1 outp eq outp     MED2 outn outn
} {
    set x [expr {$axis - 23.47 + 2.08 * $k}]
    mos r3 $name $cell $x $drain $gate $source plain bottom
    mos r3 $twin $cell [expr {2 * $axis - $x - 1.18}] $twin_drain $gate $twin_source flip bottom
    incr k
}
mos r3 MEP pmos_w2_l0p5_ng1 [expr {$axis - 0.59}] outn eq_b outp centre bottom

# plate capacitors at the ends of the switch row, mirrored as the switches are
# Magic's extraction sees 8 um round a wire, so the loads stand over 8 um left of MCX2 and the vdd well runs
# on 7 um past MCX4: each plate then has the same well and neighbours as its mirror image.
foreach {name net twin twin_net k} {MCX2 y2a MCX4 y2b 2 MCX1 x2a MCX3 x2b 1} {
    set x [expr {$axis - 23.47 - 3.78 * $k}]
    mos r3 $name pmos_w2_l2p2_ng1 $x $net vss $net centre
    mos r3 $twin pmos_w2_l2p2_ng1 [expr {2 * $axis - $x - 2.88}] $twin_net vss $twin_net centre
}

# C1, C2, COP and CON mirrored about the same axis inside a ring of dummy capacitors, slots 20 um apart
# from 148, 151; the leads of C1 and C2 run on metal4 down the outer gaps, in mirrored order, and leave at
# y 142
# The leads run in the order outp, x2a, y2a, cmfb from the outside, so that each lead runs beside a net it
# is joined to in refresh or beside the other plate of C2, and outp and cmfb stand 1 um from their
# neighbours: outp beside y2a or cmfb adds to C1 and slows the common-mode loop.
set exit 142.0
mim cmim_w8p2_l8p2 168 151
topvia 166 148 166 142.6
drop outp 166 142.8 c3
drop vdd 170 146.6 c3
mim cmim_w8p2_l8p2 188 151
topvia 190 148 190 142.6
drop outn 190 142.8 c3
drop vdd 186 146.6 c3
mim cmim_w8p2_l8p2 168 171
topvia 164.5 171 157.2 171
rect m5 159.5 167.6 163.4 168.4
mim cmim_w8p2_l8p2 188 171
topvia 191.5 171 198.8 171
rect m5 192.6 167.6 196.5 168.4
mim cmim_w14p2_l14p2 168 191
topvia 161.5 194 158.2 194
rect m5 158.4 187.6 160.4 188.4
mim cmim_w14p2_l14p2 188 191
topvia 194.5 194 197.8 194
rect m5 195.6 187.6 197.6 188.4
foreach {net x y} {outp 157.2 171  x2a 158.2 194  y2a 158.8 188  cmfb 159.9 168  cmfb 196.1 168  y2b 197.2 188  x2b 197.8 194  outn 198.8 171} {
    square via4 $x $y 0.1
    rect m4 [expr {$x - 0.15}] [expr {$exit - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    square via4 $x $exit 0.1
    drop $net $x [expr {$exit + 0.2}] c3
}

# dummy ring, both plates on vss: each ties its top plate to an outward tab
foreach {i j tab} {0 0 left 3 0 right 0 1 left 3 1 right 0 2 left 3 2 right 0 3 left 1 3 up 2 3 up 3 3 right} {
    set x [expr {148 + 20 * $i}]
    set y [expr {151 + 20 * $j}]
    mim cmim_w14p2_l14p2 $x $y
    switch $tab {
        left  { rect m5 [expr {$x - 9.5}] [expr {$y - 0.6}] [expr {$x - 7.6}] [expr {$y + 0.6}]; topvia [expr {$x - 6.5}] $y [expr {$x - 8.8}] $y }
        right { rect m5 [expr {$x + 7.6}] [expr {$y - 0.6}] [expr {$x + 9.5}] [expr {$y + 0.6}]; topvia [expr {$x + 6.5}] $y [expr {$x + 8.8}] $y }
        up    { rect m5 [expr {$x - 0.6}] [expr {$y + 7.6}] [expr {$x + 0.6}] [expr {$y + 9.5}]; topvia $x [expr {$y + 6.5}] $x [expr {$y + 8.8}] }
    }
}
foreach x {148 168 188} { rect m5 [expr {$x + 7.6}] 210.0 [expr {$x + 12.4}] 212.0 }
foreach x {148 208} {
    foreach y {151 171 191} { rect m5 [expr {$x - 1}] [expr {$y + 7.6}] [expr {$x + 1}] [expr {$y + 12.4}] }
    drop vss $x 143.5 c3
}

# spines between channels; those of the bias lines pass left of the loads ML1 and ML2, over neither output
foreach {net x} {
    vss 1.5  e2 29.7  b1 35.6  b2 37.98  ng 54  pb 61.6  va 72  vset 74  nz 76  pg 78  vcas 80  vbrep 82
    vrg 84  vcg 115  bdrv 115.7  nbr 116.4  vdd 117.1  outp 177.5  outn 178.5  nbias 220
} {
    spine $net $x
}

# vdd in the top channel ends left of the axis, so it is carried on to where the capacitor leads on the right
# cross it as those on the left do
extend vdd 210.0 c3

finish
foreach net {vss bdrv bgate} { pin $net c1 }
foreach net {vdd ibias inp inn outp outn pgate cmfb vset} { pin $net c3 }
foreach net {eq eq_b ref ref_b smp smp_b} { pin $net c2 }

gds write build/layout/preamp.gds
quit -noprompt
