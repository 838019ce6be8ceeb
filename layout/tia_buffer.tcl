# sizes, as in spice/tia_buffer.sp
set pair   {w 100 l 0.15 nf 20}
set tail   {w 396 l 0.3 nf 110}
set term_l 2.26

# drawn split
set pair_parts 2
set tail_parts 2
set dummy_nf   2

# spacing
set part_gap 0.8
set row_gap  0.6
set res_gap  1.0
set tap_w    0.6
set contact  0.5

# the li beyond each contacted span feeds over half a stripe's 0.81 mA into the end of its metal1
set stripe_w 0.5
set edge_w   0.26

# each plate meets its riser along the outer end only, which keeps the metal3 of drain and source apart
set band     1.0

# the ff_hot tail of 7.8 mA may flow in one side, at 1 mA per um of metal
set strap_w  8.0
set half_w   4.0

source [file join [file dirname [info script]] draw.tcl]

load tia_buffer
snap internal
drc off

set nfet sky130_fd_pr__nfet_01v8
set rterm sky130_fd_pr__res_high_po_5p73

# via1 on the generator's stripe metal and a metal2 bar over the part
proc collect {xs y1 y2 x1 x2} {
    foreach x $xs {rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.09}] [expr {$x + 0.13}] [expr {$y2 - 0.09}]}
    rect m2 $x1 $y1 $x2 $y2
    list $y1 $y2
}

# via1 along the whole stripe metal up to a metal2 plate, so neither a finger nor one cut carries a whole stripe
proc plate {xs y1 y2 width} {
    foreach x $xs {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        rect m1 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.09}] [expr {$x + 0.13}] [expr {$y2 - 0.09}]
    }
    set half [expr {max($width, 0.26) / 2}]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + $half}] $y2
    list $y1 $y2
}

proc lower_diff {bbox width} {
    set bottom [expr {[lindex $bbox 1] + 0.44}]
    list $bottom [expr {$bottom + $width}]
}

# vss strap on metal1 and metal2 along the bottom
set vss_top [expr {$strap_w / 2}]

# tail row, two parts with dummies
set tail_params [fet $tail $tail_parts botc 0]
set tail_finger [finger $tail]
set tail_nf [expr {[dict get $tail nf] / $tail_parts}]
set tail_dummy [list w $tail_finger l [dict get $tail l] nf $dummy_nf guard 0 botc 0]
lassign [size $nfet $tail_params] tail_w tail_h
lassign [size $nfet $tail_dummy] tdummy_w tdummy_h
set row_y [expr {$vss_top + 0.5}]
set box(xmt1) [device $nfet xmt1 [expr {-$row_gap / 2 - $tail_w}] $row_y $tail_params]
set box(xmt2) [device $nfet xmt2 [expr {$row_gap / 2}] $row_y $tail_params]
set tail_edge [expr {$row_gap / 2 + $tail_w + $row_gap}]
set box(tdl) [device $nfet tdl [expr {-$tail_edge - $tdummy_w}] $row_y $tail_dummy]
set box(tdr) [device $nfet tdr $tail_edge $row_y $tail_dummy]
foreach name {tdl tdr} {cover $box($name) m1 0}

lassign [diff $box(xmt1) $tail_finger] bottom top
set mid [expr {($bottom + $top) / 2}]
set rail_y1 [expr {$top + 0.6}]
set rail_y2 [expr {$rail_y1 + $half_w}]
foreach name {xmt1 xmt2} {
    set xs [columns $box($name) $tail_nf]
    foreach x [pick $xs 0] {rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $bottom}
    vias1 [pick $xs 1] [expr {$mid + 0.3}] [expr {$top - 0.35}]
}
set tail_x1 [lindex $box(xmt1) 0]
set tail_x2 [lindex $box(xmt2) 2]
gate_bar $box(xmt1) $tail_finger top $tail_x1 $tail_x2
pin vbn m1 0 [expr {$top + 0.275}] 5

# tail strap on metal2 and metal3
rect m2 $tail_x1 [expr {$mid + 0.25}] $tail_x2 $rail_y2
rect m3 $tail_x1 $rail_y1 $tail_x2 $rail_y2
rect via2 [expr {$tail_x1 + 0.3}] [expr {$rail_y1 + 0.3}] [expr {$tail_x2 - 0.3}] [expr {$rail_y2 - 0.3}]

