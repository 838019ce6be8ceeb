# sizes, as in spice/tia_post.sp
set pair   {w 78 l 0.5 nf 18}
set tail   {w 154.8 l 0.3 nf 43}
set load_l 11.3

# drawn split
set pair_parts 2
set dummy_nf   2

# spacing
set part_gap 0.8
set row_gap  0.6
set tap_w    0.6
set rail_w   2.0
set reach    0.4

# a stripe carries 0.36 mA with the whole ff_hot tail in one side, through two via1 cuts in its bar
set stripe_w 0.4

# the drains stop shorter than the sources, where the li costs no gain
set drain_reach 0.3

source [file join [file dirname [info script]] draw.tcl]

load tia_post
snap internal
drc off

set nfet sky130_fd_pr__nfet_01v8
set rload sky130_fd_pr__res_high_po_5p73

# with the top gate contacts left off, the diffusion starts 0.44 above the box
proc lower_diff {bbox width} {
    set bottom [expr {[lindex $bbox 1] + 0.44}]
    list $bottom [expr {$bottom + $width}]
}

# tail row over the vss strip
set tail_params [fet $tail 1 botc 0]
set tail_finger [finger $tail]
set tail_dummy [list w $tail_finger l [dict get $tail l] nf $dummy_nf guard 0 botc 0]
lassign [size $nfet $tail_params] tail_w tail_h
lassign [size $nfet $tail_dummy] tdummy_w tdummy_h
set row_y [expr {$tap_w + 0.5}]
set box(xmt) [device $nfet xmt [expr {-$tail_w / 2}] $row_y $tail_params]
set tail_edge [expr {$tail_w / 2 + $row_gap}]
set box(tdl) [device $nfet tdl [expr {-$tail_edge - $tdummy_w}] $row_y $tail_dummy]
set box(tdr) [device $nfet tdr $tail_edge $row_y $tail_dummy]
foreach name {tdl tdr} {cover $box($name) m1 0}

lassign [diff $box(xmt) $tail_finger] bottom top
set mid [expr {($bottom + $top) / 2}]
set rail_y1 [expr {$top + 0.6}]
set rail_y2 [expr {$rail_y1 + $rail_w}]
set xs [columns $box(xmt) [dict get $tail nf]]
foreach x [pick $xs 0] {rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $bottom}
vias1 [pick $xs 1] [expr {$mid + 0.3}] [expr {$top - 0.35}]
gate_bar $box(xmt) $tail_finger top
pin vbn m1 0 [expr {$top + 0.275}] 5
lassign $box(xmt) x1 y1 x2 y2
rect m2 $x1 [expr {$mid + 0.25}] $x2 $rail_y2

# pair, ABBA with xm1 outside and dummies at both ends
set part_params [fet $pair $pair_parts topc 0 viasrc 0 viadrn 0]
set pair_finger [finger $pair]
set part_nf [expr {[dict get $pair nf] / $pair_parts}]
set pair_dummy [list w $pair_finger l [dict get $pair l] nf $dummy_nf guard 0 topc 0]
lassign [size $nfet $part_params] part_w part_h
lassign [size $nfet $pair_dummy] pdummy_w pdummy_h
set pitch [expr {$part_w + $part_gap}]
set y0 [expr {$rail_y2 + 2.5}]
set inp_y [expr {$y0 - 0.6}]
set inn_y [expr {$y0 - 1.5}]
foreach {name cx} [list xm1a [expr {-1.5 * $pitch}] xm2a [expr {-0.5 * $pitch}] xm2b [expr {0.5 * $pitch}] xm1b [expr {1.5 * $pitch}]] {
    set box($name) [device $nfet $name [expr {$cx - $part_w / 2}] $y0 $part_params]
}
set dummy_x [expr {2 * $pitch}]
set box(pdl) [device $nfet pdl [expr {-$dummy_x - $pdummy_w}] $y0 $pair_dummy]
set box(pdr) [device $nfet pdr $dummy_x $y0 $pair_dummy]
foreach name {pdl pdr} {cover $box($name) m1}

foreach name {xm1a xm2a xm2b xm1b} {
    lassign $box($name) x1 y1 x2 y2
    lassign [lower_diff $box($name) $pair_finger] bottom top
    set c [centre $box($name)]
    set xs [columns $box($name) $part_nf]
    set parity [expr {$c < 0 ? 0 : 1}]
    set span [expr {$reach * $pair_finger}]
    set source($name) [strap [pick $xs $parity] [expr {$bottom + 0.05}] [expr {$bottom + $span}] $x1 $x2 low $stripe_w 2]
    set drain($name) [strap [pick $xs [expr {1 - $parity}]] [expr {$top - $drain_reach * $pair_finger}] [expr {$top - 0.05}] $x1 $x2 high $stripe_w 2]
    rect m1 $x1 [expr {$bottom - 0.405}] $x2 [expr {$bottom - 0.145}]

    # gate stub down to its line
    set line [expr {[string match xm1* $name] ? $inp_y : $inn_y}]
    set stub [expr {$c < 0 ? $c + 2.0 : $c - 2.0}]
    rect m1 [expr {$stub - 0.13}] [expr {$line - 0.175}] [expr {$stub + 0.13}] [expr {$bottom - 0.145}]
    rect via1 [expr {$stub - 0.13}] [expr {$line - 0.15}] [expr {$stub + 0.13}] [expr {$line + 0.15}]

    # source down to the tail rail
    lassign $source($name) s1 s2
    rect via2 [expr {$c - 1.0}] [expr {$s1 + 0.05}] [expr {$c + 1.0}] [expr {$s1 + 0.45}]
    rect m3 [expr {$c - 1.1}] $s1 [expr {$c + 1.1}] [expr {$s1 + 0.5}]
    rect m3 [expr {$c - 0.6}] [expr {$rail_y1 + 0.2}] [expr {$c + 0.6}] $s2
    rect via2 [expr {$c - 0.5}] [expr {$rail_y1 + 0.3}] [expr {$c + 0.5}] [expr {$rail_y2 - 0.3}]
}
set pair_left [lindex $box(xm1a) 0]
set pair_right [lindex $box(xm1b) 2]
rect m2 [expr {$pair_left - 1.0}] [expr {$inp_y - 0.175}] [expr {1.5 * $pitch - 1.8}] [expr {$inp_y + 0.175}]
rect m2 [expr {-0.5 * $pitch + 1.8}] [expr {$inn_y - 0.175}] [expr {$pair_right + 1.0}] [expr {$inn_y + 0.175}]
pin inp m2 [expr {$pair_left - 0.8}] $inp_y 1
pin inn m2 [expr {$pair_right + 0.8}] $inn_y 2

