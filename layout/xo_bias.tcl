# device sizes of the schematic
set unit_w 2.0          ;# M1 and the K units M2..M9
set unit_l 2.0
set mirror_w 2.0        ;# M10, M11
set mirror_l 4.0
set res_length 118.0    ;# each of R1..R4
set res_segments 4
set res_folds 8
set leg_w 0.42          ;# M12
set leg_l 4.0
set sense_w 2.0         ;# M13
set sense_l 2.0
set hold_w 0.42         ;# M14
set hold_l 1.0
set kick_side 5.0       ;# C1

# spacings
set row_gap 0.8
set well_gap 1.0
set ring_w 0.84

source [file join [file dirname [info script]] common.tcl]
cellname rename (UNNAMED) xo_bias

# the units here tie their gate from the device's centre line, so this replaces the common tie_gate
proc tie_gate {x y pins side} {
    set sd [dict get $pins sd]
    set gate [dict get $pins gate]
    set strip [dict get $pins strip]
    rect m1 [expr {$x + $side * ($strip - 0.1)}] $y \
        [expr {$x + $side * ($sd + 0.115)}] [expr {$y + $gate + 0.115}]
}

# beta multiplier array
# the unit M1 sits at the centre of a 3 x 3 array with the eight K units (M2..M9)
# around it, so both groups share one centroid, and a dummy column closes each row.
# The K units have their body on tail, so the array sits in one p-well over deep
# n-well, tapped to tail. M1's body is vss, so it gets a p-well island of its own
# inside an n-well ring. Every unit keeps well_gap from every n-well edge and
# conducts in the same direction.
set unit [mos_pins n $unit_w $unit_l]
set ax [dict get $unit diff]
set ay [expr {$unit_w / 2.0}]
set sd [dict get $unit sd]
set gate [dict get $unit gate]
set xk [expr {2 * $ax + 2 * $well_gap + $ring_w}]
set xd [expr {$xk + 2 * $ax + $row_gap}]
set yk [expr {2 * $ay + 2 * $well_gap + $ring_w}]
set track [expr {max($ay / 2.0, 0.5)}]
set spine [expr {$xk + $ax + $row_gap / 2.0}]
set tap_x [expr {$xd + $ax + 0.67}]
set tap_y [expr {$yk + [dict get $unit poly] + 0.35}]
set dnw_x [expr {max($tap_x + 0.4, $xd + $ax + $well_gap) + 1.03}]
set dnw_y [expr {max($tap_y + 0.4, $yk + $ay + $well_gap) + 1.03}]

foreach y [list [expr {-$yk}] 0 $yk] {
    foreach x [list [expr {-$xd}] [expr {-$xk}] 0 $xk $xd] {
        device sky130_fd_pr__nfet_01v8 $x $y [list w $unit_w l $unit_l guard 0]
        if {abs($x) == $xd} {
            tie_gate $x $y $unit [expr {$x > 0 ? 1 : -1}]
            via via1 [expr {$x - $sd}] [expr {$y - $track}]
            via via1 [expr {$x + $sd}] [expr {$y - $track}]
        } elseif {$x == 0 && $y == 0} {
            tie_gate $x $y $unit 1
            stack [expr {-$sd}] 0 {via1 via2}
        } else {
            via via1 [expr {$x + $sd}] [expr {$y + $track}]
            via via1 [expr {$x - $sd}] [expr {$y - $track}]
        }
    }
    wire m1 0.23 [expr {-$spine - 0.1}] [expr {$y + $gate}] [expr {$spine + 0.1}] [expr {$y + $gate}]
    wire m2 0.3 [expr {-$tap_x}] [expr {$y + $track}] [expr {$xk + $sd + 0.15}] [expr {$y + $track}]
    wire m2 0.3 [expr {-$xd - $sd - 0.15}] [expr {$y - $track}] $tap_x [expr {$y - $track}]
}

# M1's island, tapped to vss and ringed by n-well tied to vdd
set inner_x [expr {$ax + $well_gap}]
set inner_y [expr {$ay + $well_gap}]
set outer_x [expr {$inner_x + $ring_w}]
set outer_y [expr {$inner_y + $ring_w}]
rect nwell [expr {-$outer_x}] [expr {-$outer_y}] $outer_x [expr {-$inner_y}]
rect nwell [expr {-$outer_x}] $inner_y $outer_x $outer_y
rect nwell [expr {-$outer_x}] [expr {-$inner_y}] [expr {-$inner_x}] $inner_y
rect nwell $inner_x [expr {-$inner_y}] $outer_x $inner_y
set island_tap [expr {-$ax - $well_gap / 2.0}]
tap_line psc psd $island_tap [expr {-$ay + 0.3}] $island_tap [expr {$ay - 0.3}]
via mcon $island_tap 0
rect m1 $island_tap -0.13 [expr {-$sd}] 0.13
set ring_y [expr {($inner_y + $outer_y) / 2.0}]
tap_line nsc nsd -0.6 $ring_y 0.6 $ring_y
stack 0 $ring_y {mcon via1 via2}

