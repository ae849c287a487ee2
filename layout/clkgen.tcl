# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clkgen.tcl

source layout/draw.tcl

# a rectangle given by any two corners
proc fill {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# tap ring with its strips centred on x1, x2, y1 and y2, contacted clear of the corners as the
# kit's own device rings are
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set half 0.085
    foreach layer [list $diffusion locali] {
        fill $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        fill $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        fill $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        fill $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    fill $contact [expr {$x1 + 0.4}] [expr {$y1 - $half}] [expr {$x2 - 0.4}] [expr {$y1 + $half}]
    fill $contact [expr {$x1 + 0.4}] [expr {$y2 - $half}] [expr {$x2 - 0.4}] [expr {$y2 + $half}]
    fill $contact [expr {$x1 - $half}] [expr {$y1 + 0.4}] [expr {$x1 + $half}] [expr {$y2 - 0.4}]
    fill $contact [expr {$x2 - $half}] [expr {$y1 + 0.4}] [expr {$x2 + $half}] [expr {$y2 - 0.4}]
}

# metal1 rail over a ring side, with mcon along the contacted part of the side
proc rail_strap {y x1 x2 tap_left tap_right} {
    fill m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    fill viali [expr {$tap_left + 0.4}] [expr {$y - 0.085}] [expr {$tap_right - 0.4}] [expr {$y + 0.085}]
}

proc bbox {} {
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

proc place_turned {cell orientation x y name} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
    return [bbox]
}

set schematic [read_netlist build/netlist/clkgen.spice]

# columns, left to right: NMOS unit and the side of its source, PMOS unit and the side of its
# source; a two-finger device takes two neighbouring columns, one finger each, drains inside
set path_columns {
    mnareq@ l mpareq@ l    mnbreq@ r mpbreq@ l
    mngap@ l mpgap@ l      mnsq@ l mpsq@ l        mnea@ l mpea@ l      mneb@ l mpeb@ l
    mntrip@ l mptrip@ l    mntrip@ r - -          mnlate@ l mplate@ l
    mnaph@ l mpaph@ l      mnbph@ r mpbph@ l      mnape@ l mpape@ l    mnbpe@ r mpbpe@ l
    mnd@t l mpd@t l        mnd@t r mpd@t r        mnd@m l mpd@m l
    mnd@c l mpd@c l        mnd@c r mpd@c r
    mnde@t l mpde@t l      mnde@t r mpde@t r      mnde@m l mpde@m l
    mnde@c l mpde@c l      mnde@c r mpde@c r
    mnfb@ l mpfb@ l
}
set logic_columns {
    mnckb l mpckb l        mnck l mpck l
    mnblw l mpblw l        mnalw l mpalw r        mnbln l mpbln l      mnaln l mpaln r
    mnlatch l mplatch l    mnlatch r mplatch r
    mno2 l mpo2 l          mndn l mpdn l
    mnbgp l mpbgp l        mnagp l mpagp r        mnbgn l mpbgn l      mnagn l mpagn r
    mndpt l mpdpt l        mndpt r mpdpt r        mndpm l mpdpm l
    mndpc l mpdpc l        mndpc r mpdpc r
    mndnt l mpdnt l        mndnt r mpdnt r        mndnm l mpdnm l
    mndnc l mpdnc l        mndnc r mpdnc r
}

# metal3 tracks of each channel, counted from the NMOS side; q must sit nearer the NMOS side than
# a and r, because the two gate lines of the trip column share a lane and the r strap passes the q drop
set path_tracks {
    {q@ y@ phi@e} {r@ a@ phi@e_n} {CLOCK t@ ye@ fb@} {s@ w@ b@ phi@} {fb~} {u@ k@ d@_z de@_z} {phi@_n}
}
set logic_tracks {
    {clk phi2e_n} {d yn} {ck phi1e_n} {ckb latch_b d_b dacp} {lw latch} {y2 dp_z dn_z} {o2 dacp_n}
    {yp dacn} {dacn_n}
}

set stripes [list \
    phase1 [string map {@ 1 ~ 2 CLOCK ckb} $path_columns] [string map {@ 1 ~ 2 CLOCK ckb} $path_tracks] \
    phase2 [string map {@ 2 ~ 1 CLOCK ck} $path_columns] [string map {@ 2 ~ 1 CLOCK ck} $path_tracks] \
    logic $logic_columns $logic_tracks]

# stripe levels from the NMOS rail, um
set pitch 1.1
set track_pitch 0.7
set n_top 1.5
set n_ring 2.225
set first_track 2.6
proc p_levels {tracks} {
    set ring [expr {$::first_track + $::track_pitch * ($tracks - 1) + 0.6}]
    set bottom [expr {$ring + 0.77}]
    return [list $ring $bottom [expr {$bottom + 3.86}]]
}

load clkgen -silent
box 0 0 0 0

# delay parts
foreach name {early gap} {
    lassign [dict get $schematic c${name}1] - - values
    set mim($name) [make_cell cap_mim_m3_1 w [dict get $values w] l [dict get $values l]]
    lassign [dict get $schematic r${name}1] - - values
    set resistor($name) [make_cell res_high_po_0p35 w 0.35 l [dict get $values l] guard 0]
}

# sizes of the delay parts from a trial placement
foreach name {early gap} {
    lassign [place_turned $mim($name) 0 0 0 probe] x1 y1 x2 y2
    set mim_width($name) [expr {$x2 - $x1}]
    set mim_height($name) [expr {$y2 - $y1}]
    select cell probe
    delete
    lassign [place_turned $resistor($name) 90 0 0 probe] x1 - x2
    set head($name) [expr {($x2 - $x1) / 2.0 - 1.08}]
    select cell probe
    delete
}

# floorplan along x
set early_x [expr {0.5 + $mim_width(early) / 2.0}]
set gap_x [expr {0.5 + $mim_width(early) + 1.0 + $mim_width(gap) / 2.0}]
set gap_right [expr {$gap_x + $mim_width(gap) / 2.0}]

# metal3 keeps 1.34 um from the capacitor plates
set x_q [expr {$gap_right + 1.6}]
set x_r [expr {$x_q + 0.8}]
set x_ck [expr {$x_r + 0.8}]
set x_ckb [expr {$x_ck + 0.8}]
set first_x [expr {$x_ckb + 1.0}]
proc column_x {index} {return [expr {$::first_x + $::pitch * $index}]}
proc boundary {index} {return [expr {[column_x $index] + $::pitch / 2.0}]}
set last_x [column_x 23]
set ring_left [expr {$first_x - 0.85}]
set ring_right [expr {$last_x + 0.85}]

# metal4 drops between stripes, clear of the resistor heads
set x_y2 [boundary 11]
set x_phi1e_n [boundary 21]
set x_phi2e_n [boundary 22]
set x_fb2 [expr {$last_x + 0.8}]
set x_fb1 [expr {$x_fb2 + 0.8}]
set right_edge [expr {$x_fb1 + 0.7}]

# floorplan along y: the phase stripes mirror about their shared vss rail
set height [lindex [p_levels 7] 2]
set middle [expr {$height / 2.0 + 0.75}]
set r_gap_line [expr {$height + 1.6}]
set r_early_line [expr {$height + 2.9}]
set logic_height [lindex [p_levels 9] 2]
set logic_top [expr {-($r_early_line + 1.4)}]
array set origin [list phase1 0.0 phase2 0.0 logic [expr {$logic_top - $logic_height}]]
array set direction {phase1 1 phase2 -1 logic 1}

# x of every connection to a track, by stripe and net
array set taps {}
proc tap {stripe net x} {
    lappend ::taps($stripe,$net) $x
}

proc y_of {u} {return [expr {$::base + $::sign * $u}]}
proc band {layer x1 u1 x2 u2} {fill $layer $x1 [y_of $u1] $x2 [y_of $u2]}

# metal1 from a gate pad at the column centre x to a lane
proc gate_strap {x lane pad} {
    band m1 [expr {min($x - 0.145, $lane - 0.085)}] [expr {$pad - 0.115}] \
        [expr {max($x + 0.145, $lane + 0.085)}] [expr {$pad + 0.115}]
}

foreach {stripe columns tracks} $stripes {
    set base $origin($stripe)
    set sign $direction($stripe)
    set flip [expr {$sign > 0 ? 0 : "v"}]
    lassign [p_levels [llength $tracks]] p_ring p_bottom p_rail
    set track_of [dict create]
    set index 0
    foreach group $tracks {
        foreach net $group {dict set track_of $net [expr {$first_track + $track_pitch * $index}]}
        incr index
    }
    set track_u($stripe) $track_of

    # nets on the left and right stripe of each unit
    set lanes {}
    foreach {n_unit n_side p_unit p_side} $columns {
        set entry {}
        foreach unit [list $n_unit $p_unit] side [list $n_side $p_side] {
            if {$unit eq "-"} {
                lappend entry - - - - 0
                continue
            }
            lassign [dict get $schematic $unit] model nets values
            lassign $nets drain gate source
            set width [expr {[dict get $values w] / double([dict get $values nf])}]
            if {$side eq "l"} {lappend entry $source $drain} else {lappend entry $drain $source}
            lappend entry $gate $model $width
        }
        lappend lanes $entry
    }

    # a series node on two facing stripes of neighbouring columns is joined in the row
    array unset seen
    foreach entry $lanes {
        lassign $entry nl nr ng - - pl pr pg
        foreach net [list $nl $nr $ng $pl $pr $pg] {lappend seen($net) 1}
    }
    set local {}
    foreach net [array names seen] {
        if {[llength $seen($net)] == 2 && ![dict exists $track_of $net]} {lappend local $net}
    }

    set index 0
    foreach entry $lanes {
        lassign $entry nl nr ng n_model n_width pl pr pg p_model p_width
        set x [column_x $index]
        set left [expr {$x - 0.22}]
        set right [expr {$x + 0.22}]

        # units and their stripes
        set spans {}
        if {$n_model ne "-"} {
            set cell [make_cell $n_model w $n_width l 0.15 nf 1 guard 0 topc 1 botc 0]
            place_turned $cell $flip $x [y_of [expr {$n_top + 0.155 - $n_width / 2.0}]] ${stripe}_n$index
            foreach net [list $nl $nr] lane [list $left $right] {
                if {$net eq "vss"} {
                    band m1 [expr {$lane - 0.115}] 0 [expr {$lane + 0.115}] [expr {$n_top - $n_width + 0.05}]
                } elseif {[lsearch $local $net] >= 0} {
                    if {$lane == $right} {
                        band m1 $lane [expr {$n_top - 0.31}] [expr {$lane + $pitch - 0.44}] [expr {$n_top - 0.11}]
                    }
                } else {
                    via1_tall $lane [y_of [expr {$n_top - 0.21}]]
                    lappend spans $lane $net [expr {$n_top - 0.21}]
                }
            }
        }
        if {$p_model ne "-"} {
            set cell [make_cell $p_model w $p_width l 0.15 nf 1 guard 0 topc 0 botc 1]
            place_turned $cell $flip $x [y_of [expr {$p_bottom - 0.18 + $p_width / 2.0}]] ${stripe}_p$index
            foreach net [list $pl $pr] lane [list $left $right] {
                if {$net eq "vdd"} {
                    band m1 [expr {$lane - 0.115}] [expr {$p_bottom + $p_width - 0.05}] [expr {$lane + 0.115}] $p_rail
                } elseif {[lsearch $local $net] >= 0} {
                    if {$lane == $right} {
                        band m1 $lane [expr {$p_bottom + 0.11}] [expr {$lane + $pitch - 0.44}] [expr {$p_bottom + 0.31}]
                    }
                } else {
                    via1_tall $lane [y_of [expr {$p_bottom + 0.21}]]
                    lappend spans $lane $net [expr {$p_bottom + 0.21}]
                }
            }
        }

        # metal2 from each stripe to its track
        set verticals {}
        foreach {lane net from} $spans {
            set u [dict get $track_of $net]
            band m2 [expr {$lane - 0.1}] $from [expr {$lane + 0.1}] $u
            via2 $lane [y_of $u]
            tap $stripe $net $lane
            lappend verticals $lane $net [expr {min($from, $u)}] [expr {max($from, $u)}]
        }

        # gates on metal1 to a via stack, on the first lane whose metal2 leaves that track free
        set n_pad [expr {$n_top + 0.275}]
        set p_pad [expr {$p_bottom - 0.32}]
        set groups {}
        if {$n_model ne "-" && $p_model ne "-" && $ng eq $pg} {
            lappend groups $ng $n_pad $p_pad
        } else {
            if {$n_model ne "-"} {lappend groups $ng $n_pad $n_pad}
            if {$p_model ne "-"} {lappend groups $pg $p_pad $p_pad}
        }
        set lines {}
        foreach {net pad_a pad_b} $groups {
            if {$net eq "vss"} {
                # a gate held at vss ties to the NMOS source beside it
                set lane [expr {$nl eq "vss" ? $left : $right}]
                gate_strap $x $lane $n_pad
                gate_strap $x $lane $p_pad
                band m1 [expr {$lane - 0.085}] $n_top [expr {$lane + 0.085}] $p_pad
                continue
            }
            set u [dict get $track_of $net]
            set low [expr {min($pad_a, $pad_b, $u)}]
            set high [expr {max($pad_a, $pad_b, $u)}]
            set lane {}
            foreach candidate [list $left $right] {
                set clear 1
                foreach {position other bottom top} $verticals {
                    if {$position == $candidate && $other ne $net && $u > $bottom - 0.45 && $u < $top + 0.45} {set clear 0}
                }
                foreach {position bottom top} $lines {
                    if {$position == $candidate && $low < $top + 0.45 && $high > $bottom - 0.45} {set clear 0}
                }
                if {$clear} {
                    set lane $candidate
                    break
                }
            }
            if {$lane eq {}} {error "no free lane for gate $net in column $index of $stripe"}
            foreach pad [lsort -unique [list $pad_a $pad_b]] {gate_strap $x $lane $pad}
            band m1 [expr {$lane - 0.085}] $low [expr {$lane + 0.085}] $high
            via1_tall $lane [y_of $u]
            via2 $lane [y_of $u]
            tap $stripe $net $lane
            lappend lines $lane $low $high
        }
        incr index
    }

    # rings, well and rails
    tap_ring psubdiff psubdiffcont $ring_left [y_of 0] $ring_right [y_of $n_ring]
    tap_ring nsubdiff nsubdiffcont $ring_left [y_of $p_ring] $ring_right [y_of $p_rail]
    band nwell [expr {$ring_left - 0.4}] [expr {$p_ring - 0.35}] [expr {$ring_right + 0.4}] [expr {$p_rail + 0.35}]
    rail_strap [y_of 0] 0 $right_edge $ring_left $ring_right
    rail_strap [y_of $p_rail] 0 $right_edge $ring_left $ring_right
    set rail_y($stripe,vss) [y_of 0]
    set rail_y($stripe,vdd) [y_of $p_rail]
}

# delay capacitors and resistors of each phase path
foreach path {1 2} stripe {phase1 phase2} {
    set base $origin($stripe)
    set sign $direction($stripe)
    set tracks $track_u($stripe)
    place_turned $mim(early) 0 $early_x [y_of $middle] cearly$path
    place_turned $mim(gap) h $gap_x [y_of $middle] cgap$path

    # bottom plates to vss
    foreach x [list $early_x $gap_x] name {early gap} {
        band m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$middle - $mim_height($name) / 2.0 + 0.2}]
        via2 $x [y_of 0]
        via1_wide $x [y_of 0]
    }

    # resistors beyond the vdd rail, each with its left head over its own capacitor
    set r_gap_x [expr {$gap_x + 0.5 + $head(gap)}]
    set r_early_x [expr {$early_x - 1.0 + $head(early)}]
    place_turned $resistor(gap) 90 $r_gap_x [y_of $r_gap_line] rgap$path
    place_turned $resistor(early) 90 $r_early_x [y_of $r_early_line] rearly$path
    set heads [list \
        [expr {$r_gap_x - $head(gap)}] $r_gap_line r$path $mim_height(gap) \
        [expr {$r_gap_x + $head(gap)}] $r_gap_line t$path - \
        [expr {$r_early_x - $head(early)}] $r_early_line q$path $mim_height(early) \
        [expr {$r_early_x + $head(early)}] $r_early_line a$path -]
    foreach {x u net plate} $heads {
        band m1 [expr {$x - 0.25}] [expr {$u - 0.18}] [expr {$x + 0.25}] [expr {$u + 0.18}]
        via1_wide $x [y_of $u]
        via2 $x [y_of $u]
        via3 $x [y_of $u]
        band m3 [expr {$x - 0.3}] [expr {$u - 0.25}] [expr {$x + 0.3}] [expr {$u + 0.25}]
        if {$plate ne "-"} {
            band m4 [expr {$x - 0.2}] $u [expr {$x + 0.2}] [expr {$middle + $plate / 2.0 - 1.0}]
        } else {
            set track [dict get $tracks $net]
            band m4 [expr {$x - 0.2}] $u [expr {$x + 0.2}] $track
            via3 $x [y_of $track]
            tap $stripe $net $x
        }
    }

    # q leaves its plate below the gap capacitor, 1.5 um from its twin across the vss rail, and r
    # leaves its plate to the right
    set q_track [dict get $tracks q$path]
    set r_track [dict get $tracks r$path]
    band m4 [expr {$early_x - 1.2}] 0.75 [expr {$early_x - 0.8}] [expr {$middle - $mim_height(early) / 2.0 + 1.0}]
    band m4 [expr {$early_x - 1.2}] 0.75 [expr {$x_q + 0.2}] 1.05
    band m4 [expr {$x_q - 0.2}] 0.75 [expr {$x_q + 0.2}] $q_track
    via3 $x_q [y_of $q_track]
    tap $stripe q$path $x_q
    band m4 [expr {$gap_right - 1.5}] [expr {$r_track - 0.2}] [expr {$x_r + 0.2}] [expr {$r_track + 0.2}]
    via3 $x_r [y_of $r_track]
    tap $stripe r$path $x_r
}

