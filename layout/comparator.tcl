# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

source layout/draw.tcl

# tap ring on the centre line of a box, with metal1 over its whole length
proc contact_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
        set types {nsc nsd}
    } else {
        set types {psc psd}
    }
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    tech unlock *
    sky130::guard_ring_draw {*}$types
    tech revert
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] [expr {$xb + 0.115}] [expr {$yb + 0.115}]
        rect mcon [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$yb + 0.085}]
    }
    foreach {xa ya xb yb} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] [expr {$xb + 0.115}] [expr {$yb + 0.115}]
        rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xb + 0.085}] [expr {$yb - 0.3}]
    }
}

set schematic [read_netlist build/netlist/comparator.spice]

# layout units of the devices that are split, for common-centroid rows or because short
# fingers of one device would alternate their gate contacts
set units {
    m_pre_p 2  m_pre_n 2  m_in_p 2  m_in_n 2
    m_port_p3 4  m_port_n3 2
}

# units drawn the other way round, so that each input drain has its own source on one side and
# the other drain on the other, as its twin has
set turned {m_in_n}

# dummies: model, finger width, length, and the net of all their terminals
set dummies {
    d_logic_n  {nfet_01v8      0.5  0.15  vss}
    d_latch_p  {pfet_01v8      2    0.3   vdd}
    d_latch_n  {nfet_01v8      2    0.3   vss}
    d_input    {nfet_01v8_lvt  2    0.3   vss}
    d_preamp   {nfet_01v8_lvt  4    0.5   vss}
}

# rows from top to bottom: kind, units from left to right (| is the centre line), then the
# metal2 tracks below the row for sources and drains and above it for gates, nearest first.
# Nets written together share a track, and vss/2 is a further vss track that shields a twin
set rows {
    logic_p {p {m_nor_pa_v_n m_nor_pb_v_n | m_nor_pb_v m_nor_pa_v
                m_port_p1 m_port_p2 m_port_p3 m_port_p3 m_port_p3 m_port_p3}
        {vdd {stack_v_n stack_v} {v_n v} port_a port_b d}
        {{bp bn} v v_n port_a port_b}}
    logic_n {n {d_logic_n m_nor_na_v_n m_nor_nb_v_n | m_nor_nb_v m_nor_na_v
                m_port_n1 m_port_n2 m_port_n3 m_port_n3 d_logic_n}
        {vss {v_n v} port_a port_b d}
        {vss {bp bn} v v_n port_a port_b}}
    latch_p {p {d_latch_p m_buffer_p_p m_reset_x_n m_reset_o_n m_latch_p_n |
                m_latch_p_p m_reset_o_p m_reset_x_p m_buffer_p_n d_latch_p}
        {vdd {xn xp} {on op} {bp bn}}
        {{op on} clk vdd}}
    latch_n {n {d_latch_n m_buffer_n_p m_latch_n_n | m_latch_n_p m_buffer_n_n d_latch_n}
        {vss {xn xp} {on op} {bp bn}}
        {vss op on vss/2}}
    input {n {d_input m_in_p m_in_n | m_in_n m_in_p d_input m_tail}
        {vss xp tail xn vss/2}
        {vss pre_p vss/2 pre_n vss/3 clk}}
    preamp {n {d_preamp m_pre_p m_pre_n | m_pre_n m_pre_p d_preamp}
        {vss pre_n pre_tail pre_p vss/2}
        {vss inp vss/2 inn vss/3}}
}

# load and tail resistors in segments of one length, the loads interleaved about the centre and
# the tail between them. r_load_p runs from the right, so both loads are mirror images
set segment 30
set left_loads {}
set right_loads {}
set count [expr {round([dict get [lindex [dict get $schematic r_load_p] 2] l] / $segment)}]
for {set i 0} {$i < $count} {incr i} {
    set first [expr {$i % 4 == 0 || $i % 4 == 3}]
    lappend left_loads [expr {$first ? "r_load_p" : "r_load_n"}]
    set right_loads [linsert $right_loads 0 [expr {$first ? "r_load_n" : "r_load_p"}]]
}
set tail_count [expr {round([dict get [lindex [dict get $schematic r_pre_tail] 2] l] / $segment)}]
set segments [concat d_load $left_loads [lrepeat $tail_count r_pre_tail] $right_loads d_load]
set reversed {r_load_p}
set resistor_top {vss r_load_p r_load_n r_pre_tail}
set resistor_bottom {vss r_load_p r_load_n r_pre_tail {pre_n pre_p} vdd pre_tail}

