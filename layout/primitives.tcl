# the cell being drawn, which the generators return to
proc begin {name} {
    set ::drawn_cell $name
    load $name
}

proc finish {path} {
    select top cell
    gds write $path
}

# drawing, in um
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

# odd metals run across, even metals up and down
proc pad {metal x y {long 0.15} {short 0.1}} {
    if {$metal == 1} {
        rect m1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    } elseif {$metal % 2} {
        rect m$metal [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        rect m$metal [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# cuts at the minimum pitch, centred on x y
proc cutarray {layer x y columns rows} {
    for {set i 0} {$i < $columns} {incr i} {
        for {set k 0} {$k < $rows} {incr k} {
            cut $layer [expr {$x + ($i - ($columns - 1) / 2.0) * 0.41}] [expr {$y + ($k - ($rows - 1) / 2.0) * 0.41}]
        }
    }
}

# via stack; the metals in between get pads of the minimum area
proc via {from x y {to 0}} {
    if {!$to} {set to [expr {$from + 1}]}
    for {set metal $from} {$metal <= $to} {incr metal} {
        if {$metal == $from || $metal == $to} {pad $metal $x $y} else {pad $metal $x $y 0.25 0.15}
    }
    for {set metal $from} {$metal < $to} {incr metal} {cut via$metal $x $y}
}

# Metal2 across the gate contacts on either side, so that no notch is left
proc gatevia {x y l} {
    set half [expr {max($l / 2.0 + 0.29, 0.3)}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$y + 0.145}]
    cut via2 $x $y
    pad 3 $x $y
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc ring {x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    sg13g2::subconn_guard_draw
}

proc label_at {name layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

# device cells from the kit's generators, one for each size
proc generate {name generator parameters} {
    if {[cellname list exists $name] eq 0} {
        load $name
        box values 0 0 0 0
        sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters {doports 0}]
        load $::drawn_cell
    }
    return $name
}

# Metal2 on sources and drains reaches only to the straps at +-reach, because
# every drain couples through it to the sources beside. At reach 0 there is none, and
# the fast devices get a single via stack at their strap instead. Contacts (percent of
# the finger) can stop short of the finger ends for the same reason: the Metal1 between
# a drain and its sources is the larger part of their coupling, and the silicided
# ends add well under an ohm at these finger widths.
# Gate contacts on both ends (0), on top (1) or below (-1) only.
proc fet {type wf l nf guard reach {contacts 100} {gates 0}} {
    set contact [expr {$l < 0.42 ? $wf - 0.36 : $wf - 0.15}]
    set cover [expr {$reach > 0 ? min(int(ceil(200 * ($reach - 0.045) / $contact)), $l < 0.42 ? 100 : 80) : 0}]
    generate ${type}_[string map {. p - m} "${wf}_${l}_${nf}_${guard}_${cover}_${contacts}_$gates"] sg13_lv_$type \
        [list w $wf l $l nf $nf guard $guard conn_gates 1 viasrc $cover viadrn $cover diffcov $contacts \
            topc [expr {$gates >= 0}] botc [expr {$gates <= 0}]]
}

proc rsil {w l nx} {
    generate rsil_[string map {. p} "${w}_${l}_$nx"] rsil [list w $w l $l nx $nx guard 0 bar 0]
}

proc cmim {w l} {
    generate cmim_[string map {. p} "${w}_$l"] cap_cmim [list w $w l $l]
}

# half width and half height; a generated guard ring lies 0.46 inside them
proc halfsize {cell} {
    load $cell
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    load $::drawn_cell
    list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]
}

proc size {group key} {upvar #0 $group sizes; dict get $sizes $key}

# finger width, length and fingers
proc fingering {group key} {
    lassign [size $group $key] w l nf
    list [expr {double($w) / $nf}] $l $nf
}

proc gatey {wf} {expr {$wf / 2.0 + 0.22}}

# contact columns of a fet at x, west to east
proc columns {x nf l} {
    set found {}
    for {set i 0} {$i <= $nf} {incr i} {lappend found [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]}
    return $found
}

# a finger up to its Metal3 strap through two stacked pairs of cuts, the second pair
# further along the finger away from the row's middle (dir 1 up, -1 down)
proc stack {x y dir} {
    set low [expr {min($y, $y + $dir * 0.41)}]
    set high [expr {max($y, $y + $dir * 0.41)}]
    rect m1 [expr {$x - 0.155}] [expr {$low - 0.155}] [expr {$x + 0.155}] [expr {$high + 0.155}]
    rect m2 [expr {$x - 0.1}] [expr {$low - 0.16}] [expr {$x + 0.1}] [expr {$high + 0.16}]
    rect m3 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}]
    foreach cy [list $low $high] {
        cut via1 $x $cy
        cut via2 $x $cy
    }
}

# a via from each contact column to the strap of its net, even or odd
proc fingers {x y nf l even odd {from 2} {double 0}} {
    set i 0
    foreach column [columns $x $nf $l] {
        set slot [expr {$i % 2 ? $odd : $even}]
        if {$slot ne "" && $double} {
            stack $column [expr {$y + $slot}] [expr {$slot < 0 ? -1 : 1}]
        } elseif {$slot ne ""} {
            via $from $column [expr {$y + $slot}] 3
        }
        incr i
    }
}

# rsil pieces of equal length, each piece a stripe, from the size lists named
proc pieces {args} {
    global piece
    foreach group $args {
        upvar #0 $group sizes
        foreach {key value} $sizes {
            if {[string match r* $key]} {
                lassign $value w l n
                set piece($group.$key) [list $w [ongrid [expr {double($l) / $n}]] $n]
            }
        }
    }
}

proc span {key {times 1}} {
    global piece
    lassign $piece($key) w l n
    expr {$times * $n * ($w + 0.18) + 0.36}
}

# pieces joined alternately at the far and the near heads, the first stripe west or,
# reversed, east; returns the first and last stripe of each letter's chain
proc chain {x near dir w l order reversed} {
    set n [string length $order]
    set pitch [expr {$w + 0.18}]
    set far [expr {$near + $dir * ($l + 0.4)}]
    set ends {}
    foreach letter [lsort -unique [split $order ""]] {
        set stripes {}
        for {set i 0} {$i < $n} {incr i} {
            if {[string index $order $i] eq $letter} {lappend stripes [expr {$x + ($i - ($n - 1) / 2.0) * $pitch}]}
        }
        if {$reversed} {set stripes [lreverse $stripes]}
        for {set k 0} {$k < [llength $stripes] - 1} {incr k} {
            lassign [lsort -real [lrange $stripes $k [expr {$k + 1}]]] a b
            set y [expr {$k % 2 ? $near : $far}]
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

# Via2 straight onto a resistor head
proc headvia {x y} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    cut via2 $x $y
    pad 3 $x $y
}

# an rsil at x with its near heads at near, running up (1) or down (-1); the far
# head of the last stripe is free when the pieces are odd
proc stripes {key x near {dir 1} {order ""} {reversed 0}} {
    global piece
    lassign $piece($key) w l n
    if {$order eq ""} {set order [string repeat a $n]}
    place [rsil $w $l [string length $order]] $x [expr {$near + $dir * ($l / 2.0 + 0.2)}]
    chain $x $near $dir $w $l $order $reversed
}

proc far {key near {dir 1}} {
    global piece
    expr {$near + $dir * ([lindex $piece($key) 1] + 0.4)}
}

# a head along Metal2 to the strap at y
proc lead {x head y {cuts 2}} {
    vwire m2 $x $head $y
    if {$cuts == 1} {
        via 2 $x $y
        return
    }
    rect m2 [expr {$x - 0.35}] [expr {$y - 0.1}] [expr {$x + 0.35}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.1}] [expr {$x + 0.35}] [expr {$y + 0.1}]
    foreach dx {-0.205 0.205} {cut via2 [expr {$x + $dx}] $y}
}

# a second contact and Via1 (and Via2 if upper) beyond a narrow resistor head at y,
# outward in dir, because the head's single contact is most of its end resistance
proc headrow {x y dir {upper 0}} {
    set yc [expr {$y + $dir * 0.41}]
    rect poly [expr {$x - 0.25}] [expr {$y + $dir * 0.1}] [expr {$x + 0.25}] [expr {$yc + $dir * 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
    rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] [expr {$yc + $dir * 0.155}]
    cut via1 $x $yc
    rect m2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$yc + $dir * 0.16}]
    if {$upper} {
        cut via2 $x $yc
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yc + $dir * 0.15}]
    }
}

