set core_w 5.0
set core_l 1.0
set unit_w 2.0
set unit_l 4.0
set pad_w 4.0
set pad_l 0.5
set pad_replica_w 4.2
set pad_replica_l 2.0
set pad_res_w 0.5
set pad_res_l 2.0
set pad_sink_l 2.0
set limit_w 2.0
set limit_l 4.0
set clamp_w 0.42
set clamp_l 1.0
set decouple_w 4.0
set decouple_l 12.0
set bottom_room 6.0
set follower_w 1.0
set follower_l 1.0
set sink_w 2.0
set sink_l 20.0
set replica_w 4.0
set replica_l 1.0
set rf_w 0.42
set rf_l 8.0
set gate_cap 16.0
set shift_cap 38.0

set row_gap 0.5
set well_gap 1.4
set track_pitch 0.8
set capm_clear 1.34

source [file join [file dirname [info script]] common.tcl]
cellname rename (UNNAMED) xo_core

# a pin's via and its metal 2 drop to a metal 1 track; every drop is recorded so
# that each track can be drawn afterwards across all of its drops
proc drop {net x y} {
    global track_y track_ends
    via via1 $x $y
    wire m2 0.26 $x $y $x [dict get $track_y $net]
    via via1 $x [dict get $track_y $net]
    dict lappend track_ends $net $x
}

# outline
# Cxs sets the height. Both capacitors sit over the transistors, and the ring of
# substrate taps runs under their edges.
# the limit's decoupling sits in a strip of its own along the bottom, under Cxs
set height [expr {$shift_cap + 1.0 + $bottom_room}]
set cxs_x [expr {$shift_cap / 2.0 + 0.67}]
set cxs_y [expr {$bottom_room + ($shift_cap + 1.0) / 2.0}]
set shift_edge [expr {$cxs_x + $shift_cap / 2.0 + 0.73}]
set cg_x [expr {$shift_edge + $capm_clear + 0.1 + $gate_cap / 2.0 + 0.93}]
set cg_y [expr {$height - 0.5 - $gate_cap / 2.0}]
set cg_bottom [expr {$cg_y - $gate_cap / 2.0}]

set unit [mos_pins p $unit_w $unit_l]
set pad [mos_pins p $pad_w $pad_l]
set replica [mos_pins p $replica_w $replica_l]
set pad_replica [mos_pins p $pad_replica_w $pad_replica_l]
set pad_res [mos_pins p $pad_res_w $pad_res_l]
set pad_sink [mos_pins n $sink_w $pad_sink_l]
set limit [mos_pins p $limit_w $limit_l]
set clamp [mos_pins n $clamp_w $clamp_l]
set decouple [mos_pins p $decouple_w $decouple_l]
set rf [mos_pins p $rf_w $rf_l]
set sink [mos_pins n $sink_w $sink_l]
set core [mos_pins n $core_w $core_l]
set follower [mos_pins n $follower_w $follower_l]

set pitch [expr {2 * [dict get $unit diff] + $row_gap}]
set x_first [expr {0.7 + max([dict get $unit diff], [dict get $pad diff]) + 0.18}]
set x_last [expr {$x_first + 10 * $pitch}]
set load_right [expr {$x_last + [dict get $unit diff] + 0.18}]
set xo_x [expr {$load_right + 0.6}]
set vdd_x [expr {$xo_x + 0.8}]
set width [expr {max($cg_x + $gate_cap / 2.0 + 0.67, $vdd_x + 0.8)}]

