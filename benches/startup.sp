modquad startup: from enable with a seeded tank imbalance
* ----------------------------------------------------------------------------
* startup.sp
* Settling time and sequence from enable
* ----------------------------------------------------------------------------
.param code=4 vtune_frac=0.5 dvi=1e-3 dvq=1e-3 ten=0.2n en0=0 qlead=0 cseed=0.55p
.include fixture.spice
.csparam ten={ten}
.csparam qlead={qlead}

.save v(ip) v(in) v(qp) v(qn)
.control
tran 2p 40n

* seed amplitude, largest tank swing in the 100 ps after each pulse
let seed_end_i = ten + qlead + 20p
let seed_end_q = ten + 20p
let window_i = (time ge seed_end_i) and (time le seed_end_i + 100p)
let window_q = (time ge seed_end_q) and (time le seed_end_q + 100p)
let seed_i = vecmax(abs(v(ip) - v(in)) * window_i)
let seed_q = vecmax(abs(v(qp) - v(qn)) * window_q)
let seed_mv = 1000 * seed_i
if seed_q gt seed_i
  let seed_mv = 1000 * seed_q
end
echo "seed_mv = $&seed_mv"

echo $&ten > enable.txt
set wr_singlescale
set wr_vecnames
wrdata tanks.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
