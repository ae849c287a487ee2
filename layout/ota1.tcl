# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl

source layout/draw.tcl

set schematic [read_netlist build/netlist/ota1.spice]

# layout units of each device; every unit has the device's fingers divided evenly
set units {
    m_top_p 4  m_top_n 4  m_tail 2  m_in_p 4  m_in_n 4  m_sink_p 4  m_sink_n 4  m_sink_cm_p 4  m_sink_cm_n 4
}
set bottom_gates {
    m_in_n m_pcas_n m_ncas_n n_aux_in_n p_aux_in_n
    s_refresh_out_p_phi1_p s_refresh_out_p_phi2_p s_refresh_ctrl_p_phi1_p s_refresh_ctrl_p_phi2_p
    s_refresh_out_n_phi1_p s_refresh_out_n_phi2_p s_refresh_ctrl_n_phi1_p s_refresh_ctrl_n_phi2_p
    s_refresh_out_p_phi1_n s_refresh_out_p_phi2_n s_refresh_ctrl_p_phi1_n s_refresh_ctrl_p_phi2_n
    s_refresh_out_n_phi1_n s_refresh_out_n_phi2_n s_refresh_ctrl_n_phi1_n s_refresh_ctrl_n_phi2_n
    s_preset_outp s_preset_outn s_preset_cmfb
}

set switches_p {s_refresh_ctrl_p_phi2 s_refresh_out_p_phi2 s_refresh_out_p_phi1 s_refresh_ctrl_p_phi1}
set switches_n [string map {_p_ _n_} [lreverse $switches_p]]
set switches [concat $switches_p $switches_n]

