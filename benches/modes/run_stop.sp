modquad modes: RUN from enable, then PD rises
* ----------------------------------------------------------------------------
* run_stop.sp
* RUN from enable into a PD pulse, 2 ps step
* ----------------------------------------------------------------------------
* IREF falls to zero while PD is high, as the radio's bias generator sleeps
* with the IP. pdtop is the flat top of the PD pulse, so that its width
* between the 50% points is pdtop + 100p. The last time point is written as
* state.ic for the quiet deck that continues from it.
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=0 qlead=0 cseed=0.55p
.param tpd=20n pdtop=1 tstop=50n
.include ../fixture.spice
.csparam supply={vdd}
.csparam tpd={tpd}
.csparam pdtop={pdtop}
.csparam tstop={tstop}

.control
save v(ip) v(in) v(qp) v(qn) v(pd)
alter @vpd[pulse] = [ 0 $&supply $&tpd 100p 100p $&pdtop 2 ]
alter @iref[pulse] = [ 100u 0 $&tpd 100p 100p $&pdtop 2 ]
tran 2p $&tstop
wrnodev state.ic

set wr_singlescale
set wr_vecnames
wrdata run.txt v(ip) v(in) v(qp) v(qn) v(pd)
.endc
.end
