* An npn13G2 with three nodes, a hand-written case for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1 OUT IN VSS npn13G2 Nx=1
.ends
