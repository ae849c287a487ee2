"""Longer model runs, outside CI: the coefficient search, the tone sweep and SNDR against amplitude.

The sweeps run as a signoff command bench, so that the loop has the block figures of its corner.
The search uses ideal blocks with white input noise of 40 uV in band, the plan's budget for every
term but quantization, so that its four seeds differ as a real loop's do.
"""

import argparse
import csv
import itertools
import multiprocessing
import os
import sys

import numpy

from model import bench, loop, spectrum

SEEDS = bench.SEEDS
RECORD = spectrum.RECORD
SETTLE = spectrum.SETTLE
JUDGED = 10 ** (bench.AMPLITUDE_DBFS / 20)
# tones of the sweep, as bins of the record: 625 Hz (the lowest whose signal bins clear the
# DC bins) to 39 kHz
SWEEP_BINS = sorted(set(numpy.round(numpy.geomspace(8, 499, 28)).astype(int)) | {13, 131, 141, 151, 161})
# third harmonic in band
DIP = (10.5e3, 13.3e3)
# the search has seeds of its own, so that the judged seeds play no part in the choice
SEARCH_SEEDS = tuple(range(11, 19))
SEARCH_NOISE = 40e-6 * (spectrum.RECORD / (2 * spectrum.BAND)) ** 0.5 / loop.FULL_SCALE
AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1.5, -1, -0.5)


def frequency(tone_bin):
    return tone_bin * loop.CLOCK / RECORD


def worst_sndr(model, tone_bin=spectrum.TONE, amplitude=JUDGED, seeds=SEEDS):
    x = loop.sine(amplitude, tone_bin, SETTLE + RECORD, RECORD)
    values = {seed: spectrum.measure_stream(loop.modulate(x, model, seed), tone_bin).sndr_db for seed in seeds}
    return spectrum.worst(values)[0]


def sweep_row(arguments):
    model, tone_bin = arguments
    return tone_bin, frequency(tone_bin), worst_sndr(model, tone_bin)


def amplitude_row(arguments):
    model, level = arguments
    return level, worst_sndr(model, amplitude=10 ** (level / 20))


def score(arguments):
    """A coefficient set at the judged tone, over eight seeds of its own, and at the worst tone of
    the sweep outside the dip."""
    a1, a2, g = arguments
    model = loop.Loop(a1=a1, a2=a2, g=g, noise_x=SEARCH_NOISE)
    swing = loop.swings(loop.sine(JUDGED, spectrum.TONE, 20000, RECORD), model)
    x = loop.sine(JUDGED, spectrum.TONE, SETTLE + RECORD, RECORD)
    judged = [spectrum.measure_stream(loop.modulate(x, model, seed)).sndr_db for seed in SEARCH_SEEDS]
    outside = [tone for tone in SWEEP_BINS[::3] if not DIP[0] <= frequency(tone) <= DIP[1]]
    sweep = min(worst_sndr(model, tone, seeds=SEARCH_SEEDS[:1]) for tone in outside)
    return a1, a2, g, numpy.mean(judged), min(judged), sweep, *swing


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def search(out, workers):
    grid = list(itertools.product((2, 3, 4, 5, 6), (15, 20, 25, 30), (0, 3e-3, 4.5e-3, 6e-3, 9e-3)))
    with multiprocessing.Pool(workers) as pool:
        rows = pool.map(score, grid)
    rows.sort(key=lambda row: -row[3])
    write(out, ("a1", "a2", "g", "judged_mean_db", "judged_worst_db", "sweep_outside_dip_db",
                "i1_peak", "i2_peak", "i1_step"), rows)
    for row in rows[:8]:
        print(" ".join(f"{value:.4g}" for value in row))


def sweeps(folder, workers):
    """Corner model, then the tone sweep, the amplitude sweep and the judged spectrum."""
    model, used = bench.corner_model()
    bench.show(used)
    with multiprocessing.Pool(workers) as pool:
        tones = pool.map(sweep_row, [(model, tone) for tone in SWEEP_BINS])
        levels = pool.map(amplitude_row, [(model, level) for level in AMPLITUDES_DBFS])
    write(os.path.join(folder, "tone_sweep.csv"), ("bin", "frequency_hz", "sndr_db"), tones)
    write(os.path.join(folder, "amplitude.csv"), ("amplitude_dbfs", "sndr_db"), levels)

    x = loop.sine(JUDGED, spectrum.TONE, SETTLE + RECORD, RECORD)
    stream = loop.modulate(x, model, SEEDS[0])
    level = spectrum.dbfs(stream[SETTLE:])
    write(os.path.join(folder, "spectrum.csv"), ("frequency_hz", "dbfs"),
          [(frequency(index), value) for index, value in enumerate(level)])
    outside = [row[2] for row in tones if not DIP[0] <= row[1] <= DIP[1]]
    inside = [row[2] for row in tones if DIP[0] <= row[1] <= DIP[1]]
    print(f"sweep_min_outside_dip_db = {min(outside):.4g}")
    print(f"sweep_min_in_dip_db = {min(inside):.4g}")
    print(f"peak_sndr_db = {max(row[1] for row in levels):.4g}")
    # the judged tone is one of the sweep's, at the same amplitude and seeds
    print(f"sndr_db = {next(row[2] for row in tones if row[0] == spectrum.TONE):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=("search", "sweeps"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    if arguments.study == "search":
        search(arguments.out or "search.csv", arguments.workers)
    else:
        sweeps(arguments.out or os.environ["SIGNOFF_DIR"], arguments.workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
