# ============================================================================
# gds_post.py   add the rppd EXTBlock layer to a Magic GDS
# ============================================================================
"""Magic writes rppd without EXTBlock, which the kit's rules and extraction
expect over pSD and SalBlock of every unsilicided poly resistor. The layer is
added to each rppd cell as the union of those two layers, as the kit's own
rppd cell draws it."""

import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    """Adds EXTBlock to every rppd cell and returns the number of cells."""
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        if region.is_empty():
            raise ValueError(f"{cell.name} has no pSD or SalBlock")
        cell.shapes(extblock).insert(region.merged())
        count += 1
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: gds_post.py LAYOUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    count = add_extblock(layout)
    if count == 0:
        print(f"{argv[1]}: no rppd cell, nothing added")
        return 0
    layout.write(argv[1])
    print(f"{argv[1]}: EXTBlock added to {count} rppd cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
