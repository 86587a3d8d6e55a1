# substrate contacts on the two sides of every npn13G2 ring in one GDS
#
# usage: ring_ties.py CELL.gds
# prints "rings N", then for each npn13G2 in the top cell's hierarchy one line
# "ring X Y LEFT RIGHT": the device origin in um and the contacts (Cont inside
# the ring's Activ and inside pSD) left of the ring's opening and right of it,
# taken in the device's own frame; exits 1 with a message on anything else

import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "lib"))
from layout import read_top, region  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
DEVICE = "npn13G2"


def fail(message):
    print(f"ring_ties: {message}", file=sys.stderr)
    raise SystemExit(1)


# the ring: the Activ polygon of the device with an opening, and its opening's box
def ring_of(layout, device):
    rings = [polygon for polygon in region(layout, device, ACTIV).merged().each()
             if polygon.holes() > 0]
    if len(rings) != 1:
        fail(f"{len(rings)} Activ rings in {DEVICE}, expected 1")
    ring = rings[0]
    if ring.holes() != 1:
        fail(f"the {DEVICE} ring has {ring.holes()} openings, expected 1")
    opening = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return ring, opening


# every placement of the device below cell, with its transformation to the top
def placements(layout, cell, device, trans):
    for instance in cell.each_inst():
        for step in instance.cell_inst.each_cplx_trans():
            whole = trans * step
            if instance.cell_index == device:
                yield whole
            else:
                yield from placements(layout, layout.cell(instance.cell_index), device, whole)


def main(path):
    layout, top = read_top(path, fail)
    device = layout.cell(DEVICE)
    if device is None:
        print("rings 0")
        return
    ring, opening = ring_of(layout, device)
    ring_region = db.Region(ring)
    dbu = layout.dbu

    # substrate contacts of the whole layout
    contacts = region(layout, top, CONT) & region(layout, top, PSD)

    lines = []
    for trans in placements(layout, top, device.cell_index(), db.ICplxTrans()):
        back = trans.inverted()
        left = right = 0
        on_ring = contacts.interacting(ring_region.transformed(trans))
        for contact in on_ring.transformed(back).inside(ring_region).each():
            centre = contact.bbox().center()
            if centre.x < opening.left:
                left += 1
            elif centre.x > opening.right:
                right += 1
        origin = trans.disp
        lines.append(f"ring {origin.x * dbu:.3f} {origin.y * dbu:.3f} {left} {right}")
    print(f"rings {len(lines)}")
    for line in sorted(lines, key=lambda text: [float(word) for word in text.split()[1:3]]):
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        fail("usage: ring_ties.py CELL.gds")
    main(sys.argv[1])
