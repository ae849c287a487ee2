Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand calculation, the SKY130 model cards and
behavioural runs of the loop equations. A second review of the plan added the
decimator case R9, a review of the built schematics added R10 to R13, and
a supply-rejection run at the crossings added R14.
A review of the plan's steps beyond the specification, by hand calculation
alone, added B1 to B5, and a review before the modulator is assembled added
C1 to C7, of which C5 and C6 are built and C1 to C4 and C7 come with the
assembled layout. The table keeps each failing case, its severity, the fix taken into the design and
the test or run that covers it. The recorded results follow the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The ideal loop gives 67.6 to 71.6 dB for tones of 10.5 to 13.3 kHz,
       whose third harmonic falls in band, and 73.4 to 73.9 dB at 1 kHz.
     - high
     - The judged tone is bin 13 of a 65,536-clock record (1015.6 Hz), worst
       of four fixed noise seeds; the dip is reported by a tone sweep.
     - The model's SNDR bench at every corner, ``make search`` (the plan's
       coefficient search, scored at the judged tone and over the sweep
       outside the dip), ``make sweeps`` (the tone sweep and SNDR against
       amplitude) and the SNDR code's known-answer tests.
   * - R2
     - With the OTA inputs at vcm = 0.81 V, the pfet_01v8_lvt pair leaves the
       tail 0.02 to 0.11 V at ss_cold, so the tail falls into triode.
     - high
     - The OTA inputs run at vcmi of about 0.5 V from the bias cell. The
       OTA-side switches of Cs1, Cg and Cs2 tie to vcmi.
     - ``make review-r2``: ota1_vds and ota2_vds at tt and ss_cold, 50 mV or
       more of Vds - Vdsat on every amplifier device; ota1_ac at ss_cold with
       the input common mode moved 0.1 V either way.
   * - R3
     - Opening the input-side switch of Cs1 early keeps its channel charge
       in the sample, a 0.64% gain error and HD3 near -79 dBc.
     - high
     - Bottom-plate sampling. The OTA-side switches run on phi1e and phi2e,
       the input, reference and DAC switches on phi1 and phi2.
     - ``make review-r3``: cs1_sampling at tt and ss_cold, the charge
       delivered into a held virtual ground at x = 0.53, 0.81 and 1.09 V per
       side.
   * - R4
     - The switched-capacitor CMFB has no DC path in .op, so a 1% current
       imbalance can rail the outputs of every AC deck.
     - high
     - Each AC deck runs 40 clocks of clocked transient, then holds the CMFB
       control node at the value reached through a 1e12 H inductor.
     - ``make review-r4``: ota1_ac prints the common-mode and control
       differences between .op and the transient (5 mV or less) and the
       gain shift with an inductor ten times larger.
   * - R5
     - Stability judged only in the integrating phase. In phi1 OTA1 sees a
       feedback factor of 0.86 and about 0.3 pF, with 26 to 39 degrees.
     - medium
     - Hold-phase rows for OTA1 and OTA2 (45 degrees or more). Each OTA's
       switched CMFB is refreshed across its output in the hold phase, and a
       200 fF load cap per side keeps the hold-phase crossover below the
       boosting loops.
     - ``make review-r5``: ota1_loops and ota2_ac in both phases, and the
       int1_step transient, which reads the drift of the C1 and C2 taps and
       the summing node in the last 10 ns before phi1e falls.
   * - R6
     - The DAC edge kicks OTA1's output past the PMOS cascode's limit at
       ss_cold, so the auxiliary amplifier rails.
     - medium
     - Current sources and cascodes sized for a Vdsat near 0.12 V at ss_hot,
       set points 0.2 V and vdd - 0.25 V, and an 80 uA tail for slew.
     - ``make review-r6``: int1_step at tt, ss_hot, ss_cold and ff_cold, from i1 near
       the largest swing with the largest opposite step, settling error at
       the end of phi2 under 1e-4 of the step.
   * - R7
     - The noise budget took OTA1 noise from .noise over the band alone and
       left out the white noise sampled over the loop bandwidth.
     - medium
     - The model takes both terms from one .noise run, the in-band integral
       and the folded white term.
     - A unit test of the folded-noise function against sampled, filtered
       white noise, and the model's SNDR bench, which prints both terms at
       each corner.
   * - R8
     - Body effect raises the on-resistance of a mid-rail switch to about
       25 kOhm at ss_cold, leaving 1e-3 of the step on Cs1.
     - medium
     - lvt devices in both halves of every mid-rail switch, sized by a sweep
       at the worst passed voltage. Switches at vcmi are lvt NMOS alone.
     - ``make review-r8``: switch_sweep at ss_cold, ss_hot and ff_cold from
       0.4 to 1.25 V, and cs1_settling at ss_cold from vrefp and from vrefn
       to 0.92 V, settling error under 1e-4.
   * - R9
     - A sinc3 by 16 of +1/-1 bits runs to +4096, which a 13-bit word reads
       as -4096 after 46 consecutive ones, as at full-scale input.
     - high
     - The word is the sinc3 sum of 0/1 bits minus 2048, from -2048 to
       +2048 (see the decimator's coding rule).
     - The decimator bench, whose streams end in runs of 200 ones and 200
       zeros, and its planted fault that sums the bits as +1/-1.
   * - R10
     - OTA1's input-referred noise from 10 Hz to 40 kHz is 47 uV at tt
       (42 to 48 uV over the corners) against the 15 uV of the noise
       budget, 80% of it the flicker noise of the NMOS sinks.
     - high
     - Sinks and the NMOS booster's sinks 5 um long, top sources 2 um, each
       set on a local diode of its own length; an input pair of 96 um.
     - ``make review-r10``: ota1_noise at the four corners, 15 uV or less,
       held by the row ota1_inband_noise of the project's configuration.
   * - R11
     - Under mismatch 4 of 30 samples give under 60 dB of supply
       rejection, the worst 51.5 dB, because the NMOS booster's CMFB mirror
       lets the folding nodes fall to the sinks' Vdsat.
     - medium
     - The booster's CMFB diode, its copy and its top devices 1 um long;
       folding nodes raised on lvt cascodes.
     - ``make review-r11``: ota1_psrr over 30 fixed seeds at tt, 60 dB or
       more in every sample.
   * - R12
     - In the whole-circuit run the comparator's decisions disagree with the
       summing node within 4 mV of zero, about 0.12 of full scale at the
       quantizer.
     - medium
     - A static preamplifier ahead of the StrongARM latch, so the latch's
       kickback no longer reaches the floating summing nodes.
     - The comparator bench at the loop's own clock timing: wrong decisions
       at 1 mV either side of the offset, decision time and the time left
       before phi2e resets the summing node.
   * - R13
     - The 45 us whole-circuit run takes 11 to 15 minutes on one thread
       against the plan's 10.
     - low
     - Gear at reltol=3e-4 with the KLU solver and a largest step of 10 ns,
       once the comparator no longer needs reltol=1e-4.
     - The modulator bench's run time at each corner in the sign-off run.
   * - R14
     - One mismatch sample at ff, 1.62 V, 85 C, low passives rejects vdd by
       59.84 dB: the PMOS booster's offset leaves a top source 28 mV above
       Vdsat.
     - medium
     - 64 um PMOS cascodes.
     - signoff/crossings.toml, 30 samples, both crossings.
   * - B1
     - A sensor mode made by the decimator ratio alone keeps the noise
       zeros near 20 kHz, outside its 10 kHz band, and gives about 76 dB
       against 85 dB at tt.
     - high
     - The sensor pin also turns the resonator off, so both zeros sit at
       DC. Not built yet: the modes come with their own step.
     - The model in the sensor mode at every corner, resonator on and off,
       and the transistor modulator with the resonator off.
   * - B2
     - Power-down leaves the bench's iref, the vcmi divider and the
       comparator's preamplifier on, about 17 uA against 1 uA.
     - high
     - In power-down iref is off and tied to vss, and the divider and the
       preamplifier's tail get series switches. Not built yet, as B1.
     - A power-down transient at tt and ff_cold printing the supply, iref,
       divider and preamplifier currents.
   * - B3
     - The merged whole-circuit bench leaves the locked agreement row, which
       read model_agreement, without a figure, and each drawn leaf adds CI
       time.
     - high
     - The locked row reads modulator.mean_delta_pct. One whole-circuit run
       a corner serves the function, start-up, power and agreement rows;
       the comparator finds its offset by bisection.
     - CI's time and each configuration's time in the README, before and
       after.
   * - B4
     - The 19 ideal load capacitors of circuits/modulator.spice would fail
       the assembled layout's LVS.
     - medium
     - The loads live in the subcircuit loop_filter_loads of
       benches/loads.sp, which the benches include; modulator.spice holds
       only cells and kit devices.
     - The unit test of the loads, which reads the whole-circuit deck and
       checks a load on vg1p/n, vg2p/n, the integrator outputs and sump/n.
   * - B5
     - Start-up is 4.69 us of its 5 us at ff_cold, because the
       switched-capacitor CMFB corrects about a quarter of its error a
       clock from a discharged control node.
     - medium
     - A preset, held by the host for a fixed time after power-up, holds
       each OTA's outputs at vcm and its CMFB control node at its
       reference.
     - The modulator bench's start-up figure at every corner, 4 us or
       less.
   * - C5
     - The port d is the SR latch's output and clkgen's DAC gating input at
       once, and no bench loads it; a pad or route of 0.5 to 5 pF holds the
       old bit for tens of ns of phi2.
     - high
     - The latch's outputs v and v_n stay inside the loop; a three-inverter
       buffer in the comparator cell drives d, sized for 1 pF with edges of
       2 ns or less at ss_cold.
     - The whole-circuit run at every corner with 1 pF on d.
   * - C6
     - OTA1's output common mode sits 16 to 21 mV above vdd/2 at ff,
       1.98 V, 85 C, so start-up never ends there, and 12 to 16 mV below
       it at ss_cold.
     - high
     - ff_hot joins the locked corners; OTA1's CMFB reference is the gate
       of a diode in an eighth-scale replica of its folding branch, which
       tracks the sinks' share over corners.
     - Every row at the five corners; the common modes at the sample
       instants at each corner, before and after.

Recorded results
----------------

Each result below comes from the make target that the table names. The
results up to B5 and the crossings were run before every cell was drawn.
OTA1 is simulated there from its extracted layout wherever a bench takes the
netlists that signoff lists, and from its schematic in ota1_vds and
ota1_psrr, and the other blocks were schematics with estimated wire loads.
C5, C6 and R14 come from runs with every cell extracted, as do R1, R2, R5,
R6, R7, R10, R11 and OTA1's figures at the crossings, which were run again
after OTA1's PMOS cascodes were widened. R1 and R7 come from the model,
with its parameters from the block testbenches of the sign-off run.

R1 (model bench, ``make search``, ``make sweeps``)
   The model's SNDR at -3 dBFS and 1015.6 Hz, worst of four seeds, is
   72.68 dB at tt, 72.60 dB at ss_cold, 72.34 dB at ss_hot, 72.62 dB at
   ff_cold and 72.78 dB at ff_hot in the clean-clone CI of 4c5cdf8, with
   every cell extracted. The search scored the 100 sets of a1 (2 to
   6), a2 (15 to 30) and g (0 to 9e-3) with ideal blocks and 40 uV of input
   noise over eight seeds. The plan's set (3, 20, 6e-3) gives a mean of
   72.81 dB and a worst of 72.26 dB at the judged tone, against a best mean
   of 73.08 dB (4, 30, 4.5e-3), and 72.03 dB over the sweep outside the dip,
   second to 72.16 dB (4, 30, 6e-3). Its \|i1\| peak is 0.74 against 0.77 for
   both. The differences lie within the spread of the seeds, so the plan's
   set was kept. The tone sweep at tt with the full model, every cell
   extracted, gives 72.18 dB or more from 625 Hz to 9.8 kHz and 73.15 dB or
   more from 15.5 to 39 kHz, below 72 dB from 10.2 to 13.4 kHz with
   68.48 dB the worst (12.58 kHz), and 71.22 dB at 10.23 kHz, the worst
   outside 10.5 to 13.3 kHz. SNDR peaks at 72.68 dB at -3 dBFS. Met at the judged tone. The dip is a property of the loop and
   stays reported in the datasheet.

R7 (model bench and its unit test)
   The folded-noise function matches the variance of white noise through a
   single pole, sampled once a clock, within 3%, and the sampled sequence
   puts 1/OSR of it in band within 10%. In the clean-clone CI of 4c5cdf8
   the folded white noise of OTA1 gives 24.7 uV in band at tt (19.5 to
   30.3 uV over the five corners), against 20 uV in the plan's budget,
   beside 12.8 uV from the .noise integral and 22.7 uV of kT/C. The model
   meets the SNDR row with both terms. Met.

R2 (``make review-r2``)
   Worst Vds - Vdsat of OTA1: 94 mV at tt (the NMOS-cascode auxiliary
   amplifier's top devices) and 118 mV at ss_cold (the PMOS-cascode
   auxiliary amplifier's sinks), on the schematic. OTA2: 71 mV at tt and
   106 mV at ss_cold. ota1_ac at ss_cold on the extracted OTA1 with its
   64 um PMOS cascodes and every cell extracted, with the input common mode
   at 0.39 V and 0.59 V: 112.4 and 113.0 dB of DC gain, 84.5 and
   84.7 degrees of phase margin. Met.

R3 (``make review-r3``)
   Charge delivered by Cs1 into a held virtual ground at 0.53, 0.81 and
   1.09 V per side: error -0.060%, -0.053% and -0.054% at tt, +0.029%,
   -0.034% and -0.015% at ss_cold. The spread across the range is 0.15 fC at
   tt and 0.08 fC at ss_cold, so the sampling error is a gain term and not a
   signal-dependent one. Met.

R4 (``make review-r4``)
   ota1_ac at tt: the output common mode moves 2.7 mV between .op and the
   clocked transient, the control node 0 mV, and the gain moves
   -0.0003 dB with an inductor ten times larger. Met (5 mV or less).

R5 (``make review-r5``)
   OTA1 at tt on its extracted layout with 64 um PMOS cascodes, every cell
   extracted: boosting loops 66.3 degrees (PMOS) and 69.6 degrees (NMOS),
   the auxiliary amplifiers' CMFB loops 80.6 degrees (NMOS side) and
   85.6 degrees (PMOS side), main CMFB 90.5 degrees; in the hold phase the
   main loop is the worst, with 65.9 degrees. OTA2 at tt: 88.1 degrees
   integrating, 86.0 degrees in the hold phase. The int1_step transient at
   tt moves the C1 tap by 0.001 mV, the C2 tap by 0.016 mV and the summing
   node by 0.033 mV in the last 10 ns before phi1e falls. Met.

R6 (``make review-r6``)
   int1_step on the extracted OTA1 with 64 um PMOS cascodes, every cell
   extracted, from i1 = +-0.75 of full scale (0.751 to 0.757 as measured)
   with the largest opposite step (0.857 to 0.863 of full scale): settling
   error at the end of phi2 of 1.6e-6 (up) and 4.1e-6 (down) at tt, 3.7e-6
   and 4.1e-6 at ss_hot, 5.6e-6 and 3.2e-6 at ss_cold, and 6.9e-6 and
   1.7e-6 at ff_cold. Met (under 1e-4). The 1.11 of
   full scale and the 1.2e-2 and 2.0e-2 recorded before came from the
   bench's d timing at 1.62 V (see the design notes).

R8 (``make review-r8``)
   Worst on-resistance over 0.4 to 1.25 V: tgate_in 2.8 kOhm, tgate_mid
   20.1 kOhm, tgate_n 1.1 kOhm and tgate_ns 8.2 kOhm at ss_cold; 1.5, 9.7,
   1.4 and 10.0 kOhm at ss_hot; 0.54, 3.1, 0.43 and 2.4 kOhm at ff_cold.
   cs1_settling at ss_cold: the samples after steps from vrefp and from vrefn
   agree to the last printed digit (settling error 0, static offset
   0.003 mV). Met.

R9 (decimator bench)
   Each of the three streams (the model's bitstream and two first-order
   streams) ends in 200 ones, 200 zeros, 256 alternating bits, 200 ones and
   200 zeros. Every word matches the direct kernel sum: 4162, 8258 and 8258
   words with 0 failures, the runs holding at +2048 and -2048. The planted
   fault that sums the bits as +1/-1 wraps on every run of ones and gives
   62 failures, so the sign-off run catches it. Met.

R10 (``make review-r10``)
   OTA1 input-referred noise from 10 Hz to 40 kHz on its extracted layout,
   in the clean-clone CI of 4c5cdf8 with every cell extracted: 12.6 uV at
   tt, 11.8 uV at ss_cold, 12.9 uV at ss_hot, 11.9 uV at ff_cold and
   13.6 uV at ff_hot, with 127 to 143 nV/rtHz at 1 kHz and a white floor of
   14 to 23 nV/rtHz. Met (15 uV or less).

R11 (``make review-r11``)
   ota1_psrr over 30 samples at tt, in the clean-clone CI of 4c5cdf8:
   worst 77.34 dB from vdd (sample 10) and 75.80 dB from vss (sample 11),
   against 51.5 dB before the repair. Met (60 dB or more), on the OTA1
   schematic without wire loads, in the integrating-phase deck of R14.

R12 (comparator bench)
   No wrong decision at 1 mV either side of the offset at tt, ss_cold and
   ff_cold; decision time 0.62, 1.02 and 0.44 ns, and 4.6, 6.7 and 3.8 ns
   left before phi2e resets the summing node. Copies of the whole-circuit
   deck that save the summing node: no wrong decision in 231 clocks, against
   10 of the 22 clocks within 5 mV before the repair. Met.

R13 (modulator bench)
   In the sign-off run on a clean clone (8 shared cores, one thread a run):
   7.3 minutes at tt and ss_cold, 6.4 minutes at ss_hot and 11.2 minutes at
   ff_cold, against 11.0 to 15.2 minutes at tt before. Not met at ff_cold;
   it stands in signoff/pending.
   With one whole-circuit run a corner, in the clean-clone CI of e4bc292:
   8.7 minutes at tt, 8.6 at ss_cold, 8.2 at ss_hot and 12.0 at ff_cold.
   Still not met at ff_cold.

R14 (signoff/crossings.toml, and ``signoff sim`` over the five corners)
   ota1_psrr over 30 samples in the integrating-phase deck (OTA1 schematic,
   bias cell and switches extracted). Before, at ff, 1.62 V, 85 C with low
   passives: 59.84 dB from vdd and 61.42 dB from vss (sample 10); at ss,
   1.62 V, -40 C with low passives: 61.42 and 62.08 dB; over the five
   corners: 61.95 and 63.54 dB (ff_hot, sample 10). After, with 64 um PMOS
   cascodes: 70.21 and 67.14 dB at the ff crossing (samples 10 and 11),
   70.41 and 72.37 dB at the ss crossing, and 72.27 and 70.49 dB over the
   five corners (ff_hot, samples 10 and 11). Met (60 dB or more). CI runs
   the locked rows at tt and signoff/crossings.toml at both crossings; the
   five-corner run is outside CI.

B3 (modulator bench, CI times)
   One whole-circuit run a corner now serves the function, start-up, power
   and agreement rows; the model_agreement bench is gone and the locked
   agreement row reads modulator.mean_delta_pct (0.020 to 0.040% of full
   scale). The comparator bench bisects the offset, about 52 s a mismatch
   sample against about 130 s for the ramp. The clean-clone CI of ec7c54f
   took 36.7 minutes and 175 CPU-minutes on 8 shared cores; the clean-clone
   CI of e4bc292 took 19.3 minutes and 113 CPU-minutes, each
   configuration's time being in the README. Met.

B4 (unit test of the loads)
   circuits/modulator.spice holds only the leaf cells and kit devices; the
   19 load capacitors are the subcircuit loop_filter_loads of
   benches/loads.sp. The test reads modulator.sp, modulator_5us.sp and
   int1_step.sp with their includes, finds one instance of the loads in
   each, checks that each of its nets names a net inside the cell that it
   walks to, and that vg1p/n carry 5 fF, vg2p/n 3 fF, i1p/n and i2p/n
   22 fF and sump/n 3 fF. Met. The assembled layout's LVS comes with the
   drawn modulator.

B5 (modulator bench, start-up)
   With the preset held until 1 us after the supply is up: 1.18 us at tt,
   2.15 us at ss_cold, 1.96 us at ss_hot and 2.54 us at ff_cold, against
   4.50 us at tt and 4.69 us at ff_cold before. Met (4 us or less). The
   wake-up from power-down comes with that mode.

B1 and B2
   Not run: the sensor and power-down modes are not built yet, and both
   cases stand in signoff/pending.

C5 (comparator and modulator benches)
   The comparator cell keeps the SR latch's outputs v and v_n in the loop
   and drives d through three inverters sized for 1 pF. The comparator bench
   loads d with 1 pF: 10 to 90% edges of 1.49 ns at ss_cold and 0.85 to
   1.29 ns at the other corners (extracted comparator), against 2 ns. Every
   whole-circuit run of the CI of 7360e3b loads d with 1 pF: weighted-mean
   error 0.0099 to 0.0297% of full scale and start-up 1.18 to 1.57 us over
   the five corners. Met.

C6 (modulator bench)
   Before, with the extracted OTA1 of 5932632 and the other blocks as
   schematics with estimated wire loads (a copy of the 5 us deck run to
   8 us, 0.2 V input, samples from 5 to 8 us): OTA1's output common mode
   sat -0.9 to +2.6 mV from vdd/2 at tt, -16.0 to -12.4 mV at ss_cold,
   -3.9 to -1.0 mV at ss_hot, +0.4 to +4.8 mV at ff_cold and +17.1 to
   +20.1 mV at ff_hot; OTA2's within -4.9 to +6.7 mV. After, with OTA1's
   CMFB reference from its replica and every cell extracted, at the sample
   instants after 5 us of the 45 us runs in the CI of 7360e3b: OTA1 +0.2 to
   +1.0 mV at tt, -1.4 to -0.3 mV at ss_cold, -1.6 to +0.3 mV at ss_hot,
   +2.3 to +3.2 mV at ff_cold and +2.4 to +3.3 mV at ff_hot; OTA2 +1.7 to
   +1.9, -5.1 to -4.9, -4.8 to -4.5, +7.3 to +7.9 and +7.4 to +7.8 mV.
   Start-up ends at every corner, 1.18 us at ff_hot. Every row is met at
   the five corners. Met (10 mV or less).

Crossings (``make crossings``)
   Each block's shortest bench at ss 1.62 V -40 C with low passives, ff
   1.62 V 85 C, ff 1.98 V 85 C, and tt with high and with low passives
   (OTA1 extracted; the comparator at its nominal devices, without the
   mismatch samples). OTA1, rerun with its 64 um PMOS cascodes and every
   cell extracted: 102.7 to 111.8 dB of DC gain, 66.0 to 95.9 MHz of UGF,
   82.4 to 84.6 degrees of phase margin, and 11.6 to 13.5 uV of in-band
   noise, the most at ff 1.98 V 85 C. OTA2: 88.3 degrees or more of
   phase margin, 88.8 degrees or more in its CMFB loop and 84.1 degrees or
   more in the hold phase. Comparator: no wrong decision at 1 mV, decision
   time 0.47 to 1.06 ns, at least 3.5 ns before phi2e. The bias cell,
   clkgen and the switch sweep work at each crossing, the worst
   on-resistance being tgate_mid's 20.1 kOhm at ss 1.62 V -40 C. ota1_psrr
   was not in that run, and at ff 1.62 V 85 C with low passives it missed
   60 dB until the PMOS cascodes were widened (R14, and the design note on
   the PMOS booster's offset). signoff/crossings.toml now holds it at both
   low-supply crossings. Every other row met there.