# isolated p-well: tail taps, deep n-well and its n-well ring
tap_line psc psd [expr {-$tap_x}] [expr {-$tap_y}] $tap_x [expr {-$tap_y}]
tap_line psc psd [expr {-$tap_x}] $tap_y $tap_x $tap_y
tap_line psc psd [expr {-$tap_x}] [expr {-$tap_y}] [expr {-$tap_x}] $tap_y
tap_line psc psd $tap_x [expr {-$tap_y}] $tap_x $tap_y
stack $tap_x [expr {$yk / 2.0}] {mcon via1}
stack $tap_x [expr {-$yk / 2.0}] {mcon via1}
box values [um [expr {-$dnw_x}]] [um [expr {-$dnw_y}]] [um $dnw_x] [um $dnw_y]
sky130::deep_nwell_draw

# vbn spines join the three gate rows
foreach side {-1 1} {
    wire m1 0.2 [expr {$side * $spine}] [expr {-$yk + $gate}] [expr {$side * $spine}] [expr {$yk + $gate}]
}

# pmos mirror
# M10 (a) and M11 (b) are one finger each, as in the schematic, so the pair sits
# side by side between two dummies at vdd. Two fingers each (a b b a) would make
# them narrower than the pmos units that copy vbp in the other blocks, and drew
# 43 nA less from the supply in rneg at tt.
set mirror_order {a b}
set finger_w [expr {$mirror_w * 2.0 / [llength $mirror_order]}]
set mirror [mos_pins p $finger_w $mirror_l]
set px [dict get $mirror diff]
set psd_x [dict get $mirror sd]
set pgate [dict get $mirror gate]
set pitch [expr {2 * $px + $row_gap}]
set ptrack [expr {$finger_w / 4.0}]
set yp [expr {$dnw_y + 0.03 + 0.185 + 0.3 + [dict get $mirror poly]}]
set rail_y [expr {$yp + [dict get $mirror poly] + 0.3 + 0.185}]
set roles [concat dummy $mirror_order dummy]
set first [expr {-([llength $roles] - 1) / 2.0}]
set drains {}
for {set i 0} {$i < [llength $roles]} {incr i} {
    set role [lindex $roles $i]
    set x [expr {($first + $i) * $pitch}]
    device sky130_fd_pr__pfet_01v8 $x $yp [list w $finger_w l $mirror_l guard 0]
    via via1 [expr {$x - $psd_x}] [expr {$yp + $ptrack}]
    wire m2 0.26 [expr {$x - $psd_x}] [expr {$yp + $ptrack}] [expr {$x - $psd_x}] $rail_y
    switch $role {
        dummy {
            tie_gate $x $yp $mirror [expr {$x > 0 ? 1 : -1}]
            via via1 [expr {$x + $psd_x}] [expr {$yp + $ptrack}]
            wire m2 0.26 [expr {$x + $psd_x}] [expr {$yp + $ptrack}] [expr {$x + $psd_x}] $rail_y
        }
        a {
            via via1 [expr {$x + $psd_x}] [expr {$yp - $ptrack}]
            lappend drains [expr {$x + $psd_x}]
        }
        b {
            tie_gate $x $yp $mirror 1
        }
    }
}
set last_live [expr {-$first - 1}]
set gate_tap [expr {($first + 0.5) * $pitch}]
wire m1 0.23 [expr {$gate_tap - 0.2}] [expr {$yp + $pgate}] \
    [expr {$last_live * $pitch + [dict get $mirror strip]}] [expr {$yp + $pgate}]
via via1 $gate_tap [expr {$yp + $pgate}]
wire m2 0.3 [expr {min([tcl::mathfunc::min {*}$drains], $spine) - 0.15}] [expr {$yp - $ptrack}] \
    [expr {max([tcl::mathfunc::max {*}$drains], $spine) + 0.15}] [expr {$yp - $ptrack}]

