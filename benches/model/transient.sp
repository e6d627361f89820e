modquad model transient: free-running whole circuit, bias lines and I tank as set
* ----------------------------------------------------------------------------
* transient.sp
* Free-running oscillation for frequency, pushing and sensitivity
* ----------------------------------------------------------------------------
* Each run starts with the bias on and a 100 mV seed on both tanks, as the
* tuning starts do, so that 12 ns settle. Pushing takes the difference of two
* such runs, so what is left of the start cancels.
.param code=4 vtune_frac=0.5 dvi=0.1 dvq=0.1 ten=0.1n en0=1 qlead=0 cseed=0.55p cstep=1e-18
.include fixture.spice

.save v(ip) v(in) v(qp) v(qn)
.control
tran 2p 12n 8n
set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
