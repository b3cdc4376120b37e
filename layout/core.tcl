# device sizes
# fets: total width, length, fingers; rsil: width, length, pieces; cap_cmim: width, length.
# each tail is drawn as two stacked devices of 20 fingers, with the reference's 4 um fingers.
# lvs compares the total width only.
set fcg {
    m1 {20 0.13 4}
    m2 {40 0.13 4}
    m3 {19.2 0.13 4}
    m5 {60 0.7 12}
    m6 {12 0.13 2}
    m7 {20 0.13 4}
    m8 {2 0.13 2}
    m9 {1 0.13 1}
    r1_1 {0.5 11 1}
    r1_2 {0.5 4.4 1}
    r1_3 {0.5 3.6 1}
    r1_4 {0.5 14.7 1}
    r2 {0.5 80 4}
    r3 {0.5 61 3}
    r4 {2 44 1}
    r5 {2 20 1}
    msa {16 0.13 4}
    msb {20 0.13 4}
    msc {24 0.13 6}
    m10 {1 0.13 1}
    m11 {0.5 0.13 1}
    m12 {1 0.13 1}
    m13 {0.5 0.13 1}
    m14 {2 0.13 1}
    m15 {2 0.13 1}
    m16 {0.5 0.13 1}
    m17 {0.5 0.13 1}
    m18 {2 0.13 1}
    m19 {2 0.13 1}
    m20 {0.5 0.13 1}
    m21 {0.5 0.13 1}
    m22 {1 0.13 1}
    m23 {0.5 0.13 1}
}
set postamp {
    m12 {24 0.13 4}
    m34 {80 0.3 20}
    r12 {1 42 2}
    r3 {1 32.36 1}
    c1 {10.5 10.5}
}
# the replica's four R4 in parallel as one stripe
set replica {
    r4 {8 44 1}
    crep {5.5 5.5}
}
set monitor {
    rm {0.5 356.4 9}
}

# The replica is four copies of fcg, and lvs keeps each copy's g1, x, step and low_range_b
# apart, so each copy is drawn whole. Letters b, c, e and f name the copies, a the signal path.
set copies {b c e f}
proc own {net letter} {expr {$letter eq "a" ? $net : "$net.$letter"}}
proc side {letter} {expr {$letter eq "a" ? -1 : 1}}

# Metal4 trunk pitch
set pitch 0.6

source layout/primitives.tcl
pieces fcg postamp replica monitor
begin core

# matched rows of two-finger units
# each path's units carry gate contacts on its strap's side only
array set contacts {m1 45 m2 40 m3 30 m12 60}
array set sides {m1 {a -1 b 1} m2 {a 1 b 1} m3 {a -1 b 1} m12 {a -1 b 1}}
foreach {key group} {m1 fcg m2 fcg m3 fcg m12 postamp} {
    lassign [fingering $group $key] width($key) len($key) nf
    set unit($key,d) [fet nmos $width($key) $len($key) 2 0 0 $contacts($key)]
    foreach {letter side} $sides($key) {
        set unit($key,$letter) [fet nmos $width($key) $len($key) 2 0 0 $contacts($key) $side]
    }
    foreach letter $copies {set unit($key,$letter) $unit($key,b)}
    # the pair interdigitated; in the input stages the signal's units in the middle
    # and two replica copies on either side
    set order($key) d
    if {$key eq "m12"} {
        for {set i 0} {$i < $nf / 4} {incr i} {append order($key) abba}
    } else {
        foreach letter {b c a e f} {append order($key) [string repeat $letter [expr {$nf / 2}]]}
    }
    append order($key) d
    set upitch($key) [expr {2 * $len($key) + 1.31}]
    set rowhalf($key) [expr {[string length $order($key)] * $upitch($key) / 2.0 + 0.45}]
}
set rowmax [tcl::mathfunc::max $rowhalf(m1) $rowhalf(m2) $rowhalf(m3) $rowhalf(m12)]

# booster resistors in columns beside the rows: the signal's R3 west and R2 east nearest the
# rows, each alone, then the copies' R3 and R2
set inner [expr {$rowmax + 2.1}]
array set resistors {-1 {r3 a r3 {b c} r2 {b c}} 1 {r2 a r2 {e f} r3 {e f}}}
foreach s {-1 1} {
    set x [expr {$inner + 0.6}]
    foreach {key letters} $resistors($s) {
        set w [span fcg.$key [llength $letters]]
        set column($s,$key,$letters) [expr {$s * ($x + $w / 2.0)}]
        set x [expr {$x + $w + 1.0}]
    }
    set outer($s) [expr {$x - 0.4}]
}

# Metal4 trunks outside the columns, inner to outer, with empty tracks beside the fast nets
set trunks(-1) {in - vss sp - lrb vdd}
set trunks(1) {in - vss sn - lrb.b lrb.c lrb.e lrb.f vdd}
foreach s {-1 1} {
    set k 0
    foreach net $trunks($s) {
        set tx($s,$net) [expr {$s * ($outer($s) + 1.0 + $pitch * $k)}]
        set ty($s,$net) {}
        incr k
    }
}

# Metal4 inside: fcg_out and fcg_ref down from R1 beside the axis, and over each path's units
# its g1 (over the unit further out, the signal's west) and its x. They are placed from the M3
# row, so that a slip in the order of the M1 row shows in lvs alone.
array set tx [list -1,out 0 1,rep [expr {2 * $upitch(m1)}]]
set ty(-1,out) {}
set ty(1,rep) {}
set n [string length $order(m3)]
foreach letter {a b c e f} {
    set found {}
    for {set k 0} {$k < $n} {incr k} {
        if {[string index $order(m3) $k] eq $letter} {lappend found [expr {($k - ($n - 1) / 2.0) * $upitch(m3)}]}
    }
    lassign $found west east
    if {$letter ne "a" && $west > 0} {lassign [list $east $west] west east}
    set s [side $letter]
    foreach net {g1 x} x [list $west $east] {
        set tx($s,[own $net $letter]) $x
        set ty($s,[own $net $letter]) {}
    }
}
# Metal5 heights of the copies' resistor links, one for each net on a side
array set rank {c 0 e 0 b 1 f 1}
proc ylink {net letter} {
    global rank y1 y3 width
    set row [expr {$net eq "g1" ? $y1 - [gatey $width(m1)] : $y3 - [gatey $width(m3)]}]
    expr {$row - 0.6 - 1.2 * $rank($letter)}
}

