* An include that could hide a subcircuit, written by hand for sp.test
.include other_cells.spice
.subckt top_cell VCC VSS IN OUT
Xchild OUT IN VSS child_cell
.ends
