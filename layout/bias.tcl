# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

source layout/draw.tcl

# a tap ring on its centre line (x1 y1 x2 y2), with metal1 down its left side; an nwell ring gets
# its well, wide enough to merge with the next row's
proc well_ring {well x1 y1 x2 y2} {
    if {$well eq "nwell"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.8}] [expr {$x2 + 0.4}] [expr {$y2 + 0.8}]
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set parameters [dict merge $sky130::ruleset [dict create {*}$types full_metal 1 viagl 100]]
    set x [ongrid [expr {($x1 + $x2) / 2.0}]]
    set y [ongrid [expr {($y1 + $y2) / 2.0}]]
    box ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring [ongrid [expr {$x2 - $x1}]] [ongrid [expr {$y2 - $y1}]] $parameters
}

# device sizes from the netlist
set sizes {}
set handle [open build/netlist/bias.spice]
foreach line [split [string map {"\n+" " "} [read $handle]] \n] {
    if {[regexp -nocase {^x(\S+)\s.*?sky130_fd_pr__(\S+)\s+(.*)$} $line -> name model parameters]} {
        set values [dict create model [string tolower $model]]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
            dict set values [string tolower $key] $value
        }
        dict set sizes [string tolower $name] $values
    }
}
close $handle

proc size {name key} {
    return [dict get $::sizes [string tolower $name] $key]
}

# a run of fingers that share diffusion: the device that sets its size, the nets of its source and
# drain stripes from left to right, and the net of each gate
proc fingers {device stripes gates} {
    set nf [size $device nf]
    return [list [size $device model] [expr {[size $device w] / $nf}] [size $device l] $stripes $gates]
}

proc dummy {device rail} {
    set nf [size $device nf]
    return [list [size $device model] [expr {[size $device w] / $nf}] [size $device l] [list $rail $rail] [list $rail]]
}

# device rows from top to bottom, each its well, its rail and its runs; the end fingers of a run on
# the rail, and runs of one finger on the rail, are dummies
set rows [list \
    [list nwell vdd [list \
        [dummy Mpinp vdd] \
        [fingers Mpinp {tail mirror tail vcmi tail vcmi tail mirror tail} \
            {cmref cmref vcmi vcmi vcmi vcmi cmref cmref}] \
        [dummy Mpinp vdd]]] \
    [list nwell vdd [list \
        [dummy Mpcvbp vdd] \
        [fingers Mpcvbnc {pvbnc vbnc} vbpc] \
        [fingers Mpcvbp {pvbp vbp} vbpc] \
        [fingers Mdvbpc {pset vbpc} vbpc] \
        [fingers Mpccm {pcm cmref} vbpc] \
        [dummy Mpcvbp vdd]]] \
    [list nwell vdd [list \
        [fingers Mptail {vdd vdd tail vdd pvbnc vdd tail vdd pvbp vdd tail vdd pcm vdd tail vdd vdd} \
            {vdd vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vdd}]]] \
    [list psub vss [list \
        [dummy Mncref vss] \
        [fingers Mncvbp {nvbp vbp} vbnc] \
        [fingers Mncref {iref nref iref} {vbnc vbnc}] \
        [fingers Mncvbpc {nvbpc vbpc} vbnc] \
        [fingers Mdvbnc {nset vbnc} vbnc] \
        [dummy Mncref vss] \
        [fingers Mstart {vbnc vdd} iref]]] \
    [list psub vss [list \
        [dummy Mnref vss] \
        [fingers Mnref {nvbp vss nref vss nvbpc} {vbn vbn vbn vbn}] \
        [fingers Mnmir {mirror vss vcmi vss mirror} {mirror mirror mirror mirror}] \
        [dummy Mnref vss]]] \
]