# metal3 columns by net, x and width (a net on one track has a column for its port label only)
set columns {
    op -0.6 0.4  op 1.4 0.4  on -1.4 0.4  on 0.6 0.4  xn -2.2 0.4  xp 2.2 0.4
    pre_n -3.0 0.4  pre_p 3.0 0.4  pre_tail 0.0 0.4
    bp -3.8 0.4  bn 3.8 0.4  v_n -4.6 0.4  v 4.6 0.4
    port_a 5.6 0.4  port_b 7.0 0.4  d 12.0 0.4
    clk 9.0 0.4  vss -9.8 1.0  vdd -11.2 1.0  inp -12.4 0.4  inn -13.2 0.4
}
set ports {inp inn clk v v_n d vdd vss}

# spacings, um
set unit_gap 0.5
set model_gap 1.0
set track_pitch 0.6
set ring_margin 0.75
set row_gap 1.4

load comparator -silent
box 0 0 0 0

# device units: model, finger width, length, fingers, drain gate source
proc unit_of {name} {
    global schematic units dummies
    if {[dict exists $dummies $name]} {
        lassign [dict get $dummies $name] model width length net
        return [list $model $width $length 1 $net $net $net]
    }
    if {![dict exists $schematic $name]} {error "$name is not in the schematic"}
    lassign [dict get $schematic $name] model nets values
    set count [expr {[dict exists $units $name] ? [dict get $units $name] : 1}]
    set fingers [dict get $values nf]
    set width [dict get $values w]
    if {$fingers >= $count} {
        set finger_width [expr {double($width) / $fingers}]
        set fingers [expr {$fingers / $count}]
    } else {
        set finger_width [expr {double($width) / $count}]
        set fingers 1
    }
    return [list $model $finger_width [dict get $values l] $fingers {*}[lrange $nets 0 2]]
}

proc pitch_of {length fingers} {
    return [expr {($fingers > 1 ? max($length, 0.19) : $length) + 0.29}]
}

# pins collected for each row: net zone x start, where zone is bottom or top
array set tracks_of {}
set pins {}
set placed {}

proc pin {row net zone x start} {
    global pins
    lappend pins [list $row $net $zone $x $start]
}

proc draw_row {row kind slots bottom top ring_top} {
    global turned unit_gap model_gap track_pitch ring_margin placed tracks_of track_y
    set widths {}
    set x 0.0
    set centre {}
    set previous {}
    set height 0.0
    foreach name $slots {
        if {$name eq "|"} {
            set centre [expr {$x + $unit_gap / 2.0}]
            continue
        }
        lassign [unit_of $name] model w l nf
        set span [expr {$nf * [pitch_of $l $nf] + 0.29}]
        set gap [expr {$previous eq {} ? 0 : ($previous eq $model ? $unit_gap : $model_gap)}]
        set x [expr {$x + $gap}]
        lappend widths [list $name [expr {$x + $span / 2.0}] [expr {$centre ne {}}]]
        set x [expr {$x + $span}]
        set previous $model
        set height [expr {max($height, $w)}]
    }
    set shift [expr {$centre eq {} ? 0 : -$centre}]
    set to_gate [expr {$kind eq "p" ? 0.32 : 0.275}]

    set top_count [llength $top]
    set upper [expr {$ring_top - $ring_margin}]
    set index 0
    foreach nets $top {
        set y [expr {$upper - $track_pitch * ($top_count - 1 - $index)}]
        foreach net $nets {set track_y($row,top,$net) $y}
        incr index
    }
    set diffusion_bottom [expr {$upper - $track_pitch * ($top_count - 1) - 0.95 - $height}]
    set index 0
    foreach nets $bottom {
        set y [expr {$diffusion_bottom - 0.6 - $track_pitch * $index}]
        foreach net $nets {set track_y($row,bottom,$net) $y}
        incr index
    }
    set ring_bottom [expr {$diffusion_bottom - 0.6 - $track_pitch * ([llength $bottom] - 1) - $ring_margin}]

    set first {}
    foreach item $widths {
        lassign $item name xc mirrored
        set xc [ongrid [expr {$xc + $shift}]]
        lassign [unit_of $name] model w l nf drain gate source
        set pitch [pitch_of $l $nf]
        set parameters [list w $w l $l nf $nf guard 0 topc 1 botc 0]
        set cell [make_cell $model {*}$parameters]
        set yc [ongrid [expr {$diffusion_bottom + $w / 2.0}]]
        place $cell $xc $yc
        set index [llength [lsearch -all $placed $name]]
        identify ${name}_$index
        lappend placed $name
        if {$first eq {}} {set first [expr {$xc - $nf * $pitch / 2.0}]}
        set last [expr {$xc + $nf * $pitch / 2.0}]

        # outer stripes are sources, and units right of the centre line are mirrored
        if {[lsearch -exact $turned $name] >= 0} {set mirrored [expr {!$mirrored}]}
        for {set i 0} {$i <= $nf} {incr i} {
            set xi [expr {$xc + ($i - $nf / 2.0) * $pitch * ($mirrored ? -1 : 1)}]
            pin $row [expr {$i % 2 ? $drain : $source}] bottom $xi $diffusion_bottom
        }

        # gate contacts joined on metal1 above the fingers
        set yg [expr {$diffusion_bottom + $w + $to_gate}]
        set x1 [expr {$xc - ($nf / 2.0 - 0.5) * $pitch - 0.145}]
        set x2 [expr {$xc + ($nf / 2.0 - 0.5) * $pitch + 0.145}]
        rect m1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
        pin $row $gate top $xc $yg
    }
    set left [expr {$first - 0.6 - $ring_margin}]
    set right [expr {$last + 0.6 + $ring_margin}]
    contact_ring $kind $left $ring_bottom $right $ring_top
    set tracks_of($row) [list $kind $left $right [expr {$kind eq "p" ? "vdd" : "vss"}]]
    return $ring_bottom
}

