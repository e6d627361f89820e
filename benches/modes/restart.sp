modquad modes: restart with EN high once the bias is up
* ----------------------------------------------------------------------------
* restart.sp
* Restart from the seeds, 2 ps step
* ----------------------------------------------------------------------------
* Continues the wake as sleep.sp continues a stop, once the bias is up. The
* seeds fire at ten, EN stays high and PD low. rise is the larger tank swing
* as a fraction of its RUN amplitude (ai, aq), and the run ends tail after it
* first passes fraction, or at tlimit if the cores never start.
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=1 qlead=0 cseed=0.55p
.param ai=0.9 aq=0.9 fraction=0.1 tail=20n tlimit=100n
.include ../fixture.spice
.include carried.ic
.csparam fraction={fraction}
.csparam tail={tail}
.csparam tlimit={tlimit}

BRISE    RISE 0 v = max(abs(v(ip) - v(in)) / {ai}, abs(v(qp) - v(qn)) / {aq})

.control
save v(ip) v(in) v(qp) v(qn) v(rise)
stop when v(rise) > $&fraction
tran 2p $&tlimit

* ---------------------------------------------------------------- tail after the first pass
let reached = time[length(time) - 1]
if reached lt tlimit
  delete all
  let tend = reached + tail
  stop when time > $&tend
  resume
end

set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
