proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc at {x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    box [ongrid [expr {$x - $dx}]]um [ongrid [expr {$y - $dy}]]um [ongrid [expr {$x + $dx}]]um [ongrid [expr {$y + $dy}]]um
}

# via1 with its long enclosures along y, for stripes that sit 0.44 um apart
proc via1_tall {x y} {
    at $x $y 0.26 0.26
    paint via1
    at $x $y 0.26 0.36
    paint m1
    paint m2
}

proc via1_wide {x y} {
    at $x $y 0.26 0.26
    paint via1
    at $x $y 0.36 0.26
    paint m1
    at $x $y 0.26 0.36
    paint m2
}

proc via2 {x y} {
    at $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    at $x $y 0.32 0.32
    sky130::via3_draw
}

# magic::gencell_makecell names a cell by a short hash of its parameters, and two sizes here share
# one, so each set of parameters gets a cell of its own name and is drawn once, from the origin
array set made {}
proc make_cell {model args} {
    global made
    set key [list $model {*}$args]
    if {![info exists made($key)]} {
        set device sky130_fd_pr__$model
        set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
        set name ${device}_[array size made]
        box 0 0 0 0
        suspendall
        cellname create $name
        pushstack $name
        sky130::${device}_draw $parameters
        property library sky130
        property gencell $device
        property parameters $parameters
        popstack
        resumeall
        set made($key) $name
    }
    return $made($key)
}

# a port label on a metal, centred at (x, y)
proc port_label {net layer x y order} {
    at $x $y 0.2 0.2
    label $net center $layer
    port make $order
}
