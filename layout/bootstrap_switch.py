import math
import os
import sys

import klayout.db as db

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import magic
from common import Drawing, body_exit, boxes, mos_exits, read_schematic, snap

CELL = "bootstrap_switch"
SCHEMATIC = f"cells/{CELL}.spice"
OUTPUT = f"build/gds/{CELL}.gds"
ABSTRACT = f"build/lef/{CELL}.lef"
WORK = f"build/layout/{CELL}"

# port tracks run the full width at the bottom of the channel, so a parent can continue them
PORTS = ["vss", "vdd", "track", "vin", "bottom"]

FINGERS = {"xmain": 16}
# thick-oxide fingers at most this wide, so that the rows keep a common height
THICK_FINGER = 5.0

# the phase logic sits above the channel at the left and the switch, boost and pull-down
# devices below it at the right, so that the short stubs of the phase logic never meet
# the stubs that come up from below
LOGIC = [
    "xinvertn", "xinvertp",
    "xdelay1pb", "xdelay1pa", "xdelay1na", "xdelay1nb", "xsharp1n", "xsharp1p",
    "xdelay2pb", "xdelay2pa", "xdelay2na", "xdelay2nb", "xsharp2n", "xsharp2p",
    "xdelay3pb", "xdelay3pa", "xdelay3na", "xdelay3nb", "xsharp3n", "xsharp3p",
    "xsharp4n", "xsharp4p",
]
# the thin-oxide devices end the switch row, clear of the thick devices' oxide markers
SWITCH = [
    "xpark1", "xpark2", "xpull1", "xpull2",
    "xboostupa", "xboostupb", "xboostdn", "xbottom", "xbottomhold",
    "xboosthold", "xbleed", "xcascode", "xcharge", "xboost", "xfollow", "xmain", "xseries",
]
# delay capacitor over the phase logic, the boost capacitors right-aligned over the switch
CAPACITORS_LEFT = ["xcdelay3", "xccascode"]
CAPACITORS_RIGHT = ["xcboost2", "xcboost"]

# the high-voltage n-wells keep 2 um to every other n-well, of any net
GAP = 2.1
SPACE = 0.5
TRACK = 0.4
STUB = 0.2
# the signal path carries the sampling current, so its tracks are wide
WIDE = {"vin": 1.5, "source": 1.5, "bottom": 1.5}
# boosted and boost nets next to the ports, so that their stubs stay short
EARLY = ["gate", "boost_top", "boost_bottom", "source"]
# phase nets that reach the switch devices, just under the nets of the logic alone
SHARED = ["track_b", "delay1", "track_dd", "track_ddd", "discharge"]

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m3_label": (70, 5), "m3_pin": (70, 16),
}


def generator_of(name, model, parameters):
    kind = model.replace("sky130_fd_pr__", "")
    if kind in ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        fingers = FINGERS.get(name, 1)
        if "g5v0d10v5" in kind:
            fingers = math.ceil(float(parameters["w"]) / THICK_FINGER)
        return model, {
            "w": round(float(parameters["w"]) / fingers, 4), "l": parameters["l"],
            "nf": fingers, "m": 1, "guard": 1, "topc": 1, "botc": 0, "viagb": 100}
    if kind == "cap_mim_m3_1":
        return model, {"w": parameters["w"], "l": parameters["l"]}
    if kind == "res_high_po_5p73":
        return model, {"l": parameters["l"], "viagb": 100}
    raise ValueError(f"no generator for {name} ({model})")


def place_device(drawing, name, path, x, y, align_top=False):
    source = db.Layout()
    source.read(path)
    cell = drawing.layout.create_cell(f"{CELL}_{name}")
    cell.copy_tree(source.top_cell())
    cell.flatten(-1, True)
    box = cell.dbbox()
    dy = (y - box.top) if align_top else (y - box.bottom)
    trans = db.DCplxTrans(1, 0, False, snap(x - box.left), snap(dy))
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans.to_itrans(drawing.layout.dbu)


def resistor_exits(drawing, cell, trans, nets):
    dbu = drawing.layout.dbu
    m1 = drawing.region(cell, "m1", trans)
    tap = drawing.region(cell, "tap", trans)
    poly = drawing.region(cell, "poly", trans)
    ring = tap.bbox().to_dtype(dbu)
    first, second, body = nets
    low, high = sorted(boxes(m1.interacting(poly).not_interacting(tap), dbu),
                       key=lambda item: item.bottom)

    # the lower head uses the left half and the upper head the right half, since the
    # stubs of the lower head pass over the upper one; several vias keep the series
    # resistance of each head low
    half = low.center().x
    exits = []
    for number in range(int((half - low.left - 0.3) / 0.6)):
        exits.append((first, snap(low.left + 0.4 + 0.6 * number), snap(low.center().y), "m1"))
        exits.append((second, snap(high.right - 0.4 - 0.6 * number), snap(high.center().y), "m1"))
    return exits + [body_exit(drawing, m1, tap, ring, body)]


