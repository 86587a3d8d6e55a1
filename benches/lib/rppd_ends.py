import sys
import klayout.db as db
from layout import read_top, region

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)


def fail(message):
    raise SystemExit(f"rppd_ends: {message}")


def measure(layout, cell):
    name = cell.name
    dbu = layout.dbu
    poly = region(layout, cell, POLY) + region(layout, cell, POLYRES)
    salblock = region(layout, cell, SALBLOCK)
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)
    via1 = region(layout, cell, VIA1)

    salblock.merge()
    if salblock.count() != 1 or not salblock.is_box():
        fail(f"{name}: SalBlock is not one rectangle")
    body = poly & salblock
    if body.is_empty():
        fail(f"{name}: no poly under the SalBlock")

    ends = list(metal1.merged().each())
    if len(ends) != 2:
        fail(f"{name}: {len(ends)} Metal1 pieces, expected one at each end")
    ends.sort(key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))

    # current runs along the line through the two end centres
    first, second = (end.bbox().center() for end in ends)
    dx, dy = abs(second.x - first.x), abs(second.y - first.y)
    if min(dx, dy) != 0:
        fail(f"{name}: ends are not in line along x or y")
    along_x = dx > 0
    box = salblock.bbox()
    body_box = body.bbox()
    length = box.width() if along_x else box.height()
    width = body_box.height() if along_x else body_box.width()

    counts = []
    for end in ends:
        metal = db.Region(end)
        contacts = cont.interacting(metal).interacting(poly).count()
        vias = via1.interacting(metal).count()
        counts.append((contacts, vias))
    (contacts_a, vias_a), (contacts_b, vias_b) = counts
    return (f"{name} {width * dbu:.3f} {length * dbu:.3f} "
            f"{contacts_a} {contacts_b} {vias_a} {vias_b}")


def main(path):
    layout, top = read_top(path, fail)
    names = sorted(layout.cell(index).name for index in top.called_cells())
    for name in names:
        if name.startswith("rppd"):
            print(measure(layout, layout.cell(name)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        fail("usage: rppd_ends.py CELL.gds")
    main(sys.argv[1])
