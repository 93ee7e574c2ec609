#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import ROOT, RunFailed, main, write  # noqa: E402

SOURCE = "Magic's extraction of the drawn track-and-hold"


def wiring():
    # extracted capacitance of the drawn track-and-hold against the layout budgets
    result = subprocess.run(["signoff", "extract", "signoff/trackhold.toml", "trackhold"], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / "trackhold.spice"
    if result.returncode != 0 or not netlist.exists():
        raise RunFailed(f"extraction failed: {(result.stdout + result.stderr).strip()[-300:]}")
    pairs = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            pairs[tuple(sorted(words[1:3]))] = pairs.get(tuple(sorted(words[1:3])), 0.0) + float(words[3]) * 1e15
    if not pairs:
        raise RunFailed("the extracted netlist holds no capacitor")

    def between(first, second):
        return pairs.get(tuple(sorted((first, second))), 0.0)

    def total(net):
        return sum(value for ends, value in pairs.items() if net in ends)

    rows = ["| net | to | extracted (fF) | budget (fF) | verdict |", "|---|---|---|---|---|"]
    for phase in ("track", "track_early", "hold"):
        found = between("x", phase)
        rows.append(f"| x | {phase} | {found:.3f} | 3 | {'met' if found <= 3 else 'MISSED'} |")
    budgets = {"x": 60, "fold_a": 20, "fold_b": 20, "xout_gp": 20, "xout_gn": 20, "xin_d1": 20, "xin_d2": 20}
    for net, budget in budgets.items():
        found = total(net)
        rows.append(f"| {net} | all wiring | {found:.1f} | {budget} | {'met' if found <= budget else 'MISSED'} |")
    rows += ["", "The largest parts of the wiring on x:", "",
             "| other end | extracted (fF) |", "|---|---|"]
    for ends, value in sorted(((ends, value) for ends, value in pairs.items() if "x" in ends), key=lambda item: -item[1])[:8]:
        rows.append(f"| {ends[0] if ends[1] == 'x' else ends[1]} | {value:.2f} |")
    rows += ["", "From Magic's C-only extraction of the drawn whole track-and-hold (signoff extract), flat net names."]
    write("wiring", rows, SOURCE)


if __name__ == "__main__":
    main("extracted wiring capacitance of the drawn track-and-hold against its budgets", wiring)