# matched rows: a the signal path (side -1), the replica copies (side 1), d dummies
proc matched {key y} {
    global unit upitch order rowmax width len
    set n [string length $order($key)]
    set p [expr {$len($key) + 0.38}]
    set yg [gatey $width($key)]
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {($k - ($n - 1) / 2.0) * $upitch($key)}]
        set letter [string index $order($key) $k]
        place $unit($key,$letter) $x $y
        lappend xs $letter $x
        # a dummy is tied to the ring on Metal1, all of it
        if {$letter eq "d"} {
            set side [expr {$x < 0 ? -$rowmax : $rowmax}]
            rect m1 [expr {$x < 0 ? $x + $p + 0.15 : $x - $p - 0.15}] [expr {$y - $yg - 0.2}] $side [expr {$y + $yg + 0.2}]
        }
    }
    ring -$rowmax [expr {$y - $yg - 0.75}] $rowmax [expr {$y + $yg + 0.75}]
    return $xs
}

# straps of one letter: gate on top (1) or bottom (-1), outer columns and middle columns
proc strap {key y xs letter s gate outer middle} {
    global width len
    set p [expr {$len($key) + 0.38}]
    set yg [expr {[lindex $gate 1] * [gatey $width($key)]}]
    set units {}
    # stacked pairs on M1's signal units only, because on the other rows they cost
    # more bandwidth in capacitance than they give back in resistance
    set double [expr {$key eq "m1" && abs([lindex $outer 1] - [lindex $middle 1]) >= 0.8}]
    foreach {l x} $xs {
        if {$l ne $letter} continue
        fingers $x $y 2 $len($key) [lindex $outer 1] [lindex $middle 1] 1 $double
        gatevia $x [expr {$y + $yg}] $len($key)
        lappend units $x
    }
    set first [tcl::mathfunc::min {*}$units]
    set last [tcl::mathfunc::max {*}$units]
    foreach {net slot ends} [list [lindex $gate 0] $yg [list $first $last] \
            [lindex $outer 0] [lindex $outer 1] [list [expr {$first - $p}] [expr {$last + $p}]] \
            [lindex $middle 0] [lindex $middle 1] [list $first $last]] {
        if {$net ne "-"} {bus $s $net [expr {$y + $slot}] {*}$ends}
    }
    return [list $first $last]
}

proc gap {key} {global width; expr {[gatey $width($key)] + 0.75}}

# rows of the block, from M1 at 0: the pair above it, M3 and M2 below
set y1 0
set yp [expr {$y1 + [gap m1] + 0.6 + [gap m12]}]
set y3 [expr {$y1 - [gap m1] - 0.6 - [gap m3]}]
set y2 [expr {$y3 - [gap m3] - 0.6 - [gap m2]}]

# post-amplifier pair: gate fcg_out below and fcg_ref above, drains up to the loads, sources down
set xs [matched m12 $yp]
set ax {}
set bx {}
foreach {letter x} $xs {
    if {$letter eq "a"} {lappend ax $x}
    if {$letter eq "b"} {lappend bx $x}
}
set tx(-1,outn) [tcl::mathfunc::min {*}$ax]
set tx(1,outp) [tcl::mathfunc::max {*}$bx]
set ty(-1,outn) {}
set ty(1,outp) {}
# sources on wide straps, because wiring on sp and sn adds to R3's degeneration
lassign [strap m12 $yp $xs a -1 {out -1} {sp -1.35} {outn 1.35}] first last
wide -1 sp [expr {$yp - 1.35}] 0.7 -1 [expr {$last + $len(m12) + 0.38}]
lassign [strap m12 $yp $xs b 1 {rep 1} {sn -0.45} {outp 0.45}] first last
wide 1 sn [expr {$yp - 0.45}] 0.6 0 [expr {$first - $len(m12) - 0.38}]
wide -1 out [expr {$yp - [gatey $width(m12)]}] 0.7 -1 [expr {$tx(-1,out) - 0.3}] [expr {$tx(-1,out) + 0.3}]
wide -1 outn [expr {$yp + 1.35}] 0.7 1 [expr {$tx(-1,outn) - 0.3}]
wide 1 outp [expr {$yp + 0.45}] 0.7 1 [expr {$tx(1,outp) + 0.3}]

# M1: gate g1, drain fcg_out or fcg_ref, source in or ref_in
set xs [matched m1 $y1]
# the sources go straight out to the in trunks, which take their ports at this end
lassign [strap m1 $y1 $xs a -1 {g1 -1} {in -1.1} {out 1.1}] first last
foreach letter $copies {
    lassign [strap m1 $y1 $xs $letter 1 [list [own g1 $letter] 1] {in -0.2} {rep 0.3}] - end
}
set upper(-1) [wide -1 in [expr {$y1 - 1.1}] 0.7 1 [expr {$first - 0.4}]]
# the replica's wide strap starts beyond its outer unit, because over the fingers it
# would load the paths
set upper(1) [wide 1 in [expr {$y1 - 0.2}] 0.7 -1 [expr {$end + $len(m1) + 1.1}]]
wide -1 out [expr {$y1 + 1.1}] 0.7 1 [expr {$tx(-1,out) - $upitch(m1) / 2.0}] [expr {$tx(-1,out) + $upitch(m1) / 2.0}]

# M3: gate x, drain g1, source vss
set xs [matched m3 $y3]
strap m3 $y3 $xs a -1 {x -1} {- 0} {g1 0.8}
foreach letter $copies {
    strap m3 $y3 $xs $letter 1 [list [own x $letter] 1] {- 0} [list [own g1 $letter] -0.8]
}
hwire m3 $y3 -$rowhalf(m3) $rowhalf(m3)
foreach s {-1 1} {
    via 1 [expr {$s * $rowhalf(m3)}] $y3 3
    hwire m3 $y3 [expr {$s * $rowhalf(m3)}] [expr {$s * ($rowhalf(m3) + 1.8)}] 0.7
    wide $s vss $y3 1.25 0 [expr {$s * ($rowhalf(m3) + 1.8)}]
}

