# device sizes of the schematic
set unit_w 2.0              ;# Md1a..d, Md2a and b, Ms1a and b, Ms2a and b, Mgsa..d
set unit_l 4.0
set mirror_w 4.0            ;# Mpf, Mpm
set mirror_l 8.0
set local_w 2.0             ;# Mp2
set local_l 4.0
set feed_w 2.0              ;# Mpb
set feed_l 20.0
set recentre_replica_w 4.0  ;# Mbr
set recentre_replica_l 1.0
set recentre_w 0.42         ;# Mrb
set recentre_l 10.0
set filter_replica_w 4.0    ;# Mgr
set filter_replica_l 1.0
set filter_w 0.42           ;# Mfr
set filter_l 8.0
set couple_side 8.7         ;# Cc
set divide_side 10.5        ;# Cd
set filter_side 30.0        ;# Cf
set hold_side 30.0          ;# Cbc

# how the units of the two ratioed groups are joined, series or parallel
set detector_wiring series
set reference_wiring parallel

# spacings
set row_gap 0.5
set track_pitch 0.7
set spine_pitch 0.7
set capm_clear 1.34
set mim_gap 0.84
set strip 1.66              ;# the generator's bottom-plate strip beside the top plate

source [file join [file dirname [info script]] common.tcl]
cellname rename (UNNAMED) xo_amp_reg

# unit groups: drain net of the first unit, source net of the last, gate, wiring
# and the nodes between units in series
set groups [dict create \
    sink      [list vgf vss vg2 series {g1 g2 g3}] \
    pool      [list vbcore vss vg2 parallel {}] \
    offset    [list vbcore vss vg2 series {s2}] \
    detector  [list vpf vss dg $detector_wiring {d1a d1b d1c}] \
    reference [list vg2 vss vg2 $reference_wiring {r1}]]

# unit array
# All fourteen W 2 L 4 units sit in two rows of seven between dummy columns, and
# every group is placed about the array's centre: the reference's two units in
# the middle column with the detector's four on either side of them, the pool
# and the offset on opposite diagonals, and the replica sink at the ends. A
# group's units are numbered along row 0 and then row 1, which is their order
# in a series chain.
set array_rows {
    {dummy sink pool detector reference detector offset sink dummy}
    {dummy sink offset detector reference detector pool sink dummy}
}
set counts {}
foreach row $array_rows {
    foreach group $row {
        dict incr counts $group
    }
}
set seen {}
set unit_nets {}
foreach row $array_rows {
    set nets_of_row {}
    foreach group $row {
        if {$group eq "dummy"} {
            lappend nets_of_row {vss vss vss}
            continue
        }
        lassign [dict get $groups $group] top bottom gate wiring nodes
        set k [expr {[dict exists $seen $group] ? [dict get $seen $group] : 0}]
        dict set seen $group [expr {$k + 1}]
        set last [expr {[dict get $counts $group] - 1}]
        if {$wiring eq "series"} {
            set drain [expr {$k == 0 ? $top : [lindex $nodes [expr {$k - 1}]]}]
            set source [expr {$k == $last ? $bottom : [lindex $nodes $k]}]
        } else {
            set drain $top
            set source $bottom
        }
        lappend nets_of_row [list $drain $source $gate]
    }
    lappend unit_nets $nets_of_row
}

# channel nets
# Channel A lies between the pmos row above it (half au) and the replica row
# below it (half al), channel B between the two array rows (halves bu and bl).
# Each half has one metal 1 track a net, and each pin drops to it on metal 2,
# so that drops from the two sides of a channel never meet.
set half_nets [dict create \
    au {vpf vbcore vpm vg2 vgb} \
    al {vpf vgf vpm vg2 vgb dg} \
    bu {} bl {}]
foreach half {bu bl} row $unit_nets {
    foreach nets $row {
        foreach net $nets {
            if {$net ni [dict get $half_nets $half]} {
                dict lappend half_nets $half $net
            }
        }
    }
}
set net_order {vss vg2 dg vpf vbcore vpm vgb vgf g1 g2 g3 s2 d1a d1b d1c r1}
foreach half {au al bu bl} {
    set ordered {}
    foreach net $net_order {
        if {$net in [dict get $half_nets $half]} {
            lappend ordered $net
        }
    }
    dict set half_nets $half $ordered
}
set right_nets {vpm vbcore vpf vg2 vgb}

