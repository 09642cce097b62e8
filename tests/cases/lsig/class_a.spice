* Class-A block without a pull-down, a hand-written case for lsig.test
* Its only cmim decouples VCC to VSS, so no capacitor sits in the signal path.
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
XQFP VCC INP OUTP VSS npn13G2 Nx=4
XQFN VCC INN OUTN VSS npn13G2 Nx=4
XMFP OUTP follower_gate VSS VSS sg13_hv_nmos w=0.000656 l=1e-6 ng=41 m=1
XMFN OUTN follower_gate VSS VSS sg13_hv_nmos w=0.000656 l=1e-6 ng=41 m=1
XCDD VCC VSS cap_cmim w=50e-6 l=50e-6 m=1
.ends
