# Layout rule check tests
#
# Each test draws a small layout with klayout.db into build/tests/layout_rules/,
# runs checks/layout_rules.py on it as a subprocess and checks the verdict.

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "checks" / "layout_rules.py"
OUTPUT = REPOSITORY / "build" / "tests" / "layout_rules"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# SG13G2 GDS layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
EMWIND = (33, 0)

# Geometry in database units of 0.001 um
GRID = 5
EMITTER_WIDTH = 70
EMITTER_LENGTH = 900
KIT_RING_CLEARANCE = 1000
KIT_RING_WIDTH = 500
RING_WIDTH = 1000
PSD_OVERLAP = 180
CONT_SIZE = 160
CONT_PITCH = 360

# Place two HBTs inside one guard ring
HBT_CENTRES = [(0, 0), (5000, 0)]
RING_INNER = db.Box(-2600, -3000, 7600, 3000)
RING_OUTER = RING_INNER.enlarged(RING_WIDTH, RING_WIDTH)


def progress(message):
    print(f"test_layout_rules: {message}", flush=True)


def ring(inner, width):
    # Draw a closed rectangular ring as one region
    return db.Region(inner.enlarged(width, width)) - db.Region(inner)


def standin_cell(layout):
    # Draw an HBT stand-in like the kit npn13G2 with its uncontacted p+ ring
    cell = layout.create_cell("npn13G2")
    emitter = db.Box(-EMITTER_WIDTH // 2, -EMITTER_LENGTH // 2, EMITTER_WIDTH // 2, EMITTER_LENGTH // 2)
    cell.shapes(layout.layer(*EMWIND)).insert(emitter)
    opening = emitter.enlarged(KIT_RING_CLEARANCE, KIT_RING_CLEARANCE)
    cell.shapes(layout.layer(*ACTIV)).insert(ring(opening, KIT_RING_WIDTH))
    cell.shapes(layout.layer(*PSD)).insert(ring(opening.enlarged(-PSD_OVERLAP, -PSD_OVERLAP),
                                                KIT_RING_WIDTH + 2 * PSD_OVERLAP))
    return cell


def standin_half_width():
    return EMITTER_WIDTH // 2 + KIT_RING_CLEARANCE + KIT_RING_WIDTH


def ring_contacts(inner, width):
    # Place one row of contacts along the ring centre line
    contacts = db.Region()
    middle = inner.enlarged(width // 2, width // 2)
    half = CONT_SIZE // 2
    for x in range(middle.left, middle.right + 1, CONT_PITCH):
        contacts.insert(db.Box(x - half, middle.bottom - half, x + half, middle.bottom + half))
        contacts.insert(db.Box(x - half, middle.top - half, x + half, middle.top + half))
    for y in range(middle.bottom + CONT_PITCH, middle.top - CONT_PITCH + 1, CONT_PITCH):
        contacts.insert(db.Box(middle.left - half, y - half, middle.left + half, y + half))
        contacts.insert(db.Box(middle.right - half, y - half, middle.right + half, y + half))
    return contacts


def build(name, hbts=HBT_CENTRES, kit_rings=True, contacts=True, label="VSS", label_layer=METAL1_TEXT,
          gap_layers=(), nwell=False, ring_inners=(RING_INNER,)):
    # Draw the guard ring around HBT stand-ins and write the GDS
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")

    # Place HBT stand-ins as instances
    if kit_rings and hbts:
        standin = standin_cell(layout)
        for x, y in hbts:
            top.insert(db.CellInstArray(standin.cell_index(), db.Trans(x, y)))
    else:
        for x, y in hbts:
            top.shapes(layout.layer(*EMWIND)).insert(
                db.Box(x - EMITTER_WIDTH // 2, y - EMITTER_LENGTH // 2, x + EMITTER_WIDTH // 2, y + EMITTER_LENGTH // 2))

    # Draw the ring layers
    layers = {ACTIV: db.Region(), PSD: db.Region(), METAL1: db.Region(), CONT: db.Region()}
    for inner in ring_inners:
        layers[ACTIV] += ring(inner, RING_WIDTH)
        layers[PSD] += ring(inner.enlarged(-PSD_OVERLAP, -PSD_OVERLAP), RING_WIDTH + 2 * PSD_OVERLAP)
        layers[METAL1] += ring(inner, RING_WIDTH)
        if contacts:
            layers[CONT] += ring_contacts(inner, RING_WIDTH)

    # Cut a one grid step gap across the right side, halfway between two contacts
    y_gap = RING_INNER.center().y + CONT_PITCH // 2
    gap = db.Box(RING_OUTER.right - RING_WIDTH - 2 * PSD_OVERLAP, y_gap,
                 RING_OUTER.right + 2 * PSD_OVERLAP, y_gap + GRID)
    for layer in gap_layers:
        layers[layer] -= db.Region(gap)

    # Write shapes into the top cell
    for layer, region in layers.items():
        top.shapes(layout.layer(*layer)).insert(region)
    if nwell:
        top.shapes(layout.layer(*NWELL)).insert(RING_OUTER.enlarged(500, 500))

    # Label each ring on its left side
    if label:
        for inner in ring_inners:
            position = db.Trans(inner.left - RING_WIDTH // 2, inner.center().y)
            top.shapes(layout.layer(*label_layer)).insert(db.Text(label, position))

    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, *options):
    # Run the check and split off its verdict lines
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                            timeout=300, cwd=REPOSITORY)
    verdicts = [line for line in result.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]
    progress(f"{Path(path).name}: exit {result.returncode}, {' | '.join(verdicts)}")
    return result.returncode, verdicts, result.stdout + result.stderr


@pytest.mark.parametrize("label_layer", [METAL1_TEXT, METAL1_PIN, METAL1], ids=["text", "pin", "drawing"])
def test_closed_ring_passes(label_layer):
    progress(f"closed VSS ring around two HBTs, label on {label_layer[0]}/{label_layer[1]}")
    path = build(f"closed_ring_{label_layer[0]}_{label_layer[1]}", label_layer=label_layer)
    status, verdicts, output = run(path)
    assert status == 0, output
    assert verdicts == ["PASS guard_ring: 2 HBTs inside 1 closed VSS ptap ring"], output
    assert "layout_rules: guard_ring: 2 HBTs, 1 tied ring" in output.splitlines(), output


def test_two_rings_pass():
    progress("two closed VSS rings, one around each HBT")
    # Keep the rings 0.8 um apart so that they stay two pieces
    hbts = [(0, 0), (8000, 0)]
    inners = (db.Box(-2600, -3000, 2600, 3000), db.Box(5400, -3000, 10600, 3000))
    path = build("two_rings", hbts=hbts, ring_inners=inners)
    status, verdicts, output = run(path)
    assert status == 0, output
    assert verdicts == ["PASS guard_ring: 2 HBTs inside 2 closed VSS ptap rings"], output
    assert "layout_rules: guard_ring: 2 HBTs, 2 tied rings" in output.splitlines(), output


@pytest.mark.parametrize("cut", ["activ_psd_metal1", "activ_only"])
def test_ring_gap_fails(cut):
    progress(f"ring with a 0.005 um gap cut through {cut}")
    gap_layers = {"activ_psd_metal1": (ACTIV, PSD, METAL1), "activ_only": (ACTIV,)}[cut]
    path = build(f"ring_gap_{cut}", gap_layers=gap_layers)
    status, verdicts, output = run(path)
    assert status == 1, output
    assert verdicts == ["FAIL guard_ring: 2 of 2 HBTs unguarded, tied VSS ptap forms no closed ring, "
                        "first at (0.000, 0.000) um"], output


@pytest.mark.parametrize("kit_rings", [True, False], ids=["standin", "bare_emwind"])
def test_hbt_outside_ring_fails(kit_rings):
    progress("third HBT one grid step outside the ring")
    # Keep the outside HBT one grid step clear of the ring so its own p+ ring does not merge with it
    reach = standin_half_width() if kit_rings else EMITTER_WIDTH // 2
    outside = (RING_OUTER.right + GRID + reach, 0)
    path = build(f"hbt_outside_{'standin' if kit_rings else 'bare'}", hbts=HBT_CENTRES + [outside],
                 kit_rings=kit_rings)
    status, verdicts, output = run(path)
    assert status == 1, output
    location = f"({outside[0] / 1000:.3f}, 0.000) um"
    assert verdicts == [f"FAIL guard_ring: 1 of 3 HBTs unguarded, outside every closed VSS ptap ring, "
                        f"first at {location}"], output


def test_missing_gds_fails():
    progress("missing GDS")
    path = OUTPUT / "does_not_exist.gds"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    if path.exists():
        path.unlink()
    status, verdicts, output = run(path)
    assert status == 2, output
    assert verdicts == [f"FAIL layout_rules: cannot read GDS {path}: no such file"], output


def test_random_bytes_fail():
    progress("GDS of random bytes")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / "random_bytes.gds"
    path.write_bytes(random.Random(2024).randbytes(4096))
    status, verdicts, output = run(path)
    assert status == 2, output
    assert len(verdicts) == 1 and verdicts[0].startswith(f"FAIL layout_rules: cannot read GDS {path}"), output


def test_truncated_gds_fails():
    progress("GDS truncated to half its length")
    good = build("truncated_source")
    path = OUTPUT / "truncated.gds"
    data = good.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    status, verdicts, output = run(path)
    assert status == 2, output
    assert len(verdicts) == 1 and verdicts[0].startswith(f"FAIL layout_rules: cannot read GDS {path}"), output


@pytest.mark.parametrize("case", ["no_label", "wrong_label", "no_cont", "in_nwell"])
def test_untied_ring_fails(case):
    progress(f"ring not tied to VSS ({case})")
    options = {
        "no_label": dict(label=None),
        "wrong_label": dict(label="VDD"),
        "no_cont": dict(contacts=False),
        "in_nwell": dict(nwell=True),
    }[case]
    path = build(f"untied_{case}", **options)
    status, verdicts, output = run(path)
    assert status == 1, output
    assert verdicts == ["FAIL guard_ring: 2 of 2 HBTs unguarded, no ptap tied to VSS through Cont and Metal1, "
                        "first at (0.000, 0.000) um"], output


def test_no_hbt_fails():
    progress("ring without any HBT")
    path = build("no_hbt", hbts=[])
    status, verdicts, output = run(path)
    assert status == 1, output
    assert verdicts == ["FAIL guard_ring: no HBT found (no EmWind 33/0 shape in the top cell)"], output


def test_missing_top_cell_fails():
    progress("top cell named on the command line is absent")
    path = build("missing_cell")
    status, verdicts, output = run(path, "--cell", "NO_SUCH_CELL")
    assert status == 2, output
    assert verdicts == [f"FAIL layout_rules: top cell NO_SUCH_CELL not found in {path}"], output


def test_named_top_cell_passes():
    progress("top cell named on the command line")
    path = build("named_cell")
    status, verdicts, output = run(path, "--cell", "TOP")
    assert status == 0, output
    assert verdicts == ["PASS guard_ring: 2 HBTs inside 1 closed VSS ptap ring"], output