# pair, ABBA with xm1 outside and dummies at both ends
set part_params [fet $pair $pair_parts viasrc 0 viadrn 0]
set pair_finger [finger $pair]
set part_nf [expr {[dict get $pair nf] / $pair_parts}]
set pair_dummy [list w $pair_finger l [dict get $pair l] nf $dummy_nf guard 0]
lassign [size $nfet $part_params] part_w part_h
lassign [size $nfet $pair_dummy] pdummy_w pdummy_h
set pitch [expr {$part_w + $part_gap}]
set y0 [expr {$rail_y2 + 2.5}]
set inp_y [expr {$y0 - 0.6}]
set inn_y [expr {$y0 - 1.5}]
foreach {name cx} [list xm1a [expr {-1.5 * $pitch}] xm2a [expr {-0.5 * $pitch}] xm2b [expr {0.5 * $pitch}] xm1b [expr {1.5 * $pitch}]] {
    set box($name) [device $nfet $name [expr {$cx - $part_w / 2}] $y0 $part_params]
}
set dummy_x [expr {2 * $pitch + 0.6}]
set box(pdl) [device $nfet pdl [expr {-$dummy_x - $pdummy_w}] $y0 $pair_dummy]
set box(pdr) [device $nfet pdr $dummy_x $y0 $pair_dummy]
foreach name {pdl pdr} {cover $box($name) m1}
set pair_top [lindex $box(xm1a) 3]

# sources on the outer stripes of every part, each part's drain current up a riser of its own
foreach name {xm1a xm2a xm2b xm1b} {
    lassign $box($name) x1 y1 x2 y2
    lassign [lower_diff $box($name) $pair_finger] bottom top
    set c [centre $box($name)]
    set xs [columns $box($name) $part_nf]
    set span [expr {$contact * $pair_finger}]
    set sources [pick $xs 0]
    set s1 [expr {$bottom + 0.05}]
    set s2 [expr {$bottom + $span - 0.45}]
    plate [list [lindex $sources 0] [lindex $sources end]] $s1 $s2 $edge_w
    plate [lrange $sources 1 end-1] $s1 $s2 $stripe_w
    set d2 [expr {$top - 0.45}]
    plate [pick $xs 1] [expr {$top - $span + 0.25}] $d2 $stripe_w
    set source($name) [list $s1 [expr {$s1 + $band}]]
    set drain($name) [list [expr {$d2 - $band}] $d2]
    # at l 0.15 the gate contacts alternate between the ends, so both bars are joined by a link on the left
    set link [expr {$x1 - 0.3}]
    gate_bar $box($name) $pair_finger top [expr {$link - 0.15}] $x2
    gate_bar $box($name) $pair_finger bottom [expr {$link - 0.15}] $x2
    rect m1 [expr {$link - 0.15}] [expr {$bottom - 0.405}] [expr {$link + 0.15}] [expr {$top + 0.405}]

    set line [expr {[string match xm1* $name] ? $inp_y : $inn_y}]
    set stub [expr {$c < 0 ? $c + 1.5 : $c - 1.5}]
    rect m1 [expr {$stub - 0.13}] [expr {$line - 0.175}] [expr {$stub + 0.13}] [expr {$bottom - 0.145}]
    rect via1 [expr {$stub - 0.13}] [expr {$line - 0.15}] [expr {$stub + 0.13}] [expr {$line + 0.15}]

    lassign $source($name) s1 s2
    rect via2 [expr {$c - $half_w / 2 + 0.1}] [expr {$s1 + 0.05}] [expr {$c + $half_w / 2 - 0.1}] [expr {$s2 - 0.05}]
    rect m3 [expr {$c - $half_w / 2}] [expr {$rail_y2 - 0.5}] [expr {$c + $half_w / 2}] $s2
    lassign $drain($name) d1 d2
    rect via2 [expr {$c - $half_w / 2 + 0.1}] [expr {$d1 + 0.05}] [expr {$c + $half_w / 2 - 0.1}] [expr {$d2 - 0.05}]
}
set pair_left [lindex $box(xm1a) 0]
set pair_right [lindex $box(xm1b) 2]
rect m2 [expr {$pair_left - 1.0}] [expr {$inp_y - 0.175}] [expr {1.5 * $pitch - 1.3}] [expr {$inp_y + 0.175}]
rect m2 [expr {-0.5 * $pitch + 1.3}] [expr {$inn_y - 0.175}] [expr {$pair_right + 1.0}] [expr {$inn_y + 0.175}]
pin inp m2 [expr {$pair_left - 0.8}] $inp_y 1
pin inn m2 [expr {$pair_right + 0.8}] $inn_y 2

