# sizes, as in spice/offset_loop.sp
set bias_finger  {w 2 l 8}
set pair_half    {w 1.5 l 8}
set replica_half {w 4 l 4}
set mirror_half  {w 10 l 1.25}
set copy_part    {w 20 l 1.25 nf 5}
set unit_l   28
set string_l 9.2
set rt_l     31.17
set filter_l 2

# spacing
set cell_gap  0.6
set res_gap   1.0
set cap_gap   2.0
set group_gap 3.0
set track     0.9
set margin    0.8
set tap_w     0.6
set band_gap  2.0
set spine     1.2

source [file join [file dirname [info script]] draw.tcl]

load offset_loop
snap internal
drc off

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set r069 sky130_fd_pr__res_high_po_0p69
set r141 sky130_fd_pr__res_high_po_1p41
set r035 sky130_fd_pr__res_high_po_0p35
set mim  sky130_fd_pr__cap_mim_m3_1

# spine columns, outward from the bands
set left_spine  {tail ibota outp outn s3 s4 s5 s6 s7 s8 s9 dsub qn0 qp0}
set right_spine {vdd int vref mir ctl test testb repn repp t1 t2 snkn snkp vss}

# cell entries: name kind type params nets
# fets take nets {drain gate source} and get every stripe on the low side and the gate on the high side
proc mos {name type size nets {nf 1}} {
    list $name fet $type [list w [dict get $size w] l [dict get $size l] nf $nf guard 0 botc 0] $nets
}
proc dummy {type size supply {nf 1}} {
    mos dummy[incr ::serial] $type $size [list $supply $supply $supply] $nf
}
proc resistor {name type l top bottom} {list $name res $type [res $l] [list $top $bottom]}
proc capacitor {name w nx ny top bottom} {
    list $name cap $::mim [list w $w l $w nx $nx ny $ny] [list $top $bottom]
}
proc gap {width} {list gap $width}
set serial 0

proc ntap {x1 y1 x2 y2 {metal 1}} {
    rect nsd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set inset 0.215
    rect nsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    if {!$metal} return
    rect m1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc ptap_li {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set inset 0.215
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# tap on local interconnect along a row of transistors, under the stubs, with metal only at the supply column
proc inner_tap {well y1 y2} {
    set supply [expr {$well eq "pmos" ? "vdd" : "vss"}]
    set x [spine_x $supply]
    if {$well eq "pmos"} {
        ntap -0.5 $y1 [expr {$x - 1.0}] $y2 0
        ntap [expr {$x - 1.0}] $y1 [expr {$x + 0.5}] $y2
    } else {
        ptap_li -0.5 $y1 [expr {$x - 1.0}] $y2
        tap [expr {$x - 1.0}] $y1 [expr {$x + 0.5}] $y2
    }
    stack $x [expr {($y1 + $y2) / 2}]
    lappend ::spans($supply) [expr {($y1 + $y2) / 2}]
}

# diffusion bottom above the cell's lower edge, with no bottom gate contact
proc bottom_offset {type} {expr {[string match *pfet* $type] ? 0.31 : 0.13}}

# one row of cells between two channels of tracks, returning the bottom of the next band
proc band {y well cells low high} {
    global track margin tap_w cell_gap band_gap terms spans
    # transistor rows get a tap on each side, so that no diffusion lies 15 um from its tap
    set inner [expr {$well in {nmos pmos} ? 1.4 : 0}]
    set low_y [expr {$y + $tap_w + $margin}]
    set row_y [expr {$low_y + [llength $low] * $track + $margin + $inner}]

    # cells
    set x 0
    set top $row_y
    set terms {}
    foreach entry $cells {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry name kind type params nets
        if {$kind eq "fet"} {
            set place_y [expr {$row_y - [bottom_offset $type]}]
        } else {
            set place_y $row_y
        }
        set bbox [device $type $name $x $place_y $params]
        lassign $bbox x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        switch $kind {
            fet {
                lassign $nets drain gate source
                set w [dict get $params w]
                set nf [dict get $params nf]
                set pitch [expr {[dict get $params l] + 0.29}]
                set diff_top [expr {$row_y + $w}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set net [expr {$i % 2 ? $drain : $source}]
                    lappend terms [list $net [expr {$cx + ($i - $nf / 2.0) * $pitch}] $row_y low m1]
                }
                rect m1 $x1 [expr {$diff_top + 0.145}] $x2 [expr {$diff_top + 0.445}]
                lappend terms [list $gate $cx [expr {$diff_top + 0.445}] high m1]
            }
            res {
                lassign $nets upper lower
                lappend terms [list $upper $cx [expr {$y2 - 0.23}] high m1]
                lappend terms [list $lower $cx [expr {$y1 + 0.23}] low m1]
            }
            cap {
                lassign $nets plate base
                rect m3 $x1 $y1 $x2 $y2
                set w [dict get $params w]
                for {set i 0} {$i < [dict get $params nx]} {incr i} {
                    lappend terms [list $plate [expr {$x1 + 0.2 + $i * ($w + 3.06) + $w / 2}] [expr {$y2 - 1.2}] high m4]
                }
                lappend terms [list $base $cx $y1 low m3]
            }
        }
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + ($kind eq "res" ? $::res_gap : ($kind eq "cap" ? $::cap_gap : $cell_gap))}]
    }

    set high_y [expr {$top + $margin + 0.3 + $inner}]
    if {$inner > 0} {
        inner_tap $well [expr {$row_y - 1.2}] [expr {$row_y - 0.6}]
        inner_tap $well [expr {$top + 0.3}] [expr {$top + 0.9}]
    }
    channel $low $low_y low
    channel $high $high_y high
    set top_tap [expr {$high_y + [llength $high] * $track + $margin - 0.45}]

    # substrate or well taps below and above, reaching the supply column
    set supply [expr {$well eq "pmos" ? "vdd" : "vss"}]
    set reach [expr {[spine_x $supply] + 0.5}]
    foreach tap_y [list $y $top_tap] {
        if {$well eq "pmos"} {ntap -0.5 $tap_y $reach [expr {$tap_y + $tap_w}]} else {tap -0.5 $tap_y $reach [expr {$tap_y + $tap_w}]}
        stack [spine_x $supply] [expr {$tap_y + $tap_w / 2}]
        lappend spans($supply) [expr {$tap_y + $tap_w / 2}]
    }
    if {$well eq "pmos"} {rect nwell -0.7 [expr {$y - 0.2}] [expr {$reach + 0.2}] [expr {$top_tap + $tap_w + 0.2}]}
    expr {$top_tap + $tap_w + $band_gap}
}

