import os
import sys

import klayout.db as db

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import magic
from common import GRID, Drawing, body_exit, boxes, mos_exits, read_schematic, snap

CELL = "sampling_network"
FLIP = "bootstrap_switch"
SCHEMATIC = f"cells/{CELL}.spice"
OUTPUT = f"build/gds/{CELL}.gds"
ABSTRACT = f"build/lef/{CELL}.lef"
WORK = f"build/layout/{CELL}"

# the flip switch ports continue on the tracks that its own cell ends them on
FLIP_NETS = {"vss": "vss", "vdd": "vdd", "track": "flip_hold", "vin": "out", "bottom": "bottom"}
LEFT_PORTS = ["vss", "vdd", "hold", "out", "bottom"]
RIGHT_PORTS = ["x", "vcm", "track_early"]
# hold reaches the left edge under the flip switch, whose own phase input is the delayed flip_hold
UNDER = {"hold": -1.0}

ROTATED = {"xreference_up", "xreference_down"}

# the reset switch in two fingers, with x on the shared middle diffusion, and the wide boost device in four
FINGERS = {"xreset": 2, "xreset_boost": 4, "xreset_drive": 2, "xreset_pull": 2, "xreset_pullen": 2, "xreset_boostoff": 2, "xreset_boostend": 2, "xreset_limit": 4}

# the reset phase logic sits above the channel at the left and the reset switch with its
# boost and pull-down below it at the right, so that their stubs never meet
LOGIC = [
    "xflip_delayn", "xflip_delayp",
    "xlatch_holdn", "xlatch_holdp", "xlatch_setn1", "xlatch_setn2", "xlatch_setn3", "xlatch_setp1", "xlatch_setp2",
    "xlatch_setp3", "xlatch_resetn1", "xlatch_resetn2", "xlatch_resetp1", "xlatch_resetp2",
    "xreset_invertn", "xreset_armn", "xreset_armholdn", "xreset_invertp", "xreset_armp", "xreset_armholdp",
    "xreset_closen", "xreset_closep", "xreset_buffern", "xreset_bufferp", "xreset_lagn", "xreset_lagp",
    "xreset_earlyn", "xreset_earlyp", "xreset_pulsepc", "xreset_pulsepa", "xreset_pulsepb", "xreset_pulsepd",
    "xreset_pulsena", "xreset_pulsenb", "xreset_pulsend", "xreset_pulsenc",
    "xreset_holdn", "xreset_holdp", "xidle_charge", "xidle_hold", "xidle_early", "xidle_invertn", "xidle_invertp",
    "xidle_buffern", "xidle_bufferp",
]
SWITCH = [
    "xreset_pullen", "xreset_pull", "xreset_drive", "xreference_up", "xreference_down", "xreset_bottom", "xreset_clamp",
    "xreset_boostarm", "xreset_boostdn", "xreset_boostcas", "xreset_boostup", "xreset_boostkeep", "xreset_boostoff", "xreset_boostend", "xreset_booststart",
    "xreset_limit", "xreset_follow", "xreset_charge", "xreset_bleed", "xreset_boost", "xreset",
]
SWITCH_TRACKS = ["reset_boost_stack", "reset_boost_gate", "reset_gate", "reset_bottom", "reset_top", "reset_reference"]
# delay capacitors over the logic; the rest right-aligned over the switch,
# the sampling capacitor last so that x leaves on the right edge
CAPACITORS_LOGIC = ["xcreset_arm", "xcreset_d", "xcreset_hold", "xcidle"]
CAPACITORS_TOP = [
    "xcreset_divide", "xcreset_lift", "xcreset_boost1", "xcreset_boost2",
    "xcsample1", "xcsample2", "xcsample3", "xcsample4",
]
# vcm decoupling and the capacitor-bottom level below the logic
CAPACITORS_BOTTOM = ["xcdecouple1", "xcdecouple2", "xcdecouple3", "xcdecouple4", "xcreference1", "xcreference2"]

# the thick-oxide devices' n-wells need 2 um from any other well
GAP = 2.1
SPACE = 0.5
TRACK = 0.4
STUB = 0.2
# out of the reset switch rises this far left of its body stub
RISER = 0.8
# the tracks that the flip switch continues keep its widths
WIDE = {"out": 1.5, "bottom": 1.5}
SPACING = {"m1": 0.14, "m2": 0.14, "m4": 0.3}

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m3_label": (70, 5), "m3_pin": (70, 16),
}