# output buses, outp on metal2 below outn on metal3, so the outp risers end under the outn bus
set outp_y1 [expr {$pair_top + 1.0}]
set outp_y2 [expr {$outp_y1 + $strap_w}]
set outn_y1 [expr {$outp_y2 + 1.0}]
set outn_y2 [expr {$outn_y1 + $strap_w}]

# termination columns outside the pair's risers, outn on the left and outp on the right
set term_params [res $term_l]
lassign [size $rterm $term_params] res_w res_h
set col_x [expr {$pair_right + 2.0 + $strap_w / 2}]
set step [expr {$res_h + $res_gap}]
set col_y [expr {$outp_y1 - $step}]
foreach side {-1 1} net {outn outp} {
    set cx [expr {$side * $col_x}]
    set x1 [expr {$cx - $res_w / 2}]
    set x2 [expr {$cx + $res_w / 2}]
    for {set k 0} {$k < 6} {incr k} {
        set name [expr {$k == 0 || $k == 5 ? "rd$k$net" : "xr[string index $net 3]$k"}]
        set box($name) [device $rterm $name $x1 [expr {$col_y + $k * $step}] $term_params]
    }

    # dummies tied to the ring side
    foreach k {0 5} {
        set name rd$k$net
        tie $box($name) [lindex $box($name) 1] [lindex $box($name) 3]
    }

    # heads joined where neighbours share a net, output at the odd ends, vdd between
    set heads {}
    for {set k 1} {$k <= 4} {incr k} {
        lassign $box(xr[string index $net 3]$k) - ry1 - ry2
        lappend heads [expr {$ry1 + 0.06}] [expr {$ry1 + 2.105}] [expr {$ry2 - 2.105}] [expr {$ry2 - 0.06}]
    }
    set out_heads [list [lrange $heads 0 1] [list [lindex $heads 6] [lindex $heads 9]] [lrange $heads 14 15]]
    set vdd_heads [list [list [lindex $heads 2] [lindex $heads 5]] [list [lindex $heads 10] [lindex $heads 13]]]
    foreach head [concat $out_heads $vdd_heads] {
        lassign $head hy1 hy2
        rect m1 [expr {$x1 + 0.02}] $hy1 [expr {$x2 - 0.02}] $hy2
    }
    set strap_x1 [expr {$cx - $strap_w / 2}]
    set strap_x2 [expr {$cx + $strap_w / 2}]
    foreach head $out_heads {
        lassign $head hy1 hy2
        rect via1 [expr {$x1 + 0.3}] [expr {$hy1 + 0.2}] [expr {$x2 - 0.3}] [expr {$hy2 - 0.2}]
        rect m2 [expr {$x1 + 0.1}] [expr {$hy1 + 0.1}] [expr {$x2 - 0.1}] [expr {$hy2 - 0.1}]
        rect via2 [expr {$x1 + 0.3}] [expr {$hy1 + 0.3}] [expr {$x2 - 0.3}] [expr {$hy2 - 0.3}]
    }
    set bus_y1 [expr {$net eq "outp" ? $outp_y1 : $outn_y1}]
    rect m3 $strap_x1 [expr {min($bus_y1, [lindex $out_heads 0 0])}] $strap_x2 [lindex $out_heads end 1]

    # vdd junctions on metal1 to a metal2 strap outside the column
    set vdd_x1 [expr {$side > 0 ? $strap_x2 + 0.5 : $strap_x1 - 0.5 - $strap_w}]
    set vdd_x2 [expr {$vdd_x1 + $strap_w}]
    foreach head $vdd_heads {
        lassign $head hy1 hy2
        rect m1 [expr {min($x1, $vdd_x1)}] [expr {$hy1 + 0.1}] [expr {max($x2, $vdd_x2)}] [expr {$hy2 - 0.1}]
        rect via1 [expr {$vdd_x1 + 0.3}] [expr {$hy1 + 0.3}] [expr {$vdd_x2 - 0.3}] [expr {$hy2 - 0.3}]
    }
    set vdd_y1($side) [lindex $vdd_heads 0 0]
    set strap_x($side) [list $vdd_x1 $vdd_x2]
}
set top_y1 [expr {[lindex $box(rd5outp) 3] + 1.0}]
set top_y2 [expr {$top_y1 + $strap_w}]
foreach side {-1 1} {
    lassign $strap_x($side) x1 x2
    rect m2 $x1 [expr {$vdd_y1($side) + 0.1}] $x2 $top_y2
}
rect m2 [lindex $strap_x(-1) 0] $top_y1 [lindex $strap_x(1) 1] $top_y2
pin vdd m2 0 [expr {($top_y1 + $top_y2) / 2}] 6

