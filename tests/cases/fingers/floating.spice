* top, one finger a device, a floating pad near P with its capacitors and
* signoff's tie-off, and a resistor whose end net carries only a capacitor
.subckt top P IN VSS
X0 P IN xleaf_x VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=18u l=0.2u pre_layout=0
X1 xleaf_x IN P VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=18u l=0.2u pre_layout=0
X2 P IN xleaf_x VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=18u l=0.2u pre_layout=0
X3 xleaf_x IN P VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=18u l=0.2u pre_layout=0
X4 xleaf_x IN VSS VSS sg13_lv_nmos ad=4p pd=16u as=4p ps=16u w=12u l=1u pre_layout=0
X8 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=18u l=0.2u pre_layout=0
X9 P IN cap_cmim l=7.07u w=7.07u
X10 P net_end VSS rppd l=5u w=0.5u
Cw0 P VSS 1.5e-15
Cw1 P net_pad 2e-17
Cw2 net_pad VSS 9e-17
Rfloat0 net_pad 0 1e15
Cw3 net_end VSS 3e-17
.ends top