proc draw_resistors {row segments top bottom ring_top} {
    global segment schematic reversed track_pitch ring_margin track_y tracks_of
    set count [llength $segments]
    set parameters [list w 0.35 l $segment nx $count guard 0]
    set cell [make_cell res_high_po_0p35 {*}$parameters]
    set upper [expr {$ring_top - $ring_margin}]
    set index 0
    foreach nets $top {
        set y [expr {$upper - $track_pitch * ([llength $top] - 1 - $index)}]
        foreach net $nets {set track_y($row,top,$net) $y}
        incr index
    }
    set pad_outer [expr {$segment / 2.0 + 2.05}]
    set yc [ongrid [expr {$upper - $track_pitch * ([llength $top] - 1) - 0.6 - $pad_outer}]]
    place $cell 0 $yc
    identify resistors
    set index 0
    foreach nets $bottom {
        set y [expr {$yc - $pad_outer - 0.6 - $track_pitch * $index}]
        foreach net $nets {set track_y($row,bottom,$net) $y}
        incr index
    }
    set ring_bottom [expr {$yc - $pad_outer - 0.6 - $track_pitch * ([llength $bottom] - 1) - $ring_margin}]

    # series links alternate between the top and bottom ends, and each resistor's terminals
    # are the bottom ends of its first and last segments
    set step 0.83
    set positions {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend positions [lindex $segments $i] [expr {($i - ($count - 1) / 2.0) * $step}]
    }
    dict for {name xs} $positions {
        if {[string match d_* $name]} {
            foreach x $xs {
                pin $row vss top $x [expr {$yc + $pad_outer}]
                pin $row vss bottom $x [expr {$yc - $pad_outer}]
            }
            continue
        }
        if {[lsearch $reversed $name] >= 0} {set xs [lreverse $xs]}
        lassign [lindex [dict get $schematic $name] 1] first_net last_net
        set n [llength $xs]
        for {set i 0} {$i < $n} {incr i} {
            set x [lindex $xs $i]
            set below [expr {$i == 0 ? $first_net : "$name.[expr {$i % 2 ? $i + 1 : $i}]"}]
            set above [expr {$i % 2 ? "$name.$i" : "$name.[expr {$i + 1}]"}]
            if {$i == $n - 1} {
                if {$i % 2} {set below $last_net} else {set above $last_net}
            }
            pin $row $above top $x [expr {$yc + $pad_outer}]
            pin $row $below bottom $x [expr {$yc - $pad_outer}]
        }
    }
    set half [expr {($count - 1) / 2.0 * $step + 0.6 + $ring_margin + 0.2}]
    contact_ring n [expr {-$half}] $ring_bottom $half $ring_top
    set tracks_of($row) [list n [expr {-$half}] $half vss]
    return $ring_bottom
}

