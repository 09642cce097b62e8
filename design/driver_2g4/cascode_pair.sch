v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cascode_pair: CE and CB pairs of the driver_2g4 cascode} -360 -420 0 0 0.5 0.5 {}
T {Counts and emitter stripes come from sizes.tcl (sourced by the project xschemrc).
Each name list expands to one npn13G2 per device. Dummies have one stripe.} -360 -370 0 0 0.3 0.3 {}
T {CB pair} -40 -250 0 0 0.3 0.3 {}
T {CE pair} -40 -50 0 0 0.3 0.3 {}
T {dummies, tied to VSS} 520 -50 0 0 0.3 0.3 {}
N 20 -30 20 -90 {lab=midp}
N 320 -30 320 -90 {lab=midn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name="tcleval([::sizes::unit_names QCEP $::sizes::ce_units_per_side])"
model=npn13G2
spiceprefix=X
Nx="tcleval($::sizes::ce_nx)"}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name="tcleval([::sizes::unit_names QCEN $::sizes::ce_units_per_side])"
model=npn13G2
spiceprefix=X
Nx="tcleval($::sizes::ce_nx)"}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name="tcleval([::sizes::unit_names QCBP $::sizes::cb_units_per_side])"
model=npn13G2
spiceprefix=X
Nx="tcleval($::sizes::cb_nx)"}
C {sg13g2_pr/npn13G2.sym} 300 -120 0 0 {name="tcleval([::sizes::unit_names QCBN $::sizes::cb_units_per_side])"
model=npn13G2
spiceprefix=X
Nx="tcleval($::sizes::cb_nx)"}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name="tcleval([::sizes::unit_names QDUM [::sizes::pair_dummies]])"
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l7 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l8 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l10 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 20 -60 0 0 {name=l17 sig_type=std_logic lab=midp}
C {devices/lab_wire.sym} 320 -60 0 0 {name=l18 sig_type=std_logic lab=midn}
C {devices/ipin.sym} -320 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -320 -270 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -320 -240 0 0 {name=p3 lab=EP}
C {devices/iopin.sym} -320 -210 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -320 -180 0 0 {name=p5 lab=VCB}
C {devices/opin.sym} -320 -150 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -320 -120 0 0 {name=p7 lab=OUTN}
C {devices/iopin.sym} -320 -90 0 0 {name=p8 lab=VSS}
