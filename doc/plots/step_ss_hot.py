#!/usr/bin/env python3
import numpy as np

from common import HEIGHT, WIDTH, arguments, existing, post, pyplot, save, simulate
from measure import timing
from measure.settling import STEPS, final_value
from measure.waveform import read_wrdata

CONFIG = "signoff/rietrackhold.toml"
NAME = "step_ss_hot"
CORNER = "ss_hot"
PICTURE = "doc/step_ss_hot.png"


def errors_mv(time, out, edge, long_edge):
    # the final value is read near the end of the long hold that follows, as the post script does
    final = final_value(time, out, long_edge)
    inside = (time >= edge) & (time <= edge + timing.READ_DELAY)
    return (time[inside] - edge) * 1e9, (out[inside] - final) * 1e3


def draw(folder):
    plt = pyplot()
    from matplotlib import ticker

    time, (out,) = read_wrdata(folder / "step.dat", 1)
    band = timing.SETTLE_BAND * 1e3
    instant = timing.SETTLE_DELAY * 1e9

    figure, panels = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharey=True)
    for axes, (direction, edges) in zip(panels, STEPS.items()):
        since, error = errors_mv(time, out, *edges)
        at_instant = np.interp(instant, since, error)
        axes.plot(since, error, linewidth=1.2, label=f"{direction}, {at_instant:+.3f} mV at {instant:.0f} ns")
        axes.axhspan(-band, band, color="tab:green", alpha=0.2, linewidth=0, label=f"\u00b1{band:g} mV")
        axes.axvline(instant, color="tab:red", linewidth=0.8, linestyle="--", label=f"{instant:.0f} ns")
        axes.set_yscale("symlog", linthresh=1, linscale=1.5)
        axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axes.set_xlim(0, timing.READ_DELAY * 1e9)
        axes.set_xlabel("time after the hold edge (ns)")
        axes.grid(alpha=0.3, which="both")
        axes.legend(loc="lower right" if direction == "up" else "upper right")
    panels[0].set_ylabel("out minus final value (mV)\nlinear within \u00b11 mV")
    save(figure, PICTURE)


def main():
    options = arguments("full-scale step at ss_hot, error from the final value after each edge")
    if not options.draw_only:
        simulate(CONFIG, "step", [CORNER], NAME)

    folder = existing(NAME, "step", CORNER)
    print(post("benches/post/step.py", folder), end="")
    draw(folder)


if __name__ == "__main__":
    main()
