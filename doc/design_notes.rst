Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was kept. Every figure here comes from the schematic netlists,
from the bench or run that the entry names, except the entries on OTA1's
layout, whose figures come from its extracted netlist, and the entries
written after OTA1 was drawn (from the preset on), whose runs simulate the
extracted OTA1 wherever signoff lists it. Only the entry on the model's SNDR
gives figures of the model, and it says so. The schematics carry estimated
wire loads, except OTA1's in the three entries on its noise, supply
rejection and boosting loop, which were measured after its wire loads were
dropped for its layout.

Whole-circuit transient too slow with a 0.2 ns step
---------------------------------------------------

The modulator deck first ran with ``.tran 0.2n``. ngspice takes the print
step as a ceiling on the time step, so every clock cost more than 500 steps
even while nothing moved, and 5 us of the whole circuit took 81 s. With
``.tran 2n`` the solver chooses its own step at the clock edges, and 5 us at
ss_cold took 12 to 17 s with the default tolerance (``make cpu-time``),
which kept the 45 us run near two and a half minutes on one thread until
the comparator's decisions called for a tighter one (below).

Supply power measured with par() inside .meas
---------------------------------------------

``.meas tran ... avg par('-v(sup)*i(vsup)')`` stops with ``no such vector``
when the deck has ``.save`` lines, because the expression is saved under a
made-up vector name that ``.save`` leaves out. The power is now formed with
``let`` in the control section from saved vectors and averaged there.

Integrator-1 step bench started from a railed output
----------------------------------------------------

Without a defined start the first DAC edges after power-up drove the first
integrator well past full scale (about 1.35 of full scale), and the step then
measured recovery from saturation rather than settling. The bench closes a
kit transmission gate across each Ci1 until clock 30, so the step starts from
a known integrator state inside the regulated range.

Floating summing node upset by the default tolerance
----------------------------------------------------

In the comparator bench, decisions near a 20 mV input came out wrong with
the default ``reltol``. The summing nodes float during phase 1 and carry
only charge, and the default tolerance leaves enough charge error on them to
flip those decisions. The bench sets ``reltol=1e-4``.

Cascoded diode in the NMOS-side auxiliary CMFB had no headroom
--------------------------------------------------------------

The diode that mirrors the CMFB current into the top devices of the
NMOS-cascode auxiliary amplifier was first cascoded, with the diode's gate
taken below the cascode. The cascode then kept only the difference between
the diode's gate-source and drain-source voltages, and the headroom table
showed it 16 mV into triode at tt. The top devices under their cascodes drop
about the same voltage as a plain diode, so the cascodes on the diode and on
its copy in the sense branch were removed.

Sampling error mixed with a static offset
-----------------------------------------

The first Cs1 settling bench compared the sample with the ideal voltage and
reported 3.4e-4 of the step at tt. The samples taken after a step from vrefp
and from vrefn agreed to five digits, so the residue was a static offset (the
switch charge and the vcmi ripple), not settling. The bench now takes the
difference of the two samples as the settling error and prints the common
offset on its own.

Comparator decisions flipped by the simulator's tolerance
---------------------------------------------------------

The whole-circuit bench first ran with ngspice's default trapezoidal
integration and reltol. Its bitstream held runs of five to ten equal bits at
a quarter of full scale, and the first integrator swung to 1.4 V
differential at ss_hot, against 0.55 V in the loop equations. Copies of the
modulator deck that also saved the summing node showed that the StrongARM
latch decided against a summing-node difference of up to 0.2 V in 19% of
the clocks at ss_hot and 30% with tt devices at 1.62 V, so the loop worked
through wrong decisions. The latch's regeneration starts from a difference
of a few millivolts on nodes near vdd, which the default reltol of 1e-3
does not resolve, and the trapezoidal rule rings through it. Gear
integration alone cleared the first 60 clocks with tt devices at 1.62 V,
but at tt (1.8 V) it still left 22% of the 230 clocks wrong. With
``.options method=gear reltol=1e-4`` (tt devices, 1.62 V) the decisions
disagree with the summing node only within 4 mV of zero, and the
integrator states stay within the loop equations' range. The modulator
decks run with these options, set once in their shared fixture; the
whole-circuit run takes longer (see the README).

Output common mode of OTA1 off by the control offset
----------------------------------------------------

At ff_cold the first integrator's output common mode sat 19 mV above its
target in every clock, at the edge of the start-up window. The
switched-capacitor CMFB copies the offset of the control node from its
reference (vbn) into the output common mode, and the control node has to
move by the current imbalance between the top and bottom current sources
divided by the transconductance under the CMFB. With a quarter of each sink
under the CMFB, the ota1_ac transient showed control offsets of +12 mV at
ff_cold and -7.5 mV at ss_hot. Half of each sink now sits under the CMFB,
which halves the offset (+7.6 mV and -3.3 mV of output common mode in the
ota1_ac transient) and leaves the CMFB loop at 86 degrees.

