v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
midrail.sch
Plate and varactor gate bias, keeper in sleep
--------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -100 0 0 {name=p1 lab=VDD}
C {ipin.sym} -160 -60 0 0 {name=p2 lab=PD}
C {opin.sym} -160 -20 0 0 {name=p3 lab=VVG}
C {opin.sym} -160 20 0 0 {name=p4 lab=VPLATE}
C {iopin.sym} -160 60 0 0 {name=p5 lab=VSS}
T {--------------------------------------------------------
Divider, 0.49 and 0.46 VDD
--------------------------------------------------------} 40 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 30 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PD inverter} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PD inverter} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {sleep switch, 0.3% of the divider} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=RTOP model=rppd w=0.5e-6 l=45.9e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1140 30 0 1 {name=l14 sig_type=std_logic lab=tap}
T {51 parts of 100, 25 uA from VDD} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 260 0 0 {name=RMID model=rppd w=0.5e-6 l=2.7e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l15 sig_type=std_logic lab=tap}
C {lab_pin.sym} 120 290 0 1 {name=l16 sig_type=std_logic lab=VPLATE}
T {3 parts between the taps} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 260 0 0 {name=RBOT model=rppd w=0.5e-6 l=41.4e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l17 sig_type=std_logic lab=VPLATE}
C {lab_pin.sym} 460 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {46 parts} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=tap}
C {lab_pin.sym} 780 260 0 0 {name=l20 sig_type=std_logic lab=vvg_on}
C {lab_pin.sym} 820 290 0 1 {name=l21 sig_type=std_logic lab=VVG}
C {lab_pin.sym} 820 260 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {opens VVG in sleep} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l23 sig_type=std_logic lab=VVG}
C {lab_pin.sym} 1120 260 0 0 {name=l24 sig_type=std_logic lab=vvg_off}
C {lab_pin.sym} 1160 290 0 1 {name=l25 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1160 260 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {opens VVG in sleep} 1080 310 0 0 0.2 0.2 {}
T {--------------------------------------------------------
VVG switch delay, closes about 250 ns after PD falls, opens at once
--------------------------------------------------------} 40 670 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 120 780 0 0 {name=RD model=rhigh w=0.5u l=340u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=l27 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 120 810 0 1 {name=l28 sig_type=std_logic lab=vvg_delay}
T {1 MOhm} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 780 0 0 {name=M10 w=5u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 780 0 0 {name=l30 sig_type=std_logic lab=vvg_delay}
C {lab_pin.sym} 480 810 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 780 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {0.37 pF gate, the divider settles first} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l33 sig_type=std_logic lab=vvg_delay}
C {lab_pin.sym} 780 780 0 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 810 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 780 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {resets the delay as PD rises} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 780 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 750 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 780 0 0 {name=l38 sig_type=std_logic lab=vvg_delay}
C {lab_pin.sym} 1160 810 0 1 {name=l39 sig_type=std_logic lab=vvg_off}
C {lab_pin.sym} 1160 780 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {} 1080 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1040 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1010 0 1 {name=l41 sig_type=std_logic lab=vvg_off}
C {lab_pin.sym} 100 1040 0 0 {name=l42 sig_type=std_logic lab=vvg_delay}
C {lab_pin.sym} 140 1070 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1040 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1040 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1040 0 0 {name=l46 sig_type=std_logic lab=vvg_off}
C {lab_pin.sym} 480 1070 0 1 {name=l47 sig_type=std_logic lab=vvg_on}
C {lab_pin.sym} 480 1040 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {} 400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l49 sig_type=std_logic lab=vvg_on}
C {lab_pin.sym} 780 1040 0 0 {name=l50 sig_type=std_logic lab=vvg_off}
C {lab_pin.sym} 820 1070 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {} 740 1090 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Decoupling
--------------------------------------------------------} 40 1450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 1560 0 0 {name=CVG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 120 1530 0 1 {name=l53 sig_type=std_logic lab=VVG}
C {lab_pin.sym} 120 1590 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {1.35 pF, holds VVG against the gate resistors} 60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1560 0 0 {name=CPL model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1530 0 1 {name=l55 sig_type=std_logic lab=VPLATE}
C {lab_pin.sym} 460 1590 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {1.35 pF, holds VPLATE against the plate resistors} 400 1610 0 0 0.2 0.2 {}
T {--------------------------------------------------------
VVG keeper, 0.49 VDD at tens of nA, each device in its own well
--------------------------------------------------------} 40 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2080 0 0 {name=M6 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2050 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 2080 0 0 {name=l58 sig_type=std_logic lab=keeper_top}
C {lab_pin.sym} 140 2110 0 1 {name=l59 sig_type=std_logic lab=keeper_top}
C {lab_pin.sym} 140 2080 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {weak inversion, a quarter of VDD} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2080 0 0 {name=M7 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2050 0 1 {name=l61 sig_type=std_logic lab=keeper_top}
C {lab_pin.sym} 440 2080 0 0 {name=l62 sig_type=std_logic lab=VVG}
C {lab_pin.sym} 480 2110 0 1 {name=l63 sig_type=std_logic lab=VVG}
C {lab_pin.sym} 480 2080 0 1 {name=l64 sig_type=std_logic lab=keeper_top}
T {} 400 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=M8 w=0.7u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l65 sig_type=std_logic lab=VVG}
C {lab_pin.sym} 780 2080 0 0 {name=l66 sig_type=std_logic lab=keeper_bottom}
C {lab_pin.sym} 820 2110 0 1 {name=l67 sig_type=std_logic lab=keeper_bottom}
C {lab_pin.sym} 820 2080 0 1 {name=l68 sig_type=std_logic lab=VVG}
T {1.4 times wider, tap 0.01 VDD low} 740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2080 0 0 {name=M9 w=0.7u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2050 0 1 {name=l69 sig_type=std_logic lab=keeper_bottom}
C {lab_pin.sym} 1120 2080 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2110 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2080 0 1 {name=l72 sig_type=std_logic lab=keeper_bottom}
T {} 1080 2130 0 0 0.2 0.2 {}