# resistors side by side: the device, the net at its top and at its bottom; Rcmtop is six
# segments in series, since one strip of its length would be longer than the cell
set cmtop [expr {[size Rcmtop l] / 6.0}]
set resistors [list \
    [list Rlink [size Rlink l] vbn iref] \
    [list Rnset [size Rnset l] nset vss] \
    [list Rcmbot [size Rcmbot l] cmref vss] \
    [list Rcmtop $cmtop cmtop1 cmref] \
    [list Rcmtop $cmtop cmtop1 cmtop2] \
    [list Rcmtop $cmtop cmtop3 cmtop2] \
    [list Rcmtop $cmtop cmtop3 cmtop4] \
    [list Rcmtop $cmtop cmtop5 cmtop4] \
    [list Rcmtop $cmtop cmtop5 vdd] \
    [list Rpset [size Rpset l] pset vdd] \
]

# capacitor rows, left to right. The two with bottom plates on vdd lie over the pmos rows and the
# others over the nmos rows, so that no bias line couples to the other rail.
set top_caps {Cvcmi0 Cvcmi1 Ciref Cvbnc Cvbpc Cvbp}
set bottom_caps {Cvcmi2 Cvcmi3 Cvcmi4 Cvcmi5 Ccmref}

set ports {iref vbn vbnc vbp vbpc vcmi vdd vss}
set track_pitch 0.6
set spine_pitch 0.8
set gap 0.6

load bias -silent
box 0 0 0 0

# run geometry about its origin
proc run_shape {run} {
    lassign $run model w l stripes gates
    set pitch [expr {$l + 0.29}]
    set nf [llength $gates]
    if {[string match n* $model]} {
        set center -0.155
        set to_gate 0.275
    } else {
        set center -0.18
        set to_gate 0.32
    }
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    return [list $pitch $nf $center $to_gate $half]
}

# wire ends of each net
array set taps {}
proc tap {net band x} {
    global taps
    lappend taps($net) [list $band $x]
}

# device rows and their risers
set y_top 0.0
set band_index 0
set device_left 0.0
foreach row $rows {
    lassign $row well rail runs
    set width 0.0
    set tallest 0.0
    foreach run $runs {
        lassign [run_shape $run] pitch nf center to_gate half
        set width [expr {$width + 2 * $half + $gap}]
        set tallest [expr {max($tallest, [lindex $run 1])}]
    }
    set width [expr {$width - $gap}]

    # nets of the two bands
    set low_nets {}
    set high_nets {}
    foreach run $runs {
        foreach net [lindex $run 3] {if {[lsearch $low_nets $net] < 0} {lappend low_nets $net}}
        foreach net [lindex $run 4] {if {[lsearch $high_nets $net] < 0} {lappend high_nets $net}}
    }
    set high_count [llength $high_nets]
    set low_count [llength $low_nets]

    # heights from the top
    set ring_top [expr {$y_top - 0.5}]
    set high_band [expr {$ring_top - 0.8}]
    set pad_top [expr {$high_band - $track_pitch * ($high_count - 1) - 0.5}]
    set diff_top [expr {$pad_top - 0.4}]
    set diff_bottom [expr {$diff_top - $tallest}]
    set low_band [expr {$diff_bottom - 0.5}]
    set ring_bottom [expr {$low_band - $track_pitch * ($low_count - 1) - 0.8}]
    set x_left [expr {-$width - 2.0}]

    set index 0
    foreach net $high_nets {
        set track($band_index,$net) [expr {$high_band - $track_pitch * $index}]
        incr index
    }
    set index 0
    foreach net $low_nets {
        set track([expr {$band_index + 1}],$net) [expr {$low_band - $track_pitch * $index}]
        incr index
    }

    set x [expr {-$width}]
    foreach run $runs {
        lassign $run model w l stripes gates
        lassign [run_shape $run] pitch nf center to_gate half
        set cell [make_cell $model w $w l $l nf $nf guard 0 botc 0]
        set xc [ongrid [expr {$x + $half}]]
        set y0 [ongrid [expr {$diff_bottom + $w / 2.0 - $center}]]
        box ${xc}um ${y0}um ${xc}um ${y0}um
        getcell $cell child 0 0 parent ${xc}um ${y0}um
        set bottom [expr {$y0 + $center - $w / 2.0}]
        set pad [expr {$y0 + $center + $w / 2.0 + $to_gate}]

        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $stripes $i]
            set xs [expr {$xc + ($i - $nf / 2.0) * $pitch}]
            set yt $track([expr {$band_index + 1}],$net)
            rect m1 [expr {$xs - 0.13}] [expr {$yt - 0.18}] [expr {$xs + 0.13}] [expr {$bottom + 0.2}]
            via1_tall $xs $yt
            tap $net [expr {$band_index + 1}] $xs
        }
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gates $i]
            set xg [expr {$xc + ($i + 0.5 - $nf / 2.0) * $pitch}]
            set yt $track($band_index,$net)
            rect m1 [expr {$xg - 0.13}] [expr {$pad - 0.1}] [expr {$xg + 0.13}] [expr {$yt + 0.18}]
            via1_tall $xg $yt
            tap $net $band_index $xg
        }
        set x [expr {$x + 2 * $half + $gap}]
    }

    well_ring $well $x_left $ring_bottom 1.0 $ring_top
    tap $rail [expr {$band_index + 1}] $x_left
    via1_tall $x_left $track([expr {$band_index + 1}],$rail)
    set device_left [expr {min($device_left, $x_left)}]
    set y_top [expr {$ring_bottom - 0.9}]
    incr band_index 2
}
set device_bottom $y_top

