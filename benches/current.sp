modquad current: mean VDD current while oscillating, code 4
* ----------------------------------------------------------------------------
* current.sp
* Supply current from a transient
* ----------------------------------------------------------------------------
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=0 qlead=0 cseed=0.55p
.include fixture.spice

.save v(ip) v(in) v(qp) v(qn) i(vdd)
.control
tran 2p 30n 24n
meas tran idd avg i(vdd) from=26n to=30n
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
