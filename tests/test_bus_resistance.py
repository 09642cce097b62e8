# Bus resistance check tests

import importlib.util
import json
import math
import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "checks" / "bus_resistance.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
PAIR = REPOSITORY / "build" / "gds" / "cascode_pair.gds"
PAIR_PORTS = ("INP", "INN", "EP", "EN", "VCB", "OUTP", "OUTN")

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
PARASITICS = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
PYCELLS = KIT / "libs.tech" / "klayout" / "python"

# SG13G2 GDS layers (layer, datatype)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
TEXT = (63, 0)

# Via1 and Via2 cut size and space in um
CUT = 0.19
CUT_SPACE = 0.22

DEVICE_FORMS = ("simple", "kit_cell", "pcell")

# Emitter plate of the stand-in HBT in um
SIMPLE_PLATE = db.DBox(-1.0, -0.8, 1.0, 0.8)


def progress(message):
    print(f"test_bus_resistance: {message}", flush=True)


def read_parasitics():
    # Read RPSQ and RPV of every layer from the kit file on its own
    values = {}
    for line in PARASITICS.read_text().splitlines():
        match = re.match(r"\s*(?:CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if match:
            values[match.group(1)] = {key: value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(2))}
    return values


def sheet(name):
    return float(read_parasitics()[name]["RPSQ"])


def via(name):
    return float(read_parasitics()[name]["RPV"])


def run_check(gds, cell, json_path=None, environment=None):
    # Run the check as a subprocess and echo its printout
    command = [PYTHON, str(SCRIPT), str(gds), "--cell", cell]
    if json_path:
        command += ["--json", str(json_path)]
    progress(f"running {' '.join(command[1:])}")
    completed = subprocess.run(command, capture_output=True, text=True, timeout=120,
                               env=environment or os.environ.copy())
    print(completed.stdout + completed.stderr, end="", flush=True)
    progress(f"exit status {completed.returncode}")
    return completed


def insert_box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def insert_label(cell, layout, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def simple_device(layout, stray=None):
    # Draw a stand-in HBT: Metal1 C and B bars, a Metal2 E plate
    cell = layout.create_cell("hbt")
    insert_box(cell, layout, METAL1, -1.0, 1.0, 1.0, 1.3)
    insert_box(cell, layout, METAL1, -1.0, -1.3, 1.0, -1.0)
    insert_box(cell, layout, METAL2, SIMPLE_PLATE.left, SIMPLE_PLATE.bottom, SIMPLE_PLATE.right, SIMPLE_PLATE.top)

    # Place the labels, a stray one 1.5 um right of its metal
    for text, y in (("C", 1.15), ("B", -1.15), ("E", 0.0)):
        insert_label(cell, layout, TEXT, text, 2.5 if text == stray else 0.0, y)
    return cell


def kit_cell_device(layout):
    # Copy the kit's npn13G2 with its hierarchy
    kit = db.Layout()
    kit.read(str(KIT_CELLS))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


# Flatten the kit's PCell of Nx = 6 into a cell of our own
PCELL_SCRIPT = """
import sys
import klayout.db as db
sys.path[:0] = [sys.argv[2], sys.argv[2] + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib
layout = db.Layout()
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 6})
cell = layout.create_cell("npn13G2_nx6")
cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
cell.flatten(True)
layout.write(sys.argv[1])
"""


def pcell_device(layout, folder):
    # Build it in a Python of its own, so that the kit's PCell library stays out of pytest
    path = folder / "npn13G2_nx6.gds"
    built = subprocess.run([PYTHON, "-c", PCELL_SCRIPT, str(path), str(PYCELLS)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    layout.read(str(path))
    return layout.cell("npn13G2_nx6")


def make_device(layout, form, folder):
    if form == "pcell":
        return pcell_device(layout, folder)
    return {"simple": simple_device, "kit_cell": kit_cell_device}[form](layout)


def emitter_plate(layout, cell):
    # Find the device's Metal2 under its E label, in um
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*TEXT))).with_text("E", False)
    label = next(iter(texts.each())).position()
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2)))
    for polygon in metal2.each_merged():
        if polygon.inside(label):
            return polygon.bbox().to_dtype(layout.dbu)
    raise AssertionError(f"{cell.name}: no Metal2 under its E label")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def draw_metal2_bus(layout, top, plate, x, y, width, length, port, gap=0.0):
    # Run a Metal2 strip from a port pin to the left edge of a placed E plate
    centre = y + plate.center().y
    end = x + plate.left
    start = end - length - width
    bottom, upper = centre - width / 2, centre + width / 2
    if gap:
        middle = (start + end) / 2
        insert_box(top, layout, METAL2, start, bottom, middle - gap / 2, upper)
        insert_box(top, layout, METAL2, middle + gap / 2, bottom, end + 0.2, upper)
    else:
        insert_box(top, layout, METAL2, start, bottom, end + 0.2, upper)
    insert_box(top, layout, METAL2_PIN, start, bottom, start + width, upper)
    insert_label(top, layout, METAL2_LABEL, port, start + width / 2, centre)


