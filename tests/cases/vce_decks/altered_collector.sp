npn13G2 whose collector source is altered, a test input
.lib cornerHBT.lib hbt_typ
.temp 27
Vcollector vc 0 1.2
Lcollector vc c 1
Vbias b 0 0.87
X1 c b 0 0 npn13G2 Nx=1
.control
alter vcollector dc = 1.6
op
.endc
.end