# rows, from the top
set y_rail [expr {$height - 0.865}]
set y_load [expr {$y_rail - [dict get $unit poly] - 0.485}]
set load_bottom [expr {$y_load - $unit_w / 2.0 - 0.5}]
set row_w [expr {max($replica_w, $pad_replica_w)}]
set y_bias [expr {$load_bottom - $well_gap - $row_w / 2.0 - 0.5}]
set bias_top [expr {$y_bias + $row_w / 2.0 + 0.5}]
set y_bias_tap [expr {$y_bias - [dict get $pad_replica poly] - 0.485}]
set bias_bottom [expr {$y_bias_tap - 0.465}]
set track_y {}
set track_ends {}
set y [expr {$bias_bottom - 0.5}]
foreach net {vxb vgx vgr xs xi xg} {
    dict set track_y $net $y
    set y [expr {$y - $track_pitch}]
}

# guard ring
# One substrate tap ring around the core on local interconnect, strapped with
# metal 1; it is vss.
tap_ring $width $height

# load array
# M2's eight units and their diode Mbd share one row with Mbd at the centre, so
# the mirror has a common centroid, and a dummy at each end gives the outer units
# the same neighbours. All conduct from source on the left to drain on the right.
set sd [dict get $unit sd]
set gate [dict get $unit gate]
set track [expr {$unit_w / 4.0}]
set strip [dict get $unit strip]
set roles {dummy unit unit unit unit diode unit unit unit unit dummy}
for {set i 0} {$i < 11} {incr i} {
    set x [expr {$x_first + $i * $pitch}]
    set role [lindex $roles $i]
    device sky130_fd_pr__pfet_01v8 $x $y_load [list w $unit_w l $unit_l guard 0]
    via via1 [expr {$x - $sd}] [expr {$y_load + $track}]
    wire m2 0.26 [expr {$x - $sd}] [expr {$y_load + $track}] [expr {$x - $sd}] $y_rail
    switch $role {
        dummy {
            set side [expr {$i == 0 ? -1 : 1}]
            tie_gate $x $y_load $unit $unit_w $side
            rect m1 [expr {$x + $side * ($strip - 0.1)}] [expr {$y_load + $track - 0.16}] \
                [expr {$x + $side * ($sd + 0.115)}] [expr {$y_load + $unit_w / 2.0}]
            via via1 [expr {$x + $sd}] [expr {$y_load + $track}]
            wire m2 0.26 [expr {$x + $sd}] [expr {$y_load + $track}] [expr {$x + $sd}] $y_rail
        }
        unit {
            via via1 [expr {$x + $sd}] [expr {$y_load - $track}]
        }
        diode {
            tie_gate $x $y_load $unit $unit_w 1
        }
    }
}
wire m1 0.23 [expr {$x_first + $pitch - $strip}] [expr {$y_load + $gate}] \
    [expr {$x_last - $pitch + $strip}] [expr {$y_load + $gate}]
wire m2 0.3 [expr {$x_first + $pitch + $sd - 0.15}] [expr {$y_load - $track}] \
    [expr {$xo_x + 0.15}] [expr {$y_load - $track}]

# load well, its tap and the vdd rail
rect nwell [expr {$x_first - [dict get $unit diff] - 0.18}] $load_bottom $load_right [expr {$height - 0.5}]
tap_line nsc nsd [expr {$x_first - 1.5}] $y_rail [expr {$load_right - 0.6}] $y_rail
wire m2 0.4 [expr {$x_first - 2.2}] $y_rail [expr {$vdd_x + 0.2}] $y_rail
for {set x [expr {$x_first - 1.0}]} {$x < $load_right - 1.0} {set x [expr {$x + 2.0}]} {
    stack $x $y_rail {mcon via1}
}

# pad bias diode Mxd
# It sits below the first dummy in a bridge of the load well, so it needs no tap of its own.
set x_pad $x_first
set pad_sd [dict get $pad sd]
device sky130_fd_pr__pfet_01v8 $x_pad $y_bias [list w $pad_w l $pad_l guard 0]
rect nwell [expr {$x_pad - [dict get $pad diff] - 0.18}] $y_bias \
    [expr {$x_pad + [dict get $pad diff] + 0.18}] [expr {$load_bottom + 0.1}]
