npn13G2 output conductance check, a test input with the VCE step taken upward from 1.5 V
.lib cornerHBT.lib hbt_typ
.temp 27
Vc_low c_low 0 1.495
Vb_low b_low 0 8.7469952e-01
X_low c_low b_low 0 0 npn13G2 Nx=1 selft=0 dtemp=1.3641936e+01
Vc_high c_high 0 1.505
Vb_high b_high 0 8.7469952e-01
X_high c_high b_high 0 0 npn13G2 Nx=1 selft=0 dtemp=1.3641936e+01
.control
op
.endc
.end