# rows from top to bottom: name, centred group or device, tracks (net and offsets from the
# diffusion centre, top and bottom meaning the gate contacts and ring the guard ring on the far
# side), groups (body, dummy as model w l nf, units); d is a dummy and -N a space of N um
set rows [list \
    [list sources 0 \
        {vdd ring top_p 1.0 top_n -1.0 vbpl {top 0} cmref_top 0} \
        [list [list vdd {pfet_01v8 8 2 1} \
            {d m_long_p_diode m_top_p m_top_n m_top_n m_top_p m_top_p m_top_n m_top_n m_top_p m_cmref_top d}]]] \
    [list tail m_tail \
        {vdd 1.4 tail 0 vbnl 0 n_aux_tail 0 p_aux_fold_p 0 p_aux_fold_n 0 p_aux_cm_tail 0 vcmref 0 vbp top} \
        [list [list vdd {pfet_01v8 4 1 1} \
            {d m_long_n_src n_aux_tail m_tail m_tail -4 p_aux_top_p p_aux_top_n p_aux_cm_tail m_cmref_tail d}]]] \
    [list input 1 \
        {n_aux_tail 0 n_aux_fold_p 0.6 n_aux_fold_n -0.6 tail 0 fold_p 1.32 fold_n -1.32 inp top inn bottom
         p_aux_cm_tail -1.2 p_aux_cm_dump -1.8 p_aux_cm 0 gate_p_p 1.6 vbpc 2.2 gate_p_n 1.6} \
        [list [list n_aux_tail {pfet_01v8_lvt 2 0.35 1} {d n_aux_in_p n_aux_in_n d}] \
            [list tail {pfet_01v8_lvt 6 0.5 1} {d m_in_p m_in_n m_in_n m_in_p m_in_p m_in_n m_in_n m_in_p d}] \
            [list p_aux_cm_tail {} {p_aux_cm_sense_p p_aux_cm_ref p_aux_cm_sense_n}]]] \
    [list pcascodes 1 \
        {vdd 2.2 top_p 1.5 top_n 0.9 outp -0.7 outn -0.7 gate_p_p {top 0.3} gate_p_n {bottom -0.9}
         n_aux_cm_dump {4.52 0.3} n_aux_cm {top 0.3} vbpc 3.92 n_aux_top_p -0.3 n_aux_top_n -0.3
         gate_n_p -0.9 gate_n_n -0.9 p_aux_fold_p -0.3 p_aux_fold_n -0.3 vcmref 0.3 cmref_top -0.3} \
        [list [list vdd {} {n_aux_top_p n_aux_pcas_p n_aux_cm_dump_diode n_aux_cm_diode -0.9 n_aux_pcas_n n_aux_top_n -7.68}] \
            [list vdd {pfet_01v8_lvt 4 0.5 1} {d m_pcas_p m_pcas_n d}] \
            [list vdd {} {-9.68 p_aux_pcas_p -1 p_aux_pcas_n m_cmref_pcas}]]] \
    [list ncascodes 1 \
        {vss -2.2 vbpl 0 n_aux_cm_tail -0.9 n_aux_fold_p -1.5 n_aux_fold_n -1.5 n_aux_cm_dump 0.3 n_aux_cm -0.3
         gate_n_p {top 0.3} gate_n_n {bottom 0.3 5.175} vbnc 3.375 vbn 3.975 vbnl 4.575
         fold_p 0.6 fold_n 0.6 outp -0.6 outn -0.6 top_p top top_n bottom p_aux_tail -0.6
         p_aux_fold_p 0.6 p_aux_fold_n 0.6 gate_p_p -1.5 gate_p_n 0.3 p_aux_bottom_p -0.9 p_aux_bottom_n -0.9
         p_aux_cm {4.575 -0.3} p_aux_cm_dump {4.575 -0.3}} \
        [list [list vss {} {m_long_p_src n_aux_cm_tail n_aux_sink_p n_aux_ncas_p n_aux_cm_sense_p n_aux_cm_ref
             n_aux_cm_sense_n n_aux_ncas_n n_aux_sink_n}] \
            [list vss {nfet_01v8_lvt 2 0.5 1} {d m_ncas_p m_ncas_n d}] \
            [list vss {nfet_01v8_lvt 2 0.5 1} {p_aux_ncas_p p_aux_sink_p p_aux_cm_diode p_aux_sink_n p_aux_ncas_n
             p_aux_cm_dump_diode p_aux_tail d p_aux_in_p p_aux_in_n d}]]] \
    [list sinks 0 \
        {vss ring fold_p 0.6 fold_n -0.6 vcmref {0 top} vbnl top} \
        [list [list vss {nfet_01v8 5 5 1} \
            {d m_sink_p m_sink_n m_sink_n m_sink_p m_sink_p m_sink_n m_sink_n m_sink_p m_cmref_sink m_cmref_diode d}]]] \
    [list sinks_cm 0 \
        {vss ring fold_p 0.6 fold_n -0.6 vbnl {0 top} cmfb top} \
        [list [list vss {nfet_01v8 5 5 1} \
            {m_long_n_diode d m_sink_cm_n m_sink_cm_p m_sink_cm_p m_sink_cm_n m_sink_cm_n m_sink_cm_p m_sink_cm_p
             m_sink_cm_n d}]]] \
    [list pswitches 0 \
        {refresh_ctrl_p 0.9 refresh_ctrl_n 0.9 refresh_out_p 1.5 refresh_out_n 1.5 vcm 2.1 outp 2.7 outn 2.7
         cmfb 3.3 vcmref 3.9 phi1_n -1.1 phi2_n -1.7 vdd -2.3} \
        [list [list vdd {} [lmap name $switches {string cat $name _p}]]]] \
    [list nswitches 0 \
        {refresh_ctrl_p 0.9 refresh_ctrl_n 0.9 refresh_out_p 1.5 refresh_out_n 1.5 vcm 2.1 outp 2.7 outn 2.7
         cmfb 3.3 vcmref 3.9 phi1 -1.1 phi2 -1.7 preset bottom vss -2.9} \
        [list [list vss {} [concat [lmap name $switches_p {string cat $name _n}] s_preset_outp s_preset_cmfb \
            s_preset_outn [lmap name $switches_n {string cat $name _n}]]]]] \
]

