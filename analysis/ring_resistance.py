import bisect
import os
import sys

# The network has a few hundred nodes, and BLAS threads on a loaded machine cost seconds.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy
import klayout.db as db

# Sheets are in ohm/sq and cuts in ohm a cut. The kit's high-end values are taken, so that
# one figure stands for every process corner. Magic's tech files give milliohms.
KITS = {
    "sky130": {
        # p+ tap outside the n-well
        "tap": {"drawn": [(65, 44)], "with": [(94, 20)], "without": [(64, 20)]},
        "labels": [(68, 5), (68, 16), (68, 20)],
        "layers": {
            # sky130A/libs.tech/magic/sky130A.tech, extract, variants (hrhc),(hrlc):
            # resist (*pdiff,*psd)/active 228000
            "tap": {"drawn": None, "sheet": 228.0},
            # same block: resist (allli)/locali 17000
            "li": {"drawn": (67, 20), "sheet": 17.0},
            # same block: resist (allm1)/metal1 145
            "metal1": {"drawn": (68, 20), "sheet": 0.145},
        },
        "cuts": [
            # same block: contact pdc,psc 840000
            {"name": "licon", "drawn": (66, 44), "lower": "tap", "upper": "li", "ohm": 840.0},
            # same block: contact mcon 23000
            {"name": "mcon", "drawn": (67, 44), "lower": "li", "upper": "metal1", "ohm": 23.0},
        ],
    },
    "sg13g2": {
        # p+ Activ outside the n-well and off the gates
        "tap": {"drawn": [(1, 0)], "with": [(14, 0)], "without": [(31, 0), (5, 0)]},
        "labels": [(8, 25), (8, 2), (8, 0)],
        "layers": {
            # ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, 2.13, RSPSD0 unsalicided
            # pSD-Activ, max 89 ohm/sq. The kit gives no sheet for salicided Activ and
            # Magic extracts none, so the unsalicided bound is taken.
            "tap": {"drawn": None, "sheet": 89.0},
            # ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, variants (hrhc),(hrlc):
            # resist (allm1)/metal1 135, as RSMET1 max in the process spec
            "metal1": {"drawn": (8, 0), "sheet": 0.135},
        },
        "cuts": [
            # same block: contact alldiffcont 22000, as RCM1PSD max in the process spec
            {"name": "Cont", "drawn": (6, 0), "lower": "tap", "upper": "metal1", "ohm": 22.0},
        ],
    },
}

SIDES = ("bottom", "right", "top", "left")

# One switching cell of a row faces the ring along about its own width (6.65 um on
# sky130, 7.78 um on sg13g2), so the current it injects is taken as spread over 5 um.
SECTION = 5.0


class RingError(Exception):
    pass


def read_layout(path, top, kit):
    if kit not in KITS:
        raise RingError(f"unknown kit '{kit}', known: {', '.join(sorted(KITS))}")
    if not os.path.isfile(path):
        raise RingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"cannot read {path}: {error}")
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise RingError(f"no cell '{top}' in {path} (cells: {names})")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def labels(layout, cell, layers, net):
    points = []
    for layer in layers:
        index = layout.find_layer(layer[0], layer[1])
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == net:
                text = shape.text.transformed(shapes.trans())
                points.append((text.x, text.y))
            shapes.next()
    return sorted(set(points))


def read_ring(layout, cell, kit, net):
    table = KITS[kit]
    tap = db.Region()
    for layer in table["tap"]["drawn"]:
        tap += region(layout, cell, layer)
    for layer in table["tap"]["with"]:
        tap &= region(layout, cell, layer)
    for layer in table["tap"]["without"]:
        tap -= region(layout, cell, layer)
    tap.merge()

    layers = {}
    for name, entry in table["layers"].items():
        layers[name] = tap if entry["drawn"] is None else region(layout, cell, entry["drawn"])
    cuts = {entry["name"]: region(layout, cell, entry["drawn"]) for entry in table["cuts"]}
    points = labels(layout, cell, table["labels"], net)
    return layers, cuts, points


# the ring's frame

def band_edge(union, frame, side):
    # Scan inwards from the outer edge: the band ends where the layers cover less than
    # half the side, so a cut on a side does not end it.
    left, bottom, right, top = frame.left, frame.bottom, frame.right, frame.top
    if side in ("bottom", "top"):
        span = right - left
        levels = sorted({edge.p1.y for edge in union.edges()})
    else:
        span = top - bottom
        levels = sorted({edge.p1.x for edge in union.edges()})
    if side in ("top", "right"):
        levels = levels[::-1]
    edge = levels[0]
    for a, b in zip(levels, levels[1:]):
        if side in ("bottom", "top"):
            strip = db.Box(left, min(a, b), right, max(a, b))
        else:
            strip = db.Box(min(a, b), bottom, max(a, b), top)
        if (union & db.Region(strip)).area() < 0.5 * span * abs(b - a):
            break
        edge = b
    return edge


