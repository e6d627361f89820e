* ----------------------------------------------------------------------------
* fixture.spice
* Common testbench around the whole QVCO
* ----------------------------------------------------------------------------
* The including deck sets code, vtune_frac, dvi, dvq, ten, en0, qlead and
* cseed. Supplies follow {vdd}; the mixer ports have a supply of their own so
* that their current is not counted as the IP's.

.include ../spice/inductor_ct.spice
.include ../spice/lo_port.spice
.include ../spice/qvco.spice

* ---------------------------------------------------------------- device and loads
XDUT     VDD 0 PD EN IREF B2 B1 B0 VTUNE LOIP LOIN LOQP LOQN IP IN QP QN    qvco
XCOIL    IP IN QP QN VDD                                                inductor_ct_pair
XLO_I    LOIP LOIN VDDM 0                                               lo_port
XLO_Q    LOQP LOQN VDDM 0                                               lo_port

* ---------------------------------------------------------------- supplies
VDD      VDD   0  {vdd}
VDDM     VDDM  0  {vdd}

* ---------------------------------------------------------------- enable, 1 kOhm and 100 ps edges
VEN      EN_SRC 0 pulse({en0*vdd} {vdd} {ten} 100p 100p 1 2)
REN      EN_SRC EN 1k

* ---------------------------------------------------------------- power-down, low unless a deck alters its pulse
VPD      PD_SRC 0 pulse(0 0 1 100p 100p 1 2)
RPD      PD_SRC PD 1k

* ---------------------------------------------------------------- reference current, 100 uA with 1 MOhm
* A mode bench alters the pulse so that IREF is zero while PD is high.
IREF     0 IREF pulse(100u 100u 1 100p 100p 1 2)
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

* ---------------------------------------------------------------- initial tank imbalance
* Differential charge pulses of 15 ps at the enable edge, with no coil
* current. cseed is the least differential tank capacitance of any code and
* corner, so each tank holds at most dvi or dvq.
ISEED_I  IN IP pulse(0 {dvi*cseed/15p} {ten+qlead} 2.5p 2.5p 12.5p 1)
ISEED_Q  QN QP pulse(0 {dvq*cseed/15p} {ten} 2.5p 2.5p 12.5p 1)
