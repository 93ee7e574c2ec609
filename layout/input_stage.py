import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import magic
from common import load, snap

CELL = "input_stage"
OUTPUT = f"build/gds/{CELL}.gds"
WORK = f"build/layout/{CELL}"


LAYER = {
    "nsdm": (93, 44), "psdm": (94, 20), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "m1_label": (68, 5), "m1_pin": (68, 16), "m2_label": (69, 5), "m2_pin": (69, 16),
    "m3_label": (70, 5), "m3_pin": (70, 16),
}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
# metal 1 on the top and bottom of every guard ring; with all four sides the generator's corners fail DRC
RING = {"guard": 1, "viagb": 100, "viagt": 100}

# one row of the pair: twelve 7.5/1 fingers between two dummies on their own diffusion,
# inside the guard ring of a generated fifteen-finger device of the same size
ROWS = {"upper": "ABBAABBAABBA", "lower": "BAABBAABBAAB"}
PAIR_NETS = {"A": ("d1", "inn"), "B": ("d2", "inp")}

# folding sources in finger pairs that share a drain
FOLD_PAIRS = "ABBAABBA"
FOLD_NETS = {"A": "fold_a", "B": "fold_b"}

PAIR = {"w": 7.5, "l": 1, "m": 1, "topc": 1, "botc": 1}
DEVICES = [
    ("pair_ring", NFET, {**PAIR, "nf": 15, **RING}),
    ("pair_fingers", NFET, {**PAIR, "nf": 12, "guard": 0}),
    ("pair_dummy", NFET, {**PAIR, "nf": 1, "guard": 0}),
    ("tail", NFET, {"w": 6.5, "l": 1, "nf": 14, "m": 1, "topc": 1, "botc": 0, **RING}),
    ("fold", PFET, {"w": 11.375, "l": 1, "nf": 16, "m": 1, "topc": 1, "botc": 0, **RING}),
    ("rd", "sky130_fd_pr__res_high_po_0p35", {"l": 6.4, **RING}),
    ("cnm", "sky130_fd_pr__cap_mim_m3_1", {"w": 7, "l": 7}),
]

# origins of the generated cells
PAIR_X, LOWER_Y = 1.6, 1.4
ROW_PITCH = 9.64
TAIL_X = 24.9
RD1_X, RD1_Y = 24.9, 13.9
RD2_X, RD2_Y = 27.3, 11.4
FOLD_X, FOLD_Y = 30.9, 11.9
CAP_Y = 20.8
CAP_GAP = 0.8

# horizontal rails inside a pair row, relative to the row
RAILS = {"low": (1.75, 2.25), "mid": (4.285, 4.785), "high": (6.82, 7.32)}
ROW_RAILS = {
    "upper": {"high": "tail", "mid": "d1", "low": "d2"},
    "lower": {"high": "d2", "mid": "d1", "low": "tail"},
}
FOLD_RAILS = {"fold_a": (4.6, 6.0), "fold_b": (8.6, 10.0)}

# vertical straps on metal 3
INN_X = 0.25
INN_RAIL = 0.34
INP_X = 23.65
FOLD_A_X = 29.95
STRAP = 0.5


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

    def via1(self, x, y, m1=(0.26, 0.32)):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("m1", x, y, *m1)
        self.centred("m2", x, y, 0.32, 0.32)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.2, 0.2)
        self.centred("m2", x, y, 0.4, 0.4)
        self.centred("m3", x, y, 0.5, 0.5)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("m3", x, y, 0.5, 0.5)
        self.centred("m4", x, y, 0.5, 0.5)

    def vertical(self, x, bottom, top, layer="m3", width=STRAP):
        self.box(layer, x - width / 2, bottom, x + width / 2, top)

    def pin(self, layer, net, x, y, box):
        self.box(f"{layer}_pin", *box)
        for purpose in ("label", "pin"):
            self.top.shapes(self.index[f"{layer}_{purpose}"]).insert(
                db.DText(net, db.DTrans(snap(x), snap(y))))