set unit [mos_pins n $unit_w $unit_l]
set mirror [mos_pins p $mirror_w $mirror_l]
set local [mos_pins p $local_w $local_l]
set feed [mos_pins p $feed_w $feed_l]
set recentre_replica [mos_pins n $recentre_replica_w $recentre_replica_l]
set recentre [mos_pins n $recentre_w $recentre_l]
set filter_replica [mos_pins p $filter_replica_w $filter_replica_l]
set filter [mos_pins p $filter_w $filter_l]

# capacitor frame
# Cf and Cbc fill the upper band with their strips at the outer edges and share
# one bottom plate on vdd. Cc and Cd sit side by side in the lower band. Every
# other piece of metal 3 keeps capm_clear from their top plates.
set width [expr {2 * (0.09 + $strip) + $filter_side + $hold_side + $mim_gap}]
set divide_bottom 0.8
set divide_y [expr {$divide_bottom + $divide_side / 2.0}]
set band_bottom [expr {$divide_bottom + $divide_side + 0.2 + $capm_clear + 0.06}]
set band_top [expr {$band_bottom + max($filter_side, $hold_side)}]
set y_rail [expr {$band_top + 0.3}]
set height [expr {$y_rail + 0.865}]

# rows, from the top
set y_p [expr {$y_rail - 0.485 - [dict get $mirror poly]}]
set y_a [expr {$y_p - [dict get $mirror gate] - $track_pitch}]
set track_y {}
set y $y_a
foreach half {au al} {
    foreach net [dict get $half_nets $half] {
        dict set track_y $half $net $y
        set y [expr {$y - $track_pitch}]
    }
}
set y_q [expr {$y - [dict get $filter_replica gate]}]
set y_tap [expr {$y_q - 3.1}]
set y0 [expr {$y_tap - 2.0}]
set y [expr {$y0 - [dict get $unit gate] - $track_pitch}]
foreach half {bu bl} {
    foreach net [dict get $half_nets $half] {
        dict set track_y $half $net $y
        set y [expr {$y - $track_pitch}]
    }
}
set y1 [expr {$y - [dict get $unit gate]}]
if {$y1 < 2.2} {
    error "the unit array does not fit under the capacitors"
}

# a pin's via, recorded so that its metal 2 drop to the track of its half can be
# drawn once every pin is known
set pins {}
proc pin_at {half net x y} {
    global pins
    via via1 $x $y
    lappend pins [list $half $net $x $y]
}

# guard ring
# One ring of substrate taps on vss, strapped with metal 1, runs under the
# capacitors' edges.
tap_ring $width $height

# the array itself
set pitch [expr {2 * [dict get $unit diff] + $row_gap}]
set left_spines 5
set x_array [expr {1.2 + $left_spines * $spine_pitch + [dict get $unit sd]}]
set columns [llength [lindex $array_rows 0]]
set x_last [expr {$x_array + ($columns - 1) * $pitch}]
set sd [dict get $unit sd]
set gate [dict get $unit gate]
foreach row_y [list $y0 $y1] half {bu bl} side {-1 1} row $unit_nets {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x_array + $c * $pitch}]
        lassign [lindex $row $c] drain source gate_net
        device sky130_fd_pr__nfet_01v8 $x $row_y [list w $unit_w l $unit_l guard 0]
        pin_at $half $source [expr {$x - $sd}] [expr {$row_y + $side * $unit_w / 4.0}]
        pin_at $half $drain [expr {$x + $sd}] [expr {$row_y + $side * $unit_w / 4.0}]
        pin_at $half $gate_net $x [expr {$row_y + $side * $gate}]
    }
}

# substrate tap line between the array and the replica row
tap_line psc psd 0 $y_tap $width $y_tap

