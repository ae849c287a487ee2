from schematic import Cell

N = "nfet_01v8"
NL = "nfet_01v8_lvt"
P = "pfet_01v8"

PORTS = [
    ("inp", "in"), ("inn", "in"), ("clk", "in"), ("d", "out"), ("d_n", "out"),
    ("vdd", "inout"), ("vss", "inout"),
]
SIDES = ("p", "n")
OTHER = {"p": "n", "n": "p"}

cell = Cell("comparator", PORTS, note="static preamplifier, strongarm latch and a nor sr latch")

# preamplifier, always on
# its gate charge never changes with clk, so the latch's kickback stays off the floating
# summing nodes; without it the common-mode kick, settled through switches at unequal
# levels, left a differential error of several millivolts while the latch was deciding
for side in SIDES:
    cell.fet(f"m_pre_{side}", NL, 16, 0.5, f"pre_{OTHER[side]}", f"in{side}", "pre_tail", "vss",
             "lvt for headroom at vcm 0.81 V, area for offset", nf=4)
    cell.res(f"r_load_{side}", 300, "vdd", f"pre_{side}", "vss",
             "310 kohm, 0.26 V drop at 0.85 uA, gain about 6, output near vdd for the latch pair")
cell.res("r_pre_tail", 240, "pre_tail", "vss", "vss", "1.7 uA from the input common mode, no bias line needed")

# latch tail and input pair
cell.fet("m_tail", N, 2, 0.15, "tail", "clk", "vss", "vss", "enough for 0.6 ns at 1 mV")
for side in SIDES:
    cell.fet(f"m_in_{side}", NL, 4, 0.3, f"x{side}", f"pre_{side}", "tail", "vss",
             "small, so its channel charge moves the preamplifier outputs little; its offset is divided by the gain")

# cross-coupled pair
for side in SIDES:
    cell.fet(f"m_latch_n_{side}", N, 4, 0.3, f"o{side}", f"o{OTHER[side]}", f"x{side}", "vss",
             "regeneration, long for matching", nf=2)
    cell.fet(f"m_latch_p_{side}", P, 2, 0.3, f"o{side}", f"o{OTHER[side]}", "vdd", "vdd",
             "regeneration, long for matching")

# reset to vdd while clk is low
for side in SIDES:
    cell.fet(f"m_reset_o_{side}", P, 2, 0.15, f"o{side}", "clk", "vdd", "vdd", "precharge")
    cell.fet(f"m_reset_x_{side}", P, 2, 0.15, f"x{side}", "clk", "vdd", "vdd",
             "precharge, clears the memory of the last decision")

# buffers give the latch nodes the same load whatever the sr latch holds
for side in SIDES:
    cell.fet(f"m_buffer_n_{side}", N, 0.5, 0.15, f"b{side}", f"o{side}", "vss", "vss", "buffer")
    cell.fet(f"m_buffer_p_{side}", P, 1, 0.15, f"b{side}", f"o{side}", "vdd", "vdd", "buffer")

# nor sr latch, bp rises when inp is above inn
for out, reset, other in (("d", "bn", "d_n"), ("d_n", "bp", "d")):
    cell.fet(f"m_nor_pa_{out}", P, 2, 0.15, f"stack_{out}", reset, "vdd", "vdd", "nor pull-up")
    cell.fet(f"m_nor_pb_{out}", P, 2, 0.15, out, other, f"stack_{out}", "vdd", "nor pull-up")
    cell.fet(f"m_nor_na_{out}", N, 0.5, 0.15, out, reset, "vss", "vss", "nor pull-down")
    cell.fet(f"m_nor_nb_{out}", N, 0.5, 0.15, out, other, "vss", "vss", "nor pull-down")

# estimated wire loads
for side in SIDES:
    cell.wire(f"c_wire_pre_{side}", f"pre_{side}", "2f", "preamplifier output")
    cell.wire(f"c_wire_o{side}", f"o{side}", "2f", "latch node")
    cell.wire(f"c_wire_x{side}", f"x{side}", "1f", "input pair drain")
    cell.wire(f"c_wire_in{side}", f"in{side}", "2f", "input routing")
    cell.wire(f"c_wire_b{side}", f"b{side}", "1f", "buffer output")
cell.wire("c_wire_d", "d", "3f", "output routing")
cell.wire("c_wire_d_n", "d_n", "3f", "output routing")

cell.write()
