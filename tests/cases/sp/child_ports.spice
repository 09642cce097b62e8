* A child placed with fewer nodes than it has ports, a hand-written case for sp.test
.subckt top_cell VCC VSS IN OUT
Xchild OUT IN child_cell
.ends
.subckt child_cell A B C
XQ1 A B C C npn13G2 Nx=1
.ends
