bendsm
======

bendsm is a fully differential, second-order, 1-bit switched-capacitor
delta-sigma modulator for SKY130 at 1.8 V, the converter core of a
microcontroller's audio and sensor input. It samples at 5.12 MHz and resolves
a 40 kHz band at an oversampling ratio of 64. The loop is feedforward with
input feedforward, summed on capacitors at a StrongARM comparator, so the
integrators carry mainly shaped quantization noise. The first integrator uses
a gain-boosted folded-cascode OTA whose NMOS and PMOS cascodes are each
regulated by a folded-cascode auxiliary amplifier.

Block diagram
-------------

```
                 Cs1 0.5 pF       Ci1 1 pF              Cs2 0.1 pF      Ci2 1 pF
 x ----+---o/o---||----+----[ OTA1, gain-boosted ]--+-- i1 --o/o--||--[ OTA2 ]--+-- i2
       |      |        |                            |                           |
       |   vrefp/vrefn |<---- Cg 6 fF, crossed -----|---------------------------+
       |   (DAC, by v) |                            |                           |
       |               |                            C1 30 fF                    C2 200 fF
       +---- Cx 10 fF -----------------------------+-----------------------------+
                                                    |
                                            summing node --> [ StrongARM + SR ] --> v
                                                                   ^
 clk 5.12 MHz --> [ clkgen: phi1, phi2, early phases, latch, DAC gating ]
 iref 10 uA   --> [ bias: vbn, vbnc, vbp, vbpc, vcmi ]
```

| Block | Contents |
|---|---|
| ota1 | folded cascode, pfet_01v8_lvt input pair, 80 uA tail, 5 um sinks and 2 um top sources on local references for flicker noise, two auxiliary amplifiers with their own continuous-time CMFB, switched-capacitor CMFB whose reference comes from an eighth-scale replica of the folding branch |
| ota2 | plain folded cascode, 30 uA tail, switched-capacitor CMFB |
| comparator | resistor-loaded preamplifier, StrongARM latch and NOR SR latch, whose outputs v and v_n stay in the loop, and a buffer of its own for the port d (1 pF) |
| bias | cascode bias generator from the 10 uA bench current, and the OTA input common mode vcmi of about 0.5 V |
| clkgen | non-overlapping phases with early phases, the comparator clock and the DAC gating |
| tgate_in, tgate_mid, tgate_n, tgate_ns | transmission gates of kit devices, one cell per size |

Leaf cells are xschem schematics in circuits/, drawn as circuit diagrams
with the reason for every size beside its device and the expected node
voltages and branch currents beside the main nodes; they are edited in
xschem or by hand, and `make netlists` writes their netlists. The top level,
circuits/modulator.spice, is hand-written SPICE that holds only the leaf
cells and kit devices (cap_mim_m3_1 capacitors and the preset switches).
The estimated bottom-plate and wire loads of the top level are the
subcircuit loop_filter_loads in benches/loads.sp, which every bench of the
loop includes.

The sinc3 decimator, rtl/sinc3.sv, divides the bitstream by 16 into 13-bit
words at 320 kHz on the modulator clock. The Python model of errors and
noise in model/ runs the loop equations with every term taken from the
netlist and from block testbenches at the same corner, and judges the SNDR
row.

Layouts
-------

