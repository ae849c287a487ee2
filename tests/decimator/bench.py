"""Icarus testbench of the sinc3 decimator, with its droop at 40 kHz."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
RECORD = 65536
DECIMATION = 16
SETTLE_WORDS = 8
LOW_BIN = 13
BAND_EDGE_BIN = 512
DROOP_AMPLITUDE = 0.5
DROOP_CLOCKS = 131072
MODEL_CLOCKS = 65536


def dithered_stream(amplitude, tone_bin, clocks, seed):
    """First-order error-feedback PDM of a coherent tone, as 0/1.

    Its signal transfer is exactly one, so the droop is the decimator's own. The dither keeps the
    tone's harmonics (the 7th and 9th of 40 kHz fold onto 40 kHz at the word rate) out of the fit.
    """
    generator = numpy.random.default_rng(seed)
    dither = generator.uniform(-0.5, 0.5, clocks)
    x = amplitude * numpy.sin(2 * numpy.pi * tone_bin * numpy.arange(clocks) / RECORD)
    stream = numpy.empty(clocks, dtype=int)
    error = 0.0
    for n in range(clocks):
        wanted = x[n] - error
        level = 1.0 if wanted + dither[n] >= 0 else -1.0
        error = level - wanted
        stream[n] = level > 0
    return stream


def write_stream(path, stream):
    with open(path, "w") as handle:
        handle.write("".join("1\n" if bit else "0\n" for bit in stream))


def read_words(path, count):
    """The first count words of a dump, one signed integer a line."""
    words = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not re.fullmatch(r"-?\d+", line.strip()):
                raise ValueError(f"{path}:{number}: not a word: {line.strip()!r}")
            words.append(int(line))
    if len(words) < count:
        raise ValueError(f"{path}: {len(words)} words, {count} expected")
    return numpy.array(words[:count], dtype=float)


def tone_amplitude(words, cycles_per_word):
    """Least-squares amplitude of a tone of known frequency, with an offset."""
    if len(words) < 16:
        raise ValueError("too few words to fit")
    angle = 2 * numpy.pi * cycles_per_word * numpy.arange(len(words))
    basis = numpy.column_stack([numpy.sin(angle), numpy.cos(angle), numpy.ones_like(angle)])
    coefficients, *_ = numpy.linalg.lstsq(basis, words, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def droop_db(low, band_edge):
    if low <= 0 or band_edge <= 0:
        raise ValueError("tone amplitude not positive")
    return 20 * math.log10(low / band_edge)


def simulate(program, bits, words, log):
    """One vvp run; its counts, or an error if it did not finish."""
    result = subprocess.run(
        ["vvp", "-n", str(program), f"+bits={bits}", f"+words={words}"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp stopped on {bits} (exit {result.returncode})")
    counts = dict(re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.MULTILINE))
    missing = {"clocks", "words", "failures", "unknown_outputs"} - counts.keys()
    if missing:
        raise RuntimeError(f"vvp on {bits} printed no {', '.join(sorted(missing))}")
    counts = {name: int(value) for name, value in counts.items()}
    if counts["words"] <= 0:
        raise RuntimeError(f"no words from {bits}")
    return counts


def words_file(bits):
    return bits.with_name(bits.name.replace("_bits", "_words"))


def band_amplitude(words_path, tone_bin, clocks):
    """Tone amplitude over the stream's own words, after the filter has filled."""
    count = clocks // DECIMATION
    words = read_words(words_path, count)[SETTLE_WORDS:]
    return tone_amplitude(words, tone_bin * DECIMATION / RECORD)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/decimator"))
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on PATH")

    # stimuli
    model_bits = out / "model_bits.txt"
    subprocess.run([sys.executable, "-m", "model.bitstream", "--out", str(model_bits),
                    "--clocks", str(MODEL_CLOCKS)], cwd=ROOT, check=True)
    tones = {}
    for tone_bin in (LOW_BIN, BAND_EDGE_BIN):
        path = out / f"tone_bin{tone_bin}_bits.txt"
        write_stream(path, dithered_stream(DROOP_AMPLITUDE, tone_bin, DROOP_CLOCKS, seed=tone_bin))
        tones[tone_bin] = path

    program = out / "sinc3_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "tests/decimator/sinc3_tb.sv", "rtl/sinc3.sv"],
                   cwd=ROOT, check=True)

    # every stream is checked word by word
    failures = unknown_outputs = 0
    with open(out / "vvp.log", "w") as log:
        for bits in [model_bits, *tones.values()]:
            counts = simulate(program, bits, words_file(bits), log)
            print(f"{bits.name}: {counts['words']} words, {counts['failures']} failures, "
                  f"{counts['unknown_outputs']} unknown output bits", file=sys.stderr)
            failures += counts["failures"]
            unknown_outputs += counts["unknown_outputs"]

    amplitudes = {tone_bin: band_amplitude(words_file(path), tone_bin, DROOP_CLOCKS) for tone_bin, path in tones.items()}
    print(f"tone amplitudes: {amplitudes[LOW_BIN]:.3f} at bin {LOW_BIN}, {amplitudes[BAND_EDGE_BIN]:.3f} "
          f"at bin {BAND_EDGE_BIN}, of {2048 * DROOP_AMPLITUDE:.0f} at the input", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"droop_db = {droop_db(amplitudes[LOW_BIN], amplitudes[BAND_EDGE_BIN]):.4f}")


if __name__ == "__main__":
    main()
