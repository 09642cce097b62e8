# Bus resistance check

import argparse
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

KIT = "ihp-sg13g2"
PARASITICS = os.path.join("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

# Metals bottom up as (kit name, GDS layer), as in the kit's sg13g2.map
METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]

# Vias as (kit name, GDS layer, lower metal, upper metal)
VIAS = [
    ("Via1", 19, "Metal1", "Metal2"),
    ("Via2", 29, "Metal2", "Metal3"),
    ("Via3", 49, "Metal3", "Metal4"),
    ("Via4", 66, "Metal4", "Metal5"),
    ("TopVia1", 125, "Metal5", "TopMetal1"),
    ("TopVia2", 133, "TopMetal1", "TopMetal2"),
]

CONDUCTORS = METALS + [(name, layer) for name, layer, _, _ in VIAS]

# GDS datatypes
DRAWING = 0
PIN = 2
LABEL = 25

# Device labels
TEXT = (63, 0)
KINDS = {"C": "collector", "B": "base", "E": "emitter"}
KIND_ORDER = ("base", "emitter", "collector")

# Terminal layers, searched from the top down
TERMINAL_METALS = ("Metal2", "Metal1")

SUPPLY = "VSS"
DEFAULT_STEP = 0.1

# Node groups of grid cells
GROUND = -1
INTERIOR = -2

EXIT_PASS = 0
EXIT_FAULT = 1
EXIT_CANNOT_RUN = 2


class CannotRun(Exception):
    pass


class Unmeasurable(Exception):
    def __init__(self, index, reason):
        super().__init__(reason)
        self.index = index
        self.reason = reason


@dataclass
class Terminal:
    device: tuple
    kind: str
    layer: str
    conductor: db.Region
    point: db.Point
    net: int = None
    base_name: str = ""


@dataclass
class Device:
    position: tuple
    terminals: list
    owned: dict


@dataclass
class Port:
    name: str
    layer: str
    point: db.Point
    where: str
    conductor: db.Region
    net: int = None


@dataclass
class Net:
    key: int
    ports: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    name: str = ""


def progress(message):
    print(f"bus_resistance: {message}", flush=True)


