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

# kit devices of the schematic: name -> model, nets, parameters
proc read_netlist {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^([xr])(\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> prefix name nets model parameters]} {
            continue
        }
        if {[string tolower $prefix] eq "r"} {set name r$name}
        set values {}
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
            dict set values [string tolower $key] $value
        }
        dict set found [string tolower $name] [list [string tolower $model] $nets $values]
    }
    if {![dict size $found]} {error "no kit devices in $path"}
    return $found
}

# model, finger width, length and fingers of one device of the schematic's netlist
proc read_device {path name} {
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set pattern "^x$name\\s.*?sky130_fd_pr__(\\S+)\\s.*?L=(\\S+)\\s+W=(\\S+)\\s+nf=(\\S+)"
    if {![regexp -nocase -line $pattern $text -> model length width fingers]} {
        error "$name is not in $path"
    }
    return [list $model [expr {double($width) / $fingers}] $length $fingers]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# tap ring round a row on the box's centre line, with metal1 over it; an nwell row gets its well
proc guard_ring {kind x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    if {$kind eq "nwell"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        box [ongrid [expr {$a + 0.35}]]um [ongrid [expr {$b - 0.085}]]um [ongrid [expr {$c - 0.35}]]um [ongrid [expr {$d + 0.085}]]um
        sky130::mcon_draw
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        box [ongrid [expr {$a - 0.085}]]um [ongrid [expr {$b + 0.35}]]um [ongrid [expr {$c + 0.085}]]um [ongrid [expr {$d - 0.35}]]um
        sky130::mcon_draw
    }
}