def generator_of(name, model, parameters):
    kind = model.replace("sky130_fd_pr__", "")
    if kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        fingers = FINGERS.get(name, 1)
        return model, {
            "w": round(float(parameters["w"]) / fingers, 4), "l": parameters["l"],
            "nf": fingers, "m": 1, "guard": 1, "topc": 1, "botc": 0, "viagb": 100}
    if kind == "cap_mim_m3_1":
        return model, {"w": parameters["w"], "l": parameters["l"]}
    if kind == "res_high_po" and float(parameters["w"]) == 0.35:
        # drawn turned a quarter, so the guard contacts on its left side end up below
        return "sky130_fd_pr__res_high_po_0p35", {"l": parameters["l"], "viagl": 100}
    raise ValueError(f"no generator for {name} ({model})")


def place_device(drawing, name, path, x, y, align_top=False, angle=0):
    source = db.Layout()
    source.read(path)
    cell = drawing.layout.create_cell(f"{CELL}_{name}")
    cell.copy_tree(source.top_cell())
    cell.flatten(-1, True)
    box = cell.dbbox().transformed(db.DCplxTrans(1, angle, False, 0, 0))
    dy = (y - box.top) if align_top else (y - box.bottom)
    trans = db.DCplxTrans(1, angle, False, snap(x - box.left), snap(dy))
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
                       key=lambda item: item.left)
    return [
        (first, snap(low.center().x), snap(low.center().y), "m1"),
        (second, snap(high.center().x), snap(high.center().y), "m1"),
        body_exit(drawing, m1, tap, ring, body),
    ]


def reset_exits(drawing, cell, trans, nets):
    # x leaves the top end of its middle stripe and out the bottom ends of the outer stripes. out then
    # rises left of the body stub, so that the x stub crosses no out wiring and vss runs between the
    # two. out beside x would couple the held output onto x in hold, which is a gain error.
    dbu = drawing.layout.dbu
    drain, _, source, _ = nets
    m1 = drawing.region(cell, "m1", trans)
    diff = drawing.region(cell, "diff", trans)
    stripes = sorted(boxes(m1.interacting(diff), dbu), key=lambda item: item.left)
    exits = [item for item in mos_exits(drawing, cell, trans, nets) if item[0] not in (drain, source)]
    _, body_x, _, _ = exits[-1]
    riser = snap(body_x - RISER)

    low = snap(stripes[0].bottom + 0.25)
    pads = []
    for number, stripe in enumerate(stripes):
        x = snap(stripe.center().x)
        if number % 2:
            exits.append((source, x, snap(stripe.top - 0.25), "m1"))
            continue
        drawing.centred("m1", x, low, 0.29, 0.35)
        drawing.centred("via1", x, low, 0.15, 0.15)
        drawing.centred("m2", x, low, 0.26, 0.35)
        pads.append(x)

    # outer stripes joined on metal 2, then metal 1 under the body stub to the riser
    straps = [(drain, "m2", db.DBox(pads[0] - 0.13, low - 0.15, pads[-1] + 0.13, low + 0.15)),
              (drain, "m1", db.DBox(riser - 0.145, low - 0.175, pads[0], low + 0.175))]
    for _, layer, box in straps:
        drawing.box(layer, box.left, box.bottom, box.right, box.top)
    exits.append((drain, riser, low, "m1"))
    return exits, straps


def capacitor_exits(drawing, cell, trans, nets, above=False):
    dbu = drawing.layout.dbu
    m4 = drawing.region(cell, "m4", trans)
    capm = drawing.region(cell, "capm", trans)
    plate = boxes(m4.interacting(capm), dbu)[0]
    strip = boxes(m4.not_interacting(capm), dbu)[0]
    top_plate, bottom_plate = nets
    if above:
        return [
            (top_plate, snap(plate.center().x), snap(plate.top - 0.5), "m4"),
            (bottom_plate, snap(strip.center().x), snap(strip.top - 0.5), "m4"),
        ]
    return [
        (top_plate, snap(plate.center().x), snap(plate.bottom + 0.5), "m4"),
        (bottom_plate, snap(strip.center().x), snap(strip.bottom + 0.5), "m4"),
    ]


def read_flip(drawing, x, y):
    source = db.Layout()
    source.read(f"build/gds/{FLIP}.gds")
    cell = drawing.layout.create_cell(FLIP)
    cell.copy_tree(source.top_cell())
    trans = db.DCplxTrans(1, 0, False, x, y)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    labels = {}
    for shape in cell.shapes(drawing.index["m3_label"]).each():
        if shape.is_text():
            text = shape.dtext.transformed(trans)
            labels[text.string] = snap(text.y)
    return cell.dbbox().transformed(trans), labels


