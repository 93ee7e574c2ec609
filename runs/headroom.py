#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "runs" / "headroom.sp"
RUN = ROOT / "build" / "signoff" / "runs.sim.headroom" / "spec" / "headroom"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low"]
LEAVES = {"xbias": "bias_network", "xin": "input_stage", "xout": "output_stage"}
MARGIN = 0.050

# the minimum-current comparator of the output pfet rests in triode or off by design
COMPARATOR = {"xout.xmps", "xout.xmmin", "xout.xminvp", "xout.xminvn", "xout.xmx"}

# the pass pair of the pcas low-pass carries no dc current and rests at vds = 0 by design
PASS = {"xbias.xmpc_lp1", "xbias.xmpc_lp2"}

# design currents in uA, the tolerance of each, and the devices that carry them
BRANCHES = [
    ("tail", 70, 0.10, ["xin.xmtail"]),
    ("folding sources", 80, 0.10, ["xin.xmf1", "xin.xmf2"]),
    ("summing branches", 45, 0.10, ["xout.xmc1", "xout.xmc2"]),
    ("bias branches", 10, 0.10, ["xbias.xmsink_p", "xbias.xmsink_pc", "xbias.xmsink_lp", "xbias.xmsrc_lp",
                                 "xbias.xmsrc_nc", "xbias.xmn_r"]),
    ("output quiescent", 140, 0.30, ["xout.xmn"]),
]

HEADER = """headroom: op-amp operating point as a follower at 0.9 V with the hold load
.include cells/opamp.spice
vsup vdd 0 {vdd}
vcm vcm 0 0.9
iref_src 0 iref 10u
rref iref 0 10meg
xamp out vcm out iref vdd 0 opamp
cload out 0 2p
.control
op
"""


def transistors():
    found = []
    for instance, cell in LEAVES.items():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            match = re.match(r"^(x\S+)\s.*\ssky130_fd_pr__([np]fet_01v8)\s", line)
            if match:
                found.append((f"{instance}.{match.group(1)}", match.group(2)))
    if not found:
        sys.exit("headroom: no transistor found in the op-amp leaves")
    return found


def write_deck(devices):
    lines = [HEADER]
    for name, model in devices:
        vector = f"@m.xamp.{name}.msky130_fd_pr__{model}"
        lines.append(f"echo device {name} $&{vector}[id] $&{vector}[vds] $&{vector}[vdsat]\n")
    lines.append('echo "headroom_done = 1"\n.endc\n.end\n')
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text("".join(lines))


def simulate(corner):
    result = subprocess.run(["signoff", "sim", "runs/runs.toml", "headroom", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    log = RUN / corner / "run.log"
    if result.returncode != 0 or not log.exists():
        sys.exit(f"headroom: the run at {corner} failed\n{result.stdout}{result.stderr}")
    values = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "device":
            values[fields[1]] = tuple(abs(float(field)) for field in fields[2:])
    return values


def report(corner, devices, values):
    missing = [name for name, _ in devices if name not in values]
    if missing:
        sys.exit(f"headroom: no operating point for {', '.join(missing)} at {corner}")
    rows, misses = [], 0
    for name, _ in devices:
        current, vds, vdsat = values[name]
        margin = vds - vdsat
        if name in COMPARATOR:
            verdict = "comparator"
        elif name in PASS:
            verdict = "pass pair"
        elif margin >= MARGIN:
            verdict = "ok"
        else:
            verdict = "MISS"
            misses += 1
        rows.append(f"| {name} | {current * 1e6:.2f} | {vds * 1e3:.0f} | {vdsat * 1e3:.0f} | {margin * 1e3:.0f} | {verdict} |")
    for label, design, tolerance, names in BRANCHES:
        for name in names:
            current = values[name][0] * 1e6
            error = current / design - 1
            verdict = "ok" if abs(error) <= tolerance else "MISS"
            misses += verdict == "MISS"
            rows.append(f"| {label}: {name} | {current:.2f} | design {design} uA | | {error * 100:+.0f} % | {verdict} |")
    return rows, misses


def main():
    parser = argparse.ArgumentParser(description="op-amp headroom at the corners")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()

    devices = transistors()
    write_deck(devices)
    text = ["Written by runs/headroom.py (make run-headroom) from operating points of the op-amp schematic",
            "as a follower at 0.9 V with a 2 pF load. The comparator devices rest in triode or off by design,",
            "and the pass pair of the pcas low-pass carries no current.",
            "",
            "| device | id (uA) | vds (mV) | vdsat (mV) | margin (mV) | verdict |",
            "|---|---|---|---|---|---|"]
    total = 0
    for corner in arguments.corner or CORNERS:
        rows, misses = report(corner, devices, simulate(corner))
        total += misses
        text.append(f"| **{corner}** | | | | | {misses} misses |")
        text += rows
    text.append("")
    text.append(f"misses: {total}")
    output = "\n".join(text) + "\n"
    if arguments.output:
        arguments.output.write_text(output)
    print(output, end="")
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main()
