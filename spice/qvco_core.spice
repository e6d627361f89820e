* ----------------------------------------------------------------------------
* qvco_core.spice
* Both cores, banks and varactors, the drawn core
* ----------------------------------------------------------------------------
* The MC gates of both cores are crossed against the plan's first table
* (IP gated by QN, IN by QP, QP by IP, QN by IN). The first transistor run
* with the table as planned started with Q leading I from every seed, and
* swapping the MC gate pairs of both cores is the fix that keeps the labels.

.subckt qvco_core IP IN QP QN B2 B1 B0 P2 P1 P0 VTUNE VVG VBSW VTAIL VSS AWAKE

* ---------------------------------------------------------------- I tank
XCORE_I  IP IN QN QP VBSW VTAIL VSS AWAKE      core
XBANK_I  IP IN B2 B1 B0 P2 P1 P0 VSS           cap_bank
XVAR_I   IP IN VTUNE VVG VSS                    varactor

* ---------------------------------------------------------------- Q tank
XCORE_Q  QP QN IP IN VBSW VTAIL VSS AWAKE      core
XBANK_Q  QP QN B2 B1 B0 P2 P1 P0 VSS           cap_bank
XVAR_Q   QP QN VTUNE VVG VSS                    varactor

.ends qvco_core
