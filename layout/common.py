import klayout.db as db

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def read_schematic(path):
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        names = [word for word in words if "=" not in word]
        devices[names[0]] = (names[1:-1], names[-1], parameters)
    return devices


def boxes(region, dbu):
    return [polygon.bbox().to_dtype(dbu) for polygon in region.merged().each()]


def load(layout, path, name, cell_name):
    source = db.Layout()
    source.read(path)
    cell = layout.create_cell(f"{cell_name}_{name}")
    cell.copy_tree(source.top_cell())
    cell.flatten(-1, True)
    return cell


class Drawing:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.index = {key: layout.layer(*value) for key, value in layers.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def region(self, cell, layer, trans):
        return db.Region(cell.begin_shapes_rec(self.index[layer])).transformed(trans)


def mos_exits(drawing, cell, trans, nets):
    dbu = drawing.layout.dbu
    m1 = drawing.region(cell, "m1", trans)
    diff = drawing.region(cell, "diff", trans)
    tap = drawing.region(cell, "tap", trans)
    poly = drawing.region(cell, "poly", trans)
    ring = tap.bbox().to_dtype(dbu)
    centre = diff.bbox().to_dtype(dbu).center().y
    drain, gate, source, body = nets
    exits = []

    # source and drain stripes
    stripes = sorted(boxes(m1.interacting(diff), dbu), key=lambda item: item.left)
    for number, stripe in enumerate(stripes):
        x, y = snap(stripe.center().x), snap(stripe.center().y)
        exits.append((drain if number % 2 == 0 else source, x, y, "m1"))

    # gate pads joined by straps on both sides of the stripes
    pads = boxes(m1.interacting(poly).not_interacting(diff).not_interacting(tap), dbu)
    x_gate = ring.right + 0.45
    straps = []
    for side in (True, False):
        group = [pad for pad in pads if (pad.center().y > centre) == side]
        if group:
            left = min(pad.left for pad in group)
            bottom = min(pad.bottom for pad in group)
            top = max(pad.top for pad in group)
            drawing.box("m1", left, bottom, x_gate + 0.15, top)
            straps.append((bottom, top))
    low = min(strap[0] for strap in straps)
    high = max(strap[1] for strap in straps)
    drawing.box("m1", x_gate - 0.15, low, x_gate + 0.15, high)
    exits.append((gate, x_gate, snap((straps[0][0] + straps[0][1]) / 2), "m1"))

    exits.append(body_exit(drawing, m1, tap, ring, body))
    return exits


def body_exit(drawing, m1, tap, ring, net):
    guard = min(boxes(m1.interacting(tap), drawing.layout.dbu), key=lambda item: item.bottom)
    x_body = ring.left - 0.45
    drawing.box("m1", x_body - 0.15, guard.bottom, guard.left + 0.1, guard.top)
    return (net, x_body, snap(guard.center().y), "m1")
