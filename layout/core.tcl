# device sizes, as in the schematics
# fets: total width, length, fingers; rsil: width, length; cap_cmim: width, length
set fcg {
    m1 {20 0.13 4}
    m2 {32 0.13 8}
    m3 {14 0.13 4}
    m5 {60 0.7 12}
    m6 {16 0.13 4}
    m7 {20 0.13 4}
    m8 {2 0.13 2}
    m9 {1 0.13 1}
    r1 {1 60}
    r1b {2 3}
    r2 {0.5 80}
    r3 {0.5 44}
    r4 {2 42}
    r5 {2 20}
}
set postamp {
    m12 {30 0.18 12}
    m34 {80 0.5 20}
    r12 {1 42}
    r3 {1 20.36}
    c1 {10 10}
}
set lowpass {
    rf {0.5 178}
    cf {36.5 36.5}
}

# longest rsil segment; longer resistors are drawn as an even number of segments in series
set segment 12
set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/core.gds}

# geometry helpers, all in um
proc ongrid {v} {format %.3f [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# metal pad around a cut: odd metals run across, even metals up and down
proc pad {metal x y {long 0.15} {short 0.1}} {
    if {$metal == 1} {
        rect m1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    } elseif {$metal % 2} {
        rect m$metal [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        rect m$metal [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
}

# a stack of cuts; the metals between get pads of the minimum area
proc via {from x y {to 0}} {
    if {!$to} {set to [expr {$from + 1}]}
    for {set metal $from} {$metal <= $to} {incr metal} {
        if {$metal == $from || $metal == $to} {
            pad $metal $x $y
        } else {
            pad $metal $x $y 0.25 0.15
        }
    }
    for {set metal $from} {$metal < $to} {incr metal} {
        rect via$metal [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Via2 on a gate bar, with Metal2 across the gate contacts on either side
proc gatevia {x y l} {
    set half [expr {max($l / 2.0 + 0.29, 0.3)}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad 3 $x $y
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc ring {x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    sg13g2::subconn_guard_draw
}

# device cells from the kit's generators, drawn once for each size.
# The Metal2 on sources and drains reaches only as far as the straps at +-reach,
# because it couples every drain to its neighbouring sources.
proc fet {type wf l nf guard reach} {
    set contact [expr {$l < 0.42 ? $wf - 0.36 : $wf - 0.15}]
    set cover [expr {min(int(ceil(200 * ($reach - 0.045) / $contact)), $l < 0.42 ? 100 : 80)}]
    set name ${type}_[string map {. p} "${wf}_${l}_${nf}_${guard}_$cover"]
    if {[cellname list exists $name] eq 0} {
        load $name
        box values 0 0 0 0
        sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $wf l $l nf $nf guard $guard conn_gates 1 doports 0 viasrc $cover viadrn $cover]]
        load core
    }
    return $name
}

proc rsil {w l nx} {
    set name rsil_[string map {. p} "${w}_${l}_$nx"]
    if {[cellname list exists $name] eq 0} {
        load $name
        box values 0 0 0 0
        sg13g2::rsil_draw [dict merge [sg13g2::rsil_defaults] [list w $w l $l nx $nx guard 0 bar 0 doports 0]]
        load core
    }
    return $name
}

proc cmim {w l} {
    set name cmim_[string map {. p} "${w}_$l"]
    if {[cellname list exists $name] eq 0} {
        load $name
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        load core
    }
    return $name
}

# half width and half height of a cell; a generated guard ring lies 0.46 inside
proc halfsize {cell} {
    load $cell
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    load core
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}

# contact columns of a fet at x, west to east
proc columns {x nf l} {
    set p [expr {$l + 0.38}]
    set found {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend found [expr {$x + ($i - $nf / 2.0) * $p}]
    }
    return $found
}

# a fet's fingers: via2 from every contact column to the slot of its net, even or odd
proc fingers {x y nf l even odd} {
    set i 0
    foreach column [columns $x $nf $l] {
        set slot [expr {$i % 2 ? $odd : $even}]
        if {$slot ne ""} {via 2 $column [expr {$y + $slot}]}
        incr i
    }
}

proc gatey {wf} {expr {$wf / 2.0 + 0.22}}

# an rsil chain of stripes joined alternately at top and bottom; the ends of
# every chain are at the bottom, so each chain holds an even number of stripes
proc chain {x bottom w l order} {
    set n [string length $order]
    set pitch [expr {$w + 0.18}]
    set top [expr {$bottom + $l + 0.4}]
    set ends {}
    foreach letter [lsort -unique [split $order ""]] {
        set stripes {}
        for {set i 0} {$i < $n} {incr i} {
            if {[string index $order $i] eq $letter} {
                lappend stripes [expr {$x + ($i - ($n - 1) / 2.0) * $pitch}]
            }
        }
        for {set k 0} {$k < [llength $stripes] - 1} {incr k} {
            set a [lindex $stripes $k]
            set b [lindex $stripes [expr {$k + 1}]]
            set y [expr {$k % 2 ? $bottom : $top}]
            if {abs($b - $a - $pitch) < 0.01} {
                rect m2 [expr {$a - $w / 2 + 0.07}] [expr {$y - 0.145}] [expr {$b + $w / 2 - 0.07}] [expr {$y + 0.145}]
            } else {
                headvia $a $y
                headvia $b $y
                hwire m3 $y $a $b
            }
        }
        lappend ends $letter [list [lindex $stripes 0] [lindex $stripes end]]
    }
    return $ends
}

# Via2 on the Metal2 of an rsil head, which already encloses it
proc headvia {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad 3 $x $y
}

# a terminal at the bottom of a stripe, taken down to the slot at y
proc lead {x head y} {
    vwire m2 $x $head $y
    via 2 $x $y
}

proc label_at {name layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

# common-centroid order of units for two devices of n units each, dummies at the ends
proc centroid {n} {
    set order d
    for {set i 0} {$i < $n / 2} {incr i} {append order abba}
    if {$n % 2} {append order ab}
    return ${order}d
}

proc size {group key} {upvar #0 $group sizes; dict get $sizes $key}

# ----------------------------------------------------------------------------
load core

# unit cells and their pitches
array set reach {m1 0.825 m2 0.825 m3 0.6 m12 0.78}
foreach {key group} {m1 fcg m2 fcg m3 fcg m12 postamp} {
    lassign [size $group $key] w l nf
    set wf($key) [expr {double($w) / $nf}]
    set len($key) $l
    set unit($key) [fet nmos $wf($key) $l 2 0 $reach($key)]
    set upitch($key) [expr {2 * ($l + 0.38) + 0.55}]
    set order($key) [centroid [expr {$nf / 2}]]
    set rowhalf($key) [expr {[string length $order($key)] * $upitch($key) / 2.0 + 0.45}]
}

# trunks on Metal4 beside the matched rows, inner to outer
set x0 [expr {max($rowhalf(m1), $rowhalf(m2), $rowhalf(m3), $rowhalf(m12)) + 1.8}]
# empty tracks beside the fast nets
set trunks(-1) {out - g1 - x - in vss sp lr - outn - r1b - vdd}
set trunks(1) {out - ref g1 - x - in vss sn - outp - r1b - vdd}
foreach s {-1 1} {
    set k 0
    foreach net $trunks($s) {
        set tx($s,$net) [expr {$s * ($x0 + 0.6 * $k)}]
        set ty($s,$net) {}
        incr k
    }
}
proc tap {s net y} {
    global tx
    via 3 $tx($s,$net) $y
    reach $s $net $y
}
proc reach {s net y} {
    global ty
    lappend ty($s,$net) $y
}
# a bus on Metal3 from x out to its trunk
proc bus {s net y args} {
    global tx
    set xs [list {*}$args $tx($s,$net)]
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    tap $s $net $y
}

set y 0

# ----------------------------------------------------------------------------
# resistor row: R1 of both paths interleaved on the axis, the rest of both loads beside
set ybottom $y
set pieces {}
foreach {name w l where} [list r1 {*}[size fcg r1] 0 r3 {*}[size fcg r3] 1 r2 {*}[size fcg r2] 2 r1b {*}[size fcg r1b] 3] {
    set n [expr {2 * int(ceil($l / (2.0 * $segment)))}]
    set piece($name) [list $w [ongrid [expr {double($l) / $n}]] $n]
}
lassign [size lowpass rf] w l
set n [expr {2 * int(ceil($l / (2.0 * $segment)))}]
set piece(rf) [list $w [ongrid [expr {double($l) / $n}]] $n]

set tallest 0
foreach name {r1 r2 r3 r1b} {
    lassign $piece($name) w l n
    set tallest [expr {max($tallest, $l)}]
}
set head [expr {$y - 1.2}]
set ybottom [expr {$head - 3.6}]

proc stripes {name x head {order ""}} {
    global piece
    lassign $piece($name) w l n
    set count [expr {$name eq "r1" ? 2 * $n : $n}]
    if {$order eq ""} {set order [string repeat a $count]}
    set cell [rsil $w $l $count]
    place $cell $x [expr {$head + $l / 2.0 + 0.2}]
    return [chain $x $head $w $l $order]
}
proc span {name} {
    global piece
    lassign $piece($name) w l n
    if {$name eq "r1"} {set n [expr {2 * $n}]}
    return [expr {$n * ($w + 0.18) + 0.36}]
}

# R1: a from the signal path, b from the replica
set r1order ""
for {set i 0} {$i < [lindex $piece(r1) 2] / 2} {incr i} {append r1order abba}
set ends [stripes r1 0 $head $r1order]
lassign [dict get $ends a] left right
lead $left $head [expr {$head - 1.0}]
bus -1 out [expr {$head - 1.0}] $left
lead $right $head [expr {$head - 0.5}]
lassign [dict get $ends b] left right
lead $left $head [expr {$head - 0.5}]
lead $right $head [expr {$head - 1.0}]
bus 1 out [expr {$head - 1.0}] $right
set rowedge [expr {[span r1] / 2.0}]
set vddleft [expr {-$rowedge}]
set vddright $rowedge

foreach s {-1 1} {
    set at [expr {[span r1] / 2.0 + 1.0}]
    foreach {name near far} {r1b out r1b r3 vdd g1 r2 vdd x} {
        set width [span $name]
        set x [expr {$s * ($at + $width / 2.0)}]
        set ends [stripes $name $x $head]
        lassign [dict get $ends a] west east
        if {$s < 0} {lassign [list $east $west] west east}
        foreach {net end} [list $near $west $far $east] {
            switch $net {
                vdd {lead $end $head [expr {$head - 0.5}]}
                out {lead $end $head [expr {$head - 1.0}]; hwire m3 [expr {$head - 1.0}] $end [expr {$s * ([span r1] / 2.0 - 0.5)}]}
                g1 {lead $end $head [expr {$head - 1.5}]; bus $s g1 [expr {$head - 1.5}] $end}
                x {lead $end $head [expr {$head - 2.0}]; bus $s x [expr {$head - 2.0}] $end}
                r1b {lead $end $head [expr {$head - 2.5}]; bus $s r1b [expr {$head - 2.5}] $end}
            }
        }
        set at [expr {$at + $width + 1.0}]
    }
    set outer($s) $at
}


# vdd along the whole row
set yvdd [expr {$head - 0.5}]
hwire m3 $yvdd $tx(-1,vdd) $tx(1,vdd) 0.3
tap -1 vdd $yvdd
tap 1 vdd $yvdd
label_at vdd m3 0 $yvdd
set yvss [expr {$head - 3.5}]
ring [expr {-$outer(-1) - 0.3}] [expr {$head - 1.0}] [expr {$outer(1) - 0.4}] [expr {$head + $tallest + 1.4}]
bus -1 vss $yvss [expr {-$outer(-1) - 0.3}]
via 1 [expr {-$outer(-1) - 0.3}] $yvss 3
vwire m1 [expr {-$outer(-1) - 0.3}] $yvss [expr {$head - 1.0}] 0.16

set y [expr {$yvss - 1.0}]

# ----------------------------------------------------------------------------
# range switch: M9 and M8 make low_range_b, which turns on M6 and R1B
lassign [size fcg m9] w9 l9 nf9
lassign [size fcg m8] w8 l8 nf8
lassign [size fcg m6] w6 l6 nf6
set wf9 [expr {double($w9) / $nf9}]
set wf8 [expr {double($w8) / $nf8}]
set wf6 [expr {double($w6) / $nf6}]
set c9 [fet nmos $wf9 $l9 $nf9 1 0.36]
set c8 [fet pmos $wf8 $l8 $nf8 1 0.36]
set c6 [fet pmos $wf6 $l6 $nf6 1 1.41]
lassign [halfsize $c9] h9 v9
lassign [halfsize $c8] h8 v8
lassign [halfsize $c6] h6 v6
set vsw [expr {max($v6, $v8, $v9) + 0.5}]
set ysw [expr {$y - $vsw}]
foreach s {-1 1} {
    set x6 [expr {$s * ($h6 + 0.6)}]
    set x8 [expr {$s * (2 * $h6 + 1.6 + $h8)}]
    set x9 [expr {$s * (2 * $h6 + 2 * $h8 + 2.4 + $h9)}]
    place $c6 $x6 $ysw
    place $c8 $x8 $ysw
    place $c9 $x9 $ysw
    # sources to their rings on Metal1, the rings to vdd and vss
    set cols6 [columns $x6 $nf6 $l6]
    set cols8 [columns $x8 $nf8 $l8]
    set cols9 [columns $x9 $nf9 $l9]
    set ring6 [expr {$h6 - 0.46}]
    set ring8 [expr {$h8 - 0.46}]
    set ring9 [expr {$h9 - 0.46}]
    foreach {x cols ringhalf finger} [list $x6 $cols6 $ring6 $wf6 $x8 $cols8 $ring8 $wf8] {
        foreach col [list [lindex $cols 0] [lindex $cols end]] {
            set edge [expr {$col < $x ? $x - $ringhalf : $x + $ringhalf}]
            rect m1 $col [expr {$ysw - $finger / 2.0 + 0.25}] $edge [expr {$ysw + $finger / 2.0 - 0.25}]
        }
    }
    set outer9 [expr {$s < 0 ? [lindex $cols9 0] : [lindex $cols9 end]}]
    rect m1 $outer9 [expr {$ysw - $wf9 / 2.0 + 0.25}] [expr {$x9 + $s * $ring9}] [expr {$ysw + $wf9 / 2.0 - 0.25}]
    set inner9 [expr {$s < 0 ? [lindex $cols9 end] : [lindex $cols9 0]}]
    # low_range_b from M9 and M8 to the gate of M6
    set ylrb [expr {$ysw + 0.21}]
    via 2 $inner9 $ylrb
    via 2 [lindex $cols8 1] $ylrb
    set xj [expr {$s * (2 * $h6 + 1.1)}]
    hwire m3 $ylrb $inner9 $xj
    via 3 $xj $ylrb
    set yg6 [expr {$ysw + [gatey $wf6]}]
    gatevia $x6 $yg6 $l6
    hwire m3 $yg6 $x6 $xj
    via 3 $xj $yg6
    vwire m4 $xj $ylrb $yg6
    # vdd to the middle sources of M6
    set y6 [expr {$ysw + 1.26}]
    fingers $x6 $ysw $nf6 $l6 1.26 ""
    hwire m3 $y6 [lindex $cols6 0] [lindex $cols6 end]
    # drains of M6 to R1B
    fingers $x6 $ysw $nf6 $l6 "" -1.26
    bus $s r1b [expr {$ysw - 1.26}] [expr {$s < 0 ? [lindex $cols6 end] : [lindex $cols6 0]}]
    # rings
    set yvdd [expr {$ysw - 0.63}]
    set e8 [expr {$x8 - $s * $ring8}]
    set e6 [expr {$x6 + $s * $ring6}]
    via 1 $e8 $yvdd 3
    via 1 $e6 $yvdd 3
    bus $s vdd $yvdd $e6
    set yvss [expr {$ysw - 0.21}]
    set e9 [expr {$x9 + $s * $ring9}]
    via 1 $e9 $yvss 3
    bus $s vss $yvss $e9
    # gates of M8 and M9
    gatevia $x8 [expr {$ysw + [gatey $wf8]}] $l8
    gatevia $x9 [expr {$ysw + [gatey $wf9]}] $l9
    rect m2 [expr {$x9 - 0.355}] [expr {$ysw - [gatey $wf9] - 0.145}] [expr {$x9 + 0.355}] [expr {$ysw - [gatey $wf9] + 0.145}]
    set outsw($s) [expr {$x9 + $s * $h9}]
}
set ylr [expr {$ysw + [gatey $wf9]}]
bus -1 lr $ylr $outsw(1)
label_at low_range m3 0 $ylr

set y [expr {$ysw - $vsw}]

# ----------------------------------------------------------------------------
# matched rows
proc pairrow {key y} {
    global unit upitch order rowhalf wf len
    set n [string length $order($key)]
    set l $len($key)
    set p [expr {$l + 0.38}]
    set xs {}
    set yg [gatey $wf($key)]
    set top [expr {$yg + 0.75}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {($k - ($n - 1) / 2.0) * $upitch($key)}]
        place $unit($key) $x $y
        set letter [string index $order($key) $k]
        lappend xs $letter $x
        if {$letter eq "d"} {
            # dummy: every terminal to the ring on Metal1
            set edge [expr {$x < 0 ? -$rowhalf($key) : $rowhalf($key)}]
            rect m1 [expr {$x < 0 ? $x + $p + 0.15 : $x - $p - 0.15}] [expr {$y - $yg - 0.2}] $edge [expr {$y + $yg + 0.2}]
        }
    }
    ring -$rowhalf($key) [expr {$y - $top}] $rowhalf($key) [expr {$y + $top}]
    return $xs
}

# xs: letter and x of each unit; slots: for a and b, gate side, even slot, odd slot
proc strap {key y xs slots} {
    global wf len
    set yg [gatey $wf($key)]
    foreach {letter x} $xs {
        if {$letter eq "d"} continue
        lassign [dict get $slots $letter] side even odd
        fingers $x $y 2 $len($key) $even $odd
        gatevia $x [expr {$y + $side * $yg}] $len($key)
    }
}

proc extent {xs letter} {
    set found {}
    foreach {l x} $xs {if {$l eq $letter} {lappend found $x}}
    return [list [tcl::mathfunc::min {*}$found] [tcl::mathfunc::max {*}$found]]
}

foreach key {m1 m3 m2 m12} {
    set half($key) [expr {[gatey $wf($key)] + 0.75}]
}

# M1 of both paths: gate g1, drain out, source in
set y [expr {$y - $half(m1)}]
set xs [pairrow m1 $y]
strap m1 $y $xs {a {1 0.675 0.225} b {-1 -0.675 -0.225}}
set yg [gatey $wf(m1)]
lassign [extent $xs a] a1 a2
lassign [extent $xs b] b1 b2
set p [expr {$len(m1) + 0.38}]
bus -1 in [expr {$y + 0.675}] [expr {$a2 + $p}]
bus -1 out [expr {$y + 0.225}] $a2
bus -1 g1 [expr {$y + $yg}] $a2
bus 1 in [expr {$y - 0.675}] [expr {$b1 - $p}]
bus 1 out [expr {$y - 0.225}] $b1
bus 1 g1 [expr {$y - $yg}] $b1
set y [expr {$y - $half(m1) - 0.6}]

# post-amplifier pair: gates fcg_out and fcg_ref, drains outn and outp, sources sp and sn
set y [expr {$y - $half(m12)}]
set xs [pairrow m12 $y]
strap m12 $y $xs {a {1 0.63 0.21} b {-1 -0.63 -0.21}}
set yg [gatey $wf(m12)]
lassign [extent $xs a] a1 a2
lassign [extent $xs b] b1 b2
set p [expr {$len(m12) + 0.38}]
bus -1 sp [expr {$y + 0.63}] [expr {$a2 + $p}]
bus -1 outn [expr {$y + 0.21}] $a2
bus -1 out [expr {$y + $yg}] $a2
bus 1 sn [expr {$y - 0.63}] [expr {$b1 - $p}]
bus 1 outp [expr {$y - 0.21}] $b1
bus 1 ref [expr {$y - $yg}] $b1
set y [expr {$y - $half(m12) - 0.6}]

# M3 of both paths: gate x, drain g1, source vss
set ycaps $y
set y [expr {$y - $half(m3)}]
set xs [pairrow m3 $y]
strap m3 $y $xs {a {1 0 0.45} b {-1 0 -0.45}}
set yg [gatey $wf(m3)]
lassign [extent $xs a] a1 a2
lassign [extent $xs b] b1 b2
set p [expr {$len(m3) + 0.38}]
bus -1 g1 [expr {$y + 0.45}] $a2
bus -1 x [expr {$y + $yg}] $a2
bus 1 g1 [expr {$y - 0.45}] $b1
bus 1 x [expr {$y - $yg}] $b1
bus -1 vss $y $rowhalf(m3)
bus 1 vss $y -$rowhalf(m3)
via 1 -$rowhalf(m3) $y 3
via 1 $rowhalf(m3) $y 3
set y [expr {$y - $half(m3) - 0.6}]

# M2 of both paths: gate vb, drain x, source in
set y [expr {$y - $half(m2)}]
set order(m2) [centroid [expr {[lindex [size fcg m2] 2] / 2}]]
set xs [pairrow m2 $y]
strap m2 $y $xs {a {1 0.675 0.225} b {1 -0.675 -0.225}}
set yg [gatey $wf(m2)]
lassign [extent $xs a] a1 a2
lassign [extent $xs b] b1 b2
set p [expr {$len(m2) + 0.38}]
bus -1 in [expr {$y + 0.675}] [expr {$a2 + $p}]
bus -1 x [expr {$y + 0.225}] $a2
bus 1 in [expr {$y - 0.675}] [expr {$b1 - $p}]
bus 1 x [expr {$y - 0.225}] $b1
hwire m3 [expr {$y + $yg}] [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]
label_at vb m3 0 [expr {$y + $yg}]
set y [expr {$y - $half(m2) - 0.6}]

# ----------------------------------------------------------------------------
# tails of the post-amplifier, mirrored about the axis
lassign [size postamp m34] w l nf
set wft [expr {double($w) / $nf}]
set ct [fet nmos $wft $l $nf 1 0.6]
lassign [halfsize $ct] ht vt
set yt [expr {$y - $vt - 0.5}]
foreach {s net} {-1 sp 1 sn} {
    set x [expr {$s * ($ht + 0.3)}]
    place $ct $x $yt
    fingers $x $yt $nf $l 0 0.45
    set cols [columns $x $nf $l]
    bus $s $net [expr {$yt + 0.45}] [lindex $cols 1] [lindex $cols end-1]
    set edge [expr {$x - $s * ($ht - 0.46)}]
    bus $s vss $yt $edge [expr {$x + $s * ($ht - 0.46)}]
    via 1 $edge $yt 3
    via 1 [expr {$x + $s * ($ht - 0.46)}] $yt 3
    gatevia $x [expr {$yt + [gatey $wft]}] $l
}
hwire m3 [expr {$yt + [gatey $wft]}] [expr {-$ht - 0.3}] [expr {$ht + 0.3}]
label_at nb_pa m3 0 [expr {$yt + [gatey $wft]}]
set y [expr {$yt - $vt - 0.5}]

# ----------------------------------------------------------------------------
# post-amplifier resistors: loads at the sides, degeneration on the axis
foreach name {r12 r3} {
    lassign [size postamp $name] w l
    set n [expr {2 * int(ceil($l / (2.0 * $segment)))}]
    set piece($name) [list $w [ongrid [expr {double($l) / $n}]] $n]
}
set tallest [expr {max([lindex $piece(r12) 1], [lindex $piece(r3) 1], [lindex $piece(rf) 1])}]
set head [expr {$y - $tallest - 1.6}]
set ends [stripes r3 0 $head]
lassign [dict get $ends a] west east
lead $west $head [expr {$head - 1.0}]
bus -1 sp [expr {$head - 1.0}] $west
lead $east $head [expr {$head - 1.0}]
bus 1 sn [expr {$head - 1.0}] $east
set at [expr {[span r3] / 2.0 + 1.0}]
foreach {s net} {-1 outn 1 outp} {
    set x [expr {$s * ($at + [span r12] / 2.0)}]
    set ends [stripes r12 $x $head]
    lassign [dict get $ends a] west east
    if {$s > 0} {lassign [list $east $west] west east}
    lead $east $head [expr {$head - 1.5}]
    bus $s $net [expr {$head - 1.5}] $east
    lead $west $head [expr {$head - 2.0}]
    bus $s vdd [expr {$head - 2.0}] $west
    set edgepa($s) [expr {$s * ($at + [span r12] + 0.6)}]
}

# the replica low-pass resistor beside the load of outp
set x [expr {$edgepa(1) + 0.4 + [span rf] / 2.0}]
set ends [stripes rf $x $head]
lassign [dict get $ends a] west east
lead $west $head [expr {$head - 3.0}]
bus 1 out [expr {$head - 3.0}] $west
lead $east $head [expr {$head - 3.5}]
bus 1 ref [expr {$head - 3.5}] $east
set edgepa(1) [expr {$edgepa(1) + [span rf] + 1.0}]
ring $edgepa(-1) [expr {$head - 1.0}] $edgepa(1) [expr {$head + $tallest + 1.4}]
set yvss [expr {$head - 2.5}]
bus -1 vss $yvss $edgepa(-1)
via 1 $edgepa(-1) $yvss 3
vwire m1 $edgepa(-1) $yvss [expr {$head - 1.0}] 0.16
set y [expr {$head - 4.5}]

# ----------------------------------------------------------------------------
# DC sinks M5 and the low-range switch M7
lassign [size fcg m5] w5 l5 nf5
lassign [size fcg m7] w7 l7 nf7
set wf5 [expr {double($w5) / $nf5}]
set wf7 [expr {double($w7) / $nf7}]
set c5 [fet nmos $wf5 $l5 $nf5 1 0.6]
set c7 [fet nmos $wf7 $l7 $nf7 1 0.6]
lassign [halfsize $c5] h5 v5
lassign [halfsize $c7] h7 v7
set vs [expr {max($v5, $v7) + 0.5}]
set ys [expr {$y - $vs}]
foreach {s gate} {-1 ctrl 1 sink_ref} {
    set x7 [expr {$s * ($h7 + 0.3)}]
    set x5 [expr {$s * (2 * $h7 + 0.9 + $h5)}]
    place $c7 $x7 $ys
    place $c5 $x5 $ys
    fingers $x7 $ys $nf7 $l7 0 -0.45
    fingers $x5 $ys $nf5 $l5 0 0.45
    set cols5 [columns $x5 $nf5 $l5]
    set cols7 [columns $x7 $nf7 $l7]
    bus $s in [expr {$ys + 0.45}] [lindex $cols5 1] [lindex $cols5 end-1]
    set inner [expr {$x7 - $s * ($h7 - 0.46)}]
    bus $s vss $ys $inner [expr {$x5 + $s * ($h5 - 0.46)}]
    foreach edge [list $inner [expr {$x7 + $s * ($h7 - 0.46)}] [expr {$x5 - $s * ($h5 - 0.46)}] [expr {$x5 + $s * ($h5 - 0.46)}]] {
        via 1 $edge $ys 3
    }
    set yg5 [expr {$ys + [gatey $wf5]}]
    gatevia $x5 $yg5 $l5
    hwire m3 $yg5 [lindex $cols5 0] [lindex $cols5 end]
    label_at $gate m3 $x5 $yg5
    gatevia $x7 [expr {$ys - [gatey $wf7]}] $l7
    set ystep($s) [expr {$ys - 0.45}]
    set xstep($s) [lindex $cols7 [expr {$s < 0 ? "end-1" : 1}]]
    hwire m3 $ystep($s) [lindex $cols7 1] [lindex $cols7 end-1]
    set xg7($s) $x7
    set out5($s) [expr {$x5 + $s * $h5}]
}
set ylr [expr {$ys - [gatey $wf7]}]
bus -1 lr $ylr $xg7(1)
set y [expr {$ys - $vs}]

# ----------------------------------------------------------------------------
# input resistors R4 (in to vss) and R5 (in to the switch M7)
foreach name {r4 r5} {
    lassign [size fcg $name] w l
    set n [expr {2 * int(ceil($l / (2.0 * $segment)))}]
    set piece($name) [list $w [ongrid [expr {double($l) / $n}]] $n]
}
set tallest [expr {max([lindex $piece(r4) 1], [lindex $piece(r5) 1])}]
set head [expr {$y - $tallest - 1.6}]
foreach s {-1 1} {
    set x [expr {$s * ([span r5] / 2.0 + 0.5)}]
    set ends [stripes r5 $x $head]
    lassign [dict get $ends a] west east
    if {$s > 0} {lassign [list $east $west] west east}
    lead $east $head [expr {$head - 1.0}]
    hwire m3 [expr {$head - 1.0}] $east [expr {$xstep($s) - $s * 0.6}]
    via 3 $xstep($s) [expr {$head - 1.0}]
    via 3 $xstep($s) $ystep($s)
    vwire m4 $xstep($s) $ystep($s) [expr {$head - 1.0}]
    lead $west $head [expr {$head - 1.5}]
    bus $s in [expr {$head - 1.5}] $west
    set x [expr {$s * ([span r5] + 1.5 + [span r4] / 2.0)}]
    set ends [stripes r4 $x $head]
    lassign [dict get $ends a] west east
    if {$s > 0} {lassign [list $east $west] west east}
    lead $east $head [expr {$head - 1.5}]
    lead $west $head [expr {$head - 2.0}]
    bus $s vss [expr {$head - 2.0}] $west
    set edgein($s) [expr {$s * ([span r5] + [span r4] + 2.1)}]
}
ring $edgein(-1) [expr {$head - 1.0}] $edgein(1) [expr {$head + $tallest + 1.4}]
set yvss [expr {$head - 2.5}]
bus -1 vss $yvss $edgein(-1)
via 1 $edgein(-1) $yvss 3
vwire m1 $edgein(-1) $yvss [expr {$head - 1.0}] 0.16
set y [expr {$yvss - 1.0}]
set bottom $y


# ----------------------------------------------------------------------------
# capacitors on Metal5 and TopMetal1, over the devices

# a top plate down to its trunk: TopMetal1 tab, TopVia1, a Metal5 island, Via4
proc uplink {s net x y} {
    global tx
    set xt $tx($s,$net)
    rect m6 $x [expr {$y - 0.82}] [expr {$xt + $s * 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$xt - 0.5}] [expr {$y - 1.3}] [expr {$xt + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 0.31}] [expr {$xt + 0.31}] [expr {$y + 0.31}]
    via 4 $xt [expr {$y - 0.9}]
    reach $s $net [expr {$y - 0.9}]
}
# a bottom plate to its trunk on Metal5
proc downlink {s net x y} {
    global tx
    set xt $tx($s,$net)
    rect m5 $x [expr {$y - 0.5}] [expr {$xt + $s * 0.3}] [expr {$y + 0.5}]
    via 4 $xt $y
    reach $s $net $y
}

# degeneration halves on the axis, bottom plates on opposite sources
lassign [size postamp c1] w l
set c1 [cmim $w $l]
set plate [expr {$w / 2.0 + 0.6}]
set ya [expr {$ycaps - $plate}]
set yb [expr {$ya - 2 * $plate - 1.0}]
place $c1 0 $ya
place $c1 0 $yb
uplink -1 sp [expr {-$w / 2.0 + 0.2}] $ya
downlink 1 sn $plate $ya
uplink 1 sn [expr {$w / 2.0 - 0.2}] $yb
downlink -1 sp -$plate $yb

# replica low-pass capacitor over the DC sinks
lassign [size lowpass cf] w l
set cf [cmim $w $l]
set plate [expr {$w / 2.0 + 0.6}]
set ytop [expr {$yb - $w / 2.0 - 0.6 - 3.6}]
set yc [expr {$ytop - $plate}]
place $cf 0 $yc
set xt $tx(1,ref)
rect m6 [expr {$xt - 0.82}] [expr {$yc + $w / 2.0 - 0.2 - 0.1}] [expr {$xt + 0.82}] [expr {$ytop + 2.6}]
rect m5 [expr {$xt - 0.5}] [expr {$ytop + 0.9}] [expr {$xt + 0.5}] [expr {$ytop + 2.7}]
rect via5 [expr {$xt - 0.31}] [expr {$ytop + 1.9 - 0.31}] [expr {$xt + 0.31}] [expr {$ytop + 1.9 + 0.31}]
via 4 $xt [expr {$ytop + 1.1}]
reach 1 ref [expr {$ytop + 1.1}]
downlink 1 vdd $plate [expr {$yc - 2.0}]

# ----------------------------------------------------------------------------
# trunks
foreach s {-1 1} {
    foreach net $trunks($s) {
        if {$net ne "-" && [llength $ty($s,$net)] > 1} {
            vwire m4 $tx($s,$net) [tcl::mathfunc::min {*}$ty($s,$net)] [tcl::mathfunc::max {*}$ty($s,$net)]
        }
    }
}
foreach {s net name} {-1 in in 1 in ref_in -1 outn outn 1 outp outp -1 vss vss} {
    label_at $name m4 $tx($s,$net) [lindex $ty($s,$net) 0]
}

select top cell
gds write $out
quit -noprompt
