# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota2.tcl

source layout/draw.tcl

set schematic [read_netlist build/netlist/ota2.spice]

# layout units of each device; every unit has the device's fingers divided evenly
set units {
    m_top_p 2  m_top_n 2  m_tail 2  m_in_p 2  m_in_n 2  m_pcas_p 1  m_pcas_n 1
    m_ncas_p 1  m_ncas_n 1  m_sink_p 2  m_sink_n 2  m_sink_cm_p 2  m_sink_cm_n 2
}
set bottom_gates {m_in_n m_sink_cm_p m_sink_cm_n}

set switches_p {s_preset_outp s_refresh_out_p_phi1_n s_refresh_out_p_phi2_n s_refresh_ctrl_p_phi2_n s_refresh_ctrl_p_phi1_n}
set switches_n [string map {_p_ _n_ outp outn} [lreverse $switches_p]]

# rows from top to bottom: name, body net, dummy (model w l nf), tracks (net and offsets from the
# diffusion centre, top and bottom meaning the gate contacts), units; d is a dummy and - a space
set rows [list \
    [list sources vdd {pfet_01v8 4 1 1} \
        {vdd {1.4 -1.4} top_p 0.7 tail 0 top_n -0.7 vbp top} \
        {d m_top_p m_top_n m_tail m_tail m_top_n m_top_p d}] \
    [list input tail {pfet_01v8_lvt 5 0.5 1} \
        {tail {1.6 0 -1.6} fold_n 0.8 fold_p -0.8 inp top inn bottom} \
        {d m_in_p m_in_n m_in_n m_in_p d}] \
    [list pcascodes vdd {pfet_01v8_lvt 4 0.5 1} \
        {top_p 0.8 top_n 0.8 outp -0.8 outn -0.8 vbpc top} \
        {d m_pcas_p - m_pcas_n d}] \
    [list pswitches vdd {} \
        {phi1_n 1.1 phi2_n 1.7 outp -0.9 outn -0.9 refresh_out_p -1.5 refresh_out_n -1.5 vcm -2.1} \
        {s_refresh_out_p_phi1_p s_refresh_out_p_phi2_p s_refresh_out_n_phi2_p s_refresh_out_n_phi1_p}] \
    [list nswitches vss {} \
        {phi1 1.1 phi2 1.7 preset top outp -0.9 outn -0.9 refresh_out_p -1.5 refresh_out_n -1.5 vcm -2.1
         refresh_ctrl_p -2.7 refresh_ctrl_n -2.7 cmfb -3.3 vbn -3.9} \
        [concat $switches_p s_preset_cmfb $switches_n]] \
    [list ncascodes vss {nfet_01v8 2 0.5 1} \
        {fold_p 0.5 fold_n 0.5 outp -0.5 outn -0.5 vbnc top} \
        {d m_ncas_p m_ncas_n d}] \
    [list sinks vss {nfet_01v8 2 1 1} \
        {fold_p 0.6 vss 0 fold_n -0.6 vbn top cmfb_gate bottom} \
        {d m_sink_p m_sink_n m_sink_cm_p m_sink_cm_n m_sink_cm_n m_sink_cm_p m_sink_n m_sink_p d}] \
]

# metal3 columns between rows, p nets left and n nets right of the centre line
set columns {
    tail 0  cmfb 0  cmfb_gate 0
    vdd {-0.8 0.8}  vss {-1.6 1.6}  top_p -2.4  top_n 2.4  vbn {-3.2 3.2}
    fold_p -4.0  fold_n 4.0  outp -4.8  outn 4.8  refresh_out_p -5.6  refresh_out_n 5.6
    vcm {-6.4 6.4}  refresh_ctrl_p -7.2  refresh_ctrl_n 7.2
}

# spacing between ring centre lines below each row, and from a row's content to its ring
set ring_gaps {sources 2.2 input 2.2 pcascodes 2.2 pswitches 1.8 nswitches 3.2 ncascodes 1.2 sinks 0}
set margin 0.6
set unit_gap 0.4

set pairs {{inp inn} {outp outn} {fold_p fold_n} {top_p top_n} {refresh_out_p refresh_out_n} {refresh_ctrl_p refresh_ctrl_n}}
proc twin {net} {
    foreach pair $::pairs {
        lassign $pair p n
        if {$net eq $p} {return $n}
        if {$net eq $n} {return $p}
    }
    return ""
}