# vbp trunk from the K drains to the mirror's gates
set jog_y [expr {$yp - [dict get $mirror poly] - 0.25}]
wire m2 0.3 [expr {-$tap_x}] [expr {-$yk + $track - 0.15}] [expr {-$tap_x}] [expr {$jog_y + 0.15}]
wire m2 0.3 [expr {min(-$tap_x, $gate_tap) - 0.15}] $jog_y [expr {max(-$tap_x, $gate_tap) + 0.15}] $jog_y
wire m2 0.3 $gate_tap [expr {$jog_y - 0.15}] $gate_tap [expr {$yp + $pgate}]

# vbn up to the M10 drains
wire m1 0.2 $spine [expr {$yk + $gate}] $spine $jog_y
via via1 $spine $jog_y
wire m2 0.3 $spine $jog_y $spine [expr {$yp - $ptrack}]

# degeneration resistor
# each of R1..R4 is folded into res_folds matched pieces, all in one row at the
# kit's pitch and joined at alternate ends, with a shorted dummy piece at each end
set piece_l [expr {$res_length / $res_folds}]
set pieces [expr {$res_segments * $res_folds}]
set res_pitch 0.83      ;# the generator's own pitch
set res_top [expr {-$dnw_y - 0.4 - 1.2}]
set res_y [expr {$res_top - $piece_l / 2.0 - 2.08}]
set strap_top [expr {$res_top - 0.6}]
set strap_bottom [expr {2 * $res_y - $strap_top}]
proc piece_x {i} {
    global pieces res_pitch
    return [expr {($i - ($pieces + 1) / 2.0) * $res_pitch}]
}
for {set i 0} {$i <= $pieces + 1} {incr i} {
    device sky130_fd_pr__res_xhigh_po_0p35 [piece_x $i] $res_y [list l $piece_l guard 0]
}
for {set i 1} {$i < $pieces} {incr i} {
    set y [expr {$i % 2 ? $strap_bottom : $strap_top}]
    rect m1 [expr {[piece_x $i] - 0.125}] [expr {$y - 0.2}] [expr {[piece_x [expr {$i + 1}]] + 0.125}] [expr {$y + 0.2}]
}
foreach {dummy live} [list 0 1 [expr {$pieces + 1}] $pieces] {
    rect m1 [expr {[piece_x $dummy] - 0.125}] $strap_bottom [expr {[piece_x $dummy] + 0.125}] $strap_top
    rect m1 [expr {min([piece_x $dummy], [piece_x $live]) - 0.125}] [expr {$strap_top - 0.2}] \
        [expr {max([piece_x $dummy], [piece_x $live]) + 0.125}] [expr {$strap_top + 0.2}]
}

# tail down to the resistor
set tail_end [piece_x $pieces]
wire m2 0.3 $tap_x [expr {$yk - $track + 0.15}] $tap_x [expr {$strap_top - 0.15}]
wire m2 0.3 [expr {$tap_x - 0.15}] $strap_top $tail_end $strap_top
via via1 $tail_end $strap_top

# start-up legs M13 and M12 beside the resistor, on vss
# every device keeps its schematic drain on the right, which is the side that the
# extraction names the drain. M13 extracted the other way round moved rneg at tt
# from 596 to 625 kohm.
set leg [mos_pins n $leg_w $leg_l]
set sense [mos_pins n $sense_w $sense_l]
set legs_x [expr {min([piece_x 0] - 0.175 - 1.2 - [dict get $leg diff], \
    -$tap_x - 0.5 - max([dict get $leg diff], [dict get $sense diff]))}]
set vbn_y [expr {-$dnw_y - 1.0}]
set sense_y [expr {$vbn_y - 0.3 - [dict get $sense poly]}]
set ptap_y [expr {$sense_y - [dict get $sense poly] - 0.45}]
set leg_y [expr {$ptap_y - 0.45 - [dict get $leg poly]}]
device sky130_fd_pr__nfet_01v8 $legs_x $sense_y [list w $sense_w l $sense_l guard 0]
device sky130_fd_pr__nfet_01v8 $legs_x $leg_y [list w $leg_w l $leg_l guard 0]
tap_line psc psd [expr {$legs_x - [dict get $leg diff] + 0.1}] $ptap_y \
    [expr {$legs_x + [dict get $leg diff] - 0.1}] $ptap_y

# start-up pull-up M14, gate and source on vdd
set hold [mos_pins p $hold_w $hold_l]
set hold_x [expr {min($legs_x, $first * $pitch - $px - $row_gap - [dict get $hold diff], \
    -$dnw_x - 1.4 - [dict get $hold sd])}]
device sky130_fd_pr__pfet_01v8_lvt $hold_x $yp [list w $hold_w l $hold_l guard 0]
tie_gate $hold_x $yp $hold -1
set hold_s [expr {$hold_x - [dict get $hold sd]}]
set start_x [expr {$hold_x + [dict get $hold sd]}]
via via1 $hold_s $yp
wire m2 0.26 $hold_s $yp $hold_s $rail_y
via via1 $start_x $yp

