# Layout rule checks
#
# Run as: $PYTHON_EXE checks/layout_rules.py GDS [--cell TOP]
# Prints progress lines, then one PASS or FAIL verdict line per rule.
# Exits 0 when every rule passes, 1 when a rule fails, 2 when the check cannot run.

import argparse
import os
import sys

import klayout.db as db

# SG13G2 GDS layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
EMWIND = (33, 0)

GROUND_LABEL = "VSS"

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_CANNOT_RUN = 2


def progress(message):
    print(f"layout_rules: {message}", flush=True)


def flat_region(layout, top, layer):
    # Flatten polygons of one layer below the top cell
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def flat_texts(layout, top, layer):
    # Flatten text labels of one layer below the top cell
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def location(layout, box):
    # Format a box centre in um
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


# Return ptap tied through Cont and Metal1 to a VSS label
def tied_ptap(layout, top):
    # Derive p+ substrate diffusion
    ptap = flat_region(layout, top, ACTIV) & flat_region(layout, top, PSD)
    ptap -= flat_region(layout, top, NWELL)

    # Keep only contacts fully under Metal1
    metal1 = flat_region(layout, top, METAL1)
    contacts = flat_region(layout, top, CONT).inside(metal1)

    # Collect VSS labels from all three Metal1 label layers
    labels = db.Texts()
    for layer in (METAL1_TEXT, METAL1_PIN, METAL1):
        labels += flat_texts(layout, top, layer).with_text(GROUND_LABEL, False)

    # Extract nets flat
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    extractor.register(ptap, "ptap")
    extractor.register(contacts, "cont")
    extractor.register(metal1, "metal1")
    extractor.register(labels, "vss_label")
    extractor.connect(ptap)
    extractor.connect(contacts)
    extractor.connect(metal1)
    extractor.connect(ptap, contacts)
    extractor.connect(contacts, metal1)
    extractor.connect(metal1, labels)
    extractor.extract_netlist()

    # Gather ptap of every net that carries a VSS label
    tied = db.Region()
    circuit = extractor.netlist().top_circuit()
    if circuit is None:
        return tied
    for net in circuit.each_net():
        net_labels = extractor.shapes_of_net(net, labels, True)
        if net_labels.is_empty():
            continue
        tied += extractor.shapes_of_net(net, ptap, True)
    return tied


# Require a closed VSS ptap ring around every HBT
def guard_ring(layout, top):
    # Find HBTs by their emitter window
    hbts = flat_region(layout, top, EMWIND).merged()
    if hbts.is_empty():
        progress("guard_ring: 0 HBTs")
        return False, "no HBT found (no EmWind 33/0 shape in the top cell)"

    # Split tied ptap into connected pieces
    # Kissing corners stay separate so that a ring touching only at a corner stays open.
    pieces = tied_ptap(layout, top).merged(True, 0)

    # Collect the holes of every tied piece
    holes = db.Region()
    rings = 0
    for piece in pieces.each():
        if piece.holes() > 0:
            rings += 1
        for hole in range(piece.holes()):
            holes.insert(db.Polygon(list(piece.each_point_hole(hole))))
    progress(f"guard_ring: {hbts.count()} HBTs, {rings} tied ring{'s' if rings != 1 else ''}")

    # Find HBTs outside every hole
    outside = hbts.not_inside(holes)
    if outside.is_empty():
        return True, f"{hbts.count()} HBTs inside {rings} closed VSS ptap ring{'s' if rings != 1 else ''}"

    # Report the lowest left HBT outside
    first = min((polygon.bbox() for polygon in outside.each()), key=lambda box: (box.left, box.bottom))
    if pieces.is_empty():
        why = "no ptap tied to VSS through Cont and Metal1"
    elif rings == 0:
        why = "tied VSS ptap forms no closed ring"
    else:
        why = "outside every closed VSS ptap ring"
    return False, f"{outside.count()} of {hbts.count()} HBTs unguarded, {why}, first at {location(layout, first)}"


# Rules in the order they run
# Each rule takes (layout, top) and returns (passed, detail), and main prints its verdict line.
RULES = [
    ("guard_ring", guard_ring),
]


def main(argv):
    parser = argparse.ArgumentParser(description="Run layout rule checks on a GDS file.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")

    # Turn a usage error into a FAIL line
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code in (0, None):
            raise
        print("FAIL layout_rules: bad command line, usage: layout_rules.py GDS [--cell TOP]", flush=True)
        return EXIT_CANNOT_RUN

    # Read the layout
    progress(f"reading GDS {arguments.gds}")
    if not os.path.isfile(arguments.gds):
        print(f"FAIL layout_rules: cannot read GDS {arguments.gds}: no such file", flush=True)
        return EXIT_CANNOT_RUN
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"FAIL layout_rules: cannot read GDS {arguments.gds}: {reason}", flush=True)
        return EXIT_CANNOT_RUN

    # Pick the top cell
    if arguments.cell:
        top = layout.cell(arguments.cell)
        if top is None:
            print(f"FAIL layout_rules: top cell {arguments.cell} not found in {arguments.gds}", flush=True)
            return EXIT_CANNOT_RUN
    else:
        tops = [layout.cell(index) for index in layout.each_top_cell()]
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            print(f"FAIL layout_rules: need exactly one top cell in {arguments.gds}, found {len(tops)} ({names}), "
                  "choose one with --cell", flush=True)
            return EXIT_CANNOT_RUN
        top = tops[0]
    progress(f"top cell {top.name}, dbu {layout.dbu:g} um")

    # Run every rule, even after a failure
    status = EXIT_PASS
    for name, rule in RULES:
        progress(f"{name}: running")
        try:
            passed, detail = rule(layout, top)
        except Exception as error:
            reason = str(error).splitlines()[0] if str(error) else ""
            print(f"FAIL {name}: check could not run: {type(error).__name__}: {reason}", flush=True)
            status = EXIT_CANNOT_RUN
            continue
        print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}", flush=True)
        if not passed and status == EXIT_PASS:
            status = EXIT_FAIL
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SystemExit:
        raise
    except BaseException as error:
        print(f"FAIL layout_rules: check could not run: {type(error).__name__}: {error}", flush=True)
        sys.exit(EXIT_CANNOT_RUN)