class Frame:
    def __init__(self, union):
        box = union.bbox()
        self.inner = {side: band_edge(union, box, side) for side in SIDES}
        x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
        for side, outer in (("bottom", y0), ("top", y1), ("left", x0), ("right", x1)):
            if self.inner[side] == outer:
                raise RingError(f"no ring found: its {side} side is missing")
        if not (self.inner["left"] < self.inner["right"] and self.inner["bottom"] < self.inner["top"]):
            raise RingError("no ring found: the layers leave no opening inside")
        self.bands = {
            "bottom": db.Box(x0, y0, x1, self.inner["bottom"]),
            "top": db.Box(x0, self.inner["top"], x1, y1),
            "left": db.Box(x0, y0, self.inner["left"], y1),
            "right": db.Box(self.inner["right"], y0, x1, y1),
        }
        # corner centres, where the middle lines of two sides meet
        self.xs = ((x0 + self.inner["left"]) / 2.0, (x1 + self.inner["right"]) / 2.0)
        self.ys = ((y0 + self.inner["bottom"]) / 2.0, (y1 + self.inner["top"]) / 2.0)
        self.corners = {
            ("bottom", 0): "lower_left", ("bottom", 1): "lower_right",
            ("top", 0): "upper_left", ("top", 1): "upper_right",
            ("left", 0): "lower_left", ("left", 1): "upper_left",
            ("right", 0): "lower_right", ("right", 1): "upper_right",
        }

    def span(self, side):
        return self.xs if side in ("bottom", "top") else self.ys

    def region(self):
        ring = db.Region()
        for box in self.bands.values():
            ring.insert(box)
        ring.merge()
        return ring

    def place(self, x, y):
        """Side and position along it of a point, or its corner."""
        inside = [side for side in SIDES if self.bands[side].contains(db.Point(round(x), round(y)))]
        if not inside:
            return None
        if len(inside) > 1:
            side = "bottom" if "bottom" in inside else "top"
            end = 0 if "left" in inside else 1
            return ("corner", self.corners[(side, end)])
        side = inside[0]
        u = x if side in ("bottom", "top") else y
        low, high = self.span(side)
        if u <= low:
            return ("corner", self.corners[(side, 0)])
        if u >= high:
            return ("corner", self.corners[(side, 1)])
        return (side, u)


# the network

class Network:
    def __init__(self):
        self.index = {}
        self.keys = []
        self.resistors = []

    def node(self, key):
        if key not in self.index:
            self.index[key] = len(self.keys)
            self.keys.append(key)
        return self.index[key]

    def add(self, a, b, ohm, layer):
        self.resistors.append((self.node(a), self.node(b), ohm, layer))


def chain_key(layer, frame, side, u):
    low, high = frame.span(side)
    if u == low:
        return (layer, "corner", frame.corners[(side, 0)])
    if u == high:
        return (layer, "corner", frame.corners[(side, 1)])
    return (layer, side, u)


def widths(shapes, band, horizontal):
    """Breaks along the side and the layer's width across the band between them."""
    if horizontal:
        breaks = {band.left, band.right}
    else:
        breaks = {band.bottom, band.top}
    for edge in shapes.edges():
        breaks.add(edge.p1.x if horizontal else edge.p1.y)
    breaks = sorted(breaks)
    across = []
    for a, b in zip(breaks, breaks[1:]):
        window = db.Box(a, band.bottom, b, band.top) if horizontal else db.Box(band.left, a, band.right, b)
        across.append((shapes & db.Region(window)).area() / float(b - a))
    return breaks, across


def add_chains(network, frame, layers, sheets, stops):
    for name, shapes in layers.items():
        for side in SIDES:
            band = frame.bands[side]
            horizontal = side in ("bottom", "top")
            low, high = frame.span(side)
            breaks, across = widths(shapes & db.Region(band), band, horizontal)
            positions = {low, high}
            positions |= {u for u in stops[side] if low < u < high}
            positions |= {float(u) for u in breaks if low < u < high}
            positions = sorted(positions)

            # a piece with no width anywhere is an open
            for a, b in zip(positions, positions[1:]):
                ohm = 0.0
                for k in range(bisect.bisect_right(breaks, a) - 1, len(across)):
                    if breaks[k] >= b:
                        break
                    length = min(b, breaks[k + 1]) - max(a, breaks[k])
                    if length <= 0:
                        continue
                    if across[k] <= 0:
                        ohm = None
                        break
                    ohm += sheets[name] * length / across[k]
                if ohm:
                    network.add(chain_key(name, frame, side, a), chain_key(name, frame, side, b), ohm, name)


