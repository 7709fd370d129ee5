"""Adds the EXTBlock layer that Magic leaves off rppd resistors."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um of EXTBlock around the resistor poly; the closing merges
# neighbouring bars, whose blocks would otherwise sit closer than EXTB.b allows.
ENCLOSURE_UM = 0.18
CLOSING_UM = 0.16


def main(path):
    layout = db.Layout()
    layout.read(path)
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    closing = round(CLOSING_UM / layout.dbu)
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
        block = poly.sized(enclosure).sized(closing).sized(-closing)
        cell.shapes(extblock).insert(block)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