# replica row
# Mgr and Mfr share an lvt well on vpf with its own tap. Mbr and Mrb sit beside
# it on the substrate.
set x_well [expr {$x_array + 1.0}]
set x_ntap [expr {$x_well + 0.5}]
set x_gr [expr {$x_ntap + 0.185 + 0.5 + [dict get $filter_replica diff]}]
set x_fr [expr {$x_gr + [dict get $filter_replica diff] + $row_gap + [dict get $filter diff]}]
set well_right [expr {$x_fr + [dict get $filter diff] + 0.18}]
set x_br [expr {$well_right + 0.6 + [dict get $recentre_replica diff]}]
set x_rb [expr {$x_br + [dict get $recentre_replica diff] + $row_gap + [dict get $recentre diff]}]
device sky130_fd_pr__pfet_01v8_lvt $x_gr $y_q [list w $filter_replica_w l $filter_replica_l guard 0]
device sky130_fd_pr__pfet_01v8_lvt $x_fr $y_q [list w $filter_w l $filter_l guard 0]
device sky130_fd_pr__nfet_01v8 $x_br $y_q [list w $recentre_replica_w l $recentre_replica_l guard 0]
device sky130_fd_pr__nfet_01v8 $x_rb $y_q [list w $recentre_w l $recentre_l guard 0]
rect nwell $x_well [expr {$y_q - $filter_replica_w / 2.0 - 0.5}] $well_right [expr {$y_q + $filter_replica_w / 2.0 + 0.5}]
tap_line nsc nsd $x_ntap [expr {$y_q - 1.5}] $x_ntap [expr {$y_q + 1.5}]
via mcon $x_ntap $y_q
rect m1 [expr {$x_ntap - 0.13}] [expr {$y_q - 0.13}] [expr {$x_gr - [dict get $filter_replica sd]}] [expr {$y_q + 0.13}]

set replica_up [expr {$filter_replica_w / 4.0}]
pin_at al vpf [expr {$x_gr - [dict get $filter_replica sd]}] [expr {$y_q + $replica_up}]
pin_at al vgf [expr {$x_gr + [dict get $filter_replica sd]}] [expr {$y_q + $replica_up}]
tie_gate $x_gr $y_q $filter_replica $filter_replica_w 1
pin_at al vpf [expr {$x_fr - [dict get $filter sd]}] $y_q
pin_at al vpm [expr {$x_fr + [dict get $filter sd]}] $y_q
pin_at al vgf $x_fr [expr {$y_q + [dict get $filter gate]}]
pin_at al vg2 [expr {$x_br - [dict get $recentre_replica sd]}] [expr {$y_q + $recentre_replica_w / 4.0}]
pin_at al vgb [expr {$x_br + [dict get $recentre_replica sd]}] [expr {$y_q + $recentre_replica_w / 4.0}]
tie_gate $x_br $y_q $recentre_replica $recentre_replica_w 1
pin_at al vg2 [expr {$x_rb - [dict get $recentre sd]}] $y_q
pin_at al dg [expr {$x_rb + [dict get $recentre sd]}] $y_q
pin_at al vgb $x_rb [expr {$y_q + [dict get $recentre gate]}]

# pmos row
# Mpf and Mpm sit side by side between two dummies of their size, so the
# detector's copy into vbcore has matched neighbours. Mp2 and Mpb follow, their
# gates joined on vbp. Sources rise to the vdd rail.
set p_roles {dummy diode copy dummy local feed}
set p_pins [dict create dummy $mirror diode $mirror copy $mirror local $local feed $feed]
set p_sizes [dict create dummy [list $mirror_w $mirror_l] diode [list $mirror_w $mirror_l] \
    copy [list $mirror_w $mirror_l] local [list $local_w $local_l] feed [list $feed_w $feed_l]]
