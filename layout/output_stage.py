import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import magic
from common import boxes, read_schematic, snap

CELL = "output_stage"
SCHEMATIC = f"cells/{CELL}.spice"
OUTPUT = f"build/gds/{CELL}.gds"
ABSTRACT = f"build/lef/{CELL}.lef"
WORK = f"build/layout/{CELL}"

# device row from the left, with the output pair under the axis of the miller arrays
ROW = [
    "xmc1", "xmc2", "xmps", "xmx", "xmab",
    "xmp", "xmn",
    "xminvp", "xminvn", "xmmin",
    "xrm1", "xmm1", "xmmc1", "xmmc2", "xmm2", "xrm2",
]
MILLER = {"gp": ["xcm1a", "xcm1b", "xcm1c", "xcm1d"], "gn": ["xcm2a", "xcm2b", "xcm2c", "xcm2d"]}
UNIT = 25

FINGERS = {
    "xmc1": 8, "xmc2": 8, "xmab": 8, "xmp": 44, "xmn": 15,
    "xmmc1": 2, "xmmc2": 2, "xmm1": 2, "xmm2": 2, "xmps": 2,
}
# the folded cascodes keep their fold nodes on the inner stripes
DRAIN_OUTSIDE = {"xmc1", "xmc2"}
# the second device of each pair is a mirror image of the first
MIRRORED = {"xmc2", "xmmc2", "xmm2", "xrm2"}

# channel tracks from the row upwards, sensitive nets first
TRACKS = [
    "fold_a", "fold_b", "gp", "gn", "s", "s_b", "ma", "mb", "sa", "sb", "ba",
    "ab_n", "pcas", "ncas", "nbias", "vss", "vdd",
]
WIDE = {"vdd": 1.5, "vss": 1.5}
# the output current runs on these nets, which get two cuts where a stripe allows
CURRENT = {"out", "vdd", "vss"}
# extra room below these tracks keeps gn off gp
SPACED = {"gn": 1.0}
LEFT_PORTS = ["fold_a", "fold_b", "vdd", "vss"]
RIGHT_PORTS = ["pcas", "ncas", "nbias", "ab_n"]

# above the 1.27 um n-well spacing, because the folded cascodes' wells sit on the fold nodes
GAP = 1.7
PITCH = 0.9
TRACK = 0.4
OUT_BAR = 3.0
UNIT_GAP = 1.2
AXIS_GAP = 4.0
MARGIN = 1.0

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m3_label": (70, 5), "m3_pin": (70, 16),
}


