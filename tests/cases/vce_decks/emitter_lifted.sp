npn13G2 at 1.49 V with its emitter below ground, a test input of 1.51 V across the device
.lib cornerHBT.lib hbt_typ
.temp 27
Vcollector vc 0 1.49
Lcollector vc c 1
Vemitter e 0 -0.02
Vbias b e 0.87
X1 c b e 0 npn13G2 Nx=1
.control
op
.endc
.end
