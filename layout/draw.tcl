# the generators draw the top poly contacts 0.44 past the diffusion
set top_ext 0.44

proc g {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc pin {name layer x y {index 0}} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index > 0} {port make $index}
}

proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inset 0.215
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc ring {x1 y1 x2 y2 width} {
    tap $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $x1 [expr {$y2 - $width}] $x2 $y2
    tap $x1 $y1 [expr {$x1 + $width}] $y2
    tap [expr {$x2 - $width}] $y1 $x2 $y2
}

# place a generator device with its lower left at x y, return its box
proc device {type name x y params} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    move to [g $x]um [g $y]um
    select cell $name
    set bbox [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bbox
}

proc size {type params} {
    set bbox [device $type probe 0 0 $params]
    select cell probe
    delete
    list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
}

proc fet {size parts args} {
    dict with size {}
    set fingers [expr {$nf / $parts}]
    list w [expr {double($w) / $nf}] l $l nf $fingers guard 0 {*}$args
}

proc finger {size} {dict with size {expr {double($w) / $nf}}}

proc res {l} {list l $l guard 0}

# diffusion rows and contact columns of a placed fet
proc diff {bbox width} {
    set top [expr {[lindex $bbox 3] - $::top_ext}]
    list [expr {$top - $width}] $top
}

proc columns {bbox nf} {
    lassign $bbox x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.29) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x1 + 0.145 + $i * $pitch}]}
    return $xs
}

proc pick {xs parity} {
    set out {}
    foreach x $xs index [lsearch -all $xs *] {
        if {$index % 2 == $parity} {lappend out $x}
    }
    return $out
}

proc vias1 {xs y1 y2} {
    foreach x $xs {rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}
}

proc gate_bar {bbox width side {x1 ""} {x2 ""}} {
    lassign [diff $bbox $width] bottom top
    if {$x1 eq ""} {set x1 [lindex $bbox 0]}
    if {$x2 eq ""} {set x2 [lindex $bbox 2]}
    if {$side eq "top"} {
        rect m1 $x1 [expr {$top + 0.145}] $x2 [expr {$top + 0.405}]
    } else {
        rect m1 $x1 [expr {$bottom - 0.405}] $x2 [expr {$bottom - 0.145}]
    }
}

proc cover {bbox layer {y1 ""} {y2 ""}} {
    lassign $bbox bx1 by1 bx2 by2
    if {$y1 eq ""} {set y1 $by1}
    if {$y2 eq ""} {set y2 $by2}
    rect $layer $bx1 $y1 $bx2 $y2
}

# dummy resistor ends joined along the outer edge
proc tie {bbox y1 y2} {
    lassign $bbox x1 - x2
    if {$x1 < 0} {set x2 [expr {$x1 + 0.6}]} else {set x1 [expr {$x2 - 0.6}]}
    rect m1 $x1 $y1 $x2 $y2
}

proc centre {bbox} {expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}}

# metal on the outer part of each stripe only, and a narrow bar, to keep drain and source metal apart
proc strap {xs y1 y2 x1 x2 end {width 0.23} {cuts 1}} {
    set b1 [expr {$end eq "low" ? $y1 : $y2 - 0.5}]
    set half [expr {0.13 + 0.16 * ($cuts - 1)}]
    foreach x $xs {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        rect m1 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
        rect via1 [expr {$x - $half}] [expr {$b1 + 0.09}] [expr {$x + $half}] [expr {$b1 + 0.41}]
    }
    rect m2 $x1 $b1 $x2 [expr {$b1 + 0.5}]
    list $b1 [expr {$b1 + 0.5}]
}

proc stack {x y} {
    via via1 $x $y 0.15 0.16
    via m2 $x $y 0.25 0.25
    via via2 $x $y 0.2 0.2
    via m3 $x $y 0.3 0.3
}
