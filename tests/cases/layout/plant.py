# ==============================================================================
# plant.py  shared steps of the planted layout cases
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "checks"))

import layout_check  # noqa: E402

KIT = "sky130"
CELL = "strongarm_sky130"
LAYERS = layout_check.KITS[KIT]["layers"]


# ------------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------------

def banner(name):
    print(f"{name}: builds a deliberate test case from the clean layout")


def roles(gds, ext):
    """Devices of the clean cell with their roles and gate polygons, and the role nets."""
    extraction = layout_check.read_extraction(ext, KIT)
    layout = layout_check.Layout(gds, CELL, KIT)
    layout_check.match_gates(layout, extraction)
    nets = layout_check.assign_roles(extraction)
    return extraction, nets


def flat(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(CELL)
    top.flatten(True)
    return layout, top


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um_box(layout, x1, y1, x2, y2):
    return db.Box(round(x1 / layout.dbu), round(y1 / layout.dbu),
                  round(x2 / layout.dbu), round(y2 / layout.dbu))


def replace(top, index, region):
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def region(top, index):
    return db.Region(top.shapes(index))


def cut(layout, top, box, names):
    """Removes everything on the named layers inside a box."""
    for name in names:
        index = layer(layout, name)
        replace(top, index, region(top, index) - db.Region(box))


def move(layout, top, box, names, dx, dy):
    """Moves what lies inside a box on the named layers by dx, dy in um."""
    shift = db.Trans(round(dx / layout.dbu), round(dy / layout.dbu))
    for name in names:
        index = layer(layout, name)
        whole = region(top, index)
        inside = whole & db.Region(box)
        replace(top, index, (whole - db.Region(box)) + inside.transformed(shift))


def add(layout, top, name, box):
    top.shapes(layer(layout, name)).insert(box)


def write(layout, path):
    layout.write(path)


def rows(devices):
    """Input fingers grouped into rows from the bottom up."""
    found = []
    for device in sorted((d for d in devices if d["role"] == "input"),
                         key=lambda d: d["centroid"][1]):
        box = device["gate_polygon"].bbox()
        for row in found:
            if box.bottom < row[-1]["gate_polygon"].bbox().top:
                row.append(device)
                break
        else:
            found.append([device])
    return found


def bounds(devices):
    box = db.Box()
    for device in devices:
        box += device["gate_polygon"].bbox()
    return box


# ------------------------------------------------------------------------------
# Extraction and the check
# ------------------------------------------------------------------------------

def extract(gds, ext):
    environment = dict(os.environ, GDS=gds, CELL=CELL, EXT=ext)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                             os.path.join(ROOT, "checks", "extract.tcl")],
                            env=environment, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.exists(ext):
        raise SystemExit(f"extraction of {gds} failed:\n{result.stdout[-2000:]}")


def integration_difference(ext):
    """Signed difference of integration_p over integration_n in percent of their mean."""
    extraction = layout_check.read_extraction(ext, KIT)
    nets = layout_check.assign_roles(extraction)
    p = sum(layout_check.node_capacitance(extraction, nets["integration"]["p"], KIT))
    n = sum(layout_check.node_capacitance(extraction, nets["integration"]["n"], KIT))
    return 100.0 * (p - n) / ((p + n) / 2.0)


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

NODE_TYPES = {"ndif": "sd", "pdif": "sd", "ndiff": "sd", "pdiff": "sd", "li": "li",
              "m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4"}


def node_point(ext, name):
    """Layer and a point in um of a node, from the node line of a flat extraction."""
    unit = None
    with open(ext) as stream:
        for line in stream:
            fields = line.split()
            if fields[:1] == ["scale"]:
                unit = float(fields[3]) * 1e-8
            if fields[:1] == ["node"] and fields[1].strip('"') == name:
                x, y = (float(value) + 0.5 for value in fields[4:6])
                return NODE_TYPES[fields[6]], x * unit, y * unit
    raise SystemExit(f"no node {name} in {ext}")


def net_shapes(layout, top, ext, name, layers):
    """Merged shapes of one node on the given layers of a flat layout."""
    connector, made = layout_check.connectivity(layout, top, layout_check.KITS[KIT], "sd")
    kind, x, y = node_point(ext, name)
    net = connector.probe_net(made[kind], db.DPoint(x, y))
    if net is None:
        raise SystemExit(f"no net at the point of node {name}")
    return {layer_name: connector.shapes_of_net(net, made[layer_name], True) for layer_name in layers}
