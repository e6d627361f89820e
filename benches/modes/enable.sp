modquad modes: start-up from READY after a wake
* ----------------------------------------------------------------------------
* enable.sp
* Start-up from enable after a wake, 2 ps step
* ----------------------------------------------------------------------------
* Continues the wake as sleep.sp continues a stop, with the cores off. EN and
* the seeds come at ten, and the record is read as startup.sp's is.
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=0 qlead=0 cseed=0.55p
.include ../fixture.spice
.include carried.ic
.csparam ten={ten}

.control
save v(ip) v(in) v(qp) v(qn)
tran 2p 40n
echo $&ten > enable.txt

set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
