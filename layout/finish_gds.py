"""Implant blocks for the poly resistors of the VCO band bank."""

import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. Each is added inside
# the resistor's own cell as the kit's PCell draws it: EXTBlock over the body grown 0.2 um
# sideways and 0.18 um at the heads, and nSD equal to the resistor's pSD on rhigh.
SIDEWAYS_UM = 0.2
HEADS_UM = 0.18
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"finish_gds: cannot read {source}: {error}")
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    dx = int(round(SIDEWAYS_UM / layout.dbu))
    dy = int(round(HEADS_UM / layout.dbu))

    counts = {"rppd": 0, "rhigh": 0}
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in counts:
            continue
        bodies = [shape.bbox() for shape in cell.shapes(polyres).each()]
        if len(bodies) != 1:
            sys.exit(f"finish_gds: {cell.name} has {len(bodies)} resistor bodies, expected one")
        body = bodies[0]
        if body.height() < body.width():
            sys.exit(f"finish_gds: {cell.name} is not drawn along y")
        cell.shapes(extblock).insert(body.enlarged(dx, dy))
        if kind == "rhigh":
            for shape in cell.shapes(psd).each():
                cell.shapes(nsd).insert(shape)
        counts[kind] += 1

    if counts["rppd"] == 0 or counts["rhigh"] == 0:
        sys.exit(f"finish_gds: resistor cells missing in {source}: {counts}")
    layout.write(target)
    print(f"finish_gds: EXTBlock on {counts['rppd']} rppd and {counts['rhigh']} rhigh cells, "
          f"nSD on the rhigh ones, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py MAGIC_GDS OUTPUT_GDS")
    main(sys.argv[1], sys.argv[2])