# Metal4 trunks: tx(side,net) holds a trunk's x, ty(side,net) the heights that it must reach
proc extend {s net y} {
    global ty
    lappend ty($s,$net) $y
}
proc tap {s net y} {
    global tx
    via 3 $tx($s,$net) $y
    extend $s $net $y
}
# a Metal3 strap of width w onto its trunk through a column of Via3 cuts, moved up (1)
# or down (-1) by half a pitch where a tap at y already has its cut; returns the strap's centre
proc wide {s net y w shift args} {
    global tx
    set xt $tx($s,$net)
    set xs [list {*}$args $xt]
    set yc [expr {$y + $shift * 0.205}]
    hwire m3 $yc [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $w
    set n [expr {int(($w + 0.21) / 0.41 + 1e-6)}]
    set half [expr {($n - 1) * 0.205}]
    rect m4 [expr {$xt - 0.1}] [expr {$yc - $half - 0.15}] [expr {$xt + 0.1}] [expr {$yc + $half + 0.15}]
    for {set k 0} {$k < $n} {incr k} {
        set yk [expr {$yc - $half + $k * 0.41}]
        if {abs($yk - $y) > 0.01 || !$shift && $n % 2} {cut via3 $xt $yk}
    }
    extend $s $net $yc
    return $yc
}

# Metal3 from the points to the trunk, long enough for the minimum area
proc bus {s net y args} {
    global tx
    set xs [list {*}$args $tx($s,$net)]
    set low [tcl::mathfunc::min {*}$xs]
    set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.6)}]
    hwire m3 $y $low $high
    tap $s $net $y
}

