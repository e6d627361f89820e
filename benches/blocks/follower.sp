modquad follower: follower pair into one LO port
* ----------------------------------------------------------------------------
* follower.sp
* Follower gain and input capacitance
* ----------------------------------------------------------------------------

.param iref  = 100u
.param swing = 0.25
.param freq  = 5.5g

.include ../../spice/lo_port.spice


* ---- supplies, enable and reference ------------------------------------------
VDD    vdd        0 {vdd}
VDDM   vdd_mixer  0 {vdd}
VEN    en_source  0 {vdd}
REN    en_source en 1k
IREF   0 iref_source {iref}
RREF   iref_source 0 1meg
VIREF  iref_source iref 0

XBIAS  vdd 0 0 en iref vtail vbsw vfol awake bias
CTAIL  vtail 0 1p

* ---- differential drive, 0.5 V peak between the pins -------------------------
VINP   source_p 0 DC {vdd} AC  0.5 SIN({vdd} {swing} {freq})
VINN   source_n 0 DC {vdd} AC -0.5 SIN({vdd} {-swing} {freq})
RSP    source_p in_p 50
RSN    source_n in_n 50

* ---- followers and load ------------------------------------------------------
XFP    vdd in_p out_p vfol awake 0 follower
XFN    vdd in_n out_n vfol awake 0 follower
XLO    out_p out_n vdd_mixer 0 lo_port

.control
save in_p in_n out_p out_n vinp#branch vfol

* ---- input capacitance, per pin ----------------------------------------------
ac lin 1 5.5g 5.5g
let admittance = -i(vinp)/v(in_p)
let input_cap = imag(admittance)/(2*pi*5.5e9)
let ac_gain = mag((v(out_p) - v(out_n))/(v(in_p) - v(in_n)))
echo "input_cap = $&input_cap"
echo "ac_gain = $&ac_gain"

* ---- large-signal gain over eight periods ------------------------------------
tran 1p 3.2727n 1.8182n
linearize out_p out_n in_p in_n
let omega = 2*pi*5.5e9
let out_diff = v(out_p) - v(out_n)
let in_diff = v(in_p) - v(in_n)
let out_sin = mean(out_diff*sin(omega*time))
let out_cos = mean(out_diff*cos(omega*time))
let in_sin = mean(in_diff*sin(omega*time))
let in_cos = mean(in_diff*cos(omega*time))
let out_peak = 2*sqrt(out_sin^2 + out_cos^2)
let in_peak = 2*sqrt(in_sin^2 + in_cos^2)
let gain = out_peak/in_peak
echo "in_peak = $&in_peak"
echo "out_peak = $&out_peak"
echo "gain = $&gain"
.endc
.end
