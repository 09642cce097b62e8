* Garbled stand-in for driver_2g4, hand-written for startup.test, whose one HBT has a letter for its Nx
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
XQ1 ptat_base ptat_base VSS VSS npn13G2 Nx=l
.ends
