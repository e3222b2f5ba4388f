"""Adds the nSD and EXTBlock layers to every rhigh resistor cell of an SG13G2 GDS.

Magic's GDS output leaves both layers out of its rhigh cells, although the kit's
cifoutput rules define them: nSD as 'bloat-all xres poly, grow 180' and EXTBlock as
'bloat-all pres,xres,nres (*poly)/a, grow 180', the same shape as the pSD that Magic
does write for the resistor. Without them Magic's own GDS input and the kit's LVS see
no rhigh device. The script copies each rhigh cell's pSD onto both layers and, if it
found any rhigh cell, writes the file back in place.

    python rhigh_implants.py FILE.gds
"""
import sys
from pathlib import Path

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PREFIX = "rhigh"


def add_implants(path):
    layout = db.Layout()
    layout.read(str(path))
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    targets = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]
    done = []
    for cell in layout.each_cell():
        if not cell.name.startswith(PREFIX):
            continue
        implant = db.Region(cell.shapes(psd)).merged()
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            raise ValueError(f"{path}: cell {cell.name} has no PolyRes {POLYRES}, so it is no rhigh")
        if implant.is_empty() or not (body - implant).is_empty():
            raise ValueError(f"{path}: cell {cell.name}: its pSD {PSD} does not cover its PolyRes")
        for layer in targets:
            if not cell.shapes(layer).is_empty():
                raise ValueError(f"{path}: cell {cell.name} already holds layer {layout.get_info(layer)}")
            cell.shapes(layer).insert(implant)
        done.append(cell.name)
    if done:
        layout.write(str(path))
    return done


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    path = Path(argv[1])
    if not path.is_file():
        print(f"rhigh_implants: no file {path}", file=sys.stderr)
        return 1
    try:
        done = add_implants(path)
    except (ValueError, RuntimeError) as error:
        print(f"rhigh_implants: {error}", file=sys.stderr)
        return 1
    print(f"rhigh_implants: {path}: {len(done)} rhigh cells given nSD and EXTBlock")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
