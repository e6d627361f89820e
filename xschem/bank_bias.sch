v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bank_bias.sch   plate bias lines of both banks
--------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {ipin.sym} -220 -300 0 0 {name=p1 lab=B2}
C {ipin.sym} -220 -260 0 0 {name=p2 lab=B1}
C {ipin.sym} -220 -220 0 0 {name=p3 lab=B0}
C {opin.sym} -220 -180 0 0 {name=p4 lab=P2}
C {opin.sym} -220 -140 0 0 {name=p5 lab=P1}
C {opin.sym} -220 -100 0 0 {name=p6 lab=P0}
C {ipin.sym} -220 -60 0 0 {name=p7 lab=VPLATE}
C {iopin.sym} -220 -20 0 0 {name=p8 lab=VDD}
C {iopin.sym} -220 20 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=P0}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VPLATE}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {high level VPLATE, drives two 52k pairs} 140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l5 sig_type=std_logic lab=P0}
C {lab_pin.sym} 180 160 0 0 {name=l6 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {resistive load only} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 80 0 0 {name=CW0 lvs_ignore=open model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 50 0 1 {name=l9 sig_type=std_logic lab=P0}
C {lab_pin.sym} 400 110 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VPLATE}
C {lab_pin.sym} 620 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {same as MP0} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l15 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 160 0 0 {name=l16 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 190 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {same as MN0} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 80 0 0 {name=CW1 lvs_ignore=open model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 50 0 1 {name=l19 sig_type=std_logic lab=P1}
C {lab_pin.sym} 800 110 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=VPLATE}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as MP0} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l25 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 160 0 0 {name=l26 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1020 190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same as MN0} 940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 80 0 0 {name=CW2 lvs_ignore=open model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 50 0 1 {name=l29 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1200 110 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {line to both banks} 200 260 0 0 0.2 0.2 {}