# rows
set y 0.0
set order {}
foreach {row spec} $rows {
    lassign $spec kind slots bottom top
    set y [expr {[draw_row $row $kind $slots $bottom $top $y] - $row_gap}]
    lappend order $row
}
draw_resistors loads $segments $resistor_top $resistor_bottom $y
lappend order loads

# twins on tracks of their own, and the band between those two tracks in each row and zone.
# The gate zones of the two pairs get no band, because their outer stubs lie under or beside
# metal3 columns and the longer stubs of the inner twin already give it the same load
set twins {xp xn op on pre_p pre_n inp inn bp bn}
set unbanded {input,top preamp,top}
array set band {}
foreach {first second} $twins {
    foreach key [array names track_y *,$first] {
        set twin [string range $key 0 end-[string length $first]]$second
        if {![info exists track_y($twin)] || $track_y($key) == $track_y($twin)} continue
        lassign [split $key ,] row zone
        if {[lsearch -exact $unbanded $row,$zone] >= 0} continue
        lappend band($row,$zone) [list [expr {min($track_y($key), $track_y($twin))}] \
            [expr {max($track_y($key), $track_y($twin))}]]
    }
}

# pins to their tracks: metal1 from the stripe end, via1 on the track
array set span {}
foreach item $pins {
    lassign $item row net zone x start
    set key $row,$zone,$net
    if {![info exists track_y($key)]} {
        if {[string match "*.*" $net] && [info exists track_y($row,$zone,[lindex [split $net .] 0])]} {
            set key $row,$zone,[lindex [split $net .] 0]
            set track_y($row,$zone,$net) $track_y($key)
        } else {
            error "$net has no $zone track in $row"
        }
    }
    set yt $track_y($row,$zone,$net)

    # a stub that ends inside a twin band runs on across the whole band, so that each twin
    # crosses the other and every track between them exactly once
    set end $yt
    if {[info exists band($row,$zone)]} {
        foreach pair $band($row,$zone) {
            lassign $pair low high
            if {$yt < $low - 0.01 || $yt > $high + 0.01} continue
            set end [expr {abs($low - $start) > abs($high - $start) ? $low : $high}]
        }
    }
    rect m1 [expr {$x - 0.115}] [expr {min($start, $end)}] [expr {$x + 0.115}] [expr {max($start, $end)}]
    if {$end != $yt} {
        at $x $end 0.26 0.36
        paint m1
    }
    via1_tall $x $yt
    lappend span($row,$zone,$net) $x
}

# supply tracks and shields (vss/2 and so on) reach both sides of their own ring
foreach row $order {
    lassign $tracks_of($row) kind left right supply
    foreach zone {bottom top} {
        foreach key [array names track_y $row,$zone,$supply*] {
            if {$key ne "$row,$zone,$supply" && ![string match "$row,$zone,$supply/*" $key]} continue
            lappend span($key) $left $right
            via1_tall $left $track_y($key)
            via1_tall $right $track_y($key)
        }
    }
}

# a net that shares its track with its twin reaches only the column on its own side, or else
# the nearest one, and every other track reaches all the columns of its net
proc column_reaches {key x} {
    global track_y span columns
    lassign [split $key ,] row zone net
    set shared 0
    foreach other [array names track_y $row,$zone,*] {
        if {$other ne $key && $track_y($other) == $track_y($key) && [info exists span($other)]} {set shared 1}
    }
    if {!$shared} {return 1}
    set low [tcl::mathfunc::min {*}$span($key)]
    set high [tcl::mathfunc::max {*}$span($key)]
    set best {}
    foreach {name column width} $columns {
        if {$name ne $net} continue
        if {$column >= $low && $column <= $high} {return [expr {$column == $x}]}
        if {$best eq {} || abs($column - ($low + $high) / 2.0) < abs($best - ($low + $high) / 2.0)} {
            set best $column
        }
    }
    return [expr {$best == $x}]
}

