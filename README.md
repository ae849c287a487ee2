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
| ota1 | folded cascode, pfet_01v8_lvt input pair, 80 uA tail, 5 um sinks and 2 um top sources on local references for flicker noise, two auxiliary amplifiers with their own continuous-time CMFB, switched-capacitor CMFB; drawn in Magic |
| ota2 | plain folded cascode, 30 uA tail, switched-capacitor CMFB |
| comparator | StrongARM latch with a NOR SR latch |
| bias | cascode bias generator from the 10 uA bench current, and the OTA input common mode vcmi of about 0.5 V |
| clkgen | non-overlapping phases with early phases, the comparator clock and the DAC gating |
| tgate_in, tgate_mid, tgate_n, tgate_ns | transmission gates of kit devices, one cell per size |

Leaf cells are xschem schematics in circuits/, each typed out by the script
of the same name, which gives the reason for every size. The top level,
circuits/modulator.spice, is hand-written SPICE with the cap_mim_m3_1
capacitors and estimated bottom-plate and wire loads.

OTA1 layout
-----------

OTA1 is drawn by layout/ota1.tcl, a Magic script that places the kit's own
device generators in rows from a table of the schematic's devices and wires
each row through a metal2 channel beneath it, with metal4 spines at the
right. The input pair is common-centroid (ABBAABBA) with dummies at both
ends; the sinks and the top sources are interdigitated the same way with
dummies; each auxiliary amplifier's pair sits side by side between dummies.
Every device has its own guard ring, and the CMFB, load and compensation
MIMs form one row. The cell measures 178 um by 179 um (31,917 um2).
`make layout` writes build/layout/ota1.gds, runs Magic's C-only extraction
through `signoff extract` and merges the parallel fingers of that netlist
into one device each, which halves the simulation time with the same
figures (see the design notes); both configurations simulate the merged
netlist, which signoff matches against the schematic.

![OTA1 layout, metal and MIM layers](doc/ota1_layout.png)

Results
-------

Every figure below comes from the sign-off run that CI makes on a clean
clone (`signoff run` on signoff/bendsm.toml and signoff/ota1.toml), run on
commit 54be693: SIGNOFF OPEN for bendsm, with only what signoff/pending
lists open, and SIGNOFF PASS for ota1. OTA1 is simulated from its
extracted layout (Magic, C only, fingers merged) in every bench that takes the netlists that signoff lists; the
rows marked schematic use OTA1's schematic, which has no wire loads, and the
other blocks are schematics with estimated wire loads. The Python model is
not built yet.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typical: weighted-mean error at a quarter of full scale | at most 1% of full scale | 0.0099% | tt | transistors, OTA1 extracted |
| function_corners: the same at every corner | at most 1% | 0.030% | ff_cold | transistors, OTA1 extracted |
| startup: both integrator common modes within 20 mV | at most 5 us | 4.69 us | ff_cold | transistors, OTA1 extracted |
| power, bias current included | at most 1500 uW | 660 uW | tt | transistors, OTA1 extracted |
| ota1_dc_gain | at least 80 dB | 107.9 dB | ss_hot | extracted |
| ota1_dc_gain_extracted (OTA1 configuration) | at least 80 dB | 107.9 dB | ss_hot | extracted |
| ota1_dc_gain_schematic | at least 80 dB | 108.1 dB | ss_hot | schematic |
| ota1_dc_gain_stretch (stretch) | at least 90 dB | 107.9 dB | ss_hot | extracted |
| ota1_ugf | at least 30 MHz | 61.2 MHz | ss_hot | extracted |
| ota1_phase_margin | at least 60 deg | 82.4 deg | ss_hot | extracted |
| ota1_aux_loops | at least 45 deg | 57.2 deg | ff_cold | extracted |
| ota1_cmfb_loop | at least 45 deg | 93.3 deg | ss_hot | extracted |
| ota1_hold_stability | at least 45 deg | 57.0 deg | ff_cold | extracted |
| ota1_psrr_vdd, worst of 30 mismatch samples | at least 60 dB | 68.3 dB | tt, sample 10 | schematic |
| ota1_psrr_vss, worst of 30 mismatch samples | at least 60 dB | 68.3 dB | tt, sample 10 | schematic |
| ota1_inband_noise (the project's row), 10 Hz to 40 kHz | at most 15 uV | 13.0 uV | ss_hot | extracted, .noise estimate |
| ota2_phase_margin | at least 60 deg | 87.9 deg | ff_cold | schematic |
| ota2_cmfb_loop | at least 45 deg | 88.2 deg | ff_cold | schematic |
| ota2_hold_stability | at least 45 deg | 84.7 deg | ff_cold | schematic |
| comparator_offset (stretch, no limit), 30 mismatch samples | none | -6.1 to +5.1 mV | tt | schematic |
| OTA1 layout: DRC (KLayout and Magic), LVS | zero errors, match | clean, match; 31,917 um2, 2.1 pF of wiring | | layout |
| model_sndr, model_agreement, decimator rows | | not built yet | | |

The planted layout fault (one half of the input pair drawn onto the other
folding node) is caught by LVS in the OTA1 configuration. The planted
circuit fault (the NMOS booster's inputs swapped, in the schematic and the
layout alike) is not caught on the extracted OTA1: the gain row falls to
about 20 dB at three corners, but at tt the gain bench gives no value
instead of a failing one, which signoff/pending lists.

Rows not met, and parts not built yet, are listed in signoff/pending, which
CI prints.

Use
---

The project needs the `signoff` command on the PATH (its verdict is the
project's sign-off, and only `SIGNOFF PASS` is signed off), ngspice, xschem,
Magic, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with numpy.
On a fresh machine these two commands do all the set-up and run:

    make modulator    # the whole modulator at tt: weighted mean, error, start-up and power
    make test         # the project's tests, then signoff run on each configuration

`make modulator` builds the netlists from the schematics and runs the
modulator bench at the typical corner. `make test` also draws and extracts
OTA1 (`make layout`), runs the unit tests,
checks that every schematic is what its script types out, and runs
`signoff run` whole on each configuration in signoff/, then prints
signoff/pending. CI runs `.ci/run`, which installs what the tests use and
calls `make test`.

The whole-circuit bench simulates 230 clocks (45 us) with Gear integration
at reltol=3e-4 and the KLU solver, which keep every comparator decision
with the summing node once the comparator has its preamplifier (see the
design notes). In the sign-off run on 8 shared cores, one thread each, the 45 us run took
7.3 minutes at tt and ss_cold, 6.4 minutes at ss_hot and 11.2 minutes at
ff_cold, so ff_cold is still over the architecture's budget of 10 minutes
and the budget stands in signoff/pending; at tt alone it took 4.8 minutes.
`make modulator` therefore takes five to eight minutes, and the whole CI
run 16 minutes on 8 cores.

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
- Decimator: the coding rule of the decimator, which is not built yet.
