# the one top cell of a GDS, for the KLayout scripts of the benches and checks
import klayout.db as db


def read_top(path, fail):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail(f"{path}: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


# the shapes of one layer of cell and everything below it, flat
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
