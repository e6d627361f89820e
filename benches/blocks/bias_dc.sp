* bias_dc.sp
*******************************************************************************
* bias_dc.sp   bias block on a DC stand-in of the cores
*******************************************************************************

* ---- corner ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib   cap_typ
.lib cornerRES.lib   res_typ
.temp 27
.param vdd  = 1.2
.param iref = 100u

.include bias.spice

.options num_threads=1 method=gear reltol=1e-4

* ---- supplies and reference --------------------------------------------------
VDDB   vdd_bias  0  {vdd}
VDDC   vdd_core  0  {vdd}
VOUT   fol_out   0  0.6
VEN    en_source 0  PULSE(0 {vdd} 2n 100p 100p 1 2)
REN    en_source en 1k
IREF   0 iref_source {iref}
RREF   iref_source 0 1meg
VIREF  iref_source iref 0

XBIAS  vdd_bias 0 en iref vtail vbsw vfol bias

* ---- core stand-in, both cores on the tail gate line -------------------------
VSENSE tail_sense 0 0
XT1    tail_i vtail tail_sense 0 sg13_lv_nmos w=160u l=0.5u ng=40 m=1
XMS1   mid_i1 vbsw tail_i 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMS2   mid_i2 vbsw tail_i 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMC1   vdd_core vdd_core mid_i1 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMC2   vdd_core vdd_core mid_i2 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1

XT2    tail_q vtail 0 0 sg13_lv_nmos w=160u l=0.5u ng=40 m=1
XMS3   mid_q1 vbsw tail_q 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMS4   mid_q2 vbsw tail_q 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMC3   vdd_core vdd_core mid_q1 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMC4   vdd_core vdd_core mid_q2 0 sg13_lv_nmos w=24u l=0.2u ng=4 m=1

* ---- follower sinks ----------------------------------------------------------
XS1    fol_out vfol 0 0 sg13_lv_nmos w=60u l=0.5u ng=15 m=1
XS2    fol_out vfol 0 0 sg13_lv_nmos w=60u l=0.5u ng=15 m=1
XS3    fol_out vfol 0 0 sg13_lv_nmos w=60u l=0.5u ng=15 m=1
XS4    fol_out vfol 0 0 sg13_lv_nmos w=60u l=0.5u ng=15 m=1

.control
set num_threads=1

* ---- operating point, enabled ------------------------------------------------
op
let supply = v(vdd_bias)
set supply = $&supply
alter @ven[pulse] = [ $supply $supply 2n 100p 100p 1 2 ]
op
let tail_current = i(vsense)
let sink_current = -i(vout)/4
let bias_current = -i(vddb) + i(viref)
let tail_vdsat = @n.xt1.nsg13_lv_nmos[vdss]
let tail_margin = v(tail_i) - tail_vdsat
echo "vtail = $&v(vtail)"
echo "vbsw = $&v(vbsw)"
echo "tail_node = $&v(tail_i)"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_margin = $&tail_margin"
echo "tail_current = $&tail_current"
echo "sink_current = $&sink_current"
echo "bias_current = $&bias_current"

* ---- enable transient --------------------------------------------------------
alter @ven[pulse] = [ 0 $supply 2n 100p 100p 1 2 ]
tran 10p 14n
let tail_current = i(vsense)
let half_supply = $supply/2
meas tran tail_final find tail_current at=13.9n
let tail_90 = 0.9*tail_final
meas tran t_enable when v(en)=$&half_supply rise=1
meas tran t_tail when tail_current=$&tail_90 rise=1
let enable_to_90 = t_tail - t_enable
echo "tail_final = $&tail_final"
echo "enable_to_90 = $&enable_to_90"
wrdata enable.txt v(en) v(vtail) v(vbsw) v(vfol) tail_current
.endc
.end
