modquad bias: operating point of bias, cores and follower sinks
* ----------------------------------------------------------------------------
* bias_dc.sp
* Bias levels, tail margin, enable time and standby current
* ----------------------------------------------------------------------------
* Both cores sit with their tank nodes and MC gates at VDD, as at rest before
* the oscillation builds. Core I has a supply source of its own, which reads
* its tail current in the transient. The transient starts from the standby
* operating point, so the standby current is read before the enable edge.
.param iref = 100u

* The core is a leaf of the drawn core, so its schematic is included here and
* the bench stays a schematic block bench.
.include ../../build/xschem/core.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------- supplies, enable and reference
VDD      VDD       0  {vdd}
VDDI     VDDI      0  {vdd}
VDDF     VDDF      0  {vdd}
VEN      EN_SRC    0  pulse(0 {vdd} 2n 100p 100p 1 2)
REN      EN_SRC    EN 1k
IREF     0 IREF_SRC {iref}
RREF     IREF_SRC  0 1meg
VIREF    IREF_SRC  IREF 0

* ---------------------------------------------------------------- device
XBIAS    VDD 0 0 EN IREF VTAIL VBSW VFOL AWAKE     bias
XCORE_I  VDDI VDDI VDD VDD VBSW VTAIL 0 AWAKE    core
XCORE_Q  VDD VDD VDD VDD VBSW VTAIL 0 AWAKE      core
XFOL_IP  VDDF VDD LOIP VFOL AWAKE 0        follower
XFOL_IN  VDD VDD LOIN VFOL AWAKE 0         follower
XFOL_QP  VDD VDD LOQP VFOL AWAKE 0         follower
XFOL_QN  VDD VDD LOQN VFOL AWAKE 0         follower

.control

* ---------------------------------------------------------------- operating point, enabled
alter @ven[pulse] = [ $&supply $&supply 2n 100p 100p 1 2 ]
op
let tail_vdsat_v = @n.xcore_i.xmt.nsg13_lv_nmos[vdss]
let tail_margin_v = v(xcore_i.tail) - v(xcore_i.foot) - tail_vdsat_v
let foot_drop_mv = 1000 * v(xcore_i.foot)
let tail_ma = 1000 * @n.xcore_i.xmt.nsg13_lv_nmos[ids]
let sink_ma = -1000 * i(vddf)
let idd_dc_ma = -1000 * (i(vdd) + i(vddi) + i(vddf))
let vtail_v = v(vtail)
let vtail_on = v(vtail)
let vbsw_v = v(vbsw)
let tail_node_v = v(xcore_i.tail)
let stack_mid_v = v(xcore_i.x1)
echo "vtail_v = $&vtail_v"
echo "vbsw_v = $&vbsw_v"
echo "tail_node_v = $&tail_node_v"
echo "stack_mid_v = $&stack_mid_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_margin_v = $&tail_margin_v"
echo "foot_drop_mv = $&foot_drop_mv"
echo "tail_ma = $&tail_ma"
echo "sink_ma = $&sink_ma"
echo "idd_dc_ma = $&idd_dc_ma"

* ---------------------------------------------------------------- standby and enable transient
alter @ven[pulse] = [ 0 $&supply 2n 100p 100p 1 2 ]
tran 10p 40n
let tail_current = -i(vddi)
let supply_current = -(i(vdd) + i(vddi) + i(vddf))
let half_supply = supply / 2
meas tran standby_current avg supply_current from=1n to=1.9n
meas tran tail_final find tail_current at=39.9n
meas tran vtail_final find v(vtail) at=39.9n
let tail_90 = 0.9 * tail_final
meas tran t_enable when v(en)=$&half_supply rise=1
meas tran t_tail when tail_current=$&tail_90 rise=1
let enable_ns = 1e9 * (t_tail - t_enable)
let standby_ua = 1e6 * standby_current
let vtail_enable_mv = 1000 * (vtail_final - op1.vtail_on)
echo "enable_ns = $&enable_ns"
echo "standby_ua = $&standby_ua"
echo "vtail_enable_mv = $&vtail_enable_mv"
.endc
.end
