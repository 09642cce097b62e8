* Stand-in for driver_2g4 of ideal elements, a hand-written case for sp.test
* Each side: a 60 ohm termination to a 1.0 V input bias, 0.2 S from its
* input to its output, 80 ohm from the output to VSS and 2 kohm from the
* output back to the input. 400 ohm joins INP and INN. VCC feeds 1 kohm and
* 2 kohm to VSS, 4.95 mA in all. Two npn13G2 sit at VCE 1.2 V in the top
* cell and 1.45 V in a child cell, biased from sources of their own.
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
Vinbias inbias VSS 1.0
Rtp INP inbias 60
Rtn INN inbias 60
Rx INP INN 400
Gp OUTP VSS INP inbias 0.2
Gn OUTN VSS INN inbias 0.2
Rop OUTP VSS 80
Ron OUTN VSS 80
Rfp OUTP INP 2k
Rfn OUTN INN 2k
Rsupply1 VCC VSS 1k
Rsupply2 VCC VSS 2k
Rtrim0 TRIM0 VSS 10k
Rtrim1 TRIM1 VSS 10k
Rtrim2 TRIM2 VSS 10k
Rtrim3 TRIM3 VSS 10k
Vcollector collector VSS 1.2
Vbase base VSS 0.8
XQTOP collector base VSS VSS npn13G2 Nx=1
Vlow low VSS 0.5
Xstage low VSS standin_stage
.ends

* child cell: its device 1.45 V above the emitter port
.subckt standin_stage E VSS
Vcollector c E 1.45
Vbase b E 0.8
XQ1 c b E VSS npn13G2 Nx=1
.ends