proc row_width {cells} {
    global widths
    set x 0
    foreach entry $cells {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry name kind type params
        set key [list $type $params]
        if {![info exists widths($key)]} {set widths($key) [lindex [size $type $params] 0]}
        set x [expr {$x + $widths($key) + ($kind eq "res" ? $::res_gap : ($kind eq "cap" ? $::cap_gap : $::cell_gap))}]
    }
    return $x
}

proc spine_x {net} {
    global left_spine right_spine spine band_right
    set index [lsearch -exact $left_spine $net]
    if {$index >= 0} {return [expr {-2.0 - $index * $spine}]}
    set index [lsearch -exact $right_spine $net]
    if {$index >= 0} {return [expr {$band_right + 2.0 + $index * $spine}]}
    return ""
}

# tracks of one channel, each a net or a list of nets whose spans do not overlap
proc channel {tracks base side} {
    global terms track spans
    set index 0
    foreach entry $tracks {
        foreach net $entry {set line($net) [expr {$base + ($index + 0.5) * $track}]}
        incr index
    }
    array set reach {}
    foreach term $terms {
        lassign $term net x edge term_side layer
        if {$term_side ne $side} continue
        if {![info exists line($net)]} {error "no $side track for $net"}
        set y $line($net)
        switch $layer {
            m1 {
                rect m1 [expr {$x - 0.115}] [expr {min($edge, $y) - 0.2}] [expr {$x + 0.115}] [expr {max($edge, $y) + 0.2}]
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                via via1 $x $y 0.13 0.13
            }
            m3 {
                rect m3 [expr {$x - 0.3}] [expr {min($edge, $y) - 0.3}] [expr {$x + 0.3}] [expr {max($edge, $y) + 0.3}]
                via via2 $x $y 0.2 0.2
            }
            m4 {
                rect m4 [expr {$x - 0.3}] [expr {min($edge, $y) - 0.3}] [expr {$x + 0.3}] [expr {max($edge, $y) + 0.3}]
                via via3 $x $y 0.2 0.2
                via m3 $x $y 0.3 0.3
                via via2 $x $y 0.2 0.2
            }
        }
        lappend reach($net) $x
    }
    foreach entry $tracks {
        set spans_here {}
        foreach net $entry {
            if {![info exists reach($net)]} continue
            set xs $reach($net)
            set column [spine_x $net]
            if {$column ne ""} {
                lappend xs $column
                via via2 $column $line($net) 0.2 0.2
                lappend spans($net) $line($net)
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            foreach {a b} $spans_here {
                if {$x1 < $b + 0.3 && $x2 > $a - 0.3} {error "$net overlaps another net on its track"}
            }
            lappend spans_here $x1 $x2
            set y $line($net)
            rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        }
    }
}

# a resistor string as units, upper and lower ends alternating
proc string_units {name type l first last count} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {$i == 0 ? $first : "${name}_$i"}]
        set b [expr {$i == $count - 1 ? $last : "${name}_[expr {$i + 1}]"}]
        if {$i % 2} {lassign [list $b $a] a b}
        lappend units [resistor x${name}_$i $type $l $a $b]
    }
    return $units
}

