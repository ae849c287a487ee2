# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl

source layout/draw.tcl

# devices, sizes and nets come from the schematic's netlist (make netlists)
set netlist build/netlist/ota1.spice

# layout units of each device in drawing order, the refresh and preset switches after them with one each;
# d_ devices are dummies, which the schematic leaves out
set units {
    m_tail 2  m_in_p 4  m_in_n 4  d_in 2
    m_long_n_src 1  m_long_n_diode 1  m_long_p_src 1  m_long_p_diode 1
    m_cmref_tail 1  m_cmref_top 1  m_cmref_pcas 1  m_cmref_sink 1  m_cmref_diode 1
    m_sink_p 4  m_sink_n 4  m_sink_cm_p 4  m_sink_cm_n 4  d_sink 4
    m_ncas_p 1  m_ncas_n 1  m_pcas_p 1  m_pcas_n 1  m_top_p 4  m_top_n 4  d_top 2
    n_aux_tail 1  n_aux_in_p 1  n_aux_in_n 1  d_n_aux_in 2  n_aux_sink_p 1  n_aux_sink_n 1
    n_aux_ncas_p 1  n_aux_ncas_n 1  n_aux_pcas_p 1  n_aux_pcas_n 1  n_aux_top_p 1  n_aux_top_n 1
    n_aux_cm_tail 1  n_aux_cm_sense_p 1  n_aux_cm_sense_n 1  n_aux_cm_ref 1  n_aux_cm_diode 1
    n_aux_cm_dump_diode 1
    p_aux_tail 1  p_aux_in_p 1  p_aux_in_n 1  d_p_aux_in 2  p_aux_top_p 1  p_aux_top_n 1
    p_aux_pcas_p 1  p_aux_pcas_n 1  p_aux_ncas_p 1  p_aux_ncas_n 1  p_aux_sink_p 1  p_aux_sink_n 1
    p_aux_cm_tail 1  p_aux_cm_sense_p 1  p_aux_cm_sense_n 1  p_aux_cm_ref 1  p_aux_cm_diode 1
    p_aux_cm_dump_diode 1
}

# dummies: model, total W, L, fingers, drain gate source body
set dummies {
    d_in        {pfet_01v8_lvt  24  0.5   4  tail tail tail tail}
    d_sink      {nfet_01v8      20  5     4  vss vss vss vss}
    d_top       {pfet_01v8      64  2     8  vdd vdd vdd vdd}
    d_n_aux_in  {pfet_01v8_lvt  8   0.35  4  n_aux_tail n_aux_tail n_aux_tail n_aux_tail}
    d_p_aux_in  {nfet_01v8_lvt  8   0.5   4  vss vss vss vss}
}

set schematic [read_netlist $netlist]
set capacitors {}
dict for {name entry} $schematic {
    lassign $entry model nets values
    if {$model eq "cap_mim_m3_1"} {
        lappend capacitors $name [dict get $values w] [dict get $values l] {*}$nets
    } elseif {[string match s_* $name]} {
        dict set units $name 1
    } elseif {![dict exists $units $name]} {
        error "$name of the schematic has no place in the layout"
    }
}

# name, model, total W, L, fingers, units, drain gate source body
set devices {}
dict for {name count} $units {
    if {[dict exists $dummies $name]} {
        lassign [dict get $dummies $name] model width length fingers
        set nets [lrange [dict get $dummies $name] 4 end]
    } else {
        lassign [dict get $schematic $name] model nets values
        lassign [list [dict get $values w] [dict get $values l] [dict get $values nf]] width length fingers
    }
    lappend devices $name $model $width $length $fingers $count {*}$nets
}

