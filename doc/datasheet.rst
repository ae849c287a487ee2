bendsm datasheet
================

bendsm is a fully differential, second-order, 1-bit switched-capacitor
delta-sigma modulator for SKY130 at 1.8 V, with a sinc3 decimator. It is the
converter core of a microcontroller's audio and sensor input. The modulator
samples at 5.12 MHz and resolves a 40 kHz band at an oversampling ratio of
64. Its loop is feedforward with input feedforward, summed on capacitors at a
StrongARM comparator, so the integrators carry mainly shaped quantization
noise. The first integrator runs on a folded-cascode OTA whose NMOS and PMOS
cascodes are each regulated by a folded-cascode auxiliary amplifier. The
decimator divides the bitstream by 16 and delivers 13-bit words at 320 kHz.

The modulator is the subcircuit ``modulator`` in circuits/modulator.spice,
built from the xschem leaf cells in circuits/. Every active leaf cell and
switch is drawn in Magic and simulated from its extracted layout; the
capacitors and the assembled modulator are not drawn yet. The
decimator is the SystemVerilog module ``sinc3`` in rtl/sinc3.sv, described in
the Decimator manual.

Pins
----

.. list-table:: Modulator
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - xp, xn
     - analog in
     - differential input, full scale 0.8 V differential (plus and minus
       0.4 V per side about vcm), sampled on 0.5 pF per side
   * - vrefp, vrefn
     - analog in
     - DAC references, vcm + 0.4 V and vcm - 0.4 V
   * - vcm
     - analog in
     - common mode of the input and of the integrator outputs, vdd/2
   * - iref
     - current in
     - 10 uA bias current into the pin from vdd
   * - clk
     - digital in
     - 5.12 MHz clock; phi1 runs while clk is high
   * - preset
     - digital in
     - high from power-up until 1 us after the supply and iref are up; while
       it is high each OTA's outputs are held at vcm and its CMFB control
       node at its reference, and the clock may run or not
   * - d
     - digital out
     - bitstream, high for +1; the comparator decides at the end of phi1
       and d holds until the next decision. d has a buffer of its own,
       apart from the loop's own decision, and drives 1 pF or less with
       edges of 2 ns or less at 1.62 V and -40 C (1.5 ns simulated); every
       whole-circuit run loads it with 1 pF
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

.. list-table:: Decimator
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - modulator clock, rising edge
   * - rst_n
     - input
     - asynchronous reset, active low
   * - bitstream
     - input
     - d of the modulator
   * - word[12:0]
     - output
     - two's-complement word, -2048 to +2048 for the bit sum 0 to 4096
   * - strobe
     - output
     - high for one clock in 16 after a new word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - supply vdd
     - 1.62 to 1.98 V
     - 1.8 V nominal
   * - temperature
     - -40 to 85 C
     -
   * - clock
     - 5.12 MHz
     - period 195.3 ns, 1 ns edges in the testbenches
   * - references
     - vcm plus and minus 0.4 V
     - supplied by the bench through 100 Ohm
   * - input source impedance
     - 200 Ohm per side
     - as in the testbenches
   * - bias current
     - 10 uA
     -

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistors and capacitors), ss_hot (ss, 1.62 V, 85 C, high passives),
ff_cold (ff, 1.98 V, -40 C, low passives) and ff_hot (ff, 1.98 V, 85 C, low
passives).

Loop
----

With v = +1 or -1 and signals in units of the 0.8 V full scale, one clock
does the following.

::

    y[n]    = x[n] + a1 i1[n] + a2 i2[n]          summing node
    v[n]    = sign(y[n])                          comparator
    i1[n+1] = i1[n] + b1 (x[n] - v[n]) - g i2[n]  integrator 1
    i2[n+1] = i2[n] + c2 i1[n+1]                  integrator 2

