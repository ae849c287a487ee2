import os
import subprocess
import sys
import tempfile
import unittest

import numpy

from model import spectrum

N = spectrum.RECORD
AMPLITUDE = 10 ** (-3 / 20)
CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(tone_bin, amplitude=AMPLITUDE, clocks=N):
    return amplitude * numpy.sin(2 * numpy.pi * tone_bin * numpy.arange(clocks) / N + 0.3)


def noise(sigma, seed):
    return sigma * numpy.random.default_rng(seed).standard_normal(N)


def expected_sndr(sigma, signal_bins=9, noise_bins=500):
    """White noise puts 2 sigma^2 / N into each one-sided bin, whatever the window."""
    per_bin = 2 * sigma ** 2 / N
    return 10 * numpy.log10((AMPLITUDE ** 2 / 2 + signal_bins * per_bin) / (noise_bins * per_bin))


class KnownAnswer(unittest.TestCase):
    def test_bins(self):
        signal, noise_bins = spectrum.bins(13, 512)
        numpy.testing.assert_array_equal(signal, numpy.arange(9, 18))
        numpy.testing.assert_array_equal(noise_bins, numpy.r_[4:9, 18:513])

    def test_sine_in_white_noise(self):
        # one seed scatters by about 0.3 dB over 500 bins, so the noise-to-signal ratio is averaged over seeds
        sigma = 1.5e-3
        ratios = [10 ** (-spectrum.measure(sine(13) + noise(sigma, seed)).sndr_db / 10) for seed in range(32)]
        self.assertAlmostEqual(-10 * numpy.log10(numpy.mean(ratios)), expected_sndr(sigma), delta=0.2)

    def test_noise_halved(self):
        figures = [spectrum.measure(sine(13) + noise(sigma, 7)).sndr_db for sigma in (1.5e-3, 0.75e-3)]
        self.assertAlmostEqual(figures[1] - figures[0], 20 * numpy.log10(2), delta=0.02)

    def test_noise_in_volts(self):
        sigma = 1.5e-3
        volts = numpy.sqrt(numpy.mean([spectrum.measure(sine(13) + noise(sigma, seed)).noise_volts ** 2
                                       for seed in range(32)]))
        self.assertAlmostEqual(volts, 0.8 * sigma * numpy.sqrt(500 * 2 / N), delta=0.02 * volts)

    def test_signal_in_volts(self):
        # at the SNDR the in-band noise is the signal's rms, 0.4 V at -3 dBFS, scaled down
        figures = spectrum.measure(sine(13) + noise(1.5e-3, 3))
        self.assertAlmostEqual(figures.noise_volts * 10 ** (figures.sndr_db / 20), 0.8 * AMPLITUDE / numpy.sqrt(2),
                               delta=1e-3)

    def test_harmonic_in_band(self):
        record = sine(13) + sine(39, AMPLITUDE * 10 ** (-70 / 20)) + noise(1e-7, 1)
        self.assertAlmostEqual(spectrum.measure(record).sndr_db, 70.0, delta=0.2)

    def test_harmonic_out_of_band(self):
        record = sine(13) + sine(600, AMPLITUDE * 10 ** (-70 / 20)) + noise(1e-7, 1)
        self.assertGreater(spectrum.measure(record).sndr_db, 120)

    def test_band_edge(self):
        record = sine(13) + sine(39, AMPLITUDE * 10 ** (-70 / 20)) + noise(1e-7, 1)
        self.assertGreater(spectrum.measure(record, band=32).sndr_db, 120)

    def test_other_tone_bin(self):
        record = sine(200) + sine(13, AMPLITUDE * 10 ** (-70 / 20)) + noise(1e-7, 1)
        self.assertAlmostEqual(spectrum.measure(record, tone_bin=200).sndr_db, 70.0, delta=0.2)

    def test_wrong_tone_bin(self):
        self.assertLess(spectrum.measure(sine(20) + noise(1.5e-3, 1), tone_bin=13).sndr_db, 0)

    def test_tone_stays_in_its_bins(self):
        levels = spectrum.power(sine(13))
        self.assertAlmostEqual(numpy.sum(levels[10:17]), AMPLITUDE ** 2 / 2, places=12)
        self.assertLess(numpy.sum(levels) - numpy.sum(levels[10:17]), 1e-15)

    def test_full_scale_peak(self):
        levels = spectrum.dbfs(sine(13, 1.0))
        self.assertEqual(numpy.argmax(levels), 13)
        self.assertAlmostEqual(levels[13], 0.0, places=6)
        self.assertAlmostEqual(spectrum.dbfs(sine(13))[13], -3.0, places=6)

    def test_bitstream(self):
        clocks = spectrum.SETTLE + N
        dither = numpy.random.default_rng(2).uniform(-1, 1, clocks)
        stream = numpy.where(sine(13, clocks=clocks) + dither > 0, 1.0, -1.0)
        figures = spectrum.measure_stream(stream)
        self.assertEqual(figures, spectrum.measure(stream[spectrum.SETTLE:]))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.txt")
            with open(path, "w") as handle:
                handle.write("".join("1\n" if v > 0 else "0\n" for v in stream))
            result = subprocess.run([sys.executable, "-m", "model.spectrum", path], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"sndr_db = {figures.sndr_db:.4f}", result.stdout)


