# sizes, as in spice/tia_input.sp
set half   {w 50 l 0.15 nf 10}
set tail   {w 252 l 0.5 nf 56}
set diode  {w 9 l 0.5 nf 2}
set sink   {w 20 l 1 nf 2}
set load_l  6.3
set rf_l    24.3
set degen_l 40.4

# drawn split
set tail_parts  4
set diode_parts 2
set degen_parts 4
set dummy_nf    2

# spacing
set pair_gap   0.6
set link_gap   0.7
set channel    2.2
set row_gap    0.6
set res_gap    1.0
set trunk_gap  2.4
set tap_w      0.6
set strap      0.35
set rail_w     2.0

source [file join [file dirname [info script]] draw.tcl]

load tia_input
snap internal
drc off

set nfet sky130_fd_pr__nfet_01v8
set rload sky130_fd_pr__res_high_po_5p73
set rdegen sky130_fd_pr__res_high_po_1p41

# degeneration resistors, four in parallel a side under each sink, a dummy at each end
set degen_params [res $degen_l]
set sink_params [fet $sink 1 botc 0]
lassign [size $nfet $sink_params] sink_w sink_h
lassign [size $rdegen $degen_params] degen_w degen_h
set degen_pitch [expr {$degen_w + $res_gap}]
set sink_cx [expr {$pair_gap / 2 + ($degen_parts * $degen_pitch - $res_gap) / 2}]
set sink_dx [expr {$pair_gap / 2 + $degen_parts * $degen_pitch + $degen_w / 2}]
set y [expr {$tap_w + 1.0}]
foreach side {1 -1} net {n p} {
    for {set i 0} {$i <= $degen_parts} {incr i} {
        set cx [expr {$side * ($pair_gap / 2 + $i * $degen_pitch + $degen_w / 2)}]
        set name [expr {$i < $degen_parts ? "xrs$net$i" : "rsd$net"}]
        set box($name) [device $rdegen $name [expr {$cx - $degen_w / 2}] $y $degen_params]
    }
}
tap [expr {-$sink_dx - $sink_w}] 0 [expr {$sink_dx + $sink_w}] $tap_w
foreach name {rsdp rsdn} {cover $box($name) m1 $tap_w}
foreach net {p n} {
    for {set i 0} {$i < $degen_parts} {incr i} {
        lassign $box(xrs$net$i) x1 y1 x2 y2
        rect m1 [expr {$x1 + 0.1}] $tap_w [expr {$x2 - 0.1}] [expr {$y1 + 1.0}]
    }
    lassign $box(xrs${net}0) ax1 - ax2 top_y
    lassign $box(xrs$net[expr {$degen_parts - 1}]) bx1 - bx2
    set group($net) [list [expr {min($ax1, $bx1) + 0.1}] [expr {max($ax2, $bx2) - 0.1}] $top_y]
    rect m1 [lindex $group($net) 0] [expr {$top_y - 1.0}] [lindex $group($net) 1] [expr {$top_y - 0.1}]
}

# offset sinks
set y [expr {[lindex $box(xrsn0) 3] + 1.6}]
foreach {name cx} [list xmsn $sink_cx xmsp [expr {-$sink_cx}] msdr $sink_dx msdl [expr {-$sink_dx}]] {
    set box($name) [device $nfet $name [expr {$cx - $sink_w / 2}] $y $sink_params]
}
set sink_finger [finger $sink]
foreach name {xmsp xmsn} net {sinkp sinkn} {
    lassign [diff $box($name) $sink_finger] bottom top
    set xs [columns $box($name) [dict get $sink nf]]
    gate_bar $box($name) $sink_finger top
    foreach x [pick $xs 0] {rect m1 [expr {$x - 0.115}] [expr {$bottom - 0.6}] [expr {$x + 0.115}] $bottom}
    lassign $box($name) x1 y1 x2 y2
    rect m1 $x1 [expr {$bottom - 0.6}] $x2 [expr {$bottom - 0.25}]
    lassign $group([string index $name end]) - - ry2
    rect m1 $x1 [expr {$ry2 - 1.0}] $x2 [expr {$bottom - 0.25}]
    pin $net m1 [centre $box($name)] [expr {$bottom - 0.45}]
    set mid [expr {($bottom + $top) / 2}]
    foreach x [pick $xs 1] {
        vias1 [list $x] [expr {$mid + 0.3}] [expr {$top - 0.35}]
        rect m2 [expr {$x - 0.3}] [expr {$mid - 0.6}] [expr {$x + 0.3}] [expr {$top - 0.3}]
        set drain($name) $x
    }
    set sink_mid $mid
}