# rows from top to bottom, one unit of a device per entry; matched groups are common-centroid
set switches_p {}
set switches_n {}
foreach side {p n} {
    foreach node [list refresh_out_$side refresh_ctrl_$side] {
        foreach phase {phi1 phi2} {
            lappend switches_p s_${node}_${phase}_p
            lappend switches_n s_${node}_${phase}_n
        }
    }
}
lappend switches_p s_preset_outp
lappend switches_n s_preset_outn s_preset_cmfb
set rows [list \
    [list d_top m_top_p m_top_n m_top_n m_top_p m_top_p m_top_n m_top_n m_top_p d_top] \
    [list m_cmref_top m_cmref_tail m_long_p_diode m_long_n_src n_aux_tail p_aux_cm_tail m_tail m_tail \
         m_cmref_pcas m_pcas_p m_pcas_n] \
    [list d_in m_in_p m_in_n m_in_n m_in_p m_in_p m_in_n m_in_n m_in_p d_in \
         d_n_aux_in n_aux_in_p n_aux_in_n d_n_aux_in] \
    [concat $switches_p [list n_aux_cm_diode n_aux_cm_dump_diode n_aux_top_p n_aux_top_n \
         p_aux_cm_sense_p p_aux_cm_ref p_aux_cm_sense_n n_aux_pcas_p n_aux_pcas_n c_comp_p_p c_comp_p_n \
         p_aux_top_p p_aux_pcas_p p_aux_pcas_n p_aux_top_n]] \
    [list n_aux_cm_tail n_aux_cm_sense_p n_aux_cm_ref n_aux_cm_sense_n p_aux_cm_diode p_aux_cm_dump_diode \
         p_aux_tail p_aux_sink_p p_aux_sink_n p_aux_ncas_p p_aux_ncas_n n_aux_sink_p n_aux_sink_n \
         n_aux_ncas_p n_aux_ncas_n m_ncas_p m_ncas_n d_p_aux_in p_aux_in_p p_aux_in_n d_p_aux_in] \
    [list c_refresh_p c_refresh_n c_load_p c_sense_p c_sense_n c_load_n c_feed_n_p c_feed_n_n] \
    [concat $switches_n [list m_cmref_diode m_cmref_sink m_long_p_src m_long_n_diode]] \
    [list d_sink m_sink_p m_sink_n m_sink_n m_sink_p m_sink_p m_sink_n m_sink_n m_sink_p d_sink] \
    [list d_sink m_sink_cm_p m_sink_cm_n m_sink_cm_n m_sink_cm_p m_sink_cm_p m_sink_cm_n m_sink_cm_n \
         m_sink_cm_p d_sink] \
]

# every unit of every device and each capacitor stands in exactly one row slot
set placed {}
foreach entry [concat {*}$rows] {dict incr placed $entry}
dict for {name count} $units {
    if {![dict exists $placed $name] || [dict get $placed $name] != $count} {
        error "$name has $count layout units but [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}] row slots"
    }
}
foreach {name width length top bottom} $capacitors {
    if {![dict exists $placed $name] || [dict get $placed $name] != 1} {error "$name has no single row slot"}
}
if {[dict size $placed] != [dict size $units] + [llength $capacitors] / 5} {
    error "a row slot names a device that is neither in the schematic nor a dummy"
}

# the two sides of each differential net, in the order of how much their load matters; both
# sides see the same neighbours, and a common-mode net never sits beside only one of them
set pairs {
    {p_aux_fold_p p_aux_fold_n} {top_p top_n} {gate_p_p gate_p_n} {gate_n_p gate_n_n} {fold_p fold_n}
    {outp outn} {n_aux_fold_p n_aux_fold_n} {refresh_out_p refresh_out_n} {refresh_ctrl_p refresh_ctrl_n}
    {inp inn} {n_aux_top_p n_aux_top_n} {p_aux_bottom_p p_aux_bottom_n}
}
set rails {vdd vss vbp vbpl vbn vbnl vbnc vbpc vcm}

proc twin {net} {
    foreach pair $::pairs {
        lassign $pair p n
        if {$net eq $p} {return $n}
        if {$net eq $n} {return $p}
    }
    return {}
}

proc side {net} {
    foreach pair $::pairs {
        set index [lsearch $pair $net]
        if {$index >= 0} {return $index}
    }
    return -1
}