Supply rejection lost under mismatch in the NMOS-cascode booster
----------------------------------------------------------------

In the 30-sample ota1_psrr run of the full sign-off run, 4 samples fell
below 60 dB, the worst at 51.5 dB (sample 2). The error at the pins is flat
from 1 kHz to 40 kHz, so it is not a capacitive path. In sample 2 the CMFB of
the NMOS-cascode auxiliary amplifier holds the boosted gates 80 mV under
vbnc: its diode and the top devices that copy it (pfet_01v8_lvt, 0.35 um
long, 2.5 and 5 uA) carry a ratio of 1.3 instead of 2, and its 5 uA sense
pair cannot make up the difference. The folding nodes then sit at 0.15 and
0.17 V, 4 to 27 mV above the sinks' Vdsat, and the sinks' output conductance,
different on the two sides, turns the 2% of supply ripple on the folding
nodes into a differential current. The diode, its copy in the sense branch
and the top devices are now 1 um long with 5.7 times the area, the folding
nodes sit about 0.1 V higher on lvt cascodes, and the long sinks (below)
have far less output conductance. ``make review-r11`` gives 67.9 dB for the
worst of the 30 samples at tt, on the schematic.

OTA1 flicker noise three times its budget
-----------------------------------------

A .noise run of OTA1 in its integrating-phase configuration gave 47 uV
input-referred from 10 Hz to 40 kHz at tt (518 nV/rtHz at 1 kHz), against
the 15 uV that the plan's noise budget gives OTA1. About 80% of the power at
1 kHz came from the four NMOS sinks (1 um long), 14% from the NMOS-cascode
booster's sinks and 3% from the input pair. The drain-current flicker of a
current source, referred to the input, scales with its current over the
square of its length and hardly with its overdrive, so the sinks and the
booster's sinks are now 5 um long and the top sources 2 um. Each set mirrors
a local diode of its own length fed by one unit from the bias lines, since a
1 um reference would not set the current of a 5 um device; the noise of
that diode is common to both sides. The input pair doubled in width to
96 um, which deepened its weak inversion and cut its own flicker. The
ota1_noise bench (``make review-r10``) gives 12.5 uV at tt, 11.6 uV at
ss_cold, 12.8 uV at ss_hot and 11.8 uV at ff_cold on the schematic, with a
white floor of 14 to 21 nV/rtHz.

NMOS boosting loop margin lost to the longer sinks
--------------------------------------------------

With the sinks first drawn 5 um long at the old ratio (80 um wide), the
folding nodes carried about three times their capacitance, the folding pole
fell under the NMOS boosting loop's crossover, and ota1_loops gave 8.9
degrees at tt (the hold-phase main loop went negative). The sinks now run at
half the width for a larger overdrive, the NMOS cascodes are lvt so that
the folding nodes sit higher for the larger Vdsat, and the feedforward
capacitors from the booster's CMFB mirror to the boosted gates grew from
2.3 to 5 um square to keep their zero on the slower mirror pole. ota1_loops
gives 57.7 degrees for the worst auxiliary loop at tt, on the schematic.

Output common mode of OTA1 off again with the long sinks
--------------------------------------------------------

With the sinks on their local 5 um reference, the whole-circuit run at
ss_cold and ss_hot ended with the integrators' common modes outside the
20 mV start-up window, and the post-processing stopped there. ota1_ac on the
extracted OTA1 showed the output common mode 15 mV under vcm at tt, 26 mV
at ss_cold, 22 mV at ss_hot and 8 mV at ff_cold, so the offset was
systematic: at their nominal bias the long sinks drew more than the tail
and top sources delivered, and the switched-capacitor CMFB copied the
control offset into the output. The p-unit that feeds the local diode is
now 7.4 um wide instead of 8 um (4.6 uA), which moves the output common
mode to +3.8, -12.0, -0.5 and +5.6 mV at the four corners on the extracted
OTA1. At 7.5 um, the first choice, the layout of that device failed LVS
(vbnl left open), which was not traced further; 7.4 um passes.

Generator cells drawn into one another
--------------------------------------

The first OTA1 layout had 406 DRC errors. ``magic::gencell_makecell`` names
a device cell by a short hash of its parameters, and a pfet_01v8_lvt of
2 um with one finger and one of 6 um with two fingers got the same name, so
the second was drawn into the first. layout/ota1.tcl now names each device
cell itself and draws each set of parameters once.

