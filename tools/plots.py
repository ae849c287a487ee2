"""Datasheet curves from the recorded runs of the model sweeps and the OTA1 gain deck."""

import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

SIZE = (6.0, 3.6)


def table(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    header, rows = rows[0], rows[1:]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: [float(row[index]) for row in rows] for index, name in enumerate(header)}


def columns(path):
    """wrdata output with a header line: one column per name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def save(figure, path, caption):
    figure.text(0.99, 0.01, caption, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def spectrum(folder, out, caption):
    data = table(os.path.join(folder, "spectrum.csv"))
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.semilogx(data["frequency_hz"][1:], data["dbfs"][1:], linewidth=0.5)
    axes.axvline(40e3, color="0.5", linestyle=":")
    axes.set_xlim(100, 2.56e6)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title("Output spectrum, -3 dBFS at 1015.6 Hz, 65,536 clocks")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, caption)


def amplitude(folder, out, caption):
    data = table(os.path.join(folder, "amplitude.csv"))
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(data["amplitude_dbfs"], data["sndr_db"], marker="o", markersize=3)
    axes.axhline(72, color="0.5", linestyle=":")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB), worst of four seeds")
    axes.set_title("SNDR against amplitude at 1015.6 Hz")
    axes.grid(True, linewidth=0.3)
    save(figure, out, caption)


def tone_sweep(folder, out, caption):
    data = table(os.path.join(folder, "tone_sweep.csv"))
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.semilogx([f / 1e3 for f in data["frequency_hz"]], data["sndr_db"], marker="o", markersize=3)
    axes.axhline(72, color="0.5", linestyle=":")
    axes.axvspan(10.5, 13.3, color="0.9")
    axes.set_xlabel("tone frequency (kHz)")
    axes.set_ylabel("SNDR (dB), worst of four seeds")
    axes.set_title("Tone sweep at -3 dBFS; shaded, the third harmonic falls in band")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, caption)


def bode(path, out, caption):
    data = columns(path)
    frequency = data["frequency"]
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6.0, 4.8), sharex=True)
    magnitude.semilogx(frequency, data["bode_db"])
    magnitude.axhline(0, color="0.5", linestyle=":")
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title("OTA1 open-loop gain, integrating phase, extracted")
    phase.semilogx(frequency, data["bode_phase"])
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, caption)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("spectrum", "amplitude", "tone_sweep", "bode"))
    parser.add_argument("source", help="run folder of model_sweeps, or the gain deck's ota1_bode.txt")
    parser.add_argument("out")
    parser.add_argument("--caption", default="")
    arguments = parser.parse_args()
    plot = {"spectrum": spectrum, "amplitude": amplitude, "tone_sweep": tone_sweep, "bode": bode}[arguments.plot]
    plot(arguments.source, arguments.out, arguments.caption)


if __name__ == "__main__":
    main()
