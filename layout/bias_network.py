import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import magic
from common import load, read_schematic, snap

CELL = "bias_network"
SCHEMATIC = f"cells/{CELL}.spice"
OUTPUT = f"build/gds/{CELL}.gds"
WORK = f"build/layout/{CELL}"


LAYER = {
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "m2_label": (69, 5), "m2_pin": (69, 16),
}

# metal 1 on the top and bottom of every guard ring; with all four sides the generator's corners fail DRC
RING = {"guard": 1, "viagb": 100, "viagt": 100}

# finger counts of the transistors; the even stripes, outer ones included, are sources
FINGERS = {
    "xmab_r": 4, "xmn_r": 2, "xmsink_p": 2, "xmsink_pc": 2, "xmsink_lp": 2, "xmlp_r": 4,
    "xmpc_lp1": 1, "xmpc_lp2": 1, "xmnc_r": 1,
    "xmp_r": 2, "xmsrc_nc": 2, "xmsrc_lp": 2, "xmpc_r": 4,
}
# resistors in series segments of one generated device, joined by metal 1 at alternate ends
CHAINS = {"xr_ab": "iref ab_n", "xr_pc": "vdd pc_top", "xr_nc": "nc_bot vss"}

ROW = ["xr_ab", "xmab_r", "xmn_r", "xmsink_p", "xmsink_pc", "xmsink_lp", "xmlp_r", "xmnc_r", "xr_nc",
       "xmp_r", "xmsrc_nc", "xmsrc_lp", "xmpc_r", "xr_pc"]
# decoupling arrays: beside the device row, and above the channel
SIDE_CAPS = ["xc_ab", "xcd_pb"]
UPPER_CAPS = ["xcd_pc", "xcd_nc", "xcd_nb"]
# the 20 um pass devices, stacked right of the upper arrays; each is shifted so that
# the stubs of the upper one pass between the via stacks of the lower one
UPPER_DEVICES = ["xmpc_lp1", "xmpc_lp2"]
STACK_SHIFT = 3.0

PORTS = ["vss", "vdd", "iref", "nbias", "ncas", "pbias", "pcas", "ab_n"]
# tracks from the bottom; the nets of the upper arrays and the pass devices on top, where fewer stubs pass
TRACKS = ["iref", "ab_n", "pbias", "pc_top", "nc_bot", "vdd", "pcas", "ncas", "vss", "nbias",
          "pc_raw", "pc_gate", "pc_lp"]

GAP = 1.8
WELL_GAP = 3.0
CAP_GAP = 2.0
TRACK = 0.4
PITCH = 0.8
STUB = 0.34
DROP = 0.6


def group(devices, name):
    """Instances of one drawn device: the name itself or its numbered units."""
    members = sorted(key for key in devices if key == name or
                     (key.startswith(name) and key[len(name):].isdigit()))
    if not members:
        raise SystemExit(f"{name} is not in {SCHEMATIC}")
    return members


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {key: layout.layer(*value) for key, value in LAYER.items()}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("m1", x, y, 0.29, 0.32)
        self.centred("m2", x, y, 0.32, 0.32)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.2, 0.2)
        self.centred("m2", x, y, 0.4, 0.4)
        self.centred("m3", x, y, STUB, 0.4)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("m3", x, y, 0.5, 0.5)
        self.centred("m4", x, y, DROP, 0.5)


def region_of(layout, cell, layer, trans=None):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return region if trans is None else region.transformed(trans)


def boxes(region, dbu):
    return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.merged().each()),
                  key=lambda item: (item.left, item.bottom))


