modquad tuning: frequency at one bank code, varactor at both ends
* ----------------------------------------------------------------------------
* tuning.sp
* Two short starts at one code, rendered per code
* ----------------------------------------------------------------------------
* modquad.tuning sets code for each of the eight decks and runs them side by
* side. Each start begins with the bias already on and a 100 mV seed on both
* tanks, so that it settles within the short run. modquad.iq refuses a record
* that has not settled. Every start is reset, because a transient that
* follows another one in the same deck otherwise begins from a wrong
* operating point.
.param code=0 vtune_frac=0 dvi=0.1 dvq=0.1 ten=0.1n en0=1 qlead=0 cseed=0.55p
.include fixture.spice

.save v(ip) v(in) v(qp) v(qn)
.control
set wr_singlescale
set wr_vecnames
foreach end 0 1
  alterparam vtune_frac = $end
  reset
  tran 2p 8n 5n
  wrdata tune_v{$end}.txt v(ip) v(in) v(qp) v(qn)
  destroy all
end
.endc
.end
