* An instance outside every subcircuit, written by hand for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1 OUT IN VSS VSS npn13G2 Nx=1
.ends
XQ2 OUT IN 0 0 npn13G2 Nx=1
