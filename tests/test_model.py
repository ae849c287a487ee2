import math
import unittest

import numpy
from scipy import signal

from model import loop, netlist, noise, params

CAPS = {"cs1": 0.5e-12, "ci1": 1e-12, "cg": 6e-15, "cs2": 0.1e-12, "ci2": 1e-12,
        "cx": 10e-15, "c1": 30e-15, "c2": 200e-15}
PARASITIC = {"vg1": 7e-15, "i1": 24e-15, "vg2": 3e-15, "i2": 22e-15, "sum": 3e-15}
FIGURES = {
    "ota1": {"dc_gain_db": 110.0, "crossover_mhz": 40.0, "feedback_factor": 0.57, "slew_v_us": 66.0,
             "inband_noise_uv": 12.7, "density_1k_nv": 135.0, "white_density_nv": 18.5},
    "ota2": {"dc_gain_db": 57.0, "crossover_mhz": 47.0, "slew_v_us": 20.0},
    "comparator": {"offset_mv": 0.5, "network_gain": 0.78, "wrong_decisions": 0, "overdrive_mv": 1.0,
                   "noise_uv": 300.0},
}
NETLIST = """
.subckt integrator1 xp xn i2p i2n vg1p vg1n vcm vcmi
xs1p_in xp s1p phi1 phi1_n vdd vss tgate_in
xs1p_vg t1p vg1p phi2e phi2e_n vdd vss tgate_n
xcs1p t1p s1p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xci1p vg1p i1p sky130_fd_pr__cap_mim_m3_1 W=22.2
+ L=22.2 MF=1
xsgp_in i2p sgp phi1 phi1_n vdd vss tgate_mid
xsgp_vg tgp {ground} phi2e phi2e_n vdd vss tgate_ns
xcgp tgp sgp sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1
.ends
.subckt integrator2 i1p i2p
xcs2p t2p s2p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xci2p vg2p i2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends
.subckt summer sump
xcxp sump sxp sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1
xc1p sump sap sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1
xc2p sump sbp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
.ends
"""
LOADS = """
.subckt loop_filter_loads vg1p t1p i1p s2p vg2p i2p sump vss
cw_vg1p vg1p vss 5f
cw_t1p t1p vss 2f
cbp_i1p i1p vss 22f
cbp_s2p s2p vss 2f
cw_vg2p vg2p vss 3f
cbp_i2p i2p vss 22f
cw_sump sump vss 3f
.ends
"""


