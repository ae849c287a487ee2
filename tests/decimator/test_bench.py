import math
import os
import tempfile
import unittest

import numpy

from tests.decimator import bench

# a word covers the bits up to three clocks before its strobe
LATENCY = 3
KERNEL = numpy.convolve(numpy.convolve(numpy.ones(16), numpy.ones(16)), numpy.ones(16))


def sinc3_words(stream):
    """Words of an ideal sinc3 by 16, at the testbench's strobe phase."""
    sums = numpy.convolve(stream, KERNEL)[:len(stream)]
    return sums[bench.DECIMATION - 1 - LATENCY::bench.DECIMATION] - 2048


def write_lines(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("".join(f"{line}\n" for line in lines))
    handle.close()
    return handle.name


class KnownAnswer(unittest.TestCase):
    def test_amplitude_of_a_sine_with_offset_and_noise(self):
        words = 700 * numpy.sin(2 * numpy.pi * 0.1 * numpy.arange(4000) + 1.1) + 30
        words += numpy.random.default_rng(3).normal(0, 5, words.size)
        self.assertAlmostEqual(bench.tone_amplitude(words, 0.1), 700, delta=1)

    def test_amplitude_ignores_a_tone_at_another_frequency(self):
        m = numpy.arange(4000)
        words = 300 * numpy.cos(2 * numpy.pi * 0.125 * m) + 600 * numpy.sin(2 * numpy.pi * 0.0025 * m)
        self.assertAlmostEqual(bench.tone_amplitude(words, 0.125), 300, delta=0.5)

    def test_droop_sign_follows_the_order(self):
        self.assertAlmostEqual(bench.droop_db(1000, 900), 20 * math.log10(1000 / 900), places=9)
        self.assertAlmostEqual(bench.droop_db(900, 1000), -20 * math.log10(1000 / 900), places=9)

    def test_droop_of_an_ideal_sinc3(self):
        # the transfer function gives 0.6706 dB at 40 kHz
        amplitudes = {}
        for tone_bin in (bench.LOW_BIN, bench.BAND_EDGE_BIN):
            stream = bench.dithered_stream(bench.DROOP_AMPLITUDE, tone_bin, bench.DROOP_CLOCKS, seed=tone_bin)
            path = write_lines(int(word) for word in sinc3_words(stream))
            try:
                amplitudes[tone_bin] = bench.band_amplitude(path, tone_bin, bench.DROOP_CLOCKS)
            finally:
                os.unlink(path)
        self.assertAlmostEqual(amplitudes[bench.LOW_BIN], 2048 * bench.DROOP_AMPLITUDE, delta=1)
        droop = bench.droop_db(amplitudes[bench.LOW_BIN], amplitudes[bench.BAND_EDGE_BIN])
        self.assertAlmostEqual(droop, 0.6706, delta=0.01)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            bench.read_words("/nonexistent/words.txt", 10)

    def test_garbled_word(self):
        path = write_lines(["12", "-7", "3x", "5"])
        try:
            with self.assertRaises(ValueError):
                bench.read_words(path, 4)
        finally:
            os.unlink(path)

    def test_truncated_record(self):
        path = write_lines(["1", "2", "3"])
        try:
            with self.assertRaises(ValueError):
                bench.read_words(path, 4)
        finally:
            os.unlink(path)

    def test_too_few_words_to_fit(self):
        with self.assertRaises(ValueError):
            bench.tone_amplitude(numpy.ones(5), 0.1)
