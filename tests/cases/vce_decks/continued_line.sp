npn13G2 on a continued line, a test input that the reader does not parse
.lib cornerHBT.lib hbt_typ
.temp 27
Vcollector c 0 1.2
Vbias b 0 0.87
X1 c b 0 0
+ npn13G2 Nx=1
.end
