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
* ---------------------------------------------------------------- run until settled
* The run pauses every nanosecond from tfirst and ends once the peak swing of
* each tank has moved by less than settle_tol in each of the last two
* nanoseconds, or at tlast. tfirst lies past the start-up overshoot at the
* slowest corner, because the flat top of the overshoot would pass the test.
let tfirst     = 12n
let tlast      = 40n
let settle_tol = 3e-3
stop when time > $&tfirst
tran 2p $&tlast

let running = 1
let previous = 0
while running
  let now = time[length(time) - 1]
  let swing_i = abs(v(ip) - v(in))
  let swing_q = abs(v(qp) - v(qn))
  let recent = time gt (now - 1n)
  let older = (time gt (now - 2n)) and (time le (now - 1n))
  let oldest = (time gt (now - 3n)) and (time le (now - 2n))
  let i1 = vecmax(swing_i * oldest)
  let i2 = vecmax(swing_i * older)
  let i3 = vecmax(swing_i * recent)
  let q1 = vecmax(swing_q * oldest)
  let q2 = vecmax(swing_q * older)
  let q3 = vecmax(swing_q * recent)
  let settled_i = (abs(i3 - i2) lt settle_tol * i3) and (abs(i2 - i1) lt settle_tol * i3)
  let settled_q = (abs(q3 - q2) lt settle_tol * q3) and (abs(q2 - q1) lt settle_tol * q3)
  let oscillating = (i3 gt 10m) and (q3 gt 10m)
* a run that no longer advances, as after a failed step, ends the loop
  let running = (now gt previous) and (now lt tlast - 1p)
  let running = running and not (settled_i and settled_q and oscillating)
  let previous = now
  if running
    delete all
    let tnext = now + 1n
    stop when time > $&tnext
    resume
  end
end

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