A script procedure hid Magic's own command
------------------------------------------

Every device cell of an early OTA1 layout came out empty. A Tcl procedure of
the layout script was named ``snap``, which replaced Magic's command of that
name, and the kit's generators call it. The procedure was renamed.

Unequal CMFB coupling in the first OTA1 wiring
----------------------------------------------

On the first extracted OTA1, int1_step at ss_cold showed a virtual-ground
offset of -28.7 mV and a settling error of 1.2e-3. refresh_out_p ran beside
cmfb for 19 fF of coupling and refresh_out_n hardly at all, so each refresh
kicked the control node by a differential amount. The tracks and spines are
now ordered so that both halves of each differential net have the same
neighbours, a rail or an empty track. The same run then gave -3.4 mV and
6.2e-6.

PMOS boosting loop margin lost to wiring
----------------------------------------

The first placement left 36 fF of wiring on the PMOS booster's folding
nodes, and ota1_loops on the extracted OTA1 gave 44 degrees at ff_cold
against 54 on the schematic. The booster's devices now sit at the row ends
beside the vertical spines, with 17 fF, and the loop has 57 degrees.

Extracted OTA1 twice as slow to simulate
----------------------------------------

Magic writes each finger as a device, 275 in OTA1 against 77 in the
schematic, and ota1_ac at tt took 43 s instead of 19 s; the 5 us
whole-circuit run took 131 s instead of 62 s. The capacitors cost almost
nothing. ``make layout`` now merges the parallel fingers of Magic's
netlist into one device each with ``m`` set to their number, keeping every
capacitor, and the configurations simulate that netlist, which signoff
matches against the schematic. ota1_ac at tt gives the same figures to
five digits from both netlists.

First-integrator step bench misread at the slow corners
-------------------------------------------------------

int1_step once left 1.2e-2 of the step at ss_hot and 2.0e-2 at ss_cold
against 1e-4, with a step of 1.11 of full scale where the bench means 0.855.
The error was the bench's. It moved d 5 ns after the clock edge, but at
1.62 V phi2e falls 7.1 ns after it, so the DAC connected the next bit's
reference for the last 1.2 ns of the previous transfer and took 0.22 V
(0.28 of full scale) off i1 in what should have been the hold phase. The
bench now moves d a quarter period into phi1, while both DAC switches are
off. Its reset also shorted Ci1, which left OTA1's inputs at the output
common mode, 0.3 V above vcmi, for about ten clocks after release; the
reset now feeds i1 back to the virtual grounds about vcmi through kit
switches. The default reltol let the floating virtual grounds drift by up
to 2.5e-4 of the step, so the deck runs at reltol=3e-5. On the extracted
OTA1 the error is now 2.5e-7 to 9.0e-6 of the step at the four corners, the
DAC edge lifts the high output by 0.07 V at ss_cold, and neither auxiliary
amplifier rails.

Comparator kickback on the floating summing nodes
-------------------------------------------------

With Gear integration at reltol=1e-4 the whole-circuit run still decided
against the summing node within 4 mV of zero (10 of the 22 clocks within
5 mV at tt). A deck with the loop's clock generator and summing network,
with x at 0.2 V and i1 at +-0.3 V, showed the same at reltol=1e-5 with a
20 ps step, so the cause is the circuit: when latch rose, the 16/0.5 um
input pair pulled both floating summing nodes down by 140 to 230 mV in
0.1 ns, and the plates settled that kick through switches at unequal
levels, which moved the decision threshold by about +-7 mV. Regeneration
ended 0.65 ns after latch, 4.5 ns before phi2e, so it played no part. A
static preamplifier (lvt 16/0.5 um pair, 310 kOhm loads, 1.7 uA) now drives
a 4/0.3 um latch pair. The kick is 23 mV, and copies of the whole-circuit
deck that save the summing node show no wrong decision in 231 clocks, the
smallest difference decided being 0.09 mV on the extracted OTA1. The
comparator bench, now run at the loop's own clock timing, gives no wrong
decision at 1 mV either side of the offset, a decision time of 0.62 ns at
tt (1.02 ns at ss_cold, 0.44 ns at ff_cold) and at least 3.8 ns before
phi2e resets the summing node. The old comparator gives 3 wrong decisions
of 8 in the same bench.

Whole-circuit run over its time budget
--------------------------------------