def capacitor_exits(drawing, cell, trans, nets):
    dbu = drawing.layout.dbu
    m4 = drawing.region(cell, "m4", trans)
    capm = drawing.region(cell, "capm", trans)
    plate = boxes(m4.interacting(capm), dbu)[0]
    strip = boxes(m4.not_interacting(capm), dbu)[0]
    top_plate, bottom_plate = nets
    return [
        (top_plate, snap(plate.center().x), snap(plate.bottom + 0.5), "m4"),
        (bottom_plate, snap(strip.center().x), snap(strip.bottom + 0.5), "m4"),
    ]


def main():
    devices = read_schematic(SCHEMATIC)
    listed = LOGIC + SWITCH + CAPACITORS_LEFT + CAPACITORS_RIGHT
    missing = set(devices) ^ set(listed)
    if missing:
        raise SystemExit(f"placement and schematic differ: {sorted(missing)}")

    requests = []
    for name in listed:
        nets, model, parameters = devices[name]
        generator, values = generator_of(name, model, parameters)
        requests.append((f"{CELL}_{name}", generator, values))
    paths = magic.generate(WORK, requests)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top, LAYER)

    def nets_of(names):
        found = []
        for name in names:
            found += [net for net in devices[name][0] if net not in found]
        return found

    # channel, from the bottom: ports, switch nets, shared phase nets, logic nets
    logic_nets = nets_of(LOGIC)
    switch_nets = nets_of(SWITCH)
    nets = list(PORTS)
    for net in EARLY + [net for net in switch_nets if net not in SHARED] + SHARED + logic_nets:
        if net not in nets:
            nets.append(net)
    width = {net: WIDE.get(net, TRACK) for net in nets}

    # switch row below the channel, at the right
    x = 0.0
    for name in LOGIC:
        source = db.Layout()
        source.read(paths[f"{CELL}_{name}"])
        x += source.top_cell().dbbox().width() + GAP
    switch_left = x + 2.0
    exits = []
    x = switch_left
    row_top = 0.0
    for name in SWITCH:
        net_list, model, _ = devices[name]
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, 0.0)
        box = cell.bbox().transformed(trans).to_dtype(layout.dbu)
        if "res_" in model:
            exits += resistor_exits(drawing, cell, trans, net_list)
        else:
            exits += mos_exits(drawing, cell, trans, net_list)
        x = box.right + GAP
        row_top = max(row_top, box.top)
    switch_right = x - GAP

    track_y = {}
    level = snap(row_top + 1.0)
    for net in nets:
        track_y[net] = snap(level + width[net] / 2)
        level += width[net] + SPACE

    # logic row above the channel, at the left
    x = 0.0
    logic_top = 0.0
    for name in LOGIC:
        net_list, _, _ = devices[name]
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, level + 0.8)
        box = cell.bbox().transformed(trans).to_dtype(layout.dbu)
        exits += mos_exits(drawing, cell, trans, net_list)
        x = box.right + GAP
        logic_top = max(logic_top, box.top)

    # capacitors, the small ones over the logic row and the boost capacitors over the switch
    x = 0.0
    for name in CAPACITORS_LEFT:
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, logic_top + 1.5)
        exits += capacitor_exits(drawing, cell, trans, devices[name][0])
        x = cell.bbox().transformed(trans).to_dtype(layout.dbu).right + GAP
    x = switch_right
    for name in CAPACITORS_RIGHT:
        source = db.Layout()
        source.read(paths[f"{CELL}_{name}"])
        span = source.top_cell().dbbox().width()
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x - span, level + 1.5)
        exits += capacitor_exits(drawing, cell, trans, devices[name][0])
        x = x - span - GAP

    # stubs from every exit to the track of its net
    for net, x, y, kind in exits:
        ty = track_y[net]
        if kind == "m1":
            drawing.centred("m1", x, y, 0.29, 0.35)
            drawing.centred("via1", x, y, 0.15, 0.15)
            drawing.centred("m2", x, y, 0.26, 0.35)
            drawing.box("m2", x - STUB / 2, min(y, ty), x + STUB / 2, max(y, ty))
            drawing.centred("m2", x, ty, 0.3, 0.4)
            drawing.centred("via2", x, ty, 0.2, 0.2)
        else:
            drawing.box("m4", x - 0.3, min(y, ty) - 0.25, x + 0.3, max(y, ty) + 0.25)
            drawing.centred("via3", x, ty, 0.2, 0.2)

    # tracks
    full = top.dbbox()
    for net in nets:
        ty = track_y[net]
        if net in PORTS:
            left, right = full.left - 0.5, full.right + 0.5
        else:
            xs = [x for name, x, _, _ in exits if name == net]
            left, right = min(xs) - 0.5, max(xs) + 0.5
        drawing.box("m3", left, ty - width[net] / 2, right, ty + width[net] / 2)

    # port labels at the left end of each port track
    for net in PORTS:
        ty = track_y[net]
        drawing.box("m3_pin", full.left - 0.5, ty - width[net] / 2, full.left + 0.5, ty + width[net] / 2)
        for layer in ("m3_label", "m3_pin"):
            top.shapes(drawing.index[layer]).insert(db.DText(net, db.DTrans(snap(full.left), ty)))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    magic.abstract(WORK, OUTPUT, CELL, ABSTRACT)
    box = top.dbbox()
    print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {len(nets)} tracks")


if __name__ == "__main__":
    main()
