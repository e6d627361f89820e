modquad modes: rest of a PD pulse and the wake with EN high
* ----------------------------------------------------------------------------
* wake.sp
* Rest of the PD pulse and the wake, coarse step
* ----------------------------------------------------------------------------
* Continues a stopped run as sleep.sp does. PD and IREF return at tfall, and
* the run ends at tmax or pauses at tup. Its last time point is written as
* state.ic for the restart.
*
* modquad.modes runs the deck twice. The first run goes on to tmax, when every
* line is in band, and shows when VTAIL and VBSW have come within 2% of where
* they settle. The second run pauses there, and the restart seeds the tanks at
* that point, because a wake of a microsecond or more is too long for the 2 ps
* step. The cores of the IP start from noise while the lines still rise, so
* the restart time read this way is on the long side.
.param code=4 vtune_frac=0.5 dvi=0 dvq=0 ten=1 en0=1 qlead=0 cseed=0.55p
.param tfall=1u tmax=11u tup=1
.include ../fixture.spice
.include carried.ic
.csparam supply={vdd}
.csparam tfall={tfall}
.csparam tmax={tmax}
.csparam tup={tup}

.control
save v(ip) v(in) v(qp) v(qn) v(pd) v(xdut.vtail) v(xdut.vbsw)
alter @vpd[pulse] = [ $&supply 0 $&tfall 100p 100p 1 2 ]
alter @iref[pulse] = [ 0 100u $&tfall 100p 100p 1 2 ]
stop when time > $&tup
tran 10n $&tmax 0 10n
wrnodev state.ic

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(ip) v(in) v(qp) v(qn) v(pd) v(xdut.vtail) v(xdut.vbsw)
.endc
.end