With the default options the 45 us run took 2.5 minutes at tt and 12
minutes at ff_cold, where clkgen needed about 11 Newton iterations a point
below -20 C. The Gear integration at reltol=1e-4 that the comparator then
needed brought it to 11.0 to 15.2 minutes at tt and 14.4 minutes at
ff_cold on one thread, over the 10-minute budget. Once the preamplifier
was in, the decisions also held at reltol=3e-4 (at 1e-3 the solver steps
across the regeneration), so the modulator decks run Gear at reltol=3e-4
with the KLU solver and a largest step of 10 ns between clock edges. Each
of the three halves the time by a quarter to a third, and the 45 us run on
the committed schematics fell from 458 to 562 s to 272 s. In the sign-off
run on a clean clone (8 shared cores, one thread a run) the 45 us run on
the extracted OTA1 took 7.3 minutes at tt and ss_cold, 6.4 minutes at
ss_hot and 11.2 minutes at ff_cold, where clkgen's slow Newton steps
below -20 C remain, so ff_cold is still over the budget and stands in
signoff/pending.

Gain deck stopped by a broken amplifier
---------------------------------------

With the booster's inputs swapped (the planted fault), ota1_ac at tt gave no
figure at all: the amplifier's gain fell to 1.7 dB, the loop never crossed
unity, and the phase-margin lines then stopped ngspice, so signoff saw a
void run instead of a missed gain row. The deck now measures the unity-gain
frequency and the loop crossover only where the gain and the loop gain cross
unity, and prints the DC gain in any case. At tt the faulted deck now reports
1.7 dB against the 80 dB row.

Step benches stalled at their first time step
---------------------------------------------

The OTA1 step bench, which reuses the gain deck's fixture with its 1 MH
aids, stopped at ss_hot on its first time step ("timestep too small" at
1 ps) when run with a 0.1 ns print step, although the same deck passed at
tt. With a 0.5 ns first step and a 0.2 ns largest step it runs at every
corner. The OTA2 step bench stalled in the same way at ss_cold on the 1 GOhm
DC-hold branches of its fixture at 4.5 to 4.9 us, with any largest step
under 0.5 ns; it now runs with a 0.5 ns largest step, which still resolves
the 5 ns settling slope.

Simulation errors read from the word "error"
--------------------------------------------

The model's first runs failed at once: its check for ngspice errors matched
the bench's own figure settling_error. The check now looks for ngspice's
error lines (a line that starts with "Error" or holds "error:").

Droop of the decimator measured through a modulator's bitstream
---------------------------------------------------------------

Through the bit-exact sinc3, the model's bitstream gave a droop of 0.650 dB
at 40 kHz and an undithered first-order modulator 0.658 dB, against
0.6706 dB from the transfer function. The 1-bit loop's signal transfer is
not exactly flat at 40 kHz, and in an undithered stream the seventh and
ninth harmonics of a 40 kHz tone (280 and 360 kHz) fold onto 40 kHz at the
320 kHz word rate, where the fit adds them to the tone. The droop streams
now come from a first-order error-feedback modulator with uniform dither of
half of full scale and fixed seeds, whose signal transfer is exactly one;
over 131,072 clocks it gives 0.672 dB. The model's bitstream still drives
the word-by-word check.

Signed output port rejected by the timing reader
------------------------------------------------

The first flow run stopped after synthesis with STA-0171, a syntax error:
OpenSTA's Verilog reader does not take the ``signed`` keyword on an output
declaration in the Yosys netlist. The word port is declared unsigned; its
two's-complement coding is unchanged.

Schematics that could not be edited
-----------------------------------

Each leaf schematic was typed out by a Python script of its own, one device
to a row with labels on every pin, and a check refused any sheet that
differed from its script's output, so no sheet could be opened and edited in
xschem and none read as a circuit diagram. The scripts, their writer and the
check were removed, and every sheet was redrawn in xschem's own format:
supplies across the top and bottom, differential halves mirrored with the
symbols' flip flag, wires between neighbouring pins, labels where a net runs
far, and the operating point (tt, 27 C) beside the main nodes. Before any
circuit change, at commit 795a6ce, the netlists that ``make netlists``
writes from the redrawn sheets were compared with those of ec7c54f device
by device (name, nets in pin order, model and every parameter) and by port
order: ota1 77 devices, ota2 42, comparator 40, clkgen 139, bias 41 and the
four switch cells 6, all 345 equal, with no net left unnamed. The OTA1
layout, which now reads the schematic's netlist instead of a copy of the
script's table, came out as the same GDS.

Comparator offset found by a slow ramp
--------------------------------------