# tracks of a channel: one side, a rail or an empty track, the other nets, a rail or an empty
# track, then the other side in mirror order
proc channel_order {nets} {
    set first {}
    set second {}
    set quiet {}
    set middle {}
    foreach net [lsort $nets] {
        switch [side $net] {
            0 {lappend first $net}
            1 {if {[lsearch $nets [twin $net]] < 0} {lappend second $net}}
            default {
                if {[lsearch $::rails $net] >= 0} {lappend quiet $net} else {lappend middle $net}
            }
        }
    }
    foreach net $first {
        if {[lsearch $nets [twin $net]] >= 0} {lappend second [twin $net]}
    }
    set order $first
    if {[llength $first]} {
        lappend order [expr {[llength $quiet] ? [lindex $quiet 0] : "-"}]
        set quiet [lrange $quiet 1 end]
    }
    set tail {}
    if {[llength $second]} {
        set tail [expr {[llength $quiet] ? [lindex $quiet end] : "-"}]
        set quiet [lrange $quiet 0 end-1]
    }
    return [concat $order $quiet $middle $tail [lreverse $second]]
}

set labelled {
    inp inn outp outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n preset vdd vss
    cmfb gate_n_p gate_n_n gate_p_p gate_p_n n_aux_cm p_aux_cm fold_p fold_n top_p top_n
}
set ports {inp inn outp outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n preset vdd vss}

# drawing grid and routing pitches, um
set gap 1.4
set track_pitch 0.8
set spine_pitch 1.0
set column_offsets {S -1.2 G -0.4 B 0.4 D 1.2}

# track requests: net -> list of {channel x}
array set taps {}
proc tap {net channel x} {
    global taps
    lappend taps($net) [list $channel $x]
}

# one M3 drop from a via2 at (x, top) to the channel of this row; the channel draws its end
proc drop {net channel x top {via 1}} {
    global drops
    if {$via} {via2 $x $top}
    lappend drops [list $net $channel $x $top]
    tap $net $channel $x
}

load ota1 -silent
box 0 0 0 0

array set cells {}
array set used {}
set unit_count {}
set drops {}
foreach {name model width length fingers units drain gate source body} $devices {
    set unit_fingers [expr {$fingers / $units}]
    set finger_width [expr {double($width) / $fingers}]
    set cells($name) [make_cell $model w $finger_width l $length nf $unit_fingers guard 1 botc 0 viagb 100]
    set info($name) [list $model $finger_width $length $unit_fingers $drain $gate $source $body]
    dict set unit_count $name $units
    set used($name) 0
}
foreach {name width length top bottom} $capacitors {
    set cells($name) [make_cell cap_mim_m3_1 w $width l $length]
    set info($name) [list cap $width $length $top $bottom]
    set used($name) 0
}

# unit geometry relative to the generator's origin, with the bottom gate contacts left out
proc unit_shape {name} {
    global info
    lassign $info($name) model w l nf
    set pitch [expr {$l + 0.29}]
    if {[string match n* $model]} {
        set center -0.155
        set to_gate 0.275
    } else {
        set center -0.18
        set to_gate 0.32
    }
    set half_width [expr {$nf * $pitch / 2.0 + 0.835}]
    set bottom [expr {$center - $w / 2.0 - 0.74}]
    set top [expr {$center + $w / 2.0 + $to_gate + 0.775}]
    return [list $pitch $center $to_gate $half_width $bottom $top]
}

# slots of each row, which is aligned to the right so that the sensitive devices at its right
# end sit next to the spines
proc row_slots {row} {
    global info gap
    set slots {}
    set x 0.0
    set height 0.0
    foreach name $row {
        if {[lindex $info($name) 0] eq "cap"} {
            lassign $info($name) kind w l
            set slot [expr {$w + 1.86}]
            set unit_height [expr {$l + 0.4 + 3.8}]
        } else {
            lassign [unit_shape $name] pitch center to_gate half_width bottom top
            set slot [expr {max(2 * $half_width, 3.4)}]
            set unit_height [expr {$top - $bottom + 0.8}]
        }
        lappend slots [list $name [expr {$x + $slot / 2.0}] $slot]
        set x [expr {$x + $slot + $gap}]
        set height [expr {max($height, $unit_height)}]
    }
    return [list $slots [expr {$x - $gap}] $height]
}

set right 0.0
foreach row $rows {
    set right [expr {max($right, [lindex [row_slots $row] 1])}]
}

