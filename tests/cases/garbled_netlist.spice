* garbled cascode_pair netlist, a test input whose first HBT has a letter for its Nx
.subckt cascode_pair INP INN EP EN VCB OUTP OUTN VSS
XQCEP1 midp INP EP VSS npn13G2 Nx=l
XQCEN1 midn INN EN VSS npn13G2 Nx=1
XQCBP1 OUTP VCB midp VSS npn13G2 Nx=1
XQCBN1 OUTN VCB midn VSS npn13G2 Nx=1
.ends
