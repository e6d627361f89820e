modquad wake: bias lines from PD low to their bands
* ----------------------------------------------------------------------------
* wake.sp
* Self-timed wake of every frequency-setting line
* ----------------------------------------------------------------------------
* The tank ports are held at VDD, so the cores cannot oscillate and the whole
* run takes a coarse step. The tails, MS gate networks and varactors load their
* lines as in the IP. PD falls at 1 us, with IREF stepping from 0 to 100 uA.
* The settled value of each node is its mean over the last 10 us of a 120 us
* continuation of the same run, and a node is in band from the last sample
* outside it. EN low first, then EN high. The varactor gates are probed by the
* names of the extracted core.
.param code=4 vtune_frac=0.5 twake=1u
.csparam twake={twake}
.csparam supply={vdd}

.include ../spice/lo_port.spice
.include ../spice/qvco.spice

* ---------------------------------------------------------------- device and loads
XDUT     VDD 0 PD EN IREF B2 B1 B0 VTUNE LOIP LOIN LOQP LOQN VDD VDD VDD VDD    qvco
XLO_I    LOIP LOIN VDDM 0                                                       lo_port
XLO_Q    LOQP LOQN VDDM 0                                                       lo_port

* ---------------------------------------------------------------- supplies
VDD      VDD   0  {vdd}
VDDM     VDDM  0  {vdd}

* ---------------------------------------------------------------- power-down and reference, 1 kOhm and 100 ps edges
VPD      PD_SRC 0 pulse({vdd} 0 {twake} 100p 100p 1 2)
RPD      PD_SRC PD 1k
IREF     0 IREF pulse(0 100u {twake} 100p 100p 1 2)
RREF     IREF 0 1meg

* ---------------------------------------------------------------- enable, bank code and tuning voltage
VEN      EN_SRC 0 0
REN      EN_SRC EN 1k
VB2      B2_SRC 0 {vdd*floor(code/4)}
VB1      B1_SRC 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB0      B0_SRC 0 {vdd*(code-2*floor(code/2))}
RB2      B2_SRC B2 1k
RB1      B1_SRC B1 1k
RB0      B0_SRC B0 1k
VVT      VT_SRC 0 {vtune_frac*vdd}
RVT      VT_SRC VTUNE 1k

.control
save v(pd) v(xdut.vtail) v(xdut.xbias.drive) v(xdut.vbsw) v(xdut.vplate) v(xdut.xbias.fast)
save v(xdut.xcore.xvar_i_gate_p) v(xdut.xcore.xvar_i_gate_n) v(xdut.xcore.xvar_q_gate_p) v(xdut.xcore.xvar_q_gate_n)
let half = supply / 2

foreach level 0 1
  set state = low
  if $level = 1
    set state = high
    alter @ven[dc] = $&supply
  end
  tran 20n 120u 0 20n

* ---------------------------------------------------------------- PD edge and fast-path time
  meas tran t_edge when v(pd)=$&half fall=1
  meas tran t_fast when v(xdut.xbias.fast)=$&half fall=1
  let fast_us = 1e6 * (t_fast - t_edge)

* ---------------------------------------------------------------- settled values, last 10 us
  let settle_from = 110u
  meas tran vtail_end avg v(xdut.vtail) from=$&settle_from to=120u
  meas tran drive_end avg v(xdut.xbias.drive) from=$&settle_from to=120u
  meas tran vbsw_end avg v(xdut.vbsw) from=$&settle_from to=120u
  meas tran vplate_end avg v(xdut.vplate) from=$&settle_from to=120u
  meas tran gip_end avg v(xdut.xcore.xvar_i_gate_p) from=$&settle_from to=120u
  meas tran gin_end avg v(xdut.xcore.xvar_i_gate_n) from=$&settle_from to=120u
  meas tran gqp_end avg v(xdut.xcore.xvar_q_gate_p) from=$&settle_from to=120u
  meas tran gqn_end avg v(xdut.xcore.xvar_q_gate_n) from=$&settle_from to=120u

* ---------------------------------------------------------------- last sample outside each band
  let late = time - t_edge
  let vtail_us = 1e6 * vecmax(late * (abs(v(xdut.vtail) - vtail_end) gt 0.5m))
  let vplate_us = 1e6 * vecmax(late * (abs(v(xdut.vplate) - vplate_end) gt 2m))
  let gate_ip = vecmax(late * (abs(v(xdut.xcore.xvar_i_gate_p) - gip_end) gt 2m))
  let gate_in = vecmax(late * (abs(v(xdut.xcore.xvar_i_gate_n) - gin_end) gt 2m))
  let gate_qp = vecmax(late * (abs(v(xdut.xcore.xvar_q_gate_p) - gqp_end) gt 2m))
  let gate_qn = vecmax(late * (abs(v(xdut.xcore.xvar_q_gate_n) - gqn_end) gt 2m))
  let gate_i = (gate_ip + gate_in + abs(gate_ip - gate_in)) / 2
  let gate_q = (gate_qp + gate_qn + abs(gate_qp - gate_qn)) / 2
  let gate_us = 1e6 * (gate_i + gate_q + abs(gate_i - gate_q)) / 2
  if $level = 0
    let switch_us = 1e6 * vecmax(late * (abs(v(xdut.xbias.drive) - drive_end) gt 2m))
    let line_error_mv = 1000 * vecmax(abs(v(xdut.xbias.drive) - drive_end) * (late ge 10u))
  else
    let switch_us = 1e6 * vecmax(late * (abs(v(xdut.vbsw) - vbsw_end) gt 2m))
    let line_error_mv = 1000 * vecmax(abs(v(xdut.vbsw) - vbsw_end) * (late ge 10u))
  end
  let vtail_error_mv = 1000 * vecmax(abs(v(xdut.vtail) - vtail_end) * (late ge 10u))

  echo "fast_en_{$state}_us = $&fast_us"
  echo "vtail_en_{$state}_us = $&vtail_us"
  echo "switch_en_{$state}_us = $&switch_us"
  echo "gate_en_{$state}_us = $&gate_us"
  echo "vplate_en_{$state}_us = $&vplate_us"
  echo "vtail_error_en_{$state}_mv = $&vtail_error_mv"
  echo "switch_error_en_{$state}_mv = $&line_error_mv"

* ---------------------------------------------------------------- last node of this run
  let first = (vtail_us + switch_us + abs(vtail_us - switch_us)) / 2
  let second = (gate_us + vplate_us + abs(gate_us - vplate_us)) / 2
  let level_us = (first + second + abs(first - second)) / 2
  set wake_{$state} = $&level_us
  destroy all
end

* ---------------------------------------------------------------- worst of EN low and EN high
let wake_us = $wake_low
if $wake_high gt $wake_low
  let wake_us = $wake_high
end
echo "wake_us = $&wake_us"
.endc
.end
