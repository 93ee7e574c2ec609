#!/usr/bin/env python3
import re

from common import HEIGHT, ROOT, WIDTH, arguments, pyplot, save

TABLE = "runs/cnm.md"
PICTURE = "doc/cnm.png"
CORNERS = {"ss_hot": "tab:red", "ff_cold": "tab:blue"}
DRAWN_FF = 98


def rows():
    # | C_NM each | corner | C at x, 1 MHz | C at x, 10 MHz | hold margin | settling error |
    table = {}
    for line in (ROOT / TABLE).read_text().splitlines():
        match = re.match(r"^\|\s*([0-9.]+) fF\s*\|\s*(\w+)\s*\|" + r"\s*([-0-9.]+)\s*\|" * 4 + r"\s*$", line)
        if match:
            size, corner, *values = match.groups()
            table.setdefault(corner, []).append((float(size), *map(float, values)))
    if set(table) != set(CORNERS) or any(len(points) < 2 for points in table.values()):
        raise SystemExit(f"{TABLE}: expected rows at {', '.join(CORNERS)}, found {sorted(table)}")
    return table


def draw(table):
    plt = pyplot()
    figure, (capacitance, margin, settling) = plt.subplots(1, 3, figsize=(WIDTH, HEIGHT))
    for corner, colour in CORNERS.items():
        size, low, high, phase, error = zip(*sorted(table[corner]))
        capacitance.plot(size, low, "o-", color=colour, markersize=4, linewidth=1.2, label=f"{corner}, 1 MHz")
        capacitance.plot(size, high, "o", color=colour, markersize=6, fillstyle="none", label=f"{corner}, 10 MHz")
        margin.plot(size, phase, "o-", color=colour, markersize=4, linewidth=1.2, label=corner)
        settling.plot(size, error, "o-", color=colour, markersize=4, linewidth=1.2, label=corner)

    capacitance.axhline(0, color="black", linewidth=0.6)
    capacitance.set_ylabel("capacitance at x (fF)")
    margin.axhline(55, color="tab:gray", linewidth=0.8, linestyle="--", label="limit, 55 deg")
    margin.set_ylabel("hold phase margin (deg)")
    settling.axhline(0.5, color="tab:gray", linewidth=0.8, linestyle="--", label="limit, 0.5 mV")
    settling.set_yscale("log")
    settling.set_ylabel("settling error at 180 ns (mV)")
    for axes in (capacitance, margin, settling):
        axes.axvline(DRAWN_FF, color="tab:green", linewidth=0.8, linestyle=":",
                     label=f"drawn, {DRAWN_FF} fF" if axes is margin else None)
        axes.set_xlabel("C_NM each (fF)")
        axes.grid(alpha=0.3)
        axes.legend(loc="best")
    save(figure, PICTURE)


def main():
    arguments("C_NM sweep from the recorded table, no simulation")
    draw(rows())


if __name__ == "__main__":
    main()