def check_stubs(stubs):
    # stubs of different nets on one layer must never overlap
    for number, (net, layer, box) in enumerate(stubs):
        for other, other_layer, other_box in stubs[number + 1:]:
            margin = SPACING[layer] - GRID
            if layer == other_layer and net != other and box.enlarged(margin, margin).overlaps(other_box):
                raise SystemExit(f"{layer} stubs of {net} and {other} collide near {box.center()}: {box} {other_box}")


def main():
    devices = read_schematic(SCHEMATIC)
    drawn = LOGIC + SWITCH + CAPACITORS_LOGIC + CAPACITORS_TOP + CAPACITORS_BOTTOM
    missing = set(devices) ^ set(drawn + ["xflip"])
    if missing:
        raise SystemExit(f"placement and schematic differ: {sorted(missing)}")

    requests = []
    for name in drawn:
        nets, model, parameters = devices[name]
        generator, values = generator_of(name, model, parameters)
        requests.append((f"{CELL}_{name}", generator, values))
    paths = magic.generate(WORK, requests)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top, LAYER)
    exits = []
    straps = []

    def nets_of(names):
        found = []
        for name in names:
            found += [net for net in devices[name][0] if net not in found]
        return found

    def span_of(name):
        source = db.Layout()
        source.read(paths[f"{CELL}_{name}"])
        box = source.top_cell().dbbox()
        return box.height() if name in ROTATED else box.width()

    # flip switch at the left, its port tracks set the bottom of the channel
    flip_box, flip_labels = read_flip(drawing, 0.0, 0.0)
    track_y = {FLIP_NETS[port]: y for port, y in flip_labels.items()}
    channel = min(track_y.values())

    # channel, from the bottom: flip switch ports, switch nets, shared phase nets, logic
    # nets, then the quiet vcm and x last, next to the sampling capacitor. the boosted top
    # runs between the capacitor bottom and the quiet vcm copy, away from every phase edge.
    switch_nets = [net for net in SWITCH_TRACKS if net in nets_of(SWITCH)] + nets_of(SWITCH)
    logic_nets = nets_of(LOGIC)
    shared = [net for net in logic_nets if net in switch_nets]
    nets = LEFT_PORTS + ["flip_hold", "track_early"]
    for net in [net for net in switch_nets if net not in shared] + shared + logic_nets:
        if net not in nets and net not in ("vcm", "x"):
            nets.append(net)
    nets += ["vcm", "x"]
    width = {net: WIDE.get(net, TRACK) for net in nets}
    level = max(track_y[net] + width[net] / 2 for net in track_y) + SPACE
    for net in nets:
        if net not in track_y:
            track_y[net] = snap(level + width[net] / 2)
            level += width[net] + SPACE

    # logic row above the channel, at the left
    row_left = snap(flip_box.right + 3.0)
    x = row_left
    logic_top = level
    for name in LOGIC:
        nets_of_device, _, _ = devices[name]
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, level + 0.8)
        box = cell.bbox().transformed(trans).to_dtype(layout.dbu)
        exits += mos_exits(drawing, cell, trans, nets_of_device)
        x = box.right + GAP
        logic_top = max(logic_top, box.top)
    logic_right = x - GAP

    # switch row below the channel, at the right, and long enough to carry the capacitors above it
    # clear of the stubs of the vcm decoupling below the logic
    def row_span(names):
        return sum(span_of(name) for name in names) + GAP * (len(names) - 1)

    free_left = max(logic_right, row_left + row_span(CAPACITORS_BOTTOM)) + 2.0
    x = snap(max(logic_right + 2.0, free_left + row_span(CAPACITORS_TOP) - row_span(SWITCH) + 0.5))
    for name in SWITCH:
        nets_of_device, model, _ = devices[name]
        angle = 90 if name in ROTATED else 0
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, 0.0, angle=angle)
        box = cell.bbox().transformed(trans).to_dtype(layout.dbu)
        if box.top > channel - 1.2:
            raise SystemExit(f"{name} reaches into the channel")
        if "res_" in model:
            exits += resistor_exits(drawing, cell, trans, nets_of_device)
        elif name == "xreset":
            found, drawn_straps = reset_exits(drawing, cell, trans, nets_of_device)
            exits += found
            straps += drawn_straps
        else:
            exits += mos_exits(drawing, cell, trans, nets_of_device)
        x = box.right + GAP
    row_right = x - GAP

    # capacitors: delay and reference capacitors right-aligned over the logic, the rest right-aligned
    # over the switch and the vcm decoupling below the logic
    x = snap(logic_right - row_span(CAPACITORS_LOGIC))
    for name in CAPACITORS_LOGIC:
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, logic_top + 1.5)
        exits += capacitor_exits(drawing, cell, trans, devices[name][0])
        x = cell.bbox().transformed(trans).to_dtype(layout.dbu).right + GAP
    x = row_right
    for name in reversed(CAPACITORS_TOP):
        span = span_of(name)
        if x - span < free_left:
            raise SystemExit(f"{name} does not fit over the switch row")
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x - span, level + 1.5)
        exits += capacitor_exits(drawing, cell, trans, devices[name][0])
        x = x - span - GAP
    x = row_left
    for name in CAPACITORS_BOTTOM:
        cell, trans = place_device(drawing, name, paths[f"{CELL}_{name}"], x, -1.2, align_top=True)
        exits += capacitor_exits(drawing, cell, trans, devices[name][0], above=True)
        x = cell.bbox().transformed(trans).to_dtype(layout.dbu).right + GAP

    # stubs from every exit to the track of its net
    stubs = list(straps)
    vias = []
    for net, x, y, kind in exits:
        ty = track_y[net]
        if kind == "m1":
            drawing.centred("m1", x, y, 0.29, 0.35)
            drawing.centred("via1", x, y, 0.15, 0.15)
            drawing.centred("m2", x, y, 0.26, 0.35)
            drawing.box("m2", x - STUB / 2, min(y, ty), x + STUB / 2, max(y, ty))
            drawing.centred("m2", x, ty, 0.3, 0.4)
            drawing.centred("via2", x, ty, 0.2, 0.2)
            stubs.append((net, "m2", db.DBox(x - 0.15, min(y, ty) - 0.2, x + 0.15, max(y, ty) + 0.2)))
        else:
            stub = db.DBox(x - 0.3, min(y, ty) - 0.25, x + 0.3, max(y, ty) + 0.25)
            drawing.box("m4", stub.left, stub.bottom, stub.right, stub.top)
            # stubs of one net that land side by side share a via
            if not any(net == other and abs(x - other_x) < 0.6 for other, other_x in vias):
                drawing.centred("via3", x, ty, 0.2, 0.2)
                vias.append((net, x))
            stubs.append((net, "m4", stub))
    check_stubs(stubs)

    # tracks
    full = top.dbbox()
    ends = {}
    for net in nets:
        ty = track_y[net]
        xs = [x for name, x, _, _ in exits if name == net] or [flip_box.right]
        left, right = min(xs) - 0.5, max(xs) + 0.5
        if (net in LEFT_PORTS and net not in UNDER) or net in FLIP_NETS.values():
            left = flip_box.left - 0.5
        if net in UNDER:
            drop = snap(flip_box.right + 1.5)
            left = drop - 0.2
            drawing.centred("via2", drop, ty, 0.2, 0.2)
            drawing.box("m2", drop - 0.15, UNDER[net] - 0.2, drop + 0.15, ty + 0.2)
            drawing.centred("via2", drop, UNDER[net], 0.2, 0.2)
            drawing.box("m3", flip_box.left - 0.5, UNDER[net] - width[net] / 2, drop + 0.2, UNDER[net] + width[net] / 2)
        if net in RIGHT_PORTS:
            right = full.right + 0.5
        drawing.box("m3", left, ty - width[net] / 2, right, ty + width[net] / 2)
        ends[net] = left

    # inner nets named where their tracks start, for the stress bench's probes; text alone, no pin
    for net in nets:
        if net not in LEFT_PORTS + RIGHT_PORTS:
            top.shapes(drawing.index["m3_label"]).insert(db.DText(net, db.DTrans(snap(ends[net] + 0.3), track_y[net])))

    # port labels at the track ends
    for net in LEFT_PORTS + RIGHT_PORTS:
        ty = UNDER.get(net, track_y[net])
        x = flip_box.left if net in LEFT_PORTS else full.right
        drawing.box("m3_pin", x - 0.5, ty - width[net] / 2, x + 0.5, ty + width[net] / 2)
        for layer in ("m3_label", "m3_pin"):
            top.shapes(drawing.index[layer]).insert(db.DText(net, db.DTrans(snap(x), ty)))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    magic.abstract(WORK, OUTPUT, CELL, ABSTRACT)
    box = top.dbbox()
    print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {len(nets)} tracks")


if __name__ == "__main__":
    main()