# place the rows
set y 0.0
set channel 0
foreach row $rows {
    set row_top $y
    lassign [row_slots $row] slots width height
    set shift [expr {$right - $width}]
    set row_bottom [expr {$row_top - $height}]

    foreach slot $slots {
        lassign $slot name xc width
        set xc [expr {$xc + $shift}]
        set index $used($name)
        incr used($name)
        if {[lindex $info($name) 0] eq "cap"} {
            lassign $info($name) kind w l top_net bottom_net
            set yc [ongrid [expr {$row_bottom + 2.6 + ($l + 0.4) / 2.0}]]
            set xc [ongrid $xc]
            box ${xc}um ${yc}um ${xc}um ${yc}um
            getcell $cells($name) child 0 0 parent ${xc}um ${yc}um
            identify ${name}
            lassign [box values] llx lly urx ury
            set left [expr {$llx * 0.005}]
            set base [expr {$lly * 0.005}]
            set right_edge [expr {$urx * 0.005}]
            # the top plate leaves on a metal4 tab, and its via3 keeps 1.34 um from the capm edge
            rect m4 [expr {$left + 0.5}] [expr {$base - 1.85}] [expr {$left + 1.0}] [expr {$base + 1.0}]
            via3 [expr {$left + 0.75}] [expr {$base - 1.6}]
            drop $top_net $channel [expr {$left + 0.75}] [expr {$base - 1.6}] 0
            set x_bottom [expr {$right_edge - 1.0}]
            rect m3 [expr {$x_bottom - 0.19}] [expr {$base - 0.4}] [expr {$x_bottom + 0.19}] [expr {$base + 0.3}]
            drop $bottom_net $channel $x_bottom [expr {$base - 0.4}] 0
            continue
        }
        lassign $info($name) model w l nf drain gate source body
        lassign [unit_shape $name] pitch center to_gate half_width bottom top
        set xc [ongrid $xc]
        set y0 [ongrid [expr {$row_bottom + 0.4 - $bottom}]]
        box ${xc}um ${y0}um ${xc}um ${y0}um
        getcell $cells($name) child 0 0 parent ${xc}um ${y0}um
        identify ${name}_$index

        set yc [expr {$y0 + $center}]
        set left [expr {$xc - $width / 2.0 + 0.1}]
        set right_edge [expr {$xc + $width / 2.0 - 0.1}]
        array set column {}
        foreach {terminal offset} $::column_offsets {
            set column($terminal) [expr {$xc + $offset}]
        }

        # source and drain stripes
        if {$nf == 1 && $w < 1.0} {
            set xs [expr {$xc - $pitch / 2.0}]
            set xd [expr {$xc + $pitch / 2.0}]
            via1_tall $xs $yc
            via1_tall $xd $yc
            rect m2 $left [expr {$yc - 0.19}] [expr {$xs + 0.13}] [expr {$yc + 0.19}]
            rect m2 [expr {$xd - 0.13}] [expr {$yc - 0.19}] $right_edge [expr {$yc + 0.19}]
            drop $source $channel $column(S) $yc
            drop $drain $channel $column(D) $yc
        } else {
            set offset [expr {max($w / 4.0, 0.27)}]
            set ys [expr {$yc - $offset}]
            set yd [expr {$yc + $offset}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xi [expr {$xc + ($i - $nf / 2.0) * $pitch}]
                via1_tall $xi [expr {$i % 2 ? $yd : $ys}]
            }
            rect m2 $left [expr {$ys - 0.19}] $right_edge [expr {$ys + 0.19}]
            rect m2 $left [expr {$yd - 0.19}] $right_edge [expr {$yd + 0.19}]
            drop $source $channel $column(S) $ys
            drop $drain $channel $column(D) $yd
        }

        # gates joined on metal1 above the fingers
        set yg [expr {$yc + $w / 2.0 + $to_gate}]
        set first [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$xc + ($nf / 2.0 - 0.5) * $pitch}]
        rect m1 [expr {min($first, $column(G)) - 0.1}] [expr {$yg - 0.115}] \
            [expr {max($last, $column(G)) + 0.1}] [expr {$yg + 0.115}]
        via1_wide $column(G) [expr {$yg + 0.2}]
        drop $gate $channel $column(G) [expr {$yg + 0.2}]

        # body through the bottom side of the guard ring
        set yb [expr {$yc - $w / 2.0 - 0.475}]
        via1_wide $column(B) $yb
        drop $body $channel $column(B) $yb
    }

    # channel below the row, one track for each net
    set nets {}
    foreach item $drops {
        lassign $item net ch
        if {$ch == $channel && [lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [channel_order $nets]
    set index 0
    foreach net $nets {
        set track($channel,$net) [expr {$row_bottom - $track_pitch * ($index + 1)}]
        incr index
    }
    foreach item $drops {
        lassign $item net ch x top
        if {$ch != $channel} continue
        set yt $track($channel,$net)
        rect m3 [expr {$x - 0.19}] [expr {$yt - 0.165}] [expr {$x + 0.19}] [expr {$top + 0.165}]
        via2 $x $yt
    }
    set y [expr {$row_bottom - $track_pitch * ([llength $nets] + 1)}]
    incr channel
}

# nets in more than one channel climb on metal4 spines to the right of the rows, the pairs first,
# each side between two rails or beside an empty place
set climbing {}
foreach net [lsort [array names taps]] {
    set channels {}
    foreach item $taps($net) {
        set ch [lindex $item 0]
        if {[lsearch $channels $ch] < 0} {lappend channels $ch}
    }
    set channels_of($net) $channels
    if {[llength $channels] > 1} {lappend climbing $net}
}
set free [lmap net $rails {expr {[lsearch $climbing $net] >= 0 ? $net : [continue]}}]
set order {}
foreach pair $pairs {
    if {[lsearch $climbing [lindex $pair 0]] < 0} continue
    foreach net $pair {
        lappend order [expr {[llength $free] ? [lindex $free 0] : "-"}] $net
        set free [lrange $free 1 end]
    }
}
lappend order [expr {[llength $free] ? [lindex $free 0] : "-"}]
foreach net $climbing {
    if {[lsearch $order $net] < 0} {lappend order $net}
}
set spine_x [expr {$right + $gap}]
set index 0
foreach net $order {
    if {$net ne "-"} {set spine($net) [expr {$spine_x + $spine_pitch * $index}]}
    incr index
}

foreach net [lsort [array names taps]] {
    set channels $channels_of($net)
    if {![info exists spine($net)]} {set spine($net) {}}
    set low {}
    set high {}
    foreach ch $channels {
        set xmin 1e9
        set xmax -1e9
        foreach item $taps($net) {
            lassign $item c x
            if {$c == $ch} {
                set xmin [expr {min($xmin, $x)}]
                set xmax [expr {max($xmax, $x)}]
            }
        }
        set yt $track($ch,$net)
        if {$spine($net) ne {}} {
            set xmax $spine($net)
            via2 $spine($net) $yt
            via3 $spine($net) $yt
            at $spine($net) $yt 0.5 0.5
            paint m3
            if {$low eq {} || $yt < $low} {set low $yt}
            if {$high eq {} || $yt > $high} {set high $yt}
        }
        rect m2 [expr {$xmin - 0.7}] [expr {$yt - 0.19}] [expr {$xmax + 0.14}] [expr {$yt + 0.19}]
        if {![info exists label_at($net)]} {
            set label_at($net) [list [expr {$xmin - 0.6}] $yt]
        }
    }
    if {$spine($net) ne {}} {
        set x $spine($net)
        rect m4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}

# labels on metal2 at the left end of each net's first track
set order 1
foreach net $labelled {
    lassign $label_at($net) x yt
    box [ongrid $x]um [ongrid [expr {$yt - 0.1}]]um [ongrid [expr {$x + 0.2}]]um [ongrid [expr {$yt + 0.1}]]um
    label $net center metal2
    if {[lsearch $ports $net] >= 0} {
        port make $order
        incr order
    }
}

foreach name [array names used] {
    lassign $info($name) model
    set units [expr {$model eq "cap" ? 1 : [dict get $unit_count $name]}]
    if {$used($name) != $units} {
        error "$name is placed $used($name) times, and has $units units"
    }
}

gds write build/layout/ota1.gds
quit -noprompt
