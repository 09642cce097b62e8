* Block whose pull-downs sit in a cell of their own, a hand-written case for lsig.test
* The cell's ports carry other names than the block's nets, and its
* decoupling cmim from its supply to its ground stays out of the signal path.
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
XQFP VCC INP OUTP VSS npn13G2 Nx=4
XQFN VCC INN OUTN VSS npn13G2 Nx=4
XSTAGE OUTP OUTN pd_bias VCC VSS output_stage
.ends

.subckt output_stage A B BIAS SUPPLY GROUND
XMPDP A gate_p GROUND GROUND sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 m=1
XMPDN B gate_n GROUND GROUND sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 m=1
XCPDP B gate_p cap_cmim w=24e-6 l=24e-6 m=1
XCPDN A gate_n cap_cmim w=24e-6 l=24e-6 m=1
XRPDP BIAS gate_p GROUND rppd w=1e-6 l=5.55e-6 m=1 b=0
XRPDN BIAS gate_n GROUND rppd w=1e-6 l=5.55e-6 m=1 b=0
XCDD SUPPLY GROUND cap_cmim w=50e-6 l=50e-6 m=1
.ends
