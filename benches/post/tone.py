#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# started as a script from the project root, which is then not on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from measure import timing
from measure.sampling import sample
from measure.spectrum import harmonics_dbc, power_spectrum, sfdr_db, sndr_db
from measure.waveform import read_wrdata, run_file


def held_samples():
    time, (out,) = read_wrdata(run_file("tone.dat"), 1)
    instants = [timing.read_instant(n) for n in timing.TONE_EDGES]
    return sample(time, out, instants)[timing.TONE_SKIP:]


def figures(samples):
    values = {
        "sfdr_db": sfdr_db(samples, timing.TONE_BIN),
        "sndr_db": sndr_db(samples, timing.TONE_BIN),
    }
    for order, level in harmonics_dbc(samples, timing.TONE_BIN,
                                      timing.HARMONICS).items():
        values[f"hd{order}_dbc"] = level
    return values


def plot(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = power_spectrum(samples)
    level = 10 * (np.log10(np.maximum(power, 1e-30))
                  - np.log10(power[timing.TONE_BIN]))
    frequency = np.arange(power.size) / (samples.size * timing.PERIOD) / 1e3

    figure, (held, spectrum) = plt.subplots(1, 2, figsize=(7, 3.5), dpi=100)
    held.plot(np.arange(samples.size), samples, ".", markersize=4)
    held.set_xlabel("sample")
    held.set_ylabel("held output (V)")
    spectrum.vlines(frequency[1:], -160, level[1:], linewidth=1.5)
    spectrum.set_ylim(-160, 5)
    spectrum.set_xlabel("frequency (kHz)")
    spectrum.set_ylabel("level (dBc)")
    for axes in (held, spectrum):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(
        description="SFDR, SNDR and harmonics of the tone bench")
    parser.add_argument("--plot", metavar="FILE.png",
                        help="draw the held samples and the spectrum")
    arguments = parser.parse_args()

    try:
        samples = held_samples()
        values = figures(samples)
    except ValueError as error:
        sys.exit(f"tone: {error}")

    if arguments.plot:
        plot(samples, arguments.plot)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