The comparator bench found the offset with a ramp of 30 mV over 75 clocks,
15.4 us of transient at a 2 ns largest step, which took about 130 s for each
of the 30 mismatch samples. The bench now bisects the drive: three clocks
at -15 mV, one decision at -15 mV and one at +15 mV (which also give the
network gain), then eight decisions each at the middle of the bracket, the
drive being changed between clocks by stopping and resuming the transient.
The bracket closes to 0.12 mV of drive (0.09 mV at the summing node),
against 0.32 mV between the ramp's clocks. On mismatch sample 1 at tt the
ramp gave -2.3116 mV in 132 s and the bisection -2.3104 mV in 52 s. The
level-trim and 1 mV phases are unchanged.

Start-up held back by the first integrator's common mode
--------------------------------------------------------

From the supply ramp, OTA1's control node starts discharged, its outputs
rail near vdd, and the switched-capacitor CMFB takes back about a quarter of
the error a clock, so start-up was 4.50 us at tt and 4.69 us at ff_cold. A
preset input was added to both OTAs: while it is high, nfet switches hold
the outputs at vcm and the CMFB control node at its reference (vbnl in OTA1,
vbn in OTA2), so that the sense capacitors hold their final charge. The
first try released it 0.3 us after the supply was up, before the bias cell
had settled (vbpc reached its value near 0.8 us), and OTA1's outputs were
kicked to 1.42 V at release: 3.13 us at tt on the schematic. Held until
1 us after the supply is up, start-up was 1.37 us on the schematic. On the
extracted OTA1 the 1/0.15 um output switches held the outputs only within
47 mV of vcm against the amplifier's own current (2.15 us at tt); 4/0.15 um
switches hold them within 1 mV. In the clean-clone CI of e4bc292 start-up
is 1.18 us at tt, 2.15 us at ss_cold, 1.96 us at ss_hot and 2.54 us at
ff_cold. Switches that also held the
virtual grounds at vcmi changed nothing and were left out, to keep the
virtual grounds free of switches. Drawn as two fingers (nf=2), the output
switches failed OTA1's LVS: 22 nfet_01v8_lvt in the layout against 20 in
the schematic, with extra source and drain connections on outp, outn and
vcm. The layout script gives each switch one unit, and its handling of a
two-finger switch was not pursued: the output switches are single
fingers.

Booster fault run stopped at ss_cold
------------------------------------

With the output preset switches in OTA1, the planted fault that swaps the
NMOS booster's inputs no longer failed the gain row: at ss_cold the gain
deck's clocked transient stopped at 5.47 us ("timestep too small", at node
vcm), so the row had no figure there and signoff could not count it as a
failure, although tt, ss_hot and ff_cold gave 17.6, 23.9 and -56.5 dB. The
gain deck now integrates with Gear. The faulted run then ends and gives
23.3 dB at ss_cold, and the working amplifier's figures at ss_cold are the
same as with the trapezoidal rule to the printed digits (113.03 dB,
78.14 MHz, 83.41 degrees).

Model SNDR under its row at ss_hot
----------------------------------

In the first sign-off run with the bisection bench and the preset, the
model (worst of its four seeds) gave 71.74 dB at ss_hot against the 72 dB row (72.39 dB before).
OTA1's crossover had fallen 0.5% and the comparator offset was +0.049 mV
instead of the ramp's -0.15 mV, which had been half a ramp step. Those
changes are too small to move the noise floor. They changed which seed was
worst: over eight seeds at ss_hot the SNDR spread from 71.74 to 72.97 dB.
The model also lacked the comparator's own noise. A noise deck of the
preamplifier (comparator_noise) gives 243 to 387 uV rms at its input over
the corners, sampled by the latch. That is a third of the 1 mV band of
random decisions, and the model now adds it at the summing node. The noise
breaks up the patterns of the worst seeds, and the worst of four seeds is
now 72.43 dB at ss_hot, 72.82 dB at tt, 72.84 dB at ss_cold and 73.39 dB
at ff_cold. The band of random decisions stays at the 1 mV that the
comparator bench tests.

Newton iterations of the clock generator at cold
------------------------------------------------

The whole-circuit run at ff_cold is the slowest corner: 5 us from the
supply ramp took 63 s at ff_cold against 38 s at tt on one thread (before
the preset), with 6.9
against 4.7 Newton iterations a time point and about the same number of
time points. The clock generator alone, with its bench loads and the
modulator decks' options, takes 5.5 iterations a point at ff_cold, 4.4 at
tt and -40 C, 4.2 at ff and 27 C and 4.3 at tt, with 28 to 29% of its time
points rejected at every corner, so ff_cold costs it about 30% more iterations.
Ideal resistors in place of the kit's poly resistors of its two RC delays
changed nothing (5.6 iterations a point). No circuit cause was found, and
the clock generator is unchanged. With one whole-circuit run a corner, the
45 us run took 8.7 minutes at tt, 8.6 at ss_cold, 8.2 at ss_hot and 12.0 at
ff_cold in the clean-clone CI of e4bc292 on 8 shared cores, so ff_cold stays over the
10-minute budget and in signoff/pending.