def measure(path, top, kit, net="vss"):
    layout, cell = read_layout(path, top, kit)
    table = KITS[kit]
    layers, cuts, points = read_ring(layout, cell, kit, net)
    dbu = layout.dbu

    if layers["tap"].is_empty():
        raise RingError(f"no ring found: no p+ tap diffusion in {top}")
    if not points:
        raise RingError(f"no label '{net}' on metal1 in {top}")

    union = db.Region()
    for shapes in layers.values():
        union += shapes
    union.merge()
    frame = Frame(union)
    ring = frame.region()
    stray = layers["tap"] - ring
    if not stray.is_empty():
        box = stray.bbox()
        raise RingError(f"tap diffusion off the ring at {box.left * dbu:.3f},{box.bottom * dbu:.3f} um")

    # the label's point on metal1
    x, y = points[0]
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    if (layers["metal1"] & probe).is_empty():
        raise RingError(f"label '{net}' at {x * dbu:.3f},{y * dbu:.3f} um is not on metal1")
    start = frame.place(x, y)
    if start is None:
        raise RingError(f"label '{net}' at {x * dbu:.3f},{y * dbu:.3f} um is not on the ring")

    # cuts landed on both of their layers
    joins = []
    stops = {side: set() for side in SIDES}
    if start[0] != "corner":
        stops[start[0]].add(start[1])
    for entry in table["cuts"]:
        missed = 0
        for polygon in cuts[entry["name"]].each():
            box = polygon.bbox()
            cut = db.Region(polygon)
            landed = all((cut & layers[entry[end]]).area() == cut.area() for end in ("lower", "upper"))
            place = frame.place(box.center().x, box.center().y) if landed else None
            if place is None:
                missed += 1
                continue
            if place[0] != "corner":
                stops[place[0]].add(place[1])
            joins.append((entry, place))
        if missed:
            print(f"note: {missed} {entry['name']} cuts off the ring or not landed on "
                  f"{entry['lower']} and {entry['upper']}, left out", file=sys.stderr)

    network = Network()
    sheets = {name: entry["sheet"] for name, entry in table["layers"].items()}
    add_chains(network, frame, layers, sheets, stops)
    for entry, place in joins:
        if place[0] == "corner":
            lower, upper = (entry["lower"],) + place, (entry["upper"],) + place
        else:
            lower = chain_key(entry["lower"], frame, place[0], place[1])
            upper = chain_key(entry["upper"], frame, place[0], place[1])
        network.add(lower, upper, entry["ohm"], entry["name"])

    if start[0] == "corner":
        origin = ("metal1",) + start
    else:
        origin = chain_key("metal1", frame, start[0], start[1])
    if origin not in network.index:
        raise RingError(f"label '{net}' is on no metal1 of the ring")
    return solve(network, network.index[origin], frame, dbu)


def solve(network, origin, frame, dbu):
    count = len(network.keys)
    neighbours = [[] for _ in range(count)]
    for a, b, _, _ in network.resistors:
        neighbours[a].append(b)
        neighbours[b].append(a)
    reached = {origin}
    queue = [origin]
    while queue:
        for other in neighbours[queue.pop()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)

    taps = [(a, b, ohm) for a, b, ohm, layer in network.resistors if layer == "tap"]
    if not taps:
        raise RingError("no ring found: the tap diffusion has no extent along the ring")
    open_ends = sorted({n for a, b, _ in taps for n in (a, b) if n not in reached})
    if open_ends:
        where = ", ".join(describe(network.keys[n], frame, dbu) for n in open_ends[:3])
        raise RingError(f"ring open: the tap at {where} is not connected to the label")

    # conductance matrix of the reached part, grounded at the label
    order = sorted(reached - {origin})
    position = {node: i for i, node in enumerate(order)}
    matrix = numpy.zeros((len(order), len(order)))
    for a, b, ohm, _ in network.resistors:
        if a not in reached:
            continue
        conductance = 1.0 / ohm
        for p, q in ((a, b), (b, a)):
            if p in position:
                matrix[position[p], position[p]] += conductance
                if q in position:
                    matrix[position[p], position[q]] -= conductance
    try:
        inverse = numpy.linalg.inv(matrix)
    except numpy.linalg.LinAlgError as error:
        raise RingError(f"the network could not be solved: {error}")

    def to_origin(node):
        return 0.0 if node == origin else inverse[position[node], position[node]]

    def between(a, b):
        if a == origin or b == origin:
            return to_origin(b if a == origin else a)
        i, j = position[a], position[b]
        return inverse[i, i] + inverse[j, j] - 2.0 * inverse[i, j]

    # A point splitting a piece of resistance r at fraction t sees
    # (1 - t) Ra + t Rb + t (1 - t) (r - Rab) from the label, with Rab over the whole network.
    worst, where = -1.0, None
    for a, b, ohm in taps:
        ra, rb = to_origin(a), to_origin(b)
        bend = ohm - between(a, b)
        t = 0.5 + (rb - ra) / (2.0 * bend) if bend > 1e-12 * ohm else (1.0 if rb > ra else 0.0)
        t = min(1.0, max(0.0, t))
        value = (1.0 - t) * ra + t * rb + t * (1.0 - t) * bend
        if value > worst:
            worst, where = value, (a, b, t)
    if not numpy.isfinite(worst):
        raise RingError("the network could not be solved")
    section = SECTION / dbu if SECTION else None
    spread = spread_worst(network, taps, inverse, position, origin, frame, section) if section else None
    return worst, point_of(network, where, frame, dbu), spread


