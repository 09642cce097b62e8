* An include that could hide a subcircuit, a hand-written case for sp.test
.include other_cells.spice
.subckt top_cell VCC VSS IN OUT
Xchild OUT IN VSS child_cell
.ends
