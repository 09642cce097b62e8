* Block with a pull-down on each output, a hand-written case for lsig.test
* Each output couples through a cmim into the opposite pull-down's gate,
* and a decoupling cmim from VCC to VSS stays out of the signal path.
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
XQFP VCC INP OUTP VSS npn13G2 Nx=4
XQFN VCC INN OUTN VSS npn13G2 Nx=4
XMPDP OUTP pd_gate_p VSS VSS sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 m=1
XMPDN OUTN pd_gate_n VSS VSS sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 m=1
XCPDP OUTN pd_gate_p cap_cmim w=24e-6 l=24e-6 m=1
XCPDN OUTP pd_gate_n cap_cmim w=24e-6 l=24e-6 m=1
XRPDP pd_bias pd_gate_p VSS rppd w=1e-6 l=5.55e-6 m=1 b=0
XRPDN pd_bias pd_gate_n VSS rppd w=1e-6 l=5.55e-6 m=1 b=0
XCDD VCC VSS cap_cmim w=50e-6 l=50e-6 m=1
.ends
