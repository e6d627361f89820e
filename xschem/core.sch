v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
core.sch
Top-series quadrature core half, one tank
------------------------------------------------------------} -400 -900 0 0 0.2 0.2 {}
C {iopin.sym} -380 -760 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -380 -730 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -380 -700 0 0 {name=p3 lab=CP}
C {ipin.sym} -380 -670 0 0 {name=p4 lab=CN}
C {ipin.sym} -380 -640 0 0 {name=p5 lab=VBSW}
C {ipin.sym} -380 -610 0 0 {name=p6 lab=VTAIL}
C {iopin.sym} -380 -580 0 0 {name=p7 lab=VSS}
C {ipin.sym} -380 -550 0 0 {name=p8 lab=AWAKE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MC1A l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MS1A l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 20 -430 20 -470 {lab=OUTP}
N -20 -400 -20 -450 {lab=CP}
N 20 -370 20 -330 {lab=X1}
N 20 -280 20 -330 {lab=X1}
N -20 -250 -20 -200 {lab=GP}
N 20 -220 20 -160 {lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=lb1Ac sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=lb1As sig_type=std_logic lab=VSS}
T {MC1A: L 0.2u for matching,
1/4 of 144u, own W, L draw,
two 18u fingers fed at both ends} 40 -445 0 0 0.15 0.15 {}
T {MS1A: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 40 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 0 {name=MC1B l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -250 0 0 {name=MS1B l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 260 -430 260 -470 {lab=OUTP}
N 220 -400 220 -450 {lab=CP}
N 260 -370 260 -330 {lab=X1}
N 260 -280 260 -330 {lab=X1}
N 220 -250 220 -200 {lab=GP}
N 260 -220 260 -160 {lab=TAIL}
C {lab_pin.sym} 260 -400 0 1 {name=lb1Bc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -250 0 1 {name=lb1Bs sig_type=std_logic lab=VSS}
T {MC1B: L 0.2u for matching,
1/4 of 144u, own W, L draw} 280 -445 0 0 0.15 0.15 {}
T {MS1B: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 280 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -400 0 0 {name=MC1C l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -250 0 0 {name=MS1C l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 500 -430 500 -470 {lab=OUTP}
N 460 -400 460 -450 {lab=CP}
N 500 -370 500 -330 {lab=X1}
N 500 -280 500 -330 {lab=X1}
N 460 -250 460 -200 {lab=GP}
N 500 -220 500 -160 {lab=TAIL}
C {lab_pin.sym} 500 -400 0 1 {name=lb1Cc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -250 0 1 {name=lb1Cs sig_type=std_logic lab=VSS}
T {MC1C: L 0.2u for matching,
1/4 of 144u, own W, L draw} 520 -445 0 0 0.15 0.15 {}
T {MS1C: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 520 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=MC1D l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -250 0 0 {name=MS1D l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 740 -430 740 -470 {lab=OUTP}
N 700 -400 700 -450 {lab=CP}
N 740 -370 740 -330 {lab=X1}
N 740 -280 740 -330 {lab=X1}
N 700 -250 700 -200 {lab=GP}
N 740 -220 740 -160 {lab=TAIL}
C {lab_pin.sym} 740 -400 0 1 {name=lb1Dc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -250 0 1 {name=lb1Ds sig_type=std_logic lab=VSS}
T {MC1D: L 0.2u for matching,
1/4 of 144u, own W, L draw} 760 -445 0 0 0.15 0.15 {}
T {MS1D: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 760 -295 0 0 0.15 0.15 {}
N 20 -470 740 -470 {lab=OUTP}
N -60 -450 700 -450 {lab=CP}
N 20 -330 740 -330 {lab=X1}
N -20 -200 700 -200 {lab=GP}
N 20 -160 1000 -160 {lab=TAIL}
C {lab_pin.sym} -60 -450 0 0 {name=lg1 sig_type=std_logic lab=CP}
C {lab_wire.sym} 740 -330 0 0 {name=lx1 sig_type=std_logic lab=X1}
C {lab_wire.sym} 700 -200 0 0 {name=lgg1 sig_type=std_logic lab=GP}
C {lab_wire.sym} 740 -470 0 0 {name=lo1 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} -150 -300 0 0 {name=CC1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -150 -100 0 0 {name=RB1 model=rppd w=0.5u l=5u b=0 m=1 body=VSS spiceprefix=X}
N -150 -270 -150 -200 {lab=GP}
N -150 -200 -20 -200 {lab=GP}
N -150 -200 -150 -130 {lab=GP}
C {lab_pin.sym} -150 -70 0 0 {name=lr1 sig_type=std_logic lab=VBSW}
T {CC1: 0.8pF, passes 75%
of swing to MS gate} -370 -320 0 0 0.15 0.15 {}
T {RB1: 2.7k, 3ns gate
bias settling} -340 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 1 {name=MC2A l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 1 {name=MS2A l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 1980 -430 1980 -470 {lab=OUTN}
N 2020 -400 2020 -450 {lab=CN}
N 1980 -370 1980 -330 {lab=X2}
N 1980 -280 1980 -330 {lab=X2}
N 2020 -250 2020 -200 {lab=GN}
N 1980 -220 1980 -160 {lab=TAIL}
C {lab_pin.sym} 1980 -400 0 0 {name=lb2Ac sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -250 0 0 {name=lb2As sig_type=std_logic lab=VSS}
T {MC2A: L 0.2u for matching,
1/4 of 144u, own W, L draw} 1780 -445 0 0 0.15 0.15 {}
T {MS2A: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 1780 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -400 0 1 {name=MC2B l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -250 0 1 {name=MS2B l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 1740 -430 1740 -470 {lab=OUTN}
N 1780 -400 1780 -450 {lab=CN}
N 1740 -370 1740 -330 {lab=X2}
N 1740 -280 1740 -330 {lab=X2}
N 1780 -250 1780 -200 {lab=GN}
N 1740 -220 1740 -160 {lab=TAIL}
C {lab_pin.sym} 1740 -400 0 0 {name=lb2Bc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -250 0 0 {name=lb2Bs sig_type=std_logic lab=VSS}
T {MC2B: L 0.2u for matching,
1/4 of 144u, own W, L draw} 1540 -445 0 0 0.15 0.15 {}
T {MS2B: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 1540 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -400 0 1 {name=MC2C l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -250 0 1 {name=MS2C l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 1500 -430 1500 -470 {lab=OUTN}
N 1540 -400 1540 -450 {lab=CN}
N 1500 -370 1500 -330 {lab=X2}
N 1500 -280 1500 -330 {lab=X2}
N 1540 -250 1540 -200 {lab=GN}
N 1500 -220 1500 -160 {lab=TAIL}
C {lab_pin.sym} 1500 -400 0 0 {name=lb2Cc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -250 0 0 {name=lb2Cs sig_type=std_logic lab=VSS}
T {MC2C: L 0.2u for matching,
1/4 of 144u, own W, L draw} 1300 -445 0 0 0.15 0.15 {}
T {MS2C: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 1300 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 1 {name=MC2D l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -250 0 1 {name=MS2D l=0.2u w=36u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 1260 -430 1260 -470 {lab=OUTN}
N 1300 -400 1300 -450 {lab=CN}
N 1260 -370 1260 -330 {lab=X2}
N 1260 -280 1260 -330 {lab=X2}
N 1300 -250 1300 -200 {lab=GN}
N 1260 -220 1260 -160 {lab=TAIL}
C {lab_pin.sym} 1260 -400 0 0 {name=lb2Dc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -250 0 0 {name=lb2Ds sig_type=std_logic lab=VSS}
T {MC2D: L 0.2u for matching,
1/4 of 144u, own W, L draw} 1060 -445 0 0 0.15 0.15 {}
T {MS2D: gain 1.8 at ss_hot,
1/4 of 144u, own W, L draw} 1060 -295 0 0 0.15 0.15 {}
N 1980 -470 1260 -470 {lab=OUTN}
N 2060 -450 1300 -450 {lab=CN}
N 1980 -330 1260 -330 {lab=X2}
N 2020 -200 1300 -200 {lab=GN}
N 1980 -160 1000 -160 {lab=TAIL}
C {lab_pin.sym} 2060 -450 0 1 {name=lg2 sig_type=std_logic lab=CN}
C {lab_wire.sym} 1260 -330 0 0 {name=lx2 sig_type=std_logic lab=X2}
C {lab_wire.sym} 1300 -200 0 0 {name=lgg2 sig_type=std_logic lab=GN}
C {lab_wire.sym} 1260 -470 0 0 {name=lo2 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 2150 -300 0 0 {name=CC2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2150 -100 0 0 {name=RB2 model=rppd w=0.5u l=5u b=0 m=1 body=VSS spiceprefix=X}
N 2150 -270 2150 -200 {lab=GN}
N 2150 -200 2020 -200 {lab=GN}
N 2150 -200 2150 -130 {lab=GN}
C {lab_pin.sym} 2150 -70 0 0 {name=lr2 sig_type=std_logic lab=VBSW}
T {CC2: equal to CC1} 2170 -320 0 0 0.15 0.15 {}
T {RB2: equal to RB1} 2170 -120 0 0 0.15 0.15 {}
N 740 -470 740 -560 {lab=OUTP}
N 740 -560 2150 -560 {lab=OUTP}
N 2150 -560 2150 -330 {lab=OUTP}
N 1260 -470 1260 -520 {lab=OUTN}
N 1260 -520 -150 -520 {lab=OUTN}
N -150 -520 -150 -330 {lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -50 0 0 {name=MT l=1u w=432u ng=120 model=sg13_lv_nmos spiceprefix=X m=1}
N 1000 -80 1000 -160 {lab=TAIL}
C {lab_wire.sym} 1000 -160 0 0 {name=lt sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 960 -50 0 0 {name=ltg sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1000 -50 0 1 {name=ltb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -20 0 1 {name=lts sig_type=std_logic lab=FOOT}
T {MT: 6 mA, L 1u for low
noise, 3.6u fingers as
the IREF diode, 1:60} 1040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 150 0 0 {name=MF l=0.45u w=7200u ng=720 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1000 120 0 1 {name=lfd sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 960 150 0 0 {name=lfg sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 1000 150 0 1 {name=lfb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 180 0 1 {name=lfs sig_type=std_logic lab=VSS}
T {MF: sleep footer, thick oxide
for pA off current, 7 mV at
ss_hot, 1.14 V, 720 10u fingers} 1040 140 0 0 0.15 0.15 {}
T {estimated wire loads, dropped from LVS} -400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -300 170 0 0 {name=lw0a sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -300 230 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -150 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -150 170 0 0 {name=lw1a sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -150 230 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 170 0 0 {name=lw2a sig_type=std_logic lab=CP}
C {lab_pin.sym} 0 230 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 150 170 0 0 {name=lw3a sig_type=std_logic lab=CN}
C {lab_pin.sym} 150 230 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 170 0 0 {name=lw4a sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 230 0 0 {name=lw4b sig_type=std_logic lab=VSS}