Output common mode of OTA1 off at fast and hot
----------------------------------------------

Runs of the whole-circuit deck at ff, 1.98 V, 85 C put OTA1's output common
mode 17 to 20 mV above vdd/2 at the sample instants (extracted OTA1, 0.2 V
input, 5 to 8 us after the supply ramp), so start-up never ended there, and
12 to 16 mV below it at ss_cold. The switched-capacitor CMFB stores vcm
minus its reference on the refresh capacitors, so the output common mode
settles off vcm by the difference between the control voltage that the
cmfb sinks need and that reference. The reference was vbnl, the fixed sinks'
own gate, and the current that the cmfb sinks must carry is the tail's half
plus the top source less the fixed sink, which follows the ratio of the PMOS
and NMOS currents over process and temperature.

The reference is now the gate of a diode in an eighth-scale replica of the
folding branch (m_cmref_tail, m_cmref_top, m_cmref_sink, m_cmref_diode). A
first replica with the top source's drain on the diode gave -22 to -12 mV
over the five corners on the schematic: the main top sources work at 0.25 V
of drain voltage and the replica's at 1.0 V. A cascode at vbpc
(m_cmref_pcas) puts the replica's top source at the main one's drain
voltage within 6 mV, and gave -20 to -9 mV. The rest was the replica sinks'
finger width, 2.5 um against the main sinks' 5 um, which the models bin
apart; one 5 um finger each gave +2.4 to +7.8 mV, and 5.25 um of length on
the diode trims the remaining systematic part (charge injection and drain
voltages). With long_n_src now a whole p-unit (8 um) the schematic gives
-1.1 to +3.8 mV and the extracted OTA1 +1.4 to +6.3 mV at the five corners
(same deck). The replica draws 10 uA.

Switch cell rings 0.3 um apart
------------------------------

With 0.3 um between the PMOS n-tap ring and the NMOS p-tap ring of a switch
cell, Magic reported nwell.1 and diff/tap.10 along the PMOS ring's right
side, and KLayout reported nothing. Every switch cell keeps 0.4 um between
the two rings' taps, which is clean in both.

OTA2 layout: shared track heights and unequal twins
---------------------------------------------------

The two cascodes' inner drain stripes sat 0.69 um apart, and their outp and
outn half-tracks share one height, so the script's own overlap check
stopped; a 1 um space between the cascodes and a 0.2 um track overhang
cleared it. In an ABBA row one net's track spanned the whole row and its
twin's only the centre, which gave inp 4.14 against inn 3.43 fF and top_p
16.8 against top_n 15.0 fF; every differential track that crosses the
centre line is now as long as its twin (within 1.5%). The extracted
netlist first failed ota2_ac, which opens the CMFB loop by altering rcmfb
by name while Magic numbers its resistors; tools/merge_fingers.py now gives
an extracted resistor the name of the schematic resistor with the same
model and nets.

Clock generator layout: ring corners, metal3 notches and MIM keep-outs
----------------------------------------------------------------------

In the mirrored stripe the ring procedure received its corners in reverse
order, so the side contacts ran 0.4 um past the ring (licon.7, nwell.1,
nwell.2a, diff/tap.10); the procedure now sorts its corners. The 0.33 um
via2 landings stood 15 nm proud of 0.30 um metal3 tracks and left notches
under the metal3 spacing (120 errors in KLayout, 260 in Magic); the tracks
are 0.34 um and run 0.23 um past their last via. The via stacks at the
resistor heads fell under the metal3 minimum area and now get a 0.6 by
0.5 um pad. A q strap ran 0.11 um from a gap MIM's bottom-plate metal4, and
the q and r via3 landings stood 0.5 um from that MIM where metal3 must keep
1.2 um from the bottom plate and 1.34 um from capm; the MIMs were raised and
those drops start 1.6 um from the plate edge.

Bias cell layout: wells, ring corners and a spine short
-------------------------------------------------------

The PMOS rows' wells stopped 0.6 um apart (nwell.2a, 1.27 um); each well
now reaches 0.8 um past its ring, so neighbours merge. The kit's guard ring
with contacts on all four sides made them collide at the corners (ct.2,
m1.1, mcon.2); the rings are contacted on the rail side only. LVS first
shorted mirror to vss and nvbpc to iref, because the resistor block's metal2
tracks sat at the device rows' track heights where both reach the spine;
they now run in bands above and below the rows. vcmi coupled 10.6 fF into
iref and 5.3 fF into vbpc through neighbouring tracks; a vss shield track
beside vcmi in each channel and vcmi between vdd and vss on the spine bring
those to 1.2 and 0.5 fF.