# loads over their pair parts, outputs joined below them
set load_params [res $load_l]
lassign [size $rload $load_params] res_w res_h
set pair_top [lindex $box(xm1a) 3]
set out_line(o2n) [expr {$pair_top + 1.0}]
set out_line(o2p) [expr {$pair_top + 2.2}]
set res_y [expr {$pair_top + 3.4}]
foreach {name part} {xrn1 xm1a xrp1 xm2a xrp2 xm2b xrn2 xm1b} {
    set c [centre $box($part)]
    set box($name) [device $rload $name [expr {$c - $res_w / 2}] $res_y $load_params]
    set net [expr {[string match xrn* $name] ? "o2n" : "o2p"}]
    lassign $drain($part) d1 d2
    set head [expr {$res_y + 1.05}]
    rect via2 [expr {$c - 1.0}] [expr {$d2 - 0.45}] [expr {$c + 1.0}] [expr {$d2 - 0.05}]
    rect m3 [expr {$c - 1.1}] [expr {$d2 - 0.5}] [expr {$c + 1.1}] $d2
    rect m3 [expr {$c - 0.6}] $d1 [expr {$c + 0.6}] [expr {$head + 0.7}]
    rect via2 [expr {$c - 0.3}] [expr {$out_line($net) - 0.15}] [expr {$c + 0.3}] [expr {$out_line($net) + 0.15}]

    # the whole part current enters its load head, so the head takes cut arrays
    rect via1 [expr {$c - 0.5}] [expr {$head - 0.6}] [expr {$c + 0.5}] [expr {$head + 0.6}]
    rect m2 [expr {$c - 0.6}] [expr {$head - 0.7}] [expr {$c + 0.6}] [expr {$head + 0.7}]
    rect via2 [expr {$c - 0.5}] [expr {$head - 0.6}] [expr {$c + 0.5}] [expr {$head + 0.6}]
}
foreach net {o2n o2p} reach {1.5 0.5} {
    set x [expr {$reach * $pitch + 0.5}]
    rect m2 -$x [expr {$out_line($net) - 0.2}] $x [expr {$out_line($net) + 0.2}]
}
foreach {name cx} [list rdl [expr {-2.5 * $pitch}] rdr [expr {2.5 * $pitch}]] {
    set box($name) [device $rload $name [expr {$cx - $res_w / 2}] $res_y $load_params]
    tie $box($name) $res_y [lindex $box($name) 3]
}
set vdd_y2 [expr {[lindex $box(xrn1) 3] - 0.06}]
rect m1 [lindex $box(xrn1) 0] [expr {$vdd_y2 - 2.04}] [lindex $box(xrn2) 2] $vdd_y2
pin vdd m1 0 [expr {$vdd_y2 - 1.0}] 6
pin outp m3 [centre $box(xm2b)] [expr {$out_line(o2p) + 0.8}] 3
pin outn m3 [centre $box(xm1a)] [expr {$out_line(o2p) + 0.8}] 4

# substrate ring, dummies tied to its sides
set ring_x2 [expr {[lindex $box(rdr) 2] + 1.0 + $tap_w}]
set ring_x1 [expr {-$ring_x2}]
set ring_y2 [expr {[lindex $box(rdr) 3] + 1.0 + $tap_w}]
ring $ring_x1 0 $ring_x2 $ring_y2 $tap_w
set pair_mid [expr {($y0 + $pair_top) / 2}]
set res_mid [expr {$res_y + $res_h / 2}]
rect m1 [expr {$ring_x1 + $tap_w}] [expr {$pair_mid - 0.5}] [lindex $box(pdl) 0] [expr {$pair_mid + 0.5}]
rect m1 [lindex $box(pdr) 2] [expr {$pair_mid - 0.5}] [expr {$ring_x2 - $tap_w}] [expr {$pair_mid + 0.5}]
rect m1 [expr {$ring_x1 + $tap_w}] [expr {$res_mid - 0.5}] [expr {[lindex $box(rdl) 0] + 0.6}] [expr {$res_mid + 0.5}]
rect m1 [expr {[lindex $box(rdr) 2] - 0.6}] [expr {$res_mid - 0.5}] [expr {$ring_x2 - $tap_w}] [expr {$res_mid + 0.5}]
pin vss m1 0 [expr {$tap_w / 2}] 7

gds write build/layout/tia_post.gds
quit -noprompt