def along(key, frame):
    """Distance along the ring's middle line from its lower left corner."""
    width = frame.xs[1] - frame.xs[0]
    height = frame.ys[1] - frame.ys[0]
    if key[1] == "corner":
        return {"lower_left": 0.0, "lower_right": width, "upper_right": width + height,
                "upper_left": 2 * width + height}[key[2]]
    side, u = key[1], key[2]
    if side == "bottom":
        return u - frame.xs[0]
    if side == "right":
        return width + u - frame.ys[0]
    if side == "top":
        return width + height + frame.xs[1] - u
    return 2 * width + height + frame.ys[1] - u


def spread_worst(network, taps, inverse, position, origin, frame, section):
    # A current spread evenly along a section of the tap sees, as its resistance, the
    # current-weighted mean of the section's voltages over the current. The section
    # slides round the ring in steps of a tenth of its length.
    perimeter = 2 * (frame.xs[1] - frame.xs[0] + frame.ys[1] - frame.ys[0])
    pieces = []
    for a, b, _ in taps:
        sa, sb = along(network.keys[a], frame), along(network.keys[b], frame)
        if sb < sa:
            a, b, sa, sb = b, a, sb, sa
        if sb - sa > perimeter / 2:
            a, b, sa, sb = b, a, sb, sa + perimeter
        pieces.append((a, b, sa, sb))
    worst = -1.0
    steps = max(1, int(round(10 * perimeter / section)))
    for k in range(steps):
        start = k * perimeter / steps
        current = numpy.zeros(len(position))
        total = 0.0
        for a, b, sa, sb in pieces:
            for shift in (0.0, perimeter):
                low, high = max(sa + shift, start), min(sb + shift, start + section)
                if high <= low:
                    continue
                share = (high - low) / section
                total += share
                middle = 0.5 * (low + high) - shift
                t = (middle - sa) / (sb - sa) if sb > sa else 0.5
                for node, weight in ((a, 1.0 - t), (b, t)):
                    if node != origin:
                        current[position[node]] += share * weight
        if total <= 0:
            continue
        voltage = inverse @ current
        value = float(current @ voltage) / (total * total)
        worst = max(worst, value)
    if worst < 0 or not numpy.isfinite(worst):
        raise RingError("the spread figure could not be formed")
    return worst


def describe(key, frame, dbu):
    if key[1] == "corner":
        return f"the {key[2].replace('_', ' ')} corner"
    side, u = key[1], key[2]
    if side in ("bottom", "top"):
        y = frame.ys[0] if side == "bottom" else frame.ys[1]
        return f"{u * dbu:.3f},{y * dbu:.3f} um"
    x = frame.xs[0] if side == "left" else frame.xs[1]
    return f"{x * dbu:.3f},{u * dbu:.3f} um"


def point_of(network, where, frame, dbu):
    a, b, t = where
    return describe(network.keys[a if t < 0.5 else b], frame, dbu)


def check_netlist(path, top, net):
    """The extracted cell must bring the label's net out as a port."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RingError(f"cannot read the netlist {path}: {error}")
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for card in cards:
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == top.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            if net.lower() not in ports:
                raise RingError(f"the extracted {top} in {path} has no port {net} (ports: {' '.join(ports) or 'none'})")
            return
    raise RingError(f"no subcircuit {top} in {path}")


def main(arguments):
    if len(arguments) not in (3, 4):
        print("usage: ring_resistance.py GDS TOPCELL KIT [NET]", file=sys.stderr)
        return 2
    path, top, kit = arguments[:3]
    net = arguments[3] if len(arguments) == 4 else "vss"
    try:
        ohm, where, spread = measure(path, top, kit, net)
        # under signoff, the measured ring must be the cell that was extracted
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], top, net)
    except RingError as error:
        print(f"ring_resistance: {error}", file=sys.stderr)
        return 1
    print(f"farthest tap point near {where}", file=sys.stderr)
    print(f"ring_point_ohm = {ohm:.6g}")
    print(f"ring_resistance_ohm = {spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