class Device:
    """A generated device placed at (x, y), its stripes, gate pads and terminals as boxes."""

    def __init__(self, drawing, cell, x, y, mirror=False):
        trans = db.DCplxTrans(db.DTrans.M90) if mirror else db.DCplxTrans()
        shift = db.DCplxTrans(1, 0, False, x, y)
        self.trans = shift * trans
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        layout = drawing.layout

        def region(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).transformed(
                db.ICplxTrans(self.trans, layout.dbu))

        self.m1 = region((68, 20))
        self.m4 = region((71, 20))
        self.capm = region((89, 44))
        poly = region((66, 20))
        diff = region((65, 20))
        tap = region((65, 44))
        dbu = layout.dbu

        def boxes(shapes):
            return sorted((polygon.bbox().to_dtype(dbu) for polygon in shapes.merged().each()),
                          key=lambda item: (item.left, item.bottom))

        self.ring = tap.bbox().to_dtype(dbu)
        inner = self.m1.not_interacting(tap) if not tap.is_empty() else self.m1
        self.stripes = boxes(inner.interacting(diff)) if not diff.is_empty() else []
        pads = boxes(inner.interacting(poly).not_interacting(diff)) if not poly.is_empty() else []
        centre = diff.bbox().to_dtype(dbu).center().y if not diff.is_empty() else 0
        self.top_pads = [pad for pad in pads if pad.center().y > centre]
        self.bottom_pads = [pad for pad in pads if pad.center().y < centre]
        self.terminals = boxes(inner) if diff.is_empty() and not poly.is_empty() else []
        self.box = self.ring if not tap.is_empty() else cell.dbbox().transformed(self.trans)


def region_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def guard_cell(layout, donor):
    """The guard ring of a generated device, without the device."""
    tap = region_of(layout, donor, (65, 44))
    li = region_of(layout, donor, (67, 20)).interacting(tap)
    mcon = region_of(layout, donor, (67, 44)).inside(li)
    shapes = {
        (65, 44): tap,
        (94, 20): region_of(layout, donor, (94, 20)),
        (66, 44): region_of(layout, donor, (66, 44)).inside(tap),
        (67, 20): li,
        (67, 44): mcon,
        (68, 20): region_of(layout, donor, (68, 20)).interacting(mcon),
    }
    cell = layout.create_cell(f"{CELL}_pair_guard")
    for layer, region in shapes.items():
        cell.shapes(layout.layer(*layer)).insert(region)
    return cell


class PairRow:
    def __init__(self, drawing, cells, guard, x, y):
        layout = drawing.layout
        dbu = layout.dbu
        drawing.top.insert(db.DCellInstArray(guard.cell_index(), db.DCplxTrans(1, 0, False, x, y)))
        self.ring = region_of(layout, guard, (65, 44)).bbox().to_dtype(dbu).moved(x, y)
        span = region_of(layout, cells["pair_ring"], (65, 20)).bbox().to_dtype(dbu).moved(x, y)

        def diff(name):
            return region_of(layout, cells[name], (65, 20)).bbox().to_dtype(dbu)

        dummy, fingers = diff("pair_dummy"), diff("pair_fingers")
        gap = (span.width() - 2 * dummy.width() - fingers.width()) / 2
        lefts = [span.left, span.left + dummy.width() + gap, span.right - dummy.width()]
        names = ["pair_dummy", "pair_fingers", "pair_dummy"]
        self.devices = [Device(drawing, cells[name], snap(left - diff(name).left), snap(span.bottom - diff(name).bottom))
                        for name, left in zip(names, lefts)]
        active = self.devices[1]
        self.stripes = active.stripes
        self.top_pads = active.top_pads
        self.bottom_pads = active.bottom_pads

        # dummies: drains, sources and gates to the top and bottom of the ring
        for dummy in (self.devices[0], self.devices[2]):
            left, right = dummy.stripes[0].left, dummy.stripes[-1].right
            drawing.box("m1", left, self.ring.bottom + 0.1, right, dummy.stripes[0].bottom + 0.3)
            drawing.box("m1", left, dummy.stripes[0].top - 0.3, right, self.ring.top - 0.1)

        # one n+ implant over the dummies, the fingers and the gaps between them
        nsdm = region_of(layout, cells["pair_ring"], (93, 44)).bbox().to_dtype(dbu).moved(x, y)
        drawing.box("nsdm", nsdm.left, nsdm.bottom, nsdm.right, nsdm.top)


