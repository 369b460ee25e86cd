#!/usr/bin/env python3
"""Datasheet plots from the runs that the last `signoff run signoff/iqmod.toml` left in build/.

Writes doc/plots/spectrum_tt.png, doc/plots/corners.png and doc/plots/constellation.png, and prints
the figures that the datasheet quotes from the same runs. The PNG files in doc/plots/ are generated
by this script; run `make plots` after a sign-off run to remake them.
"""
import argparse
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spectrum  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SPURS = {
    "image": 387.5e6, "carrier": 400e6, "wanted": 412.5e6,
    "hold image, lower": 312.5e6, "hold image, upper": 512.5e6,
    "LO 3rd harmonic, image": 1187.5e6, "LO 3rd harmonic, wanted": 1212.5e6,
}


def line_spectrum(time, output, start, stop, top=2.0e9, step=12.5e6):
    """Peak amplitude of every 12.5 MHz bin up to top, from single-bin DFTs of the window."""
    freqs = np.arange(step, top + step / 2, step)
    amplitudes = np.array([abs(spectrum.phasor(time, output, freq, start, stop)) for freq in freqs])
    return freqs, amplitudes


def plot_spectrum(run, out):
    """Output spectrum of the nominal typical ssb run, in dB against the wanted sideband."""
    waves = spectrum.read_wrdata(os.path.join(run, "ssb.dat"))
    time = spectrum.column(waves, "time")
    output = spectrum.difference(waves, "outp", "outn")
    freqs, amplitudes = line_spectrum(time, output, 20e-9, 100e-9)
    wanted = abs(spectrum.phasor(time, output, SPURS["wanted"], 20e-9, 100e-9))
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-9) / wanted)

    print(f"spectrum: {run}, wanted sideband {1e3 * wanted:.1f} mV peak differential")
    for name, freq in SPURS.items():
        level = 20 * math.log10(abs(spectrum.phasor(time, output, freq, 20e-9, 100e-9)) / wanted)
        print(f"  {name:26s} {freq / 1e6:7.1f} MHz {level:7.1f} dBc")

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.vlines(freqs / 1e6, -100, levels, color="tab:blue", linewidth=1.2)
    axes.set_ylim(-80, 5)
    axes.set_xlim(0, 2000)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc, wanted = 0)")
    axes.set_title("Output spectrum, full-scale 12.5 MHz tone, tt")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "ssb bench, tt, no mismatch, extracted mixer_core (signoff run signoff/iqmod.toml)",
                fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def read_values(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def row_values(values, row):
    """Value of each corner and sample of one row, grouped by corner."""
    grouped = {corner: [] for corner in CORNERS}
    for entry in values:
        if entry["row"] != row:
            continue
        corner = entry["where"].split()[0]
        if corner in grouped:
            grouped[corner].append(float(entry["value"]))
    if not any(grouped.values()):
        raise SystemExit(f"no values of row {row}")
    return grouped


def plot_corners(values_path, out):
    """Image rejection and wanted sideband of every corner and sample."""
    values = read_values(values_path)
    rows = (("image_rejection", "Image rejection (dB)", 30, 36),
            ("ssb_amplitude", "Wanted sideband (mV)", 120, 160))
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for axis, (row, label, limit, goal) in zip(axes, rows):
        grouped = row_values(values, row)
        for index, corner in enumerate(CORNERS):
            points = grouped[corner]
            axis.plot([index] * len(points), points, "o", color="tab:blue", markersize=4, alpha=0.7)
            if points:
                print(f"corners: {row} {corner}: {min(points):.2f} to {max(points):.2f} over {len(points)} runs")
        axis.axhline(limit, color="tab:red", linewidth=1, label="limit")
        axis.axhline(goal, color="tab:orange", linewidth=1, linestyle="--", label="goal")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.text(0.01, 0.01, "ssb bench, 8 mismatch samples a corner, extracted mixer_core "
                "(signoff run signoff/iqmod.toml)", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def worst_sample(values_path, row="evm"):
    """Corner and sample of the largest value of a row, as the run folder names them."""
    entries = [entry for entry in read_values(values_path) if entry["row"] == row]
    if not entries:
        raise SystemExit(f"no values of row {row}")
    worst = max(entries, key=lambda entry: float(entry["value"]))
    return worst["where"].replace(" ", "_"), worst["where"]


def plot_constellation(points_path, evm_text, where, out):
    """Received pi/4-QPSK symbols of the model after the receive filter and the gain fit."""
    points = np.loadtxt(points_path)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 256:
        raise SystemExit(f"{points_path}: expected at least 256 symbol points")
    ideal = np.exp(1j * math.pi / 4 * np.arange(8))
    figure, axis = plt.subplots(figsize=(3.4, 3.4), dpi=100)
    axis.plot(points[:, 0], points[:, 1], ".", markersize=3, color="tab:blue")
    axis.plot(ideal.real, ideal.imag, "+", markersize=10, color="tab:red")
    axis.set_aspect("equal")
    axis.set_xlim(-1.4, 1.4)
    axis.set_ylim(-1.4, 1.4)
    axis.set_xlabel("I")
    axis.set_ylabel("Q")
    axis.set_title(f"pi/4-QPSK, model, {where}, {evm_text}", fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"evm bench, {where} (signoff run signoff/iqmod.toml)", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def evm_figure(run):
    with open(os.path.join(run, "command.log")) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == "evm_pct" and words[1] == "=":
                return f"EVM {float(words[2]):.2f}%"
    raise SystemExit(f"{run}: no evm_pct in command.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/iqmod/spec", help="spec folder of the sign-off run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    print("datasheet_plots: spectrum at tt")
    plot_spectrum(os.path.join(args.runs, "ssb", "tt"), os.path.join(args.out, "spectrum_tt.png"))
    print("datasheet_plots: image rejection and sideband over corners and samples")
    plot_corners(os.path.join(args.runs, "values.csv"), os.path.join(args.out, "corners.png"))
    folder, where = worst_sample(os.path.join(args.runs, "values.csv"))
    print(f"datasheet_plots: EVM constellation of the worst sample, {where}")
    run = os.path.join(args.runs, "evm", folder)
    plot_constellation(os.path.join(run, "constellation.txt"), evm_figure(run), where,
                       os.path.join(args.out, "constellation.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
