modquad modes: wake with EN high until the tail line is up
* ----------------------------------------------------------------------------
* wake.sp
* Rest of the PD pulse and the wake, coarse step
* ----------------------------------------------------------------------------
* Continues a stopped run as sleep.sp does. PD and IREF return at tfall. The
* run pauses once VTAIL passes vtail_up, and that time point is written as
* state.ic for the restart. tmax bounds the wake if VTAIL never gets there.
.param code=4 vtune_frac=0.5 dvi=0 dvq=0 ten=1 en0=1 qlead=0 cseed=0.55p
.param tfall=1u vtail_up=0.5 tmax=11u
.include ../fixture.spice
.include carried.ic
.csparam supply={vdd}
.csparam tfall={tfall}
.csparam vtail_up={vtail_up}
.csparam tmax={tmax}

.control
save v(pd) v(xdut.vtail)
alter @vpd[pulse] = [ $&supply 0 $&tfall 100p 100p 1 2 ]
alter @iref[pulse] = [ 0 100u $&tfall 100p 100p 1 2 ]
stop when v(xdut.vtail) > $&vtail_up
tran 10n $&tmax 0 10n
wrnodev state.ic

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(xdut.vtail)
.endc
.end