# M2: gate vb, drain x, source in or ref_in
set xs [matched m2 $y2]
lassign [strap m2 $y2 $xs a -1 {- 1} {in -1.8} {x 1.8}] a1 a2
set units {}
foreach letter $copies {
    lappend units {*}[strap m2 $y2 $xs $letter 1 {- 1} {in 0.6} [list [own x $letter] -0.6]]
}
set b1 [tcl::mathfunc::min {*}$units]
set b2 [tcl::mathfunc::max {*}$units]
set lower(-1) [wide -1 in [expr {$y2 - 1.8}] 0.7 -1 [expr {$a1 - 0.4}]]
set lower(1) [wide 1 in [expr {$y2 + 0.6}] 0.7 -1 [expr {$b2 + $len(m2) + 1.1}]]

# input node: each in trunk 1.2 um wide from its M2 strap up to its M1 strap and port,
# with three columns of Via3 at both straps
foreach s {-1 1} {
    set xt $tx($s,in)
    rect m4 [expr {$xt - 0.6}] [expr {$lower($s) - 0.35}] [expr {$xt + 0.6}] [expr {$upper($s) + 0.35}]
    foreach yc [list $lower($s) $upper($s)] {
        rect m3 [expr {$xt - 0.6}] [expr {$yc - 0.35}] [expr {$xt + 0.6}] [expr {$yc + 0.35}]
        cutarray via3 $xt $yc 3 2
    }
}
hwire m3 [expr {$y2 + [gatey $width(m2)]}] $b1 $b2
label_at vb m3 0 [expr {$y2 + [gatey $width(m2)]}]

# R3 from the g1 ends level with M1's signal gate strap down to the vdd ends, R2 from both
# ends low upwards; the signal's g1 and x ends cross to their straps on Metal3, the copies'
# rise to Metal5 and cross to their trunks
foreach s {-1 1} {
    foreach {key letters} $resistors($s) {
        set pattern {}
        foreach letter $letters {append pattern [string repeat $letter [lindex $piece(fcg.$key) 2]]}
        set net [expr {$key eq "r3" ? "g1" : "x"}]
        set dir [expr {$key eq "r3" ? -1 : 1}]
        set near [expr {$key eq "r3" ? $y1 - [gatey $width(m1)] : $y2 + ($letters eq "a" ? 1.8 : -3.0)}]
        set far [far fcg.$key $near $dir]
        # R3 ends at the far heads, R2 at the near ones below a lead
        set yv [expr {$key eq "r3" ? $far : $near - 0.5}]
        set ends [stripes fcg.$key $column($s,$key,$letters) $near $dir $pattern]
        set vdds {}
        foreach letter $letters {
            lassign [dict get $ends $letter] first last
            headvia $first $near
            if {$letter eq "a"} {
                hwire m3 $near $first $tx(-1,$net)
            } else {
                link 1 [own $net $letter] $first $near [ylink $net $letter]
            }
            if {$key eq "r3"} {headvia $last $far} else {lead $last $near $yv 1}
            lappend vdds $last
        }
        bus $s vdd $yv {*}$vdds
        lappend rows($s) $near $far
    }
}

# column rings, tied with the row rings to vss below the block on a wide strap that also
# joins the two vss trunks
set bottom [expr {$y2 - [gap m2]}]
foreach s {-1 1} {
    set low($s) [expr {[tcl::mathfunc::min {*}$rows($s)] - 1.0}]
    ring [expr {min($s * $inner, $s * $outer($s))}] $low($s) [expr {max($s * $inner, $s * $outer($s))}] [expr {[tcl::mathfunc::max {*}$rows($s)] + 1.0}]
    set bottom [expr {min($bottom, $low($s))}]
}
set yvss [expr {$bottom - 1.8}]
foreach s {-1 1} {
    vwire m1 [expr {$s * $rowmax}] $yvss [expr {$yp + [gap m12]}] 0.16
    vwire m1 [expr {$s * $inner}] $yvss $low($s) 0.16
    via 1 [expr {$s * $rowmax}] $yvss 3
    via 1 [expr {$s * $inner}] $yvss 3
    wide $s vss $yvss 1.25 0 0
}
set y [expr {$yvss - 0.6}]

# loads from vdd above the pair: R1 of every path as four pieces in series, the signal's on
# the axis between two copies west and the monitor east, the other two copies beyond it; the
# signal's M6 and the post-amplifier loads beside them, then the copies' M6 and Crep
set head [expr {$yp + [gap m12] + 5.5}]
set yvdd [expr {$head - 0.5}]
set pitch1 [expr {[lindex $piece(fcg.r1_1) 0] + 0.18}]
set xm [expr {0.6 + $pitch1 / 2.0 + ([span monitor.rm] - 0.36) / 2.0}]
set xef [expr {$xm + 5.5 * $pitch1 + 0.6}]
set near $head
set junctions {}
foreach key {r1_4 r1_3 r1_2 r1_1} {
    set ends [dict merge [stripes fcg.$key -$pitch1 $near 1 bca] [stripes fcg.$key $xef $near 1 ef]]
    if {$key ne "r1_4"} {
        foreach letter {a b c e f} {
            set x [lindex [dict get $ends $letter] 0]
            rect m2 [expr {$x - 0.18}] [expr {$far - 0.21}] [expr {$x + 0.18}] [expr {$near + 0.21}]
        }
        lappend junctions [expr {($far + $near) / 2.0}]
    }
    set far [far fcg.$key $near]
    set near [expr {$far + 1.2}]
}
foreach letter {a b c e f} {set r1($letter) [lindex [dict get $ends $letter] 0]}
set top $far
foreach letter {a b c e f} {headvia $r1($letter) $head}
rect m3 -0.15 [expr {$head - 0.1}] 0.15 [expr {$head + 0.5}]
tap -1 out $head
hwire m3 $head $tx(1,rep) $r1(f)
tap 1 rep $head
hwire m3 $head $r1(b) $r1(c)
# the replica's heads meet over the signal's on Metal5
foreach letter {c e} {via 3 $r1($letter) $head 5}
hwire m5 $head $r1(c) $r1(e)
set xv [expr {$r1(b) - 1.05}]
foreach letter {a b c e f} {
    headvia $r1($letter) $top
    headrow $r1($letter) $top 1 1
}
hwire m3 $top [expr {$xv - 0.26}] $r1(f)

