#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# started as a script from the project root, which is then not on the path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.netlist import is_thick, read_devices
from measure.raw import read_raw
from measure.stress import device_peaks, worst
from measure.waveform import run_file

# the leaves as benches/fixture/leaves.spice places them, vss on ground
LEAVES = {
    "xinput": ("bootstrap_switch", {"vin": "vin", "bottom": "bottom", "track": "track", "vdd": "vdd", "vss": "0"}),
    "xsample": ("sampling_network", {"bottom": "bottom", "x": "x", "out": "out", "vcm": "vcm",
                                     "track_early": "track_early", "hold": "hold", "vdd": "vdd", "vss": "0"}),
}

# the sampling network's own devices, less the capacitor arrays, drive the reset switch
NOT_RESET = ("xsample.xflip.", "xsample.xcsample", "xsample.xcdecouple")

# of the capacitors, only the boost capacitors are judged: the others hold a node against a
# rail or a delay, and a MIM is not the thin gate oxide that the limit protects
BOOST = ("xcboost", "xcreset_boost")


def group(name, kind):
    if kind == "cap" and not name.rsplit(".", 1)[-1].startswith(BOOST):
        return None
    if name.startswith("xinput."):
        return "input"
    if name.startswith("xsample.xflip."):
        return "flip"
    if name.startswith("xsample.") and not name.startswith(NOT_RESET):
        return "reset"
    return None


def key(name):
    # an extracted leaf is flat, so xflip.gate is read back as xflip_gate
    return name.replace(".", "_")


def main():
    parser = argparse.ArgumentParser(description="terminal-pair voltages of the switches and their drivers")
    parser.add_argument("--from", dest="start", type=float, required=True, metavar="SECONDS",
                        help="start of the judged part of the record")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cells' netlists")
    arguments = parser.parse_args()

    try:
        names, columns = read_raw(run_file("stress.raw"))
        time = columns[0]
        window = time >= arguments.start
        if window.sum() < 2:
            raise ValueError(f"the record ends before {arguments.start} s")
        nets = {}
        for name, values in zip(names[1:], columns[1:]):
            if not (name.startswith("v(") and name.endswith(")")):
                raise ValueError(f"saved vector {name} is not a node voltage")
            net = key(name[2:-1])
            if net in nets:
                raise ValueError(f"two saved vectors read as {net}")
            nets[net] = values[window]

        cells = sorted(Path(arguments.cells).glob("*.spice"))
        devices = []
        for instance, (cell, connections) in LEAVES.items():
            devices += read_devices(cells, cell, instance, connections)
        judged = [(name, kind, {terminal: key(net) for terminal, net in terminals.items()})
                  for name, kind, model, terminals in devices if group(name, kind)]
        thick = {name for name, _, model, _ in devices if is_thick(model)}
        table = device_peaks(judged, nets, int(window.sum()))
    except ValueError as error:
        sys.exit(f"stress: {error}")

    # thin-oxide devices against the 1.9 V limit, each switch apart; thick ones together
    groups = {"input": [], "flip": [], "reset": []}
    for row in table:
        if row[0] not in thick:
            groups[group(row[0], row[1])].append(row)
    for name, rows in groups.items():
        if not rows:
            sys.exit(f"stress: no thin-oxide device of the {name} switch")
    thick_rows = [row for row in table if row[0] in thick]

    lines = ["| switch | device | pair | peak (V) |", "|---|---|---|---|"]
    for name, rows in list(groups.items()) + [("thick oxide", thick_rows)]:
        for device, _, pairs in sorted(rows, key=lambda row: -max(row[2].values()))[:5]:
            pair = max(pairs, key=pairs.get)
            lines.append(f"| {name} | {device} | {pair} | {pairs[pair]:.4f} |")
    run_file("stress.md").write_text("\n".join(lines) + "\n")

    # to 0.1 mV: a boost capacitor precharged to vdd reads some tens of microvolts above it
    # in the transient, which lies inside the solver's tolerance
    print(f"stress_v = {max(worst(rows)[2] for rows in groups.values()):.4f}")
    for name, rows in groups.items():
        print(f"stress_{name}_v = {worst(rows)[2]:.4f}")
    if thick_rows:
        print(f"stress_thick_v = {worst(thick_rows)[2]:.4f}")


if __name__ == "__main__":
    main()
