# ==============================================================================
# side_by_side.py  deliberate test case, an input pair side by side
# ==============================================================================

import sys

import plant

clean_gds, clean_ext, out_gds = sys.argv[1:4]
row = sys.argv[4] if len(sys.argv) > 4 else "upper"
plant.banner("side_by_side")
extraction, nets = plant.roles(clean_gds, clean_ext)
layout, top = plant.flat(clean_gds)

# One input row loses its diffusion and diffusion contacts, so that the
# other row alone holds the pair, one device beside the other. Its poly
# and local interconnect stay as wiring.
rows = plant.rows(extraction["devices"])
removed = rows[-1] if row == "upper" else rows[0]
box = plant.bounds(removed)
grow = round(0.3 / layout.dbu)
box = plant.db.Box(box.left - grow, box.bottom, box.right + grow, box.top)
plant.cut(layout, top, box, ["diff", "licon"])
plant.write(layout, out_gds)
print(f"side_by_side: removed {len(removed)} fingers of the {row} row")