def terminal_of(results, kind, net):
    found = [record for record in results["terminals"] if record["kind"] == kind and record["net"] == net]
    assert len(found) == 1, f"expected one {kind} on {net}, found {found}"
    return found[0]


def emitter_deviation(gds, json_path, expected):
    # Run the check on a cell named top and compare BUS's emitter figure
    completed = run_check(gds, "top", json_path)
    assert completed.returncode == 0
    results = json.loads(json_path.read_text())
    measured = terminal_of(results, "emitter", "BUS")["ohm"]
    deviation = measured / expected - 1
    progress(f"measured {measured:.5f} ohm, expected {expected:.5f} ohm, deviation {100 * deviation:+.3f} %")
    return deviation


@pytest.mark.parametrize("form", DEVICE_FORMS)
def test_straight_strip(tmp_path, form):
    # Take a width and length off the 0.1 um grid
    width, length = 0.37, 23.33
    progress(f"{form} device: Metal2 strip {width} x {length} um from port BUS to its emitter plate")

    # Draw the strip to one device
    layout, top = new_layout()
    device = make_device(layout, form, tmp_path)
    place(top, device, 30.0, 0.0)
    draw_metal2_bus(layout, top, emitter_plate(layout, device), 30.0, 0.0, width, length, "BUS")
    gds = tmp_path / "strip.gds"
    layout.write(str(gds))

    # Compare with sheet resistance times squares
    deviation = emitter_deviation(gds, tmp_path / "strip.json", sheet("Metal2") * length / width)
    assert abs(deviation) < 0.05


# Strip widths and lengths of the via case in um
VIA_WIDTH, VIA_LENGTH3, VIA_LENGTH2 = 1.0, 20.0, 20.0
NO_PIN_LINE = "port BUS: no pin shape under its label, so the whole Metal3 shape under it is the port"


