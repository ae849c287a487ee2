from schematic import Cell

N = "nfet_01v8"
NL = "nfet_01v8_lvt"
P = "pfet_01v8"
PL = "pfet_01v8_lvt"

PORTS = [
    ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vcm", "in"),
    ("vbn", "in"), ("vbnc", "in"), ("vbp", "in"), ("vbpc", "in"),
    ("phi1", "in"), ("phi1_n", "in"), ("phi2", "in"), ("phi2_n", "in"),
    ("vdd", "inout"), ("vss", "inout"),
]

cell = Cell(
    "ota1", PORTS,
    note="gain-boosted folded cascode, Burger and Huang, On the Optimum Design of "
         "Regulated Cascode Operational Transconductance Amplifiers, sections 4 and 6",
)
SIDES = ("p", "n")
OTHER = {"p": "n", "n": "p"}

# tail and input pair
cell.fet("m_tail", P, 128, 1, "tail", "vbp", "vdd", "vdd", "16 p-units, 80 uA", nf=32)
for side in SIDES:
    # the inp device folds into the outn branch, so outp rises with inp
    cell.fet(f"m_in_{side}", PL, 96, 0.5, f"fold_{OTHER[side]}", f"in{side}", "tail", "tail",
             "weak inversion at 40 uA, flicker and beta 0.6 set the area", nf=16)

# long sinks mirror a local diode of their own length, since a 1 um reference
# would not set their current; its noise is common to both sides
cell.fet("m_long_n_src", P, 7.4, 1, "vbnl", "vbp", "vdd", "vdd",
         "0.93 of a p-unit, 4.6 uA, cancels the sinks' excess that the cmfb would copy into the output", nf=2)
cell.fet("m_long_n_diode", N, 5, 5, "vbnl", "vbnl", "vss", "vss", "long n-unit", nf=2)
cell.fet("m_long_p_src", N, 2, 1, "vbpl", "vbn", "vss", "vss", "n-unit, 5 uA")
cell.fet("m_long_p_diode", P, 16, 2, "vbpl", "vbpl", "vdd", "vdd", "long p-unit, 5 uA", nf=2)

# folded branches
for side in SIDES:
    cell.fet(f"m_sink_{side}", N, 40, 5, f"fold_{side}", "vbnl", "vss", "vss",
             "8 long n-units, flicker falls with the square of length", nf=8)
    # half the sink under the cmfb halves the control offset that a current imbalance needs,
    # which the sense caps copy into the output common mode
    cell.fet(f"m_sink_cm_{side}", N, 40, 5, f"fold_{side}", "cmfb", "vss", "vss",
             "8 long n-units under the switched-capacitor cmfb", nf=8)
    cell.fet(f"m_ncas_{side}", NL, 24, 0.5, f"out{side}", f"gate_n_{side}", f"fold_{side}", "vss",
             "12 n-cascode units at 40 uA, lifts the folding node for sink headroom", nf=12)
    cell.fet(f"m_pcas_{side}", PL, 32, 0.5, f"out{side}", f"gate_p_{side}", f"top_{side}", "vdd",
             "8 p-cascode units at 40 uA", nf=8)
    cell.fet(f"m_top_{side}", P, 128, 2, f"top_{side}", "vbpl", "vdd", "vdd",
             "8 long p-units, 40 uA", nf=16)

# auxiliary amplifier for the nmos cascodes
cell.fet("n_aux_tail", P, 16, 1, "n_aux_tail", "vbp", "vdd", "vdd", "2 p-units, 10 uA", nf=4)
for side in SIDES:
    cell.fet(f"n_aux_in_{side}", PL, 4, 0.35, f"n_aux_fold_{side}", f"fold_{side}", "n_aux_tail",
             "n_aux_tail", "small, it loads the folding node", nf=2)
    cell.fet(f"n_aux_sink_{side}", N, 10, 5, f"n_aux_fold_{side}", "vbnl", "vss", "vss",
             "2 long n-units, 10 uA", nf=2)
    cell.fet(f"n_aux_ncas_{side}", NL, 2, 0.5, f"gate_n_{side}", "vbnc", f"n_aux_fold_{side}", "vss",
             "1 n-cascode unit")
    cell.fet(f"n_aux_pcas_{side}", PL, 4, 0.5, f"gate_n_{side}", "vbpc", f"n_aux_top_{side}", "vdd",
             "1 p-cascode unit")
    cell.fet(f"n_aux_top_{side}", PL, 12, 1, f"n_aux_top_{side}", "n_aux_cm", "vdd", "vdd",
             "twice the cmfb diode, 5 uA, long so that the 1:2 ratio holds under mismatch", nf=2)

# its cmfb, holding the output common mode at vbnc
cell.fet("n_aux_cm_tail", N, 2, 1, "n_aux_cm_tail", "vbn", "vss", "vss", "1 n-unit, 5 uA")
for side in SIDES:
    cell.fet(f"n_aux_cm_sense_{side}", NL, 1, 0.5, "n_aux_cm_dump", f"gate_n_{side}", "n_aux_cm_tail", "vss",
             "half the reference device")