Extracted fingers merged as multiples
-------------------------------------

tools/merge_fingers.py first wrote the fingers that Magic extracts as one
instance of the finger's width with m set to their number. The kit's
models take their narrow-width threshold shift, (0.017*7/w+0.983) for
nfet_01v8_lvt, and their mismatch, divided by sqrt(l*w*mult), from the
instance's own width, so a merged device behaved as a narrow one and drew
one finger's mismatch. On the drawn bias cell vbnc sat 4.8 mV lower than on
the schematic and the range margin at ff_cold fell from 5.1 to 2.1 mV, and
one of the 30 mismatch samples of the drawn comparator (tt, sample 21) left
the bisection's bracket of about 12 mV. Fingers now merge into one device
with their total width and junction geometry and nf set to their number, as
the schematic writes it; the bias cell's margin at ff_cold is 5.13 mV again,
and OTA1's gain, crossover and phase margin at tt moved by less than 0.2%.

OTA1 compact layout
-------------------

The rows of the compact OTA1 met six faults. Two vdd wells whose rings were
1.2 um apart left 0.67 um of well gap (nwell.2a, which ignores nets); the
ring gap is 1.9 um. The capacitors' bottom plates stood 0.7 to 0.9 um apart
and their via3 pads 0.8 um above the plates (capm.2b, capm.2b_a, capm.11);
they are 1.2 um apart and the pads 1.6 um up. The metal1 tie of an edge
dummy to its ring stopped 0.07 um short of the body via's pad (m1.2) and
now reaches the gate-bar height. A row's height ignored its top and bottom
gate tracks, which brought one via pad within 0.135 um of the ring (m1.2);
the gate tracks now count. Columns were keyed by their x in floating point,
so a capacitor's via3 and a switch track's via2 made two columns at one x
and LVS found refresh_out_p/n open; the keys are snapped to the grid. Both
sink rows first put the p units at the outer ends, which left fold_p at
66 fF against fold_n at 61 fF; the second sink row starts with an n unit
(63.1 against 63.5 fF).

Comparator layout: mirror images and equal twins
------------------------------------------------

On the first extracted comparator the offset was 3.13 mV against 0.05 mV on
the schematic: twin nets had tracks of different lengths and neighbours,
and the units right of the centre were not mirrored. Mirrored source and
drain stripes, shared tracks split at the centre, vss shields and twin
tracks of equal length brought it to 1.18 mV. With the cross-coupled NMOS
drawn ABBA the offset rose to 5.71 mV, because the middle units' on drains
ran deeper beside xn than the outer op drains beside xp (2.84 against
1.49 fF). The latch halves are now mirror images, with the crossing on two
equal tracks and a symmetric clk track, which gave -0.67 mV at tt.

OTA1 wiring over its 1 pF
-------------------------

The first compact OTA1 carried 1,096 fF of extracted wiring against the
plan's 1 pF, of which 296 fF was n-well to substrate. The tail row now
shares the source row's ring line and so its n-well, the source stripes of
the source and sink rows run on metal1 to their rings instead of on
full-width tracks, the input row keeps one tail track, the MIMs are drawn
with the generator's contact coverage at a tenth of the plate (Magic counted
metal4 over the whole top plate as capacitance between the plates, on top of
the MIM itself), four MIMs moved into a band below the cascode rows and the
vdd column moved in: 974 fF in 11,766 um2. A ring margin of 0.35 um failed
difftap.3 and licon.2 and stays at 0.5 um; removing both empty gaps of the
tail row moved the booster devices off their columns, so only one went and
the row is centred on m_tail; a dummy left without a body track is tied to
its ring on metal1; and rings that sat off the vss columns reached vss only
through the substrate, which LVS rejects, so each gets a metal2 stub to its
column. The PMOS booster's loop lost about 2 degrees with the shorter
columns (51.5 degrees at ff_hot, against 45).

Comparator offset from unequal twins
------------------------------------

The first drawn comparator's offset was -0.62 to -0.81 mV over the corners
against +0.05 mV on the schematic, and the model counts it: at ss_hot it
cost about 0.2 dB of SNDR, which then stood at 71.98 dB against 72 in the
CI run of f28c63b. The twins were unequal by about 0.1 fF (op 11.55 against
on 11.65 fF, xp 9.92 against xn 9.84 fF). The inn units of the latch input
pair are now drawn turned, so that each drain has its own source on one side
and the other drain on the other, every stub that ends between two twin
tracks runs across both, each twin's metal3 column has its mirror image of
the same height, and the input row's tail line reaches as far left as right.
The offset is +0.13 to +0.14 mV. In the gate zones of the input pair and the
preamplifier the stubs stay short, because running them across put pre_p
and inp under metal3 columns and moved the offset by -0.36 mV. A mirror
column first went unfound because it was looked up by the formatted string
of -x (-3 against -3.0); columns are matched by value.

