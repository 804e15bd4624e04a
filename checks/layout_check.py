#!/usr/bin/env python3
# ==============================================================================
# layout_check.py  common centroid, guard rings and balance
# ==============================================================================

import argparse
import math
import shlex
import sys

import klayout.db as db


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------------

# Junction capacitance per area (fF/um2) and per isolation-edge perimeter
# (fF/um) at zero bias, from ngspice's capbd of the kit's models at tt and
# 27 C. Zero bias gives the largest junction, so that a diffusion difference
# weighs at least as much as it does in operation.
KITS = {
    "sky130": {
        "layers": {
            "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
            "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
            "mcon": (67, 44), "metal1": (68, 20), "via1": (68, 44),
            "metal2": (69, 20), "via2": (69, 44), "metal3": (70, 20),
            "via3": (70, 44), "metal4": (71, 20), "via4": (71, 44),
            "metal5": (72, 20), "nimplant": (93, 44), "pimplant": (94, 20),
        },
        "labels": {
            "li": (67, 5), "metal1": (68, 5), "metal2": (69, 5),
            "metal3": (70, 5), "metal4": (71, 5), "metal5": (72, 5),
        },
        "models": {
            "sky130_fd_pr__nfet_01v8": "n",
            "sky130_fd_pr__pfet_01v8": "p",
        },
        "junction": {
            "n": (1.347, 0.0367),
            "p": (0.738, 0.0991),
        },
    },
}

LIMITS = {
    "centroid_um":        0.05,
    "segments":           2,
    "integration_pct":    0.3,
    "latch_pct":          1.0,
    "clock_coupling_pct": 1.0,
}

ROLES_NMOS_CORE = ("tail", "input", "latch_n")
ROLES_PMOS_CORE = ("latch_p", "reset_integration", "reset_latch")


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def _number(text, line_number):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"extraction line {line_number}: '{text}' is not a number")


