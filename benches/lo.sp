modquad lo: tanks and LO outputs in steady oscillation, for the drive
* ----------------------------------------------------------------------------
* lo.sp
* LO drive once the amplitude has settled
* ----------------------------------------------------------------------------
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=0 qlead=0 cseed=0.55p
.include fixture.spice

* The run ends at a fixed 24 ns, because the amplitude undershoots by about
* 0.2% until 18 ns at tt and the settling test of steady.sp takes that for
* settled. The fit window at 22 to 24 ns reads the drive within 0.03% of a
* 30 ns run.

.save v(ip) v(in) v(qp) v(qn) v(loip) v(loin) v(loqp) v(loqn)
.control
tran 2p 24n 20n
set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
wrdata lo.txt v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
