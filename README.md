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

LAYOUT_TABLE

![Every drawn cell at one scale, metal and MIM layers](doc/cells_layout.png)

Results
-------

Every figure below comes from the clean-clone CI run (`.ci/run`, whose
`make test` runs `signoff run` on signoff/bendsm.toml and signoff/ota1.toml)
of commit e4bc292: SIGNOFF PASS for both configurations, every row met and
all four planted faults caught. OTA1 is simulated from its extracted layout
(Magic, C only, fingers merged) in every bench that takes the netlists that
signoff lists; the rows marked schematic use OTA1's schematic, which has no
wire loads, and the other blocks are schematics with estimated wire loads.
The model takes its parameters from block testbenches that it runs at the
same corner.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| model_sndr: SNDR at -3 dBFS, 1015.6 Hz, worst of four seeds | at least 72 dB | 72.43 dB | ss_hot | model, OTA1 extracted |
| model_sndr_stretch (stretch) | at least 78 dB | 72.43 dB, not met | ss_hot | model |
| model_agreement: weighted means of the model and the transistors, from the modulator bench's one run | at most 0.5% of full scale | 0.040% | tt, ff_cold | model and transistors |
| function_typical: weighted-mean error at a quarter of full scale | at most 1% of full scale | 0.030% | tt | transistors, OTA1 extracted |
| function_corners: the same at every corner | at most 1% | 0.030% | tt, ff_cold | transistors, OTA1 extracted |
| startup: both integrator common modes within 20 mV, preset held until 1 us after the supply is up | at most 5 us | 2.54 us (1.18 at tt) | ff_cold | transistors, OTA1 extracted |
| power, bias current included | at most 1500 uW | 660 uW | tt | transistors, OTA1 extracted |
| ota1_dc_gain | at least 80 dB | 107.9 dB | ss_hot | extracted |
| ota1_dc_gain_extracted (OTA1 configuration) | at least 80 dB | 107.9 dB | ss_hot | extracted |
| ota1_dc_gain_schematic | at least 80 dB | 108.1 dB | ss_hot | schematic |
| ota1_dc_gain_stretch (stretch) | at least 90 dB | 107.9 dB | ss_hot | extracted |
| ota1_ugf | at least 30 MHz | 60.9 MHz | ss_hot | extracted |
| ota1_phase_margin | at least 60 deg | 82.4 deg | ss_hot | extracted |
| ota1_aux_loops | at least 45 deg | 57.4 deg | ff_cold | extracted |
| ota1_cmfb_loop | at least 45 deg | 93.5 deg | ss_hot | extracted |
| ota1_hold_stability | at least 45 deg | 57.2 deg | ff_cold | extracted |
| ota1_psrr_vdd, worst of 30 mismatch samples | at least 60 dB | 68.3 dB | tt, sample 10 | schematic |
| ota1_psrr_vss, worst of 30 mismatch samples | at least 60 dB | 68.3 dB | tt, sample 10 | schematic |
| ota1_inband_noise (the project's row), 10 Hz to 40 kHz | at most 15 uV | 13.0 uV | ss_hot | extracted, .noise estimate |
| ota2_phase_margin | at least 60 deg | 87.9 deg | ff_cold | schematic |
| ota2_cmfb_loop | at least 45 deg | 88.2 deg | ff_cold | schematic |
| ota2_hold_stability | at least 45 deg | 84.8 deg | ff_cold | schematic |
| comparator_offset (stretch, no limit), 30 mismatch samples | none | -6.2 to +5.3 mV | tt | schematic |
| decimator_bench: words that differ from the direct kernel sum | 0 | 0 | | RTL, Icarus |
| decimator_reset: unknown output bits after reset | 0 | 0 | | RTL, Icarus |
| decimator_droop at 40 kHz | at most 0.7 dB | 0.672 dB | | RTL, Icarus |
| decimator_violations: routing and antenna markers | 0 | 0 | | OpenROAD flow |
| decimator_setup_slack, 5% derate | at least 0 | 154.36 ns | ss, 1.60 V, 100 C | routed |
| decimator_hold_slack, 5% derate | at least 0 | 0.283 ns | ff, 1.95 V, -40 C | routed |
| OTA1 layout: DRC (KLayout and Magic), LVS | zero errors, match | clean, match; 32,795 um2, 2.2 pF of wiring | | layout |

| Planted fault | Caught by | Figure |
|---|---|---|
| ota1_aux_swapped: the NMOS booster's inputs swapped in the schematic, so in the layout too | ota1_dc_gain | 17.6 dB at tt, at most 23.7 dB at any corner |
| resonator_uncrossed: Cg wired uncrossed, so the resonator term changes sign | model_sndr | 68.0 dB at tt, 66.9 dB at ss_hot |
| ota1_layout_pair_drain: one half of the input pair drawn onto the other folding node | LVS of OTA1 | unmatched folding nodes |
| decimator_signed_bits: the decimator sums the bits as +1/-1 | decimator_bench | 62 failing words |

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
signoff/, then prints signoff/pending. CI runs `.ci/run`, which installs
what the tests use, runs `make modulator` in a fresh clone of its own while
`make test` runs, and fails if either fails.

The whole-circuit bench simulates 230 clocks (45 us) with Gear integration
at reltol=3e-4 and the KLU solver, which keep every comparator decision
with the summing node once the comparator has its preamplifier (see the
design notes). It runs once a corner, and the model's block testbenches run
beside it. In the clean-clone CI of e4bc292 on 8 shared cores, one thread
each, the 45 us run took 8.7 minutes at tt, 8.6 at ss_cold, 8.2 at ss_hot
and 12.0 at ff_cold, so ff_cold is still over the architecture's budget of
10 minutes and the budget stands in signoff/pending.

CI's time on 8 shared cores, from `.ci/run` on a clean clone with an empty
HOME (`tools/signoff_all` prints each configuration's time):

| Run | Before (ec7c54f) | After (e4bc292) |
|---|---|---|
| whole CI, wall | 36.7 min | 19.3 min |
| whole CI, CPU | 175 CPU-min | 113 CPU-min |
| signoff/bendsm.toml | not recorded per configuration | 18.6 min, 102.6 CPU-min |
| signoff/ota1.toml | not recorded per configuration | 0.5 min, 1.6 CPU-min |
| `make modulator` in a fresh clone, beside the tests | not run | 8.7 min, 8.7 CPU-min |

The gain came from one whole-circuit run a corner instead of two (the
model_agreement bench is gone), from the comparator's offset found by
bisection (about 52 s a mismatch sample against about 130 s for a slow
ramp), and from the model's block testbenches running beside the
whole-circuit deck.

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
ranges, recorded in the same manual. `make cpu-time` repeats the 5 us
whole-circuit run at ss_cold, and `make doc/ota1_layout.png` redraws the
layout picture.

Documents
---------

The manuals in doc/:

- Design review: the faults found in the plan, the run that covers each and its recorded result.
- Design notes: the failures met while designing, with cause and fix.
- Datasheet: the IP as built, with its pins, operating conditions, results, model parameters and curves.
- Decimator: the sinc3 decimator's ports, coding rule, testbench and physical design.
