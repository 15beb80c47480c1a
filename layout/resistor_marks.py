# ==============================================================================
# resistor_marks.py  adds resistor marker layers that Magic leaves out
# ==============================================================================

import sys

import klayout.db as db

GAT_POLY = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
MARGIN   = 0.2  # um around the poly of the string


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GAT_POLY)
    marks = {name: layout.layer(*pair) for name, pair in (("nsd", NSD), ("ext", EXTBLOCK))}
    grow = int(round(MARGIN / layout.dbu))
    for cell in layout.each_cell():
        name = cell.name.lower()
        if not name.startswith(("rhigh", "rppd")):
            continue
        region = db.Region(cell.begin_shapes_rec(poly)).merged()
        if region.is_empty():
            continue
        body = db.Region(region.bbox().enlarged(grow, grow))
        cell.shapes(marks["ext"]).insert(body)
        # rhigh is p+ poly with an n implant over it
        if name.startswith("rhigh"):
            cell.shapes(marks["nsd"]).insert(body)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
