npn13G2 self-heated device alone
.lib cornerHBT.lib hbt_typ
Vc c 0 1.2
Vb b 0 0.95
X1 c b 0 0 npn13G2 Nx=1
.end
