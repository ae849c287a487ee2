"""Model benches: SNDR at the judged tone, and the whole-circuit run beside the model.

Run by signoff as command benches at each corner; they print figures as name = number.
The modulator bench runs the transistor deck once and the model at the same corner
and input, so its record serves the function, start-up, power and agreement rows.
"""

import argparse
import concurrent.futures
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
    loads = open(os.path.join(blocks.ROOT, "benches", "loads.sp")).read()
    sizes, parasitic, signs = netlist.loop_capacitors(text, loads)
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


def transistor_run():
    """Supply power, weighted mean, error and start-up of the whole-circuit deck."""
    power = blocks.require(blocks.bench("modulator.sp"), ["power_uw", "ref_power_uw"], "modulator")
    record = bitstream.read_record(os.path.join(os.environ["SIGNOFF_DIR"], "modulator.txt"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = bitstream.measure(record, vdd, PERIOD, START, SAMPLE_OFFSET, SKIP, CLOCKS, AGREEMENT_INPUT, 0.02)
    return {**power, **figures}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("sndr", "modulator"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "sndr":
            model, used = corner_model()
            show(used)
            sndr, noise, mean = judged_sndr(model)
            show({"inband_noise_uv": noise * 1e6, "output_offset_pct": 100 * mean, "sndr_db": sndr})
        else:
            # the block benches of the model run beside the whole-circuit deck, one ngspice each
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                transistors = pool.submit(transistor_run)
                blocks_done = pool.submit(corner_model)
                measured = transistors.result()
                model, _ = blocks_done.result()
            show(measured)
            ideal = model_mean(model)
            show({"model_mean": ideal, "mean_delta_pct": 100 * abs(ideal - measured["weighted_mean"])})
    except (blocks.SimulationError, netlist.NetlistError, spectrum.BadRecord, bitstream.BadRecord, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
