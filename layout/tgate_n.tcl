# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tgate_n.tcl

source layout/draw.tcl

set netlist build/netlist/tgate_n.spice
lassign [read_device $netlist mn] n_model n_width n_length

set nmos [make_cell $n_model w $n_width l $n_length nf 1 guard 1 topc 0 botc 1 viagb 100]

load tgate_n -silent

# y = 0 is the outer edge of the ring's bottom tap
set n_bottom 0.87
set n_top [expr {$n_bottom + $n_width}]
set gate_y 0.6

set n_x 1.0
place $nmos $n_x [expr {$n_bottom + $n_width / 2.0 - 0.155}]
set n_offset [expr {$n_length / 2.0 + 0.145}]

set left 0.0
set right 2.0
set bottom -0.28
set top [expr {$n_top + 0.87}]

# vss over the tapped ring side, and vdd only to carry the rail through an array
rect m1 $left $bottom $right 0.2
rect m1 $left [expr {$top - 0.48}] $right $top

# a leaves the source to the left, b the drain to the right, on one track
set track [expr {$n_bottom + $n_width / 2.0}]
foreach x [list [expr {$n_x - $n_offset}] [expr {$n_x + $n_offset}]] {
    rect m1 [expr {$x - 0.115}] $n_bottom [expr {$x + 0.115}] [expr {$track + 0.18}]
    via1_tall $x $track
}
rect m2 $left [expr {$track - 0.18}] [expr {$n_x - $n_offset + 0.13}] [expr {$track + 0.18}]
rect m2 [expr {$n_x + $n_offset - 0.13}] [expr {$track - 0.18}] $right [expr {$track + 0.18}]

# the gate drops to the bottom edge, and en_n is a lone pin where the pmos cells have theirs
via1_wide $n_x $gate_y
rect m2 [expr {$n_x - 0.13}] $bottom [expr {$n_x + 0.13}] [expr {$gate_y + 0.18}]
rect m2 [expr {$n_x - 0.73}] $bottom [expr {$n_x - 0.47}] $gate_y

port_label a metal2 [expr {$left + 0.15}] $track 1
port_label b metal2 [expr {$right - 0.15}] $track 2
port_label en metal2 $n_x [expr {$bottom + 0.15}] 3
port_label en_n metal2 [expr {$n_x - 0.6}] [expr {$bottom + 0.15}] 4
port_label vdd metal1 [expr {($left + $right) / 2.0}] [expr {$top - 0.24}] 5
port_label vss metal1 [expr {($left + $right) / 2.0}] [expr {$bottom + 0.24}] 6

gds write build/layout/tgate_n.gds
quit -noprompt
