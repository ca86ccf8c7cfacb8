"""Layout rules of the kit that neither sign-off deck checks, run on a GDS file.

    python3 layout/rules.py build/gds/core.gds

lvtn.4b (SkyWater SKY130 periphery rules): lvtn encloses every gate that it marks by at
least 0.18 um. A gate is poly over diff. Prints one line a rule with its count of misses and
the first few places, and exits with 1 if any rule is missed or the file has no marked gate."""

import sys

import klayout.db as db

LVTN_ENCLOSURE = 0.18  # um, lvtn.4b


def region(layout, cell, number, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()


def lvtn_enclosure(layout, cell):
    """Places (x, y in um) where lvtn encloses a marked gate by less than LVTN_ENCLOSURE, and
    the count of marked gates."""
    gates = region(layout, cell, 66, 20) & region(layout, cell, 65, 20)
    lvtn = region(layout, cell, 125, 44)
    marked = gates.interacting(lvtn)
    # a gate that lvtn only partly covers has an edge outside it, which the enclosure check
    # doesn't see, so it is a miss too
    short = marked.enclosed_check(lvtn, round(LVTN_ENCLOSURE / layout.dbu)).edges()
    missed = marked.interacting(short) + marked.overlapping(marked - lvtn)
    misses = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in missed.merged().each()]
    return misses, marked.count()


def main(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    misses, marked = lvtn_enclosure(layout, cell)
    places = ", ".join(f"({point.x:g}, {point.y:g})" for point in misses[:3])
    print(f"lvtn.4b: {len(misses)} of {marked} marked gates enclosed by less than {LVTN_ENCLOSURE} um"
          + (f" at {places}" if misses else ""))
    if marked == 0:
        print("lvtn.4b: no gate under lvtn, so the rule judged nothing")
        return 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
