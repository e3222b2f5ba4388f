import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

BLOCKS = ("delay_row", "interpolator", "phase_core", "tap_mux", "phase_detector", "supply_dac", "row_regulator")

DELAY_CELL = "delay_cell"
# the tap buffer under each cell
BUFFERS = ("row_buffer",)
CONVERTER = "level_converter"
LEAD_CELL = "lead_cell"
DELAY_OUTPUTS = ("out_p", "out_n")
BUFFER_INPUTS = ("in_p", "in_n")
BUFFER_OUTPUTS = ("b_p", "b_n")
# the end dummy's tap buffer may drive pins of this prefix: dummy tree inputs load it as
# every tap is loaded, and nothing else reads it
DUMMY_LOAD = "bend_"

# a stretch of ring further than this from a tap contact counts as a gap in its contacts, in um
CONTACT_REACH = 2.0


def sg13g2_tap(get):
    active = get("activ")
    return ((active & get("psd")) - get("nwell")) + ((active & get("nwell")) - get("psd"))


KITS = {
    "sky130": {
        "layers": {
            "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
            "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
            "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
        },
        "stack": ["poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"],
        "texts": {
            "poly": [(66, 5)], "li": [(67, 5)], "met1": [(68, 5)], "met2": [(69, 5)],
            "met3": [(70, 5)], "met4": [(71, 5)], "met5": [(72, 5)],
        },
        "metal1": "met1",
        "required": ["diff", "tap", "poly", "licon", "met1"],
        "tap": lambda get: get("tap"),
        "devices": lambda get: get("diff") + get("poly"),
        # a tap contact counts only with the mcon that takes it on to metal1
        "contacts": lambda get: get("licon").interacting(get("mcon")),
    },
    "sg13g2": {
        "layers": {
            "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
            "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
            "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
            "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
        },
        "stack": ["gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
                  "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"],
        "texts": {
            "metal1": [(8, 25), (8, 2)], "metal2": [(10, 25), (10, 2)], "metal3": [(30, 25), (30, 2)],
            "metal4": [(50, 25), (50, 2)], "metal5": [(67, 25), (67, 2)], "topmetal1": [(126, 25), (126, 2)],
            "topmetal2": [(134, 25), (134, 2)],
        },
        "metal1": "metal1",
        "required": ["activ", "gatpoly", "cont", "metal1"],
        "tap": sg13g2_tap,
        "devices": lambda get: (get("activ") - sg13g2_tap(get)) + get("gatpoly"),
        "contacts": lambda get: get("cont"),
    },
}


class InputError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.2f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-({um(box.right, dbu)}, {um(box.top, dbu)})"


# reading

def read_layout(path, top_name, kit_name):
    if kit_name not in KITS:
        raise InputError(f"unknown kit '{kit_name}' (known: {', '.join(sorted(KITS))})")
    kit = KITS[kit_name]
    if not Path(path).is_file():
        raise InputError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(top_name):
        tops = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise InputError(f"{path} has no cell {top_name} (top cells: {tops})")
    top = layout.cell(top_name)

    indexes = {}
    for name, (number, datatype) in kit["layers"].items():
        indexes[name] = layout.find_layer(number, datatype)
    for name in kit["required"]:
        index = indexes[name]
        number, datatype = kit["layers"][name]
        if index is None or db.RecursiveShapeIterator(layout, top, index).at_end():
            raise InputError(f"layer {name} ({number}/{datatype}) of {kit_name} is absent under {top_name}")
    return layout, top, indexes


class Scope:
    """Flat regions of one cell's tree, cached by layer name, in the cell's own coordinates."""

    def __init__(self, layout, cell, indexes):
        self.layout = layout
        self.cell = cell
        self.indexes = indexes
        self.regions = {}

    def get(self, name):
        if name not in self.regions:
            index = self.indexes.get(name)
            if index is None:
                self.regions[name] = db.Region()
            else:
                self.regions[name] = db.Region(db.RecursiveShapeIterator(self.layout, self.cell, index))
        return self.regions[name]

    def texts(self, layers):
        found = db.Texts()
        for number, datatype in layers:
            index = self.layout.find_layer(number, datatype)
            if index is not None:
                found += db.Texts(db.RecursiveShapeIterator(self.layout, self.cell, index))
        return found


