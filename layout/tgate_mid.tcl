# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tgate_mid.tcl

source layout/draw.tcl

set netlist build/netlist/tgate_mid.spice
lassign [read_device $netlist mp] p_model p_width p_length
lassign [read_device $netlist mn] n_model n_width n_length

# gate contacts below the fingers, and each ring tapped on its rail side
set pmos [make_cell $p_model w $p_width l $p_length nf 1 guard 1 topc 0 botc 1 viagt 100]
set nmos [make_cell $n_model w $n_width l $n_length nf 1 guard 1 topc 0 botc 1 viagb 100]

load tgate_mid -silent

# y = 0 is the outer edge of both rings' bottom taps
set p_bottom 0.92
set n_bottom 0.87
set p_top [expr {$p_bottom + $p_width}]
set n_top [expr {$n_bottom + $n_width}]
set gate_y 0.6

# pmos at the left, nmos at the right
set p_x 1.155
set n_x [expr {$p_x + 0.975 + 0.4 + 0.875}]
place $pmos $p_x [expr {$p_bottom + $p_width / 2.0 - 0.18}]
place $nmos $n_x [expr {$n_bottom + $n_width / 2.0 - 0.155}]
set p_offset [expr {$p_length / 2.0 + 0.145}]
set n_offset [expr {$n_length / 2.0 + 0.145}]

set left 0.0
set right [expr {$n_x + 1.0}]
set bottom -0.28
set top [expr {$p_top + 0.56 + 0.28}]

# rails over the tapped ring sides
rect m1 $left $bottom $right 0.2
rect m1 $left [expr {$top - 0.48}] $right $top

# a on the lower track, b on the upper one, which the nmos drain stripe is stretched to reach
set a_y 1.1
set b_y 1.64
rect m1 [expr {$n_x + $n_offset - 0.115}] $n_top [expr {$n_x + $n_offset + 0.115}] [expr {$b_y + 0.18}]
via1_tall [expr {$p_x - $p_offset}] $a_y
via1_tall [expr {$n_x - $n_offset}] $a_y
via1_tall [expr {$p_x + $p_offset}] $b_y
via1_tall [expr {$n_x + $n_offset}] $b_y
rect m2 $left [expr {$a_y - 0.18}] [expr {$n_x - $n_offset + 0.13}] [expr {$a_y + 0.18}]
rect m2 [expr {$p_x + $p_offset - 0.13}] [expr {$b_y - 0.18}] $right [expr {$b_y + 0.18}]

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

gds write build/layout/tgate_mid.gds
quit -noprompt
