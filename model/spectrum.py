"""SNDR of a bitstream at one coherent tone, with its in-band noise and spectrum."""

import argparse
import collections
import sys

import numpy
from scipy.signal import windows

from model.loop import FULL_SCALE

RECORD = 65536
SETTLE = 1024
TONE = 13
BAND = 512
DC = 4
SIDE = 4

Figures = collections.namedtuple("Figures", "sndr_db noise_volts")


class BadRecord(Exception):
    pass


def read_bits(path, clocks):
    """First clocks lines of a 0/1 record as +1/-1."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: cannot be read ({error})") from None
    for number, line in enumerate(lines, 1):
        if line not in ("0", "1"):
            raise BadRecord(f"{path}:{number}: {line!r} is not 0 or 1")
    if len(lines) < clocks:
        raise BadRecord(f"{path}: {len(lines)} clocks, {clocks} needed")
    return numpy.array([1.0 if line == "1" else -1.0 for line in lines[:clocks]])


def window(length):
    # periodic form, so a coherent tone lands exactly on bins k-3 to k+3
    return windows.blackmanharris(length, sym=False)


def power(record):
    """Power of each bin from 0 to N/2, in units of full scale squared.

    A tone's bins sum to its mean square, and white noise of variance s^2 sums to s^2.
    """
    taper = window(len(record))
    spectrum = numpy.abs(numpy.fft.rfft(record * taper)) ** 2
    return 2 * spectrum / (len(record) * numpy.sum(taper ** 2))


def dbfs(record):
    """Spectrum for plots, in dB of a full-scale tone's peak bin; bin k is at k fs/N."""
    taper = window(len(record))
    spectrum = numpy.abs(numpy.fft.rfft(record * taper)) ** 2
    with numpy.errstate(divide="ignore"):
        return 10 * numpy.log10(spectrum / (numpy.sum(taper) / 2) ** 2)


def bins(tone_bin=TONE, band=BAND):
    """Signal bins and noise bins of a tone."""
    if tone_bin != int(tone_bin) or band != int(band):
        raise ValueError(f"tone bin {tone_bin} and band edge {band} must be whole bins")
    tone_bin, band = int(tone_bin), int(band)
    if tone_bin - SIDE < DC:
        raise ValueError(f"tone bin {tone_bin} is below {DC + SIDE}, so its bins reach the DC bins")
    if not tone_bin + SIDE <= band <= RECORD // 2:
        raise ValueError(f"tone bin {tone_bin} and band edge {band} do not fit a {RECORD}-clock record")
    signal = numpy.arange(tone_bin - SIDE, tone_bin + SIDE + 1)
    everything = numpy.arange(DC, band + 1)
    return signal, numpy.setdiff1d(everything, signal)


def measure(record, tone_bin=TONE, band=BAND):
    """SNDR and input-referred in-band noise of a settled record of exactly RECORD clocks."""
    record = numpy.asarray(record, dtype=float)
    if record.shape != (RECORD,):
        raise BadRecord(f"record of {record.size} clocks, {RECORD} needed")
    if not numpy.all(numpy.isfinite(record)):
        raise BadRecord("record is not finite")

    signal, noise = bins(tone_bin, band)
    spectrum = power(record)
    signal_power = numpy.sum(spectrum[signal])
    noise_power = numpy.sum(spectrum[noise])
    if signal_power <= 0 or noise_power <= 0:
        raise BadRecord(f"no power at bin {tone_bin} or none in band around it")

    return Figures(10 * numpy.log10(signal_power / noise_power), FULL_SCALE * numpy.sqrt(noise_power))


def measure_stream(stream, tone_bin=TONE, band=BAND, settle=SETTLE):
    """measure() of a +1/-1 bitstream of exactly settle + RECORD clocks, dropping the first settle."""
    stream = numpy.asarray(stream, dtype=float)
    if stream.shape != (settle + RECORD,):
        raise BadRecord(f"bitstream of {stream.size} clocks, {settle + RECORD} needed")
    if not numpy.all(numpy.abs(stream) == 1):
        raise BadRecord("bitstream holds values other than +1 and -1")
    return measure(stream[settle:], tone_bin, band)


def worst(values):
    """Lowest value of a seed-to-value mapping or of (seed, value) pairs, with its seed."""
    pairs = list(values.items() if isinstance(values, dict) else values)
    if not pairs:
        raise ValueError("no seeds")
    if not all(numpy.isfinite(value) for _, value in pairs):
        raise ValueError("a seed has no finite value")
    seed, value = min(pairs, key=lambda pair: pair[1])
    return value, seed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="0/1 bitstream, one clock a line")
    parser.add_argument("--bin", type=int, default=TONE, help=f"tone bin of the {RECORD}-clock record")
    parser.add_argument("--band", type=int, default=BAND, help="last bin in band")
    parser.add_argument("--settle", type=int, default=SETTLE, help="clocks dropped at the start")
    arguments = parser.parse_args(argv)

    try:
        stream = read_bits(arguments.record, arguments.settle + RECORD)
        figures = measure_stream(stream, arguments.bin, arguments.band, arguments.settle)
    except (BadRecord, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {figures.sndr_db:.4f}")
    print(f"noise_uv = {1e6 * figures.noise_volts:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
