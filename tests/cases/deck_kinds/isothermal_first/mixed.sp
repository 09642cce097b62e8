npn13G2 isothermal device ahead of a self-heated one
.lib cornerHBT.lib hbt_typ
.temp 60
Vc_cold c_cold 0 1.2
Vb_cold b_cold 0 0.8704
X_cold c_cold b_cold 0 0 npn13G2 Nx=6 selft=0 dtemp=0
Vc_hot c_hot 0 1.2
Vb_hot b_hot 0 0.8704
X_hot c_hot b_hot 0 0 npn13G2 Nx=1
.control
op
.endc
.end