# tail mirror, diode fingers between the tail parts
set y [expr {[lindex $box(xmsn) 3] + 0.5}]
set strip_b [expr {$y + $tap_w / 2}]
set tail_params [fet $tail $tail_parts botc 0]
set diode_params [fet $diode $diode_parts botc 0]
set tail_finger [finger $tail]
set dummy_params [list w $tail_finger l [dict get $tail l] nf $dummy_nf guard 0 botc 0]
set order {}
for {set i 0} {$i < $tail_parts / 2} {incr i} {
    lappend order tail
    if {$i < $diode_parts / 2} {lappend order diode}
}
lappend order dummy
set row_y [expr {$y + $tap_w + 0.5}]
array set group {tail {} diode {} dummy {}}
foreach side {1 -1} {
    set edge [expr {$pair_gap / 2}]
    foreach kind $order {
        set params [set ${kind}_params]
        lassign [size $nfet $params] width height
        set x [expr {$side > 0 ? $edge : -$edge - $width}]
        set name $kind[llength $group($kind)]$side
        set box($name) [device $nfet $name $x $row_y $params]
        lappend group($kind) $name
        set edge [expr {$edge + $width + $row_gap}]
    }
}
set tail_x1 [expr {-$edge + $row_gap}]
set tail_x2 [expr {$edge - $row_gap}]
tap $tail_x1 $y $tail_x2 [expr {$y + $tap_w}]
foreach name {msdl msdr} resistor {rsdp rsdn} {
    cover $box($name) m1 [expr {[lindex $box($resistor) 3] - 1.0}] $y
}
foreach name $group(dummy) {cover $box($name) m1 $y}

lassign [diff $box([lindex $group(tail) 0]) $tail_finger] bottom top
set mid [expr {($bottom + $top) / 2}]
set rail_y1 [expr {$top + 0.6}]
set rail_y2 [expr {$rail_y1 + $rail_w}]
set gate_x1 [lindex $box([lindex $group(tail) 0]) 0]
set gate_x2 $gate_x1
foreach name [concat $group(tail) $group(diode)] {
    set gate_x1 [expr {min($gate_x1, [lindex $box($name) 0])}]
    set gate_x2 [expr {max($gate_x2, [lindex $box($name) 2])}]
}
gate_bar $box([lindex $group(tail) 0]) $tail_finger top $gate_x1 $gate_x2
pin ibin m1 0 [expr {$top + 0.275}] 9
rect m2 $gate_x1 $rail_y1 $gate_x2 $rail_y2
rect m2 [expr {-$pair_gap / 2}] [expr {$mid + 0.25}] [expr {$pair_gap / 2}] $rail_y2
pin tail m2 0 [expr {($rail_y1 + $rail_y2) / 2}]
foreach name $group(tail) {
    set xs [columns $box($name) [expr {[dict get $tail nf] / $tail_parts}]]
    foreach x [pick $xs 0] {rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom}
    vias1 [pick $xs 1] [expr {$mid + 0.3}] [expr {$top - 0.35}]
    lassign $box($name) x1 y1 x2 y2
    rect m2 $x1 [expr {$mid + 0.25}] $x2 $rail_y2
}
foreach name $group(diode) {
    lassign [columns $box($name) [expr {[dict get $diode nf] / $diode_parts}]] left right
    if {[centre $box($name)] < 0} {lassign [list $right $left] left right}
    rect m1 [expr {$left - 0.115}] $y [expr {$left + 0.115}] $bottom
    vias1 [list $right] [expr {$mid + 0.3}] [expr {$top - 0.35}]
    rect via1 [expr {$right - 0.13}] [expr {$top + 0.145}] [expr {$right + 0.13}] [expr {$top + 0.405}]
    rect m2 [expr {$right - 0.2}] [expr {$mid + 0.25}] [expr {$right + 0.2}] [expr {$top + 0.405}]
}