Swapped-booster fault against the compact layout
------------------------------------------------

The compact OTA1 script draws each gate on a track of its row's table, so
with the NMOS booster's inputs swapped in the schematic (the planted fault)
the build stops: n_aux_in_p has no track for fold_n in the input row. A
variant of the patch that also trades the input row's fold_p and fold_n
tracks builds, and its gain deck gives -4.3 to 24.0 dB at tt, ss_cold,
ss_hot and ff_hot, but at ff_cold the deck's clocked transient ran for over
20 minutes on the broken amplifier. 100 Gohm from every node to ground
(``rshunt``) ends that transient in 22 s and costs the healthy gain 0.2 dB,
but stops the healthy deck's transient at 1.4 fs at ss_hot (timestep too
small), and ota1_loops finds no booster crossover on the faulted circuit.
The fault is kept as written and stands in signoff/pending as not caught.

Supply rejection lost at low supply under the PMOS booster's offset
-------------------------------------------------------------------

The ota1_psrr deck tied Cs1 to vcmi, which the integrating phase never
does, put 10 MOhm across the 10 uA bias source, and ran its 30 mismatch
samples at tt alone. Run in the integrating phase (Cs1 through its tgate_in
switch to a reference and through its tgate_n switch to the virtual ground,
no shunt on the bias source) at ff, 1.62 V, 85 C with low passives, sample
10 gave 59.84 dB from vdd and 61.42 dB from vss, against 60 dB. In that
sample the top sources sat 28 and 56 mV above their Vdsat of 0.151 V,
against 80 mV without mismatch. Their output conductances were 29.6 and
15.1 uS, so the ripple across them became a differential current. The PMOS
booster sets both drains. Its sinks (1 by 0.5 um) carried 2.19 and 3.05 uA,
which put top_p 28 mV above top_n, and its CMFB held the boosted gates 49 mV
above their place without mismatch, which raised both drains. The folding
nodes kept 58 to 68 mV above the sinks' Vdsat in that sample and 64 mV
without mismatch.

Each attempt was run on the schematic over the 30 samples of both
low-supply crossings and with ota1_loops at the five corners. Booster sinks
and CMFB diode of 2 by 1 um with booster top sources of 16 by 2 um gave
70.6 dB, but the PMOS booster's loop fell to 44.2 degrees at ff_hot, because
the larger top sources load its folding node. The sinks and diode alone gave
68.1 dB. PMOS cascodes of 48 um gave 66.5 dB and of 64 um 70.2 dB. With the
64 um PMOS cascodes, NMOS cascodes of 16 um, which lift the folding nodes,
brought the vdd figure back to 65.9 dB and cost the NMOS booster 5 degrees.

The PMOS cascodes are now 64 um wide (16 units) and the replica's cascode
8 um. Their lower source-gate voltage brings top_p down 48 mV at tt, and
their Vdsat falls with it (0.149 to 0.112 V), so the highest regulated
output moves down only 11 mV. The PMOS booster drives about twice the gate
capacitance, so on the schematic its loop crosses at 90 MHz instead of
130 MHz at ff_hot and keeps more margin. The worst sample now gives 70.2 dB
from vdd and 67.1 dB from vss at ff, 1.62 V, 85 C with low passives, and
72.3 and 70.5 dB over the five corners, against 62.0 and 63.5 dB at ff_hot
before. In the clean-clone CI of 4c5cdf8 the 45 us whole-circuit run took
13.4 to 17.3 minutes a corner, against 13.5 to 16.5 minutes before (at most
6% more at any corner, on shared cores), and the model's tone sweep at tt
(``make sweeps``) stays below 72 dB from 10.2 to 13.4 kHz, with 68.48 dB at
its worst against 68.37 dB before.

With the switches in place, the deck's clocked transient stopped at its
first step (timestep too small) in 7 to 16 of the 30 samples at that
crossing, with the trapezoidal rule and with gear, while 1 MH opened the
loops that the transient must leave open. The first step of 5 ps puts
L/dt = 2e17 Ohm in the branch equation of a 1 MH inductor, against entries
of 1e-3 to 1e3 elsewhere, which is the likely cause. The deck now opens
those loops with 10 kH, which gives the same figures where both run, and
with gear integration every sample and corner runs.
