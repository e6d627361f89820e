modquad vbsw_loop: loop gain of the VBSW buffer, EN low and high
* ----------------------------------------------------------------------------
* vbsw_loop.sp
* Phase margin of the VBSW flipped voltage follower
* ----------------------------------------------------------------------------
* The loop is opened at the follower source by the 0 V probe Vloop in the bias
* cell, with Middlebrook's double injection: a voltage run through the probe
* and a current run into the follower source. Both cores load VBSW as in the
* bias bench, with their tank nodes and MC gates at VDD.
.param iref = 100u
.csparam supply = {vdd}

* The core is a leaf of the drawn core, so its schematic is included here and
* the bench stays a schematic block bench.
.include ../../build/xschem/core.spice

* ---------------------------------------------------------------- supplies, enable and reference
VDD      VDD       0  {vdd}
VEN      EN_SRC    0  dc 0
REN      EN_SRC    EN 1k
IREF     0 IREF_SRC {iref}
RREF     IREF_SRC  0 1meg
VIREF    IREF_SRC  IREF 0

* ---------------------------------------------------------------- device and loads
XBIAS    VDD 0 0 EN IREF VTAIL VBSW VFOL AWAKE     bias
XCORE_I  VDD VDD VDD VDD VBSW VTAIL 0 AWAKE      core
XCORE_Q  VDD VDD VDD VDD VBSW VTAIL 0 AWAKE      core
XFOL_IP  VDD VDD LOIP VFOL AWAKE 0         follower
XFOL_IN  VDD VDD LOIN VFOL AWAKE 0         follower
XFOL_QP  VDD VDD LOQP VFOL AWAKE 0         follower
XFOL_QN  VDD VDD LOQN VFOL AWAKE 0         follower

* ---------------------------------------------------------------- current injection at the follower source
IINJ     0 xbias.follower_source  dc 0 ac 0

.control
set units = degrees

* ---------------------------------------------------------------- EN low, then EN high
foreach level 0 1
  set state = low
  if $level = 1
    set state = high
    alter @ven[dc] = $&supply
  end

* voltage injection through the probe
  alter @v.xbias.vloop[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 50 10k 10g
  let tv = -v(xbias.drive) / v(xbias.follower_source)
  set voltage_run = $curplot

* current injection into the follower source
  alter @v.xbias.vloop[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 50 10k 10g
  let ix = -i(v.xbias.vloop)
  let ti = ix / (1 - ix)
  let tv = {$voltage_run}.tv

* loop gain and its crossing
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(tloop)
  let tphase = cph(tloop)
  let dc_gain_db = db(tmag[0])
  meas ac ugf when tmag=1 fall=1
  meas ac phase_at_ugf find tphase at=ugf
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "pm_en_{$state}_deg = $&pm"
  echo "ugf_en_{$state}_mhz = $&ugf_mhz"
  echo "dc_gain_en_{$state}_db = $&dc_gain_db"
  set margin_{$state} = $&pm
end

* ---------------------------------------------------------------- worst of both
let phase_margin_deg = $margin_low
if $margin_high lt $margin_low
  let phase_margin_deg = $margin_high
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