set x [expr {0.88}]
set p_x {}
foreach role $p_roles {
    set pins_of [dict get $p_pins $role]
    set x [expr {$x + [dict get $pins_of diff]}]
    lappend p_x $x
    set x [expr {$x + [dict get $pins_of diff] + $row_gap}]
}
if {$x - $row_gap > $width - 0.88} {
    error "the pmos row is wider than the cell"
}
foreach role $p_roles x $p_x {
    set pins_of [dict get $p_pins $role]
    lassign [dict get $p_sizes $role] w l
    set psd [dict get $pins_of sd]
    set up [expr {$w / 4.0}]
    device sky130_fd_pr__pfet_01v8 $x $y_p [list w $w l $l guard 0]
    via via1 [expr {$x - $psd}] [expr {$y_p + $up}]
    wire m2 0.26 [expr {$x - $psd}] [expr {$y_p + $up}] [expr {$x - $psd}] $y_rail
    switch $role {
        dummy {
            set side [expr {$x < $width / 2.0 ? -1 : 1}]
            tie_gate $x $y_p $pins_of $w $side
            rect m1 [expr {$x + $side * ([dict get $pins_of strip] - 0.1)}] [expr {$y_p + $up - 0.16}] \
                [expr {$x + $side * ($psd + 0.115)}] [expr {$y_p + $w / 2.0}]
            via via1 [expr {$x + $psd}] [expr {$y_p + $up}]
            wire m2 0.26 [expr {$x + $psd}] [expr {$y_p + $up}] [expr {$x + $psd}] $y_rail
        }
        diode {
            tie_gate $x $y_p $pins_of $w 1
            pin_at au vpf [expr {$x + $psd}] [expr {$y_p - $up}]
        }
        copy {
            pin_at au vbcore [expr {$x + $psd}] [expr {$y_p - $up}]
            pin_at au vpm $x [expr {$y_p - [dict get $pins_of gate]}]
        }
        local {
            pin_at au vg2 [expr {$x + $psd}] [expr {$y_p - $up}]
            set x_vbp $x
        }
        feed {
            pin_at au vgb [expr {$x + $psd}] [expr {$y_p - $up}]
            wire m1 0.23 $x_vbp [expr {$y_p + [dict get $local gate]}] $x [expr {$y_p + [dict get $feed gate]}]
        }
    }
}

# pmos well, its tap and the vdd rail
rect nwell 0.7 [expr {$y_p - $mirror_w / 2.0 - 0.5}] [expr {$width - 0.7}] [expr {$height - 0.5}]
tap_line nsc nsd 1.5 $y_rail [expr {$width - 1.5}] $y_rail
wire m2 0.4 1.0 $y_rail [expr {$width - 1.0}] $y_rail
for {set x 2.0} {$x < $width - 1.5} {set x [expr {$x + 2.0}]} {
    stack $x $y_rail {mcon via1}
}

# upper capacitors
# Cf is mirrored so that its strip lies over the left edge. The gap between the
# two top plates is filled on metal 3, which makes one bottom plate, and the
# plate reaches up over the rail to take its vdd.
set filter_left [expr {0.09 + $strip}]
set filter_x [expr {$filter_left + $filter_side / 2.0 - 0.73}]
set hold_left [expr {$filter_left + $filter_side + $mim_gap}]
set hold_x [expr {$hold_left + $hold_side / 2.0 + 0.73}]
set filter_y [expr {$band_bottom + $filter_side / 2.0}]
set hold_y [expr {$band_bottom + $hold_side / 2.0}]
mirrored_device sky130_fd_pr__cap_mim_m3_1 $filter_x $filter_y [list w $filter_side l $filter_side]
device sky130_fd_pr__cap_mim_m3_1 $hold_x $hold_y [list w $hold_side l $hold_side]
rect m3 [expr {$filter_left + $filter_side}] [expr {$band_bottom - 0.2}] $hold_left [expr {$band_top + 0.2}]
rect m3 0.09 [expr {$band_top + 0.1}] [expr {$width - 0.05}] [expr {$y_rail + 0.25}]
for {set x 2.0} {$x < $width - 1.5} {set x [expr {$x + 4.0}]} {
    via via2 $x $y_rail
}

# lower capacitors
# Cc and Cd sit side by side, since their ratio sets the amplitude. Cd's top
# plate reaches over to the strip on Cc's bottom plate.
set couple_x [expr {2.0 + $couple_side / 2.0 + 0.73}]
set divide_x [expr {$couple_x + $couple_side / 2.0 + 0.93 + $capm_clear + $divide_side / 2.0 + 0.73}]
device sky130_fd_pr__cap_mim_m3_1 $couple_x $divide_y [list w $couple_side l $couple_side]
device sky130_fd_pr__cap_mim_m3_1 $divide_x $divide_y [list w $divide_side l $divide_side]
rect m4 [expr {$couple_x + $couple_side / 2.0 + 0.5}] [expr {$divide_y - 0.3}] \
    [expr {$divide_x - $divide_side / 2.0 - 0.4}] [expr {$divide_y + 0.3}]
