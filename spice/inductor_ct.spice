* ----------------------------------------------------------------------------
* inductor_ct.spice
* Centre-tapped lumped tank inductor, off-core model
* ----------------------------------------------------------------------------
* Each half is L/(2(1+k)) so the differential inductance is L. The series
* resistance sets Q = 12 at 5.30 GHz at 27 C and below, and rises above 27 C
* with the aluminium coefficient only, so the coil is never better than Q = 12.

* ---------------------------------------------------------------- one coil
.subckt inductor_ct A B CT ldiff=1.2n kct=0.6 qcoil=12 fq=5.3e9 cend=25f
.param lhalf = {ldiff/(2*(1+kct))}
.param rhalf = {2*3.14159265*fq*ldiff/qcoil/2}
LA     A  NA  {lhalf}
RA     NA CT  r={rhalf*(1+3.5e-3*max(temper-27,0))}
LB     NB B   {lhalf}
RB     CT NB  r={rhalf*(1+3.5e-3*max(temper-27,0))}
KAB    LA LB  {kct}
CA     A  0   {cend}
CB     B  0   {cend}
.ends inductor_ct

* ---------------------------------------------------------------- I and Q coils
* Two coils two diameters apart. kc is the coupling between the coils, the
* 0.002 at one diameter scaled by 1/d^3. Each half couples to both halves of
* the other coil with khalf, chosen so that the mutual inductance between the
* two differential coils is kc times their inductance.
.subckt inductor_ct_pair AI BI AQ BQ CT ldiff=1.2n kct=0.6 qcoil=12 fq=5.3e9 cend=25f kc=2.5e-4
.param lhalf = {ldiff/(2*(1+kct))}
.param rhalf = {2*3.14159265*fq*ldiff/qcoil/2}
.param khalf = {kc*(1+kct)/2}
LAI    AI  NAI {lhalf}
RAI    NAI CT  r={rhalf*(1+3.5e-3*max(temper-27,0))}
LBI    NBI BI  {lhalf}
RBI    CT  NBI r={rhalf*(1+3.5e-3*max(temper-27,0))}
LAQ    AQ  NAQ {lhalf}
RAQ    NAQ CT  r={rhalf*(1+3.5e-3*max(temper-27,0))}
LBQ    NBQ BQ  {lhalf}
RBQ    CT  NBQ r={rhalf*(1+3.5e-3*max(temper-27,0))}
KI     LAI LBI {kct}
KQ     LAQ LBQ {kct}
KAA    LAI LAQ {khalf}
KBB    LBI LBQ {khalf}
KAB    LAI LBQ {khalf}
KBA    LBI LAQ {khalf}
CAI    AI  0   {cend}
CBI    BI  0   {cend}
CAQ    AQ  0   {cend}
CBQ    BQ  0   {cend}
.ends inductor_ct_pair