# connectivity

def extract(layout, top, kit, indexes):
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    netlister.include_floating_subcircuits = True
    made = []
    for name in kit["stack"]:
        index = indexes.get(name)
        if index is None:
            made.append(None)
            continue
        region = netlister.make_layer(index, name)
        netlister.connect(region)
        for number, datatype in kit["texts"].get(name, []):
            text_index = layout.find_layer(number, datatype)
            if text_index is not None:
                netlister.connect(region, netlister.make_text_layer(text_index, f"{name}_{number}_{datatype}"))
        made.append(region)
    for lower, upper in zip(made, made[1:]):
        if lower is not None and upper is not None:
            netlister.connect(lower, upper)
    netlister.extract_netlist()
    return netlister


# rows

class Placement:
    def __init__(self, instance_cell, trans):
        self.name = instance_cell.name
        self.trans = trans
        self.frame = instance_cell.bbox()
        self.box = self.frame.transformed(trans)
        self.buffer = None
        self.subcircuit = None

    def along(self, direction):
        return self.trans.disp.x * direction.x + self.trans.disp.y * direction.y

    def across(self, direction):
        return self.trans.disp.x * direction.y - self.trans.disp.y * direction.x


def placements(cell):
    found = []
    for instance in cell.each_inst():
        for trans in instance.cell_inst.each_cplx_trans():
            found.append(Placement(instance.cell, trans))
    return found


def under(delay, buffer):
    # the tap buffer lies below the cell in the cell's own frame, however the cell is turned
    local = buffer.box.transformed(delay.trans.inverted())
    frame = delay.frame
    middle = local.center()
    return frame.left <= middle.x <= frame.right and local.top <= frame.center().y and middle.y < frame.bottom + frame.height() / 4


def find_rows(cell):
    found = placements(cell)
    delays = [placement for placement in found if placement.name == DELAY_CELL]
    buffers = [placement for placement in found if placement.name in BUFFERS]
    fronts = [placement for placement in found if placement.name in (CONVERTER, LEAD_CELL)]
    if len(delays) < 2:
        return []

    for delay in delays:
        below = [buffer for buffer in buffers if under(delay, buffer)]
        if below:
            delay.buffer = max(below, key=lambda buffer: buffer.box.transformed(delay.trans.inverted()).top)

    # cells in one line share their distance from the row's axis, whichever way they are turned
    lines = {}
    for placement in delays + fronts:
        turned = placement.trans * db.Vector(1, 0)
        axis = (1, 0) if abs(turned.x) >= abs(turned.y) else (0, 1)
        lines.setdefault((axis, placement.across(db.Vector(*axis))), []).append(placement)

    rows = []
    for (axis, _), members in lines.items():
        direction = db.Vector(*axis)
        members.sort(key=lambda placement: placement.along(direction))
        if sum(1 for member in members if member.name == DELAY_CELL and member.buffer) < 2:
            continue
        rows.append(Row(cell, direction, members))
    return rows


class Row:
    def __init__(self, cell, direction, members):
        self.cell = cell
        self.direction = direction
        self.members = members
        self.delays = [member for member in members if member.name == DELAY_CELL]
        steps = Counter(b.along(direction) - a.along(direction) for a, b in zip(self.delays, self.delays[1:]))
        self.pitch = steps.most_common(1)[0][0]

    def place(self, dbu):
        first = self.members[0].trans.disp
        return f"y={um(first.y, dbu)}" if self.direction.x else f"x={um(first.x, dbu)}"

    def position(self, placement, dbu):
        disp = placement.trans.disp
        return f"x={um(disp.x, dbu)}" if self.direction.x else f"y={um(disp.y, dbu)}"


