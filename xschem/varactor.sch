v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
varactor.sch   inversion-mode NMOS tank varactor
--------------------------------------------------------} -260 -330 0 0 0.3 0.3 {}
C {iopin.sym} -220 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -220 -160 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -220 -120 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -220 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.5u w=26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {range 1.6 LSB at ss, 13 um2 for matching} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same as M1} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 180 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 210 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {gate wire load estimate} 140 172 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 180 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 150 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 210 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {gate wire load estimate} 540 172 0 0 0.2 0.2 {}
