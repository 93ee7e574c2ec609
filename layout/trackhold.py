import os

import klayout.db as db

CELL = "trackhold"
OUTPUT = f"build/gds/{CELL}.gds"
LEAVES = ["bootstrap_switch", "sampling_network", "input_stage", "output_stage", "bias_network"]

LAYER = {
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
CUT = {"via1": 0.15, "via2": 0.2, "via3": 0.2}
PAD = 0.5
WIRE = 0.4
SUPPLY = 1.0
OUT_WIRE = 1.0
GRID = 0.005

# floorplan: signal left to right, phases from the bottom edge, out along the top
ROW_Y = 40.0
VSS_RAIL = (1.0, 3.0)
VDD_RAIL = (4.0, 6.0)
SWITCH_LEFT = 10.0
CHANNEL_SWITCH = 14.0
CHANNEL_X = 10.0
CHANNEL_FOLD = 14.0
CHANNEL_BIAS = 14.0
TOP_CHANNEL = 4.0
EDGE = 2.0
SHIELD_MARGIN = 1.0
SHIELD_BELOW_X = 2.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(db.DBox(left, bottom, right, top))

    # square ends, so two wires meeting at a corner leave no notch
    def horizontal(self, layer, y, start, end, width=WIRE):
        start, end = sorted((start, end))
        self.box(layer, start - width / 2, y - width / 2, end + width / 2, y + width / 2)

    def vertical(self, layer, x, start, end, width=WIRE):
        start, end = sorted((start, end))
        self.box(layer, x - width / 2, start - width / 2, x + width / 2, end + width / 2)

    def via(self, kind, x, y):
        lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[kind]
        half = CUT[kind] / 2
        self.box(kind, x - half, y - half, x + half, y + half)
        for layer in (lower, upper):
            self.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def pin(self, layer, name, x, y):
        self.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for kinds in (LABEL, PIN):
            index = self.layout.layer(*kinds[layer])
            if kinds is PIN:
                self.top.shapes(index).insert(db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
            else:
                self.top.shapes(index).insert(db.DText(name, db.DTrans(x, y)))


class Leaf:
    """A drawn leaf placed in the top cell, with its port labels in top-cell coordinates."""

    def __init__(self, layout, top, name, trans):
        source = db.Layout()
        source.read(f"build/gds/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.cell = cell
        self.trans = trans
        self.box = cell.dbbox().transformed(trans)
        self.ports = {}
        for (number, datatype) in LABEL.values():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext.transformed(trans)
                    self.ports[text.string] = (text.x, text.y)

    def port(self, name):
        if name not in self.ports:
            raise SystemExit(f"{CELL}: no port {name} labelled in the leaf")
        return self.ports[name]

    def extent(self, *names):
        box = db.DBox()
        for instance in self.cell.each_inst():
            if instance.cell.name in names:
                box += instance.dbbox().transformed(self.trans)
        if box.empty():
            raise SystemExit(f"{CELL}: none of {', '.join(names)} drawn in {self.cell.name}")
        return box


def bbox(name):
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    return source.cell(name).dbbox(), {shape.dtext.string: (shape.dtext.x, shape.dtext.y)
                                       for index in source.layer_indexes()
                                       if source.get_info(index).datatype == 5
                                       for shape in source.cell(name).shapes(index).each() if shape.is_text()}


def main():
    for name in LEAVES:
        if not os.path.exists(f"build/gds/{name}.gds"):
            raise SystemExit(f"{CELL}: build/gds/{name}.gds is missing; draw the leaves first")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    boxes = {name: bbox(name) for name in LEAVES}

    # input switch mirrored, so its ports face the sampling network across the first channel
    switch_box = boxes["bootstrap_switch"][0]
    switch = Leaf(layout, top, "bootstrap_switch",
                  db.DTrans(db.DTrans.M90, db.DVector(snap(SWITCH_LEFT + switch_box.right), ROW_Y)))
    sample_box = boxes["sampling_network"][0]
    sample_x = snap(switch.box.right + CHANNEL_SWITCH - sample_box.left)
    sample = Leaf(layout, top, "sampling_network", db.DTrans(db.DVector(sample_x, ROW_Y)))

    # input stage with its inn strap on the level of x, output stage with fold_a level with the input's
    inputs_box, inputs_ports = boxes["input_stage"]
    x_level = sample.port("x")[1]
    input_y = snap(x_level - inputs_ports["inn"][1])
    inputs = Leaf(layout, top, "input_stage",
                  db.DTrans(db.DVector(snap(sample.box.right + CHANNEL_X - inputs_box.left), input_y)))
    outputs_box, outputs_ports = boxes["output_stage"]
    output_y = snap(inputs.port("fold_a")[1] - outputs_ports["fold_a"][1])
    outputs = Leaf(layout, top, "output_stage",
                   db.DTrans(db.DVector(snap(inputs.box.right + CHANNEL_FOLD - outputs_box.left), output_y)))

    # bias network with every port above the output stage's bias ports
    bias_box, bias_ports = boxes["bias_network"]
    highest = max(outputs.port(net)[1] for net in ("ncas", "nbias", "ab_n", "pcas"))
    lowest = min(bias_ports[net][1] for net in bias_ports)
    bias_y = snap(highest + 1.2 - lowest)
    bias = Leaf(layout, top, "bias_network",
                db.DTrans(db.DVector(snap(outputs.box.right + CHANNEL_BIAS - bias_box.left), bias_y)))

    right = snap(bias.box.right + EDGE)
    top_y = snap(max(leaf.box.top for leaf in (switch, sample, inputs, outputs, bias)) + TOP_CHANNEL)

    # supply rails along the bottom edge
    drawing.box("m3", 0.0, VSS_RAIL[0], right, VSS_RAIL[1])
    drawing.box("m3", 0.0, VDD_RAIL[0], right, VDD_RAIL[1])
    drawing.pin("m3", "vss", 1.0, sum(VSS_RAIL) / 2)
    drawing.pin("m3", "vdd", 1.0, sum(VDD_RAIL) / 2)
    vss_y, vdd_y = sum(VSS_RAIL) / 2, sum(VDD_RAIL) / 2

    def supply_column(x, y, rail_y, width=SUPPLY):
        drawing.vertical("m2", x, rail_y - 0.5, y + 0.25, width)
        drawing.via("via2", x, rail_y)
        drawing.via("via2", x, y)

    # first channel: phases and vin up from the bottom edge, out down from the top
    left_edge = switch.box.right
    columns = {"track": 1.8, "vin": 3.3, "vss": 5.3, "vdd": 6.8, "out": 9.3, "hold": 11.3}
    column = {net: snap(left_edge + offset) for net, offset in columns.items()}
    for net in ("vss", "vdd", "bottom"):
        y = switch.port(net)[1]
        if abs(sample.port(net)[1] - y) > 1e-3:
            raise SystemExit(f"{CELL}: {net} of the two switch leaves is not level")
        drawing.horizontal("m3", y, switch.port(net)[0], sample.port(net)[0])
    supply_column(column["vss"], switch.port("vss")[1], vss_y)
    supply_column(column["vdd"], switch.port("vdd")[1], vdd_y)
    for net, leaf in (("track", switch), ("vin", switch), ("hold", sample)):
        x, y = column[net], leaf.port(net)[1]
        drawing.vertical("m2", x, 0.0, y)
        drawing.via("via2", x, y)
        drawing.horizontal("m3", y, x, leaf.port(net)[0])
        drawing.pin("m2", net, x, 0.25)

    # second channel: x straight across, vcm and track_early down to the bottom edge
    x_port, inn_port = sample.port("x"), inputs.port("inn")
    drawing.horizontal("m3", x_level, x_port[0], inn_port[0])
    channel = sample.box.right
    early_x, vcm_x, input_vss_x = snap(channel + 2.5), snap(channel + 5.5), snap(channel + 8.0)
    y = sample.port("track_early")[1]
    drawing.vertical("m2", early_x, 0.0, y)
    drawing.via("via2", early_x, y)
    drawing.horizontal("m3", y, early_x, sample.port("track_early")[0])
    drawing.pin("m2", "track_early", early_x, 0.25)
    y = sample.port("vcm")[1]
    drawing.horizontal("m3", y, sample.port("vcm")[0], vcm_x)
    drawing.via("via2", vcm_x, y)
    drawing.vertical("m2", vcm_x, 0.0, y)
    drawing.pin("m2", "vcm", vcm_x, 0.25)
    inp = inputs.port("inp")
    under = snap(inputs.box.bottom - 2.5)
    drawing.via("via2", vcm_x, under)
    drawing.horizontal("m3", under, vcm_x, inp[0])
    drawing.vertical("m3", inp[0], under, inp[1])
    # input stage ground from its bottom rail on metal 1
    rail = inputs.port("vss")[1]
    drawing.horizontal("m1", rail, input_vss_x, inputs.box.left + 1.0, 1.0)
    drawing.via("via1", input_vss_x, rail)
    supply_column(input_vss_x, rail, vss_y)

    # third channel: fold nodes across, bias lines down and under the output stage
    channel = inputs.box.right
    fold_column = {"vdd": 1.5, "nbias": 3.5, "pbias": 5.0, "fold_b": 7.0, "out_vss": 10.5, "out_vdd": 12.5}
    fold_column = {net: snap(channel + offset) for net, offset in fold_column.items()}
    low = {"nbias": snap(outputs.box.bottom - 3.0), "pbias": snap(outputs.box.bottom - 4.5)}
    for net in ("nbias", "pbias", "fold_a", "fold_b"):
        drawing.via("via2", *inputs.port(net))
    for net in ("nbias", "pbias"):
        x, y = fold_column[net], inputs.port(net)[1]
        drawing.horizontal("m3", y, inputs.port(net)[0], x)
        drawing.via("via2", x, y)
        drawing.vertical("m2", x, low[net], y)
        drawing.via("via2", x, low[net])
    drawing.horizontal("m3", inputs.port("fold_a")[1], inputs.port("fold_a")[0], outputs.port("fold_a")[0])
    x, y = fold_column["fold_b"], inputs.port("fold_b")[1]
    drawing.horizontal("m3", y, inputs.port("fold_b")[0], x)
    drawing.via("via2", x, y)
    drawing.vertical("m2", x, outputs.port("fold_b")[1], y)
    drawing.via("via2", x, outputs.port("fold_b")[1])
    drawing.horizontal("m3", outputs.port("fold_b")[1], x, outputs.port("fold_b")[0])
    # input stage supply from its top rail on metal 1
    x, y = fold_column["vdd"], inputs.port("vdd")[1]
    drawing.horizontal("m1", y, inputs.port("vdd")[0], x + 0.25, 1.0)
    drawing.via("via1", x, y)
    supply_column(x, y, vdd_y)
    for net, rail_y in (("vss", vss_y), ("vdd", vdd_y)):
        x, y = fold_column[f"out_{net}"], outputs.port(net)[1]
        drawing.horizontal("m3", y, x, outputs.port(net)[0])
        supply_column(x, y, rail_y)

    # fourth channel: metal 4 columns from the output stage's bias ports up to the bias network's
    channel = outputs.box.right
    nets = ["ncas", "nbias", "ab_n", "pcas", "pbias", "iref", "vdd", "vss"]
    bias_column = {net: snap(channel + 1.5 + 1.5 * number) for number, net in enumerate(nets)}

    def into_bias(net):
        x, y = bias_column[net], bias.port(net)[1]
        drawing.via("via3", x, y)
        drawing.via("via2", x, y)
        drawing.horizontal("m2", y, x, bias.port(net)[0])
        return y

    for net in ("ncas", "nbias", "ab_n", "pcas"):
        x, y = bias_column[net], outputs.port(net)[1]
        drawing.horizontal("m3", y, outputs.port(net)[0], x)
        drawing.via("via3", x, y)
        top_end = into_bias(net)
        start = low["nbias"] if net == "nbias" else y
        drawing.vertical("m4", x, start, top_end)
    for net in ("nbias", "pbias"):
        x = bias_column[net]
        drawing.horizontal("m3", low[net], fold_column[net], x)
        drawing.via("via3", x, low[net])
    drawing.vertical("m4", bias_column["pbias"], low["pbias"], into_bias("pbias"))
    x = bias_column["iref"]
    drawing.vertical("m4", x, 0.0, into_bias("iref"))
    drawing.pin("m4", "iref", x, 0.25)
    for net, rail_y in (("vdd", vdd_y), ("vss", vss_y)):
        x = bias_column[net]
        drawing.vertical("m4", x, rail_y - 0.5, into_bias(net), SUPPLY)
        drawing.via("via3", x, rail_y)

    # out along the top edge, back to the flip and reset switches
    x, y = outputs.port("out")
    drawing.vertical("m3", x, y - 0.5, top_y, OUT_WIRE)
    drawing.horizontal("m3", top_y, column["out"], x + OUT_WIRE / 2, OUT_WIRE)
    drawing.via("via2", column["out"], top_y)
    drawing.vertical("m2", column["out"], sample.port("out")[1], top_y, OUT_WIRE)
    drawing.via("via2", column["out"], sample.port("out")[1])
    drawing.horizontal("m3", sample.port("out")[1], column["out"], sample.port("out")[0])
    drawing.vertical("m3", x, top_y, top_y + 2.0, OUT_WIRE)
    drawing.pin("m3", "out", x, top_y + 1.75)

    # shield over x on metal 5
    # the plate covers the sampling capacitor, the x track and channel, and the input pair with its
    # C_NM, and its strap runs down over the reset switch drain to a via stack on the vss rail.
    capacitors = sample.extent(*(f"sampling_network_xcsample{number}" for number in range(1, 5)))
    pair = inputs.extent("input_stage_pair_guard", "input_stage_cnm")
    reset = sample.extent("sampling_network_xreset")
    plate_top = max(capacitors.top, pair.top) + SHIELD_MARGIN
    plate_bottom = x_level - SHIELD_BELOW_X
    drawing.box("m5", capacitors.left - SHIELD_MARGIN, plate_bottom, pair.right + SHIELD_MARGIN, plate_top)
    drawing.box("m5", sample.box.right, pair.bottom - SHIELD_MARGIN, pair.right + SHIELD_MARGIN, plate_top)
    strap_left = reset.left - SHIELD_MARGIN
    drawing.box("m5", strap_left, VSS_RAIL[0], sample.box.right, plate_bottom)
    tie = snap((strap_left + sample.box.right) / 2)
    drawing.box("m4", tie - 1.6, VSS_RAIL[0], tie + 1.6, VSS_RAIL[1])
    for offset in (-0.9, 0.9):
        drawing.box("via4", tie + offset - 0.4, vss_y - 0.4, tie + offset + 0.4, vss_y + 0.4)
    for across in range(5):
        for up in range(3):
            x, y = tie - 1.2 + 0.6 * across, vss_y - 0.6 + 0.6 * up
            drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"{CELL}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUTPUT}")


if __name__ == "__main__":
    main()
