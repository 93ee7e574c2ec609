#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# started as a script from the project root, which is then not on the path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.netlist import is_thick, read_devices
from measure.raw import read_raw
from measure.stress import GROUND, device_junctions, device_peaks, worst, worst_junction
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


def judged_devices(folder):
    """[(device, kind, model, {terminal: net})] of every judged device, nets as the deck names them."""
    cells = sorted(Path(folder).glob("*.spice"))
    devices = []
    for instance, (cell, connections) in LEAVES.items():
        devices += read_devices(cells, cell, instance, connections)
    return [device for device in devices if device[1] != "res" and group(device[0], device[1])]


def needed_nets(devices):
    return sorted({net for _, _, _, terminals in devices for net in terminals.values() if net not in GROUND})


def judge(devices, nets, time, window):
    """Oxide and junction figures over one window of the record, and the lines of its tables."""
    length = int(window.sum())
    if length < 2:
        raise ValueError("a judged window holds fewer than two points")
    cut = {net: values[window] for net, values in nets.items()}
    judged = [(name, kind, {terminal: key(net) for terminal, net in terminals.items()})
              for name, kind, model, terminals in devices]
    thick = {name for name, _, model, _ in devices if is_thick(model)}
    table = device_peaks(judged, cut, length)
    junctions = device_junctions(judged, cut, length)

    # thin-oxide devices against the 1.9 V limit, each switch apart; thick ones together
    groups = {"input": [], "flip": [], "reset": []}
    for row in table:
        if row[0] not in thick:
            groups[group(row[0], row[1])].append(row)
    for name, rows in groups.items():
        if not rows:
            raise ValueError(f"no thin-oxide device of the {name} switch")
    thick_rows = [row for row in table if row[0] in thick]

    # junctions of every MOS device, thin and thick
    junction_groups = {name: [] for name in groups}
    for row in junctions:
        junction_groups[group(row[0], row[1])].append(row)

    lines = ["| switch | device | pair | peak (V) |", "|---|---|---|---|"]
    for name, rows in list(groups.items()) + [("thick oxide", thick_rows)]:
        for device, _, pairs in sorted(rows, key=lambda row: -max(row[2].values()))[:5]:
            pair = max(pairs, key=pairs.get)
            lines.append(f"| {name} | {device} | {pair} | {pairs[pair]:.4f} |")
    lines += ["", "| switch | device | junction | forward bias (V) | time (ns) |", "|---|---|---|---|---|"]
    for row in sorted(junctions, key=lambda row: -worst_junction([row])[2])[:5]:
        device, junction, volts, index = worst_junction([row])
        lines.append(f"| {group(row[0], row[1])} | {device} | {junction} | {volts:.4f} | {time[window][index] * 1e9:.2f} |")

    figures = {"stress": max(worst(rows)[2] for rows in groups.values())}
    for name, rows in groups.items():
        figures[f"stress_{name}"] = worst(rows)[2]
    if thick_rows:
        figures["stress_thick"] = worst(thick_rows)[2]
    figures["junction"] = worst_junction(junctions)[2]
    for name, rows in junction_groups.items():
        figures[f"junction_{name}"] = worst_junction(rows)[2]
    return figures, lines


def save_card(nets):
    lines = ["* written by python3 benches/post/stress.py --nets: every node that the stress and junction figures read"]
    row = ".save"
    for net in nets:
        if len(row) + len(net) > 96:
            lines.append(row)
            row = "+"
        row += f" v({net})"
    return "\n".join(lines + [row]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="terminal-pair voltages and junction bias of the switches and their drivers")
    parser.add_argument("--from", dest="start", type=float, metavar="SECONDS",
                        help="start of the judged part of the record")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cells' netlists")
    parser.add_argument("--nets", metavar="FILE",
                        help="write a .save card of the node voltages that the figures read, and stop")
    arguments = parser.parse_args()
    if arguments.nets is None and arguments.start is None:
        parser.error("--from is required")

    try:
        devices = judged_devices(arguments.cells)
        if arguments.nets is not None:
            Path(arguments.nets).write_text(save_card(needed_nets(devices)))
            return

        names, columns = read_raw(run_file("stress.raw"))
        time = columns[0]
        nets = {}
        for name, values in zip(names[1:], columns[1:]):
            if not (name.startswith("v(") and name.endswith(")")):
                raise ValueError(f"saved vector {name} is not a node voltage")
            net = key(name[2:-1])
            if net in nets:
                raise ValueError(f"two saved vectors read as {net}")
            nets[net] = values

        window = time >= arguments.start
        if window.sum() < 2:
            raise ValueError(f"the record ends before {arguments.start} s")
        figures, lines = judge(devices, nets, time, window)
    except ValueError as error:
        sys.exit(f"stress: {error}")
    run_file("stress.md").write_text("\n".join(lines) + "\n")

    # to 0.1 mV: a boost capacitor precharged to vdd reads some tens of microvolts above it
    # in the transient, which lies inside the solver's tolerance
    for name, volts in figures.items():
        print(f"{name}_v = {volts:.4f}")


if __name__ == "__main__":
    main()