# every trunk over the heights that it reaches, widened by {shift width} where listed
proc draw_trunks {widened} {
    global tx ty
    array set wider $widened
    foreach key [array names ty] {
        if {[llength $ty($key)] < 2} continue
        set ends [list [tcl::mathfunc::min {*}$ty($key)] [tcl::mathfunc::max {*}$ty($key)]]
        vwire m4 $tx($key) {*}$ends
        if {[info exists wider($key)]} {
            lassign $wider($key) shift w
            vwire m4 [expr {$tx($key) + $shift}] {*}$ends $w
        }
    }
}

# top plate to its trunk: TopMetal1, TopVia1, a Metal5 island and Via4
proc uplink {s net x y} {
    global tx
    set xt $tx($s,$net)
    rect m6 $x [expr {$y - 0.82}] [expr {$xt + $s * 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$xt - 0.5}] [expr {$y - 1.3}] [expr {$xt + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 0.31}] [expr {$xt + 0.31}] [expr {$y + 0.31}]
    via 4 $xt [expr {$y - 0.9}]
    extend $s $net [expr {$y - 0.9}]
}
# bottom plate to its trunk on Metal5
proc downlink {s net x y} {
    global tx
    set xt $tx($s,$net)
    rect m5 $x [expr {$y - 0.5}] [expr {$xt + $s * 0.3}] [expr {$y + 0.5}]
    via 4 $xt $y
    extend $s $net $y
}

# a point on Metal3 to its trunk: up to Metal4, along it to yl, then across on Metal5
proc link {s net x y yl} {
    global tx
    hwire m3 $y [expr {$x - 0.3}] [expr {$x + 0.3}]
    via 3 $x $y
    vwire m4 $x $y $yl
    via 4 $x $yl
    hwire m5 $yl $x $tx($s,$net)
    via 4 $tx($s,$net) $yl
    extend $s $net $yl
}
