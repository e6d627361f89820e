modquad modes: SLEEP with EN high, continued from a stopped RUN
* ----------------------------------------------------------------------------
* sleep.sp
* SLEEP after a stop, coarse step
* ----------------------------------------------------------------------------
* carried.ic holds every node voltage of the stopped run except the tank
* ports and the coils' inner nodes, which the operating point sets again
* together with the coil currents. That is exact for a quiet circuit, where
* the coils carry only the cores' DC current. The tanks are below 1% of their
* RUN swing by then, and with every branch off the rest rings down in the
* coils within nanoseconds, so leaving it out changes nothing that is read.
.param code=4 vtune_frac=0.5 dvi=0 dvq=0 ten=1 en0=1 qlead=0 cseed=0.55p
.param tsleep=40u
.include ../fixture.spice
.include carried.ic
.csparam supply={vdd}
.csparam tsleep={tsleep}

.control
save i(vdd) v(ip) v(in) v(qp) v(qn)
alter @vpd[pulse] = [ $&supply $&supply 1 100p 100p 1 2 ]
alter @iref[pulse] = [ 0 0 1 100p 100p 1 2 ]
tran 20n $&tsleep 0 20n

set wr_singlescale
set wr_vecnames
wrdata sleep.txt i(vdd) v(ip) v(in) v(qp) v(qn)
.endc
.end