# resistors left of the device rows, bottoms aligned, top terminals to a band above the rows and
# bottom ones to a band below them, since their tracks pass the rows on the way to the spine
set resistor_nets_high {}
set resistor_nets_low {}
foreach item $resistors {
    lassign $item name l top bottom
    if {[lsearch $resistor_nets_high $top] < 0} {lappend resistor_nets_high $top}
    if {[lsearch $resistor_nets_low $bottom] < 0} {lappend resistor_nets_low $bottom}
}
set resistor_left [expr {$device_left - 3.7 - ([llength $resistors] - 1)}]
set longest 0.0
foreach item $resistors {set longest [expr {max($longest, [lindex $item 1])}]}
set index 0
foreach net $resistor_nets_high {
    set track(resistor_high,$net) [expr {0.6 + $track_pitch * $index}]
    incr index
}
set high_band [expr {0.6 + $track_pitch * ($index - 1)}]
set pad_bottom [expr {min(-0.2 - $longest - 4.1, $device_bottom + 0.8)}]
set low_band [expr {$pad_bottom - 0.8}]
set index 0
foreach net $resistor_nets_low {
    set track(resistor_low,$net) [expr {$low_band - $track_pitch * $index}]
    incr index
}
set low_band_bottom [expr {$low_band - $track_pitch * ($index - 1)}]

set x $resistor_left
foreach item $resistors {
    lassign $item name l top bottom
    set cell [make_cell res_high_po_0p35 l [ongrid $l] guard 0]
    set xc [ongrid $x]
    set yc [ongrid [expr {$pad_bottom + $l / 2.0 + 2.05}]]
    box ${xc}um ${yc}um ${xc}um ${yc}um
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    set yt $track(resistor_high,$top)
    rect m1 [expr {$xc - 0.13}] [expr {$yc + $l / 2.0 + 1.0}] [expr {$xc + 0.13}] [expr {$yt + 0.18}]
    via1_tall $xc $yt
    tap $top resistor_high $xc
    set yt $track(resistor_low,$bottom)
    rect m1 [expr {$xc - 0.13}] [expr {$yt - 0.18}] [expr {$xc + 0.13}] [expr {$yc - $l / 2.0 - 1.0}]
    via1_tall $xc $yt
    tap $bottom resistor_low $xc
    set x [expr {$x + 1.0}]
}
set resistor_right [expr {$x - 1.0}]
set ring_left [expr {$resistor_left - 1.2}]
well_ring psub $ring_left [expr {$low_band_bottom - 0.8}] [expr {$resistor_right + 1.2}] [expr {$high_band + 0.8}]
via1_tall $ring_left $track(resistor_low,vss)
tap vss resistor_low $ring_left

