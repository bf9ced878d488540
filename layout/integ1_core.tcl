# sizes, um
set input_res_w 1.41
set input_res_l 22
set input_res_segments 1
set shaping_res_w 5.73
set shaping_res_l 262
set shaping_res_segments 4
set shaping_cap_side 5
set zero_res_w 1.41
set zero_res_l 38
set zero_res_segments 2
set miller_cap_side 25.3
set sense_res_w 0.35
set sense_res_l 540
set sense_res_segments 12
set sense_cap_side 7
set return_res_l 125
set return_res_segments 5
set return_cap_side 10.3
set bias_res_w 0.35
set cascode_res1_l 120
set cascode_res1_segments 4
set cascode_res2_l 125
set cascode_res2_segments 5
set pbias_res_l 190
set pbias_res_segments 5
set ch1_wn 1
set ch1_wp 0.42
set ch2n_wn 4
set ch2n_wp 0.42
set ch2p_wn 0.42
set ch2p_wp 8
set switch_l 0.15

# floorplan
set grid 1.6
set slot_gap 1.5
set track_pitch 1.2

# tracks from the bottom, nearest the nmos row first
# a p net and its n twin that each keep to one half share a row, and the three pairs
# that cross the axis are split by a static net and kept away from the clocks,
# because unequal clock coupling into a pair shows up as residual offset
set tracks {fp/fn rp vss rn sp/sn nref vbn m2 m2b vcm zp/zn x1p/x1n o1p/o1n cms cmo tail
    ctail dref rn1 rn2 rpb lp/ln hp vdd hn xp/xn xpr ib xnr ginp/ginn vbp m1 m1b}
set clocks {{m1 m1b} {m2 m2b}}
set ports {xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss}
set probes {fp fn rp rn sp sn}
set channel_top [expr {([llength $tracks] - 1) * $track_pitch + 0.2}]
foreach entry $tracks {
    foreach net [split $entry /] {set track_row($net) [lsearch $tracks $entry]}
}
set row_a_base [expr {$channel_top + 2.0}]
set row_b_base -3.0
set grid_offset(a) 0.0
set grid_offset(b) [expr {$grid / 2.0}]
set side 1
set drops {}

drc off
snap internal
cellname create integ1_core

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc square {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 with the m1 extension along the pad
proc via1 {x y direction} {
    if {$direction eq "v"} {
        square metal1 $x $y 0.26 0.34
    } else {
        square metal1 $x $y 0.34 0.26
    }
    square via1 $x $y 0.26 0.26
}

# horizontal m2 line through its vias, ending in a via2 at the drop
proc line {y xs drop net} {
    set low [expr {min([tcl::mathfunc::min {*}$xs] - 0.13, $drop - 0.19)}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.13, $drop + 0.19)}]
    rect metal2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
    square via2 $drop $y 0.28 0.28
    square metal3 $drop $y 0.4 0.4
    lappend ::drops [list $net $drop $y]
}

# grid points for count drops, outward from the axis on the current side
proc allocate {row count half_width} {
    set offset [expr {$::side > 0 ? $::grid_offset($row) : -$::grid_offset($row)}]
    set span [expr {($count - 1) * $::grid}]
    set start [expr {$::cursor($row,$::side) + max($half_width, 0.5 + $span / 2.0) - $span / 2.0}]
    set first [expr {ceil(($start - $offset) / $::grid - 1e-6) * $::grid + $offset}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$::side * ($first + $index * $::grid)}]
    }
    set center [expr {$first + $span / 2.0}]
    set ::cursor($row,$::side) [expr {max($center + $half_width, $first + $span + 0.5) + $::slot_gap}]
    return [list [expr {$::side * $center}] $points]
}

# a cell on the axis of a row, its drops symmetric where the grid allows, - a spare
proc allocate_center {row count half_width} {
    set span [expr {($count - 1) * $::grid}]
    set first [expr {-$span / 2.0}]
    set shift [expr {fmod($first - $::grid_offset($row) + 100 * $::grid, $::grid)}]
    if {$shift > 1e-6 && $::grid - $shift > 1e-6} {set first [expr {$first - $shift}]}
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$first + $index * $::grid}]
    }
    set reach [expr {max($half_width, $span / 2.0 + $::grid + 0.5) + $::slot_gap}]
    set ::cursor($row,1) $reach
    set ::cursor($row,-1) $reach
    return [list 0.0 $points]
}

