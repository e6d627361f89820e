modquad bank_bias: plate bias levels at both ends of the code
* ----------------------------------------------------------------------------
* bank_bias_levels.sp
* Plate bias line levels, off and on
* ----------------------------------------------------------------------------
.param plate_fraction = 0.49
.param r_midrail      = 12k
.param r_drive        = 1k
.param t_code         = 500n
.param t_edge         = 100p
.csparam t_off  = {t_code - 10n}
.csparam t_on   = {2*t_code - 10n}
.csparam t_stop = {2*t_code}

* ---- supply and VPLATE from the midrail divider ------------------------------
VDD    vdd             0 {vdd}
VMID   midrail_source  0 {plate_fraction*vdd}
RMID   midrail_source  vplate {r_midrail}
CMID   vplate          0 1.35p

* ---- code 0, then code 7 -----------------------------------------------------
VB2    b2_source 0 PWL(0 0 {t_code} 0 {t_code+t_edge} {vdd})
VB1    b1_source 0 PWL(0 0 {t_code} 0 {t_code+t_edge} {vdd})
VB0    b0_source 0 PWL(0 0 {t_code} 0 {t_code+t_edge} {vdd})
RB2    b2_source b2 {r_drive}
RB1    b1_source b1 {r_drive}
RB0    b0_source b0 {r_drive}

XDUT   b2 b1 b0 p2 p1 p0 vplate vdd 0 bank_bias

* ---- plate bias resistors of both banks --------------------------------------
* Each line feeds the P and N plates of its bit in the I and Q banks. The
* plates are held at the level the line should have, which they follow at DC.
VPL2   plate2 0 PWL(0 {plate_fraction*vdd} {t_code} {plate_fraction*vdd} {t_code+t_edge} 0)
VPL1   plate1 0 PWL(0 {plate_fraction*vdd} {t_code} {plate_fraction*vdd} {t_code+t_edge} 0)
VPL0   plate0 0 PWL(0 {plate_fraction*vdd} {t_code} {plate_fraction*vdd} {t_code+t_edge} 0)
XR2IP  p2 plate2 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR2IN  p2 plate2 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR2QP  p2 plate2 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR2QN  p2 plate2 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR1IP  p1 plate1 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR1IN  p1 plate1 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR1QP  p1 plate1 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR1QN  p1 plate1 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR0IP  p0 plate0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR0IN  p0 plate0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR0QP  p0 plate0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
XR0QN  p0 plate0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0

.control
save p2 p1 p0 vplate
tran 1n $&t_stop

* ---- levels at the end of each code ------------------------------------------
meas tran vplate_off find v(vplate) at=$&t_off
meas tran p2_off     find v(p2)     at=$&t_off
meas tran p1_off     find v(p1)     at=$&t_off
meas tran p0_off     find v(p0)     at=$&t_off
meas tran p2_on      find v(p2)     at=$&t_on
meas tran p1_on      find v(p1)     at=$&t_on
meas tran p0_on      find v(p0)     at=$&t_on

* ---- errors, off against VPLATE and on against VSS ---------------------------
let p2_off_mv = 1000*abs(p2_off - vplate_off)
let p1_off_mv = 1000*abs(p1_off - vplate_off)
let p0_off_mv = 1000*abs(p0_off - vplate_off)
let p2_on_mv  = 1000*abs(p2_on)
let p1_on_mv  = 1000*abs(p1_on)
let p0_on_mv  = 1000*abs(p0_on)
compose errors values $&p2_off_mv $&p1_off_mv $&p0_off_mv $&p2_on_mv $&p1_on_mv $&p0_on_mv
let level_error_mv = vecmax(errors)
echo "vplate = $&vplate_off"
echo "p2_off_mv = $&p2_off_mv"
echo "p1_off_mv = $&p1_off_mv"
echo "p0_off_mv = $&p0_off_mv"
echo "p2_on_mv = $&p2_on_mv"
echo "p1_on_mv = $&p1_on_mv"
echo "p0_on_mv = $&p0_on_mv"
echo "level_error_mv = $&level_error_mv"
.endc
.end