def generator_of(name, model, parameters):
    kind = model.replace("sky130_fd_pr__", "")
    if kind in ("nfet_01v8", "pfet_01v8"):
        fingers = FINGERS.get(name, 1)
        return model, {
            "w": round(float(parameters["w"]) / fingers, 4), "l": parameters["l"],
            "nf": fingers, "m": 1, "guard": 1, "topc": 1, "botc": 0, "viagt": 100}
    if kind == "cap_mim_m3_1":
        return model, {"w": parameters["w"], "l": parameters["l"]}
    if kind.startswith("res_high_po"):
        return model, {"l": parameters["l"], "viagt": 100}
    raise ValueError(f"no generator for {name} ({model})")


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {key: layout.layer(*value) for key, value in LAYER.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def region(self, cell, layer, trans):
        return db.Region(cell.begin_shapes_rec(self.index[layer])).transformed(trans)

    def label(self, net, layer, x, y):
        self.top.shapes(self.index[f"{layer}_label"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))
        self.top.shapes(self.index[f"{layer}_pin"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


def load_device(drawing, name, path):
    source = db.Layout()
    source.read(path)
    cell = drawing.layout.create_cell(f"{CELL}_{name}")
    cell.copy_tree(source.top_cell())
    cell.flatten(-1, True)
    return cell


def place(drawing, cell, x, y, mirror=False, align_top=False):
    box = cell.dbbox()
    if mirror:
        box = db.DBox(-box.right, box.bottom, -box.left, box.top)
    dy = (y - box.top) if align_top else (y - box.bottom)
    trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, snap(x - box.left), snap(dy))
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans.to_itrans(drawing.layout.dbu)


def body_exit(drawing, m1, tap, ring, net, mirror):
    guard = max(boxes(m1.interacting(tap), drawing.layout.dbu), key=lambda item: item.top)
    if mirror:
        x_body = ring.right + 0.45
        drawing.box("m1", guard.right - 0.1, guard.bottom, x_body + 0.15, guard.top)
    else:
        x_body = ring.left - 0.45
        drawing.box("m1", x_body - 0.15, guard.bottom, guard.left + 0.1, guard.top)
    return (net, x_body, snap(guard.center().y), 1)


def mos_exits(drawing, name, cell, trans, nets, mirror):
    dbu = drawing.layout.dbu
    m1 = drawing.region(cell, "m1", trans)
    diff = drawing.region(cell, "diff", trans)
    tap = drawing.region(cell, "tap", trans)
    poly = drawing.region(cell, "poly", trans)
    ring = tap.bbox().to_dtype(dbu)
    centre = diff.bbox().to_dtype(dbu).center().y
    drain, gate, source, body = nets
    outer, inner = (drain, source) if name in DRAIN_OUTSIDE else (source, drain)
    exits = []

    # stripes, taken at their top ends
    stripes = sorted(boxes(m1.interacting(diff), dbu), key=lambda item: item.left)
    for number, stripe in enumerate(stripes):
        net = outer if number % 2 == 0 else inner
        cuts = 2 if net in CURRENT and stripe.height() > 2 else 1
        exits.append((net, snap(stripe.center().x), snap(stripe.top - 0.175), cuts))

    # gate pads joined by straps on both sides of the stripes
    pads = boxes(m1.interacting(poly).not_interacting(diff).not_interacting(tap), dbu)
    x_gate = ring.left - 0.45 if mirror else ring.right + 0.45
    straps = []
    for side in (True, False):
        group = [pad for pad in pads if (pad.center().y > centre) == side]
        if group:
            left = min(pad.left for pad in group)
            right = max(pad.right for pad in group)
            bottom = min(pad.bottom for pad in group)
            top = max(pad.top for pad in group)
            if mirror:
                drawing.box("m1", x_gate - 0.15, bottom, right, top)
            else:
                drawing.box("m1", left, bottom, x_gate + 0.15, top)
            straps.append((bottom, top))
    low = min(strap[0] for strap in straps)
    high = max(strap[1] for strap in straps)
    drawing.box("m1", x_gate - 0.15, low, x_gate + 0.15, high)
    exits.append((gate, x_gate, snap((straps[0][0] + straps[0][1]) / 2), 1))

    exits.append(body_exit(drawing, m1, tap, ring, body, mirror))
    return exits


def resistor_exits(drawing, cell, trans, nets, mirror):
    dbu = drawing.layout.dbu
    m1 = drawing.region(cell, "m1", trans)
    tap = drawing.region(cell, "tap", trans)
    poly = drawing.region(cell, "poly", trans)
    ring = tap.bbox().to_dtype(dbu)
    first, second, body = nets
    low, high = sorted(boxes(m1.interacting(poly).not_interacting(tap), dbu), key=lambda item: item.bottom)
    return [
        (first, snap(high.right - 0.3), snap(high.top - 0.3), 1),
        (second, snap(low.left + 0.3), snap(low.top - 0.3), 1),
        body_exit(drawing, m1, tap, ring, body, mirror),
    ]


def first_fit(spans):
    levels = []
    level_of = {}
    for net in TRACKS:
        if net not in spans:
            continue
        left, right = spans[net]
        for number, taken in enumerate(levels):
            if all(right + 1.0 < other[0] or left - 1.0 > other[1] for other in taken):
                taken.append((left, right))
                level_of[net] = number
                break
        else:
            levels.append([(left, right)])
            level_of[net] = len(levels) - 1
    return level_of, len(levels)


def main():
    devices = read_schematic(SCHEMATIC)
    capacitors = [name for units in MILLER.values() for name in units]
    missing = set(devices) ^ set(ROW + capacitors)
    if missing:
        raise SystemExit(f"placement and schematic differ: {sorted(missing)}")
    for units in MILLER.values():
        for name in units:
            if devices[name][2] != {"w": str(UNIT), "l": str(UNIT)}:
                raise SystemExit(f"{name} is not a {UNIT} um unit")

    requests = []
    for name in ROW:
        nets, model, parameters = devices[name]
        generator, values = generator_of(name, model, parameters)
        requests.append((f"{CELL}_{name}", generator, values))
    requests.append((f"{CELL}_miller_unit", "sky130_fd_pr__cap_mim_m3_1", {"w": UNIT, "l": UNIT}))
    paths = magic.generate(WORK, requests)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    dbu = layout.dbu
    exits = []

    # device row, tops aligned at y = 0
    x = 0.0
    rings = {}
    for name in ROW:
        nets, model, _ = devices[name]
        cell = load_device(drawing, name, paths[f"{CELL}_{name}"])
        mirror = name in MIRRORED
        trans = place(drawing, cell, x, 0.0, mirror=mirror, align_top=True)
        box = cell.bbox().transformed(trans).to_dtype(dbu)
        rings[name] = box
        if "res_" in model:
            exits += resistor_exits(drawing, cell, trans, nets, mirror)
        else:
            exits += mos_exits(drawing, name, cell, trans, nets, mirror)
        x = box.right + GAP

    # miller arrays, mirror images about the output pair
    unit = load_device(drawing, "miller_unit", paths[f"{CELL}_miller_unit"])
    unit_box = unit.dbbox()
    array_width = 2 * unit_box.width() + UNIT_GAP
    axis = snap((rings["xmp"].left + rings["xmn"].right) / 2)
    array_left = {"gp": axis - AXIS_GAP / 2 - array_width, "gn": axis + AXIS_GAP / 2}

    full_left = min(min(box.left for box in rings.values()), array_left["gp"]) - MARGIN
    full_right = max(max(box.right for box in rings.values()), array_left["gn"] + array_width) + MARGIN

    # channel
    spans = {}
    for net, x, _, _ in exits:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    plate_exit = {}
    for net in MILLER:
        # the exit stub leaves the lower unit next to the axis
        x_exit = axis - AXIS_GAP / 2 - unit_box.width() / 2 if net == "gp" else axis + AXIS_GAP / 2 + unit_box.width() / 2
        plate_exit[net] = snap(x_exit)
        left, right = spans[net]
        spans[net] = (min(left, x_exit), max(right, x_exit))
    for net in LEFT_PORTS:
        spans[net] = (full_left, spans[net][1])
    for net in RIGHT_PORTS:
        spans[net] = (spans[net][0], full_right)
    for net in ("vdd", "vss"):
        spans[net] = (full_left, full_right)
    out_span = spans.pop("out")
    level_of, count = first_fit(spans)
    unknown = set(spans) - set(level_of)
    if unknown:
        raise SystemExit(f"no track for {sorted(unknown)}")

    channel = 1.4
    track_y = {}
    y = channel
    for level in range(count):
        nets = [net for net in level_of if level_of[net] == level]
        width = max(WIDE.get(net, TRACK) for net in nets)
        y += max(SPACED.get(net, 0.0) for net in nets)
        for net in nets:
            track_y[net] = snap(y + width / 2)
        y += width + PITCH - TRACK
    out_bottom = snap(y + 0.1)
    track_y["out"] = snap(out_bottom + OUT_BAR / 2)

    # stubs from every row exit to its track
    for net, x, y, cuts in exits:
        ty = track_y[net]
        low = y - (cuts - 1) * 0.35
        drawing.box("m1", x - 0.145, low - 0.175, x + 0.145, y + 0.175)
        drawing.box("m2", x - 0.15, low - 0.2, x + 0.15, ty + 0.2)
        for cut in range(cuts):
            drawing.centred("via1", x, y - cut * 0.35, 0.15, 0.15)
            drawing.centred("via2", x, ty - cut * 0.45, 0.2, 0.2)

    # tracks and the out bar
    for net, (left, right) in spans.items():
        width = WIDE.get(net, TRACK)
        drawing.box("m3", left - 0.5 if net not in LEFT_PORTS + ["vdd", "vss"] else left,
                    track_y[net] - width / 2,
                    right + 0.5 if net not in RIGHT_PORTS + ["vdd", "vss"] else right,
                    track_y[net] + width / 2)
    out_left = min(out_span[0] - 0.5, array_left["gp"])
    out_right = max(out_span[1] + 0.5, array_left["gn"] + array_width)
    drawing.box("m3", out_left, out_bottom, out_right, out_bottom + OUT_BAR)

    # miller units, bottom plates merged into one out sheet
    array_bottom = snap(out_bottom + OUT_BAR - 0.5)
    array_top = array_bottom + 2 * unit_box.height() + UNIT_GAP
    drawing.box("m3", array_left["gp"], out_bottom, array_left["gn"] + array_width, array_top)
    for net, units in MILLER.items():
        left = array_left[net]
        places = [
            (left, array_bottom, True), (left + unit_box.width() + UNIT_GAP, array_bottom, False),
            (left, array_bottom + unit_box.height() + UNIT_GAP, True),
            (left + unit_box.width() + UNIT_GAP, array_bottom + unit_box.height() + UNIT_GAP, False),
        ]
        plates = []
        for name, (x, y, mirror) in zip(units, places):
            trans = place(drawing, unit, x, y, mirror=mirror)
            m4 = drawing.region(unit, "m4", trans)
            capm = drawing.region(unit, "capm", trans)
            plates.append(boxes(m4.interacting(capm), dbu)[0])

        # top plates joined across the gaps
        lower_left, lower_right, upper_left, upper_right = plates
        for low, high in ((lower_left, upper_left), (lower_right, upper_right)):
            drawing.box("m4", low.center().x - 0.75, low.top - 0.5, low.center().x + 0.75, high.bottom + 0.5)
        for first, second in ((lower_left, lower_right), (upper_left, upper_right)):
            drawing.box("m4", first.right - 0.5, first.center().y - 0.75, second.left + 0.5, first.center().y + 0.75)

        # exit stub down to the track
        x = plate_exit[net]
        plate = lower_right if net == "gp" else lower_left
        ty = track_y[net]
        drawing.box("m4", x - 0.3, ty - 0.25, x + 0.3, plate.bottom + 0.5)
        drawing.centred("via3", x, ty, 0.2, 0.2)

    # port labels: fold and supply nets at the left edge, bias nets at the right, out at the top
    for net in LEFT_PORTS:
        width = WIDE.get(net, TRACK)
        drawing.box("m3_pin", full_left, track_y[net] - width / 2, full_left + 1.0, track_y[net] + width / 2)
        drawing.label(net, "m3", full_left + 0.5, track_y[net])
    for net in RIGHT_PORTS:
        drawing.box("m3_pin", full_right - 1.0, track_y[net] - TRACK / 2, full_right, track_y[net] + TRACK / 2)
        drawing.label(net, "m3", full_right - 0.5, track_y[net])
    drawing.box("m3_pin", axis - AXIS_GAP / 2, array_top - 1.0, axis + AXIS_GAP / 2, array_top)
    drawing.label("out", "m3", axis, array_top - 0.5)

    # lower left corner to the origin
    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    magic.abstract(WORK, OUTPUT, CELL, ABSTRACT)
    box = top.dbbox()
    print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {count} track levels")


if __name__ == "__main__":
    main()