rect m4 0.2 [expr {$divide_y - 0.3}] [expr {$couple_x - $couple_side / 2.0}] [expr {$divide_y + 0.3}]

# dg leaves Cc's bottom plate through a tab over the first spine
set x_dg_spine 1.2
rect m3 0.95 [expr {$divide_y - 0.4}] [expr {$couple_x - $couple_side / 2.0 - 0.9}] [expr {$divide_y + 0.4}]
via via2 $x_dg_spine $divide_y

# Cd's bottom plate down to the ring
rect m3 [expr {$divide_x - 0.3}] -0.2 [expr {$divide_x + 0.3}] $divide_bottom
stack $divide_x 0 {via1 via2}

# top plates of Cf and Cbc down to metal 3 below the upper band
set x_vpm_leg 27.5
set y_vpm_leg 10.0
set x_vbcore_leg 36.0
set y_vbcore_leg 8.3
foreach {x y} [list $x_vpm_leg $y_vpm_leg $x_vbcore_leg $y_vbcore_leg] {
    wire m4 0.6 $x [expr {$y - 0.3}] $x [expr {$band_bottom + 0.4}]
    via via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# spines
# A net that has tracks in more than one half, or a plate to reach, gets a
# metal 2 spine beside the array: vpm, vbcore, vpf, vg2 and vgb on the right,
# the rest on the left. vss tracks run to the ring instead.
set extra [dict create vpm [list $y_vpm_leg] vbcore [list $y_vbcore_leg] dg [list $divide_y]]
set spine_x {}
set x_left 1.2
set x_right [expr {$x_last + [dict get $unit diff] + 0.8}]
foreach net $net_order {
    if {$net eq "vss"} {
        continue
    }
    set ys {}
    foreach half {au al bu bl} {
        if {[dict exists $track_y $half $net]} {
            lappend ys [dict get $track_y $half $net]
        }
    }
    if {[dict exists $extra $net]} {
        lappend ys {*}[dict get $extra $net]
    }
    if {[llength $ys] < 2} {
        continue
    }
    if {$net in $right_nets} {
        set x $x_right
        set x_right [expr {$x_right + $spine_pitch}]
    } else {
        set x $x_left
        set x_left [expr {$x_left + $spine_pitch}]
    }
    dict set spine_x $net $x
    wire m2 0.26 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    foreach half {au al bu bl} {
        if {[dict exists $track_y $half $net]} {
            via via1 $x [dict get $track_y $half $net]
        }
    }
}
if {$x_left > 1.2 + $left_spines * $spine_pitch + 0.01} {
    error "more spines on the left than the array leaves room for"
}
if {[dict get $spine_x dg] != $x_dg_spine} {
    error "the dg spine is not under the tab on Cc"
}

# metal 3 from the top plates' legs to their spines
foreach {net x y} [list vpm $x_vpm_leg $y_vpm_leg vbcore $x_vbcore_leg $y_vbcore_leg] {
    set to [dict get $spine_x $net]
    wire m3 0.4 [expr {$x - 0.3}] $y [expr {$to + 0.2}] $y
    via via2 $to $y
}

# drops and tracks
set track_ends {}
foreach pin $pins {
    lassign $pin half net x y
    set to [dict get $track_y $half $net]
    wire m2 0.26 $x $y $x $to
    via via1 $x $to
    dict lappend track_ends "$half $net" $x
}
dict for {key ends} $track_ends {
    lassign $key half net
    if {$net eq "vss"} {
        lappend ends 0
    } elseif {[dict exists $spine_x $net]} {
        lappend ends [dict get $spine_x $net]
    }
    set y [dict get $track_y $half $net]
    wire m1 0.23 [expr {[tcl::mathfunc::min {*}$ends] - 0.1}] $y [expr {[tcl::mathfunc::max {*}$ends] + 0.1}] $y
}

# ports
pin vdd m2 [expr {$width / 2.0}] $y_rail
pin vss m1 [expr {$width / 2.0}] 0
pin xi m4 0.5 $divide_y
pin vbp m1 [expr {$x_vbp + 3.0}] [expr {$y_p + [dict get $local gate]}]
pin vbcore m2 [dict get $spine_x vbcore] [expr {$y_vbcore_leg + 1.0}]

finish xo_amp_reg