tie_gate $x_pad $y_bias $pad $pad_w 1
via via1 [expr {$x_pad - $pad_sd}] $y_bias
wire m2 0.26 [expr {$x_pad - $pad_sd}] $y_bias [expr {$x_pad - $pad_sd}] [expr {$y_load + $track}]
if {abs($x_pad - $pad_sd - ($x_first - $sd)) > 0.001} {
    wire m2 0.26 [expr {$x_pad - $pad_sd}] [expr {$y_load + $track}] [expr {$x_first - $sd}] [expr {$y_load + $track}]
}
drop vxb [expr {$x_pad + $pad_sd}] $y_bias

# pad resistor and its replica
# The replica's two halves and Mxb sit side by side in their own well on vxb.
set pad_replica_sd [dict get $pad_replica sd]
set pad_res_sd [dict get $pad_res sd]
set pad_well_left [expr {$x_pad + [dict get $pad diff] + 0.18 + $well_gap}]
set x_xra [expr {$pad_well_left + 0.48 + [dict get $pad_replica diff]}]
set x_xrb [expr {$x_xra + 2 * [dict get $pad_replica diff] + $row_gap}]
set x_xb [expr {$x_xrb + [dict get $pad_replica diff] + $row_gap + [dict get $pad_res diff]}]
set pad_well_right [expr {$x_xb + [dict get $pad_res diff] + 0.48}]
rect nwell $pad_well_left $bias_bottom $pad_well_right $bias_top
tap_line nsc nsd [expr {$pad_well_left + 0.45}] $y_bias_tap [expr {$pad_well_right - 0.45}] $y_bias_tap
foreach x [list $x_xra $x_xrb] {
    device sky130_fd_pr__pfet_01v8_lvt $x $y_bias [list w $pad_replica_w l $pad_replica_l guard 0]
    tie_gate $x $y_bias $pad_replica $pad_replica_w 1
    drop vxb [expr {$x - $pad_replica_sd}] $y_bias
    drop vgx [expr {$x + $pad_replica_sd}] $y_bias
}
stack [expr {$x_xra - $pad_replica_sd}] $y_bias_tap {mcon via1}
device sky130_fd_pr__pfet_01v8_lvt $x_xb $y_bias [list w $pad_res_w l $pad_res_l guard 0]
drop vxb [expr {$x_xb - $pad_res_sd}] $y_bias
drop xi [expr {$x_xb + $pad_res_sd}] $y_bias
drop vgx $x_xb [expr {$y_bias - [dict get $pad_res gate]}]

# sinks
# Mxs, Mrs and Mfs are stacked in one column with substrate taps between them.
# Their drains rise on the left, clear of the bias row's drops, and their
# sources join on the right and run down to the ring.
set sink_sd [dict get $sink sd]
set sink_gate [dict get $sink gate]
set x_sink [expr {0.9 + 2.4 + [dict get $sink diff]}]
set sink_pitch [expr {2 * [dict get $sink poly] + 1.2}]
set y_top [expr {[dict get $track_y xg] - 0.5 - $sink_gate - 0.115}]
# The pad sink is one reference unit, shorter than the others; its source joins the
# column's source line on metal 1.
set i 0
foreach {net pins length} [list xs $sink $sink_l vgr $sink $sink_l vgx $pad_sink $pad_sink_l] {
    set y [expr {$y_top - $i * $sink_pitch}]
    set own_sd [dict get $pins sd]
    device sky130_fd_pr__nfet_01v8 $x_sink $y [list w $sink_w l $length guard 0]
    set rise [expr {$x_sink - $sink_sd - 0.8 - 0.7 * $i}]
    wire m1 0.23 [expr {$rise - 0.1}] $y [expr {$x_sink - $own_sd}] $y
    drop $net $rise $y
    if {$own_sd != $sink_sd} {
        wire m1 0.23 [expr {$x_sink + $own_sd}] $y [expr {$x_sink + $sink_sd + 0.1}] $y
    }
    via via1 [expr {$x_sink + $sink_sd}] $y
    via via1 $x_sink [expr {$y + $sink_gate}]
    incr i
}
foreach i {0.5 1.5} {
    set y [expr {$y_top - $i * $sink_pitch}]
    tap_line psc psd 0 $y [expr {$x_sink + [dict get $sink diff]}] $y
}
wire m2 0.26 [expr {$x_sink + $sink_sd}] $y_top [expr {$x_sink + $sink_sd}] 0
via via1 [expr {$x_sink + $sink_sd}] 0
wire m2 0.26 $x_sink [expr {$y_top + $sink_gate}] $x_sink 1.0

