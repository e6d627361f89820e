modquad stress: device voltage excesses in steady oscillation
* ----------------------------------------------------------------------------
* stress.sp
* Safe-operating check of every device while oscillating
* ----------------------------------------------------------------------------
* With SWSOA set the PSP model prints a line for each excess on every time
* step and iteration, so the run is kept to 5 ns. It starts with the bias on
* and a 0.1 V seed on both tanks, as the tuning starts do, and has settled
* within 3 ns. modquad.stress counts the lines after the initial solution.
* With tpd set, PD rises there with IREF falling, and the run goes on for
* 6 ns while the footer opens under the still ringing tanks.
.param SWSOA=1
.param code=7 vtune_frac=0 dvi=0.1 dvq=0.1 ten=0.1n en0=1 qlead=0 cseed=0.55p tpd=1
.include fixture.spice
.csparam supply={vdd}
.csparam tpd={tpd}
.csparam tstop={tpd < 1 ? tpd + 6n : 5n}

.save v(ip) v(in) v(qp) v(qn) v(vtune) v(xdut.xcore.xvar_i_gate_p) v(xdut.xcore.xbank_i_bit2_p)
.save v(xdut.vtail) v(xdut.awake)
.save v(xdut.xcore.xcore_i_x1) v(xdut.xcore.xcore_i_x2) v(xdut.xcore.xcore_i_gp) v(xdut.xcore.xcore_i_gn)
.save v(xdut.xcore.xcore_i_tail) v(xdut.xcore.xcore_i_foot)
.save v(xdut.xcore.xcore_q_x1) v(xdut.xcore.xcore_q_x2) v(xdut.xcore.xcore_q_gp) v(xdut.xcore.xcore_q_gn)
.save v(xdut.xcore.xcore_q_tail) v(xdut.xcore.xcore_q_foot)
.control
alter @vpd[pulse] = [ 0 $&supply $&tpd 100p 100p 1 2 ]
alter @iref[pulse] = [ 100u 0 $&tpd 100p 100p 1 2 ]
tran 2p $&tstop
meas tran crest_ip max v(ip) from=3n to=$&tstop
meas tran crest_qp max v(qp) from=3n to=$&tstop
meas tran trough_ip min v(ip) from=3n to=$&tstop
let crest_v = crest_ip
if crest_qp gt crest_ip
  let crest_v = crest_qp
end
let trough_v = trough_ip
echo "crest_v = $&crest_v"
echo "trough_v = $&trough_v"

* varactor gate and bit 2 plate, the oxide margins
meas tran gate_crest max v(xdut.xcore.xvar_i_gate_p) from=3n to=$&tstop
meas tran tune_level avg v(vtune) from=3n to=$&tstop
meas tran plate_crest_v max v(xdut.xcore.xbank_i_bit2_p) from=3n to=$&tstop
meas tran plate_trough_v min v(xdut.xcore.xbank_i_bit2_p) from=3n to=$&tstop
let varactor_vgs_v = gate_crest - tune_level
echo "varactor_vgs_v = $&varactor_vgs_v"

