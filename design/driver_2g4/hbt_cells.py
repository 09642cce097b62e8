# npn13G2 cells from the kit's PCell

import os
import sys

import klayout.db as db


# Load the kit's KLayout PCell library
def load_library():
    root = os.environ.get("PDK_ROOT", "")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        sys.exit(f"hbt_cells: no kit PCell library under PDK_ROOT={root!r}")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("hbt_cells: the kit's PCell library SG13_dev did not load")
    return library


# Find the box of a terminal from its label on the TEXT layer
def terminal_box(layout, cell, name):
    text_layer = layout.find_layer(63, 0)
    metal = {"C": (8, 0), "B": (8, 0), "E": (10, 0)}[name]
    metal_layer = layout.find_layer(*metal)
    for shape in cell.shapes(text_layer).each():
        if shape.is_text() and shape.text_string == name:
            point = shape.text_pos
            for piece in cell.shapes(metal_layer).each():
                box = piece.bbox()
                if box.contains(point):
                    return box
    sys.exit(f"hbt_cells: {cell.name} has no {name} terminal under its label")


# Write one flat cell for each Nx
def main():
    if len(sys.argv) < 4:
        sys.exit("usage: hbt_cells.py OUT.gds OUT.tcl NX [NX ...]")
    gds_out, tcl_out = sys.argv[1], sys.argv[2]
    counts = [int(word) for word in sys.argv[3:]]
    load_library()

    layout = db.Layout()
    layout.dbu = 0.001
    lines = ["# npn13G2 cell geometry, written by design/driver_2g4/hbt_cells.py", ""]
    for count in counts:
        name = f"npn13G2_nx{count}"
        print(f"hbt_cells: {name}")
        top = layout.create_cell(name)
        device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
        if device is None:
            sys.exit(f"hbt_cells: the PCell npn13G2 refused Nx={count}")
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)

        # Record the outline and terminals in microns
        entries = {"bbox": top.bbox()}
        for terminal, key in (("C", "collector"), ("B", "base"), ("E", "emitter")):
            entries[key] = terminal_box(layout, top, terminal)
        fields = []
        for key, box in entries.items():
            fields.append(f"{key} {{{box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                          f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}}}")
        lines.append(f"set ::hbt_cell::geometry({name}) {{{' '.join(fields)}}}")

    # Keep only the flat cells
    for cell in list(layout.each_cell()):
        if not cell.name.startswith("npn13G2_nx"):
            cell.delete()
    layout.write(gds_out)
    with open(tcl_out, "w") as handle:
        handle.write("namespace eval ::hbt_cell {}\n" + "\n".join(lines) + "\n")
    print(f"hbt_cells: wrote {gds_out} and {tcl_out}")


if __name__ == "__main__":
    main()
