npn13G2 isothermal devices only
.lib cornerHBT.lib hbt_typ
.temp 60
Vc_one c_one 0 1.2
Vb_one b_one 0 0.8704
X_one c_one b_one 0 0 npn13G2 Nx=6 selft=0 dtemp=0
Vc_two c_two 0 1.2
Vb_two b_two 0 0.8704
X_two c_two b_two 0 0 npn13G2 Nx=1 selft=0 dtemp=24.49
.control
op
.endc
.end