def microns(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


# Read sheet and via resistance from the kit
def read_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotRun("PDK_ROOT is unset, so the kit's parasitics file can't be found")
    path = os.path.join(root, KIT, PARASITICS)
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CannotRun(f"can't read the kit's parasitics file {path}: {error.strerror}")

    # Collect CONDUCTOR and VIA entries, skipping $ comment lines
    text = "\n".join(line for line in lines if not line.lstrip().startswith("$"))
    entries = {}
    for match in re.finditer(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.MULTILINE):
        key = (match.group(1), match.group(2))
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", match.group(3)))
        if key in entries and entries[key] != fields:
            raise CannotRun(f"{path}: {key[1]} has two {key[0]} entries that differ")
        entries[key] = fields

    # Parse one number of one layer
    def number(kind, name, key):
        fields = entries.get((kind, name))
        if fields is None:
            raise CannotRun(f"{path}: no {kind} {name} entry")
        text = fields.get(key)
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise CannotRun(f"{path}: {name} has no readable {key} (found {text!r})")
        if not math.isfinite(value) or value <= 0:
            raise CannotRun(f"{path}: {name} {key}={text} is not a positive number")
        return value

    sheet = {name: number("CONDUCTOR", name, "RPSQ") for name, _ in METALS}
    vias = {}
    for name, _, lower, upper in VIAS:
        fields = entries.get(("VIA", name), {})
        if (fields.get("FROM"), fields.get("TO")) != (lower, upper):
            raise CannotRun(f"{path}: {name} should join {lower} to {upper}, "
                            f"found FROM={fields.get('FROM')} TO={fields.get('TO')}")
        vias[name] = (number("VIA", name, "RPV"), number("VIA", name, "AREA"))
    return path, sheet, vias


# Read the GDS and find the top cell
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"can't read {path} as GDS: {str(error).splitlines()[0]}")
    top = layout.cell(cell_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise CannotRun(f"{path} has no cell {cell_name} (top cells: {names})")
    return layout, top


def layer_shapes(layout, cell, layer, datatypes, recursive=True):
    # Gather shapes of a layer's datatypes into one region
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        if recursive:
            region += db.Region(cell.begin_shapes_rec(index))
        else:
            region += db.Region(cell.shapes(index))
    return region


def containing(region, point):
    # Keep merged polygons that hold a point, edges included
    found = db.Region()
    for polygon in region.each_merged():
        if polygon.inside(point):
            found.insert(polygon)
    return found


# Find every cell that carries C, B and E texts on the TEXT layer
def find_devices(layout, top):
    text_index = layout.find_layer(*TEXT)
    if text_index is None:
        return []

    # Read each cell's own labels and metal once
    labels_of_cell = {}
    for cell in layout.each_cell():
        labels = {}
        for shape in cell.shapes(text_index).each(db.Shapes.STexts):
            if shape.text_string in KINDS:
                labels.setdefault(shape.text_string, []).append(db.Point() + shape.text_trans.disp)
        if set(labels) == set(KINDS):
            labels_of_cell[cell.cell_index()] = labels
    owned_of_cell = {}
    for index in labels_of_cell:
        cell = layout.cell(index)
        owned_of_cell[index] = {name: layer_shapes(layout, cell, layer, (DRAWING, PIN)).merged()
                                for name, layer in CONDUCTORS}

    # Place every instance of those cells
    devices = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        index = iterator.inst_cell().cell_index()
        if index in labels_of_cell:
            trans = iterator.trans() * iterator.inst_trans()
            position = (round(trans.disp.x * layout.dbu, 4), round(trans.disp.y * layout.dbu, 4))
            owned = owned_of_cell[index]
            terminals = [device_terminal(layout.cell(index), owned, trans, label, points, position)
                         for label, points in sorted(labels_of_cell[index].items())]
            devices.append(Device(position, terminals,
                                  {name: region.transformed(trans) for name, region in owned.items()}))
        iterator.next()
    return devices


def device_terminal(cell, owned, trans, label, points, position):
    # Take the device's highest metal under the label as the terminal
    for name in TERMINAL_METALS:
        conductor = db.Region()
        for point in points:
            conductor += containing(owned[name], point)
        if not conductor.is_empty():
            return Terminal(position, KINDS[label], name, conductor.transformed(trans).merged(),
                            trans * points[0])
    where = f"({position[0]:.3f}, {position[1]:.3f}) um"
    raise CannotRun(f"device {cell.name} at {where}: no Metal1 or Metal2 of its own under its {label} label")


# Flatten every conductor with its pin purpose
def conductor_regions(layout, top):
    return {name: layer_shapes(layout, top, layer, (DRAWING, PIN)).merged() for name, layer in CONDUCTORS}


# Find port labels of the top cell and the metal under each
def find_ports(layout, top, faults):
    ports = []
    for name, layer in METALS:
        for datatype in (LABEL, PIN, DRAWING):
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                point = db.Point() + shape.text_trans.disp
                conductor = containing(layer_shapes(layout, top, layer, (PIN,)), point)
                if conductor.is_empty():
                    conductor = containing(layer_shapes(layout, top, layer, (DRAWING,)), point)
                    if not conductor.is_empty():
                        progress(f"port {shape.text_string}: no pin shape under its label, "
                                 f"so the whole {name} shape under it is the port")
                if conductor.is_empty():
                    faults.append(f"port {shape.text_string}: no {name} under its label "
                                  f"at {microns(layout, point)} on {layer}/{datatype}")
                    continue
                ports.append(Port(shape.text_string, name, point, microns(layout, point), conductor))

    # Keep one port of each name and place
    unique = {}
    for port in ports:
        unique.setdefault((port.name, port.layer, port.point.x, port.point.y), port)
    return list(unique.values())


# Extract nets from the flat conductors
def extract(top, layout, regions):
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in regions.items():
        extractor.register(region, name)
        extractor.connect(region)
    for name, _, lower, upper in VIAS:
        extractor.connect(regions[lower], regions[name])
        extractor.connect(regions[name], regions[upper])
    extractor.extract_netlist()
    return extractor


def net_key(extractor, region, point):
    net = extractor.probe_net(region, point)
    return None if net is None else net.cluster_id


def net_shapes(extractor, regions, net):
    return {name: extractor.shapes_of_net(net, region, True).merged() for name, region in regions.items()}


# Place grid lines on every edge, at most step apart
def grid_lines(coordinates, step):
    coordinates = np.unique(np.asarray(coordinates, dtype=np.int64))
    lines = [coordinates[:1]]
    for start, stop in zip(coordinates[:-1], coordinates[1:]):
        parts = max(1, math.ceil((stop - start) / step))
        lines.append(start + (stop - start) * np.arange(1, parts + 1, dtype=np.int64) // parts)
    return np.unique(np.concatenate(lines))


def pieces(region):
    # Cut polygons into boxes and trapezoids
    return region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each()


def rasterize(region, xs, ys):
    # Mark grid cells whose centre lies inside a region
    mask = np.zeros((len(ys) - 1, len(xs) - 1), dtype=bool)
    centres_x = (xs[:-1] + xs[1:]) / 2.0
    centres_y = (ys[:-1] + ys[1:]) / 2.0
    for polygon in pieces(region):
        if polygon.is_box():
            box = polygon.bbox()
            left, right = np.searchsorted(xs, [box.left, box.right])
            bottom, top = np.searchsorted(ys, [box.bottom, box.top])
            mask[bottom:top, left:right] = True
            continue

        # Scan a slanted trapezoid row by row
        # The grid can't follow a slanted edge, so its cells form a staircase.
        edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygon.each_edge()]
        box = polygon.bbox()
        first, last = np.searchsorted(centres_y, [box.bottom, box.top])
        for row in range(first, last):
            y = centres_y[row]
            crossings = sorted(x1 + (y - y1) * (x2 - x1) / (y2 - y1)
                               for x1, y1, x2, y2 in edges if min(y1, y2) <= y < max(y1, y2))
            for left, right in zip(crossings[0::2], crossings[1::2]):
                start, stop = np.searchsorted(centres_x, [left, right])
                mask[row, start:stop] = True
    return mask


# Return the resistance matrix from the reference to the terminals
def solve(kit, dbu, step, shapes, reference, terminals):
    _, sheet, vias = kit
    metals = [name for name, _ in METALS if not shapes[name].is_empty()]

    # Lay a grid on every corner of the net's shapes
    xs, ys = [], []
    for region in list(shapes.values()) + [conductor for _, conductor in reference + terminals]:
        for piece in pieces(region):
            for point in piece.each_point_hull():
                xs.append(point.x)
                ys.append(point.y)
    xs = grid_lines(xs, step)
    ys = grid_lines(ys, step)
    widths = np.diff(xs) * dbu
    heights = np.diff(ys) * dbu
    area = heights[:, None] * widths[None, :]

    # Number the cells of each metal
    masks, numbers, count = {}, {}, 0
    for name in metals:
        masks[name] = rasterize(shapes[name], xs, ys)
        number = np.full(masks[name].shape, -1, dtype=np.int64)
        number[masks[name]] = count + np.arange(masks[name].sum())
        count += int(masks[name].sum())
        numbers[name] = number

    # Join neighbouring cells of each metal, keeping each half of the path
    first, second, first_half, second_half, factor = [], [], [], [], []
    for name in metals:
        mask, number = masks[name], numbers[name]
        across = mask[:, :-1] & mask[:, 1:]
        first.append(number[:, :-1][across])
        second.append(number[:, 1:][across])
        first_half.append(np.broadcast_to(widths[None, :-1] / 2.0, across.shape)[across])
        second_half.append(np.broadcast_to(widths[None, 1:] / 2.0, across.shape)[across])
        factor.append(np.broadcast_to(heights[:, None] / sheet[name], across.shape)[across])
        along = mask[:-1, :] & mask[1:, :]
        first.append(number[:-1, :][along])
        second.append(number[1:, :][along])
        first_half.append(np.broadcast_to(heights[:-1, None] / 2.0, along.shape)[along])
        second_half.append(np.broadcast_to(heights[1:, None] / 2.0, along.shape)[along])
        factor.append(np.broadcast_to(widths[None, :] / sheet[name], along.shape)[along])
    first, second = np.concatenate(first), np.concatenate(second)
    first_half, second_half = np.concatenate(first_half), np.concatenate(second_half)
    factor = np.concatenate(factor)

    # Join the two metals of a via in each cell it covers
    via_first, via_second, via_conductance = [], [], []
    via_cuts = 0
    for name, _, lower, upper in VIAS:
        if shapes[name].is_empty() or lower not in masks or upper not in masks:
            continue
        cut = shapes[name] & shapes[lower] & shapes[upper]
        mask = rasterize(cut, xs, ys) & masks[lower] & masks[upper]
        resistance, cut_area = vias[name]
        via_first.append(numbers[lower][mask])
        via_second.append(numbers[upper][mask])
        via_conductance.append(area[mask] / cut_area / resistance)
        via_cuts += cut.count()

    # Collapse the reference to ground and each terminal to one node
    group = np.full(count, INTERIOR, dtype=np.int64)
    for name, conductor in reference:
        if name in masks:
            group[numbers[name][rasterize(conductor, xs, ys) & masks[name]]] = GROUND
    if not (group == GROUND).any():
        raise CannotRun("the reference conductor covers no grid cell")
    for index, (name, conductor) in enumerate(terminals):
        cells = numbers[name][rasterize(conductor, xs, ys) & masks[name]]
        if len(cells) == 0:
            raise Unmeasurable(index, "its conductor covers no grid cell")
        if (group[cells] != INTERIOR).any():
            raise Unmeasurable(index, "its conductor overlaps the reference or another terminal")
        group[cells] = index

    # Measure metal paths from the edge of an equipotential, not its cell centre
    first_group, second_group = group[first], group[second]
    distance = (np.where(first_group == INTERIOR, first_half, 0.0)
                + np.where(second_group == INTERIOR, second_half, 0.0))
    shorted = (distance == 0) & (first_group != second_group)
    if shorted.any():
        index = int(max(first_group[shorted].max(), second_group[shorted].max()))
        raise Unmeasurable(index, "its conductor abuts the reference or another terminal")
    inside = first_group == second_group
    distance[inside & (first_group != INTERIOR)] = 1.0
    conductance = factor / distance
    first = np.concatenate([first] + via_first)
    second = np.concatenate([second] + via_second)
    conductance = np.concatenate([conductance] + via_conductance)

    # Number the nodes: terminals, interior cells, then ground
    interior = group == INTERIOR
    size = len(terminals) + int(interior.sum())
    node = np.where(group == GROUND, size, group)
    node[interior] = len(terminals) + np.arange(interior.sum())

    # Assemble the nodal conductance matrix
    first, second = node[first], node[second]
    keep = first != second
    first, second, conductance = first[keep], second[keep], conductance[keep]
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([second, first, first, second])
    values = np.concatenate([-conductance, -conductance, conductance, conductance])
    matrix = sparse.coo_matrix((values, (rows, columns)), shape=(size + 1, size + 1)).tocsr()

    # Drop metal that the grid leaves cut off from the reference
    _, component = csgraph.connected_components(matrix, directed=False)
    reached = component == component[size]
    if not reached[:len(terminals)].all():
        raise Unmeasurable(int(np.argmin(reached[:len(terminals)])),
                           "no path on the grid (its metal only touches the rest at an edge or corner)")
    kept = np.flatnonzero(reached[:size])
    matrix = matrix[kept][:, kept].tocsc()

    # Solve for a unit current into each terminal
    solver = sparse_linalg.splu(matrix, permc_spec="COLAMD")
    currents = np.zeros((len(kept), len(terminals)))
    currents[np.arange(len(terminals)), np.arange(len(terminals))] = 1.0
    voltages = solver.solve(currents)
    impedance = voltages[:len(terminals), :]
    return (impedance + impedance.T) / 2.0, via_cuts, count


def lumped(impedance, members):
    # Tie terminals together and return the resistance to all of them
    block = impedance[np.ix_(members, members)]
    return 1.0 / np.linalg.solve(block, np.ones(len(members))).sum()


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def device_place(terminal):
    return f"device at ({terminal.device[0]:.3f}, {terminal.device[1]:.3f}) um"


def main():
    parser = argparse.ArgumentParser(description="Measure the metal resistance from ports to HBT terminals")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--json", help="write the figures to this file")
    parser.add_argument("--step", type=float, default=DEFAULT_STEP, help="largest grid cell in um")
    args = parser.parse_args()
    started = time.monotonic()

    try:
        faults, results = run(args)
    except CannotRun as error:
        progress(f"error: {error}")
        progress("FAIL: the check could not run")
        return EXIT_CANNOT_RUN

    # Write the figures even when some terminals failed
    results["errors"] = faults
    if args.json:
        try:
            with open(args.json, "w") as stream:
                json.dump(results, stream, indent=1)
        except OSError as error:
            progress(f"error: can't write {args.json}: {error.strerror}")
            return EXIT_CANNOT_RUN
        progress(f"wrote {args.json}")

    elapsed = time.monotonic() - started
    for fault in faults:
        progress(f"error: {fault}")
    if faults:
        progress(f"FAIL: {plural(len(faults), 'error')} in {elapsed:.1f} s")
        return EXIT_FAULT
    progress(f"PASS: {plural(len(results['terminals']), 'terminal')} measured in {elapsed:.1f} s")
    return EXIT_PASS


def run(args):
    faults = []
    if not args.step > 0:
        raise CannotRun(f"--step {args.step} is not a positive grid size")

    # Read the kit's resistances
    kit = read_kit()
    path, sheet, vias = kit
    progress(f"kit resistances from {path}")
    for name, _ in METALS:
        progress(f"  {name}: {sheet[name]:g} ohm/sq")
    for name, _, _, _ in VIAS:
        progress(f"  {name}: {vias[name][0]:g} ohm per cut of {vias[name][1]:g} um2")

    # Read the layout
    layout, top = read_layout(args.gds, args.cell)
    dbu = layout.dbu
    step = max(1, int(round(args.step / dbu)))
    progress(f"read {args.gds}, cell {args.cell}, grid step {step * dbu:g} um")

    # Find the HBTs
    devices = find_devices(layout, top)
    if not devices:
        raise CannotRun(f"cell {args.cell} holds no HBT (no cell with C, B and E texts on {TEXT[0]}/{TEXT[1]})")
    progress(f"found {plural(len(devices), 'HBT')}")

    # Extract nets and place ports and terminals on them
    regions = conductor_regions(layout, top)
    extractor = extract(top, layout, regions)
    circuit = extractor.netlist().top_circuit()
    ports = find_ports(layout, top, faults)
    progress(f"found {plural(len(ports), 'port label')}{': ' if ports else ''}{' '.join(port.name for port in ports)}")
    nets = {}
    for port in ports:
        port.net = net_key(extractor, regions[port.layer], port.point)
        nets.setdefault(port.net, Net(port.net)).ports.append(port)
    for device in devices:
        for terminal in device.terminals:
            terminal.net = net_key(extractor, regions[terminal.layer], terminal.point)

    # Leave out dummies with every terminal on the supply
    supply_nets = {port.net for port in ports if port.name == SUPPLY}
    live = [device for device in devices
            if not all(terminal.net in supply_nets for terminal in device.terminals)]
    dummies = len(devices) - len(live)
    if dummies:
        progress(f"left out {plural(dummies, 'dummy HBT')} whose terminals are all on {SUPPLY} "
                 f"({SUPPLY} is a supply, not a bus)")
    else:
        progress(f"no dummy HBT to leave out (none has every terminal on {SUPPLY})")
    for device in live:
        for terminal in device.terminals:
            nets.setdefault(terminal.net, Net(terminal.net)).terminals.append(terminal)

    # Name nets by their port labels
    for net in nets.values():
        names = sorted({port.name for port in net.ports})
        if len(names) > 1:
            faults.append(f"ports {' and '.join(names)} are on one net")
        net.name = names[0] if names else ""
    for name in sorted({port.name for port in ports}):
        holders = [net for net in nets.values() if name in {port.name for port in net.ports}]
        if len(holders) > 1:
            faults.append(f"port {name} has labels on {len(holders)} separate nets")
    named = sorted((net for net in nets.values() if net.ports), key=lambda net: net.name)
    internal = sorted((net for net in nets.values() if not net.ports),
                      key=lambda net: min((terminal.device[1], terminal.device[0]) for terminal in net.terminals))
    for device in live:
        base = [terminal for terminal in device.terminals if terminal.kind == "base"][0]
        for terminal in device.terminals:
            terminal.base_name = nets[base.net].name or "a net without a port"

    results = {"gds": args.gds, "cell": args.cell, "kit_file": path, "step_um": step * dbu,
               "dummies_left_out": dummies, "internal_nets": 0, "terminals": [], "lumped": [], "largest": {}}
    footprints = port_footprints(extractor, circuit, regions, ports)
    for net in named + internal:
        measure_net(net, kit, dbu, step, extractor, circuit, regions, footprints, devices, faults, results)

    # Report each kind of a net tied together
    progress("lumped: all terminals of one kind on a net tied together")
    for record in results["lumped"]:
        progress(f"  {record['net']:10s} {record['count']:3d} {record['kind']:9s}  {record['ohm']:.4f} ohm")

    # Report the largest of each kind
    for kind in KIND_ORDER:
        records = [record for record in results["terminals"] if record["kind"] == kind]
        if not records:
            progress(f"largest {kind}: no {kind} terminal was measured")
            continue
        worst = max(records, key=lambda record: record["ohm"])
        results["largest"][kind] = worst
        progress(f"largest {kind}: {worst['ohm']:.3f} ohm, {worst['net']}, "
                 f"device at ({worst['device'][0]:.3f}, {worst['device'][1]:.3f}) um")
    return faults, results


# Measure every terminal of one net from its reference
def measure_net(net, kit, dbu, step, extractor, circuit, regions, footprints, devices, faults, results):
    terminals = sorted(net.terminals, key=lambda terminal: (KIND_ORDER.index(terminal.kind),
                                                            terminal.device[1], terminal.device[0]))
    if net.key is None:
        for terminal in terminals:
            faults.append(f"{terminal.kind} of {device_place(terminal)}: no metal under its label")
        return
    shapes = net_shapes(extractor, regions, circuit.net_by_cluster_id(net.key))

    # Measure a port net from its port
    if net.ports:
        port = net.ports[0]
        if len(net.ports) > 1:
            progress(f"net {net.name}: {len(net.ports)} labels, measuring from the one at {port.where}")
        if not terminals:
            if net.name == SUPPLY:
                progress(f"net {net.name}: a supply with no HBT terminal besides dummies")
            else:
                faults.append(f"port {net.name}: no HBT terminal on its net")
            return
        reference = [(port.layer, port.conductor)]
        rule = f"from port {port.name} on {port.layer} at {port.where}"
        title = net.name

    # Measure a net without a port from its emitters tied together
    else:
        emitters = [terminal for terminal in terminals if terminal.kind == "emitter"]
        others = [terminal for terminal in terminals if terminal.kind != "emitter"]
        owned = {name: db.Region() for name in shapes}
        for device in devices:
            for name in shapes:
                owned[name] += device.owned[name]
        unwired = all((shapes[name] - owned[name]).is_empty() for name in shapes)
        if unwired or not emitters or not others:
            for terminal in terminals:
                crossing = ports_over(footprints, terminal)
                if crossing:
                    faults.append(f"{terminal.kind} of {device_place(terminal)} has no conductive path to a port "
                                  f"(it lies under {' and '.join(crossing)} without a via)")
                elif unwired:
                    progress(f"left out: {terminal.kind} of {device_place(terminal)} connects to nothing")
                else:
                    faults.append(f"{terminal.kind} of {device_place(terminal)} has no conductive path to a port")
            return
        reference = [(terminal.layer, terminal.conductor) for terminal in emitters]
        terminals = others
        results["internal_nets"] += 1
        net.name = f"internal{results['internal_nets']}"
        bases = sorted({other.base_name for other in others})
        rule = f"from its {plural(len(emitters), 'emitter')} tied together, the rule for a net without a port"
        title = f"{net.name} (no port, devices with bases on {' '.join(bases)})"

    # Solve the net's resistive grid
    clock = time.monotonic()
    try:
        impedance, cuts, cells = solve(kit, dbu, step, shapes, reference,
                                       [(terminal.layer, terminal.conductor) for terminal in terminals])
    except Unmeasurable as error:
        terminal = terminals[error.index]
        faults.append(f"{terminal.kind} of {device_place(terminal)} on net {net.name}: {error.reason}")
        return
    progress(f"net {title}: {plural(len(terminals), 'terminal')} {rule}, {cells} cells, {cuts} via cuts, "
             f"solved in {time.monotonic() - clock:.2f} s")
    reference_kind = "port" if net.ports else "emitters"

    # Report each terminal
    for index, terminal in enumerate(terminals):
        ohms = float(impedance[index, index])
        if not (math.isfinite(ohms) and ohms > 0):
            faults.append(f"{terminal.kind} of {device_place(terminal)} on net {net.name}: "
                          f"resistance {ohms} is not finite and positive")
            continue
        progress(f"  {device_place(terminal)}  {terminal.kind:9s}  {net.name}  {ohms:.4f} ohm")
        results["terminals"].append({"device": list(terminal.device), "kind": terminal.kind, "net": net.name,
                                     "reference": reference_kind, "ohm": ohms})

    # Report terminals of one kind tied together
    for kind in KIND_ORDER:
        members = [index for index, terminal in enumerate(terminals) if terminal.kind == kind]
        if not members:
            continue
        ohms = float(lumped(impedance, members))
        if not (math.isfinite(ohms) and ohms > 0):
            faults.append(f"net {net.name}: lumped {kind} resistance {ohms} is not finite and positive")
            continue
        results["lumped"].append({"net": net.name, "kind": kind, "count": len(members),
                                  "reference": reference_kind, "ohm": ohms})


def port_footprints(extractor, circuit, regions, ports):
    # Collect the metal of each port net over all layers
    footprints = {}
    for port in ports:
        shapes = net_shapes(extractor, regions, circuit.net_by_cluster_id(port.net))
        footprint = footprints.setdefault(port.name, db.Region())
        for region in shapes.values():
            footprint += region
    return footprints


def ports_over(footprints, terminal):
    # Name the port nets whose metal lies over or under a terminal
    return sorted(name for name, footprint in footprints.items()
                  if not footprint.interacting(terminal.conductor).is_empty())


if __name__ == "__main__":
    sys.exit(main())