cell.fet("n_aux_cm_ref", NL, 2, 0.5, "n_aux_cm", "vbnc", "n_aux_cm_tail", "vss",
         "two sense devices in width", nf=2)
# a plain diode drops about the source-drain voltage of the top devices under their cascodes,
# so the 1:2 ratio holds at short length without a cascode, which had no headroom here
cell.fet("n_aux_cm_diode", PL, 6, 1, "n_aux_cm", "n_aux_cm", "vdd", "vdd", "2.5 uA, half the top devices")

# the sense side sees the same load as the reference side, so vdd does not unbalance the pair
cell.fet("n_aux_cm_dump_diode", PL, 6, 1, "n_aux_cm_dump", "n_aux_cm_dump", "vdd", "vdd",
         "copy of the cmfb diode")

# auxiliary amplifier for the pmos cascodes
cell.fet("p_aux_tail", N, 2, 1, "p_aux_tail", "vbn", "vss", "vss", "1 n-unit, 5 uA")
for side in SIDES:
    cell.fet(f"p_aux_in_{side}", NL, 4, 0.5, f"p_aux_fold_{side}", f"top_{side}", "p_aux_tail", "vss",
             "small, it loads the pmos cascode source", nf=2)
    cell.fet(f"p_aux_top_{side}", P, 8, 1, f"p_aux_fold_{side}", "vbp", "vdd", "vdd",
             "1 p-unit, 5 uA", nf=2)
    cell.fet(f"p_aux_pcas_{side}", PL, 2, 0.5, f"gate_p_{side}", "vbpc", f"p_aux_fold_{side}", "vdd",
             "half a p-cascode unit at 2.5 uA")
    cell.fet(f"p_aux_ncas_{side}", N, 1, 0.5, f"gate_p_{side}", "vbnc", f"p_aux_bottom_{side}", "vss",
             "half an n-cascode unit at 2.5 uA")
    cell.fet(f"p_aux_sink_{side}", N, 1, 0.5, f"p_aux_bottom_{side}", "p_aux_cm", "vss", "vss",
             "copy of the cmfb diode, 2.5 uA, short for a fast cmfb pole")

# its cmfb, holding the output common mode at vbpc
cell.fet("p_aux_cm_tail", P, 8, 1, "p_aux_cm_tail", "vbp", "vdd", "vdd", "1 p-unit, 5 uA", nf=2)
for side in SIDES:
    cell.fet(f"p_aux_cm_sense_{side}", PL, 1, 0.5, "p_aux_cm_dump", f"gate_p_{side}", "p_aux_cm_tail",
             "p_aux_cm_tail", "half the reference device")
cell.fet("p_aux_cm_ref", PL, 2, 0.5, "p_aux_cm", "vbpc", "p_aux_cm_tail", "p_aux_cm_tail",
         "two sense devices in width", nf=2)
cell.fet("p_aux_cm_diode", N, 1, 0.5, "p_aux_cm", "p_aux_cm", "vss", "vss", "2.5 uA, as each sink")
cell.fet("p_aux_cm_dump_diode", N, 1, 0.5, "p_aux_cm_dump", "p_aux_cm_dump", "vss", "vss",
         "copy of the cmfb diode, balances the pair against vss")

# auxiliary loop compensation
for side in SIDES:
    # the feedforward caps cancel for differential signals and add a zero to the cmfb loop
    cell.mim(f"c_comp_p_{side}", 3, 3, f"gate_p_{side}", "vdd",
             "18 fF, puts the pmos boost crossover under the folding pole")
    cell.mim(f"c_feed_n_{side}", 5, 5, "n_aux_cm", f"gate_n_{side}", "10 fF, zero near the cmfb mirror pole")
    cell.mim(f"c_load_{side}", 10, 10, f"out{side}", "vss",
             "200 fF, keeps the hold-phase crossover under the boost crossovers")

# switched-capacitor cmfb
for side in SIDES:
    cell.mim(f"c_sense_{side}", 8.5, 8.5, "cmfb", f"out{side}", "150 fF, three times the refresh cap")
    cell.mim(f"c_refresh_{side}", 5, 5, f"refresh_ctrl_{side}", f"refresh_out_{side}", "50 fF")
    # across the output in phi1, so the hold phase carries the heavier load
    for node, target, phase in (
        (f"refresh_out_{side}", f"out{side}", "phi1"),
        (f"refresh_ctrl_{side}", "cmfb", "phi1"),
        (f"refresh_out_{side}", "vcm", "phi2"),
        (f"refresh_ctrl_{side}", "vbnl", "phi2"),
    ):
        tag = f"{node}_{phase}"
        cell.fet(f"s_{tag}_n", NL, 0.42, 0.15, node, phase, target, "vss", "minimum, slow node")
        cell.fet(f"s_{tag}_p", PL, 0.42, 0.35, node, f"{phase}_n", target, "vdd", "minimum, slow node")

cell.write()
