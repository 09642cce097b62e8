* Stand-in for driver_2g4, hand-written for startup.test, with its start-up circuit
* Kit devices only, with the block's ports and loop net names. It is not the block's design.
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3

* PTAT loop, delta Vbe of 8 to 1 over rppd, with a bleeder that keeps
* the zero-current state stable
XMP1 ptat_base ptat_gate VCC VCC sg13_hv_pmos w=12u l=1u
XMP2 ptat_gate ptat_gate VCC VCC sg13_hv_pmos w=12u l=1u
XQ1 ptat_base ptat_base VSS VSS npn13G2 Nx=1
XQ21 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ22 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ23 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ24 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ25 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ26 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ27 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XQ28 ptat_gate ptat_base ptat_emitter VSS npn13G2 Nx=1
XRPTAT ptat_emitter VSS VSS rppd w=1u l=4u
XRBLEED ptat_base VSS VSS rhigh w=0.5u l=190u

* start-up: a weak pull-up on start, an injector into ptat_base and a
* kill device that the tail mirror turns on
XMPULLUP start VSS VCC VCC sg13_hv_pmos w=1u l=5u
XMKILL start tail_gate VSS VSS sg13_hv_nmos w=2u l=0.5u
XMINJECT ptat_gate start ptat_base VSS sg13_hv_nmos w=10u l=0.5u

* second pmos gate, fed from the tail mirror
XMC2 ctat_gate ctat_gate VCC VCC sg13_hv_pmos w=16u l=1u
XMC1 ctat_gate tail_gate VSS VSS sg13_hv_nmos w=4u l=1u

* tail mirror with a 4-bit switched sink a side
XMP3 tail_gate ptat_gate VCC VCC sg13_hv_pmos w=12u l=1u
XMT0 tail_gate tail_gate VSS VSS sg13_hv_nmos w=2u l=1u
XMTP0 OUTP tail_gate tp0 VSS sg13_hv_nmos w=16u l=1u
XMTP1 OUTP tail_gate tp1 VSS sg13_hv_nmos w=32u l=1u
XMTP2 OUTP tail_gate tp2 VSS sg13_hv_nmos w=64u l=1u
XMTP3 OUTP tail_gate tp3 VSS sg13_hv_nmos w=128u l=1u
XMSP0 tp0 TRIM0 VSS VSS sg13_hv_nmos w=16u l=0.5u
XMSP1 tp1 TRIM1 VSS VSS sg13_hv_nmos w=32u l=0.5u
XMSP2 tp2 TRIM2 VSS VSS sg13_hv_nmos w=64u l=0.5u
XMSP3 tp3 TRIM3 VSS VSS sg13_hv_nmos w=128u l=0.5u
XMTN0 OUTN tail_gate tn0 VSS sg13_hv_nmos w=16u l=1u
XMTN1 OUTN tail_gate tn1 VSS sg13_hv_nmos w=32u l=1u
XMTN2 OUTN tail_gate tn2 VSS sg13_hv_nmos w=64u l=1u
XMTN3 OUTN tail_gate tn3 VSS sg13_hv_nmos w=128u l=1u
XMSN0 tn0 TRIM0 VSS VSS sg13_hv_nmos w=16u l=0.5u
XMSN1 tn1 TRIM1 VSS VSS sg13_hv_nmos w=32u l=0.5u
XMSN2 tn2 TRIM2 VSS VSS sg13_hv_nmos w=64u l=0.5u
XMSN3 tn3 TRIM3 VSS VSS sg13_hv_nmos w=128u l=0.5u
XRLP VCC OUTP VSS rppd w=2u l=1.4u
XRLN VCC OUTN VSS rppd w=2u l=1.4u

* follower sinks
XMC3 follower_gate ctat_gate VCC VCC sg13_hv_pmos w=16u l=1u
XMF0 follower_gate follower_gate VSS VSS sg13_hv_nmos w=2u l=1u
XMFP follower_p follower_gate VSS VSS sg13_hv_nmos w=90u l=1u
XMFN follower_n follower_gate VSS VSS sg13_hv_nmos w=90u l=1u
XRFP VCC follower_p VSS rppd w=4u l=1u
XRFN VCC follower_n VSS rppd w=4u l=1u

* input termination
XRTP INP inbias VSS rppd w=4u l=0.75u
XRTN INN inbias VSS rppd w=4u l=0.75u
XRDT VCC inbias VSS rppd w=0.5u l=20u
XRDB inbias VSS VSS rppd w=0.5u l=13u
XCIB inbias VSS cap_cmim w=20u l=20u

* supply decoupling
XCDEC VCC dec cap_cmim w=58u l=58u
XRDEC dec VSS VSS rppd w=4u l=0.4u
.ends