def read_extraction(path, kit):
    """Reads a flat Magic .ext file into ports, nodes, couplings and devices."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the extraction {path}: {error.strerror}")
    extraction = {"unit": None, "ports": [], "nodes": {}, "couplings": {},
                  "devices": [], "substrate": None}
    skipped = ("timestamp", "version", "tech", "style", "resistclasses", "parameters")
    for number, line in enumerate(lines, 1):
        try:
            fields = shlex.split(line)
        except ValueError:
            raise CheckError(f"extraction line {number} is not parsed: {line}")
        if not fields:
            continue
        keyword = fields[0]
        if keyword in skipped:
            continue
        if keyword == "scale" and len(fields) == 4:
            # The length scale is in units of 1e-8 um.
            extraction["unit"] = _number(fields[3], number) * 1e-8
        elif keyword == "port" and len(fields) == 8:
            extraction["ports"].append(fields[1])
        elif keyword in ("node", "substrate") and len(fields) >= 7:
            extraction["nodes"][fields[1]] = _number(fields[3], number)
            if keyword == "substrate":
                extraction["substrate"] = fields[1]
        elif keyword == "cap" and len(fields) == 4:
            pair = tuple(sorted(fields[1:3]))
            extraction["couplings"][pair] = (extraction["couplings"].get(pair, 0.0)
                                             + _number(fields[3], number))
        elif keyword == "device" and len(fields) >= 16:
            extraction["devices"].append(_read_device(fields, number, kit))
        else:
            raise CheckError(f"extraction line {number} is not parsed: {line}")
    if extraction["unit"] is None:
        raise CheckError(f"{path} has no scale line")
    if not extraction["devices"]:
        raise CheckError(f"{path} holds no device")
    unit = extraction["unit"]
    for device in extraction["devices"]:
        device["x"] *= unit
        device["y"] *= unit
        device["w"] *= unit
        device["l"] *= unit
        device["terminals"] = [(net, area * unit * unit, perimeter * unit)
                               for net, area, perimeter in device["terminals"]]
    for pair in extraction["couplings"]:
        for net in pair:
            if net not in extraction["nodes"]:
                raise CheckError(f"a coupling names the unknown node {net}")
    return extraction


def _read_device(fields, number, kit):
    model = fields[2]
    if model not in KITS[kit]["models"]:
        raise CheckError(f"extraction line {number}: model {model} is not a MOSFET of {kit}")
    x1, y1, x2, y2 = (_number(text, number) for text in fields[3:7])
    parameters = {}
    index = 7
    while index < len(fields) and "=" in fields[index]:
        key, value = fields[index].split("=", 1)
        parameters[key] = _number(value, number)
        index += 1
    rest = fields[index:]
    if len(rest) != 10 or "l" not in parameters or "w" not in parameters:
        raise CheckError(f"extraction line {number}: a device needs l, w, a substrate, "
                         f"a gate and two terminals")
    terminals = []
    for net, _, geometry in (rest[4:7], rest[7:10]):
        if geometry == "0":
            area, perimeter = 0.0, 0.0
        else:
            parts = geometry.split(",")
            if len(parts) != 2:
                raise CheckError(f"extraction line {number}: terminal geometry '{geometry}' is not area,perimeter")
            area, perimeter = (_number(part, number) for part in parts)
        terminals.append((net, area, perimeter))
    return {"model": model, "kind": KITS[kit]["models"][model],
            "x": (x1 + x2) / 2.0, "y": (y1 + y2) / 2.0,
            "l": parameters["l"], "w": parameters["w"],
            "substrate": rest[0], "gate": rest[1], "terminals": terminals,
            "line": number}


# ------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------

def _other(device, net):
    nets = [terminal[0] for terminal in device["terminals"]]
    if net in nets:
        nets.remove(net)
        return nets[0]
    return None


def _nets(device):
    return {terminal[0] for terminal in device["terminals"]}


def assign_roles(extraction):
    """Names each device's role in the StrongARM and the nets that the checks compare."""
    devices = extraction["devices"]
    ports = set(extraction["ports"])
    for port in ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "CLK"):
        if port not in ports:
            raise CheckError(f"the extraction has no port {port}")

    # Input pair and tail node
    pair = [device for device in devices if device["kind"] == "n" and device["gate"] in ("INP", "INN")]
    if not any(device["gate"] == "INP" for device in pair) or not any(device["gate"] == "INN" for device in pair):
        raise CheckError("no input device on INP or on INN")
    shared = set.intersection(*(_nets(device) for device in pair))
    if len(shared) != 1:
        raise CheckError("the input devices share no single tail node")
    tail = shared.pop()
    integration = {}
    for side, gate in (("p", "INP"), ("n", "INN")):
        nodes = {_other(device, tail) for device in pair if device["gate"] == gate}
        if len(nodes) != 1:
            raise CheckError(f"the {gate} devices drive more than one node")
        integration[side] = nodes.pop()
    for device in pair:
        device["role"] = "input"

    # Tail and its clock
    tails = [device for device in devices if device["kind"] == "n" and "role" not in device
             and _nets(device) == {tail, "VSS"}]
    clocks = {device["gate"] for device in tails}
    if len(clocks) != 1:
        raise CheckError("no single tail device between the tail node and VSS")
    clock = clocks.pop()
    for device in tails:
        device["role"] = "tail"

    # Latch NMOS and the latch outputs
    latch = {}
    for side in ("p", "n"):
        nodes = {_other(device, integration[side]) for device in devices
                 if device["kind"] == "n" and "role" not in device and integration[side] in _nets(device)}
        nodes.discard(None)
        if len(nodes) != 1:
            raise CheckError(f"no single latch NMOS drain over integration_{side}")
        latch[side] = nodes.pop()
    for side, other in (("p", "n"), ("n", "p")):
        for device in devices:
            if ("role" not in device and device["kind"] == "n" and device["gate"] == latch[other]
                    and _nets(device) == {integration[side], latch[side]}):
                device["role"] = "latch_n"

    # Devices on VDD
    for device in devices:
        if "role" in device or device["kind"] != "p":
            continue
        node = _other(device, "VDD")
        gate = device["gate"]
        if node in (latch["p"], latch["n"]) and gate in (latch["p"], latch["n"]) and gate != node:
            device["role"] = "latch_p"
        elif node in (latch["p"], latch["n"]) and gate == clock:
            device["role"] = "reset_latch"
        elif node in (integration["p"], integration["n"]) and gate == clock:
            device["role"] = "reset_integration"

    # Output inverters, clock buffer and dummies
    outputs = {"OUTP", "OUTN"}
    buffer_nets = {"CLK"}
    for device in devices:
        if "role" in device:
            continue
        supply = "VSS" if device["kind"] == "n" else "VDD"
        node = _other(device, supply)
        gate = device["gate"]
        if node in outputs and gate in (latch["p"], latch["n"]):
            device["role"] = "output_" + device["kind"]
        elif _nets(device) == {supply} and gate == supply:
            device["role"] = "dummy"
    if clock != "CLK":
        # A clock buffer: inverters from CLK to the clock net
        stage = {"CLK"}
        for _ in range(4):
            driven = {_other(device, "VSS" if device["kind"] == "n" else "VDD")
                      for device in devices if "role" not in device and device["gate"] in stage}
            driven.discard(None)
            for device in devices:
                supply = "VSS" if device["kind"] == "n" else "VDD"
                if "role" not in device and device["gate"] in stage and _other(device, supply) is not None:
                    device["role"] = "clock_buffer"
            buffer_nets |= driven
            stage = driven
            if clock in driven:
                break
        if clock not in buffer_nets:
            raise CheckError(f"the tail's clock {clock} is not driven from CLK")

    unassigned = [device for device in devices if "role" not in device]
    if unassigned:
        names = ", ".join(f"{device['model']} at ({device['x']:.3f}, {device['y']:.3f}) um"
                          f" (line {device['line']})" for device in unassigned)
        raise CheckError(f"{len(unassigned)} devices cannot be assigned a role: {names}")
    return {"tail": tail, "clock": clock, "integration": integration, "latch": latch}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:

    def __init__(self, path, cell, kit):
        self.kit = KITS[kit]
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"cannot read the layout {path}: {error}")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise CheckError(f"{path} holds no cell {cell}")

    def region(self, name):
        layer, datatype = self.kit["layers"][name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merged_semantics = True
        return region

    def um(self, value):
        return value * self.layout.dbu

    def gates(self):
        """Gate polygons as (polygon, area in um2, centroid in um)."""
        gates = []
        region = (self.region("poly") & self.region("diff")).merged()
        for polygon in region.each():
            area, x, y = polygon_moments(polygon, self.layout.dbu)
            gates.append({"polygon": polygon, "area": area, "x": x, "y": y})
        return gates

    def net_of_tap(self, polygon):
        """Name of the net that a tap polygon is wired to, or an empty string."""
        connector, layers = connectivity(self.layout, self.top, self.kit, "tap")
        net = connector.probe_net(layers["tap"], interior_point(polygon, self.layout.dbu))
        if net is None:
            return ""
        return net.name or ""


WIRING = ["licon", "li", "mcon", "metal1", "via1", "metal2", "via2",
          "metal3", "via3", "metal4", "via4", "metal5"]


def connectivity(layout, cell, kit, base):
    """Extracted nets of a cell from a base conductor up through metal5, named by
    the labels. The base is the tap, or sd, the diffusion outside the gates."""
    connector = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def index(name):
        layer, datatype = kit["layers"][name]
        found = layout.find_layer(layer, datatype)
        return layout.layer(layer, datatype) if found is None else found

    layers = {}
    if base == "sd":
        layers["sd"] = (connector.make_layer(index("diff"), "diff")
                        - connector.make_layer(index("poly"), "poly"))
        connector.register(layers["sd"], "sd")
    else:
        layers[base] = connector.make_layer(index(base), base)
    for name in WIRING:
        layers[name] = connector.make_layer(index(name), name)
    chain = [base] + WIRING
    for name in chain:
        connector.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        connector.connect(layers[lower], layers[upper])
    for name, (layer, datatype) in kit["labels"].items():
        found = layout.find_layer(layer, datatype)
        if found is not None:
            connector.connect(layers[name], connector.make_text_layer(found, name + "_label"))
    connector.extract_netlist()
    return connector, layers


def polygon_moments(polygon, dbu):
    """Area in um2 and centroid in um of a polygon without holes."""
    area = 0.0
    sum_x = 0.0
    sum_y = 0.0
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross
        sum_x += (x1 + x2) * cross
        sum_y += (y1 + y2) * cross
    area /= 2.0
    if area == 0.0:
        raise CheckError("a gate polygon has no area")
    return abs(area), sum_x / (6.0 * area), sum_y / (6.0 * area)


def interior_point(polygon, dbu):
    """A point inside a polygon, in um, from its trapezoid decomposition."""
    for part in db.Region(polygon).decompose_trapezoids_to_region().each():
        box = part.bbox()
        return db.DPoint(box.center().x * dbu, box.center().y * dbu)
    raise CheckError("a tap polygon is empty")


def match_gates(layout, extraction):
    """Pairs each extracted device with the gate polygon that holds its position."""
    dbu = layout.layout.dbu
    gates = layout.gates()
    claimed = {}
    for device in extraction["devices"]:
        point = db.Point(round(device["x"] / dbu), round(device["y"] / dbu))
        found = [index for index, gate in enumerate(gates)
                 if gate["polygon"].inside(point) or gate["polygon"].bbox().contains(point)]
        if len(found) != 1:
            raise CheckError(f"the device of extraction line {device['line']} at "
                             f"({device['x']:.3f}, {device['y']:.3f}) um lies on {len(found)} gates of the layout")
        index = found[0]
        if index in claimed:
            raise CheckError(f"the devices of extraction lines {claimed[index]} and {device['line']} "
                             f"lie on one gate of the layout")
        claimed[index] = device["line"]
        gate = gates[index]
        if abs(gate["area"] - device["w"] * device["l"]) > 0.1 * device["w"] * device["l"]:
            raise CheckError(f"the gate of extraction line {device['line']} has {gate['area']:.4f} um2 "
                             f"in the layout and {device['w'] * device['l']:.4f} um2 in the extraction")
        device["gate_polygon"] = gate["polygon"]
        device["area"] = gate["area"]
        device["centroid"] = (gate["x"], gate["y"])
    if len(claimed) != len(gates):
        raise CheckError(f"{len(gates) - len(claimed)} gates of the layout have no extracted device")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def centroid(devices, gate):
    members = [device for device in devices if device["role"] == "input" and device["gate"] == gate]
    area = sum(device["area"] for device in members)
    x = sum(device["area"] * device["centroid"][0] for device in members) / area
    y = sum(device["area"] * device["centroid"][1] for device in members) / area
    return x, y


def segments(devices, axis_x):
    """Runs of adjacent input fingers of one device within a row, cut at the pair's axis."""
    fingers = sorted((device for device in devices if device["role"] == "input"),
                     key=lambda device: (device["centroid"][1], device["centroid"][0]))
    rows = []
    for device in fingers:
        box = device["gate_polygon"].bbox()
        for row in rows:
            if box.bottom < row["top"] and box.top > row["bottom"]:
                row["members"].append(device)
                row["bottom"] = min(row["bottom"], box.bottom)
                row["top"] = max(row["top"], box.top)
                break
        else:
            rows.append({"bottom": box.bottom, "top": box.top, "members": [device]})
    runs = []
    for row in rows:
        members = sorted(row["members"], key=lambda device: device["centroid"][0])
        current = []
        for device in members:
            if current and (device["gate"] != current[-1]["gate"]
                            or (current[-1]["centroid"][0] - axis_x) * (device["centroid"][0] - axis_x) < 0):
                runs.append(current)
                current = []
            current.append(device)
        runs.append(current)
    result = {"INP": [], "INN": []}
    for run in runs:
        area = sum(device["area"] for device in run)
        x = sum(device["area"] * device["centroid"][0] for device in run) / area
        y = sum(device["area"] * device["centroid"][1] for device in run) / area
        result[run[0]["gate"]].append((x, y))
    return result


def interleaved(first, second, tolerance=1e-3):
    """True where neither set of positions lies wholly beyond the other, or all are equal."""
    values = first + second
    if max(values) - min(values) < tolerance:
        return True
    return max(first) > min(second) + tolerance and max(second) > min(first) + tolerance


def check_centroid(devices):
    results = []
    inp = centroid(devices, "INP")
    inn = centroid(devices, "INN")
    dx = inp[0] - inn[0]
    dy = inp[1] - inn[1]
    limit = LIMITS["centroid_um"]
    results.append(("common centroid",
                    f"INP ({inp[0]:.4f}, {inp[1]:.4f}) um, INN ({inn[0]:.4f}, {inn[1]:.4f}) um, "
                    f"offset x {dx:+.4f} um, y {dy:+.4f} um, limit {limit} um",
                    abs(dx) <= limit and abs(dy) <= limit))
    axis = (inp[0] + inn[0]) / 2.0
    runs = segments(devices, axis)
    count = min(len(runs["INP"]), len(runs["INN"]))
    alternate = (count >= LIMITS["segments"]
                 and interleaved([x for x, _ in runs["INP"]], [x for x, _ in runs["INN"]])
                 and interleaved([y for _, y in runs["INP"]], [y for _, y in runs["INN"]]))
    results.append(("segments",
                    f"INP {len(runs['INP'])}, INN {len(runs['INN'])}, "
                    f"{'alternating' if alternate else 'not alternating'} in x and y, "
                    f"at least {LIMITS['segments']} each",
                    alternate))
    return results


def check_rings(layout, devices):
    results = []
    well = layout.region("nwell")
    tap = layout.region("tap")
    taps = {"p": (tap & layout.region("pimplant")) - well,
            "n": tap & layout.region("nimplant") & well}
    for kind, roles, supply in (("p", ROLES_NMOS_CORE, "VSS"), ("n", ROLES_PMOS_CORE, "VDD")):
        core = [device for device in devices if device["role"] in roles]
        gates = db.Region([device["gate_polygon"] for device in core])
        found = None
        for polygon in taps[kind].merged().each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if gates.inside(inside).count() == gates.count():
                    found = polygon
                    break
            if found is not None:
                break
        name = f"{kind}-tap ring"
        members = ", ".join(sorted({device["role"] for device in core}))
        if found is None:
            results.append((name, f"no closed {kind}-tap ring encloses the {members} gates", False))
            continue
        net = layout.net_of_tap(found)
        results.append((name, f"closed round {len(core)} gates ({members}), tied to "
                              f"{net or 'no labelled net'}, must be {supply}", net == supply))
    return results


def node_capacitance(extraction, net, kit):
    """Extracted wiring and device junction capacitance of a node, in aF."""
    wiring = extraction["nodes"].get(net)
    if wiring is None:
        raise CheckError(f"the extraction has no node {net}")
    for pair, value in extraction["couplings"].items():
        if net in pair and pair[0] != pair[1]:
            wiring += value
    junction = 0.0
    coefficients = KITS[kit]["junction"]
    for device in extraction["devices"]:
        per_area, per_perimeter = coefficients[device["kind"]]
        for terminal, area, perimeter in device["terminals"]:
            if terminal == net:
                junction += 1000.0 * (per_area * area + per_perimeter * perimeter)
    return wiring, junction


def coupling(extraction, first, second):
    return extraction["couplings"].get(tuple(sorted((first, second))), 0.0)


def difference(first, second):
    """Difference of two values in percent of their mean, 0 where both are 0."""
    mean = (first + second) / 2.0
    if mean == 0.0:
        return 0.0
    return 100.0 * abs(first - second) / abs(mean)


def check_balance(extraction, nets, kit):
    results = []
    for pair, limit_key in (("integration", "integration_pct"), ("latch", "latch_pct")):
        p = node_capacitance(extraction, nets[pair]["p"], kit)
        n = node_capacitance(extraction, nets[pair]["n"], kit)
        total_p, total_n = sum(p), sum(n)
        percent = difference(total_p, total_n)
        limit = LIMITS[limit_key]
        results.append((f"balance {pair}",
                        f"{pair}_p {nets[pair]['p']} {total_p:.2f} aF (wiring {p[0]:.2f}, junction {p[1]:.2f}), "
                        f"{pair}_n {nets[pair]['n']} {total_n:.2f} aF (wiring {n[0]:.2f}, junction {n[1]:.2f}), "
                        f"difference {percent:.3f} %, limit {limit} %",
                        percent <= limit))
    clock = nets["clock"]
    limit = LIMITS["clock_coupling_pct"]
    pairs = [("integration", "integration_p", nets["integration"]["p"], "integration_n", nets["integration"]["n"]),
             ("latch", "latch_p", nets["latch"]["p"], "latch_n", nets["latch"]["n"]),
             ("input", "INP", "INP", "INN", "INN"),
             ("output", "OUTP", "OUTP", "OUTN", "OUTN")]
    for pair, first_name, first_net, second_name, second_net in pairs:
        first = coupling(extraction, clock, first_net)
        second = coupling(extraction, clock, second_net)
        percent = difference(first, second)
        results.append((f"clock coupling {pair}",
                        f"clock {clock} to {first_name} {first:.3f} aF, to {second_name} {second:.3f} aF, "
                        f"difference {percent:.2f} %, limit {limit} %",
                        percent <= limit))
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(gds, ext, cell, kit):
    if kit not in KITS:
        raise CheckError(f"no kit {kit}")
    extraction = read_extraction(ext, kit)
    layout = Layout(gds, cell, kit)
    match_gates(layout, extraction)
    roles = assign_roles(extraction)
    nets = {"clock": roles["clock"], "integration": roles["integration"], "latch": roles["latch"]}
    devices = extraction["devices"]
    counts = {}
    for device in devices:
        counts[device["role"]] = counts.get(device["role"], 0) + 1
    results = [("roles", ", ".join(f"{role} {count}" for role, count in sorted(counts.items())), True)]
    results += check_centroid(devices)
    results += check_rings(layout, devices)
    results += check_balance(extraction, nets, kit)
    return results


def main(arguments):
    parser = argparse.ArgumentParser(prog="layout_check.py")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("gds")
    parser.add_argument("ext")
    options = parser.parse_args(arguments)
    print(f"layout check of {options.cell} on {options.kit}")
    try:
        results = run(options.gds, options.ext, options.cell, options.kit)
    except CheckError as error:
        print(f"error: {error}")
        print("LAYOUT CHECK FAIL")
        return 1
    failures = 0
    for name, text, passed in results:
        print(f"{'pass' if passed else 'FAIL'}  {name:28s} {text}")
        failures += 0 if passed else 1
    if failures:
        print(f"LAYOUT CHECK FAIL ({failures} failed)")
        return 1
    print("LAYOUT CHECK PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