# drops between stripes
set drops [list \
    ckb $x_ckb {logic phase1} ck $x_ck {logic phase2} y2 $x_y2 {phase2 logic} \
    phi1e_n $x_phi1e_n {phase1 logic} phi2e_n $x_phi2e_n {phase2 logic} \
    fb1 $x_fb1 {phase1 phase2} fb2 $x_fb2 {phase2 phase1}]
foreach {net x ends} $drops {
    set ys {}
    foreach stripe $ends {
        set base $origin($stripe)
        set sign $direction($stripe)
        set y [y_of [dict get $track_u($stripe) $net]]
        via3 $x $y
        tap $stripe $net $x
        lappend ys $y
    }
    fill m4 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys 1]
}

# inputs at the left edge, outputs at the right edge
set inputs {clk d}
set outputs {phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n latch dacp dacp_n dacn dacn_n}
foreach net [concat $inputs $outputs] {
    foreach stripe {phase1 phase2 logic} {
        if {[dict exists $track_u($stripe) $net]} {
            set edge($net) [list $stripe [expr {$net in $inputs ? 0.2 : $right_edge - 0.2}]]
            tap $stripe $net [lindex $edge($net) 1]
            break
        }
    }
}

# tracks
foreach key [array names taps] {
    lassign [split $key ,] stripe net
    set base $origin($stripe)
    set sign $direction($stripe)
    set u [dict get $track_u($stripe) $net]
    set xs [lsort -real $taps($key)]
    band m3 [expr {[lindex $xs 0] - 0.23}] [expr {$u - 0.17}] [expr {[lindex $xs end] + 0.23}] [expr {$u + 0.17}]
}

# supply straps between the stripes
fill m2 0.1 $rail_y(logic,vss) 0.4 $rail_y(phase1,vss)
foreach stripe {phase1 logic} {via1_tall 0.25 $rail_y($stripe,vss)}
fill m2 [expr {$right_edge - 0.4}] $rail_y(logic,vdd) [expr {$right_edge - 0.1}] $rail_y(phase1,vdd)
foreach stripe {phase1 phase2 logic} {via1_tall [expr {$right_edge - 0.25}] $rail_y($stripe,vdd)}

# ports in the order of the subcircuit
set order 1
foreach net [concat $inputs $outputs] {
    lassign $edge($net) stripe x
    set base $origin($stripe)
    set sign $direction($stripe)
    port_label $net metal3 $x [y_of [dict get $track_u($stripe) $net]] $order
    incr order
}
port_label vdd metal1 1.0 $rail_y(phase1,vdd) $order
port_label vss metal1 1.0 $rail_y(phase1,vss) [incr order]

gds write build/layout/clkgen.gds
quit -noprompt