proc place {name x y {orientation ""}} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell $name {*}$orientation child 0 0
}

proc row_center {row half_height} {
    if {$row eq "a"} {
        return [expr {$::row_a_base + $half_height}]
    }
    return [expr {$::row_b_base - $half_height}]
}

# one generator cell of nf fingers with per-contact and per-finger nets
proc mos {name type w l contacts gates body {order ""}} {
    set nf [llength $gates]

    # a whole-number width would make the row spacing below an integer division
    set w [expr {double($w)}]
    set cell integ1_core_$name
    cellname create $cell
    load $cell
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf viagb 100]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    load integ1_core

    # generator geometry
    set effective $l
    if {$nf > 1 && $l < 0.185} {set effective 0.185}
    set half_length [expr {ceil($effective / 2.0 / 0.005 - 1e-6) * 0.005}]
    set pitch [expr {2 * $half_length + 0.29}]
    if {[string match pfet* $type]} {
        set gate_offset 0.32
        set margin 0.3
    } else {
        set gate_offset 0.275
        set margin 0.15
    }
    set gate_y [expr {$w / 2.0 + $gate_offset}]
    set ring_y [expr {$gate_y + 0.51}]
    set ring_x [expr {($nf * $pitch + 0.29) / 2.0 + 0.425}]
    set half_width [expr {$ring_x + $margin}]
    set half_height [expr {$ring_y + $margin}]

    # nets in drop order
    set contact_nets {}
    foreach net $contacts {
        if {[lsearch $contact_nets $net] < 0} {lappend contact_nets $net}
    }
    set gate_nets {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        set net [lindex $gates $finger]
        if {$net eq [lindex $contacts $finger] && $net eq [lindex $contacts [expr {$finger + 1}]]} continue
        if {[lsearch $gate_nets $net] < 0} {lappend gate_nets $net}
    }
    if {$::side < 0 && $order eq ""} {
        set contacts [lreverse $contacts]
        set gates [lreverse $gates]
    }
    set row $::current_row
    if {$order eq ""} {
        set order [concat [lrange $contact_nets 0 0] $gate_nets [lrange $contact_nets 1 end]]
        if {$body ne ""} {lappend order body}
        lassign [allocate $row [llength $order] $half_width] x points
    } else {
        lassign [allocate_center $row [llength $order] $half_width] x points
    }
    set y [row_center $row $half_height]
    place $cell $x $y

    # contact lines
    set rows [llength $contact_nets]
    set shared [expr {$w / $rows < 0.5}]
    foreach net $contact_nets {
        set index [lsearch $contact_nets $net]
        if {$shared} {
            set line_y $y
        } else {
            set line_y [expr {$y - $w / 2.0 + ($index + 0.5) * $w / $rows}]
        }
        set xs {}
        for {set contact 0} {$contact <= $nf} {incr contact} {
            if {[lindex $contacts $contact] ne $net} continue
            set contact_x [expr {$x + ($contact - $nf / 2.0) * $pitch}]
            via1 $contact_x $line_y v
            lappend xs $contact_x
        }
        line $line_y $xs [lindex $points [lsearch $order $net]] $net
    }

    # gate lines, first net on the top contacts, second on the bottom ones
    foreach net $gate_nets sign {1 -1} {
        if {$net eq ""} continue
        set line_y [expr {$y + $sign * $gate_y}]
        set xs {}
        for {set finger 0} {$finger < $nf} {incr finger} {
            if {[lindex $gates $finger] ne $net} continue
            set finger_x [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
            via1 $finger_x $line_y h
            lappend xs $finger_x
        }
        line $line_y $xs [lindex $points [lsearch $order $net]] $net
    }

    # unused gate contacts too small for the m1 area rule
    for {set finger 0} {$finger < $nf} {incr finger} {
        set finger_x [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
        square metal1 $finger_x [expr {$y + $gate_y}] 0.34 0.26
        square metal1 $finger_x [expr {$y - $gate_y}] 0.34 0.26
    }

    # dummies tied to their own diffusion at the outer contact
    for {set finger 0} {$finger < $nf} {incr finger} {
        set net [lindex $gates $finger]
        if {$net ne [lindex $contacts $finger] || $net ne [lindex $contacts [expr {$finger + 1}]]} continue
        set low [expr {$y - $gate_y - 0.115}]
        set high [expr {$y - $w / 2.0 + 0.5 * $w / $rows}]
        if {$finger == 0} {
            set contact_x [expr {$x - $nf / 2.0 * $pitch}]
            rect metal1 [expr {$contact_x - 0.115}] $low [expr {$contact_x + 0.3}] $high
        } else {
            set contact_x [expr {$x + $nf / 2.0 * $pitch}]
            rect metal1 [expr {$contact_x - 0.3}] $low [expr {$contact_x + 0.115}] $high
        }
    }

    # body from the bottom of the guard ring
    if {$body ne ""} {
        set drop [lindex $points [lsearch $order body]]
        set limit [expr {$ring_x - 0.4}]
        set via_x [expr {min(max($drop - $x, -$limit), $limit) + $x}]
        set line_y [expr {$y - $ring_y}]
        via1 $via_x $line_y h
        line $line_y [list $via_x] $drop $body
    }
}

# poly resistor drawn as segments in series
proc resistor {name width length segments net_a net_b} {
    set sizes {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set type sky130_fd_pr__res_high_po_[dict get $sizes $width]
    set segment [expr {double($length) / $segments}]
    set cell integ1_core_$name
    cellname create $cell
    load $cell
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list l $segment nx $segments]]
    load integ1_core

    set pitch [expr {$width + 0.48}]
    set half_width [expr {($segments * $pitch - 0.48) / 2.0 + 0.9}]
    set half_height [expr {$segment / 2.0 + 2.95}]
    lassign [allocate $::current_row 2 $half_width] x points
    set y [row_center $::current_row $half_height]
    place $cell $x $y

    set pad_y [expr {$segment / 2.0 + 1.0}]
    set pad_half [expr {$width / 2.0 - 0.05}]
    set first [expr {$x - $::side * ($segments - 1) / 2.0 * $pitch}]
    set last [expr {$x + $::side * ($segments - 1) / 2.0 * $pitch}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set end [expr {$index % 2 ? 1 : -1}]
        set left [expr {min($first, $last) + $index * $pitch}]
        if {$::side < 0} {set left [expr {max($first, $last) - ($index + 1) * $pitch}]}
        rect metal1 [expr {$left - $pad_half}] [expr {$y + $end * $pad_y - 0.4}] \
            [expr {$left + $pitch + $pad_half}] [expr {$y + $end * $pad_y + 0.4}]
    }
    set end_side [expr {$segments % 2 ? -1 : 1}]
    via1 $first [expr {$y + $pad_y}] v
    line [expr {$y + $pad_y}] [list $first] [lindex $points 0] $net_a
    via1 $last [expr {$y + $end_side * $pad_y}] v
    line [expr {$y + $end_side * $pad_y}] [list $last] [lindex $points 1] $net_b
}