# mirror n-well, its tap line and the vdd rail
set well_left [expr {$hold_x - [dict get $hold diff] - 0.6}]
set well_right [expr {max(-$first * $pitch + $px, $dnw_x) + 0.6}]
rect nwell $well_left $dnw_y $well_right [expr {$rail_y + 0.45}]
tap_line nsc nsd [expr {$well_left + 0.4}] $rail_y [expr {$well_right - 0.4}] $rail_y
wire m2 0.4 [expr {$well_left + 0.3}] $rail_y [expr {$well_right - 0.3}] $rail_y
for {set x [expr {$well_left + 1.0}]} {$x < $well_right - 0.8} {set x [expr {$x + 2.0}]} {
    stack $x $rail_y {mcon via1}
}
foreach side {-1 1} {
    set x [expr {$side * ($dnw_x - 0.2)}]
    stack $x [expr {$dnw_y + 0.03}] {mcon via1}
    wire m2 0.26 $x [expr {$dnw_y + 0.03}] $x $rail_y
}

# start-up capacitor C1 over the mirror, bottom plate on vdd
set cap_x [expr {-$kick_side / 2.0}]
set cap_y [expr {$rail_y - 2.0}]
device sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y [list w $kick_side l $kick_side]
wire m3 0.4 0 $ring_y 0 $cap_y
via via2 -0.3 $rail_y
wire m4 0.6 [expr {$cap_x - $kick_side / 2.0 - 0.535}] $cap_y [expr {$start_x - 0.3}] $cap_y
stack $start_x $cap_y {via2 via3}
rect m3 [expr {$start_x - 0.3}] [expr {$cap_y - 0.3}] [expr {$start_x + 0.3}] [expr {$cap_y + 0.3}]

# vbn to the M13 gate
wire m1 0.2 [expr {-$spine}] [expr {-$yk + $gate}] [expr {-$spine}] [expr {$vbn_y - 0.1}]
wire m1 0.2 [expr {-$spine + 0.1}] $vbn_y $legs_x $vbn_y
wire m1 0.23 $legs_x $vbn_y $legs_x [expr {$sense_y + [dict get $sense gate]}]

# start to the M13 drain and the M12 gate
set sense_d [expr {$legs_x + [dict get $sense sd]}]
wire m2 0.3 $start_x [expr {max($cap_y, $yp) + 0.15}] $start_x [expr {$sense_y - 0.15}]
wire m2 0.3 $start_x $sense_y $sense_d $sense_y
wire m2 0.3 $sense_d $sense_y $sense_d [expr {$leg_y + [dict get $leg gate]}]
via via1 $sense_d $sense_y
via via1 $sense_d [expr {$leg_y + [dict get $leg gate]}]

# vbp to the M12 drain
set leg_d [expr {$legs_x + [dict get $leg sd]}]
wire m2 0.3 [expr {-$tap_x}] [expr {-$yk + $track + 0.15}] [expr {-$tap_x}] [expr {$leg_y - 0.15}]
wire m2 0.3 [expr {-$tap_x + 0.15}] $leg_y [expr {$leg_d - 0.15}] $leg_y
via via1 $leg_d $leg_y

# vss from M1 to the resistor, the legs and their tap
set leg_s [expr {$legs_x - [dict get $leg sd]}]
set sense_s [expr {$legs_x - [dict get $sense sd]}]
wire m3 0.4 [expr {-$sd}] 0 [expr {-$sd}] [expr {$strap_top - 0.2}]
wire m3 0.4 [expr {-$sd + 0.2}] $strap_top [expr {$leg_s - 0.2}] $strap_top
wire m3 0.4 $leg_s [expr {$strap_top + 0.2}] $leg_s [expr {$leg_y - 0.2}]
wire m3 0.4 $sense_s [expr {$strap_top + 0.2}] $sense_s [expr {$sense_y - 0.2}]
stack [piece_x 1] $strap_top {via1 via2}
stack $sense_s $sense_y {via1 via2}
stack $leg_s $leg_y {via1 via2}
stack $leg_s $ptap_y {mcon via1 via2}

# ports
pin vdd m2 0 $rail_y
pin vss m3 [expr {-$sd}] [expr {-$yk}]
pin vbn m1 [expr {-$spine}] [expr {-$yk / 2.0}]
pin vbp m2 [expr {-$tap_x}] [expr {-$yk - 2.0}]

finish xo_bias
