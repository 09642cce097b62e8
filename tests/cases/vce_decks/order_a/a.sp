npn13G2 at 1.3 V, a test input of the largest-VCE search
.lib cornerHBT.lib hbt_typ
Vcollector c 0 1.3
Vbias b 0 0.87
Xlow c b 0 0 npn13G2 Nx=1
.end
