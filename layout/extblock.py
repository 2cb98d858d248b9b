"""Add EXTBlock over the rppd resistors of a GDS written by Magic."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, polyres = layout.layer(*PSD), layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # Cover each resistor's pSD, which spans its body and both contact heads, as the kit's PCell does
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        covered = db.Region(cell.shapes(psd)).interacting(bodies)
        if covered.is_empty():
            sys.exit(f"{source}: {cell.name} holds PolyRes with no pSD around it")
        cell.shapes(extblock).insert(covered)
        count += 1

    if count == 0:
        sys.exit(f"{source}: no rppd found")
    layout.write(target)
    print(f"EXTBlock added in {count} cell(s), {target} written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(*sys.argv[1:])