# nets on more than one track, or ports, climb on their metal3 columns
array set levels {}
foreach key [array names span] {
    lassign [split $key ,] row zone net
    if {[string match */* $net]} continue
    lappend levels($net) $track_y($key)
}
set column_nets [lmap {name x width} $columns {set name}]
foreach net [array names levels] {
    if {[llength $levels($net)] < 2 && [lsearch $ports $net] < 0} continue
    if {[lsearch -exact $column_nets $net] < 0} {error "$net needs a column"}
}
array set extent {}
foreach {net x width} $columns {
    set keys {}
    foreach key [array names span *,$net] {
        if {[column_reaches $key $x]} {lappend keys $key}
    }
    if {![llength $keys]} {error "column $net at $x reaches no track"}
    set heights [lmap key $keys {set track_y($key)}]
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    if {$high - $low < 0.4} {
        set low [expr {$low - 0.2}]
        set high [expr {$high + 0.2}]
    }
    set extent($net,$x) [list $keys $low $high]
}

# a twin's column and its mirror image on the other twin run over the same height
foreach {first second} $twins {
    foreach name [array names extent $first,*] {
        set x [lindex [split $name ,] 1]
        set mirror {}
        foreach other [array names extent $second,*] {
            if {abs([lindex [split $other ,] 1] + $x) < 0.001} {set mirror $other}
        }
        if {$mirror eq {}} continue
        lassign $extent($name) keys low high
        lassign $extent($mirror) other_keys other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
        set extent($name) [list $keys $low $high]
        set extent($mirror) [list $other_keys $low $high]
    }
}

set reached {}
foreach {net x width} $columns {
    lassign $extent($net,$x) keys low high
    rect m3 [expr {$x - $width / 2.0}] [expr {$low - 0.2}] [expr {$x + $width / 2.0}] [expr {$high + 0.2}]
    foreach key $keys {
        via2 $x $track_y($key)
        lappend reached $key
    }
    foreach key $keys {lappend span($key) $x}
    set heights [lmap key $keys {set track_y($key)}]
    if {![info exists column_top($net)]} {set column_top($net) [list $x [tcl::mathfunc::max {*}$heights]]}
}
foreach net [array names levels] {
    if {[lsearch -exact $column_nets $net] < 0} continue
    foreach key [array names span *,$net] {
        if {[lsearch $reached $key] < 0} {error "$key reaches no column"}
    }
}

# the two sides of a differential net get tracks of one length wherever they lie on two tracks
foreach {first second} $twins {
    foreach key [array names span *,$first] {
        set twin [string range $key 0 end-[string length $first]]$second
        if {![info exists span($twin)] || $track_y($key) == $track_y($twin)} continue
        set both [concat $span($key) $span($twin)]
        set span($key) $both
        set span($twin) $both
    }
}

# the clock line over the latch's halves, and the tail line under the input pair, reach as far to
# the left as to the right
foreach key [concat [array names span latch_p,*,clk] [array names span input,bottom,tail]] {
    set reach [tcl::mathfunc::max {*}[lmap x $span($key) {expr {abs($x)}}]]
    lappend span($key) [expr {-$reach}] $reach
}

# metal2 tracks from each net's first pin or column to its last, with no overlap on a shared track
array set occupied {}
foreach key [lsort [array names span]] {
    lassign [split $key ,] row zone net
    set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}]
    set yt $track_y($key)
    foreach other [array names occupied $row,$zone,$yt,*] {
        lassign $occupied($other) o1 o2 name
        if {$x1 < $o2 + 0.2 && $o1 < $x2 + 0.2 && $name ne $net} {
            error "$net and $name overlap on a track of $row"
        }
    }
    set occupied($row,$zone,$yt,$net) [list $x1 $x2 $net]
    rect m2 $x1 [expr {$yt - 0.19}] $x2 [expr {$yt + 0.19}]
}

# ports on their columns
set index 1
foreach net $ports {
    lassign $column_top($net) x yt
    port_label $net metal3 $x $yt $index
    incr index
}

foreach name [dict keys $schematic] {
    set expected [expr {[dict exists $units $name] ? [dict get $units $name] : 1}]
    if {[string match r_* $name]} continue
    if {[llength [lsearch -all $placed $name]] != $expected} {
        error "$name is placed [llength [lsearch -all $placed $name]] times, and has $expected units"
    }
}

gds write build/layout/comparator.gds
quit -noprompt
