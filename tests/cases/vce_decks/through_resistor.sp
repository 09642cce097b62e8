npn13G2 behind a resistor, a test input whose VCE a source alone does not fix
.lib cornerHBT.lib hbt_typ
.temp 27
Vcollector vc 0 1.5
Rload vc c 100
Vbias b 0 0.87
X1 c b 0 0 npn13G2 Nx=1
.control
op
.endc
.end