# risers to the buses and the buses to the columns
foreach name {xm1a xm2a xm2b xm1b} {
    set c [centre $box($name)]
    lassign $drain($name) d1 d2
    if {[string match xm1* $name]} {
        rect m3 [expr {$c - $half_w / 2}] $d1 [expr {$c + $half_w / 2}] [expr {$outn_y1 + $half_w}]
    } else {
        rect m3 [expr {$c - $half_w / 2}] $d1 [expr {$c + $half_w / 2}] $outp_y2
        rect via2 [expr {$c - $half_w / 2 + 0.1}] [expr {$outp_y1 + 0.3}] [expr {$c + $half_w / 2 - 0.1}] [expr {$outp_y1 + $half_w - 0.3}]
    }
}
# each bus carries half the tail between its two risers and all of it beyond
set b2 [expr {-0.5 * $pitch - $half_w / 2}]
set b3 [expr {0.5 * $pitch - $half_w / 2}]
set col_edge [expr {$col_x + $strap_w / 2}]
rect m2 $b2 $outp_y1 $b3 [expr {$outp_y1 + $half_w}]
rect m2 $b3 $outp_y1 [expr {$col_x + 0.5}] $outp_y2
rect via2 [expr {$col_x - $strap_w / 2 + 0.3}] [expr {$outp_y1 + 0.3}] [expr {$col_x + 0.2}] [expr {$outp_y2 - 0.3}]
set a1 [expr {-1.5 * $pitch + $half_w / 2}]
rect m3 [expr {-$col_edge}] $outn_y1 $a1 $outn_y2
rect m3 $a1 $outn_y1 [expr {1.5 * $pitch + $half_w / 2}] [expr {$outn_y1 + $half_w}]
pin outp m2 [expr {$col_x - 2.0}] [expr {($outp_y1 + $outp_y2) / 2}] 3
pin outn m3 [expr {-$col_x + 2.0}] [expr {($outn_y1 + $outn_y2) / 2}] 4

# substrate ring, vss strap along its bottom, dummies tied to its sides
set ring_x2 [expr {max([lindex $strap_x(1) 1], [lindex $box(tdr) 2]) + 1.0 + $tap_w}]
set ring_x1 [expr {-$ring_x2}]
set ring_y2 [expr {$top_y2 + 1.0 + $tap_w}]
ring $ring_x1 0 $ring_x2 $ring_y2 $tap_w
rect m1 $ring_x1 0 $ring_x2 $vss_top
rect m2 $ring_x1 0 $ring_x2 $vss_top
rect via1 [expr {$ring_x1 + 0.3}] 0.3 [expr {$ring_x2 - 0.3}] [expr {$vss_top - 0.3}]
set pair_mid [expr {($y0 + $pair_top) / 2}]
rect m1 [expr {$ring_x1 + $tap_w}] [expr {$pair_mid - 0.5}] [lindex $box(pdl) 0] [expr {$pair_mid + 0.5}]
rect m1 [lindex $box(pdr) 2] [expr {$pair_mid - 0.5}] [expr {$ring_x2 - $tap_w}] [expr {$pair_mid + 0.5}]
foreach side {-1 1} {
    foreach k {0 5} {
        lassign $box(rd$k[expr {$side < 0 ? "outn" : "outp"}]) x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        if {$side < 0} {
            rect m1 [expr {$ring_x1 + $tap_w}] [expr {$y - 0.5}] [expr {$x1 + 0.6}] [expr {$y + 0.5}]
        } else {
            rect m1 [expr {$x2 - 0.6}] [expr {$y - 0.5}] [expr {$ring_x2 - $tap_w}] [expr {$y + 0.5}]
        }
    }
}
# taps over the pair, which sits more than 15 um from the ring
set strip_y [expr {$pair_top + 0.3}]
set strip_x [expr {$col_x - $res_w / 2 - 0.6}]
tap -$strip_x $strip_y $strip_x [expr {$strip_y + $tap_w}]
foreach name {pdl pdr} {cover $box($name) m1 [lindex $box($name) 3] $strip_y}
pin vss m1 0 [expr {$vss_top / 2}] 7

gds write build/layout/tia_buffer.gds
quit -noprompt