# monitor from rmon below to the ring above
lassign [dict get [stripes monitor.rm $xm $head] a] first last
lead $first $head [expr {$head - 1.0}] 1
hwire m3 [expr {$head - 1.0}] [expr {$first - 0.3}] [expr {$first + 0.3}]
label_at rmon m3 $first [expr {$head - 1.0}]
set tallest [expr {max($top, [far monitor.rm $head]) - $head}]
set ytop [expr {$head + $tallest + 1.6}]
vwire m2 $last [far monitor.rm $head] $ytop
via 1 $last $ytop 2

lassign [fingering fcg m6] wf6 l6 nf6
set y6 0.6
set c6 [fet pmos $wf6 $l6 $nf6 1 0 20]
lassign [halfsize $c6] h6 v6
set ysw [expr {$yvdd + $v6 - 0.46}]
# the signal's M6 west, the copies' beyond the outp load
set start [expr {-$r1(b) + 1.86}]
set xl(-1) [expr {$start + 2 * $h6 + 1.2 + [span postamp.r12] / 2.0}]
set xl(1) [expr {max($xl(-1), $r1(f) + 1.2 + [span postamp.r12] / 2.0)}]
set switches [list -1 a [expr {-$start - $h6}]]
set x6 [expr {$xl(1) + [span postamp.r12] / 2.0 + 1.2 + $h6}]
foreach letter $copies {
    lappend switches 1 $letter $x6
    set x6 [expr {$x6 + 2 * $h6 + 1.2}]
}
set k 0
foreach {s letter x6} $switches {
    set net [expr {$s < 0 ? "out" : "rep"}]
    set cols6 [columns $x6 $nf6 $l6]
    place $c6 $x6 $ysw
    foreach col [list [lindex $cols6 0] [lindex $cols6 end]] {
        set side [expr {$col < $x6 ? $x6 - $h6 + 0.46 : $x6 + $h6 - 0.46}]
        rect m1 $col [expr {$ysw - $wf6 / 2.0 + 0.25}] $side [expr {$ysw + $wf6 / 2.0 - 0.25}]
    }
    fingers $x6 $ysw $nf6 $l6 $y6 -$y6 1
    hwire m3 [expr {$ysw + $y6}] [lindex $cols6 0] [expr {$s < 0 ? $xv : [lindex $cols6 end]}]
    bus $s $net [expr {$ysw - $y6}] [lindex $cols6 1]
    foreach dx [list [expr {0.46 - $h6}] [expr {$h6 - 0.46}]] {via 1 [expr {$x6 + $dx}] $yvdd 3}

    # low_range_b to the gate, down beside M6, one height for each copy
    set xj [expr {$x6 + $s * ($h6 + 0.5)}]
    set yg6 [expr {$ysw + [gatey $wf6]}]
    set yj [expr {$head - 3.0 - ($s > 0 ? 0.6 * $k : 0)}]
    gatevia $x6 $yg6 $l6
    hwire m3 $yg6 $x6 $xj
    via 3 $xj $yg6
    vwire m4 $xj $yj $yg6
    via 3 $xj $yj
    bus $s [own lrb $letter] $yj $xj
    if {$s > 0} {incr k}
}
# vdd to R1 on a wide Metal4 strap of its own, straight from the vdd strap
via 3 $xv [expr {$ysw + $y6}]
vwire m4 $xv $yvdd $top 0.7
foreach yv [list $yvdd $top] {
    foreach dx {-0.205 0.205} {cut via3 [expr {$xv + $dx}] $yv}
}

foreach {s net} {-1 outn 1 outp} {
    lassign [dict get [stripes postamp.r12 [expr {$s * $xl($s)}] $head] a] west east
    if {$s > 0} {lassign [list $east $west] west east}
    lead $east $head [expr {$head - 1.5}]
    bus $s $net [expr {$head - 1.5}] $east
    lead $west $head $yvdd
    set edge($s) [expr {$s * ($xl($s) + [span postamp.r12] / 2.0 + 0.6)}]
}

# Crep beyond the copies' M6, its top plate down to fcg_ref, its bottom plate to the ring
lassign [size replica crep] w l
set xc [expr {$x6 - $h6 + 0.6 + $w / 2.0}]
set edge(1) [expr {$xc + $w / 2.0 + 0.57}]
set yr [expr {$head + $w / 2.0 + 1.0}]
place [cmim $w $l] $xc $yr
set yv [expr {$head - 1.6}]
set xb [expr {$xc - $w / 2.0 + 1.02}]
via 3 $xb [expr {$yv - 0.9}] 5
rect m5 [expr {$xb - 0.5}] [expr {$yv - 1.3}] [expr {$xb + 0.5}] [expr {$yv + 0.5}]
rect via5 [expr {$xb - 0.31}] [expr {$yv - 0.31}] [expr {$xb + 0.31}] [expr {$yv + 0.31}]
rect m6 [expr {$xb - 0.84}] [expr {$yv - 0.84}] [expr {$xb + 0.84}] [expr {$yr + $w / 2.0 - 0.2}]
bus 1 rep [expr {$yv - 0.9}] $xb
via 1 $edge(1) $yr 5

hwire m3 $yvdd $tx(-1,vdd) $tx(1,vdd) 0.3
tap -1 vdd $yvdd
tap 1 vdd $yvdd
label_at vdd m3 0 $yvdd
ring $edge(-1) [expr {$head - 1.8}] $edge(1) $ytop
bus -1 vss [expr {$head - 3.5}] $edge(-1)
via 1 $edge(-1) [expr {$head - 3.5}] 3
vwire m1 $edge(-1) [expr {$head - 3.5}] [expr {$head - 1.8}] 0.16

