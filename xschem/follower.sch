v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
follower.sch
LO source follower and its sink
--------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -100 0 0 {name=p1 lab=VDD}
C {ipin.sym} -160 -60 0 0 {name=p2 lab=IN}
C {opin.sym} -160 -20 0 0 {name=p3 lab=OUT}
C {ipin.sym} -160 20 0 0 {name=p4 lab=VBN}
C {ipin.sym} -160 60 0 0 {name=p5 lab=AWAKE}
C {iopin.sym} -160 100 0 0 {name=p6 lab=VSS}
T {--------------------------------------------------------
Follower
--------------------------------------------------------} 40 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M1 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 140 30 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gain 0.78 at ss_hot, 19 fF on tank} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=foot}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1.0 mA, 10 sink fingers} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=foot}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {foot, stacks the sink leakage in sleep} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 0 0 0 {name=C1 lvs_ignore=open model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1140 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {output wire} 1080 50 0 0 0.2 0.2 {}
