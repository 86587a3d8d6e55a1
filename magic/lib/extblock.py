# magic writes rppd without EXTBlock (111/0); the kit's rppd cell covers its
# pSD and SalBlock with it, and the LVS and DRC decks need it
import sys
import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.begin_shapes_rec(psd)) + db.Region(cell.begin_shapes_rec(salblock))
    if region.is_empty():
        raise SystemExit(f"{source}: {cell.name} has no pSD or SalBlock")
    cell.shapes(extblock).insert(region.bbox())
    count += 1

layout.write(target)
print(f"extblock: {count} rppd cells in {target}")
