# ==============================================================================
# centroid.py  deliberate test case, one input segment moved down
# ==============================================================================

import sys

import plant

clean_gds, clean_ext, out_gds, gate, distance = sys.argv[1:6]
distance = float(distance)
plant.banner("centroid")
extraction, nets = plant.roles(clean_gds, clean_ext)
layout, top = plant.flat(clean_gds)

# Segment of the upper row on the given gate, from its outer strip to its
# innermost finger
upper = plant.rows(extraction["devices"])[-1]
segment = [d for d in upper if d["gate"] == gate]
fingers = plant.bounds(segment)
axis = plant.bounds(upper).center().x
dbu = layout.dbu
strip = round(0.3 / dbu)
endcap = round(0.1 / dbu)
if fingers.center().x < axis:
    left, right = fingers.left - strip, fingers.right
else:
    left, right = fingers.left, fingers.right + strip
box = plant.db.Box(left, fingers.bottom - round(0.2 / dbu), right, fingers.top + endcap)

# The segment moves away from its gate bar above it, and each finger is
# drawn on over the gap so that its gate stays on the bar. Local
# interconnect stays, because its strips run on past the row.
plant.move(layout, top, box, ["diff", "poly", "licon", "nimplant"], 0.0, -distance)
for device in segment:
    finger = device["gate_polygon"].bbox()
    top_edge = fingers.top + endcap
    plant.add(layout, top, "poly", plant.db.Box(finger.left, top_edge - round(distance / dbu) - 1,
                                                finger.right, top_edge + 1))
plant.write(layout, out_gds)
print(f"centroid: moved the upper {gate} segment of {len(segment)} fingers down by {distance} um")