def subcircuit_map(circuit, dbu):
    found = {}
    for subcircuit in circuit.each_subcircuit():
        disp = subcircuit.trans.disp
        name = subcircuit.circuit_ref().name.split("$")[0]
        found[(name, round(disp.x / dbu), round(disp.y / dbu))] = subcircuit
    return found


def net_at(subcircuit, pin_name):
    reference = subcircuit.circuit_ref()
    pin = reference.pin_by_name(pin_name)
    if pin is None:
        return None, False
    return subcircuit.net_for_pin(pin.id()), True


def is_pin(net):
    return bool(net.name) or net.pin_count() > 0


def check_end(row, end, neighbour, dbu):
    """Reasons for which the end cell is no dummy, none if it is one, and whether it drives pins."""
    reasons = []
    step = abs(end.along(row.direction) - neighbour.along(row.direction))
    if step != abs(row.pitch):
        reasons.append(f"stands {um(step, dbu)} um from its neighbour, off the row's pitch of {um(abs(row.pitch), dbu)} um")
    if end.buffer is None:
        reasons.append("has no tap buffer under it")
        return reasons, False
    if end.subcircuit is None or end.buffer.subcircuit is None:
        reasons.append("is connected to nothing")
        return reasons, False

    own = (end.subcircuit.id(), end.buffer.subcircuit.id())
    pins, others, fed = [], {}, False
    for output in DELAY_OUTPUTS:
        net, known = net_at(end.subcircuit, output)
        if not known:
            reasons.append(f"has no {output} pin")
            continue
        if net is None:
            continue
        if is_pin(net):
            pins.append(net.name or net.expanded_name())
        for reference in net.each_subcircuit_pin():
            subcircuit = reference.subcircuit()
            if subcircuit.id() == own[0]:
                continue
            if subcircuit.id() == own[1] and reference.pin().name() in BUFFER_INPUTS:
                fed = True
                continue
            others[subcircuit.id()] = subcircuit
    for output in BUFFER_OUTPUTS:
        net, known = net_at(end.buffer.subcircuit, output)
        if known and net is not None and is_pin(net):
            name = net.name or net.expanded_name()
            if name.startswith(DUMMY_LOAD):
                continue
            pins.append(name)

    if pins:
        reasons.insert(0, f"drives pins ({', '.join(sorted(set(pins)))})")
    if others:
        named = [f"{subcircuit.circuit_ref().name} at ({subcircuit.trans.disp.x:.2f}, {subcircuit.trans.disp.y:.2f})"
                 for subcircuit in others.values()]
        more = f" and {len(named) - 3} more" if len(named) > 3 else ""
        reasons.append(f"also feeds {', '.join(named[:3])}{more}")
    if not fed:
        reasons.append("does not feed its own tap buffer")
    return reasons, bool(pins)


def check_rows(layout, top, netlist):
    dbu = layout.dbu
    cells = [top] + [layout.cell(index) for index in top.called_cells()]
    violations, count = [], 0
    for cell in cells:
        rows = find_rows(cell)
        if not rows:
            continue
        circuit = netlist.circuit_by_name(cell.name)
        if circuit is None:
            raise InputError(f"{cell.name}: the extracted netlist has no circuit for the cell")
        subcircuits = subcircuit_map(circuit, dbu)
        for row in rows:
            count += 1
            for placement in row.delays + [delay.buffer for delay in row.delays if delay.buffer]:
                disp = placement.trans.disp
                placement.subcircuit = subcircuits.get((placement.name, disp.x, disp.y))
            violations += check_row(row, dbu)
    return violations, count