class Device:
    """A generated device placed with its lower left corner at (x, y)."""

    def __init__(self, drawing, cell, x, y):
        layout = drawing.layout
        dbu = layout.dbu
        box = cell.dbbox()
        self.trans = db.DCplxTrans(1, 0, False, snap(x - box.left), snap(y - box.bottom))
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        itrans = db.ICplxTrans(self.trans, dbu)
        self.box = box.transformed(self.trans)

        m1 = region_of(layout, cell, (68, 20), itrans)
        tap = region_of(layout, cell, (65, 44), itrans)
        diff = region_of(layout, cell, (65, 20), itrans)
        poly = region_of(layout, cell, (66, 20), itrans)
        self.m4 = boxes(region_of(layout, cell, (71, 20), itrans), dbu)
        capm = region_of(layout, cell, (89, 44), itrans)
        self.plates = [item for item in self.m4 if not capm.interacting(
            db.Region(db.DBox(item).to_itype(dbu))).is_empty()]
        self.strips = [item for item in self.m4 if item not in self.plates]

        self.ring = tap.bbox().to_dtype(dbu) if not tap.is_empty() else self.box
        inner = m1.not_interacting(tap)
        self.guard_m1 = boxes(m1.interacting(tap), dbu)
        if not diff.is_empty():
            self.stripes = boxes(inner.interacting(diff), dbu)
            self.pads = boxes(inner.interacting(poly).not_interacting(diff), dbu)
            self.terminals = []
        else:
            self.stripes, self.pads = [], []
            self.terminals = boxes(inner, dbu)


def body_exit(drawing, device, net):
    guard = max(device.guard_m1, key=lambda item: item.top)
    x = device.ring.left - 0.5
    drawing.box("m1", x - 0.2, guard.bottom, guard.left + 0.3, guard.top)
    drawing.centred("m1", x, guard.center().y, 0.4, 0.32)
    drawing.via1(x, guard.center().y)
    drawing.via2(x, guard.center().y)
    return (net, x, guard.center().y)