# mim capacitor below the channel, top plate out through m4
proc capacitor {name side top bottom} {
    set cell integ1_core_$name
    cellname create $cell
    load $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    load integ1_core

    # drops counted outward, the plate offset mirrored on the left
    set half_width [expr {$side / 2.0 + 1.2}]
    set half_height [expr {$side / 2.0 + 0.2}]
    lassign [allocate b 2 $half_width] x points
    set outward [expr {$::side * $x}]
    set offset [expr {$::side > 0 ? $::grid_offset(b) : -$::grid_offset(b)}]
    set plate_inner [expr {$outward - $side / 2.0 - 0.73}]
    set top_x [expr {ceil(($plate_inner + 1.0 - $offset) / $::grid - 1e-6) * $::grid + $offset}]
    set bottom_x [expr {$top_x + $::grid}]
    set ::cursor(b,$::side) [expr {max($::cursor(b,$::side), $bottom_x + 0.5 + $::slot_gap)}]
    set top_x [expr {$::side * $top_x}]
    set bottom_x [expr {$::side * $bottom_x}]
    set y [row_center b [expr {$half_height + 1.2}]]
    place $cell $x $y [expr {$::side > 0 ? "" : "h"}]

    set edge [expr {$y + $half_height}]
    set via_y [expr {$edge + 1.7}]
    rect metal4 [expr {$top_x - 0.2}] $y [expr {$top_x + 0.2}] [expr {$via_y + 0.25}]
    square via3 $top_x $via_y 0.32 0.32
    square metal3 $top_x $via_y 0.4 0.5
    lappend ::drops [list $top $top_x $via_y]
    rect metal3 [expr {$bottom_x - 0.2}] [expr {$edge - 0.3}] [expr {$bottom_x + 0.2}] [expr {$edge + 0.2}]
    lappend ::drops [list $bottom $bottom_x [expr {$edge - 0.3}]]
}

