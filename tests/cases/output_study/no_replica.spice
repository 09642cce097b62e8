* Output stage of driver_2g4 in short, without its replica, written for output_study.test
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
XRE EP EN VSS rppd w=20e-6 l=2e-6 m=1 b=0
XRLP VCC colp VSS rppd w=4e-6 l=2.5e-6 m=1 b=0
XRLN VCC coln VSS rppd w=4e-6 l=2.5e-6 m=1 b=0
XMFP OUTP follower_gate VSS VSS sg13_hv_nmos w=0.000224 l=1e-6 ng=14 m=1
XMFN OUTN follower_gate VSS VSS sg13_hv_nmos w=0.000224 l=1e-6 ng=14 m=1
XMPDP OUTP pd_gate_p VSS VSS sg13_hv_nmos w=200e-6 l=0.45e-6 ng=20 m=1
XMPDN OUTN pd_gate_n VSS VSS sg13_hv_nmos w=200e-6 l=0.45e-6 ng=20 m=1
XCPDP OUTN pd_gate_p cap_cmim w=22e-6 l=22e-6 m=1
XCPDN OUTP pd_gate_n cap_cmim w=22e-6 l=22e-6 m=1
XRPDP pd_bias pd_gate_p VSS rppd w=2e-6 l=2e-6 m=1 b=0
XRPDN pd_bias pd_gate_n VSS rppd w=2e-6 l=2e-6 m=1 b=0
XMP8 pd_bias ctat_gate VCC VCC sg13_hv_pmos w=9.6e-05 l=2e-6 ng=4 m=1
XMP9 pd_bias ptat_gate VCC VCC sg13_hv_pmos w=6.4e-05 l=2e-6 ng=4 m=1
.ends