def mos_exits(drawing, device, nets):
    drain, gate, source, body = nets
    stripes = device.stripes
    low, high = stripes[0].bottom, stripes[0].top
    if len(stripes) == 2 and high - low < 2.0:
        # a single narrow finger has no room for two bars, so each stripe gets its own via stack
        exits = []
        for stripe, net in zip(stripes, (source, drain)):
            x, y = stripe.center().x, stripe.center().y
            drawing.via1(x, y)
            drawing.via2(x, y)
            exits.append((net, x, y))
    else:
        exits = bar_exits(drawing, device, source, drain, low, high)

    pads = device.pads
    drawing.box("m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    pad = pads[len(pads) // 2]
    x, y = pad.center().x, pad.center().y
    drawing.centred("m1", x, y, pad.width(), 0.26)
    drawing.centred("via1", x, y, 0.15, 0.15)
    drawing.centred("m2", x, y, 0.4, 0.4)
    drawing.via2(x, y)
    exits.append((gate, x, y))
    exits.append(body_exit(drawing, device, body))
    return exits


def bar_exits(drawing, device, source, drain, low, high):
    bar = {source: low + (high - low) * 0.3, drain: low + (high - low) * 0.7}
    left = device.ring.left + 0.3
    right = device.ring.right - 0.3
    exits = [(source, left, bar[source]), (drain, right, bar[drain])]
    for net, y in bar.items():
        drawing.box("m2", left - 0.2, y - 0.25, right + 0.2, y + 0.25)
    for number, stripe in enumerate(device.stripes):
        net = source if number % 2 == 0 else drain
        drawing.via1(stripe.center().x, bar[net])
    for x, y in ((left, bar[source]), (right, bar[drain])):
        drawing.via2(x, y)
    return exits


def chain_exits(drawing, device, ends, body):
    bottoms = [item for item in device.terminals if item.center().y < device.box.center().y]
    tops = [item for item in device.terminals if item.center().y > device.box.center().y]
    bottoms.sort(key=lambda item: item.left)
    tops.sort(key=lambda item: item.left)
    for number in range(len(tops) - 1):
        side = bottoms if number % 2 == 0 else tops
        first, second = side[number], side[number + 1]
        y = first.center().y
        drawing.box("m1", first.left, y - 0.3, second.right, y + 0.3)
    exits = []
    for net, terminal in zip(ends, (tops[0], tops[-1])):
        x, y = terminal.center().x, terminal.top - 0.3
        drawing.via1(x, y)
        drawing.via2(x, y)
        exits.append((net, x, y))
    exits.append(body_exit(drawing, device, body))
    return exits


def generator_of(name, members, devices):
    nets, model, parameters = devices[members[0]]
    kind = model.replace("sky130_fd_pr__", "")
    if kind in ("nfet_01v8", "pfet_01v8"):
        fingers = FINGERS[name]
        return model, {"w": round(float(parameters["w"]) / fingers, 4), "l": parameters["l"],
                       "nf": fingers, "m": 1, "topc": 1, "botc": 0, **RING}
    if kind.startswith("res_high_po"):
        return model, {"l": parameters["l"], "nx": len(members), **RING}
    if kind == "cap_mim_m3_1":
        count = len(members)
        columns = 2 if count % 2 == 0 else 1
        return model, {"w": parameters["w"], "l": parameters["l"], "nx": columns, "ny": count // columns}
    raise SystemExit(f"no generator for {name} ({model})")


def check_chain(name, members, devices):
    """The schematic's segments must run from one end of the chain to the other in order."""
    start, end = CHAINS[name].split()
    net = start
    for member in members:
        nets = devices[member][0]
        if nets[0] != net:
            raise SystemExit(f"{member} does not continue the chain of {name} from {net}")
        net = nets[1]
    if net != end:
        raise SystemExit(f"the chain of {name} ends on {net}, not {end}")


def main():
    devices = read_schematic(SCHEMATIC)
    groups = {name: group(devices, name) for name in ROW + SIDE_CAPS + UPPER_CAPS + UPPER_DEVICES}
    listed = {member for members in groups.values() for member in members}
    if listed != set(devices):
        raise SystemExit(f"placement and schematic differ: {sorted(listed ^ set(devices))}")
    for name in CHAINS:
        check_chain(name, groups[name], devices)

    requests = []
    for name, members in groups.items():
        generator, values = generator_of(name, members, devices)
        requests.append((f"{CELL}_{name}", generator, values))
    paths = magic.generate(WORK, requests)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    cells = {name: load(layout, paths[f"{CELL}_{name}"], name, CELL) for name in groups}
    exits = []
    drops = []

    # device row
    row_y = 0.0
    x = 1.0
    row_top = row_y
    previous = None
    for name in ROW:
        members = groups[name]
        nets, model, _ = devices[members[0]]
        if previous is not None and ("pfet" in model) != ("pfet" in previous):
            x += WELL_GAP - GAP
        device = Device(drawing, cells[name], x + 0.8, row_y)
        if name in CHAINS:
            exits += chain_exits(drawing, device, CHAINS[name].split(), nets[2])
        else:
            exits += mos_exits(drawing, device, nets)
        x = device.box.right + GAP
        row_top = max(row_top, device.box.top)
        previous = model
    row_right = x - GAP

    # decoupling arrays beside the device row
    x = row_right + CAP_GAP + 1.0
    side = {}
    for name in SIDE_CAPS:
        side[name] = Device(drawing, cells[name], x, row_y)
        x = side[name].box.right + CAP_GAP
        row_top = max(row_top, side[name].box.top)

    # channel of tracks, one a net
    nets = list(TRACKS)
    missing = {net for net, _, _ in exits} - set(nets)
    if missing:
        raise SystemExit(f"no track for {sorted(missing)}")
    channel = snap(row_top + 1.5)
    track_y = {net: channel + number * PITCH for number, net in enumerate(nets)}
    channel_top = channel + (len(nets) - 1) * PITCH

    # upper decoupling row
    upper_y = snap(channel_top + 3.0)
    x = 1.0
    upper = {}
    for name in UPPER_CAPS:
        upper[name] = Device(drawing, cells[name], x, upper_y)
        x = upper[name].box.right + CAP_GAP

    # pass devices above the channel, their stubs running down to it
    y = upper_y
    for number, name in enumerate(UPPER_DEVICES):
        device = Device(drawing, cells[name], x + number * STACK_SHIFT, y)
        exits += mos_exits(drawing, device, devices[groups[name][0]][0])
        y = device.box.top + GAP

    for placed, upward in ((side, True), (upper, False)):
        for name, device in placed.items():
            top_net, bottom_net = devices[groups[name][0]][0]
            for item, net in [(plate, top_net) for plate in device.plates] + \
                             [(strip, bottom_net) for strip in device.strips]:
                width = min(DROP, item.width())
                y = item.top if upward else item.bottom
                low, high = item.left + width / 2 + 0.3, item.right - width / 2 - 0.3
                if low > high:
                    low = high = item.center().x
                drops.append((net, low, high, width, y))

    # stubs from device exits to their tracks
    stubs = []
    for net, x, y in exits:
        ty = track_y[net]
        drawing.box("m3", x - STUB / 2, min(y, ty) - 0.2, x + STUB / 2, max(y, ty) + 0.2)
        drawing.via2(x, ty)
        stubs.append((x, y, ty))

    # drops from the capacitors to their tracks, landing beside the stubs
    placed = []
    for net, low, high, width, y in drops:
        ty = track_y[net]
        x, jog, side = landing(stubs, placed, track_y, net, low, high, width, y)
        placed.append((net, x, width + 2 * abs(jog), y))
        drawing.box("m4", x - width / 2, min(y, ty) - 0.25, x + width / 2, max(y, ty) + 0.25)
        drawing.box("m4", min(x, x + jog) - DROP / 2, ty - 0.25, max(x, x + jog) + DROP / 2, ty + 0.25)
        x += jog
        drawing.centred("via3", x, ty, 0.2, 0.2)
        drawing.box("m3", x - 0.25 if side > 0 else x + 0.25, ty - 0.25,
                    x + 0.7 if side > 0 else x - 0.7, ty + 0.25)
        drawing.via2(x + 0.45 * side, ty)

    # tracks
    right_edge = snap(max(top.dbbox().right, row_right) + 1.0)
    xs = {}
    for net, x, _ in exits:
        xs.setdefault(net, []).append(x)
    for net, x, _, _ in placed:
        xs.setdefault(net, []).append(x)
    for net in nets:
        ty = track_y[net]
        if net in PORTS:
            left, right = 0.0, right_edge
        else:
            left, right = min(xs[net]) - 1.0, max(xs[net]) + 1.0
        drawing.box("m2", left, ty - TRACK / 2, right, ty + TRACK / 2)

    # ports at the left end of each port track
    for net in PORTS:
        ty = track_y[net]
        drawing.box("m2_pin", 0.0, ty - TRACK / 2, 1.0, ty + TRACK / 2)
        for layer in ("m2_label", "m2_pin"):
            top.shapes(drawing.index[layer]).insert(db.DText(net, db.DTrans(db.DVector(0.5, snap(ty)))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"{OUTPUT}: {box.left:.2f} {box.bottom:.2f} {box.right:.2f} {box.top:.2f}, "
          f"{box.width():.2f} x {box.height():.2f} um")
    for net in PORTS:
        print(f"  {net}: left edge, y = {track_y[net]:.2f}")


def landing(stubs, placed, track_y, net, low, high, width, y):
    """A drop position and the side of its via2 where no stub and no other drop passes."""
    ty = track_y[net]
    middle = snap((low + high) / 2)
    candidates = sorted({snap(min(max(middle + step * 0.5, low), high)) for step in range(-60, 61)},
                        key=lambda item: abs(item - middle))
    for x in candidates:
        for jog in (0.0, -0.5, 0.5, -1.0, 1.0, -1.5, 1.5):
            if drop_blocked(placed, track_y, x, width + 2 * abs(jog), y, ty):
                continue
            for side in (1, -1):
                left, right = sorted((x + jog + 0.45 * side, x + jog))
                blocked = any(min(sy, sty) - 0.2 < ty + 0.55 and ty - 0.55 < max(sy, sty) + 0.2 and
                              sx - STUB / 2 - 0.3 < right + 0.25 and left - 0.25 < sx + STUB / 2 + 0.3
                              for sx, sy, sty in stubs)
                if not blocked:
                    return x, jog, side
    raise SystemExit(f"no room to land the drop of {net} from y = {y:.2f}")


def drop_blocked(placed, track_y, x, width, y, ty):
    span = sorted((y, ty))
    for other, ox, owidth, oy in placed:
        if abs(x - ox) < (width + owidth) / 2 + 0.3:
            other_span = sorted((oy, track_y[other]))
            if span[0] < other_span[1] + 0.6 and other_span[0] < span[1] + 0.6:
                return True
    return False


if __name__ == "__main__":
    main()