# chopper switches in one row, mirrored about the axis, and each net of the kept
# side on one half only
proc chopper {row name keep ap an yp yn ph phb wn wp} {
    set ::current_row $row
    if {$keep eq "a"} {
        set sides {-1 1 -1 1}
    } else {
        set sides {1 -1 -1 1}
    }
    foreach {suffix a y} [list 1 $ap $yp 2 $an $yn 3 $ap $yn 4 $an $yp] \
            gate [list $phb $phb $ph $ph] side $sides {
        set ::side $side
        mos ${name}_p$suffix pfet_01v8 $wp $::switch_l [list $a $y] [list $gate] vdd
    }
    foreach {suffix a y} [list 1 $ap $yp 2 $an $yn 3 $ap $yn 4 $an $yp] \
            gate [list $ph $ph $phb $phb] side $sides {
        set ::side $side
        mos ${name}_n$suffix nfet_01v8_lvt $wn $::switch_l [list $a $y] [list $gate] ""
    }
}

# one device of each half, the p half on the left
proc pair {kind name p n} {
    set ::side -1
    $kind ${name}_p {*}$p
    set ::side 1
    $kind ${name}_n {*}$n
}

load integ1_core

# pmos row above the channel, input pair on the axis
set current_row a
mos input_pair pfet_01v8_lvt 6 1 {tail tail fp tail fn tail fn tail fp tail tail} \
    {tail ginp ginp ginn ginn ginn ginn ginp ginp tail} tail {ginp fp body tail - fn ginn}
chopper a ch1 y xpr xnr ginn ginp m1 m1b $ch1_wn $ch1_wp
pair resistor input [list $input_res_w $input_res_l $input_res_segments xp xpr] \
    [list $input_res_w $input_res_l $input_res_segments xn xnr]
chopper a ch2p a lp ln hp hn m2 m2b $ch2p_wn $ch2p_wp
pair mos load {pfet_01v8 6 1 {lp vdd lp vdd lp} {ib ib ib ib} vdd} \
    {pfet_01v8 6 1 {ln vdd ln vdd ln} {ib ib ib ib} vdd}
pair mos cascode_p {pfet_01v8_lvt 10 3 {o1p hp o1p hp o1p hp o1p} {vbp vbp vbp vbp vbp vbp} vdd} \
    {pfet_01v8_lvt 10 3 {o1n hn o1n hn o1n hn o1n} {vbp vbp vbp vbp vbp vbp} vdd}
pair resistor zero [list $zero_res_w $zero_res_l $zero_res_segments o1p zp] \
    [list $zero_res_w $zero_res_l $zero_res_segments o1n zn]
pair mos output {pfet_01v8 8.8 1 {x1p vdd x1p vdd x1p vdd x1p} {ib ib ib ib ib ib} vdd} \
    {pfet_01v8 8.8 1 {x1n vdd x1n vdd x1n vdd x1n} {ib ib ib ib ib ib} vdd}
pair resistor sense [list $sense_res_w $sense_res_l $sense_res_segments x1p cms] \
    [list $sense_res_w $sense_res_l $sense_res_segments x1n cms]

# tail and cmfb amplifier at the left end, bias at the right end
set side -1
mos tail pfet_01v8 6.5 1 {tail vdd tail vdd tail vdd tail vdd tail} {ib ib ib ib ib ib ib ib} vdd
mos cmfb_tail pfet_01v8 8 1 {ctail vdd ctail} {ib ib} vdd
mos cmfb_pair pfet_01v8_lvt 4 1 {ctail ctail vcm ctail dref ctail ctail} \
    {ctail cms cms cmo cmo ctail} ctail
resistor return $sense_res_w $return_res_l $return_res_segments cms cmo
set side 1
mos bias_diode pfet_01v8 4 1 {ib vdd ib} {ib ib} vdd
mos bias_n_mirror pfet_01v8 3.2 1 {vbn vdd} {ib} vdd
mos bias_p_mirror pfet_01v8 3.2 1 {nref vdd} {ib} vdd
mos bias_p_cascode pfet_01v8_lvt 4 3 {vbp rpb vbp} {vbp vbp} vdd
resistor bias_p $bias_res_w $pbias_res_l $pbias_res_segments vdd rpb
resistor bias_n1 $bias_res_w $cascode_res1_l $cascode_res1_segments rn1 rn2
resistor bias_n2 $bias_res_w $cascode_res2_l $cascode_res2_segments rn2 vss

