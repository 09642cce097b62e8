* driver_2g4 with its output ports swapped, a hand-written case for sp.test
.subckt driver_2g4 VCC VSS INP INN OUTN OUTP TRIM0 TRIM1 TRIM2 TRIM3
XQ1 VCC INP OUTP VSS npn13G2 Nx=1
.ends
