# ==============================================================================
# wire.py  deliberate test case, wire on one integration node
# ==============================================================================

import os
import sys

import plant

clean_gds, clean_ext, out_gds, side, target = sys.argv[1:6]
target = float(target)
plant.banner("wire")
extraction, nets = plant.roles(clean_gds, clean_ext)
node = nets["integration"][side]
sign = 1.0 if side == "p" else -1.0
layout, top = plant.flat(clean_gds)
dbu = layout.dbu

# Stub site: the edge of a metal2 or metal1 shape of the node with the
# longest run of free space beyond it, 0.14 um wide and 0.14 um from all else
width = round(0.14 / dbu)
space = round(0.14 / dbu)
frame = top.bbox().enlarged(-round(0.5 / dbu))


def stub_box(box, dx, dy, length):
    """A stub of the given length out of one side of a box, on its centre line."""
    centre = box.center()
    if dx:
        edge = box.right if dx > 0 else box.left
        return plant.db.Box(edge, centre.y - width // 2, edge + dx * length, centre.y + width // 2)
    edge = box.top if dy > 0 else box.bottom
    return plant.db.Box(centre.x - width // 2, edge, centre.x + width // 2, edge + dy * length)


best = None
shapes = plant.net_shapes(layout, top, clean_ext, node, ["metal1", "metal2"])
for name in ("metal2", "metal1"):
    others = plant.region(top, plant.layer(layout, name)) - shapes[name]
    for box in shapes[name].decompose_trapezoids_to_region().each():
        box = box.bbox()
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            free = 0
            for step in range(1, 80):
                length = step * round(0.05 / dbu)
                stub = stub_box(box, dx, dy, length)
                if not frame.contains(stub.p1) or not frame.contains(stub.p2):
                    break
                if not (others & plant.db.Region(stub.enlarged(space))).is_empty():
                    break
                free = length
            if best is None or free > best[0]:
                best = (free, name, box, dx, dy)
free, name, box, dx, dy = best
if free < round(1.0 / dbu):
    raise SystemExit(f"wire: no free run of 1 um beside integration_{side}")


def build(length, gds):
    layout_copy = plant.db.Layout()
    layout_copy.read(gds_base)
    cell = layout_copy.cell(plant.CELL)
    cell.shapes(plant.layer(layout_copy, name)).insert(stub_box(box, dx, dy, length))
    layout_copy.write(gds)


# The stub's length is found by bisection on the extracted difference,
# so that the case lands within 0.008 % of its target whatever the clean
# cell's own difference is.
gds_base = out_gds + ".base.gds"
plant.write(layout, gds_base)
ext = out_gds + ".ext"
low, high = 0, free
for attempt in range(14):
    length = (low + high) // 2
    build(length, out_gds)
    plant.extract(out_gds, ext)
    value = sign * plant.integration_difference(ext)
    if abs(value - target) < 0.008:
        break
    if value < target:
        low = length
    else:
        high = length
else:
    raise SystemExit(f"wire: no length within 0.008 % of {target} %")
os.remove(gds_base)
os.remove(ext)
print(f"wire: {length * dbu:.3f} um of {name} on integration_{side}, "
      f"difference {value:+.3f} % towards integration_{side}")