def rail_vias(drawing, stripe, bottom, top):
    x = stripe.center().x
    drawing.box("m1", x - 0.145, bottom + 0.05, x + 0.145, top - 0.05)
    y = bottom + 0.25
    while y <= top - 0.25 + 1e-6:
        drawing.centred("via1", x, y, 0.15, 0.15)
        y += 0.35


def pad_via(drawing, pad):
    x, y = pad.center().x, pad.center().y
    drawing.centred("m1", x, y, pad.width(), 0.26)
    drawing.centred("via1", x, y, 0.15, 0.15)


def stripe_nets(pattern):
    nets = []
    for stripe in range(len(pattern) + 1):
        if stripe % 2 == 1:
            nets.append("tail")
            continue
        left = pattern[stripe - 1] if stripe > 0 else None
        right = pattern[stripe] if stripe < len(pattern) else None
        if left and right and left != right:
            raise SystemExit(f"fingers beside stripe {stripe} of {pattern} differ")
        nets.append(PAIR_NETS[left or right][0])
    return nets


def main():
    paths = magic.generate(WORK, [(f"{CELL}_{name}", generator, values)
                                  for name, generator, values in DEVICES])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    cells = {name: load(layout, paths[f"{CELL}_{name}"], name, CELL) for name, _, _ in DEVICES}

    # input pair, two rows sharing the ring between them
    guard = guard_cell(layout, cells["pair_ring"])
    rows = {
        "lower": PairRow(drawing, cells, guard, PAIR_X, LOWER_Y),
        "upper": PairRow(drawing, cells, guard, PAIR_X, LOWER_Y + ROW_PITCH),
    }
    row_left = rows["lower"].ring.left
    row_right = rows["lower"].ring.right
    centre = (row_left + row_right) / 2
    strap_x = {"d2": centre - 0.9, "tail": centre, "d1": centre + 0.9}

    for name, row in rows.items():
        pattern = ROWS[name]
        nets = stripe_nets(pattern)
        y0 = row.ring.bottom + 0.085
        rails = {ROW_RAILS[name][key]: (y0 + low, y0 + high) for key, (low, high) in RAILS.items()}
        for stripe, net in zip(row.stripes, nets):
            rail_vias(drawing, stripe, *rails[net])
        for net, (low, high) in rails.items():
            right = row_right
            if name == "upper" and net in ("d1", "d2"):
                right = (RD1_X if net == "d1" else RD2_X) + 1.0
            if name == "lower" and net == "tail":
                right = None
            if right is not None:
                drawing.box("m2", row_left - 0.2, low, right, high)
        for net in rails:
            drawing.via2(strap_x[net], sum(rails[net]) / 2)

        # gates: inn on the outer pad rows, inp on the pad rows between the rows
        outer, inner = (row.top_pads, row.bottom_pads) if name == "upper" else (row.bottom_pads, row.top_pads)
        for pads, letter in ((outer, "A"), (inner, "B")):
            for pad, finger in zip(pads, pattern):
                if finger == letter:
                    pad_via(drawing, pad)
        y = outer[0].center().y
        last = max(pad.right for pad, finger in zip(outer, pattern) if finger == "A")
        drawing.box("m2", INN_X, y - INN_RAIL / 2, last, y + INN_RAIL / 2)
        drawing.via2(INN_X, y)

    # inp band over the pad rows between the rows
    lower, upper = rows["lower"], rows["upper"]
    drawing.box("psdm", lower.ring.left - 0.125, lower.ring.top - 0.17, lower.ring.right + 0.125, upper.ring.bottom + 0.17)
    band_bottom = lower.top_pads[0].center().y - 0.25
    band_top = upper.bottom_pads[0].center().y + 0.25
    drawing.box("m2", row_left + 0.2, band_bottom, INP_X + 0.25, band_top)
    drawing.via2(INP_X, (band_bottom + band_top) / 2)

    # tail beside the pair, its drains on the lower row's tail rail
    tail = Device(drawing, cells["tail"], TAIL_X, LOWER_Y)
    y0 = lower.ring.bottom + 0.085
    low, high = y0 + RAILS["low"][0], y0 + RAILS["low"][1]
    for number, stripe in enumerate(tail.stripes):
        if number % 2:
            rail_vias(drawing, stripe, low, high)
        else:
            drawing.box("m1", stripe.left, tail.ring.bottom + 0.1, stripe.right, stripe.bottom + 0.1)
    drawing.box("m2", row_left - 0.2, low, tail.stripes[-2].right + 0.1, high)
    pads = tail.top_pads
    drawing.box("m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    pad_via(drawing, pads[-1])
    nbias_y = pads[-1].center().y

    # drain resistors
    rd1 = Device(drawing, cells["rd"], RD1_X, RD1_Y)
    rd2 = Device(drawing, cells["rd"], RD2_X, RD2_Y)
    for resistor in (rd1, rd2):
        for terminal in resistor.terminals:
            x = terminal.center().x
            drawing.box("m1", x - 0.145, terminal.bottom, x + 0.145, terminal.top)
    # resistor rings to the tail ring
    for resistor in (rd1, rd2):
        x = resistor.ring.center().x
        drawing.box("m1", x - 0.3, tail.ring.top - 0.1, x + 0.3, resistor.ring.bottom + 0.1)

    upper_y0 = upper.ring.bottom + 0.085
    d1_rail = (upper_y0 + RAILS["mid"][0], upper_y0 + RAILS["mid"][1])
    d2_rail = (upper_y0 + RAILS["low"][0], upper_y0 + RAILS["low"][1])
    rd1_low, rd1_high = sorted(rd1.terminals, key=lambda item: item.bottom)
    rd2_low, rd2_high = sorted(rd2.terminals, key=lambda item: item.bottom)
    drawing.via1(rd1_low.center().x, (max(d1_rail[0], rd1_low.bottom) + d1_rail[1]) / 2)
    drawing.via1(rd2_low.center().x, (max(d2_rail[0], rd2_low.bottom) + d2_rail[1]) / 2)

    # folding sources
    fold = Device(drawing, cells["fold"], FOLD_X, FOLD_Y)
    y0 = fold.ring.bottom + 0.085
    rails = {net: (y0 + low, y0 + high) for net, (low, high) in FOLD_RAILS.items()}
    for number, stripe in enumerate(fold.stripes):
        if number % 2:
            rail_vias(drawing, stripe, *rails[FOLD_NETS[FOLD_PAIRS[number // 2]]])
        else:
            drawing.box("m1", stripe.left, fold.ring.bottom + 0.1, stripe.right, stripe.bottom + 0.1)
    pads = fold.top_pads
    drawing.box("m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    pad_via(drawing, pads[-1])
    pbias_y = pads[-1].center().y

    right_edge = snap(fold.ring.right + 0.7)
    fold_a, fold_b = rails["fold_a"], rails["fold_b"]
    drawing.box("m2", FOLD_A_X - 0.25, fold_a[0], right_edge, fold_a[1])
    drawing.box("m2", rd2_high.left - 0.1, fold_b[0], right_edge, fold_b[1])
    drawing.via1(rd2_high.center().x, (fold_b[0] + min(fold_b[1], rd2_high.top)) / 2)
    drawing.via2(FOLD_A_X, sum(fold_a) / 2)
    y = rd1_high.center().y
    drawing.via1(rd1_high.center().x, y)
    drawing.box("m2", rd1_high.left - 0.1, y - 0.3, FOLD_A_X + 0.25, y + 0.3)
    drawing.via2(FOLD_A_X, y)
    drawing.vertical(FOLD_A_X, sum(fold_a) / 2 - 0.25, y + 0.25)

    drawing.box("m2", pads[-1].center().x - 0.2, pbias_y - 0.3, right_edge, pbias_y + 0.3)
    drawing.box("m2", tail.top_pads[-1].center().x - 0.2, nbias_y - 0.25, right_edge, nbias_y + 0.25)

    # negative miller capacitors, mirrored about the pair's centre line
    width = cells["cnm"].dbbox().width()
    cnm1 = Device(drawing, cells["cnm"], centre - CAP_GAP / 2 - width, CAP_Y)
    cnm2 = Device(drawing, cells["cnm"], centre + CAP_GAP / 2 + width, CAP_Y, mirror=True)

    # straps over the pair from the lower row's rails up to the rails of the upper row,
    # and for the drains on to the bottom plates
    lower_rail = {net: RAILS[key] for key, net in ROW_RAILS["lower"].items()}
    upper_rail = {net: RAILS[key] for key, net in ROW_RAILS["upper"].items()}
    for net in ("d1", "d2", "tail"):
        start = lower.ring.bottom + 0.085 + lower_rail[net][0]
        end = CAP_Y + 1.0 if net != "tail" else upper.ring.bottom + 0.085 + upper_rail[net][1]
        drawing.vertical(strap_x[net], start, end)

    # top plates: inn to the left edge strap, inp to the right strap
    link_y = CAP_Y + 3.7
    plate1 = max((polygon.bbox().to_dtype(layout.dbu) for polygon in cnm1.m4.interacting(cnm1.capm).each()),
                 key=lambda item: item.width())
    plate2 = max((polygon.bbox().to_dtype(layout.dbu) for polygon in cnm2.m4.interacting(cnm2.capm).each()),
                 key=lambda item: item.width())
    drawing.box("m4", INN_X - 0.2, link_y - 0.4, plate1.left + 0.3, link_y + 0.4)
    drawing.via3(INN_X, link_y)
    drawing.box("m4", plate2.right - 0.3, link_y - 0.4, INP_X + 0.25, link_y + 0.4)
    drawing.via3(INP_X, link_y)

    # supplies
    bottom_edge = 0.0
    drawing.box("m1", 0.0, bottom_edge, right_edge, lower.ring.bottom + 0.2)
    vdd_bottom = max(cnm1.box.top, fold.ring.top) + 0.4
    top_edge = snap(vdd_bottom + 1.0)
    drawing.box("m1", fold.ring.left, vdd_bottom, right_edge, top_edge)
    for x in (fold.ring.left + 2.0, fold.ring.center().x, fold.ring.right - 2.0):
        drawing.box("m1", x - 0.5, fold.ring.top - 0.2, x + 0.5, vdd_bottom + 0.1)

    # input straps
    inn_low = lower.bottom_pads[0].center().y - INN_RAIL / 2
    drawing.vertical(INN_X, inn_low, link_y + 0.4, width=0.4)
    drawing.vertical(INP_X, bottom_edge, link_y + 0.4)

    # ports
    middle = (inn_low + link_y) / 2
    drawing.pin("m3", "inn", INN_X, middle, (INN_X - 0.2, middle - 0.5, INN_X + 0.2, middle + 0.5))
    drawing.pin("m3", "inp", INP_X, bottom_edge + 0.5, (INP_X - 0.25, bottom_edge, INP_X + 0.25, bottom_edge + 1.0))
    for net, (low, high) in (("fold_a", fold_a), ("fold_b", fold_b),
                             ("pbias", (pbias_y - 0.3, pbias_y + 0.3)),
                             ("nbias", (nbias_y - 0.25, nbias_y + 0.25))):
        drawing.pin("m2", net, right_edge - 0.5, (low + high) / 2, (right_edge - 1.0, low, right_edge, high))
    drawing.pin("m1", "vss", 5.0, (bottom_edge + lower.ring.bottom) / 2,
                (4.0, bottom_edge, 6.0, lower.ring.bottom))
    drawing.pin("m1", "vdd", fold.ring.center().x, (vdd_bottom + top_edge) / 2,
                (fold.ring.center().x - 1.0, vdd_bottom, fold.ring.center().x + 1.0, top_edge))

    # the generated donor of the pair's guard ring is not placed
    layout.delete_cell(cells["pair_ring"].cell_index())
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"{OUTPUT}: {box.left:.2f} {box.bottom:.2f} {box.right:.2f} {box.top:.2f}, "
          f"{box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