# rf and its replica
# Mrr, Mrf1 and Mrf2 sit side by side in their own well on xs.
set replica_sd [dict get $replica sd]
set rf_sd [dict get $rf sd]
set rf_well_left [expr {$pad_well_right + $well_gap}]
set x_rr [expr {$rf_well_left + 0.48 + [dict get $replica diff]}]
set x_rf1 [expr {$x_rr + [dict get $replica diff] + $row_gap + [dict get $rf diff]}]
set x_rf2 [expr {$x_rf1 + 2 * [dict get $rf diff] + $row_gap}]
set rf_well_right [expr {$x_rf2 + [dict get $rf diff] + 0.48}]
device sky130_fd_pr__pfet_01v8_lvt $x_rr $y_bias [list w $replica_w l $replica_l guard 0]
device sky130_fd_pr__pfet_01v8_lvt $x_rf1 $y_bias [list w $rf_w l $rf_l guard 0]
device sky130_fd_pr__pfet_01v8_lvt $x_rf2 $y_bias [list w $rf_w l $rf_l guard 0]
rect nwell $rf_well_left $bias_bottom $rf_well_right $bias_top
tap_line nsc nsd [expr {$rf_well_left + 0.45}] $y_bias_tap [expr {$rf_well_right - 0.45}] $y_bias_tap
tie_gate $x_rr $y_bias $replica $replica_w -1
drop vgr [expr {$x_rr - $replica_sd}] $y_bias
wire m1 0.23 [expr {$x_rr + $replica_sd}] $y_bias [expr {$x_rf1 - $rf_sd}] $y_bias
drop xs [expr {$x_rr + $replica_sd}] [expr {$y_bias - 1.0}]
stack [expr {$x_rr + $replica_sd}] $y_bias_tap {mcon via1}
wire m1 0.23 [expr {$x_rf1 + $rf_sd}] $y_bias [expr {$x_rf2 - $rf_sd}] $y_bias
drop vgr $x_rf1 [expr {$y_bias - [dict get $rf gate]}]
drop vgr $x_rf2 [expr {$y_bias - [dict get $rf gate]}]
drop xg [expr {$x_rf2 + $rf_sd}] $y_bias

# gate capacitor Cg
# The bottom plate is xi, whose pad load dwarfs the plate's own capacitance to
# the substrate, and the top plate is M1's gate, screened from the wiring below
# by the bottom plate. Both leave downwards, xi to its pin and the gate to M1.
set plate_clear [expr {$cg_bottom - $capm_clear - 0.5}]
set x_shift [expr {$shift_edge + $capm_clear + 0.4}]
set x_gate [expr {max($x_rf2 + $rf_sd, $x_shift + 1.0, \
    $x_sink + [dict get $sink diff] + 1.5 + [dict get $core diff])}]
