v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
core.sch
Top-series quadrature core half, one tank
------------------------------------------------------------} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -380 -470 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -380 -440 0 0 {name=p3 lab=CP}
C {ipin.sym} -380 -410 0 0 {name=p4 lab=CN}
C {ipin.sym} -380 -380 0 0 {name=p5 lab=VBSW}
C {ipin.sym} -380 -350 0 0 {name=p6 lab=VTAIL}
C {iopin.sym} -380 -320 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MC1 l=0.2u w=144u ng=24 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -330 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=CP}
C {lab_pin.sym} 20 -270 0 0 {name=l10 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 -300 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {MC: L 0.2u for matching, 29um2} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MC2 l=0.2u w=144u ng=24 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l12 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -300 0 0 {name=l13 sig_type=std_logic lab=CN}
C {lab_pin.sym} 420 -270 0 0 {name=l14 sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 -300 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {MC: equal to MC1} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MS1 l=0.2u w=144u ng=24 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -130 0 0 {name=l16 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -70 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {MS: 3mA near triode edge, gain 1.8 at ss_hot} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MS2 l=0.2u w=144u ng=24 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 -130 0 0 {name=l20 sig_type=std_logic lab=X2}
C {lab_pin.sym} 380 -100 0 0 {name=l21 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420 -70 0 0 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -100 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {MS: equal to MS1} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MT l=0.5u w=228u ng=57 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 120 0 0 {name=l24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 150 0 0 {name=l25 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 220 180 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {tail: 4u fingers as bias diodes, 5.9mA} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 -100 0 0 {name=CC1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -130 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -250 -70 0 0 {name=l29 sig_type=std_logic lab=GP}
T {0.8pF, passes 75% of swing to MS gate} -210 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -100 0 0 {name=CC2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 650 -130 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 650 -70 0 0 {name=l31 sig_type=std_logic lab=GN}
T {equal to CC1} 690 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 100 0 0 {name=RB1 model=rppd w=0.5u l=5u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} -150 70 0 0 {name=l32 sig_type=std_logic lab=GP}
C {lab_pin.sym} -150 130 0 0 {name=l33 sig_type=std_logic lab=VBSW}
T {2.7k: 3ns gate bias settling} -110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 100 0 0 {name=RB2 model=rppd w=0.5u l=5u b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 550 70 0 0 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 550 130 0 0 {name=l35 sig_type=std_logic lab=VBSW}
T {equal to RB1} 590 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l36 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 -270 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 -270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l40 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1100 -270 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l42 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1200 -270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1300 -270 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {estimated wire loads} 900 -400 0 0 0.2 0.2 {}
