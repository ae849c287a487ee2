"""Loop parameters from the as-built capacitors and the block figures of one corner."""

import math

from model import loop, noise

OSR = 64
PERIOD = 1 / loop.CLOCK
# the integrators settle from the start of their phase to the fall of its early phase,
# after the widest non-overlap gap (8 ns) and the early phase's lead (2 ns)
SETTLE_TIME = PERIOD / 2 - 8e-9 - 2e-9

# the configuration of the OTA1 gain deck: feedback factor from Cs 0.5 pF, Ci 1 pF, 5 fF
# on each virtual ground and the OTA's own input, and a load of 0.5 pF per side
BENCH_CS = 0.5e-12
BENCH_CI = 1e-12
BENCH_VG = 5e-15
BENCH_LOAD = 0.5e-12


def series(a, b):
    return a * b / (a + b)


def build(caps, parasitic, signs, figures, temp_c):
    """Loop and the table of what went into it.

    caps: farads by role; parasitic: farads by net; signs: wiring of the input and resonator
    branches; figures: block figures at this corner (see model.blocks)."""
    ota1, ota2, comparator = figures["ota1"], figures["ota2"], figures["comparator"]
    used = {}

    # coefficients
    cs1, ci1, cg = caps["cs1"], caps["ci1"], caps["cg"]
    cs2, ci2 = caps["cs2"], caps["ci2"]
    cx, c1, c2 = caps["cx"], caps["c1"], caps["c2"]
    if signs["input"] != 1:
        raise ValueError("the input branch of integrator 1 is wired crossed")
    g = -signs["resonator"] * cg / ci1
    used.update(b1=cs1 / ci1, c2=cs2 / ci2, g=g, a1=c1 / cx, a2=c2 / cx)

    # integrator 1: OTA input capacitance from the gain deck's feedback factor
    beta_bench = ota1["feedback_factor"]
    ota1_input = BENCH_CI / beta_bench - BENCH_CI - BENCH_CS - BENCH_VG
    virtual1 = cs1 + cg + parasitic["vg1"] + ota1_input
    beta1 = ci1 / (ci1 + virtual1)
    gain1 = 10 ** (ota1["dc_gain_db"] / 20)
    load_bench = BENCH_LOAD + series(BENCH_CI, BENCH_CS + BENCH_VG + ota1_input)
    load1 = cs2 + parasitic["i1"] + series(ci1, virtual1)
    # the loop crossover scales as feedback factor over load from the deck to the loop
    crossover1 = ota1["crossover_mhz"] * 1e6 * (beta1 / beta_bench) * (load_bench / load1)
    slew1 = ota1["slew_v_us"] * 1e6 * load_bench / load1
    first = integrator(gain1, virtual1, ci1, crossover1, slew1)
    used.update(ota1_gain_db=ota1["dc_gain_db"], ota1_input_ff=ota1_input * 1e15, beta1=beta1,
                crossover1_mhz=crossover1 / 1e6, slew1_v_us=slew1 / 1e6, leak1=first.leak)

    # integrator 2: its deck has the loop's own capacitors and loads
    gain2 = 10 ** (ota2["dc_gain_db"] / 20)
    virtual2 = cs2 + parasitic["vg2"]
    second = integrator(gain2, virtual2, ci2, ota2["crossover_mhz"] * 1e6, ota2["slew_v_us"] * 1e6)
    used.update(ota2_gain_db=ota2["dc_gain_db"], crossover2_mhz=ota2["crossover_mhz"],
                slew2_v_us=ota2["slew_v_us"], leak2=second.leak)

    # comparator, referred from its input to y (units of x at the summing node)
    to_y = loop.FULL_SCALE * comparator["network_gain"] * cx / (cx + c1 + c2)
    if comparator["wrong_decisions"] > 0:
        raise ValueError("the comparator decided wrongly at its bench overdrive")
    offset = comparator["offset_mv"] * 1e-3 / to_y
    band = 2 * comparator["overdrive_mv"] * 1e-3 / to_y
    used.update(offset_mv=comparator["offset_mv"], offset_y=offset, band_y=band,
                comparator_noise_uv=comparator["noise_uv"])

    # sampled noise, differential: both sides, both phases
    def fs_rms(variance):
        return math.sqrt(variance) / loop.FULL_SCALE

    input_ktc = 4 * noise.ktc(cs1, temp_c)
    referral = (cs1 + cg) / cs1
    white = ota1["white_density_nv"] * 1e-9
    ota_folded = noise.sampled_white(white, crossover1) * referral ** 2
    noise_x = fs_rms(input_ktc + ota_folded)
    # Cg's noise enters with i2, Cs2's with i1, the summing node's at y
    noise_g = fs_rms(4 * noise.ktc(cg, temp_c))
    noise_i2 = fs_rms(4 * noise.ktc(cs2, temp_c))
    # and the comparator's own preamplifier noise, at the same node
    summing = cx + c1 + c2 + parasitic["sum"]
    comparator_noise = comparator["noise_uv"] * 1e-6
    noise_y = math.sqrt(4 * noise.ktc(summing, temp_c) + comparator_noise ** 2) / to_y
    used.update(ktc_inband_uv=1e6 * math.sqrt(noise.in_band(input_ktc, OSR)),
                ota1_folded_inband_uv=1e6 * math.sqrt(noise.in_band(ota_folded, OSR)))

    # OTA1 in-band noise: the .noise integral over 10 Hz to 40 kHz, shaped by its two densities
    flicker_1k = ota1["density_1k_nv"] * 1e-9 * referral / loop.FULL_SCALE
    flicker_white = white * referral / loop.FULL_SCALE
    scale = ota1["inband_noise_uv"] * 1e-6 * referral / loop.FULL_SCALE
    scale /= math.sqrt(integral(flicker_white, flicker_1k, 10, loop.BAND))
    used.update(ota1_inband_uv=ota1["inband_noise_uv"] * referral)

    model = loop.Loop(b1=used["b1"], c2=used["c2"], g=g, a1=used["a1"], a2=used["a2"],
                      first=first, second=second, offset=offset, band=band,
                      noise_x=noise_x, noise_g=noise_g, noise_i2=noise_i2, noise_y=noise_y,
                      flicker_white=flicker_white * scale, flicker_1k=flicker_1k * scale)
    return model, used


def integrator(gain, virtual, integrating, crossover, slew):
    """Leak and gain of a parasitic-insensitive integrator on an OTA of finite DC gain, and its
    settling: a single pole at the loop crossover, and slew in full-scale units."""
    denominator = 1 + 1 / gain + virtual / (integrating * gain)
    return loop.Integrator(leak=(1 + 1 / gain) / denominator, gain=1 / denominator,
                           time=SETTLE_TIME, tau=1 / (2 * math.pi * crossover),
                           slew=slew / loop.FULL_SCALE)


def integral(white, at_1k, low, high):
    """Integral of white^2 + (at_1k^2 - white^2) 1 kHz/f from low to high."""
    return white ** 2 * (high - low) + max(at_1k ** 2 - white ** 2, 0.0) * 1e3 * math.log(high / low)