# metal3 columns: net, x and the rows or capacitors that it joins
set columns [list \
    {tail 0 tail input} \
    {fold_p -7.2 input ncascodes sinks sinks_cm}  {fold_n 7.2 input ncascodes sinks sinks_cm} \
    {outp -3.2 pcascodes ncascodes pswitches nswitches}  {outn 3.2 pcascodes ncascodes pswitches nswitches} \
    {top_p 26.4 sources pcascodes ncascodes}  {top_n 29.5 sources pcascodes ncascodes} \
    {p_aux_fold_p 28.6 tail pcascodes ncascodes}  {p_aux_fold_n 31.1 tail pcascodes ncascodes} \
    {gate_p_p 21.96 input pcascodes ncascodes c_comp_p_p}  {gate_p_n 27.5 input pcascodes ncascodes} \
    {gate_p_n 32.3 pcascodes c_comp_p_n} \
    {p_aux_cm 18.8 input ncascodes}  {p_aux_cm_dump 23.2 input ncascodes}  {vbpc 24.6 input pcascodes} \
    {p_aux_cm_tail 33.5 tail input}  {cmref_top 42.0 sources pcascodes} \
    {vcmref 49.0 tail pcascodes sinks pswitches nswitches} \
    {n_aux_tail -27.2 tail input}  {n_aux_fold_p -36.0 input ncascodes}  {n_aux_fold_n -20.9 input ncascodes} \
    {gate_n_p -35.0 pcascodes ncascodes c_feed_n_p}  {gate_n_n -26.9 pcascodes ncascodes c_feed_n_n} \
    {n_aux_cm -31.1 pcascodes ncascodes c_feed_n_p}  {n_aux_cm -23.0 ncascodes c_feed_n_n} \
    {n_aux_cm_dump -32.3 pcascodes ncascodes} \
    {vbnl -52.5 tail ncascodes sinks sinks_cm}  {vbpl -45.0 sources ncascodes} \
    {cmfb 0 sinks_cm pswitches nswitches} \
    {refresh_ctrl_p -4.8 pswitches nswitches}  {refresh_ctrl_n 4.8 pswitches nswitches} \
    {refresh_out_p -0.9 pswitches nswitches}  {refresh_out_n 0.9 pswitches nswitches} \
    {vcm -4.0 pswitches nswitches} \
    {vdd 35.2 tail pcascodes}  {vdd 24.86 pswitches c_comp_p_p} \
    {vss -57.7 ncascodes sinks sinks_cm nswitches}  {vss 57.7 ncascodes sinks sinks_cm nswitches} \
]

# capacitors: name, centre, mirrored, the row that it sits below, and the rows whose tracks its
# plates join (the top plate first); a plate on a listed column needs no row
set capacitors {
    c_feed_n_p -31.83 1 ncascodes {} {}  c_feed_n_n -23.73 1 ncascodes {} {}
    c_comp_p_p 22.69 0 ncascodes {} pcascodes  c_comp_p_n 33.03 0 ncascodes {} pcascodes
    c_load_p -26.23 0 nswitches nswitches nswitches  c_sense_p -13.88 0 nswitches nswitches nswitches
    c_refresh_p -4.07 0 nswitches {} {}  c_refresh_n 4.07 1 nswitches {} {}
    c_sense_n 13.88 1 nswitches nswitches nswitches  c_load_n 26.23 1 nswitches nswitches nswitches
}

# plate positions: the top plate's centre and the bottom plate's strip, whose columns are added
proc plates {name xc mirrored} {
    lassign [dict get $::schematic $name] model nets values
    set half_width [expr {([dict get $values w] + 1.86) / 2.0}]
    set sign [expr {$mirrored ? -1 : 1}]
    return [list [expr {$xc - $sign * 0.73}] [expr {$xc + $sign * ($half_width - 0.26)}]]
}
foreach {name xc mirrored above top_row bottom_row} $capacitors {
    lassign [dict get $schematic $name] model nets
    foreach net $nets x [plates $name $xc $mirrored] row [list $top_row $bottom_row] {
        if {$row ne ""} {lappend columns [list $net $x $row $name]}
    }
}