def check_row(row, dbu):
    name = row.cell.name
    members = row.members
    ends = []
    if members[0].name == CONVERTER:
        ends.append(list(members))
    elif members[-1].name == CONVERTER:
        ends.append(list(reversed(members)))
    else:
        ends = [list(members), list(reversed(members))]

    violations = []
    for order in ends:
        far = order[-1]
        delays = [member for member in order if member.name == DELAY_CELL]
        if far.name != DELAY_CELL:
            violations.append(f"{name}: the row at {row.place(dbu)} ends in {far.name} at {row.position(far, dbu)}, not in a dummy")
            continue
        reasons, drives = check_end(row, far, delays[-2], dbu)
        # a cell that drives pins is named by its place after the input cell, as the schematic does
        label = "the end cell"
        if drives and len(ends) == 1:
            label = "the input cell" if len(delays) == 1 else f"t{len(delays) - 2}"
        if reasons:
            violations.append(f"{name}: the row at {row.place(dbu)} ends in {label} at {row.position(far, dbu)}, "
                              f"which {' and '.join(reasons)}, not in a dummy")
    return violations


# rings

class Occurrence:
    def __init__(self, cell, trans, parent):
        self.cell = cell
        self.trans = trans
        self.parent = parent
        self.depth = 0 if parent is None else parent.depth + 1
        self.devices = None
        self.rings = []

    def within(self, other):
        """Whether this occurrence is other or lies inside it."""
        occurrence = self
        while occurrence is not None:
            if occurrence is other:
                return True
            occurrence = occurrence.parent
        return False

    def related(self, other):
        return self.within(other) or other.within(self)

    def describe(self, dbu):
        if self.parent is None:
            return self.cell.name
        disp = self.trans.disp
        return f"{self.cell.name} at ({um(disp.x, dbu)}, {um(disp.y, dbu)})"


def occurrences(layout, top):
    listed = {layout.cell(name).cell_index() for name in BLOCKS if layout.has_cell(name)}
    holding = set(listed)
    for index in listed:
        holding |= set(layout.cell(index).caller_cells())

    root = Occurrence(top, db.ICplxTrans(), None)
    found = [root]

    def walk(cell, trans, parent):
        for instance in cell.each_inst():
            child = instance.cell
            if child.cell_index() not in holding:
                continue
            for placement in instance.cell_inst.each_cplx_trans():
                where = trans * placement
                occurrence = parent
                if child.cell_index() in listed:
                    occurrence = Occurrence(child, where, parent)
                    found.append(occurrence)
                walk(child, where, occurrence)

    walk(top, db.ICplxTrans(), root)
    blocks = [occurrence for occurrence in found if occurrence.cell.name in BLOCKS]
    return root, blocks


class Ring:
    def __init__(self, hole, band, contacts_gap, labels):
        self.hole = hole
        self.region = db.Region(hole)
        self.band = band
        self.contacts_gap = contacts_gap
        self.labels = labels
        self.home = None
        self.owner = None
        self.shared = []

    def transformed(self, trans):
        gap = None if self.contacts_gap is None else self.contacts_gap.transformed(trans)
        return Ring(self.hole.transformed(trans), self.band.transformed(trans), gap, self.labels)

    @property
    def sound(self):
        return self.contacts_gap is None and bool(self.labels)

    def encloses(self, block):
        return not block.devices.is_empty() and (block.devices - self.region).is_empty()

    def touches(self, block):
        return not (block.devices & self.region).is_empty()


def rings_in(scope, kit, reach):
    get = scope.get
    band = (kit["tap"](get) & get(kit["metal1"])).merged()
    covered = (kit["contacts"](get) & band).sized(reach)
    metal1 = get(kit["metal1"]).merged()
    texts = scope.texts(kit["texts"].get(kit["metal1"], []))

    rings, open_bands = [], []
    for polygon in band.each():
        if polygon.holes() == 0:
            open_bands.append(polygon)
            continue
        region = db.Region(polygon)
        missing = region - covered
        gap = None if missing.is_empty() else missing.bbox()
        labels = sorted({text.string for text in texts.interacting(metal1.interacting(region)).each()})
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            rings.append(Ring(hole, polygon.bbox(), gap, labels))
    return rings, open_bands


