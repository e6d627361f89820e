modquad tank: cap_bank and varactor admittance at 5.3 GHz
* ----------------------------------------------------------------------------
* tank_cap.sp
* Bank and varactor capacitance and Q
* ----------------------------------------------------------------------------
.param bit0  = 0
.param bit1  = 0
.param bit2  = 0
.param vtune = 0
.param swing = 0.5
.param fosc  = 5.3e9
.csparam supply = {vdd}

.options noinit

* The bank and varactor are leaves of the drawn core, so their schematics are
* included here and the bench stays a schematic block bench.
.include ../../build/xschem/cap_bank.spice
.include ../../build/xschem/varactor.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VDD  vdd 0 {vdd}
XMID vdd 0 vvg vplate 0 midrail

* ------------------------------------------------------------------------------
* Bank, AC
* ------------------------------------------------------------------------------
* The tank nodes are held at VDD through 1 MOhm, which adds less than 0.1 % to 1/Q.
VB0  bit0_source 0 {bit0*vdd}
VB1  bit1_source 0 {bit1*vdd}
VB2  bit2_source 0 {bit2*vdd}
RB0  bit0_source bank_b0 1k
RB1  bit1_source bank_b1 1k
RB2  bit2_source bank_b2 1k
RBP  vdd bank_p 1meg
RBN  vdd bank_n 1meg
VBD  bank_p bank_n dc 0 ac 1
XBB   bank_b2 bank_b1 bank_b0 bank_p2 bank_p1 bank_p0 vplate vdd 0 bank_bias
XBANK bank_p bank_n bank_b2 bank_b1 bank_b0 bank_p2 bank_p1 bank_p0 0 cap_bank

* ------------------------------------------------------------------------------
* Varactor, AC
* ------------------------------------------------------------------------------
VVT  vtune_source 0 {vtune}
RVT  vtune_source var_tune 1k
RVP  vdd var_p 1meg
RVN  vdd var_n 1meg
VVD  var_p var_n dc 0 ac 1
XVAR var_p var_n var_tune vvg 0 varactor

* ------------------------------------------------------------------------------
* Bank, large signal at code 0
* ------------------------------------------------------------------------------
* Each tank node swings by swing (peak) around VDD, in antiphase.
VSP  swing_p 0 dc {vdd} sin({vdd} {swing} {fosc} 0 0 0)
VSN  swing_n 0 dc {vdd} sin({vdd} {swing} {fosc} 0 0 180)
RSP  swing_p tran_p 10
RSN  swing_n tran_n 10
RTB  0 tran_bits 1k
XBBT  tran_bits tran_bits tran_bits tran_p2 tran_p1 tran_p0 vplate vdd 0 bank_bias
XTRAN tran_p tran_n tran_bits tran_bits tran_bits tran_p2 tran_p1 tran_p0 0 cap_bank

.control
let omega = 2*pi*5.3e9
let tune_mid = supply/2

* Bank codes
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  ac lin 1 5.3e9 5.3e9
  let y = -i(vbd)/v(bank_p, bank_n)
  let cdiff = imag(y)/omega*1e15
  let qdiff = imag(y)/real(y)
  echo "bank_c{$&code}_ff = $&cdiff"
  echo "bank_q{$&code} = $&qdiff"
  let code = code + 1
end
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0

* Varactor settings
foreach level 0 1 2
  let tune_level = $level * tune_mid
  alterparam vtune = $&tune_level
  reset
  ac lin 1 5.3e9 5.3e9
  let y = -i(vvd)/v(var_p, var_n)
  let cdiff = imag(y)/omega*1e15
  let qdiff = imag(y)/real(y)
  echo "varactor_c{$level}_ff = $&cdiff"
  echo "varactor_q{$level} = $&qdiff"
end

* Off switch nodes under full swing
alterparam vtune = 0
reset
tran 2p 10n 0 2p
meas tran bit0_p_min   min v(xtran.bit0_p)
meas tran bit0_n_min   min v(xtran.bit0_n)
meas tran bit1_p_min   min v(xtran.bit1_p)
meas tran bit1_n_min   min v(xtran.bit1_n)
meas tran bit2_p_min   min v(xtran.bit2_p)
meas tran bit2_n_min   min v(xtran.bit2_n)
meas tran bit0_p_max   max v(xtran.bit0_p)
meas tran bit1_p_max   max v(xtran.bit1_p)
meas tran bit2_p_max   max v(xtran.bit2_p)
meas tran bit2_p_late  min v(xtran.bit2_p) from=8n to=10n
let tank_diff = v(tran_p) - v(tran_n)
meas tran tank_peak    max tank_diff from=8n to=10n
compose off_nodes values $&bit0_p_min $&bit0_n_min $&bit1_p_min $&bit1_n_min $&bit2_p_min $&bit2_n_min
let off_node_min_v = vecmin(off_nodes)
echo "off_node_min_v = $&off_node_min_v"
compose off_crests values $&bit0_p_max $&bit1_p_max $&bit2_p_max
let off_node_max_v = vecmax(off_crests)
echo "off_node_max_v = $&off_node_max_v"

* Bias taps
op
let vplate_v = v(vplate)
let vvg_v = v(vvg)
echo "vplate_v = $&vplate_v"
echo "vvg_v = $&vvg_v"
.endc

.end
