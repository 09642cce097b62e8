* A subcircuit without its end, written by hand for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1 OUT IN VSS VSS npn13G2 Nx=1
