#!/usr/bin/env python3
import re

import numpy as np

from common import HEIGHT, WIDTH, arguments, existing, pyplot, save, simulate
from measure.waveform import read_wrdata

CONFIG = "runs/extracted.toml"
BENCH = "supply"
NAME = "supply"
CORNERS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}
LEVELS = ("0.4", "0.9", "1.4")
PICTURE = "doc/supply.png"
TOLERANCE_DB = 0.05


def printed(folder, name):
    found = re.search(rf"^{name} = ([-+0-9.eE]+)", (folder / "run.log").read_text(errors="replace"), re.M)
    if not found:
        raise SystemExit(f"{folder}/run.log holds no {name}")
    return float(found.group(1))


def worst_curve(folder):
    # the lowest rejection of the three output levels at each frequency
    curves = [(frequency, values[0]) for frequency, values in
              (read_wrdata(folder / f"supply_{level}", 1) for level in LEVELS)]
    frequency = curves[0][0]
    for other, _ in curves[1:]:
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise SystemExit(f"{folder}: the three levels were swept at different frequencies")
    return frequency, np.min([values for _, values in curves], axis=0)


def at(frequency, values, where):
    return float(np.interp(np.log10(where), np.log10(frequency), values))


def draw(curves):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, (frequency, rejection) in curves.items():
        shown = (frequency >= 9e3) & (frequency <= 1.2e7)
        axes.semilogx(frequency[shown], rejection[shown], color=CORNERS[corner], linewidth=1.2,
                      label=f"{corner}: {at(frequency, rejection, 1e5):.1f} dB at 100 kHz")
    axes.set_xlabel("ripple frequency on vdd (Hz)")
    axes.set_ylabel("supply rejection, vdd to out (dB)")
    axes.set_xlim(1e4, 1e7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left")
    save(figure, PICTURE)


def main():
    options = arguments("output-referred supply rejection in hold, leaves extracted, four corners")
    if not options.draw_only:
        simulate(CONFIG, BENCH, list(CORNERS), NAME)

    curves, disagreeing = {}, []
    for corner in CORNERS:
        folder = existing(NAME, BENCH, corner)
        frequency, rejection = worst_curve(folder)
        line = []
        for name, where in (("psrr_10k_db", 1e4), ("psrr_100k_db", 1e5), ("psrr_1meg_db", 1e6), ("psrr_10meg_db", 1e7)):
            from_curve, from_deck = at(frequency, rejection, where), printed(folder, name)
            if abs(from_curve - from_deck) > TOLERANCE_DB:
                disagreeing.append(f"{corner} {name}")
            line.append(f"{from_curve:.2f} dB at {where:g} Hz")
        print(f"{corner}: " + ", ".join(line))
        curves[corner] = (frequency, rejection)
    draw(curves)
    if disagreeing:
        raise SystemExit("curve and deck differ: " + ", ".join(disagreeing))


if __name__ == "__main__":
    main()
