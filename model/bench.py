"""Model benches: SNDR at the judged tone, and agreement with the transistor modulator.

Run by signoff as command benches at each corner; they print figures as name = number.
"""

import argparse
import os
import sys

import numpy

from model import blocks, loop, netlist, params, spectrum
from tools import bitstream

AMPLITUDE_DBFS = -3
SEEDS = (1, 2, 3, 4)
AGREEMENT_INPUT = 0.25
# the transistor modulator's record: first rising edge, bit sampled 175 ns later, 30 clocks
# of start-up, then the 200 weighted clocks
PERIOD = 195.3125e-9
START = 1e-6
SAMPLE_OFFSET = 175e-9
SKIP = 30
CLOCKS = 200


def corner_model():
    """The loop of this corner, and the parameters that went into it."""
    text = open(os.path.join(blocks.ROOT, "circuits", "modulator.spice")).read()
    sizes, parasitic, signs = netlist.loop_capacitors(text)
    farads = blocks.capacitances(sorted(set(sizes.values())))
    caps = {role: farads[size] for role, size in sizes.items()}
    figures = {"ota1": blocks.ota1(), "ota2": blocks.ota2(), "comparator": blocks.comparator()}
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    model, used = params.build(caps, parasitic, signs, figures, temp_c)
    used.update({f"{role}_ff": value * 1e15 for role, value in caps.items()})
    return model, used


def judged_sndr(model):
    """Worst SNDR of the four seeds at the judged tone, and the mean output of the worst."""
    x = loop.sine(10 ** (AMPLITUDE_DBFS / 20), spectrum.TONE, spectrum.SETTLE + spectrum.RECORD, spectrum.RECORD)
    results = {}
    for seed in SEEDS:
        stream = loop.modulate(x, model, seed)
        results[seed] = (spectrum.measure_stream(stream), numpy.mean(stream[spectrum.SETTLE:]))
    sndr, seed = spectrum.worst({seed: figures.sndr_db for seed, (figures, _) in results.items()})
    return sndr, results[seed][0].noise_volts, results[seed][1]


def model_mean(model, seed=SEEDS[0]):
    x = numpy.full(SKIP + CLOCKS, AGREEMENT_INPUT)
    return bitstream.weighted_mean(loop.modulate(x, model, seed)[SKIP:])


def transistor_mean():
    blocks.bench("modulator.sp")
    record = bitstream.read_record(os.path.join(os.environ["SIGNOFF_DIR"], "modulator.txt"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    return bitstream.measure(record, vdd, PERIOD, START, SAMPLE_OFFSET, SKIP, CLOCKS, AGREEMENT_INPUT, 0.02)["weighted_mean"]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("sndr", "agreement"))
    arguments = parser.parse_args(argv)
    try:
        model, used = corner_model()
        show(used)
        if arguments.bench == "sndr":
            sndr, noise, mean = judged_sndr(model)
            show({"inband_noise_uv": noise * 1e6, "output_offset_pct": 100 * mean, "sndr_db": sndr})
        else:
            ideal = model_mean(model)
            measured = transistor_mean()
            show({"model_mean": ideal, "transistor_mean": measured,
                  "mean_delta_pct": 100 * abs(ideal - measured)})
    except (blocks.SimulationError, netlist.NetlistError, spectrum.BadRecord, bitstream.BadRecord, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