def check_rings(layout, top, kit, indexes):
    dbu = layout.dbu
    reach = round(CONTACT_REACH / dbu)
    root, blocks = occurrences(layout, top)
    if not blocks:
        return [], 0

    cache = {}

    def local(cell):
        if cell.cell_index() not in cache:
            scope = Scope(layout, cell, indexes)
            rings, open_bands = rings_in(scope, kit, reach)
            cache[cell.cell_index()] = (rings, open_bands, kit["devices"](scope.get))
        return cache[cell.cell_index()]

    # every ring in top coordinates, at home in the deepest listed block that draws it
    rings, open_bands = {}, []
    for occurrence in sorted({root, *blocks}, key=lambda item: item.depth):
        found, bands, devices = local(occurrence.cell)
        occurrence.devices = devices.transformed(occurrence.trans)
        if occurrence is root:
            open_bands = bands
        for ring in found:
            placed = ring.transformed(occurrence.trans)
            placed = rings.setdefault(str(placed.hole), placed)
            placed.home = occurrence

    # a ring serves the one outermost block that it encloses, and only if no unrelated block lies inside it
    for ring in rings.values():
        if not ring.sound:
            continue
        inside = [block for block in blocks if block.within(ring.home) and ring.encloses(block)]
        outermost = [block for block in inside if not any(other is not block and block.within(other) for other in inside)]
        strangers = [block for block in blocks if outermost and not block.related(outermost[0]) and ring.touches(block)]
        if len(outermost) == 1 and not strangers:
            ring.owner = outermost[0]
            ring.owner.rings.append(ring)
        else:
            ring.shared = outermost + [block for block in strangers if block not in outermost]

    violations = []
    for block in blocks:
        if block.rings:
            continue
        if block.devices.is_empty():
            violations.append(f"{block.describe(dbu)}: holds no devices, so no ring can be judged around it")
            continue
        violations.append(f"{block.describe(dbu)}: no closed tap ring of its own encloses it; {ring_hint(block, rings.values(), open_bands, dbu)}")
    return violations, len(blocks)


def ring_hint(block, rings, open_bands, dbu):
    around = [ring for ring in rings if (block.devices - ring.region).is_empty()]
    if around:
        ring = min(around, key=lambda ring: ring.hole.area())
        where = f"the innermost ring around it, at {box_text(ring.band, dbu)},"
        if ring.contacts_gap is not None:
            return f"{where} has no tap contact near {box_text(ring.contacts_gap, dbu)}"
        if not ring.labels:
            return f"{where} carries no label on its metal1"
        if ring.owner is not None:
            return f"{where} is the ring of {ring.owner.describe(dbu)}"
        others = [other.describe(dbu) for other in ring.shared if other is not block]
        if others:
            return f"{where} also encloses {' and '.join(others)}"
        return f"{where} is drawn in {ring.home.describe(dbu)}, outside it"
    extent = block.devices.bbox()
    for band in open_bands:
        if band.bbox().contains(extent.p1) and band.bbox().contains(extent.p2):
            return f"the tap band at {box_text(band.bbox(), dbu)} around it is open"
    return "there is no tap ring around it"


def main(argv):
    if len(argv) != 4:
        print("usage: structure.py GDS TOPCELL KIT", file=sys.stderr)
        return 2
    path, top_name, kit_name = argv[1:]
    try:
        layout, top, indexes = read_layout(path, top_name, kit_name)
        kit = KITS[kit_name]
        netlister = extract(layout, top, kit, indexes)
        row_violations, row_count = check_rows(layout, top, netlister.netlist())
        ring_violations, ring_count = check_rings(layout, top, kit, indexes)
    except InputError as error:
        print(f"structure: {error}")
        return 2
    if row_count == 0 and ring_count == 0:
        print(f"structure: {top_name} holds no delay row and none of the blocks {', '.join(BLOCKS)}")
        return 2

    violations = row_violations + ring_violations
    for line in violations:
        print(line)
    rows = f"{row_count} row{'s' * (row_count != 1)}"
    rings = f"{ring_count} ring{'s' * (ring_count != 1)}"
    if violations:
        print(f"structure: {len(violations)} violation{'s' * (len(violations) != 1)} in {top_name} ({kit_name}), {rows} and {rings} checked")
        return 1
    print(f"structure: {top_name} ({kit_name}) passes, {rows} and {rings} checked")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
