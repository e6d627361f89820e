modquad power_up: bias settling from power-up with EN low
* ----------------------------------------------------------------------------
* power_up.sp
* VTAIL and VBSW buffer settling after power-up
* ----------------------------------------------------------------------------
* VDD and IREF ramp together from zero while EN stays low, as at power-up
* before the first enable. The settled levels are the means of the last 20 us,
* a level has settled once it stays within 1% of them, and each settle time
* counts from the end of the supply ramp.
*
* held = 0 is the ideal reference of the operating conditions, 100 uA with
* 1 MOhm across it, which lifts the IREF pin above VDD until the loop takes
* the current. held = 1 is a source on VDD that cannot drive the pin above it,
* as a PMOS mirror's output: its current falls linearly to zero over the last
* 0.2 V below VDD.
.param iref = 100u ramp = 1u held = 0
.csparam ramp_end = {ramp}
.csparam stop = {ramp + 600u}

* The core is a leaf of the drawn core, so its schematic is included here and
* the bench stays a schematic block bench.
.include ../../build/xschem/core.spice

* ---------------------------------------------------------------- supplies, enable and reference
VDD      VDD       0  pwl(0 0 {ramp} {vdd})
VEN      EN_SRC    0  0
REN      EN_SRC    EN 1k
BREF     VDD IREF_SRC I = {iref} * v(VDD) / {vdd}
+        * (1 - {held} * (1 - min(max((v(VDD) - v(IREF_SRC)) / 0.2, 0), 1)))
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

.save v(vtail) v(xbias.drive) v(vdd) v(iref)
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
meas tran iref_peak_v max v(iref)

* ---------------------------------------------------------------- times from the end of the ramp
* A line that tracks a slow ramp can leave the band for the last time before
* the ramp ends, and then needs no wait.
let vtail_settle_us = 1e6 * (t_vtail - ramp_end)
let drive_settle_us = 1e6 * (t_drive - ramp_end)
if vtail_settle_us lt 0
  let vtail_settle_us = 0
end
if drive_settle_us lt 0
  let drive_settle_us = 0
end
let power_up_us = vtail_settle_us
if drive_settle_us gt vtail_settle_us
  let power_up_us = drive_settle_us
end
echo "vtail_final_v = $&vtail_final"
echo "drive_final_v = $&drive_final"
echo "vtail_settle_us = $&vtail_settle_us"
echo "drive_settle_us = $&drive_settle_us"
echo "power_up_us = $&power_up_us"
echo "iref_peak_v = $&iref_peak_v"
.endc
.end