device sky130_fd_pr__cap_mim_m3_1 $cg_x $cg_y [list w $gate_cap l $gate_cap]
wire m4 0.6 $x_gate [expr {$cg_bottom + 0.5}] $x_gate [expr {$plate_clear - 0.3}]
stack $x_gate $plate_clear {via2 via3}
rect m3 [expr {$x_gate - 0.3}] [expr {$plate_clear - 0.3}] [expr {$x_gate + 0.3}] [expr {$plate_clear + 0.3}]
set x_tab [expr {$cg_x + $gate_cap / 2.0 - 4.0}]
rect m3 [expr {$x_tab - 0.3}] [expr {$cg_bottom - 0.7}] [expr {$cg_x + $gate_cap / 2.0 + 0.93}] [expr {$cg_bottom - 0.1}]
via via2 $x_tab [expr {$cg_bottom - 0.45}]
wire m2 0.26 $x_tab [expr {$cg_bottom - 0.45}] $x_tab [dict get $track_y xi]
via via1 $x_tab [dict get $track_y xi]
dict lappend track_ends xi $x_tab

# core transistor M1 under the gate plate, with a substrate tap beside it
set core_sd [dict get $core sd]
set core_gate [dict get $core gate]
set y_core [expr {$plate_clear - 1.0 - $core_gate}]
device sky130_fd_pr__nfet_01v8 $x_gate $y_core [list w $core_w l $core_l guard 0]
drop xg $x_gate [expr {$y_core + $core_gate}]
wire m1 0.23 [expr {$x_gate + $core_sd}] $y_core [expr {$xo_x + 0.1}] $y_core
via via1 $xo_x $y_core
# M1's source reaches vss through the sink column's source line, so that the strip
# below M1 stays free for the follower's limit
set y_vss_link [expr {$y_core - [dict get $core poly] - 0.8}]
via via1 [expr {$x_gate - $core_sd}] [expr {$y_core - 1.0}]
wire m2 0.26 [expr {$x_gate - $core_sd}] [expr {$y_core - 1.0}] [expr {$x_gate - $core_sd}] $y_vss_link
via via1 [expr {$x_gate - $core_sd}] $y_vss_link
set x_core_tap [expr {$x_gate - [dict get $core diff] - 0.5}]
tap_line psc psd $x_core_tap [expr {$y_core - $core_w / 2.0 + 0.3}] $x_core_tap [expr {$y_core + $core_w / 2.0 - 0.3}]
via mcon $x_core_tap [expr {$y_core + 1.0}]
rect m1 [expr {$x_core_tap - 0.13}] [expr {$y_core + 0.87}] [expr {$x_gate - $core_sd}] [expr {$y_core + 1.13}]

# shift capacitor Cxs, mirrored so that its bottom-plate strip lies over the left
# side of the ring, where it is strapped down to vss
mirrored_device sky130_fd_pr__cap_mim_m3_1 $cxs_x $cxs_y [list w $shift_cap l $shift_cap]
for {set y [expr {$bottom_room + 2.0}]} {$y < $height - 1.0} {set y [expr {$y + 4.0}]} {
    stack 0 $y {via1 via2}
}
set y_shift [expr {$plate_clear - 0.3}]
wire m4 0.6 [expr {$shift_edge - 1.0}] $y_shift [expr {$x_shift + 0.3}] $y_shift
stack $x_shift $y_shift {via2 via3}
rect m3 [expr {$x_shift - 0.3}] [expr {$y_shift - 0.3}] [expr {$x_shift + 0.3}] [expr {$y_shift + 0.3}]
wire m2 0.26 $x_shift $y_shift $x_shift [dict get $track_y xs]
via via1 $x_shift [dict get $track_y xs]
dict lappend track_ends xs $x_shift

# follower Mf
set follower_sd [dict get $follower sd]
set follower_gate [dict get $follower gate]
set x_follower [expr {$xo_x - 4.0}]
set y_follower [expr {$y_core - $core_w / 2.0 - 3.0}]
device sky130_fd_pr__nfet_01v8 $x_follower $y_follower [list w $follower_w l $follower_l guard 0]
via via1 [expr {$x_follower + $follower_sd}] $y_follower
wire m1 0.23 $x_follower [expr {$y_follower + $follower_gate}] [expr {$xo_x + 0.1}] [expr {$y_follower + $follower_gate}]
via via1 $xo_x [expr {$y_follower + $follower_gate}]
drop xs [expr {$x_follower - $follower_sd}] $y_follower

