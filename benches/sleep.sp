modquad sleep: supply current asleep and ready
* ----------------------------------------------------------------------------
* sleep.sp
* VDD current in SLEEP and READY, from transients
* ----------------------------------------------------------------------------
* Each run starts from the operating point with PD low, which is READY with
* EN low and the cores biased but not oscillating with EN high. PD rises at
* 1 us with IREF falling to zero, and the sleep current is the mean over the
* last 5 us of 40 us, after the lines have discharged. An .op is not used for
* it, because a failed operating point becomes a transient one that can hide
* a latched branch.
.param code=4 vtune_frac=0.5 dvi=0 dvq=0 ten=1 en0=0 qlead=0 cseed=0.55p tsleep=1u
.include fixture.spice
.csparam supply={vdd}
.csparam tsleep={tsleep}

.control
save i(vdd) v(pd)
alter @vpd[pulse] = [ 0 $&supply $&tsleep 100p 100p 1 2 ]
alter @iref[pulse] = [ 100u 0 $&tsleep 100p 100p 1 2 ]

foreach level 0 1
  set state = low
  if $level = 1
    set state = high
    alter @ven[pulse] = [ $&supply $&supply 1 100p 100p 1 2 ]
  end
  tran 20n 40u 0 20n
  meas tran awake_current avg i(vdd) from=0.5u to=0.9u
  meas tran sleep_current avg i(vdd) from=35u to=40u
  let sleep_ua = -1e6 * sleep_current
  echo "sleep_en_{$state}_ua = $&sleep_ua"
  set sleep_{$state} = $&sleep_ua
  if $level = 0
    let ready_ma = -1000 * awake_current
    echo "ready_ma = $&ready_ma"
  end
  destroy all
end

* ---------------------------------------------------------------- worst of EN low and EN high
let idd_ua = $sleep_low
if $sleep_high gt $sleep_low
  let idd_ua = $sleep_high
end
echo "idd_ua = $&idd_ua"
.endc
.end