Every block of the table is drawn by a Magic script of its own,
layout/NAME.tcl, which reads the devices, sizes and nets of the schematic's
netlist and places the kit's own device generators in rows that read as the
cell's floorplan, wired on fixed tracks (metal1 and metal2 in a row, metal3
columns between rows) from tables written in the script. layout/draw.tcl
holds the procedures that the scripts share: the netlist reader, kit
devices, vias, guard rings and port labels. `make layout` writes
build/layout/NAME.gds, runs Magic's C-only extraction through `signoff
extract` and merges the parallel fingers of that netlist into one device
each (tools/merge_fingers.py), which halves the simulation time. Each cell
has a configuration of its own (signoff/NAME.toml; the four switches share
signoff/switches.toml) with one row on its extracted view at every corner,
and signoff/bendsm.toml lists every cell with its layout, so that every row
of the modulator, the whole-circuit run and the model simulate the
extracted cells. The estimated wire loads have left the drawn schematics.
The capacitors and the assembled modulator are not drawn yet.

| Cell | Matching | Area | Extracted wiring | Its own row, every corner | Worst, extracted |
|---|---|---|---|---|---|
| ota1 | input pair ABBAABBA with dummies; sinks and top sources interdigitated with dummies; each booster pair between dummies; the CMFB replica beside the devices that it copies | 11,766 um2 | 1,010 fF | DC gain, at least 80 dB (locked) | 102.5 dB, ff_hot |
| ota2 | input pair common-centroid, sinks and top sources interdigitated, dummies | 2,163 um2 | 297 fF | phase margin, at least 60 deg | 87.0 deg, ff_cold |
| comparator | preamplifier pair and latch input pair common-centroid; the latch halves mirror images with equal wires | 3,117 um2 | 253 fF | no wrong decision at 1 mV either side of the offset, loop timing | 0, every corner |
| bias | mirror units interdigitated with dummies; decoupling MIMs over the devices | 13,216 um2 | 1,208 fF | vcmi and the cascode set points inside their ranges | 5.1 mV inside, ff_cold |
| clkgen | the two phase paths mirror images | 2,496 um2 | 345 fF | non-overlap gap, at least 1 ns | 3.71 ns, ff_cold |
| tgate_in | NMOS and PMOS side by side | 32 um2 | 11 fF | on-resistance, at most 4 kOhm | 2.79 kOhm, ss_cold |
| tgate_mid | NMOS and PMOS side by side | 16 um2 | 5 fF | on-resistance, at most 22 kOhm | 19.9 kOhm, ss_cold |
| tgate_n | NMOS alone | 8 um2 | 2 fF | on-resistance, at most 15.5 kOhm | 1.37 kOhm, ss_hot |
| tgate_ns | NMOS alone | 5 um2 | 1 fF | on-resistance, at most 75 kOhm | 9.55 kOhm, ss_hot |

The area is the cell's bounding box, and the wiring is the sum of the
capacitances in Magic's extracted netlist, both as signoff reports them.
The switches' limits come from the settling that each needs within about
90 ns of phase to 1e-4 (the derivation stands beside each row in
signoff/switches.toml). OTA1's wiring was 2,283 fF in 33,736 um2 before the
compact redraw, which cost 10% of the schematic's unity-gain frequency at
tt, against 2% now.

![Every drawn cell at one scale, metal and MIM layers](doc/cells_layout.png)

Results
-------

Every figure below comes from the clean-clone CI run (`.ci/run`, whose
`make test` runs `signoff run` on each configuration in signoff/) of commit
4c5cdf8: SIGNOFF PASS for the six configurations of the drawn cells and for
signoff/crossings.toml, and SIGNOFF OPEN for signoff/bendsm.toml, whose one
open item is the planted fault that is not caught (below). Every row is
judged and met at the five corners, except the two supply-rejection rows.
CI runs their 30 mismatch samples at tt (the locked rows) and at the two
low-supply crossings (signoff/crossings.toml: ff, 1.62 V, 85 C and ss,
1.62 V, -40 C, both with low passives), and a `signoff sim` run of the same
samples at the five corners outside CI gave at least 72.27 dB from vdd and
70.49 dB from vss (ff_hot). Their figure below is the worst of all these
runs, and each run meets the row. Every drawn
cell is simulated from its extracted layout (Magic, C only, fingers merged)
wherever a bench takes the netlists that signoff lists; the Views column
says where a row uses a schematic instead. The model takes its parameters
from block testbenches that it runs at the same corner on the same views.

| Row | Limit | Figure | Worst at | Views |
|---|---|---|---|---|
| model_sndr: SNDR at -3 dBFS, 1015.6 Hz, worst of four seeds | at least 72 dB | 72.34 dB | ss_hot | model, every cell extracted |
| model_sndr_stretch (stretch) | at least 78 dB | 72.34 dB | ss_hot | model, every cell extracted |
| model_agreement: weighted means of the model and the transistors, from the modulator bench's one run | at most 0.5% of full scale | 0.0198% | ss_cold | model and transistors, every cell extracted |
| function_typical: weighted-mean error at a quarter of full scale | at most 1% of full scale | 0.009901% | tt | transistors, every cell extracted, 1 pF on d |
| function_corners: the same at every corner | at most 1% | 0.009901% | every corner | transistors, every cell extracted, 1 pF on d |
| startup: both integrator common modes within 20 mV, preset held until 1 us after the supply is up | at most 5 us | 1.566 us | ss_cold | transistors, every cell extracted, 1 pF on d |
| power, bias current included | at most 1500 uW | 698.2 uW | tt | transistors, every cell extracted, 1 pF on d |
| ota1_dc_gain | at least 80 dB | 102.5 dB | ff_hot | OTA1 and bias extracted |
| ota1_dc_gain_schematic | at least 80 dB | 102.5 dB | ff_hot | OTA1 schematic, bias extracted |
| ota1_dc_gain_stretch (stretch) | at least 90 dB | 102.5 dB | ff_hot | OTA1 and bias extracted |
| ota1_ugf | at least 30 MHz | 65.8 MHz | ss_hot | OTA1 and bias extracted |
| ota1_phase_margin | at least 60 deg | 81.76 deg | ff_hot | OTA1 and bias extracted |
| ota1_aux_loops | at least 45 deg | 63.79 deg | ff_hot | OTA1 and bias extracted |
| ota1_cmfb_loop | at least 45 deg | 90.48 deg | tt | OTA1 and bias extracted |
| ota1_hold_stability | at least 45 deg | 58.92 deg | ff_hot | OTA1 and bias extracted |
| ota1_psrr_vdd, worst of 30 mismatch samples | at least 60 dB | 70.21 dB | ff, 1.62 V, 85 C, low passives, sample 10 | OTA1 schematic, bias and switches extracted |
| ota1_psrr_vss, worst of 30 mismatch samples | at least 60 dB | 67.14 dB | ff, 1.62 V, 85 C, low passives, sample 11 | OTA1 schematic, bias and switches extracted |
| ota1_inband_noise (the project's row), 10 Hz to 40 kHz | at most 15 uV | 13.56 uV | ff_hot | OTA1 and bias extracted, .noise estimate |
| ota2_phase_margin | at least 60 deg | 86.99 deg | ff_cold | OTA2 and bias extracted |
| ota2_cmfb_loop | at least 45 deg | 88.68 deg | ff_cold | OTA2 and bias extracted |
| ota2_hold_stability | at least 45 deg | 85.53 deg | ss_hot | OTA2 and bias extracted |
| comparator_offset (stretch, no limit), 30 mismatch samples | none | -6.92 to +5.66 mV | tt sample 1 | comparator, clkgen and switches extracted |
| decimator_bench: words that differ from the direct kernel sum | 0 | 0 words |  | RTL, Icarus |
| decimator_reset: unknown output bits after reset | 0 | 0 outputs |  | RTL, Icarus |
| decimator_droop at 40 kHz | at most 0.7 dB | 0.6719 dB |  | RTL, Icarus |
| decimator_violations: routing and antenna markers | 0 | 0 markers |  | OpenROAD flow |
| decimator_setup_slack, 5% derate | at least 0 | 154.4 ns |  | routed |
| decimator_hold_slack, 5% derate | at least 0 | 0.2833 ns |  | routed |
| ota1_dc_gain_extracted (signoff/ota1.toml) | at least 80 dB | 102.5 dB | ff_hot | OTA1 extracted, bias schematic |
| ota2_phase_margin_extracted (signoff/ota2.toml) | at least 60 deg | 86.99 deg | ff_cold | OTA2 extracted, bias schematic |
| comparator_decisions_extracted (signoff/comparator.toml) | 0 | 0  | tt | comparator extracted, clkgen and switches schematic |
| bias_set_points_extracted (signoff/bias.toml), smallest margin inside the ranges | at least 0 | 5.126 mV | ff_cold | bias extracted |
| clkgen_gap_extracted (signoff/clkgen.toml) | at least 1 ns | 3.709 ns | ff_cold | clkgen extracted |
| tgate_in_on_resistance (signoff/switches.toml) | at most 4 kOhm | 2.793 kOhm | ss_cold | switch extracted |
| tgate_mid_on_resistance | at most 22 kOhm | 19.92 kOhm | ss_cold | switch extracted |
| tgate_n_on_resistance | at most 15.5 kOhm | 1.37 kOhm | ss_hot | switch extracted |
| tgate_ns_on_resistance | at most 75 kOhm | 9.55 kOhm | ss_hot | switch extracted |

| Planted fault | Caught by | Figure |
|---|---|---|
| decimator_signed_bits: the decimator sums the bits as +1/-1 | decimator_bench | 62 failing words |
| resonator_uncrossed: Cg wired uncrossed, so the resonator term changes sign | model_sndr | 67.08 dB at ss_hot, at most 67.93 dB at any corner |
| ota1_layout_pair_drain: one half of the input pair drawn onto the other folding node | LVS of OTA1 | unmatched folding nodes |
| ota1_layout_booster_load: a metal1 plate on each folding node of the PMOS booster, about 73 fF each, which LVS cannot see | ota1_aux_loops, on the extracted view | 37.3 deg at ff_hot, at most 42.8 deg at any corner, against 63.8 deg without it |
| ota1_aux_swapped: the NMOS booster's inputs swapped in the schematic | not caught, listed in signoff/pending | the compact layout has no track for the swapped gates, so the fault's build stops |

The datasheet gives the model's parameters at every corner, the curves and
the sizing equations of OTA1 against ngspice. Rows not met, and budgets not
met, are listed in signoff/pending, which CI prints.

Use
---

The project needs the `signoff` command on the PATH (its verdict is the
project's sign-off, and only `SIGNOFF PASS` is signed off), ngspice, xschem,
Magic, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts, the
sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy and
matplotlib. On a fresh machine these two commands do all the set-up and run:

    make modulator    # the whole modulator at tt: weighted mean, error, start-up and power
    make test         # the project's tests, then signoff run on each configuration

`make modulator` installs the Python packages, writes the netlists from
the schematics, draws and extracts every cell (`make layout`), and runs the
modulator bench at the typical corner: the whole-circuit deck once, then
the model at the same corner and input. `make test` builds the same, checks
the drain-voltage table of the OTA1 headroom deck against the OTA1 netlist,
runs the unit tests and `signoff run` whole on each configuration in
signoff/, side by side, then prints signoff/pending. CI runs `.ci/run`, which installs
what the tests use, runs `make modulator` in a fresh clone of its own while
`make test` runs, and fails if either fails.

The whole-circuit bench simulates 230 clocks (45 us) with Gear integration
at reltol=3e-4 and the KLU solver, which keep every comparator decision
with the summing node once the comparator has its preamplifier (see the
design notes). It runs once a corner, and the model's block testbenches run
beside it. In the clean-clone CI of 4c5cdf8 on 8 shared cores, one thread
each, the 45 us run took 14.3 min at tt, 14.2 min at ss_cold, 13.4 min at
ss_hot, 17.3 min at ff_cold and 13.7 min at ff_hot, so it is over the
architecture's budget of 10 minutes and the budget stands in
signoff/pending.

CI's time on 8 shared cores, from `.ci/run` on a clean clone with an empty
HOME (`tools/signoff_all` runs the configurations side by side and prints
each one's time):

| Run | 7360e3b, five corners, every cell drawn | 4c5cdf8, with signoff/crossings.toml |
|---|---|---|
| whole CI, wall | 29.6 min | 26.1 min |
| whole CI, CPU | 178 CPU-min | 166 CPU-min |
| signoff/bendsm.toml | 29.1 min, 152.5 CPU-min | 25.7 min, 132.7 CPU-min |
| signoff/crossings.toml | not run | 4.5 min, 8.0 CPU-min |
| signoff/ota1.toml | 2.1 min, 1.9 CPU-min | 2.2 min, 1.5 CPU-min |
| signoff/ota2.toml | 1.0 min, 1.1 CPU-min | 0.9 min, 0.9 CPU-min |
| signoff/comparator.toml | 4.8 min, 6.8 CPU-min | 5.3 min, 6.4 CPU-min |
| signoff/bias.toml | 1.1 min, 1.3 CPU-min | 1.0 min, 1.0 CPU-min |
| signoff/clkgen.toml | 2.0 min, 2.6 CPU-min | 2.1 min, 2.2 CPU-min |
| signoff/switches.toml | 0.3 min, 0.2 CPU-min | 0.4 min, 0.2 CPU-min |
| `make modulator` in a fresh clone, beside the tests | 14.6 min, 12.3 CPU-min | 15.2 min, 12.3 CPU-min |

The model, the decimator and the studies outside CI have targets of their
own:

| Target | Runs | Time |
|---|---|---|
| `make decimator` | the decimator's testbench in Icarus | under a minute |
| `make flow` | the decimator through the stock OpenROAD flow, with its slack at the slow and fast libraries | 1 to 3 minutes |
| `make search` | the coefficient search of the loop with ideal blocks | about a minute |
| `make sweeps` | the model at `MODEL_CORNER` (tt): tone sweep, SNDR against amplitude, spectrum | about 3 minutes |
| `make sizing` | OTA1's sizing equations against its gain decks | under a minute |
| `make plots` | `sweeps` and `sizing`, then the datasheet's curves in doc/ | about 4 minutes |

Design review runs are make targets (`make review`, or `review-r2` to
`review-r11` one at a time), and their results are recorded in the Design
review manual, section Recorded results. `make crossings` runs each block's
shortest bench at the crossings of the supply, temperature and passive
ranges, recorded in the same manual; OTA1's supply rejection, which needs
its mismatch samples, is judged at the two low-supply crossings in CI by
signoff/crossings.toml instead. `make cpu-time` repeats the 5 us
whole-circuit run at ss_cold, and `make doc/cells_layout.png` and `make
doc/ota1_layout.png` redraw the layout pictures.

Documents
---------

The manuals in doc/:

- Design review: the faults found in the plan, the run that covers each and its recorded result.
- Design notes: the failures met while designing, with cause and fix.
- Datasheet: the IP as built, with its pins, operating conditions, results, model parameters and curves.
- Decimator: the sinc3 decimator's ports, coding rule, testbench and physical design.