# follower current limit
# Two pfet units on vbp under the follower, in a well of their own with its tap
# and vdd rail below them; their drains feed the follower's drain.
set limit_sd [dict get $limit sd]
set limit_track [expr {$limit_w / 4.0}]
set y_limit [expr {$y_follower - [dict get $follower poly] - 1.5 - [dict get $limit poly]}]
set y_limit_rail [expr {$y_limit - [dict get $limit poly] - 0.485}]
set x_limit_c [expr {$vdd_x - 1.3 - [dict get $limit diff]}]
set x_limit_b [expr {$x_limit_c - 2 * [dict get $limit diff] - $row_gap}]
set x_limit_a [expr {$x_limit_b - 2 * [dict get $limit diff] - $row_gap}]
rect nwell [expr {$x_limit_a - [dict get $limit diff] - 0.18}] [expr {$y_limit_rail - 0.5}] \
    [expr {$x_limit_c + [dict get $limit diff] + 0.18}] [expr {$y_limit + $limit_w / 2.0 + 0.5}]
tap_line nsc nsd [expr {$x_limit_a - 1.5}] $y_limit_rail [expr {$x_limit_c + 1.5}] $y_limit_rail
wire m2 0.4 [expr {$x_limit_a - 2.2}] $y_limit_rail [expr {$vdd_x + 0.2}] $y_limit_rail
for {set x [expr {$x_limit_a - 1.5}]} {$x < $x_limit_c + 2.0} {set x [expr {$x + 2.0}]} {
    stack $x $y_limit_rail {mcon via1}
}
foreach x [list $x_limit_a $x_limit_b $x_limit_c] {
    device sky130_fd_pr__pfet_01v8 $x $y_limit [list w $limit_w l $limit_l guard 0]
    via via1 [expr {$x - $limit_sd}] [expr {$y_limit - $limit_track}]
    wire m2 0.26 [expr {$x - $limit_sd}] [expr {$y_limit - $limit_track}] [expr {$x - $limit_sd}] $y_limit_rail
    via via1 [expr {$x + $limit_sd}] [expr {$y_limit + $limit_track}]
}
set y_fd [expr {$y_limit + $limit_track}]
wire m2 0.26 [expr {$x_limit_a + $limit_sd - 0.13}] $y_fd [expr {$x_limit_c + $limit_sd + 0.13}] $y_fd
wire m2 0.26 [expr {$x_follower + $follower_sd}] $y_fd [expr {$x_follower + $follower_sd}] $y_follower
set y_gates [expr {$y_limit + [dict get $limit gate]}]
wire m1 0.23 [expr {$x_limit_a - [dict get $limit strip]}] $y_gates [expr {$x_limit_c + [dict get $limit strip]}] $y_gates

# clamp M1r beside the follower, gate and drain on xs, source down to M1's source line
set clamp_sd [dict get $clamp sd]
set x_clamp [expr {$x_follower - $follower_sd - 1.2 - [dict get $clamp diff]}]
device sky130_fd_pr__nfet_01v8 $x_clamp $y_follower [list w $clamp_w l $clamp_l guard 0]
tie_gate $x_clamp $y_follower $clamp $clamp_w 1
wire m1 0.23 [expr {$x_clamp + $clamp_sd}] $y_follower [expr {$x_follower - $follower_sd}] $y_follower
via via1 [expr {$x_clamp - $clamp_sd}] $y_follower
wire m2 0.26 [expr {$x_clamp - $clamp_sd}] $y_follower [expr {$x_clamp - $clamp_sd}] $y_vss_link
via via1 [expr {$x_clamp - $clamp_sd}] $y_vss_link
wire m1 0.23 [expr {$x_sink + $sink_sd - 0.1}] $y_vss_link [expr {$x_clamp - $clamp_sd + 0.1}] $y_vss_link
via via1 [expr {$x_sink + $sink_sd}] $y_vss_link