proc interleave {args} {
    set out {}
    for {set i 0} {$i < [llength [lindex $args 0]]} {incr i} {
        foreach list $args {lappend out [lindex $list $i]}
    }
    return $out
}

# link nets of a string at one end
proc links {name count side} {
    set out {}
    for {set i [expr {$side eq "low" ? 1 : 2}]} {$i < $count} {incr i 2} {lappend out ${name}_$i}
    return $out
}

set bands {}

# bias mirror, three rows of the 30-finger diode around the tail and vref units
foreach row {0 1 2} unit {xb1a xb2 xb1b} nets {{tail ibota vss} {vref ibota vss} {tail ibota vss}} output {tail vref tail} {
    set cells [list [dummy $nfet $bias_finger vss] [mos xb0_$row $nfet $bias_finger {ibota ibota vss} 5] \
        [mos $unit $nfet $bias_finger $nets] [mos xb0_${row}b $nfet $bias_finger {ibota ibota vss} 5] [dummy $nfet $bias_finger vss]]
    lappend bands [list nmos $cells [list vss ibota $output] {ibota vss}]
}

# ota input pair, halves in abba order
set cells [list [dummy $nfet $pair_half vss] [mos xm1a $nfet $pair_half {mir outp tail}] [mos xm2a $nfet $pair_half {int outn tail}] \
    [mos xm2b $nfet $pair_half {int outn tail}] [mos xm1b $nfet $pair_half {mir outp tail}] [dummy $nfet $pair_half vss]]
lappend bands [list nmos $cells {tail mir int vss} {outp outn vss}]

# sink replicas and subtractor in one common-centroid row, then the nmos switches, the inverter and the sink gate capacitors
foreach {name nets} {xrn {repn repn qn0} xn1 {dsub dsub t1} xn2 {repp dsub t2} xrp {repp repp qp0}} {
    set half($name) $nets
}
set cells [list [dummy $nfet $replica_half vss]]
foreach name {xrn xn1 xn2 xrp} {lappend cells [mos ${name}a $nfet $replica_half $half($name)]}
foreach name {xrp xn2 xn1 xrn} {lappend cells [mos ${name}b $nfet $replica_half $half($name)]}
lappend cells [dummy $nfet $replica_half vss] [gap $group_gap]
foreach i {0 1 2 3} {lappend cells [mos xs1n$i $nfet {w 5 l 0.15} {int testb ctl}]}
foreach i {0 1 2 3} {lappend cells [mos xs2n$i $nfet {w 5 l 0.15} {vref test ctl}]}
lappend cells [mos xs3n $nfet {w 1 l 0.15} {int test mir}] [mos xi1 $nfet {w 0.5 l 0.15} {testb test vss}] [gap $group_gap] \
    [capacitor xcfn 17 1 1 snkn vss] [capacitor xcfp 17 1 1 snkp vss]
lappend bands [list nmos $cells {qn0 t1 t2 qp0 repn dsub repp int vref ctl mir testb vss} {repn dsub repp testb test vss snkn snkp}]

# ota mirror and vref diode, halves mirrored about the centre, then the pmos switches and the inverter
set cells [list [dummy $plvt $mirror_half vdd]]
foreach name {xm3a xm4a xm5a xm5b xm4b xm3b} nets {{mir mir s3} {int mir s4} {vref vref s5} {vref vref s5} {int mir s4} {mir mir s3}} {
    lappend cells [mos $name $plvt $mirror_half $nets]
}
lappend cells [dummy $plvt $mirror_half vdd] [gap $group_gap] \
    [mos xs1p $plvt {w 5 l 0.35} {int test ctl} 4] [mos xs2p $plvt {w 5 l 0.35} {vref testb ctl} 4] \
    [mos xs3p $plvt {w 1 l 0.35} {int testb mir}] [gap 1.0] [mos xi2 $pfet {w 1 l 0.15} {testb test vdd}]
