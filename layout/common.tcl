drc off
snap internal

# coordinates are in um on the 5 nm grid
proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# a horizontal or vertical wire of the given width between two points
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    }
}

# one cut of the kit's minimum size, with its own enclosures
proc via {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc stack {x y kinds} {
    foreach kind $kinds {
        via $kind $x $y
    }
}

# a kit device from its generator, one cell a size; generating moves the box, so it comes first
proc device_cell {name parameters} {
    global device_cells
    set key [list $name $parameters]
    if {![info exists device_cells] || ![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sky130::$name {*}$parameters]
    }
    return [dict get $device_cells $key]
}

# a kit device placed with its centre on (x, y)
proc device {name x y parameters} {
    set cell [device_cell $name $parameters]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# metal 1 of the kit's one-finger mos generator, with source and drain strips
# at +-sd and gate strips at +-gate
proc mos_pins {kind w l} {
    set overhang [dict get {n 0.275 p 0.32} $kind]
    return [dict create sd [expr {$l / 2.0 + 0.145}] gate [expr {$w / 2.0 + $overhang}] \
        diff [expr {$l / 2.0 + 0.29}] poly [expr {$w / 2.0 + $overhang + 0.165}] \
        strip [expr {$l / 2.0 - 0.02}]]
}

# a port label on metal, in the top cell
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc finish {cell} {
    gds write $cell.gds
    quit -noprompt
}

# the same, mirrored left to right about its centre
proc mirrored_device {name x y parameters} {
    set cell [device_cell $name $parameters]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell h child 0 0
}

# joins a one-finger mos's upper gate strip to its source or drain strip (side -1 or 1)
proc tie_gate {x y pins height side} {
    set sd [dict get $pins sd]
    set gate [dict get $pins gate]
    set strip [dict get $pins strip]
    rect m1 [expr {$x + $side * ($strip - 0.1)}] [expr {$y + $height / 2.0 - 0.3}] \
        [expr {$x + $side * ($sd + 0.115)}] [expr {$y + $gate + 0.115}]
}

# a tap line on local interconnect with its contact and implant, as the kit draws its rings
proc tap_line {contact diff x0 y0 x1 y1} {
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    if {$y0 == $y1} {
        rect $contact [expr {$x0 + 0.215}] [expr {$y0 - 0.085}] [expr {$x1 - 0.215}] [expr {$y1 + 0.085}]
    } else {
        rect $contact [expr {$x0 - 0.085}] [expr {$y0 + 0.215}] [expr {$x1 + 0.085}] [expr {$y1 - 0.215}]
    }
    rect $diff [expr {$x0 - 0.185}] [expr {$y0 - 0.185}] [expr {$x1 + 0.185}] [expr {$y1 + 0.185}]
}

# a ring of substrate taps on vss around the cell, strapped with metal 1
proc tap_ring {width height} {
    tap_line psc psd 0 0 $width 0
    tap_line psc psd 0 $height $width $height
    tap_line psc psd 0 0 0 $height
    tap_line psc psd $width 0 $width $height
    foreach {x0 y0 x1 y1} [list 0 0 $width 0 0 $height $width $height] {
        wire m1 0.3 [expr {$x0 - 0.15}] $y0 [expr {$x1 + 0.15}] $y1
    }
    foreach x [list 0 $width] {
        wire m1 0.3 $x 0 $x $height
    }
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        via mcon $x 0
        via mcon $x $height
    }
    for {set y 1.0} {$y < $height - 0.5} {set y [expr {$y + 2.0}]} {
        via mcon 0 $y
        via mcon $width $y
    }
}
