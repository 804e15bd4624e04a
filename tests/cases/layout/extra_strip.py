# ==============================================================================
# extra_strip.py  deliberate test case, extra diffusion on one integration node
# ==============================================================================

import sys

import plant

clean_gds, clean_ext, out_gds, side = sys.argv[1:5]
plant.banner("extra_strip")
extraction, nets = plant.roles(clean_gds, clean_ext)
layout, top = plant.flat(clean_gds)

# The latch NMOS on the given side has its outer source strip on the
# integration node, and its diffusion grows outwards by a strip of 0.2 um.
node = nets["integration"][side]
fingers = [d for d in extraction["devices"] if d["role"] == "latch_n"
           and node in [terminal[0] for terminal in d["terminals"]]]
gates = plant.db.Region([d["gate_polygon"] for d in fingers])
diffusion = plant.region(top, plant.layer(layout, "diff")).interacting(gates).bbox()
width = round(0.2 / layout.dbu)
if diffusion.center().x < 0:
    box = plant.db.Box(diffusion.left - width, diffusion.bottom, diffusion.left + 1, diffusion.top)
else:
    box = plant.db.Box(diffusion.right - 1, diffusion.bottom, diffusion.right + width, diffusion.top)
plant.add(layout, top, "diff", box)
plant.add(layout, top, "nimplant", box.enlarged(round(0.13 / layout.dbu)))
plant.write(layout, out_gds)
print(f"extra_strip: 0.2 um of diffusion added beside the latch NMOS on integration_{side}")
