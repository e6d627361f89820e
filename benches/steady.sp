modquad steady: tanks and LO outputs in steady oscillation
* ----------------------------------------------------------------------------
* steady.sp
* Tank and LO waveforms after start-up
* ----------------------------------------------------------------------------
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=0 qlead=0 cseed=0.55p
.include fixture.spice

* The run ends at a fixed 24 ns, because the quadrature error of a mismatch
* sample settles with the amplitude, which undershoots until about 20 ns
* after enable. A settling test on the tank swing stops too early
* (doc/notes.rst, note 42).

.save v(ip) v(in) v(qp) v(qn) v(loip) v(loin) v(loqp) v(loqn)
.control
tran 2p 24n 20n
set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
wrdata lo.txt v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