set spine_left 2.5

proc cap_geometry {name} {
    return [list [ongrid [size $name w]] [ongrid [size $name l]]]
}

set cap_top 2.0
set cap_height 0.0
foreach name $top_caps {set cap_height [expr {max($cap_height, [lindex [cap_geometry $name] 1] + 0.4)}]}
set cap_bottom [expr {$cap_top - 2 * $cap_height - 1.2}]

# capacitor nets
set handle [open build/netlist/bias.spice]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1} $line -> name top bottom]} {
        set cap_nets([string tolower $name]) [list $top $bottom]
    }
}
close $handle
proc size_nets {name} {
    return $::cap_nets([string tolower $name])
}

# one capacitor row, placed from the right
proc place_caps {names right y_edge side} {
    set x $right
    set terminals {}
    set previous {}
    foreach name [lreverse $names] {
        lassign [cap_geometry $name] w l
        set xc [ongrid [expr {$x - $w / 2.0 - 0.93}]]
        if {$side eq "top"} {
            set yc [ongrid [expr {$y_edge - $l / 2.0 - 0.2}]]
        } else {
            set yc [ongrid [expr {$y_edge + $l / 2.0 + 0.2}]]
        }
        box ${xc}um ${yc}um ${xc}um ${yc}um
        getcell [make_cell cap_mim_m3_1 w $w l $l] child 0 0 parent ${xc}um ${yc}um
        set sign [expr {$side eq "top" ? 1 : -1}]
        lassign [size_nets $name] top_net bottom_net
        lappend terminals [list $bottom_net [expr {$xc + $w / 2.0 + 0.67}] [expr {$yc + $sign * $l / 2.0}] 0.48]
        lappend terminals [list $top_net [expr {$xc - 0.73}] [expr {$yc + $sign * ($l / 2.0 - 0.2)}] 1.0]
        # join the bottom plates of neighbours on one net
        if {$previous ne {} && [lindex $previous 0] eq $bottom_net} {
            set yb [expr {$y_edge - $sign * 6.0}]
            rect m3 [expr {$xc + $w / 2.0 + 0.8}] [expr {$yb - 2.0}] [expr {[lindex $previous 1] + 0.1}] [expr {$yb + 2.0}]
        }
        set previous [list $bottom_net [expr {$xc - $w / 2.0 - 0.93}]]
        set x [expr {$x - $w - 1.86 - 1.2}]
    }
    return [lreverse $terminals]
}

# one terminal for each run of joined bottom plates
proc channel_terminals {terminals} {
    set kept {}
    set count [llength $terminals]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $terminals $i]
        if {$i % 2 == 1 && $i + 2 < $count} {
            set next_bottom [lindex $terminals [expr {$i + 2}] 0]
            if {[lindex $item 0] eq $next_bottom} continue
        }
        lappend kept $item
    }
    return $kept
}

set cap_right [expr {$spine_left - 1.5}]
set channels [list \
    top [channel_terminals [place_caps $top_caps $cap_right $cap_top top]] \
    bottom [channel_terminals [place_caps $bottom_caps $cap_right $cap_bottom bottom]]]