load ota2 -silent
box 0 0 0 0

array set connections {}
proc connect {net y} {
    global connections
    lappend connections($net) $y
}

# one unit of a row: model, finger width and length, fingers, gate side, stripe nets, gate net
proc unit_of {name row_dummy} {
    global schematic units bottom_gates
    if {$name eq "d"} {
        lassign $row_dummy model width length fingers
        return [list $model $width $length $fingers top {} {}]
    }
    lassign [dict get $schematic $name] model nets values
    lassign $nets drain gate source
    set count [expr {[dict exists $units $name] ? [dict get $units $name] : 1}]
    set fingers [expr {[dict get $values nf] / $count}]
    set width [expr {double([dict get $values w]) / [dict get $values nf]}]
    set side [expr {[lsearch $bottom_gates $name] >= 0 ? "bottom" : "top"}]
    return [list $model $width [dict get $values l] $fingers $side [list $source $drain] $gate]
}

proc draw_row {row top} {
    global margin unit_gap columns
    lassign $row row_name body dummy tracks names

    # unit sizes and the row's height
    set infos {}
    set total 0.0
    set above 0.0
    set below 0.0
    set widest 0.0
    foreach name $names {
        if {$name eq "-"} {
            lappend infos {}
            set total [expr {$total + 1.0}]
            continue
        }
        set info [unit_of $name $dummy]
        lassign $info model width length fingers side
        set pitch [expr {$length + 0.29}]
        set span [expr {$fingers * $pitch + 0.29}]
        set reach [expr {$width / 2.0 + ([string match p* $model] ? 0.32 : 0.275) + 0.2}]
        set plain [expr {$width / 2.0 + 0.15}]
        if {$side eq "top"} {
            set above [expr {max($above, $reach)}]
            set below [expr {max($below, $plain)}]
        } else {
            set above [expr {max($above, $plain)}]
            set below [expr {max($below, $reach)}]
        }
        set widest [expr {max($widest, $width)}]
        lappend infos $info
        set total [expr {$total + $span + $unit_gap}]
    }
    set total [expr {$total - $unit_gap}]
    set top_bar [expr {$widest / 2.0 + ([string match p* [lindex $infos 0 0]] ? 0.32 : 0.275)}]
    foreach {net offsets} $tracks {
        foreach offset $offsets {
            if {[string is double $offset]} {
                set above [expr {max($above, $offset + 0.19)}]
                set below [expr {max($below, 0.19 - $offset)}]
            }
        }
    }
    set yc [ongrid [expr {$top - $margin - $above}]]

    # place the units, centred on the cell's axis
    set x [expr {-$total / 2.0}]
    set vias {}
    set ring_left 0.0
    set ring_right 0.0
    set index 0
    foreach name $names info $infos {
        if {$name eq "-"} {
            set x [expr {$x + 1.0}]
            continue
        }
        lassign $info model width length fingers side stripe_nets gate
        set pitch [expr {$length + 0.29}]
        set span [expr {$fingers * $pitch + 0.29}]
        set xc [ongrid [expr {$x + $span / 2.0}]]
        set x [expr {$x + $span + $unit_gap}]
        if {$index == 0} {set ring_left [expr {$xc - $span / 2.0 - $margin}]}
        set ring_right [expr {$xc + $span / 2.0 + $margin}]
        incr index

        set pmos [string match p* $model]
        set shift [expr {$pmos ? 0.18 : 0.155}]
        set to_gate [expr {$pmos ? 0.32 : 0.275}]
        set top_contact [expr {$side eq "top"}]
        set cell [make_cell $model w $width l $length nf $fingers guard 0 topc $top_contact botc [expr {!$top_contact}]]
        set y0 [expr {$top_contact ? $yc + $shift : $yc - $shift}]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${xc}um [ongrid $y0]um

        set half [expr {$width / 2.0}]
        set bar [expr {$top_contact ? $yc + $half + $to_gate : $yc - $half - $to_gate}]
        set first [expr {$xc - $fingers * $pitch / 2.0}]
        set last [expr {$xc + $fingers * $pitch / 2.0}]

        # dummies are shorted on metal1 and tied to the ring beside them
        if {$name eq "d"} {
            rect m1 [expr {$first - 0.115}] [expr {$yc - $half}] [expr {$last + 0.115}] [expr {$bar + 0.115}]
            if {$xc < 0} {
                rect m1 $ring_left [expr {$yc - $half}] $first [expr {$yc + $half}]
            } else {
                rect m1 $last [expr {$yc - $half}] $ring_right [expr {$yc + $half}]
            }
            continue
        }

        # gate contacts of all fingers joined on metal1
        rect m1 [expr {$first + $pitch / 2.0 - 0.1}] [expr {$bar - 0.115}] \
            [expr {$last - $pitch / 2.0 + 0.1}] [expr {$bar + 0.115}]
        set offset [dict get $tracks $gate]
        if {$offset eq "top"} {set offset $top_bar}
        if {$offset eq "bottom"} {set offset -$top_bar}
        if {abs($yc + $offset - $bar) < 0.001} {
            via1_wide $xc $bar
        } else {
            set target [expr {$yc + $offset}]
            rect m1 [expr {$xc - 0.115}] [expr {min($bar, $target)}] [expr {$xc + 0.115}] [expr {max($bar, $target)}]
            via1_tall $xc $target
        }
        lappend vias $gate $offset $xc

        # source and drain stripes to their tracks; a mirrored unit swaps them when the count is odd
        set mirrored [expr {$xc > 0 && $fingers % 2}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [lindex $stripe_nets [expr {($i + $mirrored) % 2}]]
            set xi [expr {$first + $i * $pitch}]
            foreach offset [dict get $tracks $net] {
                set target [expr {$yc + $offset}]
                if {abs($offset) + 0.18 > $half} {
                    if {($offset > 0) == $top_contact} {error "$name in $row_name cannot reach the $net track"}
                    rect m1 [expr {$xi - 0.115}] [expr {min($yc, $target)}] [expr {$xi + 0.115}] [expr {max($yc, $target)}]
                }
                via1_tall $xi $target
                lappend vias $net $offset $xi
            }
        }
    }

    # metal2 tracks, reaching the columns of their nets
    set planned {}
    foreach {net offsets} $tracks {
        set column_x [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}]
        foreach offset $offsets {
            if {$offset eq "top"} {set offset $top_bar}
            if {$offset eq "bottom"} {set offset -$top_bar}
            set xs $column_x
            foreach {via_net via_offset via_x} $vias {
                if {$via_net eq $net && $via_offset == $offset} {lappend xs $via_x}
            }
            if {![llength $xs]} continue
            lappend planned [list $net $offset [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        }
    }

    # a differential track that crosses the centre line is centred, and as long as its twin
    set reach {}
    foreach item $planned {
        lassign $item net offset x1 x2
        if {$x1 < 0 && $x2 > 0} {
            dict set reach $net [expr {max(-$x1, $x2, [dict exists $reach $net] ? [dict get $reach $net] : 0)}]
        }
    }
    set drawn {}
    foreach item $planned {
        lassign $item net offset x1 x2
        set twin_net [twin $net]
        if {$twin_net ne "" && $x1 < 0 && $x2 > 0} {
            set x2 [expr {max([dict get $reach $net], [dict exists $reach $twin_net] ? [dict get $reach $twin_net] : 0)}]
            set x1 -$x2
        }
        foreach other $drawn {
            lassign $other other_net other_offset a b
            if {$other_offset == $offset && $x1 < $b + 0.2 && $a < $x2 + 0.2} {
                error "tracks $net and $other_net overlap in $row_name"
            }
        }
        lappend drawn [list $net $offset $x1 $x2]
        set y [expr {$yc + $offset}]
        rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
        if {[dict exists $columns $net]} {
            foreach column [dict get $columns $net] {
                via2 $column $y
                connect $net $y
            }
        }
        set ::track_at($net) [list $x1 $y]
    }

    # ring, tied to the columns of its net on both sides
    set ring_top [expr {$yc + $above + $margin}]
    set ring_bottom [expr {$yc - $below - $margin}]
    guard_ring [expr {$body eq "vss" ? "substrate" : "nwell"}] $ring_left $ring_bottom $ring_right $ring_top
    foreach column [dict get $columns $body] {
        foreach y [list $ring_top $ring_bottom] {
            via1_wide $column $y
            via2 $column $y
            connect $body $y
        }
    }
    return [list $ring_left $ring_bottom $ring_right $ring_top]
}

# rows
set top 0.0
foreach row $rows {
    set name [lindex $row 0]
    set ring($name) [draw_row $row $top]
    set top [expr {[lindex $ring($name) 1] - [dict get $ring_gaps $name]}]
}

# cmfb strap between the switch and cascode rows, on the centre column
set resistor_y [expr {([lindex $ring(nswitches) 1] + [lindex $ring(ncascodes) 3]) / 2.0}]
lassign [dict get $schematic rcmfb] model nets values
set cell [make_cell res_generic_m1 w [dict get $values w] l [dict get $values l]]
box 0 0 0 0
getcell $cell child 0 0 parent 0um [ongrid $resistor_y]um
foreach net $nets sign {-1 1} {
    set y [expr {$resistor_y + $sign * 0.7}]
    via1_wide 0 $y
    via2 0 $y
    connect $net $y
}

# capacitors beside the middle rows, bottom plates facing the devices; the top plate leaves
# upward into the gap above its capacitor
set cap_gap 1.6
set inner 0.0
foreach name {pcascodes pswitches nswitches ncascodes} {
    set inner [expr {max($inner, [lindex $ring($name) 2])}]
}
set inner [expr {max($inner, 7.2) + 1.2}]
proc capacitor {name side y_bottom} {
    global schematic inner columns
    lassign [dict get $schematic $name] model nets values
    lassign $nets top_net bottom_net
    set w [dict get $values w]
    set l [dict get $values l]
    set half_width [expr {($w + 1.86) / 2.0}]
    set half_height [expr {($l + 0.4) / 2.0}]
    set xc [expr {$side * ($inner + $half_width)}]
    set yc [ongrid [expr {$y_bottom + $half_height}]]
    box 0 0 0 0
    getcell [make_cell cap_mim_m3_1 w $w l $l] child 0 0 parent [ongrid $xc]um ${yc}um
    if {$side > 0} {sideways}

    # bottom plate strip, at the inner edge
    set strip [expr {$xc - $side * ($half_width - 0.26)}]
    set column [dict get $columns $bottom_net]
    rect m4 [expr {min($strip, $column)}] [expr {$yc - 0.2}] [expr {max($strip, $column)}] [expr {$yc + 0.2}]
    via3 $column $yc
    connect $bottom_net $yc

    # top plate
    set plate [expr {$xc + $side * ($half_width - 0.2 - $w / 2.0)}]
    set exit [expr {$yc + $half_height + 0.8}]
    rect m4 [expr {$plate - 0.2}] [expr {$yc + $half_height - 0.6}] [expr {$plate + 0.2}] [expr {$exit + 0.2}]
    set column [lindex [dict get $columns $top_net] [expr {$side > 0 ? "end" : 0}]]
    rect m4 [expr {min($plate, $column) - 0.2}] [expr {$exit - 0.2}] [expr {max($plate, $column) + 0.2}] [expr {$exit + 0.2}]
    via3 $column $exit
    connect $top_net $exit
    return [expr {$yc + $half_height}]
}
foreach side {-1 1} suffix {p n} {
    set y [expr {[lindex $ring(ncascodes) 1]}]
    foreach name [list c_load_$suffix c_sense_$suffix c_refresh_$suffix] {
        set y [expr {[capacitor $name $side $y] + $cap_gap}]
    }
}

# columns span their connections; two columns on one line must not meet
set spans {}
foreach net [lsort [array names connections]] {
    set low [tcl::mathfunc::min {*}$connections($net)]
    set high [tcl::mathfunc::max {*}$connections($net)]
    foreach x [dict get $columns $net] {
        foreach item $spans {
            lassign $item other other_x a b
            if {$other_x == $x && $low < $b + 0.8 && $a < $high + 0.8} {error "columns $net and $other meet"}
        }
        lappend spans [list $net $x $low $high]
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}

# ports on their tracks or columns, then the inner nets that benches probe
set order 1
foreach net {inp inn outp outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n preset vdd vss} {
    if {[dict exists $columns $net]} {
        set x [lindex [dict get $columns $net] 0]
        port_label $net metal3 $x [expr {[tcl::mathfunc::min {*}$connections($net)] + 0.1}] $order
    } else {
        lassign $track_at($net) x y
        port_label $net metal2 [expr {$x + 0.2}] $y $order
    }
    incr order
}
at 0 [expr {$resistor_y + 1.15}] 0.2 0.2
label cmfb center metal3
at 0 [expr {$resistor_y - 1.15}] 0.2 0.2
label cmfb_gate center metal3

gds write build/layout/ota2.gds
quit -noprompt
