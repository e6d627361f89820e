* ----------------------------------------------------------------------------
* sources.spice
* Whole QVCO with its loads, supplies and static inputs
* ----------------------------------------------------------------------------
* qvco_lines.spice is the top level with a source in each bias line, written
* into the run folder by modquad.model. The including deck sets code,
* vtune_frac, en0 and ten, and connects the tank ports.

.include ../../spice/lo_port.spice
.include ../../spice/qvco_core.spice
.include qvco_lines.spice

* ---------------------------------------------------------------- device and loads
XDUT     VDD 0 PD EN IREF B2 B1 B0 VTUNE LOIP LOIN LOQP LOQN IP IN QP QN    qvco
XLO_I    LOIP LOIN VDDM 0                                               lo_port
XLO_Q    LOQP LOQN VDDM 0                                               lo_port

* ---------------------------------------------------------------- supplies
VDD      VDD    0      {vdd}
VDDM     VDDM   0      {vdd}

* ---------------------------------------------------------------- enable, 1 kOhm and 100 ps edges
VEN      EN_SRC 0 pulse({en0*vdd} {vdd} {ten} 100p 100p 1 2)
REN      EN_SRC EN 1k

* ---------------------------------------------------------------- power-down, held low
VPD      PD     0      0

* ---------------------------------------------------------------- reference current, 100 uA with 1 MOhm
IREF     0 IREF 100u
RREF     IREF 0 1meg

* ---------------------------------------------------------------- bank code and tuning voltage
VB2      B2_SRC 0 {vdd*floor(code/4)}
VB1      B1_SRC 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB0      B0_SRC 0 {vdd*(code-2*floor(code/2))}
RB2      B2_SRC B2 1k
RB1      B1_SRC B1 1k
RB0      B0_SRC B0 1k
VVT      VT_SRC 0 {vtune_frac*vdd}
RVT      VT_SRC VTUNE 1k
