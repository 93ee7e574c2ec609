#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import BUILD, CONFIG, main, parallel, write  # noqa: E402


def track_step():
    margin, step = parallel([(CONFIG, "loop_track", "ss_hot", "track"), (CONFIG, "track_step", "ss_hot", "track")])
    if isinstance(margin, Exception) or isinstance(step, Exception):
        write("track_step", [f"failed: {margin if isinstance(margin, Exception) else step}"])
        return
    # the margins of each level stand in the log, also when the resistance check withholds pm_deg
    log = (BUILD / "out" / "track.loop_track.ss_hot" / "spec" / "loop_track" / "ss_hot" / "run.log").read_text()
    margins = [float(found) for found in re.findall(r"margin ([-0-9.e+]+) deg", log)]
    if not margins:
        write("track_step", ["failed: loop_track printed no margin"])
        return
    pm = min(margins)
    zeta = damping(pm)
    predicted = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0
    rows = ["| corner | loop_track margin (deg) | damping from margin | predicted overshoot (%) | measured overshoot (%) |",
            "|---|---|---|---|---|",
            f"| ss_hot | {pm:.1f} | {zeta:.2f} | {predicted:.1f} | {step['overshoot_pct']:.1f} |",
            "",
            "The prediction takes the loop as second order with the worst margin that loop_track logged."]
    write("track_step", rows)


def damping(pm):
    # second-order loop: pm = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2))
    low, high = 0.01, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        value = math.degrees(math.atan(2 * middle / math.sqrt(math.sqrt(1 + 4 * middle ** 4) - 2 * middle ** 2)))
        low, high = (middle, high) if value < pm else (low, middle)
    return (low + high) / 2


if __name__ == "__main__":
    main("overshoot of the step in track against the track loop's margin", track_step)
