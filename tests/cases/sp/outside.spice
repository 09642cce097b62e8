* An instance outside every subcircuit, a hand-written case for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1 OUT IN VSS VSS npn13G2 Nx=1
.ends
XQ2 OUT IN 0 0 npn13G2 Nx=1
