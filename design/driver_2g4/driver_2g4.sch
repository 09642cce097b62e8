v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {driver_2g4: 2.4 GHz differential cascode driver} -700 -400 0 0 0.6 0.6 {}
T {Every size comes from sizes.tcl (sourced by the project xschemrc).} -700 -340 0 0 0.3 0.3 {}
T {input terminations and bias} -700 -90 0 0 0.3 0.3 {}
T {cascode pair, degeneration and loads} -400 80 0 0 0.3 0.3 {}
T {CB base bias, damped decoupling} 460 80 0 0 0.3 0.3 {}
T {emitter followers} -100 300 0 0 0.3 0.3 {}
T {tail sinks with 4-bit trim (TRIM3 is the MSB)} -100 520 0 0 0.3 0.3 {}
T {PTAT reference, Vbe-over-rppd loop and start-up} -100 1000 0 0 0.3 0.3 {}
T {supply decoupling} 1100 -90 0 0 0.3 0.3 {}
C {devices/iopin.sym} -680 -280 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -680 -250 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -680 -190 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -680 -160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -680 -130 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -500 -280 0 0 {name=p7 lab=TRIM0}
C {devices/ipin.sym} -500 -250 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -500 -220 0 0 {name=p9 lab=TRIM2}
C {devices/ipin.sym} -500 -190 0 0 {name=p10 lab=TRIM3}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=RTP
w="tcleval($::sizes::termination_w)"
l="tcleval($::sizes::termination_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -600 -30 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -600 30 0 1 {name=l2 sig_type=std_logic lab=inbias}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=RTN
w="tcleval($::sizes::termination_w)"
l="tcleval($::sizes::termination_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -500 -30 0 1 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -500 30 0 1 {name=l4 sig_type=std_logic lab=inbias}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RIB1
w="tcleval($::sizes::input_bias_top_w)"
l="tcleval($::sizes::input_bias_top_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -400 -30 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -400 30 0 1 {name=l6 sig_type=std_logic lab=inbias}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RIB2
w="tcleval($::sizes::input_bias_bottom_w)"
l="tcleval($::sizes::input_bias_bottom_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l7 sig_type=std_logic lab=inbias}
C {devices/lab_pin.sym} -300 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CIB
model=cap_cmim
w="tcleval($::sizes::input_bias_cap_side)"
l="tcleval($::sizes::input_bias_cap_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 1 {name=l9 sig_type=std_logic lab=inbias}
C {devices/lab_pin.sym} -200 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {cascode_pair.sym} 0 200 0 0 {name=XPAIR}
C {devices/lab_pin.sym} -120 140 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -120 180 0 0 {name=l12 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -120 220 0 0 {name=l13 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -120 260 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 140 0 1 {name=l15 sig_type=std_logic lab=vcb}
C {devices/lab_pin.sym} 120 180 0 1 {name=l16 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 120 220 0 1 {name=l17 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 120 260 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=RE
w="tcleval($::sizes::degeneration_w)"
l="tcleval($::sizes::degeneration_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -300 170 0 1 {name=l19 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -300 230 0 1 {name=l20 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=RLP
w="tcleval($::sizes::load_w)"
l="tcleval($::sizes::load_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 250 170 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 250 230 0 1 {name=l22 sig_type=std_logic lab=colp}
C {sg13g2_pr/rppd.sym} 350 200 0 0 {name=RLN
w="tcleval($::sizes::load_w)"
l="tcleval($::sizes::load_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 350 170 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 350 230 0 1 {name=l24 sig_type=std_logic lab=coln}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RVB1
w="tcleval($::sizes::cascode_top_w)"
l="tcleval($::sizes::cascode_top_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l25 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 500 230 0 1 {name=l26 sig_type=std_logic lab=vcb_filter}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RVB2
w="tcleval($::sizes::cascode_bottom_w)"
l="tcleval($::sizes::cascode_bottom_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l27 sig_type=std_logic lab=vcb_filter}
C {devices/lab_pin.sym} 600 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RVD
w="tcleval($::sizes::cascode_damping_w)"
l="tcleval($::sizes::cascode_damping_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l29 sig_type=std_logic lab=vcb_filter}
C {devices/lab_pin.sym} 700 230 0 1 {name=l30 sig_type=std_logic lab=vcb}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CVB
model=cap_cmim
w="tcleval($::sizes::cascode_cap_side)"
l="tcleval($::sizes::cascode_cap_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l31 sig_type=std_logic lab=vcb_filter}
C {devices/lab_pin.sym} 800 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QFP
model=npn13G2
spiceprefix=X
Nx="tcleval($::sizes::follower_nx)"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=drop_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QFN
model=npn13G2
spiceprefix=X
Nx="tcleval($::sizes::follower_nx)"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l37 sig_type=std_logic lab=drop_n}
C {devices/lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 220 430 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RDP
w="tcleval($::sizes::drop_w)"
l="tcleval($::sizes::drop_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l41 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 400 430 0 1 {name=l42 sig_type=std_logic lab=drop_p}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RDN
w="tcleval($::sizes::drop_w)"
l="tcleval($::sizes::drop_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l43 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 500 430 0 1 {name=l44 sig_type=std_logic lab=drop_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 400 0 0 {name=MFP
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w $::sizes::follower_sink_units])"
ng="tcleval($::sizes::follower_sink_units)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 670 370 0 1 {name=l45 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 630 400 0 0 {name=l46 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 670 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 400 0 0 {name=MFN
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w $::sizes::follower_sink_units])"
ng="tcleval($::sizes::follower_sink_units)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 870 370 0 1 {name=l49 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 830 400 0 0 {name=l50 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 870 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MTP0
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w $::sizes::tail_fixed_units])"
ng="tcleval($::sizes::tail_fixed_units)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l53 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 20 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MTPB0
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 1])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l57 sig_type=std_logic lab=tp0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l58 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 220 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MSWP0
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 1])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l61 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 180 700 0 0 {name=l62 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l63 sig_type=std_logic lab=tp0}
C {devices/lab_pin.sym} 220 700 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 600 0 0 {name=MTPB1
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 2])"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 370 570 0 1 {name=l65 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 330 600 0 0 {name=l66 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 370 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 700 0 0 {name=MSWP1
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 2])"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 370 670 0 1 {name=l69 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 330 700 0 0 {name=l70 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 370 730 0 1 {name=l71 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 370 700 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MTPB2
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 4])"
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l73 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l74 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 520 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MSWP2
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 4])"
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l77 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 480 700 0 0 {name=l78 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 520 730 0 1 {name=l79 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 520 700 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 600 0 0 {name=MTPB3
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 8])"
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 670 570 0 1 {name=l81 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} 630 600 0 0 {name=l82 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 670 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 700 0 0 {name=MSWP3
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 8])"
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 670 670 0 1 {name=l85 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 630 700 0 0 {name=l86 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 670 730 0 1 {name=l87 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} 670 700 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=MTN0
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w $::sizes::tail_fixed_units])"
ng="tcleval($::sizes::tail_fixed_units)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l89 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -20 850 0 0 {name=l90 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 20 880 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 850 0 0 {name=MTNB0
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 1])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 1 {name=l93 sig_type=std_logic lab=tn0}
C {devices/lab_pin.sym} 180 850 0 0 {name=l94 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 220 880 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 850 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 950 0 0 {name=MSWN0
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 1])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 1 {name=l97 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 950 0 0 {name=l98 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 980 0 1 {name=l99 sig_type=std_logic lab=tn0}
C {devices/lab_pin.sym} 220 950 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 850 0 0 {name=MTNB1
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 2])"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 370 820 0 1 {name=l101 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 330 850 0 0 {name=l102 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 370 880 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 850 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 950 0 0 {name=MSWN1
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 2])"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 370 920 0 1 {name=l105 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 330 950 0 0 {name=l106 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 370 980 0 1 {name=l107 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 370 950 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 850 0 0 {name=MTNB2
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 4])"
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l109 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 480 850 0 0 {name=l110 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 520 880 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 850 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 950 0 0 {name=MSWN2
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 4])"
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 920 0 1 {name=l113 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 950 0 0 {name=l114 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 520 980 0 1 {name=l115 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 520 950 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 850 0 0 {name=MTNB3
l="tcleval($::sizes::tail_l)"
w="tcleval([::sizes::units_w $::sizes::tail_unit_w 8])"
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 670 820 0 1 {name=l117 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 630 850 0 0 {name=l118 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 670 880 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 850 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 950 0 0 {name=MSWN3
l="tcleval($::sizes::switch_l)"
w="tcleval([::sizes::units_w $::sizes::switch_unit_w 8])"
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 670 920 0 1 {name=l121 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 630 950 0 0 {name=l122 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 670 980 0 1 {name=l123 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 670 950 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MP1
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::mirror_pmos_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l125 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l126 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l127 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l128 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1100 0 0 {name=MP2
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::mirror_pmos_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 170 1130 0 1 {name=l129 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 130 1100 0 0 {name=l130 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l131 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l132 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=MP3
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::mirror_pmos_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l133 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l134 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l135 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l136 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1100 0 0 {name=MP5
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::mirror_pmos_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 470 1130 0 1 {name=l137 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l138 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l139 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 470 1100 0 1 {name=l140 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=MP4
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::mirror_pmos_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l141 sig_type=std_logic lab=ctat_gate}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l142 sig_type=std_logic lab=ctat_gate}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l143 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l144 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1100 0 0 {name=MP6
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::follower_ctat_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 770 1130 0 1 {name=l145 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 730 1100 0 0 {name=l146 sig_type=std_logic lab=ctat_gate}
C {devices/lab_pin.sym} 770 1070 0 1 {name=l147 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 770 1100 0 1 {name=l148 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=MP7
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval($::sizes::follower_ptat_w)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l149 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l150 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l151 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l152 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=RC2
w="tcleval($::sizes::ptat_collector_w)"
l="tcleval($::sizes::ptat_collector_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l153 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l154 sig_type=std_logic lab=ptat_collector}
C {sg13g2_pr/npn13G2.sym} 150 1250 0 0 {name="tcleval([::sizes::unit_names QPTAT $::sizes::ptat_units])"
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 1220 0 1 {name=l155 sig_type=std_logic lab=ptat_collector}
C {devices/lab_pin.sym} 130 1250 0 0 {name=l156 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 170 1280 0 1 {name=l157 sig_type=std_logic lab=ptat_emitter}
C {devices/lab_pin.sym} 170 1250 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 1250 0 0 {name=RPTAT
w="tcleval($::sizes::ptat_w)"
l="tcleval($::sizes::ptat_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l159 sig_type=std_logic lab=ptat_emitter}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 450 1250 0 0 {name="QREF"
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 470 1220 0 1 {name=l161 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 430 1250 0 0 {name=l162 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 470 1280 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 1250 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=MNT
l="tcleval($::sizes::tail_l)"
w="tcleval($::sizes::tail_unit_w)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l165 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l166 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1250 0 0 {name=MNF
l="tcleval($::sizes::tail_l)"
w="tcleval($::sizes::tail_unit_w)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 770 1220 0 1 {name=l169 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 730 1250 0 0 {name=l170 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 770 1280 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 1250 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RC3
w="tcleval($::sizes::ctat_collector_w)"
l="tcleval($::sizes::ctat_collector_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l173 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l174 sig_type=std_logic lab=ctat_collector}
C {sg13g2_pr/npn13G2.sym} 150 1400 0 0 {name="QCTAT"
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 1370 0 1 {name=l175 sig_type=std_logic lab=ctat_collector}
C {devices/lab_pin.sym} 130 1400 0 0 {name=l176 sig_type=std_logic lab=ctat_base}
C {devices/lab_pin.sym} 170 1430 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 1400 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MNC
l="tcleval($::sizes::ctat_follower_l)"
w="tcleval($::sizes::ctat_follower_w)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l179 sig_type=std_logic lab=ctat_gate}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l180 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l181 sig_type=std_logic lab=ctat_base}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 450 1400 0 0 {name=RCTAT
w="tcleval($::sizes::ctat_w)"
l="tcleval($::sizes::ctat_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 450 1370 0 1 {name=l183 sig_type=std_logic lab=ctat_base}
C {devices/lab_pin.sym} 450 1430 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name="CCOMP"
model=cap_cmim
w="tcleval($::sizes::ctat_compensation_side)"
l="tcleval($::sizes::ctat_compensation_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l185 sig_type=std_logic lab=ctat_drive}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1550 0 0 {name=RST
w="tcleval($::sizes::start_w)"
l="tcleval($::sizes::start_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1520 0 1 {name=l187 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 1580 0 1 {name=l188 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1550 0 0 {name=MSS
l="tcleval($::sizes::start_sense_l)"
w="tcleval($::sizes::start_sense_w)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 170 1520 0 1 {name=l189 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 130 1550 0 0 {name=l190 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 170 1580 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 1550 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1550 0 0 {name=MSU
l="tcleval($::sizes::start_switch_l)"
w="tcleval($::sizes::start_switch_w)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l193 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l194 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1150 0 0 0 {name="tcleval([::sizes::unit_names CDD $::sizes::decoupling_direct_units])"
model=cap_cmim
w="tcleval($::sizes::decoupling_side)"
l="tcleval($::sizes::decoupling_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1150 -30 0 1 {name=l197 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1150 30 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RDD
w="tcleval($::sizes::decoupling_damping_w)"
l="tcleval($::sizes::decoupling_damping_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l199 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l200 sig_type=std_logic lab=decouple}
C {sg13g2_pr/cap_cmim.sym} 1450 0 0 0 {name="tcleval([::sizes::unit_names CDP $::sizes::decoupling_damped_units])"
model=cap_cmim
w="tcleval($::sizes::decoupling_side)"
l="tcleval($::sizes::decoupling_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 1 {name=l201 sig_type=std_logic lab=decouple}
C {devices/lab_pin.sym} 1450 30 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {output pull-downs, coupled from the opposite output} 1000 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 400 0 0 {name=MPDP
l="tcleval($::sizes::pulldown_l)"
w="tcleval($::sizes::pulldown_w)"
ng="tcleval($::sizes::pulldown_fingers)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1070 370 0 1 {name=lMPDPd sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1030 400 0 0 {name=lMPDPg sig_type=std_logic lab=pd_gate_p}
C {devices/lab_pin.sym} 1070 430 0 1 {name=lMPDPs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 400 0 1 {name=lMPDPb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MPDN
l="tcleval($::sizes::pulldown_l)"
w="tcleval($::sizes::pulldown_w)"
ng="tcleval($::sizes::pulldown_fingers)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMPDNd sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMPDNg sig_type=std_logic lab=pd_gate_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMPDNs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMPDNb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1350 400 0 0 {name=CPDP
model=cap_cmim
w="tcleval($::sizes::pulldown_coupling_side)"
l="tcleval($::sizes::pulldown_coupling_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1350 370 0 1 {name=lCPDPa sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1350 430 0 1 {name=lCPDPb sig_type=std_logic lab=pd_gate_p}
C {sg13g2_pr/cap_cmim.sym} 1450 400 0 0 {name=CPDN
model=cap_cmim
w="tcleval($::sizes::pulldown_coupling_side)"
l="tcleval($::sizes::pulldown_coupling_side)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1450 370 0 1 {name=lCPDNa sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1450 430 0 1 {name=lCPDNb sig_type=std_logic lab=pd_gate_n}
C {sg13g2_pr/rppd.sym} 1550 400 0 0 {name=RPDP
w="tcleval($::sizes::pulldown_bias_w)"
l="tcleval($::sizes::pulldown_bias_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1550 370 0 1 {name=lRPDPa sig_type=std_logic lab=pd_bias}
C {devices/lab_pin.sym} 1550 430 0 1 {name=lRPDPb sig_type=std_logic lab=pd_gate_p}
C {sg13g2_pr/rppd.sym} 1650 400 0 0 {name=RPDN
w="tcleval($::sizes::pulldown_bias_w)"
l="tcleval($::sizes::pulldown_bias_l)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1650 370 0 1 {name=lRPDNa sig_type=std_logic lab=pd_bias}
C {devices/lab_pin.sym} 1650 430 0 1 {name=lRPDNb sig_type=std_logic lab=pd_gate_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MPDB
l="tcleval($::sizes::pulldown_l)"
w="tcleval($::sizes::pulldown_replica_w)"
ng="tcleval(1)"
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=lMPDBd sig_type=std_logic lab=pd_bias}
C {devices/lab_pin.sym} 1780 400 0 0 {name=lMPDBg sig_type=std_logic lab=pd_bias}
C {devices/lab_pin.sym} 1820 430 0 1 {name=lMPDBs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=lMPDBb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 1100 0 0 {name=MP8
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval([::sizes::units_w $::sizes::follower_ctat_w $::sizes::pulldown_feed_units])"
ng="tcleval($::sizes::pulldown_feed_units)"
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1070 1130 0 1 {name=lMP8d sig_type=std_logic lab=pd_bias}
C {devices/lab_pin.sym} 1030 1100 0 0 {name=lMP8g sig_type=std_logic lab=ctat_gate}
C {devices/lab_pin.sym} 1070 1070 0 1 {name=lMP8s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1070 1100 0 1 {name=lMP8b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=MP9
l="tcleval($::sizes::mirror_pmos_l)"
w="tcleval([::sizes::units_w $::sizes::follower_ptat_w $::sizes::pulldown_feed_units])"
ng="tcleval($::sizes::pulldown_feed_units)"
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=lMP9d sig_type=std_logic lab=pd_bias}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=lMP9g sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=lMP9s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=lMP9b sig_type=std_logic lab=VCC}
