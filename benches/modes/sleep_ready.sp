modquad modes: from SLEEP with EN low through the wake
* ----------------------------------------------------------------------------
* sleep_ready.sp
* SLEEP, then PD falls into READY, coarse step
* ----------------------------------------------------------------------------
* The operating point is SLEEP with IREF at zero. PD falls at tpd with IREF
* stepping to 100 uA, and the last time point, just before EN rises, is
* written as state.ic for the start-up.
.param code=4 vtune_frac=0.5 dvi=0 dvq=0 ten=1 en0=0 qlead=0 cseed=0.55p
.param tpd=100n tstop=10.1u
.include ../fixture.spice
.csparam supply={vdd}
.csparam tpd={tpd}
.csparam tstop={tstop}

.control
save v(ip) v(in) v(qp) v(qn) v(pd)
alter @vpd[pulse] = [ $&supply 0 $&tpd 100p 100p 1 2 ]
alter @iref[pulse] = [ 0 100u $&tpd 100p 100p 1 2 ]
tran 10n $&tstop 0 10n
wrnodev state.ic

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(ip) v(in) v(qp) v(qn) v(pd)
.endc
.end