def write_strip_with_via(path, pin=True):
    # Draw the port and the Metal3 strip up to the via array centre
    width = VIA_WIDTH
    layout, top = new_layout()
    device = simple_device(layout)
    place(top, device, 0.0, 0.0)
    plate = emitter_plate(layout, device)
    centre = plate.center().y
    bottom, upper = centre - width / 2, centre + width / 2
    via_x = plate.left - VIA_LENGTH2
    start = via_x - VIA_LENGTH3 - width
    insert_box(top, layout, METAL3, start, bottom, via_x + width / 2, upper)
    if pin:
        insert_box(top, layout, METAL3_PIN, start, bottom, start + width, upper)
    insert_label(top, layout, METAL3_LABEL, "BUS", start + width / 2, centre)

    # Draw the via array and the Metal2 strip to the plate
    for column in (-1, 1):
        for row in (-1, 1):
            x = via_x + column * (CUT + CUT_SPACE) / 2
            y = centre + row * (CUT + CUT_SPACE) / 2
            insert_box(top, layout, VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    insert_box(top, layout, METAL2, via_x - width / 2, bottom, plate.left + 0.2, upper)
    layout.write(str(path))


def test_strip_with_via(tmp_path):
    # Measure each strip from its end to the via array centre
    progress(f"Metal3 strip {VIA_LENGTH3} um, a 2 x 2 Via2 array, Metal2 strip {VIA_LENGTH2} um, "
             f"all {VIA_WIDTH} um wide")
    gds = tmp_path / "via.gds"
    write_strip_with_via(gds)

    # Compare with the two strips and four cuts in parallel
    expected = (sheet("Metal3") * VIA_LENGTH3 / VIA_WIDTH + via("Via2") / 4
                + sheet("Metal2") * VIA_LENGTH2 / VIA_WIDTH)
    deviation = emitter_deviation(gds, tmp_path / "via.json", expected)
    assert abs(deviation) < 0.05


def test_port_without_pin(tmp_path):
    progress("the via case with BUS labelled on Metal3 and no pin shape under the label")
    gds = tmp_path / "no_pin.gds"
    write_strip_with_via(gds, pin=False)

    # Expect the line that names the port, and the whole Metal3 strip as its reference
    completed = run_check(gds, "top", tmp_path / "no_pin.json")
    assert completed.returncode == 0
    assert NO_PIN_LINE in completed.stdout
    results = json.loads((tmp_path / "no_pin.json").read_text())
    measured = terminal_of(results, "emitter", "BUS")["ohm"]

    # Compare with the four cuts and the Metal2 strip alone
    expected = via("Via2") / 4 + sheet("Metal2") * VIA_LENGTH2 / VIA_WIDTH
    deviation = measured / expected - 1
    progress(f"measured {measured:.5f} ohm, expected {expected:.5f} ohm, deviation {100 * deviation:+.3f} %")
    assert abs(deviation) < 0.05


def test_port_with_pin_names_no_drawing_port(tmp_path):
    progress("the via case with its pin shape, whose printout must not name a port without a pin")
    gds = tmp_path / "pin.gds"
    write_strip_with_via(gds)

    # Expect no line for a port without a pin
    completed = run_check(gds, "top")
    assert completed.returncode == 0
    assert "no pin shape under its label" not in completed.stdout


def test_net_without_port(tmp_path):
    width, length2, length1 = 1.0, 20.0, 20.0
    progress(f"emitter of one device to the collector of another: Metal2 {length2} um, "
             f"a 2 x 2 Via1 array, Metal1 {length1} um, all {width} um wide, no port")

    # Run Metal2 from the first device's emitter plate to the via array
    layout, top = new_layout()
    device = simple_device(layout)
    place(top, device, 0.0, 0.0)
    plate = emitter_plate(layout, device)
    via_x = plate.right + length2
    insert_box(top, layout, METAL2, plate.right - 0.2, -width / 2, via_x + width / 2, width / 2)
    for column in (-1, 1):
        for row in (-1, 1):
            x = via_x + column * (CUT + CUT_SPACE) / 2
            y = row * (CUT + CUT_SPACE) / 2
            insert_box(top, layout, VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    # Run Metal1 on to the second device's collector bar
    collector_x = via_x + length1 + 1.0
    place(top, device, collector_x, -1.15)
    insert_box(top, layout, METAL1, via_x - width / 2, -width / 2, via_x + length1 + 0.2, width / 2)
    gds = tmp_path / "internal.gds"
    layout.write(str(gds))

    # Compare with the two strips and four cuts in parallel
    completed = run_check(gds, "top", tmp_path / "internal.json")
    assert completed.returncode == 0
    assert "the rule for a net without a port" in completed.stdout
    results = json.loads((tmp_path / "internal.json").read_text())
    record = terminal_of(results, "collector", "internal1")
    assert record["device"] == [collector_x, -1.15]
    measured = record["ohm"]
    expected = sheet("Metal2") * length2 / width + via("Via1") / 4 + sheet("Metal1") * length1 / width
    deviation = measured / expected - 1
    progress(f"measured {measured:.5f} ohm, expected {expected:.5f} ohm, deviation {100 * deviation:+.3f} %")
    assert abs(deviation) < 0.05


@pytest.mark.parametrize("long_first", (True, False), ids=("higher_first", "higher_second"))
def test_largest_names_terminal(tmp_path, long_first):
    lengths = (30.0, 10.0) if long_first else (10.0, 30.0)
    progress(f"two devices on buses of {lengths[0]} and {lengths[1]} um, in that order")

    # Draw two devices, each on a bus of its own
    layout, top = new_layout()
    device = simple_device(layout)
    plate = emitter_plate(layout, device)
    places = ((40.0, 0.0), (40.0, 10.0))
    for index, ((x, y), length) in enumerate(zip(places, lengths)):
        place(top, device, x, y)
        draw_metal2_bus(layout, top, plate, x, y, 0.5, length, f"BUS{index + 1}")
    gds = tmp_path / "two.gds"
    layout.write(str(gds))

    # Expect the longer bus to be named
    completed = run_check(gds, "top", tmp_path / "two.json")
    assert completed.returncode == 0
    results = json.loads((tmp_path / "two.json").read_text())
    longer = 0 if lengths[0] > lengths[1] else 1
    largest = results["largest"]["emitter"]
    progress(f"largest emitter: {largest['ohm']:.4f} ohm on {largest['net']} at {largest['device']}")
    assert largest["net"] == f"BUS{longer + 1}"
    assert largest["device"] == list(places[longer])
    x, y = places[longer]
    assert f"largest emitter: {largest['ohm']:.3f} ohm, BUS{longer + 1}, device at ({x:.3f}, {y:.3f}) um" \
        in completed.stdout


def write_strip(path, gap=0.0, label=True, cell="top", device=True, stray=None):
    # Draw one device on a Metal2 bus, optionally spoilt in one way
    layout, top = new_layout()
    top.name = cell
    hbt = simple_device(layout, stray=stray)
    if device:
        place(top, hbt, 30.0, 0.0)
    draw_metal2_bus(layout, top, SIMPLE_PLATE, 30.0, 0.0, 0.5, 20.0, "BUS", gap=gap)
    if not label:
        insert_label(top, layout, METAL2_LABEL, "FLOAT", -40.0, 5.0)
    layout.write(str(path))


def write_missing_via(path):
    # Run a Metal3 bus over two devices, with a via array on the first only
    layout, top = new_layout()
    hbt = simple_device(layout)
    for x in (20.0, 40.0):
        place(top, hbt, x, 0.0)
    insert_box(top, layout, METAL3, 0.0, -0.5, 45.0, 0.5)
    insert_box(top, layout, METAL3_PIN, 0.0, -0.5, 1.0, 0.5)
    insert_label(top, layout, METAL3_LABEL, "BUS", 0.5, 0.0)
    for x in (-0.205, 0.205):
        for y in (-0.205, 0.205):
            insert_box(top, layout, VIA2, 20.0 + x - CUT / 2, y - CUT / 2, 20.0 + x + CUT / 2, y + CUT / 2)
    layout.write(str(path))


def write_garbled(path):
    generator = random.Random(7)
    path.write_bytes(bytes(generator.getrandbits(8) for _ in range(4096)))


def kit_without_metal3(path):
    # Copy the kit file with Metal3's sheet resistance removed
    kit_file = path / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    kit_file.parent.mkdir(parents=True)
    kit_file.write_text(re.sub(r"(CONDUCTOR Metal3 .*)RPSQ=\S+", r"\1", PARASITICS.read_text()))
    return path


FAILURES = {
    "missing_gds": ("no GDS file", None),
    "garbled_gds": ("can't read", write_garbled),
    "broken_bus": ("no conductive path to a port", lambda path: write_strip(path, gap=1.0)),
    "missing_via": ("emitter of device at (40.000, 0.000) um has no conductive path to a port "
                    "(it lies under BUS without a via)", write_missing_via),
    "label_without_metal": ("port FLOAT: no Metal2 under its label", lambda path: write_strip(path, label=False)),
    "missing_cell": ("has no cell top", lambda path: write_strip(path, cell="other")),
    "no_hbt": ("holds no HBT", lambda path: write_strip(path, device=False)),
    "wrong_kit": ("nokit", lambda path: write_strip(path)),
    "kit_value_missing": ("Metal3 has no readable RPSQ", lambda path: write_strip(path)),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure_exits_nonzero(tmp_path, case):
    message, writer = FAILURES[case]
    progress(f"{case}: expecting a non-zero exit and '{message}'")
    gds = tmp_path / f"{case}.gds"
    if writer:
        writer(gds)

    # Point the check at a kit that is absent or broken
    environment = os.environ.copy()
    if case == "wrong_kit":
        environment["PDK_ROOT"] = str(tmp_path / "nokit")
    if case == "kit_value_missing":
        environment["PDK_ROOT"] = str(kit_without_metal3(tmp_path / "kit"))

    completed = run_check(gds, "top", environment=environment)
    assert completed.returncode != 0
    assert message in completed.stdout
    if case == "kit_value_missing":
        assert "sg13g2_typ.itf" in completed.stdout


def write_pin_on_plate(path, abutting=False):
    # Draw a Metal2 bus whose pin lies on the emitter plate or abuts it
    layout, top = new_layout()
    hbt = simple_device(layout)
    plate = emitter_plate(layout, hbt)
    place(top, hbt, 30.0, 0.0)
    left, right = 30.0 + plate.left, 30.0 + plate.right
    insert_box(top, layout, METAL2, left - 20.0, -0.25, left, 0.25)
    if abutting:
        insert_box(top, layout, METAL2_PIN, left - 1.0, -0.25, left, 0.25)
        insert_label(top, layout, METAL2_LABEL, "BUS", left - 0.5, 0.0)
    else:
        insert_box(top, layout, METAL2_PIN, left + 0.5, -0.25, right - 0.5, 0.25)
        insert_label(top, layout, METAL2_LABEL, "BUS", 30.0, 0.0)
    layout.write(str(path))


@pytest.mark.parametrize("abutting, reason", [
    (False, "its conductor overlaps the reference or another terminal"),
    (True, "its conductor abuts the reference or another terminal"),
], ids=("pin_on_plate", "pin_abutting_plate"))
def test_terminal_that_the_solver_refuses(tmp_path, abutting, reason):
    message = f"emitter of device at (30.000, 0.000) um on net BUS: {reason}"
    progress(f"expecting exit status 1 and '{message}'")
    gds = tmp_path / "pin_on_plate.gds"
    write_pin_on_plate(gds, abutting)

    # Expect the solver's reason as the one error
    completed = run_check(gds, "top")
    assert completed.returncode == 1
    assert f"bus_resistance: error: {message}" in completed.stdout
    assert "bus_resistance: FAIL: 1 error in" in completed.stdout


@pytest.mark.parametrize("stray", (None, "C", "B", "E"), ids=("control", "collector", "base", "emitter"))
def test_device_label_off_its_metal(tmp_path, stray):
    # Draw the same clean strip each time, with at most one label moved
    gds = tmp_path / "strip.gds"
    write_strip(gds, stray=stray)

    # Expect the control to pass and a stray label to stop the check
    completed = run_check(gds, "top")
    if stray is None:
        progress("control: every label on its metal, expecting exit status 0")
        assert completed.returncode == 0
        return
    message = f"device hbt at (30.000, 0.000) um: no Metal1 or Metal2 of its own under its {stray} label"
    progress(f"{stray} label 1.5 um off its metal, expecting exit status 2 and '{message}'")
    assert completed.returncode == 2
    assert f"bus_resistance: error: {message}" in completed.stdout
    assert "bus_resistance: FAIL: the check could not run" in completed.stdout


def test_layers_match_kit():
    progress(f"comparing the check's GDS layers with {LAYER_MAP}")

    # Load the check as a module
    specification = importlib.util.spec_from_file_location("bus_resistance", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)

    # Read each layer's drawing number from the kit's map
    kit_layers = {}
    for line in LAYER_MAP.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and {"NET", "VIA"} & set(fields[1].split(",")):
            kit_layers[fields[0]] = (int(fields[2]), int(fields[3]))
    ours = {name: (layer, 0) for name, layer in module.CONDUCTORS}
    for name, layer in sorted(ours.items()):
        progress(f"  {name}: check {layer}, kit {kit_layers.get(name)}")
        assert kit_layers.get(name) == layer


def test_cascode_pair(tmp_path):
    # Build the pair's GDS when it is missing
    if not PAIR.exists():
        progress(f"{PAIR} is missing, building it with make layout")
        built = subprocess.run(["make", "layout"], cwd=REPOSITORY, capture_output=True, text=True, timeout=600)
        print(built.stdout + built.stderr, end="", flush=True)
        assert built.returncode == 0, "make layout failed"
    assert PAIR.exists(), f"make layout wrote no {PAIR}"

    # Run the check and time it
    started = time.monotonic()
    completed = run_check(PAIR, "cascode_pair", tmp_path / "pair.json")
    elapsed = time.monotonic() - started
    progress(f"the check took {elapsed:.1f} s")
    assert completed.returncode == 0
    assert elapsed < 30

    # Expect terminals on every port net and only finite, positive figures
    results = json.loads((tmp_path / "pair.json").read_text())
    for port in PAIR_PORTS:
        terminals = [record for record in results["terminals"] if record["net"] == port]
        lumped = [record for record in results["lumped"] if record["net"] == port]
        figures = ", ".join(f"{record['kind']} {record['ohm']:.4f} ohm" for record in lumped)
        progress(f"{port}: {len(terminals)} terminals, lumped {figures}")
        assert terminals and lumped
    figures = [record["ohm"] for record in results["terminals"] + results["lumped"]]
    assert figures and all(math.isfinite(value) and value > 0 for value in figures)
    assert set(results["largest"]) == {"base", "emitter", "collector"}
