* ----------------------------------------------------------------------------
* qvco.spice
* Quadrature VCO top level with bias and followers
* ----------------------------------------------------------------------------
* IP, IN, QP and QN are the tank ports of the off-core inductors, whose
* centre taps go to VDD.

.subckt qvco VDD VSS PD EN IREF B2 B1 B0 VTUNE LOIP LOIN LOQP LOQN IP IN QP QN

* ---------------------------------------------------------------- core
XCORE    IP IN QP QN B2 B1 B0 P2 P1 P0 VTUNE VVG VBSW VTAIL VSS AWAKE qvco_core

* ---------------------------------------------------------------- bias
XBIAS    VDD VSS PD EN IREF VTAIL VBSW VFOL AWAKE           bias
XMID     VDD PD VVG VPLATE VSS                             midrail
XBANKB   B2 B1 B0 P2 P1 P0 VPLATE VDD VSS                  bank_bias

* ---------------------------------------------------------------- LO followers
XFOL_IP  VDD IP LOIP VFOL AWAKE VSS                        follower
XFOL_IN  VDD IN LOIN VFOL AWAKE VSS                        follower
XFOL_QP  VDD QP LOQP VFOL AWAKE VSS                        follower
XFOL_QN  VDD QN LOQN VFOL AWAKE VSS                        follower

.ends qvco
