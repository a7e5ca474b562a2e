"""Two of the kit's layout rules, read as their texts in the kit's KLayout deck state them.

The kit's KLayout deck implements both more loosely than they read, and the sign-off command's
DRC of the bank does not flag them, so this script checks them on the drawn bank:

  TM2.bR  Min. space beside a TopMetal2 line wider than 5.0 um, over a parallel run of more
          than 50.0 um, is 5.0 um. The deck's own TM2.bR passed two plain 6 um strips 1 um
          apart over 57.9 um in a hand run of its topmetal2 table in deep mode, where its TM2.b
          flagged them. This check takes the run as the length of the stretch over which the
          space stays short.
  LU.b    Max. space from each part of N+Activ outside NWell to a substrate (pSD) tie is
          20.0 um. The deck passes a whole diffusion when any part of it is within reach of a
          tie (not_interacting in its latch-up table); here each part farther than 20.0 um is a
          miss.

Prints one line a rule, 'CELL/RULE: N of ...', and a last line 'layout rules: PASS' or
'layout rules: FAIL'; exits 1 on a miss and 2 on an input it cannot read.
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)

TM2_WIDE_UM = 5.0
TM2_SPACE_UM = 5.0
TM2_RUN_UM = 50.0
LU_REACH_UM = 20.0
CIRCLE_POINTS = 256

TM2_TEXT = (f"Min. space beside a line wider than {TM2_WIDE_UM} um, over a run of more than "
            f"{TM2_RUN_UM} um, is {TM2_SPACE_UM} um")
LU_TEXT = (f"Max. space from each part of N+Activ outside NWell to a substrate tie is "
           f"{LU_REACH_UM} um")


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def tm2_br(layout, top):
    """Stretches closer than the space beside a wide line, where a stretch runs over the run.

    Every facing edge pair closer than the space with one edge on a line wider than the limit
    is taken as the strip between its edges; touching strips are merged, so that the small
    jogs of a line's edge (the 20 nm of a TopVia2 array's metal, say) do not cut a run into
    pieces, while a TopMetal2 bridge across the gap does. A stretch's run is the longer side
    of its bounding box.
    """
    metal = region(layout, top, TOPMETAL2) - region(layout, top, IND)
    half = um(layout, TM2_WIDE_UM / 2.0)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(um(layout, TM2_SPACE_UM), False, db.Metrics.Euclidian)
    beside = db.EdgePairs()
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            beside.insert(pair)
    markers = []
    for stretch in beside.polygons().merged().each():
        box = stretch.bbox()
        if max(box.width(), box.height()) > um(layout, TM2_RUN_UM):
            markers.append(box.center())
    return markers


def lu_b(layout, top):
    """Parts of N+Activ in PWell farther than the reach from every pSD tie in PWell."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    nact_fet = nactiv & pwell
    ptap = activ & psd & pwell
    if nact_fet.is_empty():
        return []
    if ptap.is_empty():
        return [polygon.bbox().center() for polygon in nact_fet.each()]
    # a circle of the reach, its sides 1.5 nm inside the arc at 256 points
    radius = um(layout, LU_REACH_UM)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for polygon in ptap.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    reach.merge()
    far = nact_fet - reach
    return [polygon.bbox().center() for polygon in far.each()]


def where(layout, points):
    text = [f"({p.x * layout.dbu:.2f}, {p.y * layout.dbu:.2f})" for p in points[:4]]
    if len(points) > 4:
        text.append(f"and {len(points) - 4} more")
    return " at " + ", ".join(text) if text else ""


def main(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"check_rules: cannot read {path}: {error}")
        return 2
    top = layout.cell(cell_name)
    if top is None:
        print(f"check_rules: {path} has no cell {cell_name}")
        return 2
    if region(layout, top, ACTIV).is_empty() or region(layout, top, TOPMETAL2).is_empty():
        print(f"check_rules: {path} cell {cell_name} has no Activ or no TopMetal2, so neither rule can be judged")
        return 2
    misses = 0
    for rule, text, check in (("TM2.bR", TM2_TEXT, tm2_br), ("LU.b", LU_TEXT, lu_b)):
        points = sorted(check(layout, top), key=lambda p: (p.y, p.x))
        misses += len(points)
        print(f"{cell_name}/{rule}: {len(points)} of '{text}'{where(layout, points)}")
    print("layout rules: " + ("FAIL" if misses else "PASS"))
    return 1 if misses else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: check_rules.py GDS CELL")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
