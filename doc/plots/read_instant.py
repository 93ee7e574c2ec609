#!/usr/bin/env python3
import numpy as np

from common import HEIGHT, ROOT, WIDTH, arguments, command, existing, pyplot, save, simulate
from measure import timing
from measure.sampling import sample
from measure.spectrum import harmonics_dbc, sfdr_db, sndr_db
from measure.waveform import read_wrdata

CONFIG = "signoff/rietrackhold.toml"
NAME = "read_instant"
CORNER = "ss_hot"
PICTURE = "doc/read_instant.png"
RECORD = "runs/read_instant.md"

# hold falls from 245.0 to 245.3 ns after its edge (benches/fixture/clocks.spice),
# so 245 ns is the last read instant that still lies in hold
DELAYS_NS = list(range(170, 241, 10)) + [245]


def figures(time, out, delay):
    instants = [timing.edge(n) + delay * 1e-9 for n in timing.TONE_EDGES]
    samples = sample(time, out, instants)[timing.TONE_SKIP:]
    harmonics = harmonics_dbc(samples, timing.TONE_BIN, (2, 3))
    return {"sfdr": sfdr_db(samples, timing.TONE_BIN), "sndr": sndr_db(samples, timing.TONE_BIN),
            "hd2": harmonics[2], "hd3": harmonics[3]}


def record(rows):
    line = " ".join(command(CONFIG, "tone", [CORNER], NAME))
    lines = [f"Written by doc/plots/read_instant.py from one tone run at {CORNER}, with every leaf "
             "extracted from its layout (C only):", "",
             f"    {line}", "",
             "The run's tone.dat is sampled again at each read instant after the hold edges, and "
             "the spectrum is taken as the tone bench takes it (64 points, tone in bin 15, the first two samples dropped). "
             f"The bench itself reads at {timing.READ_DELAY * 1e9:.0f} ns.", "",
             "| read instant (ns) | SFDR (dB) | SNDR (dB) | HD2 (dBc) | HD3 (dBc) |",
             "|---|---|---|---|---|"]
    for delay, values in rows:
        lines.append(f"| {delay} | {values['sfdr']:.1f} | {values['sndr']:.1f} | "
                     f"{values['hd2']:.1f} | {values['hd3']:.1f} |")
    lines += ["", "The hold phase starts to fall 245.0 ns after its edge and is low 0.3 ns later, "
              "so 245 ns is the last read instant that lies in hold."]
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def draw(rows):
    plt = pyplot()
    delays = np.array([delay for delay, _ in rows])
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for key, label, style in (("sfdr", "SFDR", "o-"), ("sndr", "SNDR", "s--")):
        axes.plot(delays, [values[key] for _, values in rows], style, markersize=4, linewidth=1.2, label=label)
    axes.axvline(timing.SETTLE_DELAY * 1e9, color="tab:gray", linewidth=0.8, linestyle=":",
                 label=f"settling instant, {timing.SETTLE_DELAY * 1e9:.0f} ns")
    axes.axvline(timing.READ_DELAY * 1e9, color="tab:gray", linewidth=0.8, linestyle="--",
                 label=f"tone bench read, {timing.READ_DELAY * 1e9:.0f} ns")
    axes.set_xlabel("read instant after the hold edge (ns)")
    axes.set_ylabel("dB")
    axes.set_xticks(delays)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, PICTURE)


def main():
    options = arguments("SFDR of the tone run at ss_hot against the instant at which the held value is read")
    if not options.draw_only:
        simulate(CONFIG, "tone", [CORNER], NAME)

    folder = existing(NAME, "tone", CORNER)
    time, (out,) = read_wrdata(folder / "tone.dat", 1)
    rows = [(delay, figures(time, out, delay)) for delay in DELAYS_NS]
    record(rows)
    draw(rows)


if __name__ == "__main__":
    main()