* ---------------------------------------------------------------- core device peaks
* Largest |Vgs|, |Vgd| and |Vds| of each device kind over both cores, so
* that the margin to the kit's 1.6 V shows and not only its loss. In core I
* MC1 runs from IP to X1 under QN and MC2 from IN to X2 under QP; core Q has
* QP, QN under IP, IN.
let window = time ge 3n
let mc_vgs_v = max(vecmax(abs(v(qn) - v(xdut.xcore.xcore_i_x1)) * window), vecmax(abs(v(qp) - v(xdut.xcore.xcore_i_x2)) * window))
let mc_vgs_v = max(mc_vgs_v, max(vecmax(abs(v(ip) - v(xdut.xcore.xcore_q_x1)) * window), vecmax(abs(v(in) - v(xdut.xcore.xcore_q_x2)) * window)))
let mc_vgd_v = max(vecmax(abs(v(qn) - v(ip)) * window), vecmax(abs(v(qp) - v(in)) * window))
let mc_vgd_v = max(mc_vgd_v, max(vecmax(abs(v(ip) - v(qp)) * window), vecmax(abs(v(in) - v(qn)) * window)))
let mc_vds_v = max(vecmax(abs(v(ip) - v(xdut.xcore.xcore_i_x1)) * window), vecmax(abs(v(in) - v(xdut.xcore.xcore_i_x2)) * window))
let mc_vds_v = max(mc_vds_v, max(vecmax(abs(v(qp) - v(xdut.xcore.xcore_q_x1)) * window), vecmax(abs(v(qn) - v(xdut.xcore.xcore_q_x2)) * window)))
let ms_vgs_v = 0
let ms_vgd_v = 0
let ms_vds_v = 0
let tail_vgs_v = 0
let tail_vgd_v = 0
let tail_vds_v = 0
let foot_vgd_v = 0
let foot_vds_v = 0
foreach core xcore_i xcore_q
  let ms_vgs_v = max(ms_vgs_v, max(vecmax(abs(v(xdut.xcore.{$core}_gp) - v(xdut.xcore.{$core}_tail)) * window), vecmax(abs(v(xdut.xcore.{$core}_gn) - v(xdut.xcore.{$core}_tail)) * window)))
  let ms_vgd_v = max(ms_vgd_v, max(vecmax(abs(v(xdut.xcore.{$core}_gp) - v(xdut.xcore.{$core}_x1)) * window), vecmax(abs(v(xdut.xcore.{$core}_gn) - v(xdut.xcore.{$core}_x2)) * window)))
  let ms_vds_v = max(ms_vds_v, max(vecmax(abs(v(xdut.xcore.{$core}_x1) - v(xdut.xcore.{$core}_tail)) * window), vecmax(abs(v(xdut.xcore.{$core}_x2) - v(xdut.xcore.{$core}_tail)) * window)))
  let tail_vgs_v = max(tail_vgs_v, vecmax(abs(v(xdut.vtail) - v(xdut.xcore.{$core}_foot)) * window))
  let tail_vgd_v = max(tail_vgd_v, vecmax(abs(v(xdut.vtail) - v(xdut.xcore.{$core}_tail)) * window))
  let tail_vds_v = max(tail_vds_v, vecmax(abs(v(xdut.xcore.{$core}_tail) - v(xdut.xcore.{$core}_foot)) * window))
  let foot_vgd_v = max(foot_vgd_v, vecmax(abs(v(xdut.awake) - v(xdut.xcore.{$core}_foot)) * window))
  let foot_vds_v = max(foot_vds_v, vecmax(abs(v(xdut.xcore.{$core}_foot)) * window))
end
let foot_vgs_v = vecmax(abs(v(xdut.awake)) * window)
let core_vgs_v = max(max(mc_vgs_v, ms_vgs_v), max(tail_vgs_v, foot_vgs_v))
let core_vgd_v = max(max(mc_vgd_v, ms_vgd_v), max(tail_vgd_v, foot_vgd_v))
let core_vds_v = max(max(mc_vds_v, ms_vds_v), max(tail_vds_v, foot_vds_v))
echo "mc_vgs_v = $&mc_vgs_v"
echo "mc_vgd_v = $&mc_vgd_v"
echo "mc_vds_v = $&mc_vds_v"
echo "ms_vgs_v = $&ms_vgs_v"
echo "ms_vgd_v = $&ms_vgd_v"
echo "ms_vds_v = $&ms_vds_v"
echo "tail_vds_v = $&tail_vds_v"
echo "foot_vgd_v = $&foot_vgd_v"
echo "foot_vds_v = $&foot_vds_v"
echo "core_vgs_v = $&core_vgs_v"
echo "core_vgd_v = $&core_vgd_v"
echo "core_vds_v = $&core_vds_v"
let core_peak_v = max(max(core_vgs_v, core_vgd_v), core_vds_v)
echo "core_peak_v = $&core_peak_v"
.endc
.end
