import math
import sys
import klayout.db as db

CONTACT, CONTACT_PITCH = 0.16, 0.34
VIA, VIA_PITCH = 0.19, 0.41


def grid(count, size, pitch, width):
    per_row = max(1, math.floor((width - size) / pitch) + 1)
    spots = []
    for index in range(count):
        row, column = divmod(index, per_row)
        spots.append((-width / 2 + size / 2 + column * pitch, 0.1 + size / 2 + row * pitch))
    rows = math.ceil(count / per_row) if count else 0
    return spots, rows


def rppd(layout, layers, name, w, l, contacts, vias, along_x=False, salblock=True):
    cell = layout.create_cell(name)
    turn = db.DCplxTrans(1, 90, False, 0, 0) if along_x else db.DCplxTrans()

    def box(layer, left, bottom, right, top):
        cell.shapes(layers[layer]).insert(turn * db.DBox(left, bottom, right, top))

    box("polyres", -w / 2, -l / 2, w / 2, l / 2)
    if salblock:
        box("salblock", -w / 2 - 0.2, -l / 2, w / 2 + 0.2, l / 2)
    for side, (contact_count, via_count) in zip((1, -1), zip(contacts, vias)):
        contact_spots, contact_rows = grid(contact_count, CONTACT, CONTACT_PITCH, w)
        via_spots, via_rows = grid(via_count, VIA, VIA_PITCH, w)
        head = 0.2 + max(contact_rows * CONTACT_PITCH, via_rows * VIA_PITCH, 0.3)

        def end_box(layer, left, near, right, far):
            if side > 0:
                box(layer, left, l / 2 + near, right, l / 2 + far)
            else:
                box(layer, left, -l / 2 - far, right, -l / 2 - near)

        end_box("poly", -w / 2, 0, w / 2, head)
        end_box("metal1", -w / 2, 0.05, w / 2, head - 0.02)
        for x, y in contact_spots:
            end_box("cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        for x, y in via_spots:
            end_box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    return cell


def library(path, specs):
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {name: layout.layer(*number) for name, number in {
        "poly": (5, 0), "polyres": (128, 0), "salblock": (28, 0),
        "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0)}.items()}
    top = layout.create_cell("em_case")
    for index, spec in enumerate(specs):
        cell = rppd(layout, layers, *spec)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(index * 20.0, 0)))
    layout.write(path)


# long sink with two rows of contacts, and ends that differ in Via1
# two cells of one size, the second weaker at one end
# one resistor drawn along x
library(sys.argv[1] + "/good.gds", [
    ("rppd_TWOROWS", 3.2, 13.3, (18, 18), (7, 5)),
    ("rppd_SHAREDA", 0.85, 9.8, (2, 2), (2, 2)),
    ("rppd_SHAREDB", 0.85, 9.8, (2, 1), (2, 2)),
    ("rppd_ACROSS", 0.5, 2.0, (1, 1), (1, 1), True),
])

# an end that holds no Via1
library(sys.argv[1] + "/novia.gds", [
    ("rppd_NOVIA", 1.5, 8.4, (4, 4), (3, 0)),
])

# a body without SalBlock
library(sys.argv[1] + "/nosalblock.gds", [
    ("rppd_BARE", 1.5, 8.4, (4, 4), (3, 3), False, False),
])