# nmos row below the channel, the shaping network next to the fold nodes
set current_row b
mos cmfb_sinks nfet_01v8 8.75 2 {vss vss fp vss fn vss fn vss fp vss vss} \
    {vss vcm vcm vcm vcm vcm vcm vcm vcm vss} vss {fp vcm vss body - fn}
pair mos fixed_sink {nfet_01v8 5 4 {fp vss fp} {nref nref} vss} {nfet_01v8 5 4 {fn vss fn} {nref nref} vss}
chopper b ch2n a fp fn rp rn m2 m2b $ch2n_wn $ch2n_wp
pair capacitor shaping_cap [list $shaping_cap_side fp vss] [list $shaping_cap_side fn vss]
pair resistor shaping [list $shaping_res_w $shaping_res_l $shaping_res_segments rp sp] \
    [list $shaping_res_w $shaping_res_l $shaping_res_segments rn sn]
pair mos cascode_n {nfet_01v8 10 2 {o1p sp o1p sp o1p} {vbn vbn vbn vbn} vss} \
    {nfet_01v8 10 2 {o1n sn o1n sn o1n} {vbn vbn vbn vbn} vss}
pair mos output_sink {nfet_01v8 2.25 0.5 {x1p vss x1p} {o1p o1p} vss} \
    {nfet_01v8 2.25 0.5 {x1n vss x1n} {o1n o1n} vss}
pair capacitor miller [list $miller_cap_side zp x1p] [list $miller_cap_side zn x1n]
pair capacitor sense_cap [list $sense_cap_side x1p cms] [list $sense_cap_side x1n cms]

# cmfb diodes and return capacitor at the left end, nmos bias at the right end
set side -1
mos cmfb_diodes nfet_01v8 4 2 {vss vss vcm vss dref vss vss} {vss vcm vcm dref dref vss} vss
capacitor return_cap $return_cap_side cms cmo
set side 1
mos bias_n_diode nfet_01v8 5.33 2 {vbn rn1} {vbn} vss
mos bias_p_pair nfet_01v8 2 4 {vss vss nref vss vbp vss vss} {vss nref nref nref nref vss} vss

# drops and channel tracks
set reach {}
foreach drop $drops {
    lassign $drop net x y
    if {![info exists track_row($net)]} {error "no track for $net"}
    set track_y [expr {$track_row($net) * $track_pitch}]
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $track_y)}] [expr {$x + 0.2}] [expr {max($y, $track_y)}]
    square via3 $x $track_y 0.32 0.32
    square metal3 $x $track_y 0.4 0.5
    square metal4 $x $track_y 0.5 0.4
    dict lappend reach $net $x
}

# clock pairs share one extent, so every crossing drop passes both phases
foreach group $clocks {
    set xs {}
    foreach net $group {lappend xs {*}[dict get $reach $net]}
    foreach net $group {dict set reach $net $xs}
}

foreach net [array names track_row] {
    if {![dict exists $reach $net]} {error "no drop on $net"}
    set xs [dict get $reach $net]
    set low($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high($net) [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $low($net) + 1.0)}]
}
foreach entry $tracks {
    set nets [split $entry /]
    if {[llength $nets] == 2 && $high([lindex $nets 0]) + 0.3 > $low([lindex $nets 1])} {
        error "$entry overlap on their shared track"
    }
}
set port_index 0
foreach net [concat $ports [lsort [array names track_row]]] {
    if {[info exists drawn($net)]} continue
    set drawn($net) 1
    set track_y [expr {$track_row($net) * $track_pitch}]
    rect metal4 $low($net) [expr {$track_y - 0.2}] $high($net) [expr {$track_y + 0.2}]
    if {[lsearch $ports $net] >= 0 || [lsearch $probes $net] >= 0} {
        box values [snapped $low($net)]um [snapped [expr {$track_y - 0.2}]]um \
            [snapped [expr {$low($net) + 0.4}]]um [snapped [expr {$track_y + 0.2}]]um
        label $net c metal4
        if {[lsearch $ports $net] >= 0} {port make [incr port_index]}
    }
}

# output
select top cell
file mkdir build/layout
gds write build/layout/integ1_core.gds
quit -noprompt