# channel tracks: the net whose terminals start furthest left takes the outermost track, so that
# no terminal crosses another net's track
foreach {side terminals} $channels {
    set order {}
    foreach item $terminals {
        set net [lindex $item 0]
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    set sign [expr {$side eq "top" ? 1 : -1}]
    set edge [expr {$side eq "top" ? $cap_top : $cap_bottom}]
    set index 0
    foreach net [lreverse $order] {
        if {$net eq "vcmi"} {
            set channel_y($side,shield) [ongrid [expr {$edge + $sign * (1.2 + 1.0 * $index)}]]
            incr index
        }
        set channel_y($side,$net) [ongrid [expr {$edge + $sign * (1.2 + 1.0 * $index)}]]
        incr index
    }
    foreach item $terminals {
        lassign $item net x y width
        set yt $channel_y($side,$net)
        rect m4 [expr {$x - $width / 2.0}] [expr {min($y, $yt) - 0.1}] [expr {$x + $width / 2.0}] [expr {max($y, $yt) + 0.1}]
        lappend channel_taps($side,$net) $x
    }
    set channel_nets($side) $order
}

# metal3 spine, one track a net, with vcmi between the rails
set spine_nets {iref vbn vbnc vbp vbpc vdd vcmi vss}
foreach net [lsort [array names taps]] {
    set places {}
    foreach item $taps($net) {
        if {[lsearch $places [lindex $item 0]] < 0} {lappend places [lindex $item 0]}
    }
    if {[llength $places] > 1 && [lsearch $spine_nets $net] < 0} {lappend spine_nets $net}
}
foreach net [concat $channel_nets(top) $channel_nets(bottom)] {
    if {[lsearch $spine_nets $net] < 0} {lappend spine_nets $net}
}
set index 0
foreach net $spine_nets {
    set spine($net) [ongrid [expr {$spine_left + $spine_pitch * $index}]]
    incr index
}
set spine_right [expr {$spine_left + $spine_pitch * ($index - 1)}]

set cell_right [expr {$spine_right + 1.5}]

# metal2 band tracks
foreach net [array names taps] {
    set spans {}
    foreach item $taps($net) {
        lassign $item band x
        if {![dict exists $spans $band]} {dict set spans $band [list $x $x]}
        lassign [dict get $spans $band] low high
        dict set spans $band [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    dict for {band span} $spans {
        lassign $span low high
        set yt $track($band,$net)
        if {[info exists spine($net)]} {
            set low [expr {min($low, $spine($net))}]
            set high [expr {max($high, $spine($net))}]
            via2 $spine($net) $yt
            lappend spine_y($net) $yt
        }
        rect m2 [expr {$low - 0.2}] [expr {$yt - 0.13}] [expr {$high + 0.2}] [expr {$yt + 0.13}]
    }
}

# metal4 channel tracks
foreach side {top bottom} {
    foreach net $channel_nets($side) {
        set yt $channel_y($side,$net)
        set low [tcl::mathfunc::min {*}$channel_taps($side,$net)]
        set high $spine($net)
        if {[lsearch $ports $net] >= 0} {set high $cell_right}
        via3 $spine($net) $yt
        lappend spine_y($net) $yt
        rect m4 [expr {$low - 0.5}] [expr {$yt - 0.3}] $high [expr {$yt + 0.3}]
        if {![info exists port_at($net)] && [lsearch $ports $net] >= 0} {
            set port_at($net) [list metal4 [expr {$cell_right - 0.3}] $yt]
        }
    }

    # vcmi carries the switches' charge, so a vss track runs between it and the next net from
    # its last capacitor terminal to the spine
    if {[info exists channel_y($side,shield)]} {
        set yt $channel_y($side,shield)
        set low [tcl::mathfunc::max {*}$channel_taps($side,vcmi)]
        via3 $spine(vss) $yt
        lappend spine_y(vss) $yt
        rect m4 [expr {$low + 1.5}] [expr {$yt - 0.3}] [expr {$spine(vss) + 0.3}] [expr {$yt + 0.3}]
    }
}

# metal4 stubs of the other ports
foreach net $ports {
    if {[info exists port_at($net)]} continue
    set ys [lsort -real $spine_y($net)]
    set yt [ongrid [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
    via3 $spine($net) $yt
    rect m4 [expr {$spine($net) - 0.3}] [expr {$yt - 0.3}] $cell_right [expr {$yt + 0.3}]
    set port_at($net) [list metal4 [expr {$cell_right - 0.3}] $yt]
    lappend spine_y($net) $yt
}

foreach net $spine_nets {
    set ys [lsort -real $spine_y($net)]
    set x $spine($net)
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

set order 1
foreach net $ports {
    lassign $port_at($net) layer x y
    port_label $net $layer $x $y $order
    incr order
}

gds write build/layout/bias.gds
quit -noprompt
