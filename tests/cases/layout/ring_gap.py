# ==============================================================================
# ring_gap.py  deliberate test case, a p-tap ring with one gap
# ==============================================================================

import sys

import plant

clean_gds, clean_ext, out_gds = sys.argv[1:4]
plant.banner("ring_gap")
extraction, nets = plant.roles(clean_gds, clean_ext)
layout, top = plant.flat(clean_gds)

# Left side of the ring that holds the NMOS core
core = [d for d in extraction["devices"] if d["role"] in ("tail", "input", "latch_n")]
ring = None
taps = (plant.region(top, plant.layer(layout, "tap")) & plant.region(top, plant.layer(layout, "pimplant"))).merged()
for polygon in taps.each():
    if polygon.holes() > 0 and polygon.bbox().contains(plant.bounds(core).center()):
        ring = polygon
if ring is None:
    raise SystemExit("ring_gap: no p-tap ring round the NMOS core")
left = ring.bbox().left * layout.dbu
middle = plant.bounds(core).center().y * layout.dbu

# A gap of 0.5 um through the tap, its contacts and its wiring, at the
# first height clear of other local interconnect
wiring = plant.region(top, plant.layer(layout, "li"))
for step in range(40):
    y = middle + 0.1 * step * (1 if step % 2 == 0 else -1)
    box = plant.um_box(layout, left - 0.2, y - 0.25, left + 0.45, y + 0.25)
    inward = wiring & plant.db.Region(plant.um_box(layout, left + 0.3, y - 0.35, left + 0.8, y + 0.35))
    if inward.is_empty():
        break
else:
    raise SystemExit("ring_gap: no clear place for the gap")
plant.cut(layout, top, box, ["tap", "pimplant", "licon", "li", "mcon", "metal1"])
plant.write(layout, out_gds)
print(f"ring_gap: gap of 0.5 um at x {left:.3f} um, y {y:.3f} um")
