Decimator
=========

The decimator is a third-order cascaded integrator-comb filter (sinc3) that
divides the 5.12 MHz bitstream of the modulator by 16 and delivers 13-bit
two's-complement words at 320 kHz. It runs on the modulator clock alone and
marks each new word with a strobe, so the block has one clock domain. The
module is ``sinc3``, written in synthesisable SystemVerilog.

Ports
-----

=========  =========  =====  ================================================
port       direction  bits   function
=========  =========  =====  ================================================
clk        input      1      modulator clock, 5.12 MHz, rising edge
rst_n      input      1      asynchronous reset, active low
bitstream  input      1      comparator decision, 1 for +1
word       output     13     filtered word, two's complement
strobe     output     1      high for the one clock in 16 after a new word
=========  =========  =====  ================================================

Structure
---------

Three integrators run at the clock rate and a 4-bit phase counter marks the
decimation period. On the clock where the phase is 15, the three combs are
formed from the third integrator and the three delay registers, the delays
take their new values, the word is loaded and the strobe is set. The combs
are combinational between those registers, because the word rate leaves
them 16 clock periods.

Every register is cleared by the reset, so every output bit is known from
the first clock after it.

==========================  ====  =====  ===================================
register                    bits  reset  function
==========================  ====  =====  ===================================
phase                       4     0      position in the decimation period
integrator1 to integrator3  13    0      running sums at 5.12 MHz
delay1 to delay3            13    0      comb delays at 320 kHz
word                        13    0      last output word
strobe                      1     0      new-word flag
==========================  ====  =====  ===================================

The integrators and combs wrap modulo 2^13. The result of the cascade lies
in 0 to 4096, which 13 unsigned bits hold, so the wrap inside the integrators
cancels in the combs.

Timing
------

Counting rising edges from 0 at the first edge after reset is released, the
word is loaded on edges 15, 31, 47 and so on, and strobe is high from each of
those edges to the following one. The word then holds for 16 clocks. A word
covers the bits up to the one sampled three edges before it is loaded, since
each integrator adds one register. The filter starts as if every earlier bit
had been 0, so the words read near -2048 until 46 bits have entered.

Output coding
-------------

The filter accumulates the bit as 0 or 1, never as -1 or +1. A sinc3 by 16 has
a DC gain of 16^3 = 4096, so the sum of bits runs from 0 to 4096, and the word
is that sum minus 2048:

=================  ==========  ======
input              bit sum     word
=================  ==========  ======
every bit 0        0           -2048
equal ones, zeros  2048        0
every bit 1        4096        +2048
=================  ==========  ======

Full scale is then -2048 to +2048, which fits 13 bits. Summed as +1/-1, the
filter would run from -4096 to +4096, and a run of ones would end at
1_0000_0000_0000, which 13 bits read as -4096. That happens after 46
consecutive ones, as at a full-scale or overloaded input.

A tone of amplitude A, as a fraction of full scale, gives words of amplitude
2048 A times the filter's gain.

Frequency response
------------------

The gain is \|sin(16 pi f / fs) / (16 sin(pi f / fs))\|^3 with fs = 5.12 MHz,
which gives a droop of 0.67 dB at 40 kHz. The limit is 0.7 dB, measured
through the RTL.

Testbench
---------

The testbench runs in Icarus with ``-g2012`` (``make decimator``). Each run
reads a bitstream of one 0 or 1 a line, and appends 200 ones, 200 zeros, 256
alternating bits, 200 ones and 200 zeros. The runs of ones and zeros are
longer than 46 bits, so the words must hold at +2048 and -2048 and never
wrap, and the alternating bits must give 0.

Before reset the testbench clocks the block with the input unknown and its
state unknown, then holds rst_n low for four clocks with the input still
unknown. From the release on, every unknown or high-impedance bit of word and
strobe at every clock is counted.

At each strobe the word is compared with a direct sum of the last 46 bits,
weighted by the sinc3 kernel (three boxcars of 16 convolved, counted in the
testbench), minus 2048. A window of all ones, all zeros or alternating bits
must also give its known word. A word that fails either check, a strobe off
the word phase, or a missing or extra word counts as one failure. A stream
that can't be read, an empty stream or a run with no word stops with an
error.

Three streams are run:

=============================================  =======  =====================
stream                                         clocks   use
=============================================  =======  =====================
model bitstream, -3 dBFS at 1015.6 Hz          65,536   function
first-order PDM, -6 dBFS at 1015.6 Hz          131,072  function, droop
first-order PDM, -6 dBFS at 40 kHz             131,072  function, droop
=============================================  =======  =====================

The tones are bins 13 and 512 of a 65,536-clock record. The droop is the
ratio of the tone amplitudes at 1015.6 Hz and 40 kHz, each fitted by least
squares (sine, cosine and offset at the known frequency) to the words of its
stream after the first 8.

The droop streams come from a first-order error-feedback modulator with
uniform dither within plus and minus half of full scale and fixed seeds, not
from the model. Its signal transfer is exactly one, so the ratio is the
decimator's alone. The model's 1-bit loop does not have an exactly flat
signal transfer, and in any undithered stream the 7th and 9th harmonics of a
40 kHz tone fold onto 40 kHz at the 320 kHz word rate and add to the fitted
amplitude.

Physical design
---------------

The block goes through the stock OpenROAD flow on sky130_fd_sc_hd
(``make flow``), which stops at the routed and timed database. The flow's
``make lvs`` fails as installed and is not run. The slack is then measured
by OpenSTA on the final database and its extracted parasitics, with one
library corner loaded at a time.

=======================  ====================================================
setting                  value
=======================  ====================================================
clock                    195.3125 ns (5.12 MHz)
input and output delay   20% of the period
derate                   0.95 early, 1.05 late, on every delay
slow library             ss, 1.60 V, 100 C
fast library             ff, 1.95 V, -40 C
synthesis                SYNTH_ARGS = -noabc
hold repair margin       0.1 ns
core utilization         30%, placement density 0.6
=======================  ====================================================

The slow library is the nearest view on the slow side of the ss_hot corner
(1.62 V, 85 C). The fast one is the fastest view in the kit.

Results
-------

The figures come from the decimator_bench and decimator_flow benches of the
sign-off run of commit 175e946, on the RTL and on the routed database.

=============================  ==========  ===================================
figure                         result      limit
=============================  ==========  ===================================
failures                       0 words     0
unknown outputs after reset    0 bits      0
droop at 40 kHz                0.672 dB    at most 0.7 dB
routing and antenna markers    0           0
setup slack                    154.36 ns   at least 0 (slow library)
hold slack                     0.283 ns    at least 0 (fast library)
=============================  ==========  ===================================

The synthesised netlist has 593 cells on 6,020 um^2, and the die is about
20,650 um^2. The worst setup path at the slow library runs from the
bitstream input, after its input delay, through the carry chain of the first
integrator. The worst hold path at the fast library is a word bit that feeds
back through its own load enable.

The planted fault ``decimator_signed_bits`` sums the bit as +1/-1 and halves
the result. Its words are right inside full scale but wrap from +2048 to
-2048 on every run of ones, and the testbench counts 62 failures.