# spacing between ring centre lines below each row, from a row's content to its ring, between
# units of a group and between the rings of two groups; a row with no gap below shares its
# bottom ring line, and so its n-well, with the next row
set ring_gaps {sources 0 tail 2.2 input 2.2 pcascodes 1.8 ncascodes 1.2 sinks 1.2 sinks_cm 1.8 pswitches 1.8
    nswitches 0}
set margin 0.5
set unit_gap 0.4
set group_gap 3.4

load ota1 -silent
box 0 0 0 0

array set connections {}
proc connect {net x y} {
    global connections
    lappend connections($net,[ongrid $x]) $y
}

# one unit of a row: model, finger width and length, fingers, gate side, stripe nets, gate net
proc unit_of {name dummy} {
    global schematic units bottom_gates
    if {$name eq "d"} {
        lassign $dummy model width length fingers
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

proc pitch_of {length} {
    return [expr {$length + 0.29}]
}

proc row_columns {net row_name} {
    set xs {}
    foreach column $::columns {
        if {[lindex $column 0] eq $net && [lsearch [lrange $column 2 end] $row_name] >= 0} {
            lappend xs [lindex $column 1]
        }
    }
    return $xs
}

proc body_offset {tracks body} {
    foreach offset [dict get $tracks $body] {
        if {[string is double $offset]} {return $offset}
    }
    return ""
}

proc draw_row {row top} {
    global margin unit_gap group_gap columns
    lassign $row row_name centre tracks groups

    # unit sizes, the row's height and each unit's left edge
    set above 0.0
    set below 0.0
    set widest 0.0
    set x 0.0
    set placed {}
    set spans {}
    foreach group $groups {
        lassign $group body dummy names
        set first_x ""
        set count [llength [lsearch -all -inline -not -glob $names -*]]
        set index 0
        foreach name $names {
            if {[string match -* $name]} {
                set x [expr {$x + ($name eq "-" ? 1.0 : -$name)}]
                continue
            }
            set info [unit_of $name $dummy]
            lassign $info model width length fingers side
            set span [expr {$fingers * [pitch_of $length] + 0.29}]
            if {$first_x eq ""} {set first_x $x}
            set last_x [expr {$x + $span}]
            set reach [expr {$width / 2.0 + ([string match p* $model] ? 0.32 : 0.275) + 0.2}]
            set plain [expr {$width / 2.0 + 0.15}]
            if {$side eq "top"} {
                set above [expr {max($above, $reach)}]
                set below [expr {max($below, $plain)}]
            } else {
                set above [expr {max($above, $plain)}]
                set below [expr {max($below, $reach)}]
            }
            if {$width > $widest} {
                set widest $width
                set top_bar [expr {$width / 2.0 + ([string match p* $model] ? 0.32 : 0.275)}]
            }
            set position [expr {$index == 0 ? "first" : ($index == $count - 1 ? "last" : "inner")}]
            incr index
            lappend placed [list $name $info [expr {$x + $span / 2.0}] [llength $spans] $position $body]
            set x [expr {$x + $span + $unit_gap}]
        }
        lappend spans [list $first_x $last_x]
        set x [expr {$x - $unit_gap + $group_gap}]
    }
    foreach {net offsets} $tracks {
        foreach offset $offsets {
            if {$offset eq "ring"} continue
            if {$offset eq "top"} {set offset $top_bar}
            if {$offset eq "bottom"} {set offset -$top_bar}
            set above [expr {max($above, $offset + 0.19)}]
            set below [expr {max($below, 0.19 - $offset)}]
        }
    }
    set yc [ongrid [expr {$top - $margin - $above}]]
    set ring_top [expr {$yc + $above + $margin}]
    set ring_bottom [expr {$yc - $below - $margin}]
    if {[string is integer $centre]} {
        lassign [lindex $spans $centre] a b
    } else {
        set edges {}
        foreach item $placed {
            lassign $item name info xc
            if {$name ne $centre} continue
            set half_span [expr {([lindex $info 3] * [pitch_of [lindex $info 2]] + 0.29) / 2.0}]
            lappend edges [expr {$xc - $half_span}] [expr {$xc + $half_span}]
        }
        set a [tcl::mathfunc::min {*}$edges]
        set b [tcl::mathfunc::max {*}$edges]
    }
    set shift [expr {-($a + $b) / 2.0}]

    # neighbours in a group with one gate net on one bar share the bar, and the unit of each run
    # nearest the net's column takes the via
    set runs {}
    set previous ""
    set index 0
    foreach item $placed {
        lassign $item name info xc group_index
        lassign $info model width length fingers side stripe_nets gate
        set key [list $group_index $gate $side $width [string index $model 0]]
        set join($index) [expr {$name ne "d" && $key eq $previous}]
        if {$join($index)} {
            lset runs end [concat [lindex $runs end] $index]
        } else {
            lappend runs $index
        }
        set previous [expr {$name eq "d" ? "" : $key}]
        incr index
    }
    foreach run $runs {
        set gate [lindex $placed [lindex $run 0] 1 6]
        set target [lindex [concat [row_columns $gate $row_name] [lindex $placed [lindex $run 0] 2]] 0]
        set best ""
        foreach index $run {
            set distance [expr {abs([lindex $placed $index 2] + $shift - $target)}]
            if {$best eq "" || $distance < $best - 0.001} {
                set best $distance
                set chosen $index
            }
        }
        foreach index $run {set via($index) [expr {$index == $chosen}]}
    }

    # place the units
    set vias {}
    set index -1
    foreach item $placed {
        incr index
        lassign $item name info xc group_index position body
        lassign $info model width length fingers side stripe_nets gate
        set xc [ongrid [expr {$xc + $shift}]]
        set pitch [pitch_of $length]
        set ring_left [expr {[lindex $spans $group_index 0] + $shift - $margin}]
        set ring_right [expr {[lindex $spans $group_index 1] + $shift + $margin}]

        set pmos [string match p* $model]
        set shift_y [expr {$pmos ? 0.18 : 0.155}]
        set to_gate [expr {$pmos ? 0.32 : 0.275}]
        set top_contact [expr {$side eq "top"}]
        set cell [make_cell $model w $width l $length nf $fingers guard 0 topc $top_contact botc [expr {!$top_contact}]]
        set y0 [expr {$top_contact ? $yc + $shift_y : $yc - $shift_y}]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${xc}um [ongrid $y0]um

        set half [expr {$width / 2.0}]
        set bar [expr {$top_contact ? $yc + $half + $to_gate : $yc - $half - $to_gate}]
        set first [expr {$xc - $fingers * $pitch / 2.0}]
        set last [expr {$xc + $fingers * $pitch / 2.0}]

        # dummies are shorted on metal1 and tied to the ring beside them, or inside a group to
        # the body's track
        if {$name eq "d"} {
            rect m1 [expr {$first - 0.115}] [expr {$yc - $half}] [expr {$last + 0.115}] [expr {$bar + 0.115}]
            if {$position eq "first"} {
                rect m1 $ring_left [expr {$yc - $half}] $first [expr {$bar + 0.115}]
            } elseif {$position eq "last"} {
                rect m1 $last [expr {$yc - $half}] $ring_right [expr {$bar + 0.115}]
            } else {
                set offset [body_offset $tracks $body]
                if {$offset eq ""} {
                    rect m1 [expr {$xc - 0.115}] $ring_bottom [expr {$xc + 0.115}] $yc
                } else {
                    rect m1 [expr {$xc - 0.115}] [expr {min($yc, $yc + $offset)}] [expr {$xc + 0.115}] [expr {max($yc, $yc + $offset)}]
                    via1_tall $xc [expr {$yc + $offset}]
                    lappend vias $body $offset $xc
                }
            }
            continue
        }

        # gate contacts of all fingers joined on metal1, and taken to the gate's track from
        # a finger's centre, since an even unit has a stripe at its centre
        set bar_left [expr {$join($index) ? $bar_end : $first + $pitch / 2.0 - 0.1}]
        set bar_end [expr {$last - $pitch / 2.0 + 0.1}]
        rect m1 $bar_left [expr {$bar - 0.115}] $bar_end [expr {$bar + 0.115}]
        if {$via($index)} {
            set gate_x [expr {$fingers % 2 ? $xc : $xc - $pitch / 2.0}]
            set offset ""
            set reach [expr {$half + $to_gate - 0.001}]
            foreach candidate [dict get $tracks $gate] {
                if {$candidate eq $side || ([string is double $candidate] &&
                        ($top_contact ? $candidate >= $reach : $candidate <= -$reach))} {
                    set offset $candidate
                    break
                }
            }
            if {$offset eq ""} {error "$name in $row_name has no track for its gate $gate"}
            if {$offset eq "top"} {set offset $top_bar}
            if {$offset eq "bottom"} {set offset -$top_bar}
            set target [expr {$yc + $offset}]
            if {abs($target - $bar) < 0.001} {
                via1_wide $gate_x $bar
            } else {
                rect m1 [expr {$gate_x - 0.115}] [expr {min($bar, $target)}] [expr {$gate_x + 0.115}] [expr {max($bar, $target)}]
                via1_tall $gate_x $target
            }
            lappend vias $gate $offset $gate_x
        }

        # source and drain stripes to their tracks; a mirrored unit swaps them when the count is odd
        set mirrored [expr {$xc > 0 && $fingers % 2}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [lindex $stripe_nets [expr {($i + $mirrored) % 2}]]
            set xi [expr {$first + $i * $pitch}]
            set reached 0
            foreach offset [dict get $tracks $net] {
                if {$offset eq "ring"} {
                    set edge [expr {$top_contact ? $ring_bottom : $ring_top}]
                    rect m1 [expr {$xi - 0.115}] [expr {min($yc, $edge)}] [expr {$xi + 0.115}] [expr {max($yc, $edge)}]
                    set reached 1
                    continue
                }
                if {![string is double $offset]} continue
                set target [expr {$yc + $offset}]
                if {abs($offset) + 0.18 > $half} {
                    if {($offset > 0) == $top_contact} continue
                    rect m1 [expr {$xi - 0.115}] [expr {min($yc, $target)}] [expr {$xi + 0.115}] [expr {max($yc, $target)}]
                }
                via1_tall $xi $target
                lappend vias $net $offset $xi
                set reached 1
            }
            if {!$reached} {error "$name in $row_name cannot reach a $net track"}
        }
    }

    # rings, with their body's first track run onto both sides
    foreach group $groups span $spans {
        set body [lindex $group 0]
        set ring_left [expr {[lindex $span 0] + $shift - $margin}]
        set ring_right [expr {[lindex $span 1] + $shift + $margin}]
        guard_ring [expr {$body eq "vss" ? "substrate" : "nwell"}] $ring_left $ring_bottom $ring_right $ring_top
        set offset [body_offset $tracks $body]
        if {$offset eq ""} {
            # a ring with no body track reaches each of its body's columns by a metal2 stub
            # from its nearer side
            foreach column [row_columns $body $row_name] {
                set side [expr {abs($column - $ring_left) < abs($column - $ring_right) ? $ring_left : $ring_right}]
                via1_wide $side $yc
                rect m2 [expr {min($side, $column) - 0.2}] [expr {$yc - 0.19}] [expr {max($side, $column) + 0.2}] [expr {$yc + 0.19}]
                via2 $column $yc
                connect $body $column $yc
            }
            continue
        }
        foreach side [list $ring_left $ring_right] {
            via1_wide $side [expr {$yc + $offset}]
            lappend vias $body $offset $side
        }
    }

    # metal2 tracks, reaching the columns of their nets
    set drawn {}
    foreach {net offsets} $tracks {
        set column_x [row_columns $net $row_name]
        foreach offset $offsets {
            if {$offset eq "ring"} continue
            if {$offset eq "top"} {set offset $top_bar}
            if {$offset eq "bottom"} {set offset -$top_bar}
            set xs {}
            foreach {via_net via_offset via_x} $vias {
                if {$via_net eq $net && $via_offset == $offset} {lappend xs $via_x}
            }
            if {![llength $xs]} continue
            set xs [concat $xs $column_x]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            foreach other $drawn {
                lassign $other other_net other_offset a b
                if {abs($other_offset - $offset) < 0.5 && $x1 < $b + 0.2 && $a < $x2 + 0.2} {
                    error "tracks $net and $other_net meet in $row_name"
                }
            }
            lappend drawn [list $net $offset $x1 $x2]
            set y [expr {$yc + $offset}]
            rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
            foreach column $column_x {
                via2 $column $y
                connect $net $column $y
            }
            set ::track_at($net) [list $x1 $x2 $y]
        }
    }
    return $ring_bottom
}

# capacitors of one band, each plate rising on metal4 to a via3 at the foot of its column
proc draw_capacitors {row_name cap_top} {
    global capacitors schematic
    # the via3 pads stand 1.6 um above the plates, since capm.11 keeps unrelated metal3 1.34 um from a capm
    set exit [expr {$cap_top + 1.6}]
    set bottom $cap_top
    foreach {name xc mirrored above top_row bottom_row} $capacitors {
        if {$above ne $row_name} continue
        lassign [dict get $schematic $name] model nets values
        set l [dict get $values l]
        set yc [ongrid [expr {$cap_top - ($l + 0.4) / 2.0}]]
        set bottom [expr {min($bottom, $cap_top - $l - 0.4)}]
        box 0 0 0 0
        # the top plate's via3 covers a tenth of the plate, since Magic counts metal4 over the
        # whole plate as about 35 fF more between the plates, on top of the MIM's own
        getcell [make_cell cap_mim_m3_1 w [dict get $values w] l $l ccov 10] child 0 0 parent [ongrid $xc]um ${yc}um
        if {$mirrored} {sideways}
        foreach net $nets x [plates $name $xc $mirrored] foot [list [expr {$yc + $l / 2.0 - 0.6}] $yc] {
            rect m4 [expr {$x - 0.2}] $foot [expr {$x + 0.2}] [expr {$exit + 0.2}]
            via3 $x $exit
            connect $net $x $exit
        }
    }
    return $bottom
}

# rows, and the capacitors below some of them
set bands [lsort -unique [lmap {name xc mirrored above top_row bottom_row} $capacitors {set above}]]
set top 0.0
foreach row $rows {
    set row_name [lindex $row 0]
    set top [draw_row $row $top]
    if {$row_name in $bands} {
        set top [draw_capacitors $row_name [expr {$top - 1.2}]]
    }
    set top [expr {$top - [dict get $ring_gaps $row_name]}]
}

# columns span their connections; two columns that meet must be of one net
set spans {}
foreach key [lsort [array names connections]] {
    lassign [split $key ,] net x
    set low [tcl::mathfunc::min {*}$connections($key)]
    set high [tcl::mathfunc::max {*}$connections($key)]
    foreach item $spans {
        lassign $item other other_x a b
        if {$other ne $net && abs($other_x - $x) < 0.79 && $low < $b + 0.8 && $a < $high + 0.8} {
            error "columns $net and $other meet"
        }
    }
    lappend spans [list $net $x $low $high]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# ports at the foot of a column or the left end of a track, then the inner nets that benches probe
proc label_at {net} {
    global spans track_at
    foreach item $spans {
        lassign $item other x low
        if {$other eq $net} {return [list metal3 $x [expr {$low + 0.1}]]}
    }
    lassign $track_at($net) x1 x2 y
    return [list metal2 [expr {$x1 + 0.2}] $y]
}
set order 1
foreach net {inp inn outp outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n preset vdd vss} {
    port_label $net {*}[label_at $net] $order
    incr order
}
foreach net {cmfb gate_n_p gate_n_n gate_p_p gate_p_n n_aux_cm p_aux_cm fold_p fold_n top_p top_n} {
    lassign [label_at $net] layer x y
    at $x $y 0.2 0.2
    label $net center $layer
}

gds write build/layout/ota1.gds
quit -noprompt