# trim switches and decoders above the loads, in tiers of two paths
# decoder columns: PMOS over NMOS, each as key, gate, west and east terminal
set decoder {
    {m10 trim1 vdd trim1_b} {m11 trim1 vss trim1_b}
    {m12 trim1_b vdd sw_b} {m13 trim1_b vss sw_b}
    {m14 trim1_b vdd nor_a} {m16 trim1_b sw_a vss}
    {m15 trim0 nor_a sw_a} {m17 trim0 vss sw_a}
    {m18 trim1 vdd nor_c} {m20 trim1 sw_c_b vss}
    {m19 trim0 nor_c sw_c_b} {m21 trim0 vss sw_c_b}
    {m22 sw_c_b vdd sw_c} {m23 sw_c_b vss sw_c}
}
set channel {trim1_b sw_b nor_a sw_a nor_c sw_c_b sw_c}
set gatelines {trim1_b sw_c_b trim1 trim0}

# one path's switches MSA, MSB and MSC over the supply line at y0 from x0 east, and its decoder
# above them; returns the drain points of the switches, the heights of the shared lines and the
# block's east edge and top
proc trimblock {x0 y0} {
    global decoder channel gatelines
    set x $x0
    set drains {}
    set top $y0
    foreach key {msa msb msc} {
        lassign [fingering fcg $key] wf l nf
        set shorting [fet pmos $wf $l $nf 1 0 40]
        lassign [halfsize $shorting] h v
        set xs [expr {$x + $h}]
        set ys [expr {$y0 + $v - 0.46}]
        set cols [columns $xs $nf $l]
        place $shorting $xs $ys
        foreach col [list [lindex $cols 0] [lindex $cols end]] {
            set side [expr {$col < $xs ? $xs - $h + 0.46 : $xs + $h - 0.46}]
            rect m1 $col [expr {$ys - $wf / 2.0 + 0.25}] $side [expr {$ys + $wf / 2.0 - 0.25}]
        }
        fingers $xs $ys $nf $l 0.6 -0.6 1
        hwire m3 [expr {$ys + 0.6}] [lindex $cols 0] [lindex $cols end]
        hwire m3 [expr {$ys - 0.6}] [lindex $cols 1] [lindex $cols end-1]
        foreach dx [list [expr {0.46 - $h}] [expr {$h - 0.46}]] {via 1 [expr {$xs + $dx}] $y0 3}
        set yg [expr {$ys + [gatey $wf]}]
        gatevia $xs $yg $l
        hwire m3 $yg [expr {$xs - 0.3}] [expr {$xs + 0.3}]
        rect m2 [expr {$xs - 0.355}] [expr {2 * $ys - $yg - 0.145}] [expr {$xs + 0.355}] [expr {2 * $ys - $yg + 0.145}]
        lappend drains [list [lindex $cols 1] [expr {$ys - 0.6}]]
        set gatept([dict get {msa sw_a msb sw_b msc sw_c} $key]) [list $xs $yg]
        set x [expr {$xs + $h + 1.0}]
        set top [expr {max($top, $ys + $v)}]
    }
    set east [expr {$x - 1.0}]

    # decoder: NMOS row in one ring under PMOS row, every terminal up to Metal4; NMOS gates
    # run down to four lines, PMOS gates up to four, the rest to seven lines between the rows
    set half 0
    set tall 0
    foreach {p n} $decoder {
        set key [lindex $p 0]
        lassign [size fcg $key] w l
        set cell($key) [fet pmos $w $l 1 1 0.36 100 0]
        lassign [halfsize $cell($key)] h v
        set half [expr {max($half, $h)}]
        set tall [expr {max($tall, $v)}]
        set key [lindex $n 0]
        lassign [size fcg $key] w l
        set cell($key) [fet nmos $w $l 1 0 0 50 -1]
    }
    set pitch [expr {2 * $half + 0.8}]
    set base [expr {$top + 1.0}]
    foreach net {sw_a sw_b sw_c} k {0 1 2} {set out($net) [expr {$base + 0.5 * $k}]}
    foreach net $gatelines k {3 2 1 0} {set below($net) [expr {$base + 1.5 + 0.5 * $k}]}
    set yss [expr {$base + 3.6}]
    set yn [expr {$yss + 1.22}]
    set yrt [expr {$yn + 1.25}]
    set k 0
    foreach net $channel {
        set middle($net) [expr {$yrt + 0.6 + 0.5 * $k}]
        incr k
    }
    set yp [expr {$middle(sw_c) + 0.5 + $tall}]
    foreach net $gatelines k {0 1 2 3} {set above($net) [expr {$yp + $tall + 0.5 + 0.5 * $k}]}
    ring $x0 $yss [expr {$x0 + 7 * $pitch}] $yrt

    set i 0
    foreach {p n} $decoder {
        set xd [expr {$x0 + $pitch / 2.0 + $i * $pitch}]
        # PMOS: drains and the series nodes down from the centre, gate up from the top contact
        lassign $p key gate left right
        lassign [size fcg $key] w
        set hx [lindex [halfsize $cell($key)] 0]
        place $cell($key) $xd $yp
        foreach {col net} [list [expr {$xd - 0.255}] $left [expr {$xd + 0.255}] $right] {
            if {$net eq "vdd"} {
                set side [expr {$col < $xd ? $xd - $hx + 0.46 : $xd + $hx - 0.46}]
                rect m1 $col [expr {$yp - $w / 2.0 + 0.25}] $side [expr {$yp + $w / 2.0 - 0.25}]
                continue
            }
            pad 2 $col $yp
            cut via2 $col $yp
            rect m3 [expr {$col - 0.1}] [expr {$yp - 0.62}] [expr {$col + 0.1}] [expr {$yp + 0.15}]
            cut via3 $col $yp
            pad 4 $col $yp
            vwire m4 $col $middle($net) $yp
            via 3 $col $middle($net)
            lappend reach($net) $col
        }
        set yg [expr {$yp + [gatey $w]}]
        gatevia $xd $yg 0.13
        rect m3 [expr {$xd - 0.15}] [expr {$yg - 0.1}] [expr {$xd + 0.15}] [expr {$yg + 0.4}]
        rect m2 [expr {$xd - 0.355}] [expr {$yp - [gatey $w] - 0.145}] [expr {$xd + 0.355}] [expr {$yp - [gatey $w] + 0.145}]
        via 3 $xd $yg
        vwire m4 $xd $yg $above($gate)
        via 3 $xd $above($gate)
        lappend reach(top,$gate) $xd
        # the PMOS rings joined on Metal1 across the gaps, and on to the next block
        set west [expr {$i ? $xd - $pitch / 2.0 : $x0 - 0.5}]
        set last [expr {$i == 6 ? $x0 + 7 * $pitch + 0.5 : $xd + $pitch / 2.0}]
        rect m1 $west [expr {$yp - 0.15}] [expr {$xd - $hx + 0.46}] [expr {$yp + 0.15}]
        rect m1 [expr {$xd + $hx - 0.46}] [expr {$yp - 0.15}] $last [expr {$yp + 0.15}]

        # NMOS: drains up from pads above the finger, sources to the ring's top, gate down
        lassign $n key gate left right
        place $cell($key) $xd $yn
        foreach {col net} [list [expr {$xd - 0.255}] $left [expr {$xd + 0.255}] $right] {
            if {$net eq "vss"} {
                rect m1 [expr {$col - 0.155}] [expr {$yn - 0.09}] [expr {$col + 0.155}] $yrt
                continue
            }
            rect m1 [expr {$col - 0.155}] [expr {$yn - 0.09}] [expr {$col + 0.155}] [expr {$yn + 0.6}]
            via 1 $col [expr {$yn + 0.6}] 4
            vwire m4 $col [expr {$yn + 0.6}] $middle($net)
            via 3 $col $middle($net)
            lappend reach($net) $col
        }
        set yg [expr {$yn - [gatey 0.5]}]
        gatevia $xd $yg 0.13
        rect m3 [expr {$xd - 0.15}] [expr {$yg - 0.4}] [expr {$xd + 0.15}] [expr {$yg + 0.1}]
        via 3 $xd $yg
        vwire m4 $xd $yg $below($gate)
        via 3 $xd $below($gate)
        lappend reach(bottom,$gate) $xd
        incr i
    }
    set east [expr {max($east, $x0 + 7 * $pitch)}]
    foreach x [list $x0 [expr {$x0 + 7 * $pitch}]] {via 1 $x $yss 3}
    rect m1 [expr {$x0 - 0.5}] [expr {$yss - 0.15}] [expr {$x0 + 7 * $pitch + 0.5}] [expr {$yss + 0.15}]

    # Metal4 in the gaps between the columns: trim1_b and sw_c_b between the three channels,
    # and the outputs down to Metal5 over the switches and on to their gates
    foreach net {trim1_b sw_b sw_a sw_c sw_c_b} gap {0 1 2 3 5} {
        set xc [expr {$x0 + ($gap + 1) * $pitch}]
        lappend reach($net) $xc
        via 3 $xc $middle($net)
        if {$net eq "trim1_b" || $net eq "sw_c_b"} {
            foreach y [list $above($net) $below($net)] {via 3 $xc $y}
            vwire m4 $xc $below($net) $above($net)
            lappend reach(top,$net) $xc
            lappend reach(bottom,$net) $xc
        } else {
            set yo $out($net)
            vwire m4 $xc $yo $middle($net)
            via 4 $xc $yo
            lassign $gatept($net) xg yg
            hwire m5 $yo $xc $xg
            via 4 $xg $yo
            vwire m4 $xg $yg $yo
            via 3 $xg $yg
        }
    }
    foreach net $channel {
        hwire m3 $middle($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
    }
    foreach net {trim1_b sw_c_b} {
        hwire m3 $above($net) [tcl::mathfunc::min {*}$reach(top,$net)] [tcl::mathfunc::max {*}$reach(top,$net)]
        hwire m3 $below($net) [tcl::mathfunc::min {*}$reach(bottom,$net)] [tcl::mathfunc::max {*}$reach(bottom,$net)]
    }
    list $drains [list $yp $yss $above(trim1) $above(trim0) $below(trim1) $below(trim0)] $east [expr {$above(trim0) + 0.5}]
}

# tiers over the loads, each with a band of tap lines below its switches; the shared lines
# run west to the supply trunks and east to the trim1 and trim0 risers
set xstart [expr {$tx(-1,vss) + 0.9}]
set ytier [expr {$ytop + 1.0}]
set direct {a b}
foreach tier [list $direct {c e} {f}] {
    set i 0
    foreach letter $tier {
        if {$letter in $direct} continue
        foreach tap {t1 t2 t3} {
            set band($letter,$tap) [expr {$ytier + 0.5 + $i}]
            incr i
        }
    }
    set y0 [expr {$ytier + $i + 1.3}]
    set x $xstart
    foreach letter $tier {
        lassign [trimblock $x $y0] drains heights east top
        foreach tap {t1 t2 t3} point $drains {set drain($letter,$tap) $point}
        set x [expr {$east + 1.0}]
    }
    if {![info exists right]} {set right $east}
    lassign $heights ydd yss
    bus -1 vdd $y0 $xstart $east
    via 1 [expr {$xstart - 0.5}] $ydd 3
    bus -1 vdd $ydd [expr {$xstart - 0.5}]
    bus -1 vss $yss $xstart $east
    foreach yl [lrange $heights 2 end] net {trim1 trim0 trim1 trim0} {
        set xr [expr {$right + ($net eq "trim1" ? 0.5 : 1.0)}]
        hwire m3 $yl $xstart $xr
        via 3 $xr $yl
        lappend risers($net) $yl
        if {[llength $risers($net)] == 1} {label_at $net m3 $xstart $yl}
    }
    set ytier [expr {$top + 1.0}]
}
foreach net {trim1 trim0} dx {0.5 1.0} {
    vwire m4 [expr {$right + $dx}] [tcl::mathfunc::min {*}$risers($net)] [tcl::mathfunc::max {*}$risers($net)]
}

# R1's taps to the switch drains: up to Metal4 beside the junction and across on Metal5 at a
# height of each path's own, then up to the drain for the paths of the first tier; the others
# go up a zone east of the tiers and west again in their tier's band, a micron apart because
# neighbouring taps coupled over the long parallel runs
array set shift {b -1.0 c -0.5 a 0.5 e 1.0 f 1.5}
set xz [expr {$right + 1.7}]
foreach letter {b c a e f} {
    set x $r1($letter)
    foreach tap {t3 t2 t1} yj $junctions {
        set ye [expr {$yj + $shift($letter)}]
        lassign $drain($letter,$tap) xd yd
        cut via2 $x $yj
        rect m3 [expr {$x - 0.1}] [expr {$yj - 0.36}] [expr {$x + 0.1}] [expr {$yj + 0.36}]
        cut via3 $x $yj
        pad 4 $x $yj
        vwire m4 $x $yj $ye
        via 4 $x $ye
        if {$letter in $direct} {
            hwire m5 $ye $x $xd
            via 4 $xd $ye
            vwire m4 $xd $ye $yd
            via 3 $xd $yd
            continue
        }
        hwire m5 $ye $x $xz
        via 4 $xz $ye
        vwire m4 $xz $ye $band($letter,$tap)
        via 4 $xz $band($letter,$tap)
        hwire m5 $band($letter,$tap) $xz $xd
        via 4 $xd $band($letter,$tap)
        vwire m4 $xd $band($letter,$tap) $yd
        via 3 $xd $yd
        set xz [expr {$xz + 1.0}]
    }
}

set ycaps $y
# tails of the post-amplifier, mirrored about the axis, each in two stacked halves
lassign [fingering postamp m34] wf l nf
set tail [fet nmos $wf $l $nf 1 0.6]
lassign [halfsize $tail] h v
set gates {}
foreach half {0 1} {
    set yt [expr {$y - $v - 0.5}]
    set ygt [expr {$yt + [gatey $wf]}]
    foreach {s net} {-1 sp 1 sn} {
        set x [expr {$s * ($h + 0.3)}]
        set cols [columns $x $nf $l]
        place $tail $x $yt
        fingers $x $yt $nf $l 0 0.45
        bus $s $net [expr {$yt + 0.45}] [lindex $cols 1] [lindex $cols end-1]
        foreach side {-1 1} {via 1 [expr {$x + $side * ($h - 0.46)}] $yt 3}
        bus $s vss $yt [expr {$x - $h + 0.46}] [expr {$x + $h - 0.46}]
        gatevia $x $ygt $l
    }
    hwire m3 $ygt [expr {-$h - 0.3}] [expr {$h + 0.3}]
    via 3 0 $ygt
    lappend gates $ygt
    set y [expr {$yt - $v}]
}
vwire m4 0 {*}$gates
label_at nb_pa m3 0 [lindex $gates 0]
set y [expr {$y - 0.5}]

# DC sinks M5, M7 that switches R5 in, and the range inverter M8 and M9 at the ends; the
# signal's west and the replica's first copy east, its other copies east in the rows below
lassign [fingering fcg m5] wf5 l5 nf5
lassign [fingering fcg m7] wf7 l7 nf7
lassign [fingering fcg m8] wf8 l8 nf8
lassign [fingering fcg m9] wf9 l9 nf9
set c5 [fet nmos $wf5 $l5 $nf5 1 0 40]
set c7 [fet nmos $wf7 $l7 $nf7 1 0.6]
set c8 [fet pmos $wf8 $l8 $nf8 1 0.36]
set c9 [fet nmos $wf9 $l9 $nf9 1 0.36]
lassign [halfsize $c5] h5 v5
lassign [halfsize $c7] h7 v7
lassign [halfsize $c8] h8 v8
lassign [halfsize $c9] h9 v9
set v [expr {max($v5, $v7) + 0.5}]
set offsets [list [expr {$h7 + 0.3}] [expr {2 * $h7 + 0.9 + $h5}] \
    [expr {2 * $h7 + 2 * $h5 + 1.9 + $h8}] [expr {2 * $h7 + 2 * $h5 + 2 * $h8 + 2.7 + $h9}]]
set joins {}
foreach group {{-1 a ctrl 1 b sink_ref} {1 c sink_ref} {1 e sink_ref} {1 f sink_ref}} {
    set ys [expr {$y - $v}]
    set ylr [expr {$ys - [gatey $wf7]}]
    set yinv [expr {$ylr - [gatey $wf8]}]
    set ends {}
    foreach {s letter gate} $group {
        lassign [lmap offset $offsets {expr {$s * $offset}}] x7 x5 x8 x9
        set cols5 [columns $x5 $nf5 $l5]
        set cols7 [columns $x7 $nf7 $l7]
        place $c7 $x7 $ys
        place $c5 $x5 $ys
        fingers $x7 $ys $nf7 $l7 0 -0.45
        fingers $x5 $ys $nf5 $l5 0 0.45 1
        bus $s in [expr {$ys + 0.45}] [lindex $cols5 1] [lindex $cols5 end-1]
        set rings {}
        foreach x [list $x7 $x5] h [list $h7 $h5] {lappend rings [expr {$x - $h + 0.46}] [expr {$x + $h - 0.46}]}
        foreach x $rings {via 1 $x $ys 3}
        bus $s vss $ys {*}$rings
        gatevia $x5 [expr {$ys + [gatey $wf5]}] $l5
        hwire m3 [expr {$ys + [gatey $wf5]}] [lindex $cols5 0] [lindex $cols5 end]
        label_at $gate m3 $x5 [expr {$ys + [gatey $wf5]}]
        gatevia $x7 $ylr $l7
        hwire m3 [expr {$ys - 0.45}] [lindex $cols7 1] [lindex $cols7 end-1]
        set step($letter) [list [lindex $cols7 [expr {$s < 0 ? 1 : "end-1"}]] [expr {$ys - 0.45}]]

        set cols8 [columns $x8 $nf8 $l8]
        set cols9 [columns $x9 $nf9 $l9]
        place $c8 $x8 $yinv
        place $c9 $x9 $yinv
        foreach {x cols h wf} [list $x8 $cols8 $h8 $wf8 $x9 [lindex $cols9 [expr {$s < 0 ? 0 : "end"}]] $h9 $wf9] {
            foreach col [list [lindex $cols 0] [lindex $cols end]] {
                set side [expr {$col < $x ? $x - $h + 0.46 : $x + $h - 0.46}]
                rect m1 $col [expr {$yinv - $wf / 2.0 + 0.25}] $side [expr {$yinv + $wf / 2.0 - 0.25}]
            }
        }
        set inner9 [lindex $cols9 [expr {$s < 0 ? "end" : 0}]]
        via 2 $inner9 [expr {$yinv + 0.21}]
        via 2 [lindex $cols8 1] [expr {$yinv + 0.21}]
        bus $s [own lrb $letter] [expr {$yinv + 0.21}] $inner9 [lindex $cols8 1]
        via 1 [expr {$x9 + $s * ($h9 - 0.46)}] [expr {$yinv - 0.21}] 3
        bus $s vss [expr {$yinv - 0.21}] [expr {$x9 + $s * ($h9 - 0.46)}]
        via 1 [expr {$x8 - $s * ($h8 - 0.46)}] [expr {$yinv - 0.63}] 3
        bus $s vdd [expr {$yinv - 0.63}] [expr {$x8 - $s * ($h8 - 0.46)}]
        gatevia $x8 $ylr $l8
        gatevia $x9 $ylr $l9
        rect m2 [expr {$x9 - 0.355}] [expr {$yinv - [gatey $wf9] - 0.145}] [expr {$x9 + 0.355}] [expr {$yinv - [gatey $wf9] + 0.145}]
        lappend ends [expr {$x7 - $s * 0.4}] $x9
    }
    hwire m3 $ylr [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    lappend joins [expr {$ys + [gatey $wf5]}] $ylr
    set y [expr {min($ys - $v, $yinv - $v8) - 1.0}]
}
label_at low_range m3 0 [lindex $joins 1]

# sink_ref and low_range of the copies' rows joined on Metal4 over M5 and M9
foreach {offset} [list [lindex $offsets 1] [lindex $offsets 3]] index {0 1} {
    set heights {}
    foreach {gate range} $joins {
        set yj [expr {$index ? $range : $gate}]
        via 3 $offset $yj
        lappend heights $yj
    }
    vwire m4 $offset [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
}

# input resistors beside the post-amplifier's R3, one piece each: the signal's R5 and R4 west,
# the copies' R5 and the replica's R4 east
set tallest [tcl::mathfunc::max [lindex $piece(fcg.r4) 1] [lindex $piece(fcg.r5) 1] [lindex $piece(postamp.r3) 1]]
set head [expr {$y - $tallest - 1.6}]
set ytop [expr {$head + $tallest + 1.4}]
stripes postamp.r3 0 $head
lead 0 $head [expr {$head - 1.0}]
wide -1 sp [expr {$head - 1.0}] 0.7 1 -0.35 0.35
set far [far postamp.r3 $head]
lead 0 $far [expr {$far + 1.0}]
wide 1 sn [expr {$far + 1.0}] 0.7 -1 -0.35 0.35
foreach s {-1 1} letters [list a $copies] r4 {fcg.r4 replica.r4} {
    set x [expr {[span postamp.r3] / 2.0 + 1.0}]
    set taps {}
    foreach letter $letters {
        set xr [expr {$s * ($x + [span fcg.r5] / 2.0)}]
        stripes fcg.r5 $xr $head
        set far [far fcg.r5 $head]
        headvia $xr $far
        hwire m3 $far [expr {$xr - 0.3}] [expr {$xr + 0.3}]
        via 3 $xr $far
        lassign $step($letter) xs ystep
        vwire m4 $xr $far $ystep
        via 3 $xr $ystep
        hwire m3 $ystep $xs $xr
        lead $xr $head [expr {$head - 1.5}]
        lappend taps $xr
        set x [expr {$x + [span fcg.r5] + 1.0}]
    }
    set xr [expr {$s * ($x + [span $r4] / 2.0)}]
    stripes $r4 $xr $head
    lead $xr $head [expr {$head - 1.5}]
    bus $s in [expr {$head - 1.5}] $xr {*}$taps
    vwire m2 $xr [far $r4 $head] $ytop
    via 1 $xr $ytop 2
    set edge($s) [expr {$s * ($x + [span $r4] + 0.6)}]
}
ring $edge(-1) [expr {$head - 1.0}] $edge(1) $ytop
bus -1 vss [expr {$head - 2.5}] $edge(-1)
via 1 $edge(-1) [expr {$head - 2.5}] 3
vwire m1 $edge(-1) [expr {$head - 2.5}] [expr {$head - 1.0}] 0.16

# capacitors, on Metal5 and TopMetal1 over the lower rows

# degeneration halves over the tails, bottom plates on opposite sources
lassign [size postamp c1] w l
set plate [expr {$w / 2.0 + 0.6}]
set ya [expr {$ycaps - $plate}]
set yb [expr {$ya - 2 * $plate - 1.0}]
place [cmim $w $l] 0 $ya
place [cmim $w $l] 0 $yb
uplink -1 sp [expr {-$w / 2.0 + 0.2}] $ya
downlink 1 sn $plate $ya
uplink 1 sn [expr {$w / 2.0 - 0.2}] $yb
downlink -1 sp -$plate $yb

# trunks and ports, the supply and source trunks widened into the free tracks beside them
draw_trunks {-1,vdd {-0.4 1.0} 1,vdd {0.4 1.0} -1,vss {0 0.4} 1,vss {0 0.4} -1,sp {-0.3 0.8} 1,sn {0.3 0.8}}
foreach {s net name} {-1 in in 1 in ref_in -1 outn outn 1 outp outp -1 vss vss -1 out fcg_out 1 rep fcg_ref} {
    label_at $name m4 $tx($s,$net) [lindex $ty($s,$net) 0]
}

finish build/layout/core.gds
quit -noprompt
