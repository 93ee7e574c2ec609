#!/usr/bin/env python3
import re

import numpy as np

from common import HEIGHT, WIDTH, arguments, existing, pyplot, save, simulate
from measure.waveform import read_wrdata

CONFIG = "runs/extracted.toml"
BENCH = "plot_loop_hold"
NAME = "loop_hold"
CORNERS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}
PICTURE = "doc/loop_hold.png"
TOLERANCE_DEG = 0.1


def crossover(frequency, gain_db, phase):
    # linear in frequency between the two points around 0 dB, as ngspice's meas when does
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0 or below[0] == 0:
        raise SystemExit("the loop gain does not cross 0 dB inside the sweep")
    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    at = frequency[k - 1] + share * (frequency[k] - frequency[k - 1])
    return at, 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])


def printed_margin(folder):
    found = re.search(r"^pm_deg = ([-+0-9.eE]+)", (folder / "run.log").read_text(errors="replace"), re.M)
    if not found:
        raise SystemExit(f"{folder}/run.log holds no pm_deg")
    return float(found.group(1))


def draw(curves):
    plt = pyplot()
    from matplotlib import ticker

    figure, (gain, phase) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharex=True)
    for corner, (frequency, gain_db, loop_phase, at, margin) in curves.items():
        colour = CORNERS[corner]
        gain.semilogx(frequency, gain_db, color=colour, linewidth=1.2,
                      label=f"{corner}: {at / 1e6:.2f} MHz, {margin:.1f} deg")
        phase.semilogx(frequency, loop_phase, color=colour, linewidth=1.2)
        gain.plot(at, 0, "o", color=colour, markersize=4)
        phase.plot(at, margin - 180, "o", color=colour, markersize=4)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.yaxis.set_major_locator(ticker.MultipleLocator(45))
    for axes in (gain, phase):
        axes.set_xlabel("frequency (Hz)")
        axes.grid(alpha=0.3)
    gain.legend(title="crossover, phase margin", loc="lower left", title_fontsize=7)
    save(figure, PICTURE)


def main():
    options = arguments("hold loop gain and phase at out = 0.9 V, leaves extracted, four corners")
    if not options.draw_only:
        simulate(CONFIG, BENCH, list(CORNERS), NAME)

    curves, disagreeing = {}, []
    for corner in CORNERS:
        folder = existing(NAME, BENCH, corner)
        frequency, (gain_db, loop_phase) = read_wrdata(folder / "loop_hold.dat", 2)
        at, margin = crossover(frequency, gain_db, loop_phase)
        printed = printed_margin(folder)
        verdict = "agrees" if abs(margin - printed) <= TOLERANCE_DEG else "DISAGREES"
        if verdict != "agrees":
            disagreeing.append(corner)
        print(f"{corner}: crossover {at / 1e6:.3f} MHz, margin {margin:.2f} deg from the curve, "
              f"pm_deg = {printed:.2f} from the deck, {verdict}")
        curves[corner] = (frequency, gain_db, loop_phase, at, margin)
    draw(curves)
    if disagreeing:
        raise SystemExit(f"margin from the curve and pm_deg differ at {', '.join(disagreeing)}")


if __name__ == "__main__":
    main()