.. list-table::
   :header-rows: 1
   :widths: 16 14 40 30

   * - Coefficient
     - Plan
     - Capacitors (cap_mim_m3_1, per side)
     - As built at tt
   * - b1
     - 0.5
     - Cs1 0.5 pF, Ci1 1 pF
     - 0.5029
   * - c2
     - 0.1
     - Cs2 0.1 pF, Ci2 1 pF
     - 0.1001
   * - g
     - 6e-3
     - Cg 6 fF, wired crossed
     - 5.99e-3
   * - a1
     - 3
     - C1 30 fF over Cx 10 fF
     - 2.958
   * - a2
     - 20
     - C2 200 fF over Cx 10 fF
     - 19.75

The as-built values are the ratios of the MIM capacitances that an AC deck
measures on the drawn sizes, including each device's own perimeter
capacitance. The coefficient search of the model scored 100 sets of a1, a2
and g at the judged tone and over the tone sweep outside the dip (case R1 of
the Design review manual). The plan's set lies 0.27 dB below the best mean at
the judged tone, within the spread of the noise seeds, and is the second best
over the sweep outside the dip (72.03 dB against 72.16 dB), with a smaller
integrator swing than the sets ahead of it, so it was kept.

Performance
-----------

Every figure below comes from the clean-clone CI run (``.ci/run``, whose
``make test`` runs ``signoff run`` on each configuration in signoff/) of
commit 4c5cdf8, whose circuits, benches and model are those described here.
That run ended in SIGNOFF PASS for the six configurations of the drawn cells
and for signoff/crossings.toml, and SIGNOFF OPEN for signoff/bendsm.toml,
whose one open item is a planted fault that is not caught. Every row is
judged and met at the five corners, except the two supply-rejection rows.
CI runs their 30 mismatch samples at tt and at the two low-supply crossings
(ff, 1.62 V, 85 C and ss, 1.62 V, -40 C, both with low passives), and a
``signoff sim`` run of the same samples at the five corners outside CI gave
at least 72.27 dB from vdd and 70.49 dB from vss (ff_hot). Their result
below is the worst of all these runs, and each run meets the row. Every drawn
cell is simulated from its extracted layout (Magic, C only), and the Source
column says where a row uses a schematic instead.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12 22

   * - Figure
     - Limit
     - Result
     - Worst at
     - Source
   * - model_sndr: SNDR at -3 dBFS, 1015.6 Hz, worst of four seeds
     - at least 72 dB
     - 72.34 dB
     - ss_hot
     - model, every cell extracted
   * - model_sndr_stretch (stretch)
     - at least 78 dB
     - 72.34 dB
     - ss_hot
     - model, every cell extracted
   * - model_agreement: weighted means of the model and the transistors, from the modulator bench's one run
     - at most 0.5% of full scale
     - 0.0198%
     - ss_cold
     - model and transistors, every cell extracted
   * - function_typical: weighted-mean error at a quarter of full scale
     - at most 1% of full scale
     - 0.009901%
     - tt
     - transistors, every cell extracted, 1 pF on d
   * - function_corners: the same at every corner
     - at most 1%
     - 0.009901%
     - every corner
     - transistors, every cell extracted, 1 pF on d
   * - startup: both integrator common modes within 20 mV, preset held until 1 us after the supply is up
     - at most 5 us
     - 1.566 us
     - ss_cold
     - transistors, every cell extracted, 1 pF on d
   * - power, bias current included
     - at most 1500 uW
     - 698.2 uW
     - tt
     - transistors, every cell extracted, 1 pF on d
   * - ota1_dc_gain
     - at least 80 dB
     - 102.5 dB
     - ff_hot
     - OTA1 and bias extracted
   * - ota1_dc_gain_schematic
     - at least 80 dB
     - 102.5 dB
     - ff_hot
     - OTA1 schematic, bias extracted
   * - ota1_dc_gain_stretch (stretch)
     - at least 90 dB
     - 102.5 dB
     - ff_hot
     - OTA1 and bias extracted
   * - ota1_ugf
     - at least 30 MHz
     - 65.8 MHz
     - ss_hot
     - OTA1 and bias extracted
   * - ota1_phase_margin
     - at least 60 deg
     - 81.76 deg
     - ff_hot
     - OTA1 and bias extracted
   * - ota1_aux_loops
     - at least 45 deg
     - 63.79 deg
     - ff_hot
     - OTA1 and bias extracted
   * - ota1_cmfb_loop
     - at least 45 deg
     - 90.48 deg
     - tt
     - OTA1 and bias extracted
   * - ota1_hold_stability
     - at least 45 deg
     - 58.92 deg
     - ff_hot
     - OTA1 and bias extracted
   * - ota1_psrr_vdd, worst of 30 mismatch samples, input-referred: the
       differential source at OTA1's pins that gives the same output as
       40 kHz ripple on the rail (the bias block included), in the
       integrating phase with Cs1 on the references and a 10 uA bias
       current
     - at least 60 dB
     - 70.21 dB
     - ff, 1.62 V, 85 C, low passives, sample 10
     - OTA1 schematic, bias and switches extracted
   * - ota1_psrr_vss, the same from vss
     - at least 60 dB
     - 67.14 dB
     - ff, 1.62 V, 85 C, low passives, sample 11
     - OTA1 schematic, bias and switches extracted
   * - ota1_inband_noise (the project's row), 10 Hz to 40 kHz
     - at most 15 uV
     - 13.56 uV
     - ff_hot
     - OTA1 and bias extracted, .noise estimate
   * - ota2_phase_margin
     - at least 60 deg
     - 86.99 deg
     - ff_cold
     - OTA2 and bias extracted
   * - ota2_cmfb_loop
     - at least 45 deg
     - 88.68 deg
     - ff_cold
     - OTA2 and bias extracted
   * - ota2_hold_stability
     - at least 45 deg
     - 85.53 deg
     - ss_hot
     - OTA2 and bias extracted
   * - comparator_offset (stretch, no limit), 30 mismatch samples
     - none
     - -6.92 to +5.66 mV
     - tt sample 1
     - comparator, clkgen and switches extracted
   * - decimator_bench: words that differ from the direct kernel sum
     - 0
     - 0 words
     - 
     - RTL, Icarus
   * - decimator_reset: unknown output bits after reset
     - 0
     - 0 outputs
     - 
     - RTL, Icarus
   * - decimator_droop at 40 kHz
     - at most 0.7 dB
     - 0.6719 dB
     - 
     - RTL, Icarus
   * - decimator_violations: routing and antenna markers
     - 0
     - 0 markers
     - 
     - OpenROAD flow
   * - decimator_setup_slack, 5% derate
     - at least 0
     - 154.4 ns
     - 
     - routed
   * - decimator_hold_slack, 5% derate
     - at least 0
     - 0.2833 ns
     - 
     - routed
   * - ota1_dc_gain_extracted (signoff/ota1.toml)
     - at least 80 dB
     - 102.5 dB
     - ff_hot
     - OTA1 extracted, bias schematic
   * - ota2_phase_margin_extracted (signoff/ota2.toml)
     - at least 60 deg
     - 86.99 deg
     - ff_cold
     - OTA2 extracted, bias schematic
   * - comparator_decisions_extracted (signoff/comparator.toml)
     - 0
     - 0 
     - tt
     - comparator extracted, clkgen and switches schematic
   * - bias_set_points_extracted (signoff/bias.toml), smallest margin inside the ranges
     - at least 0
     - 5.126 mV
     - ff_cold
     - bias extracted
   * - clkgen_gap_extracted (signoff/clkgen.toml)
     - at least 1 ns
     - 3.709 ns
     - ff_cold
     - clkgen extracted
   * - tgate_in_on_resistance (signoff/switches.toml)
     - at most 4 kOhm
     - 2.793 kOhm
     - ss_cold
     - switch extracted
   * - tgate_mid_on_resistance
     - at most 22 kOhm
     - 19.92 kOhm
     - ss_cold
     - switch extracted
   * - tgate_n_on_resistance
     - at most 15.5 kOhm
     - 1.37 kOhm
     - ss_hot
     - switch extracted
   * - tgate_ns_on_resistance
     - at most 75 kOhm
     - 9.55 kOhm
     - ss_hot
     - switch extracted
   * - layout of each drawn cell: DRC in KLayout and Magic, LVS
     - zero errors, match
     - clean and matched, all nine cells
     -
     - layout

The SNDR is 72.68 dB at tt, 72.60 dB at ss_cold, 72.34 dB at ss_hot,
72.62 dB at ff_cold and 72.78 dB at ff_hot. The margin at ss_hot is
0.34 dB, and the worst of four seeds moves by a few tenths of a dB with
small changes of the parameters (see the design notes). The output offset
is untrimmed and only reported. The extracted comparator's offset at
nominal devices (0.125 to 0.140 mV, found by bisection to 0.09 mV) is
suppressed by the loop gain. The model takes the comparator at nominal
devices, and the offsets of its mismatch samples (up to 6.9 mV) have not
been run through the model. OTA1's own input offset and the switches'
charge injection are not in the model.

Model
-----

The model (model/) runs the loop equations above clock by clock with the
error and noise terms of the blocks, and takes every parameter from the
netlists and from block testbenches that it runs at the corner, through the
same PDK corner header and netlists as the sign-off run. The ``model`` bench
prints its parameters and the SNDR, and the ``modulator`` bench runs the
whole transistor modulator once, then the model at the same corner and
input, and compares their weighted means.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Term
     - From
     - In the loop
   * - capacitors
     - the MIM sizes of circuits/modulator.spice by role, measured by an
       AC deck at the corner, and the estimated wire loads there
     - b1, c2, g, a1, a2, the feedback factor and load of each integrator
   * - resonator and input signs
     - the switch wiring of Cg and Cs1 in the netlist
     - sign of g; a crossed input branch is refused
   * - finite gain
     - DC gain of OTA1 (extracted) and OTA2 from their AC decks
     - leak and gain of each integrator
   * - settling
     - crossover of each OTA's loop, scaled from its AC deck to the loop's
       own feedback factor and load, and its slew rate from a step
       testbench
     - single-pole settling after slew, within the phase less the widest
       non-overlap gap and the early phase's lead
   * - kT/C
     - 4kT/C of Cs1, Cg, Cs2 and the summing capacitors at the corner's
       temperature
     - white noise at x, i2, i1 and y
   * - OTA1 noise
     - one .noise run: the in-band integral, 10 Hz to 40 kHz, and the white
       density folded over the sampled bandwidth (case R7)
     - coloured noise at x with the run's flicker and white densities, and
       white noise at x
   * - comparator
     - offset by bisection and the overdrive at which it never decides
       wrongly, at the loop's own timing; the preamplifier's output noise
       integrated over every frequency by a .noise run, referred to its
       input
     - offset, a band of random decisions and white noise at y
   * - DAC
     - the bench references, vcm plus and minus 0.4 V
     - levels of plus and minus full scale

.. list-table:: Model parameters in the CI run
   :header-rows: 1
   :widths: 35 13 13 13 13 13

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - OTA1 DC gain (dB)
     - 109.5
     - 112.7
     - 106.9
     - 111.2
     - 102.5
   * - OTA1 feedback factor in the loop
     - 0.572
     - 0.589
     - 0.577
     - 0.567
     - 0.551
   * - OTA1 loop crossover (MHz)
     - 71.3
     - 74.2
     - 56.8
     - 97.0
     - 72.2
   * - OTA1 slew rate in the loop (V/us)
     - 118
     - 99
     - 99
     - 142
     - 139
   * - OTA2 DC gain (dB)
     - 57.0
     - 60.2
     - 56.2
     - 57.8
     - 53.3
   * - OTA2 crossover (MHz)
     - 44.9
     - 53.7
     - 36.7
     - 60.2
     - 43.1
   * - OTA2 slew rate (V/us)
     - 13.4
     - 14.3
     - 15.9
     - 11.3
     - 13.0
   * - comparator offset (mV)
     - 0.135
     - 0.140
     - 0.140
     - 0.125
     - 0.129
   * - comparator noise at its input, rms (uV)
     - 218
     - 203
     - 276
     - 162
     - 232
   * - in-band kT/C of the input (uV)
     - 22.7
     - 18.8
     - 23.3
     - 21.3
     - 26.4
   * - in-band OTA1 white noise, folded (uV)
     - 24.7
     - 19.5
     - 25.5
     - 22.9
     - 30.3
   * - in-band OTA1 noise from .noise, at the input (uV)
     - 12.8
     - 11.9
     - 13.1
     - 12.0
     - 13.7
   * - total in-band noise and distortion (uV)
     - 93.0
     - 93.8
     - 96.7
     - 93.6
     - 91.9
   * - SNDR (dB)
     - 72.68
     - 72.60
     - 72.34
     - 72.62
     - 72.78
   * - weighted mean, model and transistors
     - 0.2501, 0.2501
     - 0.2501, 0.2497
     - 0.2501, 0.2499
     - 0.2501, 0.2499
     - 0.2501, 0.2499


The noise totals are input-referred differential rms over the band, and
include the quantization noise. The clocked noise of the circuit is an
estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

OTA1 sizing
-----------

OTA1 was sized with the equations of Burger and Huang (On the Optimum Design
of Regulated Cascode Operational Transconductance Amplifiers, section 3,
equations 1, 4 and 5), with the load of equation 4 taken as the whole
feedback network and the OTA's own input capacitance, as in section 6 of the
same paper. The ota1_sizing testbench reads the transconductances and
capacitances of the schematic's devices at the operating point in the judged
configuration (feedback factor about 0.6, 0.5 pF per side) and evaluates the
equations. ``make sizing`` runs it beside the gain decks.

.. list-table:: Unity-gain frequency at tt
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - UGF
     - Against the equations
   * - equations 1, 4 and 5 (GBW0 84.8 MHz, P3 305.7 MHz)
     - 81.9 MHz
     -
   * - ngspice, schematic
     - 76.9 MHz
     - -6%
   * - ngspice, extracted layout
     - 75.4 MHz
     - -8%

The equations leave out the pole at the source of the PMOS cascode and the
doublets of the boosting loops, which the schematic adds, and the wiring of
the compact layout, which carries 1,010 fF in all. The paper reports
its own simulated and measured GBW within 30% of the optimization.

Curves
------

The curves were made by ``make plots`` on the design described here, with
every cell simulated from its extracted layout.

.. figure:: model_spectrum.png

   Output spectrum of the model at the judged tone, tt, seed 1 of the four
   (``make sweeps``).

.. figure:: model_amplitude.png

   SNDR against input amplitude at 1015.6 Hz, model, tt (``make sweeps``).
   The peak is 72.68 dB at -3 dBFS. Below about -70 dBFS the signal bins hold
   as much noise as tone, so the curve flattens near 0 dB.

.. figure:: model_tone_sweep.png

   SNDR against tone frequency at -3 dBFS, model, tt (``make sweeps``). SNDR
   falls below 72 dB from 10.2 to 13.4 kHz. The worst outside 10.5 to
   13.3 kHz is 71.22 dB at 10.23 kHz, at the edge of the dip, and the worst
   inside is 68.48 dB at 12.58 kHz. The sweep starts at 625 Hz, the
   lowest tone whose signal bins clear the left-out bins 0 to 3.

.. figure:: ota1_bode.png

   Open-loop gain and phase of OTA1 in the integrating phase, extracted, tt
   (``make sizing``). DC gain 109.5 dB, UGF 75.4 MHz, phase margin 83.8 deg.

.. figure:: ota1_layout.png

   OTA1 layout, metal and MIM layers, 115.8 um by 101.6 um (``make doc/ota1_layout.png``).

Limitations
-----------

Tones from 10.5 to 13.3 kHz put their third harmonic in the band, where this
1-bit second-order loop gives less than 72 dB whatever its coefficients. In
the model at tt the SNDR stays below 72 dB from 10.2 to 13.4 kHz. The SNDR
row is judged at 1015.6 Hz, and the dip is reported by the tone sweep.

The 45 us whole-circuit run takes over the plan's 10 minute budget at
every corner (13.4 to 17.3 minutes in the CI of 4c5cdf8). It is listed as
open in signoff/pending.

Every active cell and switch is drawn and simulated extracted; the
capacitor arrays and the assembled modulator, with its flat extraction, are
later work. The decimator is placed and routed on its own.
