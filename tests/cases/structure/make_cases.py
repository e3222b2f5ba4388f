import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]

# the rings that the cases draw, in um; only the structure check reads them
RINGS = {
    "sky130": {
        "tap": (65, 44), "implant": (94, 20), "contact": (66, 44), "stack": [(67, 20), (67, 44)],
        "metal1": (68, 20), "label": (68, 5), "width": 0.41, "cut": 0.17, "pitch": 0.58,
    },
    "sg13g2": {
        "tap": (1, 0), "implant": (14, 0), "contact": (6, 0), "stack": [],
        "metal1": (8, 0), "label": (8, 25), "width": 0.41, "cut": 0.16, "pitch": 0.4,
    },
}

# distance between the two rows of a two-row case, in um
ROW_SPACING = 30.0


def build(kit, cell):
    target = f"build/{kit}/gds/{cell}.gds"
    done = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"make {target} failed:\n{done.stdout}{done.stderr}")
    return ROOT / target


def load(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout


def last(cell, *names):
    found = [instance for instance in cell.each_inst() if instance.cell.name in names]
    return max(found, key=lambda instance: instance.trans.disp.x)


def rename_text(cell, old, new):
    found = 0
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == old:
                text = shape.text
                text.string = new
                shape.text = text
                found += 1
    if not found:
        raise SystemExit(f"{cell.name} has no text {old}")


# the tap buffer under each cell
BUFFERS = ("row_buffer",)


def drop_dummy(cell):
    last(cell, *BUFFERS).delete()
    last(cell, "delay_cell").delete()


def drop_ring(cell):
    for instance in list(cell.each_inst()):
        if instance.cell.name.endswith("_ring"):
            instance.delete()


def draw_ring(layout, cell, box, kit, net="vss"):
    """A p+ tap ring whose middle line runs along box, with its contacts and label."""
    rule = RINGS[kit]
    half = rule["width"] / 2.0

    def band(layer, width):
        index = layout.layer(*layer)
        h = width / 2.0
        for side in (
            db.DBox(box.left - h, box.bottom - h, box.right + h, box.bottom + h),
            db.DBox(box.left - h, box.top - h, box.right + h, box.top + h),
            db.DBox(box.left - h, box.bottom - h, box.left + h, box.top + h),
            db.DBox(box.right - h, box.bottom - h, box.right + h, box.top + h),
        ):
            cell.shapes(index).insert(side)

    band(rule["tap"], rule["width"])
    band(rule["implant"], rule["width"] + 0.25)
    band(rule["metal1"], rule["width"])

    points = []
    for start, end, fixed, along_x in ((box.left, box.right, box.bottom, True), (box.left, box.right, box.top, True),
                                       (box.bottom, box.top, box.left, False), (box.bottom, box.top, box.right, False)):
        count = max(2, int((end - start) / rule["pitch"]))
        for step in range(1, count):
            position = start + step * (end - start) / count
            points.append((position, fixed) if along_x else (fixed, position))
    cut = rule["cut"] / 2.0
    for layer in [rule["contact"]] + rule["stack"]:
        index = layout.layer(*layer)
        for x, y in points:
            cell.shapes(index).insert(db.DBox(x - cut, y - cut, x + cut, y + cut))

    cell.shapes(layout.layer(*rule["label"])).insert(db.DText(net, db.DTrans(box.left - half / 2, box.bottom)))


def ring_box(box, margin):
    return db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def add_tap_mux(layout, kit, x):
    """A listed block of its own: one tap buffer inside its own ring."""
    mux = layout.create_cell("tap_mux")
    buffer = last(layout.cell("delay_row"), *BUFFERS).cell
    mux.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(0, 0)))
    draw_ring(layout, mux, ring_box(mux.dbbox(), 1.0), kit)
    return mux, db.DTrans(x, 0)


def add_interpolator(layout, kit, x, ring=True):
    """The drawn interpolator, its ring kept or removed, as a cell of this layout."""
    drawn = load(build(kit, "interpolator"))
    cell = layout.create_cell("interpolator")
    cell.copy_tree(drawn.cell("interpolator"))
    if not ring:
        drop_ring(cell)
    return cell, db.DTrans(x, 0)


def copy_into(target, source, trans):
    for index in source.layout().layer_indexes():
        for shape in source.shapes(index).each():
            target.shapes(index).insert(shape, trans)
    for instance in source.each_inst():
        placed = instance.cell_inst.dup()
        placed.transform(trans)
        target.insert(placed)


