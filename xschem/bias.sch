v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch
Tail, follower and switch-pair bias, sleep and wake
--------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -20 0 0 {name=p3 lab=PD}
C {ipin.sym} -160 20 0 0 {name=p4 lab=EN}
C {iopin.sym} -160 60 0 0 {name=p5 lab=IREF}
C {opin.sym} -160 100 0 0 {name=p6 lab=VTAIL}
C {opin.sym} -160 140 0 0 {name=p7 lab=VBSW}
C {opin.sym} -160 180 0 0 {name=p8 lab=VFOL}
C {opin.sym} -160 220 0 0 {name=p9 lab=AWAKE}
T {--------------------------------------------------------
Mode logic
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {enable NAND, drives the kick caps} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1160 30 0 1 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1160 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {PD overrides EN} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 0 {name=M5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 100 260 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 290 0 1 {name=l19 sig_type=std_logic lab=enable_stack}
C {lab_pin.sym} 140 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {NAND stack, twice the inverter} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M6 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l21 sig_type=std_logic lab=enable_stack}
C {lab_pin.sym} 440 260 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 480 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NAND stack} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 260 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 290 0 1 {name=l27 sig_type=std_logic lab=enable}
C {lab_pin.sym} 820 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {internal enable} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l29 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1120 260 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1160 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {internal enable} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 520 0 0 {name=M9 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 520 0 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 550 0 1 {name=l35 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 140 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {24 pF of footer gates, 4 ns} 60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=M10 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 1 {name=l37 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 440 520 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 480 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {AWAKE driver, cuts the tails within 2 ns of PD} 400 570 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wake timer, fast paths on until IREF has drawn the timer down
--------------------------------------------------------} 40 930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1040 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1010 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1040 0 0 {name=l42 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 140 1070 0 1 {name=l43 sig_type=std_logic lab=timer}
C {lab_pin.sym} 140 1040 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {precharges the timer in sleep} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1040 0 0 {name=M14 w=0.5u l=17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 1 {name=l45 sig_type=std_logic lab=timer}
C {lab_pin.sym} 440 1040 0 0 {name=l46 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 480 1070 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1040 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {0.4 uA, 1:245 of the reference, runs only with IREF} 400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=CT model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 1 {name=l49 sig_type=std_logic lab=timer}
C {lab_pin.sym} 800 1070 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {2 pF MIM, about 3 us to VDD/2} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1040 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1040 0 0 {name=l52 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1160 1070 0 1 {name=l53 sig_type=std_logic lab=timer_done}
C {lab_pin.sym} 1160 1040 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {threshold at VDD/2} 1080 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1300 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1270 0 1 {name=l55 sig_type=std_logic lab=timer_done}
C {lab_pin.sym} 100 1300 0 0 {name=l56 sig_type=std_logic lab=timer}
C {lab_pin.sym} 140 1330 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {threshold at VDD/2} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1300 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1270 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l60 sig_type=std_logic lab=PD}
C {lab_pin.sym} 480 1330 0 1 {name=l61 sig_type=std_logic lab=fast_stack}
C {lab_pin.sym} 480 1300 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {fast = awake and not done} 400 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l63 sig_type=std_logic lab=fast_stack}
C {lab_pin.sym} 780 1300 0 0 {name=l64 sig_type=std_logic lab=timer_done}
C {lab_pin.sym} 820 1330 0 1 {name=l65 sig_type=std_logic lab=fast}
C {lab_pin.sym} 820 1300 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {NOR stack} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1300 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 1 {name=l67 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1120 1300 0 0 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1160 1330 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1300 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {NOR} 1080 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1560 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1530 0 1 {name=l71 sig_type=std_logic lab=fast}
C {lab_pin.sym} 100 1560 0 0 {name=l72 sig_type=std_logic lab=timer_done}
C {lab_pin.sym} 140 1590 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1560 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {NOR} 60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1560 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1530 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1560 0 0 {name=l76 sig_type=std_logic lab=fast}
C {lab_pin.sym} 480 1590 0 1 {name=l77 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 480 1560 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {} 400 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l79 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 780 1560 0 0 {name=l80 sig_type=std_logic lab=fast}
C {lab_pin.sym} 820 1590 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1560 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {} 740 1610 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Reference loop and tail gate line
--------------------------------------------------------} 40 1970 0 0 0.25 0.25 {}
C {devices/ammeter.sym} 120 2080 0 0 {name=Vref savecurrent=false spice_ignore=0 lvs_ignore=short}
C {lab_pin.sym} 120 2050 0 1 {name=l83 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 120 2110 0 1 {name=l84 sig_type=std_logic lab=reference_gate}
T {loop probe, 0 V, short in layout} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2080 0 0 {name=M22 w=7.5u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2050 0 1 {name=l85 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 2080 0 0 {name=l86 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 480 2110 0 1 {name=l87 sig_type=std_logic lab=reference_foot}
C {lab_pin.sym} 480 2080 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {tail unit, gate on the filtered line, 1:57.6 for the MC oxide margin} 400 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 2080 0 0 {name=RF model=rhigh w=0.5u l=340u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l89 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 800 2110 0 1 {name=l90 sig_type=std_logic lab=VTAIL}
T {1 MOhm inside the loop} 740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2080 0 0 {name=CF model=cap_cmim w=58u l=58u m=20 spiceprefix=X}
C {lab_pin.sym} 1140 2050 0 1 {name=l91 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1140 2110 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {100 pF MIM, no gate leakage on the line} 1080 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2340 0 0 {name=M23 w=10u l=10u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2310 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2340 0 0 {name=l94 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 140 2370 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2340 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {20 pF, lowers loop gain at 1 MHz} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 2340 0 0 {name=CK model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 460 2310 0 1 {name=l97 sig_type=std_logic lab=enb}
C {lab_pin.sym} 460 2370 0 1 {name=l98 sig_type=std_logic lab=VTAIL}
T {0.8 pF, cancels tail channel charge at enable} 400 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=M24 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l99 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 780 2340 0 0 {name=l100 sig_type=std_logic lab=fast}
C {lab_pin.sym} 820 2370 0 1 {name=l101 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 820 2340 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {fast path across RF} 740 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2340 0 0 {name=M25 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2310 0 1 {name=l103 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1120 2340 0 0 {name=l104 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1160 2370 0 1 {name=l105 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1160 2340 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {fast path across RF} 1080 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2600 0 0 {name=M26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2570 0 1 {name=l107 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 100 2600 0 0 {name=l108 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 2630 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2600 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {IREF pin to VSS in sleep} 60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2600 0 0 {name=M27 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2570 0 1 {name=l111 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 440 2600 0 0 {name=l112 sig_type=std_logic lab=PD}
C {lab_pin.sym} 480 2630 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2600 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {VTAIL to VSS in sleep, long for low leakage} 400 2650 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Follower sink line
--------------------------------------------------------} 40 3010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3120 0 0 {name=M28 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 3090 0 1 {name=l115 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 100 3120 0 0 {name=l116 sig_type=std_logic lab=enable}
C {lab_pin.sym} 140 3150 0 1 {name=l117 sig_type=std_logic lab=sink_feed}
C {lab_pin.sym} 140 3120 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {opens the branch in standby} 60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3120 0 0 {name=M29 w=7.2u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3090 0 1 {name=l119 sig_type=std_logic lab=sink_feed}
C {lab_pin.sym} 440 3120 0 0 {name=l120 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 480 3150 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 3120 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {100 uA} 400 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3120 0 0 {name=M30 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3120 0 0 {name=l124 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 3150 0 1 {name=l125 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 3120 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {PMOS line diode} 740 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3120 0 0 {name=M31 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3090 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3120 0 0 {name=l128 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1160 3150 0 1 {name=l129 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1160 3120 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {parks the diode in sleep} 1080 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3380 0 0 {name=M32 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3350 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 3380 0 0 {name=l132 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 140 3410 0 1 {name=l133 sig_type=std_logic lab=vfol_feed}
C {lab_pin.sym} 140 3380 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {100 uA} 60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3380 0 0 {name=M33 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3350 0 1 {name=l135 sig_type=std_logic lab=vfol_feed}
C {lab_pin.sym} 440 3380 0 0 {name=l136 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 3410 0 1 {name=l137 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 480 3380 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {opens the sink line in standby} 400 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3380 0 0 {name=M34 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3350 0 1 {name=l139 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 780 3380 0 0 {name=l140 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 820 3410 0 1 {name=l141 sig_type=std_logic lab=vfol_foot}
C {lab_pin.sym} 820 3380 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {sink unit finger, 1:10} 740 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3380 0 0 {name=M35 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3350 0 1 {name=l143 sig_type=std_logic lab=vfol_foot}
C {lab_pin.sym} 1120 3380 0 0 {name=l144 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1160 3410 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 3380 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {copy of the follower foot, 1:10} 1080 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3640 0 0 {name=M36 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 3610 0 1 {name=l147 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 100 3640 0 0 {name=l148 sig_type=std_logic lab=enb}
C {lab_pin.sym} 140 3670 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 3640 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {sink gate pull-down} 60 3690 0 0 0.2 0.2 {}
T {--------------------------------------------------------
VBSW replica and level shift
--------------------------------------------------------} 40 4050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4160 0 0 {name=M37 w=3.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4130 0 1 {name=l151 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 100 4160 0 0 {name=l152 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 140 4190 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 4160 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {50 uA} 60 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 4160 0 0 {name=M38 w=16u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 4130 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 4160 0 0 {name=l156 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 480 4190 0 1 {name=l157 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 480 4160 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {wide, low Vdsat} 400 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4160 0 0 {name=M56 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4130 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 4160 0 0 {name=l160 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 4190 0 1 {name=l161 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 820 4160 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {parks the mirror in sleep} 740 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4160 0 0 {name=M40 w=56u l=0.2u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 4130 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 4160 0 0 {name=l164 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 1160 4190 0 1 {name=l165 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1160 4160 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {175 uA, replica and shift} 1080 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4420 0 0 {name=M41 w=6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4390 0 1 {name=l167 sig_type=std_logic lab=replica}
C {lab_pin.sym} 100 4420 0 0 {name=l168 sig_type=std_logic lab=replica}
C {lab_pin.sym} 140 4450 0 1 {name=l169 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 140 4420 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {MS copy, 1:24, one 6u finger} 60 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 4420 0 0 {name=M42 w=1.0u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4390 0 1 {name=l171 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 440 4420 0 0 {name=l172 sig_type=std_logic lab=replica}
C {lab_pin.sym} 480 4450 0 1 {name=l173 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 480 4420 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {triode tail copy sets margin} 400 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4420 0 0 {name=M43 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4390 0 1 {name=l175 sig_type=std_logic lab=replica}
C {lab_pin.sym} 780 4420 0 0 {name=l176 sig_type=std_logic lab=shift}
C {lab_pin.sym} 820 4450 0 1 {name=l177 sig_type=std_logic lab=shift}
C {lab_pin.sym} 820 4420 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {buffer follower copy at 1:12} 740 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4420 0 0 {name=M44 w=3.9u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4390 0 1 {name=l179 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1120 4420 0 0 {name=l180 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1160 4450 0 1 {name=l181 sig_type=std_logic lab=shift_foot}
C {lab_pin.sym} 1160 4420 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {shift sink, 1:12 of the buffer sink} 1080 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4680 0 0 {name=M39 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4650 0 1 {name=l183 sig_type=std_logic lab=shift_foot}
C {lab_pin.sym} 100 4680 0 0 {name=l184 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 140 4710 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 4680 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {1:12 copy of the buffer sink foot} 60 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 4680 0 0 {name=RG model=rhigh w=0.5u l=340u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 4650 0 1 {name=l187 sig_type=std_logic lab=shift}
C {lab_pin.sym} 460 4710 0 1 {name=l188 sig_type=std_logic lab=gate_filtered}
T {1 MOhm} 400 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 4680 0 0 {name=CG model=cap_cmim w=58u l=58u m=3 spiceprefix=X}
C {lab_pin.sym} 800 4650 0 1 {name=l189 sig_type=std_logic lab=gate_filtered}
C {lab_pin.sym} 800 4710 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {15 pF MIM, pole 11 kHz} 740 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4680 0 0 {name=M45 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4650 0 1 {name=l191 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1120 4680 0 0 {name=l192 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1160 4710 0 1 {name=l193 sig_type=std_logic lab=gate_filtered}
C {lab_pin.sym} 1160 4680 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {fast path across RG} 1080 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4940 0 0 {name=M46 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4910 0 1 {name=l195 sig_type=std_logic lab=gate_filtered}
C {lab_pin.sym} 100 4940 0 0 {name=l196 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 140 4970 0 1 {name=l197 sig_type=std_logic lab=shift}
C {lab_pin.sym} 140 4940 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {fast path across RG} 60 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 4940 0 0 {name=M47 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 4910 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 4940 0 0 {name=l200 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 480 4970 0 1 {name=l201 sig_type=std_logic lab=gate_filtered}
C {lab_pin.sym} 480 4940 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {holds the buffer off in sleep, long for low leakage} 400 4990 0 0 0.2 0.2 {}
T {--------------------------------------------------------
VBSW buffer and port switch
--------------------------------------------------------} 40 5350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5460 0 0 {name=M48 w=240u l=1u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5430 0 1 {name=l203 sig_type=std_logic lab=follower_source}
C {lab_pin.sym} 100 5460 0 0 {name=l204 sig_type=std_logic lab=gate_filtered}
C {lab_pin.sym} 140 5490 0 1 {name=l205 sig_type=std_logic lab=pull}
C {lab_pin.sym} 140 5460 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {buffer follower, low flicker} 60 5510 0 0 0.2 0.2 {}
C {devices/ammeter.sym} 460 5460 0 0 {name=Vloop savecurrent=false spice_ignore=0 lvs_ignore=short}
C {lab_pin.sym} 460 5430 0 1 {name=l207 sig_type=std_logic lab=drive}
C {lab_pin.sym} 460 5490 0 1 {name=l208 sig_type=std_logic lab=follower_source}
T {loop probe, 0 V, short in layout} 400 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5460 0 0 {name=M49 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 5430 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 5460 0 0 {name=l210 sig_type=std_logic lab=pull}
C {lab_pin.sym} 820 5490 0 1 {name=l211 sig_type=std_logic lab=drive}
C {lab_pin.sym} 820 5460 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {buffer pull-up, mA at enable} 740 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 5460 0 0 {name=M50 w=46.8u l=2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 5430 0 1 {name=l213 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1120 5460 0 0 {name=l214 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1160 5490 0 1 {name=l215 sig_type=std_logic lab=pull_foot}
C {lab_pin.sym} 1160 5460 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {360 uA, gate on filtered line} 1080 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 5720 0 0 {name=M55 w=48u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 5690 0 1 {name=l217 sig_type=std_logic lab=pull_foot}
C {lab_pin.sym} 100 5720 0 0 {name=l218 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 140 5750 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 5720 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {foot, stacks the sink leakage in sleep} 60 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 5720 0 0 {name=CY model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 460 5690 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 5750 0 1 {name=l222 sig_type=std_logic lab=pull}
T {3 pF, dominant pole of the buffer loop} 400 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 5720 0 0 {name=CX model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 5690 0 1 {name=l223 sig_type=std_logic lab=drive}
C {lab_pin.sym} 800 5750 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {1 pF, holds drive at enable} 740 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 5720 0 0 {name=CKY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 5690 0 1 {name=l225 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1140 5750 0 1 {name=l226 sig_type=std_logic lab=pull}
T {kicks pull-up on at enable} 1080 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5980 0 0 {name=M51 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5950 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 5980 0 0 {name=l228 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 140 6010 0 1 {name=l229 sig_type=std_logic lab=pull}
C {lab_pin.sym} 140 5980 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {pull-up off in sleep} 60 6030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 5980 0 0 {name=M52 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 5950 0 1 {name=l231 sig_type=std_logic lab=drive}
C {lab_pin.sym} 440 5980 0 0 {name=l232 sig_type=std_logic lab=PD}
C {lab_pin.sym} 480 6010 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 5980 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {buffer output to VSS in sleep} 400 6030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5980 0 0 {name=M53 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 5950 0 1 {name=l235 sig_type=std_logic lab=drive}
C {lab_pin.sym} 780 5980 0 0 {name=l236 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 6010 0 1 {name=l237 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 820 5980 0 1 {name=l238 sig_type=std_logic lab=VDD}
T {port switch, low Ron noise} 740 6030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 5980 0 0 {name=M54 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 5950 0 1 {name=l239 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 1120 5980 0 0 {name=l240 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1160 6010 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 5980 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {MS gates to VSS in standby} 1080 6030 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Estimated wire loads
--------------------------------------------------------} 40 6390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 120 6500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 6470 0 1 {name=l243 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 120 6530 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {tail gate line wire} 60 6550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 6500 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 6470 0 1 {name=l245 sig_type=std_logic lab=VBSW}
C {lab_pin.sym} 460 6530 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {VBSW line wire} 400 6550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 6500 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 6470 0 1 {name=l247 sig_type=std_logic lab=VFOL}
C {lab_pin.sym} 800 6530 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {sink gate line wire} 740 6550 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Footer copies, the drop under the cores' tails
--------------------------------------------------------} 40 6900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 7040 0 0 {name=M57 w=125u l=0.45u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 7010 0 1 {name=l240 sig_type=std_logic lab=reference_foot}
C {lab_pin.sym} 100 7040 0 0 {name=l241 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 140 7070 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 7040 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {1:57.6 of a tail footer, as the reference is of the tail} 60 7090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 7040 0 0 {name=M58 w=155u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 7010 0 1 {name=l244 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 440 7040 0 0 {name=l245 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 480 7070 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 7040 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {1:46 of a tail footer, as the replica current is of the tail} 400 7090 0 0 0.2 0.2 {}
