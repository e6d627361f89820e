modquad midrail: VVG and VPLATE levels under their loads
* ----------------------------------------------------------------------------
* midrail_levels.sp
* Midrail output levels against the divider fractions
* ----------------------------------------------------------------------------

.param vtune = 0

* The varactors, banks and bank bias are loads here, so their schematics are
* included and the bench stays a block bench.
.include ../../build/xschem/varactor.spice
.include ../../build/xschem/cap_bank.spice
.include ../../build/xschem/bank_bias.spice

* ---- supply and sleep input --------------------------------------------------
VDD    vdd        0 {vdd}
VPD    pd_source  0 0
RPD    pd_source  pd 1k

XDUT   vdd pd vvg vplate 0 midrail

* ---- VVG load: both varactors, four 1 MOhm gate resistors ------------------------
* VTUNE at 0 V puts the varactor gates in inversion, where their leakage is
* largest. The tank nodes sit on VDD through the coil centre taps.
VVT    vtune_source 0 {vtune}
RVT    vtune_source vtune 1k
XVARI  vdd vdd vtune vvg 0 varactor
XVARQ  vdd vdd vtune vvg 0 varactor

* ---- VPLATE load: bank bias with every bit off, plates on VPLATE -----------------
RBITS  0 bits 1k
XBB    bits bits bits p2 p1 p0 vplate vdd 0 bank_bias
XBANKI vdd vdd bits bits bits p2 p1 p0 0 cap_bank
XBANKQ vdd vdd bits bits bits p2 p1 p0 0 cap_bank

.control
save vdd vvg vplate

* The run starts from the operating point with PD low, and the levels are
* read from the transient, because a failed operating point would pass
* silently into a transient one.
tran 20n 5u
meas tran vdd_level    avg v(vdd)    from=4u to=5u
meas tran vvg_level    avg v(vvg)    from=4u to=5u
meas tran vplate_level avg v(vplate) from=4u to=5u
meas tran vvg_early    avg v(vvg)    from=3u to=4u
meas tran vplate_early avg v(vplate) from=3u to=4u

let vvg_fraction    = vvg_level / vdd_level
let vplate_fraction = vplate_level / vdd_level
let vvg_error_pct    = 100 * (vvg_fraction / 0.49 - 1)
let vplate_error_pct = 100 * (vplate_fraction / 0.46 - 1)
let level_error_pct  = max(abs(vvg_error_pct), abs(vplate_error_pct))
let level_drift_mv   = 1000 * max(abs(vvg_level - vvg_early), abs(vplate_level - vplate_early))

echo "vvg_fraction = $&vvg_fraction"
echo "vplate_fraction = $&vplate_fraction"
echo "vvg_error_pct = $&vvg_error_pct"
echo "vplate_error_pct = $&vplate_error_pct"
echo "level_error_pct = $&level_error_pct"
echo "level_drift_mv = $&level_drift_mv"
.endc
.end
