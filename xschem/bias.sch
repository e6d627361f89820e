v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch
Tail, follower and switch-pair bias
--------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -20 0 0 {name=p3 lab=EN}
C {iopin.sym} -160 20 0 0 {name=p4 lab=IREF}
C {opin.sym} -160 60 0 0 {name=p5 lab=VTAIL}
C {opin.sym} -160 100 0 0 {name=p6 lab=VBSW}
C {opin.sym} -160 140 0 0 {name=p7 lab=VFOL}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 100 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {enable inverter, small} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {enable inverter, small} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail unit cell, 1:40} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 1120 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1160 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {wide, few mV drop} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 100 260 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 140 290 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {parks IREF near VSS} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l21 sig_type=std_logic lab=fast_gate}
C {lab_pin.sym} 440 260 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 480 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {100 uA, fast line} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M7 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 sig_type=std_logic lab=fast_gate}
C {lab_pin.sym} 780 260 0 0 {name=l26 sig_type=std_logic lab=fast_gate}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {short L keeps line fast} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l29 sig_type=std_logic lab=fast_gate}
C {lab_pin.sym} 1120 260 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1160 230 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {holds mirror off} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 520 0 0 {name=M9 l=0.2u w=17u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 550 0 1 {name=l33 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 100 520 0 0 {name=l34 sig_type=std_logic lab=fast_gate}
C {lab_pin.sym} 140 490 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {about 210 uA, offsets tail CLM} 60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=M10 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 1 {name=l37 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 440 520 0 0 {name=l38 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 480 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {two tail fingers, 1:28.5 to tail} 400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l41 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 780 520 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {tail gate pull-down} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 520 0 0 {name=M12 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 550 0 1 {name=l45 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 1120 520 0 0 {name=l46 sig_type=std_logic lab=fast_gate}
C {lab_pin.sym} 1160 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {100 uA} 1080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 780 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 750 0 1 {name=l49 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 100 780 0 0 {name=l50 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 140 810 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 780 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {sink unit finger, 1:10} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 780 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 1 {name=l53 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 440 780 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 810 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 780 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {sink gate pull-down} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l57 sig_type=std_logic lab=slow_gate}
C {lab_pin.sym} 780 780 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 810 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 780 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {half unit, 50 uA} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 780 0 0 {name=M16 l=0.2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 810 0 1 {name=l61 sig_type=std_logic lab=slow_gate}
C {lab_pin.sym} 1120 780 0 0 {name=l62 sig_type=std_logic lab=slow_gate}
C {lab_pin.sym} 1160 750 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 780 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {wide, low Vdsat} 1080 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1040 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1070 0 1 {name=l65 sig_type=std_logic lab=slow_gate}
C {lab_pin.sym} 100 1040 0 0 {name=l66 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 1010 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1040 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {holds mirror off} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1040 0 0 {name=M18 l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 1 {name=l69 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 440 1040 0 0 {name=l70 sig_type=std_logic lab=slow_gate}
C {lab_pin.sym} 480 1010 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1040 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {125 uA, low Vdsat for headroom} 400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l73 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 780 1040 0 0 {name=l74 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 1010 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1040 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {parks VBSW at VDD} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1040 0 0 {name=M19 l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l77 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 1120 1040 0 0 {name=l78 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 1160 1070 0 1 {name=l79 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 1160 1040 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MS copy, 1:24, one 6u finger} 1080 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1300 0 0 {name=M20 l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1270 0 1 {name=l81 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 100 1300 0 0 {name=l82 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 140 1330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1300 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {triode tail copy sets margin} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l85 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 460 1330 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {tail gate line wire} 400 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l87 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 800 1330 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {VBSW line wire} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1300 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 1 {name=l89 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 1140 1330 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {sink gate line wire} 1080 1350 0 0 0.2 0.2 {}
