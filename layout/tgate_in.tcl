# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tgate_in.tcl

source layout/draw.tcl

set netlist build/netlist/tgate_in.spice
lassign [read_device $netlist mp] p_model p_width p_length p_fingers
lassign [read_device $netlist mn] n_model n_width n_length n_fingers
if {$p_fingers != 4 || $n_fingers != 2} {
    error "the floorplan wires four pmos and two nmos fingers"
}

set pmos [make_cell $p_model w $p_width l $p_length nf 4 guard 1 topc 0 botc 1 viagt 100]
set nmos [make_cell $n_model w $n_width l $n_length nf 2 guard 1 topc 0 botc 1 viagb 100]

load tgate_in -silent

# y = 0 is the outer edge of both rings' bottom taps
set p_bottom 0.92
set n_bottom 0.87
set p_top [expr {$p_bottom + $p_width}]
set n_top [expr {$n_bottom + $n_width}]
set gate_y 0.6

# fingers under 0.19 um are spaced as if 0.19 um long, and their gate contacts alternate
# between the bottom and the top
set p_pitch [expr {$p_length + 0.29}]
set n_pitch [expr {max($n_length, 0.19) + 0.29}]

# pmos at the left, nmos at the right
set p_x [expr {2 * $p_pitch + 0.835}]
set n_x [expr {$p_x + 2 * $p_pitch + 0.655 + 0.4 + $n_pitch + 0.655}]
place $pmos $p_x [expr {$p_bottom + $p_width / 2.0 - 0.18}]
place $nmos $n_x [expr {$n_bottom + $n_width / 2.0}]

set left 0.0
set right [expr {$n_x + $n_pitch + 0.78}]
set bottom -0.28
set top [expr {$n_top + 1.03}]

# rails over the tapped ring sides, vdd raised clear of the nmos top gate contact
rect m1 $left $bottom $right 0.2
rect m1 $left [expr {$top - 0.48}] $right $top
rect m1 [expr {$p_x - 2 * $p_pitch - 0.545}] [expr {$p_top + 0.36}] [expr {$p_x + 2 * $p_pitch + 0.545}] $top

# a on the outer stripes and the lower track, b on the inner ones and the upper track
set a_y 1.55
set b_y 2.7
foreach i {-2 0 2} {via1_tall [expr {$p_x + $i * $p_pitch}] $a_y}
foreach i {-1 1} {via1_tall [expr {$p_x + $i * $p_pitch}] $b_y}
foreach i {-1 1} {via1_tall [expr {$n_x + $i * $n_pitch}] $a_y}
via1_tall $n_x $b_y
rect m2 $left [expr {$a_y - 0.18}] [expr {$n_x + $n_pitch + 0.13}] [expr {$a_y + 0.18}]
rect m2 [expr {$p_x - $p_pitch - 0.13}] [expr {$b_y - 0.18}] $right [expr {$b_y + 0.18}]

# pmos gates joined below the fingers
rect m1 [expr {$p_x - 1.5 * $p_pitch - 0.155}] [expr {$gate_y - 0.115}] \
    [expr {$p_x + 1.5 * $p_pitch + 0.155}] [expr {$gate_y + 0.115}]

# nmos gates, one contact below and one above, joined round the right side of the ring
set n_gate_top [expr {$n_top + 0.275}]
set n_strap [expr {$n_x + $n_pitch + 0.615}]
rect m1 [expr {$n_x - $n_pitch / 2.0 - 0.145}] [expr {$gate_y - 0.115}] [expr {$n_strap + 0.115}] [expr {$gate_y + 0.115}]
rect m1 [expr {$n_x + $n_pitch / 2.0 - 0.145}] [expr {$n_gate_top - 0.115}] [expr {$n_strap + 0.115}] [expr {$n_gate_top + 0.115}]
rect m1 [expr {$n_strap - 0.115}] [expr {$gate_y - 0.115}] [expr {$n_strap + 0.115}] [expr {$n_gate_top + 0.115}]

# gates drop to the bottom edge
foreach x [list $p_x $n_x] {
    via1_wide $x $gate_y
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$gate_y + 0.18}]
}

port_label a metal2 [expr {$left + 0.15}] $a_y 1
port_label b metal2 [expr {$right - 0.15}] $b_y 2
port_label en metal2 $n_x [expr {$bottom + 0.15}] 3
port_label en_n metal2 $p_x [expr {$bottom + 0.15}] 4
port_label vdd metal1 [expr {($left + $right) / 2.0}] [expr {$top - 0.24}] 5
port_label vss metal1 [expr {($left + $right) / 2.0}] [expr {$bottom + 0.24}] 6

gds write build/layout/tgate_in.gds
quit -noprompt
