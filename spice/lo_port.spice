* ----------------------------------------------------------------------------
* lo_port.spice
* Mixer LO port load, one switching quad
* ----------------------------------------------------------------------------

.subckt lo_port INP INN VDDM VSS

* ---- input coupling and gate bias --------------------------------------------
XCP      INP gate_p cap_cmim w=12.9u l=12.9u m=1
XCN      INN gate_n cap_cmim w=12.9u l=12.9u m=1
XRP      gate_p bias_07 VSS rppd w=0.5u l=9.35u b=0 m=1
XRN      gate_n bias_07 VSS rppd w=0.5u l=9.35u b=0 m=1

* ---- 0.7 V gate bias divider -------------------------------------------------
XRTOP    VDDM bias_07 VSS rppd w=0.5u l=9.35u b=0 m=1
XRBOT    bias_07 VSS VSS rppd w=0.5u l=13.2u b=0 m=1
XCBIAS   bias_07 VSS cap_cmim w=30u l=30u m=1

* ---- switching quad ----------------------------------------------------------
XM1      out_p gate_p source_a VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM2      out_n gate_n source_a VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM3      out_p gate_n source_b VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM4      out_n gate_p source_b VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XRLP     VDDM out_p VSS rppd w=2u l=1.27u b=0 m=1
XRLN     VDDM out_n VSS rppd w=2u l=1.27u b=0 m=1

* ---- 1 mA source mirror ------------------------------------------------------
* The reference resistor sets about 120 uA from VDDM, so the quad current
* follows the mixer supply, as a real mixer bias would not.
XRREF    VDDM mirror_gate VSS rppd w=0.5u l=10.8u b=0 m=1
XMREF    mirror_gate mirror_gate VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMSA     source_a mirror_gate VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10 m=1
XMSB     source_b mirror_gate VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10 m=1

.ends lo_port
