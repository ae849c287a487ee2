"""Loop equations of the modulator, with the error and noise terms of the blocks.

Signals are in units of the 0.8 V differential full scale. One clock n:

    y[n]    = ax x[n] + a1 i1[n] + a2 i2[n]                 summing node
    v[n]    = sign(y[n] - offset)                           comparator
    i1[n+1] = p1 i1[n] + k1 (b1 (x[n] - dac(v[n])) - g i2[n])   integrator 1, phase 2
    i2[n+1] = p2 i2[n] + k2 c2 i1[n+1]                      integrator 2, next phase 1

p and k are the leak and gain of an integrator with a finite-gain OTA. The step of
each integrator then settles through slew and the loop's time constant.
"""

from dataclasses import dataclass, field

import numpy

FULL_SCALE = 0.8
CLOCK = 5.12e6
BAND = 40e3


@dataclass
class Integrator:
    leak: float = 1.0
    gain: float = 1.0
    # settling, in seconds and full-scale units per second; zero time constant is ideal
    time: float = 1.0
    tau: float = 0.0
    slew: float = numpy.inf

    def settle(self, step):
        """Step actually reached at the end of the phase, after slew and linear settling."""
        if self.tau <= 0:
            return step
        size = numpy.abs(step)
        if size <= self.slew * self.tau:
            return step * (1 - numpy.exp(-self.time / self.tau))
        slewing = size / self.slew - self.tau
        if slewing >= self.time:
            return numpy.sign(step) * self.slew * self.time
        return step - numpy.sign(step) * self.slew * self.tau * numpy.exp(-(self.time - slewing) / self.tau)


@dataclass
class Loop:
    b1: float = 0.5
    c2: float = 0.1
    g: float = 6e-3
    a1: float = 3.0
    a2: float = 20.0
    ax: float = 1.0
    first: Integrator = field(default_factory=Integrator)
    second: Integrator = field(default_factory=Integrator)
    dac_high: float = 1.0
    dac_low: float = -1.0
    # comparator, referred to y; inside the band around the offset a decision is a coin toss
    offset: float = 0.0
    band: float = 0.0
    # white noise per clock, full-scale units rms, at integrator 1's input (Cs1, folded OTA1),
    # on the resonator's sample of i2 (Cg), at integrator 2's input (Cs2) and at the summing node
    noise_x: float = 0.0
    noise_g: float = 0.0
    noise_i2: float = 0.0
    noise_y: float = 0.0
    # OTA1 in-band noise as a spectrum of full-scale units per root hertz: white floor and its
    # density at 1 kHz, with 1/f between
    flicker_white: float = 0.0
    flicker_1k: float = 0.0


def sine(amplitude, tone_bin, clocks, record):
    """Coherent tone of the given bin in a record of that many clocks."""
    return amplitude * numpy.sin(2 * numpy.pi * tone_bin * numpy.arange(clocks) / record)


def coloured_noise(loop, clocks, generator):
    """Seeded 1/f plus white noise at integrator 1's input, shaped in the frequency domain."""
    if loop.flicker_1k <= 0 and loop.flicker_white <= 0:
        return numpy.zeros(clocks)
    frequency = numpy.fft.rfftfreq(clocks, 1 / CLOCK)
    frequency[0] = frequency[1]
    white = loop.flicker_white ** 2
    density = white + max(loop.flicker_1k ** 2 - white, 0.0) * 1e3 / frequency
    # one-sided density to the amplitude of each bin of a real record
    amplitude = numpy.sqrt(density * CLOCK * clocks / 4)
    spectrum = amplitude * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    spectrum[0] = 0
    return numpy.fft.irfft(spectrum, clocks)


def modulate(x, loop=None, seed=1):
    """Bitstream (+1/-1) for the input sequence x."""
    loop = loop or Loop()
    clocks = len(x)
    generator = numpy.random.default_rng(seed)
    x = numpy.asarray(x, dtype=float)
    noise_x = loop.noise_x * generator.standard_normal(clocks) + coloured_noise(loop, clocks, generator)
    noise_g = loop.noise_g * generator.standard_normal(clocks)
    noise_i2 = loop.noise_i2 * generator.standard_normal(clocks)
    noise_y = loop.noise_y * generator.standard_normal(clocks)
    toss = generator.random(clocks) < 0.5
    first, second = loop.first, loop.second
    ideal_first = first.tau <= 0
    ideal_second = second.tau <= 0
    i1 = i2 = 0.0
    stream = numpy.empty(clocks)
    for n in range(clocks):
        y = loop.ax * x[n] + loop.a1 * i1 + loop.a2 * i2 + noise_y[n] - loop.offset
        if abs(y) < loop.band / 2:
            v = 1.0 if toss[n] else -1.0
        else:
            v = 1.0 if y >= 0 else -1.0
        stream[n] = v
        dac = loop.dac_high if v > 0 else loop.dac_low
        target = first.leak * i1 + first.gain * (loop.b1 * (x[n] + noise_x[n] - dac) - loop.g * (i2 + noise_g[n]))
        i1 = target if ideal_first else i1 + first.settle(target - i1)
        target = second.leak * i2 + second.gain * loop.c2 * (i1 + noise_i2[n])
        i2 = target if ideal_second else i2 + second.settle(target - i2)
    return stream


def swings(x, loop=None, seed=1):
    """Largest |i1|, |i2| and i1 step over a run, for the swing budget."""
    loop = loop or Loop()
    i1 = i2 = 0.0
    largest = numpy.zeros(3)
    for value in x:
        v = 1.0 if loop.ax * value + loop.a1 * i1 + loop.a2 * i2 >= 0 else -1.0
        step = loop.b1 * (value - v) - loop.g * i2
        i1 += step
        i2 += loop.c2 * i1
        largest = numpy.maximum(largest, numpy.abs([i1, i2, step]))
    return largest
