# adds EXTBlock over every rppd in a gds, which Magic's gds output leaves out: extblock.py LAYOUT.gds
import os
import sys

import klayout.db as db

ENCLOSURE_UM = 0.18


def main():
    if len(sys.argv) != 2 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: extblock.py LAYOUT.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    grow = int(round(ENCLOSURE_UM / layout.dbu))

    resistors = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)).interacting(bodies) + bodies).merged()
        cell.shapes(extblock).insert(poly.sized(grow).merged())
        resistors += bodies.count()
    layout.write(path)
    print(f"extblock.py: {resistors} resistor bodies in {path}")


if __name__ == "__main__":
    main()