# input pair, cross-quad with dummies and guard ring
set half_params [fet $half 1 viasrc 0 viadrn 0]
set half_finger [finger $half]
set pair_dummy [list w $half_finger l [dict get $half l] nf $dummy_nf guard 0]
lassign [size $nfet $half_params] half_w half_h
lassign [size $nfet $pair_dummy] pdummy_w pdummy_h
set right [expr {$pair_gap / 2 + $half_w / 2}]
set outer [expr {$pair_gap / 2 + $half_w + $link_gap}]
set ring_x2 [expr {$outer + $pdummy_w + 0.6 + $tap_w}]
set ring_x1 [expr {-$ring_x2}]
set ring_y1 [expr {$rail_y2 + 1.0}]
set y0 [expr {$ring_y1 + $tap_w + 0.6}]
set y1 [expr {$y0 + $half_h + $channel - 2 * $top_ext}]
foreach {name cx y} [list xm2b -$right $y0 xm1b $right $y0 xm1a -$right $y1 xm2a $right $y1] {
    set box($name) [device $nfet $name [expr {$cx - $half_w / 2}] $y $half_params]
}
foreach {name x y} [list pdl0 [expr {-$outer - $pdummy_w}] $y0 pdr0 $outer $y0 pdl1 [expr {-$outer - $pdummy_w}] $y1 pdr1 $outer $y1] {
    set box($name) [device $nfet $name $x $y $pair_dummy]
}
set ring_y2 [expr {[lindex $box(xm1a) 3] + 0.6 + $tap_w}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $tap_w
set output_line(o1n) [expr {$ring_y2 + 0.8}]
set output_line(o1p) [expr {$ring_y2 + 2.0}]

foreach name {xm1a xm2a xm2b xm1b} {
    lassign $box($name) x1 y1 x2 y2
    lassign [diff $box($name) $half_finger] bottom top
    set reach [expr {$strap * $half_finger}]
    set xs [columns $box($name) [dict get $half nf]]
    set source($name) [strap [pick $xs 0] [expr {$bottom + 0.05}] [expr {$bottom + $reach}] $x1 $x2 low]
    # drain metal stops 0.45 below the stripe top, clear of the gate bar
    set drain($name) [strap [pick $xs 1] [expr {$top - $reach - 0.4}] [expr {$top - 0.45}] $x1 $x2 high]
    if {$x1 < 0} {
        set link [expr {$x1 - 0.3}]
    } else {
        set link [expr {$x2 + 0.3}]
    }
    gate_bar $box($name) $half_finger top [expr {min($x1, $link)}] [expr {max($x2, $link)}]
    gate_bar $box($name) $half_finger bottom [expr {min($x1, $link)}] [expr {max($x2, $link)}]
    rect m1 [expr {$link - 0.15}] [expr {$bottom - 0.405}] [expr {$link + 0.15}] [expr {$top + 0.405}]
}

# gate lines in the channel, each side with one short and one long stub
set lower [lindex [diff $box(xm1b) $half_finger] 1]
set upper [lindex [diff $box(xm1a) $half_finger] 0]
set inn_y [expr {$lower + 0.775}]
set inp_y [expr {$upper - 0.775}]
set x_inp [expr {$ring_x1 - 1.4}]
foreach {name x from line} [list xm1a [expr {-$right - 1.0}] $upper $inp_y xm1b [expr {$right - 1.0}] $lower $inp_y \
                                 xm2a [expr {$right + 1.0}] $upper $inn_y xm2b [expr {-$right + 1.0}] $lower $inn_y] {
    set edge [expr {$from > $line ? $from - 0.145 : $from + 0.145}]
    set end [expr {$from > $line ? $line - 0.175 : $line + 0.175}]
    rect m1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $end
    rect via1 [expr {$x - 0.13}] [expr {$line - 0.15}] [expr {$x + 0.13}] [expr {$line + 0.15}]
}
rect m2 $x_inp [expr {$inp_y - 0.175}] [expr {$right - 0.8}] [expr {$inp_y + 0.175}]
rect m2 [expr {-$right + 0.8}] [expr {$inn_y - 0.175}] [expr {-$x_inp}] [expr {$inn_y + 0.175}]

# drains and tail on metal3 over each column
foreach name {xm1a xm2a xm2b xm1b} {
    set c [centre $box($name)]
    set net [expr {[string match xm1* $name] ? "o1n" : "o1p"}]
    set x [expr {$net eq "o1n" ? $c - 1.6 : $c + 1.6}]
    lassign $drain($name) d1 d2
    rect via2 [expr {$x - 0.3}] [expr {$d1 + 0.05}] [expr {$x + 0.3}] [expr {$d2 - 0.05}]
    set line_y $output_line($net)
    rect m3 [expr {$x - 0.4}] $d1 [expr {$x + 0.4}] [expr {$line_y + 0.3}]
    rect via2 [expr {$x - 0.3}] [expr {$line_y - 0.2}] [expr {$x + 0.3}] [expr {$line_y + 0.2}]
    lassign $source($name) s1 s2
    rect via2 [expr {$c - 0.5}] [expr {$s1 + 0.05}] [expr {$c + 0.5}] [expr {$s2 - 0.05}]
}
foreach name {xm1a xm2a} {
    set c [centre $box($name)]
    rect m3 [expr {$c - 0.6}] [expr {$rail_y1 + 0.2}] [expr {$c + 0.6}] [lindex $source($name) 1]
    rect via2 [expr {$c - 0.5}] [expr {$rail_y1 + 0.3}] [expr {$c + 0.5}] [expr {$rail_y2 - 0.3}]
}

# substrate ring to the tail row tap
foreach x [list [expr {$ring_x1 + $tap_w / 2}] [expr {$ring_x2 - $tap_w / 2}]] {
    stack $x [expr {$ring_y1 + $tap_w / 2}]
    stack $x $strip_b
    rect m3 [expr {$x - 0.3}] [expr {$strip_b - 0.3}] [expr {$x + 0.3}] [expr {$ring_y1 + $tap_w / 2 + 0.3}]
}

# loads under the feedback resistors to keep the output riser short
set rf_params [res $rf_l]
set load_params [res $load_l]
lassign [size $rload $rf_params] res_w rf_h
set inner [expr {$res_gap / 2}]
set dummy_x [expr {$inner + $res_w + $trunk_gap}]
set riser [expr {$inner + $res_w + 0.6}]
set strip_c [expr {$ring_y2 + 2.8}]
tap [expr {-$dummy_x - $res_w}] $strip_c [expr {$dummy_x + $res_w}] [expr {$strip_c + $tap_w}]
foreach name {pdl0 pdr0} {cover $box($name) m1 $ring_y1 $strip_c}
set y [expr {$strip_c + $tap_w + 1.4}]
foreach {name x} [list xrdn [expr {-$inner - $res_w}] xrdp $inner rldl [expr {-$dummy_x - $res_w}] rldr $dummy_x] {
    set box($name) [device $rload $name $x $y $load_params]
}
rect m1 [expr {-$inner - $res_w}] [expr {$y - 1.0}] [expr {$inner + $res_w}] [expr {$y + 1.0}]
pin vdd m1 0 $y 10
set y [expr {[lindex $box(xrdn) 3] + $res_gap}]
foreach {name x} [list xrfp [expr {-$inner - $res_w}] xrfn $inner rfdl [expr {-$dummy_x - $res_w}] rfdr $dummy_x] {
    set box($name) [device $rload $name $x $y $rf_params]
}
foreach name {rfdl rfdr} {tie $box($name) $strip_c [expr {[lindex $box($name) 3] - 0.1}]}

set join [expr {([lindex $box(xrdn) 3] + [lindex $box(xrfp) 1]) / 2}]
foreach rf {xrfp xrfn} net {o1n o1p} feedback {fbp fbn} side {-1 1} index {6 5} fb_index {3 4} {
    lassign $box($rf) x1 y1 x2 y2
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 - $res_gap - 1.0}] [expr {$x2 - 0.1}] [expr {$y1 + 1.0}]
    pin $feedback m1 [centre $box($rf)] [expr {$y2 - 1.0}] $fb_index
    set line_y $output_line($net)
    set far [expr {-$side * ($right - 1.6)}]
    set near [expr {$side * $riser}]
    rect m2 [expr {min($far, $near) - 0.4}] [expr {$line_y - 0.4}] [expr {max($far, $near) + 0.4}] [expr {$line_y + 0.4}]
    rect via2 [expr {$near - 0.3}] [expr {$line_y - 0.2}] [expr {$near + 0.3}] [expr {$line_y + 0.2}]
    set via_x [expr {$side * ($inner + $res_w - 0.8)}]
    rect m3 [expr {$near - 0.4}] [expr {$line_y - 0.3}] [expr {$near + 0.4}] [expr {$join + 0.4}]
    rect m3 [expr {min($near, $via_x) - 0.4}] [expr {$join - 0.4}] [expr {max($near, $via_x) + 0.4}] [expr {$join + 0.4}]
    stack $via_x $join
    pin $net m3 $near [expr {$join - 2.0}] $index
}

