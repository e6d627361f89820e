modquad follower_gain: one follower into one LO port input
* ----------------------------------------------------------------------------
* follower_gain.sp
* Follower gain at 5.3 GHz into an LO port
* ----------------------------------------------------------------------------

.param iref  = 100u
.param swing = 0.25
.param freq  = 5.3g

.include ../../spice/lo_port.spice


* ---- supplies and wake ---------------------------------------------------------
VDD    vdd        0 {vdd}
VDDM   vdd_mixer  0 {vdd}
VAWAKE awake      0 {vdd}

* ---- sink line, the bias block's 1:10 copy of the sink and its foot ----------
IREF   vdd vbn {iref}
XMB    vbn vbn bias_foot 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMBF   bias_foot awake 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* ---- tank swing about VDD, the two sides of one tank --------------------------
VINP   in_p 0 DC {vdd} SIN({vdd} {swing} {freq})
VINN   in_n 0 DC {vdd} SIN({vdd} {-swing} {freq})

* ---- followers and load --------------------------------------------------------
* The sink current is read through the P follower's own VSS.
VSINK  vss_p 0 0
XFP    vdd in_p out_p vbn awake vss_p follower
XFN    vdd in_n out_n vbn awake 0     follower
XLO    out_p out_n vdd_mixer 0 lo_port

.control
save in_p out_p vbn vsink#branch

* ---- operating point -----------------------------------------------------------
op
let sink_ma = i(vsink)*1e3
let out_dc = v(out_p)
let vbn_dc = v(vbn)
echo "sink_ma = $&sink_ma"
echo "out_dc = $&out_dc"
echo "vbn_dc = $&vbn_dc"

* ---- fundamental over ten periods after fifteen ------------------------------
* The LO port's coupling capacitors recharge to the output's new mean in about
* 1.3 ns, so the first fifteen periods (2.83 ns) are left out.
let period = 1/5.3e9
let t_start = 15*period
let t_stop = 25*period
tran 1p $&t_stop $&t_start
linearize in_p out_p
let omega = 2*pi*5.3e9
let out_ac = v(out_p) - mean(v(out_p))
let in_ac = v(in_p) - mean(v(in_p))
let out_sin = mean(out_ac*sin(omega*time))
let out_cos = mean(out_ac*cos(omega*time))
let in_sin = mean(in_ac*sin(omega*time))
let in_cos = mean(in_ac*cos(omega*time))
let out_peak = 2*sqrt(out_sin^2 + out_cos^2)
let in_peak = 2*sqrt(in_sin^2 + in_cos^2)
let gain = out_peak/in_peak
echo "in_peak = $&in_peak"
echo "out_peak = $&out_peak"
echo "gain = $&gain"
.endc
.end
