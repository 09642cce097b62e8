* A subcircuit without its end, a hand-written case for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1 OUT IN VSS VSS npn13G2 Nx=1