lappend bands [list pmos $cells {s3 s4 s5 mir int vref ctl testb vdd} {mir vref test testb vdd}]

# control and reference copies, six parts each, in two rows whose orders make a common centroid
set copy(a) {xm6 {repn ctl s6}}
set copy(b) {xm7 {dsub ctl s7}}
set copy(c) {xm8 {repp vref s8}}
set copy(d) {xm9 {repp vref s9}}
set copy_size [dict remove $copy_part nf]
set part 0
foreach order {abcddcbaabcd dcbaabcddcba} {
    set cells [list [dummy $plvt $copy_size vdd 2]]
    foreach letter [split $order ""] {
        lassign $copy($letter) name nets
        lappend cells [mos ${name}_[incr part] $plvt $copy_size $nets [dict get $copy_part nf]]
    }
    lappend cells [dummy $plvt $copy_size vdd 2]
    lappend bands [list pmos $cells {s6 s7 s8 s9 repn dsub repp vdd} {ctl vref vdd}]
}

# mirror and copy degeneration, the three strings interleaved, the copy pairs mirrored about their centre
set cells [list [resistor rd0 $r069 $unit_l vss vss] [resistor rd1 $r069 $unit_l vss vss]]
lappend cells {*}[interleave [string_units r3 $r069 $unit_l vdd s3 15] [string_units r4 $r069 $unit_l vdd s4 15] [string_units r5 $r069 $unit_l vdd s5 15]]
foreach name {xr6a xr7a xr8a xr9a xr9b xr8b xr7b xr6b} {
    lappend cells [resistor $name $r069 $unit_l vdd s[string index $name 2]]
}
lappend cells [resistor rd2 $r069 $unit_l vss vss] [resistor rd3 $r069 $unit_l vss vss]
lappend bands [list res $cells [list [links r3 15 low] [links r4 15 low] [links r5 15 low] s3 s4 s5 s6 s7 s8 s9 vss] \
    [list vdd [links r3 15 high] [links r4 15 high] [links r5 15 high] vss]]

# replica strings interleaved, the subtractor resistors as four segments each, and the sink gate filters
set cells [list [resistor rd4 $r141 $string_l vss vss]]
lappend cells {*}[interleave [string_units qn $r141 $string_l qn0 vss 12] [string_units qp $r141 $string_l qp0 vss 12]]
lappend cells [resistor rd5 $r141 $string_l vss vss] [gap $group_gap] [resistor rd6 $r141 $rt_l vss vss]
lappend cells {*}[interleave [string_units rt1 $r141 $rt_l t1 vss 4] [string_units rt2 $r141 $rt_l t2 vss 4]]
lappend cells [resistor rd7 $r141 $rt_l vss vss] [gap $group_gap] \
    [resistor xfn $r035 $filter_l repn snkn] [resistor xfp $r035 $filter_l repp snkp]
lappend bands [list res $cells \
    [list [concat [links qn 12 low] [links rt1 4 low]] [concat [links qp 12 low] [links rt2 4 low]] snkn snkp vss] \
    [list qn0 qp0 t1 t2 repn repp vss [concat [links qn 12 high] [links rt1 4 high]] [concat [links qp 12 high] [links rt2 4 high]]]]

# integrator and vref capacitors
set cells [list [capacitor xci 28 3 3 int vdd] [capacitor xcv 20 1 4 vref vdd]]
lappend bands [list cap $cells {vdd} {int vref}]

# the widest band sets the right spine
set band_right 0
foreach entry $bands {set band_right [expr {max($band_right, [row_width [lindex $entry 1]])}]}
array set spans {}
set y 0
foreach entry $bands {set y [band $y {*}$entry]}

# spine columns, labelled, ports in the order of the subcircuit
set ports {outp outn snkp snkn test ibota vdd vss}
foreach net [concat $left_spine $right_spine] {
    if {![info exists spans($net)]} {error "spine net $net has no track"}
    set x [spine_x $net]
    set y1 [tcl::mathfunc::min {*}$spans($net)]
    set y2 [tcl::mathfunc::max {*}$spans($net)]
    rect m3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    pin $net m3 $x $y2 [expr {[lsearch -exact $ports $net] + 1}]
}

gds write build/layout/offset_loop.gds
quit -noprompt
