npn13G2 self-heated device ahead of an isothermal one
.lib cornerHBT.lib hbt_typ
.temp 60
Vc_hot c_hot 0 1.2
Vb_hot b_hot 0 0.8704
xhot c_hot b_hot 0 0 NPN13G2 Nx=1 dtemp=0
Vc_cold c_cold 0 1.2
Vb_cold b_cold 0 0.8704
xcold c_cold b_cold 0 0 npn13G2 Nx=6 SELFT = 0 dtemp=24.49
.control
op
.endc
.end