# inputs to the sinks
foreach net {inp inn} sink {xmsp xmsn} side {-1 1} line [list $inp_y $inn_y] index {1 2} {
    set x [expr {$side * -$x_inp}]
    rect m2 [expr {$x - 0.4}] [expr {$line - 0.4}] [expr {$x + 0.4}] [expr {$line + 0.4}]
    rect via2 [expr {$x - 0.3}] [expr {$line - 0.3}] [expr {$x + 0.3}] [expr {$line + 0.3}]
    rect m3 [expr {$x - 0.4}] [expr {$sink_mid - 0.6}] [expr {$x + 0.4}] [expr {$line + 0.4}]
    set d $drain($sink)
    rect m3 [expr {min($x, $d) - 0.4}] [expr {$sink_mid - 0.6}] [expr {max($x, $d) + 0.4}] [expr {$sink_mid + 0.2}]
    rect via2 [expr {$d - 0.2}] [expr {$sink_mid - 0.5}] [expr {$d + 0.2}] [expr {$sink_mid + 0.1}]
    pin $net m3 $x [expr {$line - 3.0}] $index
}

pin snkp m1 [centre $box(xmsp)] [expr {[lindex [diff $box(xmsp) $sink_finger] 1] + 0.275}] 7
pin snkn m1 [centre $box(xmsn)] [expr {[lindex [diff $box(xmsn) $sink_finger] 1] + 0.275}] 8
pin vss m1 0 [expr {$tap_w / 2}] 11

gds write build/layout/tia_input.gds
quit -noprompt