class Seeds(unittest.TestCase):
    def test_worst(self):
        self.assertEqual(spectrum.worst({1: 73.0, 2: 72.1}), (72.1, 2))
        self.assertEqual(spectrum.worst({1: 72.1, 2: 73.0}), (72.1, 1))
        self.assertEqual(spectrum.worst([(3, 74.0), (4, 71.5), (5, 73.2)]), (71.5, 4))

    def test_no_value(self):
        with self.assertRaises(ValueError):
            spectrum.worst({})
        with self.assertRaises(ValueError):
            spectrum.worst({1: 73.0, 2: float("nan")})


class BadInput(unittest.TestCase):
    def test_good(self):
        bits = spectrum.read_bits(os.path.join(CASES, "spectrum_good.txt"), 64)
        self.assertEqual(bits.size, 64)
        numpy.testing.assert_array_equal(bits[:8], [1, 1, -1, 1, -1, -1, -1, -1])
        self.assertEqual(spectrum.read_bits(os.path.join(CASES, "spectrum_good.txt"), 32).size, 32)

    def test_missing(self):
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_bits(os.path.join(CASES, "no_such_record.txt"), 64)

    def test_truncated(self):
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_bits(os.path.join(CASES, "spectrum_truncated.txt"), 64)
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_bits(os.path.join(CASES, "spectrum_good.txt"), 65)

    def test_garbled(self):
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_bits(os.path.join(CASES, "spectrum_garbled.txt"), 64)
        with open(os.path.join(CASES, "spectrum_good.txt")) as handle:
            lines = handle.read().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.txt")
            for line in ("x", "", " 1", "1.0", "-1", "nan"):
                with open(path, "w") as handle:
                    handle.write("\n".join(lines[:20] + [line] + lines[21:]) + "\n")
                with self.assertRaises(spectrum.BadRecord, msg=repr(line)):
                    spectrum.read_bits(path, 64)

    def test_wrong_length(self):
        for clocks in (N - 1, N + 1, 0):
            with self.assertRaises(spectrum.BadRecord):
                spectrum.measure(sine(13, clocks=clocks) if clocks else [])
        with self.assertRaises(spectrum.BadRecord):
            spectrum.measure_stream(numpy.ones(N))
        with self.assertRaises(spectrum.BadRecord):
            spectrum.measure_stream(numpy.ones(N - 1), settle=0)

    def test_not_a_bitstream(self):
        stream = numpy.where(sine(13, clocks=N) > 0, 1.0, -1.0)
        stream[100] = 0.5
        with self.assertRaises(spectrum.BadRecord):
            spectrum.measure_stream(stream, settle=0)
        stream[100] = numpy.nan
        with self.assertRaises(spectrum.BadRecord):
            spectrum.measure_stream(stream, settle=0)

    def test_not_finite(self):
        record = sine(13)
        record[5] = numpy.inf
        with self.assertRaises(spectrum.BadRecord):
            spectrum.measure(record)

    def test_tone_near_dc(self):
        with self.assertRaises(ValueError):
            spectrum.measure(sine(7) + noise(1e-3, 1), tone_bin=7)
        spectrum.measure(sine(8) + noise(1e-3, 1), tone_bin=8)

    def test_tone_past_band(self):
        with self.assertRaises(ValueError):
            spectrum.measure(sine(510) + noise(1e-3, 1), tone_bin=510)
        with self.assertRaises(ValueError):
            spectrum.measure(sine(13) + noise(1e-3, 1), band=N)

    def test_command(self):
        command = [sys.executable, "-m", "model.spectrum", os.path.join(CASES, "spectrum_good.txt")]
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)
        self.assertIn("needed", result.stderr)


if __name__ == "__main__":
    unittest.main()