class Netlist(unittest.TestCase):
    def test_sizes_and_parasitics(self):
        sizes, parasitic, signs = netlist.loop_capacitors(NETLIST.format(ground="vg1n"), LOADS)
        self.assertEqual(sizes["cs1"], (15.7, 15.7))
        self.assertEqual(sizes["ci1"], (22.2, 22.2))
        self.assertEqual(sizes["c2"], (9.85, 9.85))
        self.assertAlmostEqual(parasitic["vg1"], 7e-15)
        self.assertAlmostEqual(parasitic["i1"], 24e-15)

    def test_resonator_crossed(self):
        signs = netlist.loop_capacitors(NETLIST.format(ground="vg1n"), LOADS)[2]
        self.assertEqual(signs, {"input": 1, "resonator": -1})

    def test_resonator_uncrossed(self):
        signs = netlist.loop_capacitors(NETLIST.format(ground="vg1p"), LOADS)[2]
        self.assertEqual(signs["resonator"], 1)

    def test_missing_capacitor(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.loop_capacitors(NETLIST.format(ground="vg1n").replace("xc2p", "xc3p"), LOADS)

    def test_missing_load(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.loop_capacitors(NETLIST.format(ground="vg1n"), LOADS.replace("cw_vg2p vg2p vss 3f\n", ""))

    def test_multiplied_capacitor(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.loop_capacitors(NETLIST.format(ground="vg1n").replace("W=2.1 L=2.1 MF=1", "W=2.1 L=2.1 MF=2"), LOADS)


class Noise(unittest.TestCase):
    def test_ktc(self):
        # kT/C of 1 pF at 27 C is 64.4 uV rms
        self.assertAlmostEqual(math.sqrt(noise.ktc(1e-12, 27)) * 1e6, 64.36, places=1)

    def test_sampled_white(self):
        # white noise through a single pole, taken once a clock: the pole sits far below the
        # fine rate, so the discrete filter is close to the continuous one, and far above the
        # clock, so the samples are uncorrelated
        generator = numpy.random.default_rng(7)
        fine, corner, density, decimation = 1e9, 10e6, 20e-9, 500
        white = generator.standard_normal(10_000_000) * density * math.sqrt(fine / 2)
        pole = math.exp(-2 * math.pi * corner / fine)
        filtered = signal.lfilter([1 - pole], [1, -pole], white)[10_000::decimation]
        expected = noise.sampled_white(density, corner)
        self.assertAlmostEqual(numpy.var(filtered) / expected, 1.0, delta=0.03)

        # the sampled sequence puts 1/OSR of its variance in band
        spectrum = numpy.abs(numpy.fft.rfft(filtered)) ** 2
        share = spectrum[1:len(spectrum) // 8].sum() / spectrum[1:].sum()
        self.assertAlmostEqual(share * 8, 1.0, delta=0.1)
        self.assertAlmostEqual(noise.in_band(expected, 8), expected / 8)


class Parameters(unittest.TestCase):
    def build(self, **changes):
        figures = {block: dict(values) for block, values in FIGURES.items()}
        for key, value in changes.items():
            block, name = key.split("__")
            figures[block][name] = value
        return params.build(CAPS, PARASITIC, {"input": 1, "resonator": -1}, figures, 85)

    def test_coefficients(self):
        model, used = self.build()
        self.assertAlmostEqual(model.b1, 0.5)
        self.assertAlmostEqual(model.c2, 0.1)
        self.assertAlmostEqual(model.g, 6e-3)
        self.assertAlmostEqual(model.a1, 3.0)
        self.assertAlmostEqual(model.a2, 20.0)

    def test_resonator_sign(self):
        figures = {block: dict(values) for block, values in FIGURES.items()}
        model, _ = params.build(CAPS, PARASITIC, {"input": 1, "resonator": 1}, figures, 85)
        self.assertAlmostEqual(model.g, -6e-3)

    def test_leak(self):
        # a gain of 60 dB with 0.5 pF and more on the virtual ground of 1 pF leaks about 5e-4 a clock
        model, _ = self.build(ota1__dc_gain_db=60.0)
        self.assertAlmostEqual(1 - model.first.leak, 0.75e-12 / 1e-12 / 1000, delta=1e-4)
        self.assertLess(model.first.gain, 1.0)

    def test_input_ktc(self):
        # 4kT/Cs1 over OSR at 85 C is 24.9 uV; the folded OTA term comes on top
        _, used = self.build(ota1__white_density_nv=0.0)
        self.assertAlmostEqual(used["ktc_inband_uv"], 24.9, delta=0.1)
        self.assertAlmostEqual(used["ota1_folded_inband_uv"], 0.0)

    def test_folded_noise_follows_density(self):
        _, low = self.build(ota1__white_density_nv=10.0)
        _, high = self.build(ota1__white_density_nv=20.0)
        self.assertAlmostEqual(high["ota1_folded_inband_uv"] / low["ota1_folded_inband_uv"], 2.0, places=6)

    def test_wrong_decisions(self):
        with self.assertRaises(ValueError):
            self.build(comparator__wrong_decisions=1)


class Settling(unittest.TestCase):
    def test_linear(self):
        stage = loop.Integrator(time=80e-9, tau=10e-9, slew=numpy.inf)
        self.assertAlmostEqual(stage.settle(0.5), 0.5 * (1 - math.exp(-8)))

    def test_slew_then_linear(self):
        stage = loop.Integrator(time=80e-9, tau=10e-9, slew=1e7)
        # slews for 1e-7*... until the slope equals the linear one
        step = 0.5
        slewing = step / 1e7 - 10e-9
        expected = step - 1e7 * 10e-9 * math.exp(-(80e-9 - slewing) / 10e-9)
        self.assertAlmostEqual(stage.settle(step), expected)
        self.assertAlmostEqual(stage.settle(-step), -expected)

    def test_slew_limited(self):
        stage = loop.Integrator(time=80e-9, tau=10e-9, slew=1e6)
        self.assertAlmostEqual(stage.settle(1.0), 0.08)

    def test_ideal(self):
        self.assertEqual(loop.Integrator().settle(0.3), 0.3)


class Loop(unittest.TestCase):
    def test_dc_mean(self):
        stream = loop.modulate(numpy.full(4096, 0.25))
        self.assertAlmostEqual(stream[96:].mean(), 0.25, delta=2e-3)
        stream = loop.modulate(numpy.full(4096, -0.25))
        self.assertAlmostEqual(stream[96:].mean(), -0.25, delta=2e-3)

    def test_swings(self):
        # the plan's ideal swings at -3 dBFS
        x = loop.sine(10 ** (-3 / 20), 13, 20000, 65536)
        largest = loop.swings(x)
        self.assertLess(largest[0], 0.8)
        self.assertLess(largest[1], 0.2)


if __name__ == "__main__":
    unittest.main()