# vbp enters a strip along the bottom and rises to the limit's gates, with the gate capacitance
# Mcl on the same strip and the strip's tap and vdd rail above them
set decouple_sd [dict get $decouple sd]
set decouple_track [expr {$decouple_w / 4.0}]
set y_strip [expr {1.2 + [dict get $decouple poly]}]
set y_strip_rail [expr {$y_strip + [dict get $decouple poly] + 0.485}]
set x_decouple [expr {$vdd_x - 1.3 - [dict get $decouple diff]}]
set x_riser [expr {$x_limit_a - [dict get $limit diff] - 1.0}]
set x_vbp [expr {$x_riser - 1.5}]
rect nwell [expr {$x_riser - 1.0}] 0.7 \
    [expr {$x_decouple + [dict get $decouple diff] + 1.0}] [expr {$y_strip_rail + 1.0}]
tap_line nsc nsd [expr {$x_riser + 0.6}] $y_strip_rail \
    [expr {$x_decouple + [dict get $decouple diff] - 0.5}] $y_strip_rail
# the rail starts right of the riser
wire m2 0.4 [expr {$x_riser + 0.6}] $y_strip_rail [expr {$vdd_x + 0.2}] $y_strip_rail
for {set x [expr {$x_riser + 1.2}]} {$x < $x_decouple + [dict get $decouple diff]} {set x [expr {$x + 2.0}]} {
    stack $x $y_strip_rail {mcon via1}
}
device sky130_fd_pr__pfet_01v8 $x_decouple $y_strip [list w $decouple_w l $decouple_l guard 0]
foreach side {-1 1} {
    set x [expr {$x_decouple + $side * $decouple_sd}]
    via via1 $x [expr {$y_strip + $decouple_track}]
    wire m2 0.26 $x [expr {$y_strip + $decouple_track}] $x $y_strip_rail
}
via via1 $x_vbp $y_strip
wire m2 0.26 $x_vbp $y_strip $x_vbp [expr {$y_strip + 0.8}]
set y_gate_low [expr {$y_strip - [dict get $decouple gate]}]
wire m1 0.23 [expr {$x_riser - 0.1}] $y_gate_low [expr {$x_decouple - [dict get $decouple strip]}] $y_gate_low
via via1 $x_riser $y_gate_low
wire m1 0.23 [expr {$x_vbp - 0.1}] $y_strip [expr {$x_riser + 0.1}] $y_strip
via via1 $x_riser $y_strip
wire m2 0.26 $x_riser $y_gate_low $x_riser $y_gates
via via1 $x_riser $y_gates
wire m1 0.23 [expr {$x_riser - 0.1}] $y_gates [expr {$x_limit_a - [dict get $limit strip]}] $y_gates

# xo and vdd down the right side
wire m2 0.3 $xo_x [expr {$y_load - $track + 0.15}] $xo_x [expr {$y_follower + $follower_gate - 0.15}]
wire m2 0.3 $vdd_x [expr {$y_rail + 0.2}] $vdd_x $y_strip_rail

# tracks below the bias row
dict for {net ends} $track_ends {
    set y [dict get $track_y $net]
    wire m1 0.23 [expr {[tcl::mathfunc::min {*}$ends] - 0.1}] $y [expr {[tcl::mathfunc::max {*}$ends] + 0.1}] $y
}

# ports
pin vdd m2 [expr {$x_first + $pitch + 1.0}] $y_rail
pin vss m1 [expr {$width / 2.0}] 0
pin xi m3 [expr {$width - 0.3}] [expr {$cg_bottom - 0.4}]
pin xo m2 $xo_x [expr {$y_follower + 2.0}]
pin vbn m2 $x_sink 1.2
pin vbp m2 $x_vbp [expr {$y_strip + 0.6}]
pin vbcore m1 [expr {$x_first + 5 * $pitch}] [expr {$y_load + $gate}]

finish xo_core
