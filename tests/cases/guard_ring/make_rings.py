import os
import sys

import klayout.db as db

# layers and sizes in um as lib/guard_ring.tcl draws them
KITS = {
    "sky130": {
        "layers": {"tap": (65, 44), "implant": (94, 20), "cut": (66, 44), "strip": (67, 20),
                   "via": (67, 44), "metal1": (68, 20), "label": (68, 5), "pin": (68, 16)},
        "tap_w": 0.41, "ring": 0.41, "pitch": 0.58, "cut_w": 0.17, "strip_w": 0.17,
        "implant_over": 0.125,
    },
    "sg13g2": {
        "layers": {"tap": (1, 0), "implant": (14, 0), "cut": (6, 0), "metal1": (8, 0),
                   "label": (8, 25), "pin": (8, 2)},
        "tap_w": 0.3, "ring": 0.41, "pitch": 0.4, "cut_w": 0.16, "strip_w": None,
        "implant_over": 0.03,
    },
}

# rings of separate tap islands, one under each contact, for the hand calculation
ISLAND_RINGS = {"small": (10.0, 10.0), "large": (20.0, 6.0)}
ISLAND_PITCH = 2.5


class Drawing:
    def __init__(self, kit, top):
        self.kit = KITS[kit]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*number) for name, number in self.kit["layers"].items()}

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.index[name]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        half = size / 2.0
        self.rect(name, x - half, y - half, x + half, y + half)

    def band(self, name, x1, y1, x2, y2, width):
        half = width / 2.0
        self.rect(name, x1 - half, y1 - half, x2 + half, y1 + half)
        self.rect(name, x1 - half, y2 - half, x2 + half, y2 + half)
        self.rect(name, x1 - half, y1 - half, x1 + half, y2 + half)
        self.rect(name, x2 - half, y1 - half, x2 + half, y2 + half)

    def label(self, net, x, y):
        ring = self.kit["ring"]
        self.rect("pin", -ring, -ring, 0.0, 0.0)
        self.cell.shapes(self.index["label"]).insert(db.DText(net, x, y))

    def contact(self, x, y, island):
        kit = self.kit
        if island:
            self.square("tap", x, y, kit["tap_w"])
            self.square("implant", x, y, kit["tap_w"] + 2 * kit["implant_over"])
            if kit["strip_w"]:
                self.square("strip", x, y, kit["strip_w"])
        self.square("cut", x, y, kit["cut_w"])
        if "via" in kit["layers"]:
            self.square("via", x, y, kit["cut_w"])

    def erase(self, x1, y1, x2, y2):
        gap = db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        for index in self.index.values():
            shapes = self.cell.shapes(index)
            kept = db.Region(shapes) - gap
            texts = [shape.dtext for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)

    def write(self, path):
        self.layout.write(path)


def contact_points(xa, ya, xb, yb, pitch):
    """Contact centres side by side, each side in order along it."""
    nx = max(2, int((xb - xa) / pitch))
    ny = max(2, int((yb - ya) / pitch))
    sides = []
    for y in (ya, yb):
        sides.append([(xa + i * (xb - xa) / nx, y) for i in range(1, nx)])
    for x in (xa, xb):
        sides.append([(x, ya + i * (yb - ya) / ny) for i in range(1, ny)])
    return sides


def guard_ring(kit, width=10.0, height=10.0, every=1, net="vss", top="guard_ring"):
    """The ring as lib/guard_ring.tcl draws it, with every n-th contact kept."""
    drawing = Drawing(kit, top)
    table = drawing.kit
    ring = table["ring"]
    xa, ya, xb, yb = -ring / 2, -ring / 2, width + ring / 2, height + ring / 2
    drawing.band("tap", xa, ya, xb, yb, table["tap_w"])
    drawing.band("implant", xa, ya, xb, yb, table["tap_w"] + 2 * table["implant_over"])
    drawing.band("metal1", xa, ya, xb, yb, ring)
    if table["strip_w"]:
        drawing.band("strip", xa, ya, xb, yb, table["strip_w"])
    for side in contact_points(xa, ya, xb, yb, table["pitch"]):
        for number, (x, y) in enumerate(side):
            if number % every == 0:
                drawing.contact(x, y, island=False)
    if net:
        drawing.label(net, xa, ya)
    return drawing


def island_ring(kit, width, height):
    """A metal1 ring over separate taps, one at each corner and at each pitch along the sides."""
    drawing = Drawing(kit, "guard_ring")
    ring = drawing.kit["ring"]
    xa, ya, xb, yb = -ring / 2, -ring / 2, width + ring / 2, height + ring / 2
    drawing.band("metal1", xa, ya, xb, yb, ring)
    points = [(xa, ya), (xb, ya), (xa, yb), (xb, yb)]
    for side in contact_points(xa, ya, xb, yb, ISLAND_PITCH):
        points += side
    for x, y in points:
        drawing.contact(x, y, island=True)
    drawing.label("vss", xa, ya)
    return drawing


def cut_across(drawing, side, height, width=10.0, gap=1.0):
    ring = drawing.kit["ring"]
    middle = height / 2.0
    if side == "right":
        drawing.erase(width - 0.1, middle - gap / 2, width + ring + 0.1, middle + gap / 2)
    else:
        drawing.erase(-ring - 0.1, middle - gap / 2, 0.1, middle + gap / 2)


def make(folder):
    os.makedirs(folder, exist_ok=True)
    for kit in KITS:
        guard_ring(kit).write(os.path.join(folder, f"{kit}_intact.gds"))
        guard_ring(kit, every=2).write(os.path.join(folder, f"{kit}_half.gds"))
        guard_ring(kit, net=None).write(os.path.join(folder, f"{kit}_unlabelled.gds"))

        cut = guard_ring(kit)
        cut_across(cut, "right", 10.0)
        cut.write(os.path.join(folder, f"{kit}_cut.gds"))

        # cut on both sides, so the upper half of the ring hangs free
        split = guard_ring(kit)
        cut_across(split, "right", 10.0)
        cut_across(split, "left", 10.0)
        split.write(os.path.join(folder, f"{kit}_split.gds"))

        for name, (width, height) in ISLAND_RINGS.items():
            island_ring(kit, width, height).write(os.path.join(folder, f"{kit}_islands_{name}.gds"))

    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rings.py FOLDER")
    make(sys.argv[1])
