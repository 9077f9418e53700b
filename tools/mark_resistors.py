import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


# EXTBlock enclosure of GatPoly (Rppd.d, Rhi.e)
ENCLOSURE_UM = 0.18


def mark(layout):
    """Covers the poly of each resistor cell with EXTBlock, and with nSD too on rhigh. Returns the count."""
    gatpoly = layout.layer(*GATPOLY)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        poly = db.Region(cell.begin_shapes_rec(gatpoly))
        if poly.is_empty():
            raise ValueError(f"{cell.name}: no poly")
        cover = poly.bbox().enlarged(grow, grow)
        cell.shapes(extblock).insert(cover)
        if kind == "rhigh":
            cell.shapes(nsd).insert(cover)
        marked += 1
    return marked


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: mark_resistors.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    count = mark(layout)
    if count == 0:
        sys.exit(f"{argv[1]}: no rppd or rhigh cell")
    layout.write(argv[2])
    print(f"marked {count} resistor cells")


if __name__ == "__main__":
    main(sys.argv)
