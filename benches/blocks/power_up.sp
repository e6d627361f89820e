modquad power_up: bias settling from power-up with EN low
* ----------------------------------------------------------------------------
* power_up.sp
* VTAIL and VBSW buffer settling after power-up
* ----------------------------------------------------------------------------
* VDD and IREF ramp together from zero in 1 us while EN stays low, as at
* power-up before the first enable. The settled levels are the means of the
* last 20 us, and a level has settled once it stays within 1% of them.
.param iref = 100u ramp = 1u
.csparam stop = 600u

* The core is a leaf of the drawn core, so its schematic is included here and
* the bench stays a schematic block bench.
.include ../../build/xschem/core.spice

* ---------------------------------------------------------------- supplies, enable and reference
VDD      VDD       0  pwl(0 0 {ramp} {vdd})
VEN      EN_SRC    0  0
REN      EN_SRC    EN 1k
IREF     0 IREF_SRC pwl(0 0 {ramp} {iref})
RREF     IREF_SRC  0 1meg
VIREF    IREF_SRC  IREF 0

* ---------------------------------------------------------------- device
XBIAS    VDD 0 0 EN IREF VTAIL VBSW VFOL AWAKE     bias
XCORE_I  VDD VDD VDD VDD VBSW VTAIL 0 AWAKE      core
XCORE_Q  VDD VDD VDD VDD VBSW VTAIL 0 AWAKE      core
XFOL_IP  VDD VDD LOIP VFOL AWAKE 0         follower
XFOL_IN  VDD VDD LOIN VFOL AWAKE 0         follower
XFOL_QP  VDD VDD LOQP VFOL AWAKE 0         follower
XFOL_QN  VDD VDD LOQN VFOL AWAKE 0         follower

.save v(vtail) v(xbias.drive) v(vdd)
.control
tran 20n $&stop 0 100n

* ---------------------------------------------------------------- settled levels
let tail_end = stop - 20u
meas tran vtail_final avg v(vtail) from=$&tail_end to=$&stop
meas tran drive_final avg v(xbias.drive) from=$&tail_end to=$&stop

* ---------------------------------------------------------------- last exit from the 1% band
let vtail_error = abs(v(vtail) / vtail_final - 1)
let drive_error = abs(v(xbias.drive) / drive_final - 1)
meas tran t_vtail when vtail_error=0.01 fall=last
meas tran t_drive when drive_error=0.01 fall=last
let vtail_settle_us = 1e6 * t_vtail
let drive_settle_us = 1e6 * t_drive
let power_up_us = vtail_settle_us
if drive_settle_us gt vtail_settle_us
  let power_up_us = drive_settle_us
end
echo "vtail_final_v = $&vtail_final"
echo "drive_final_v = $&drive_final"
echo "vtail_settle_us = $&vtail_settle_us"
echo "drive_settle_us = $&drive_settle_us"
echo "power_up_us = $&power_up_us"
.endc
.end