def write(layout, folder, name):
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def make_cases(kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = build(kit, "delay_row")

    layout = load(source)
    write(layout, folder, "row")

    layout = load(source)
    drop_dummy(layout.cell("delay_row"))
    write(layout, folder, "no_dummy")

    layout = load(source)
    drop_ring(layout.cell("delay_row"))
    write(layout, folder, "no_ring")

    # a gap of 1 um across the middle of the ring's top side
    layout = load(source)
    ring = layout.cell("delay_row_ring")
    frame = ring.bbox()
    middle = frame.center().x
    cut = db.Region(db.Box(middle - 500, frame.top - 2000, middle + 500, frame.top + 10))
    for index in layout.layer_indexes():
        shapes = ring.shapes(index)
        kept = db.Region(shapes) - cut
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        if not kept.is_empty():
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)
    write(layout, folder, "ring_gap")

    # the row without its ring, inside the ring of the block that holds it
    layout = load(source)
    row = layout.cell("delay_row")
    drop_ring(row)
    core = layout.create_cell("phase_core")
    core.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, 0)))
    draw_ring(layout, core, ring_box(core.dbbox(), 2.0), kit)
    write(layout, folder, "no_ring_in_block")

    # the row without its ring, sharing an outer ring with another block
    layout = load(source)
    row = layout.cell("delay_row")
    drop_ring(row)
    chip = layout.create_cell("chip")
    chip.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, 0)))
    mux, where = add_tap_mux(layout, kit, row.dbbox().right + 5.0)
    chip.insert(db.DCellInstArray(mux.cell_index(), where))
    draw_ring(layout, chip, ring_box(chip.dbbox(), 2.0), kit)
    write(layout, folder, "no_ring_beside_block")

    # the row and the interpolator, each with its own ring, inside the ring of the block
    # that holds them, and the same with the interpolator's ring removed
    for name, ring in (("nested_rings", True), ("no_interpolator_ring_in_block", False)):
        layout = load(source)
        row = layout.cell("delay_row")
        core = layout.create_cell("phase_core")
        core.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, 0)))
        interpolator, where = add_interpolator(layout, kit, row.dbbox().right + 5.0, ring)
        core.insert(db.DCellInstArray(interpolator.cell_index(), where))
        draw_ring(layout, core, ring_box(core.dbbox(), 2.0), kit)
        write(layout, folder, name)

    # two rows in one layout, as two cells and as one cell, the bad one first and last
    for order, rows in (("good_first", ("good", "bad")), ("bad_first", ("bad", "good"))):
        layout = load(source)
        good = layout.cell("delay_row")
        bad = layout.create_cell("delay_row_short")
        copy_into(bad, good, db.Trans())
        drop_dummy(bad)
        chip = layout.create_cell("chip")
        height = good.dbbox().height() + ROW_SPACING
        for place, which in enumerate(rows):
            cell = good if which == "good" else bad
            chip.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, place * height)))
        write(layout, folder, f"two_rows_{order}")

        layout = load(source)
        good = layout.cell("delay_row")
        bad = layout.create_cell("delay_row_short")
        copy_into(bad, good, db.Trans())
        drop_dummy(bad)
        both = layout.create_cell("dual_row")
        step = round(height / layout.dbu)
        for place, which in enumerate(rows):
            copy_into(both, good if which == "good" else bad, db.Trans(0, place * step))
        write(layout, folder, f"one_cell_{order}")

    # the end dummy's tap buffer output under a tap's name
    layout = load(source)
    row = layout.cell("delay_row")
    rename_text(row, "bend_p", "b17_p")
    write(layout, folder, "dummy_load_renamed")

    # a pin on the end dummy's own output
    layout = load(source)
    row = layout.cell("delay_row")
    end = last(row, "delay_cell")
    for index in layout.layer_indexes():
        for shape in end.cell.shapes(index).each():
            if shape.is_text() and shape.text.string == "out_p":
                text = shape.text.transformed(end.trans)
                text.string = "end_p"
                row.shapes(index).insert(text)
    write(layout, folder, "dummy_output_pin")

    # unreadable inputs
    (folder / "garbled.gds").write_bytes(source.read_bytes()[:3000])

    layout = load(source)
    metal1 = layout.find_layer(*RINGS[kit]["metal1"])
    for cell in layout.each_cell():
        cell.shapes(metal1).clear()
    write(layout, folder, "no_metal1")
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in RINGS:
        raise SystemExit(f"usage: make_cases.py {'|'.join(RINGS)} FOLDER")
    make_cases(sys.argv[1], sys.argv[2])
