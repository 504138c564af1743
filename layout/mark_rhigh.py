"""Adds the nSD (7/0) and EXTBlock (111/0) layers that Magic leaves out of an rhigh in its GDS.

Usage: $PYTHON_EXE layout/mark_rhigh.py build/layout/tia_opamp.gds
"""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd, salicide_block = layout.layer(14, 0), layout.layer(28, 0)
    nsd, ext_block = layout.layer(7, 0), layout.layer(111, 0)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"mark_rhigh: {cell.name} has no pSD to copy")

        # As in the kit's own rhigh: nSD on the pSD, EXTBlock over both heads and the body
        cell.shapes(nsd).insert(implant)
        cell.shapes(ext_block).insert((implant + db.Region(cell.shapes(salicide_block))).merged())
        marked += 1
    if not marked:
        sys.exit(f"mark_rhigh: no rhigh cell in {path}")
    layout.write(path)
    print(f"mark_rhigh: {marked} rhigh cells marked in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
