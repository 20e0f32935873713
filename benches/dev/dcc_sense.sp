dcc_sense ripple and settling after a duty step, loaded by the mux and comparator
.include header.spice
.include stdcells.spice
.include $ROOT/analog/dcc_sense.sp
.include $ROOT/analog/det_mux.sp
.include $ROOT/analog/strongarm.sp

.param swing=0.5 duty0=0.5 dstep=0.05 tstep=40n cperiod=8n
.param low={vdd - swing} rise=40p

vsup vdd 0 {vdd}
vgnd vss 0 0

* clk_last outputs as 250 ohm sources (its rppd loads beside the pmos trims), 40 ps edges
* The step swaps between two pulse trains at tstep, where both start the same rising edge.
vbefp befp vss pulse({vdd} {low} {duty0*1n} {rise} {rise} {(1 - duty0)*1n - rise} 1n)
vaftp aftp vss pulse({vdd} {low} {(duty0 + dstep)*1n} {rise} {rise} {(1 - duty0 - dstep)*1n - rise} 1n)
vbefn befn vss pulse({low} {vdd} {duty0*1n} {rise} {rise} {(1 - duty0)*1n - rise} 1n)
vaftn aftn vss pulse({low} {vdd} {(duty0 + dstep)*1n} {rise} {rise} {(1 - duty0 - dstep)*1n - rise} 1n)
bckp ckpsrc vss v = time < {tstep} ? v(befp) : v(aftp)
bckn cknsrc vss v = time < {tstep} ? v(befn) : v(aftn)
rckp ckpsrc ckp 250
rckn cknsrc ckn 250
ccwp ckp vss 60f
ccwn ckn vss 60f

xdut ckp ckn sp sn vss dcc_sense
.ic v(xdut.midp)={vdd - swing*(1 - duty0)} v(xdut.midn)={vdd - swing*duty0}
.ic v(sp)={vdd - swing*(1 - duty0)} v(sn)={vdd - swing*duty0}

* mux on dcc_sense and the comparator at 125 MHz, rising 0.5 ns after a ckp rise
vtsp tsp vss {vdd - 0.2}
vtsn tsn vss {vdd - 0.2}
vselsrc selsrc vss {vdd}
vswapsrc swapsrc vss 0
xbsel sel selsrc vdd vss sg13g2_buf_1
xbswap swap swapsrc vdd vss sg13g2_buf_1
xmux sel swap sp sn tsp tsn inp inn vdd vss det_mux
vclksrc clksrc vss pulse(0 {vdd} 1.45n 50p 50p 3.95n {cperiod})
xbclk clk clksrc vdd vss sg13g2_buf_2
xsa inp inn clk q qb vdd vss strongarm
xlq qload q vdd vss sg13g2_inv_1
xlqb qbload qb vdd vss sg13g2_inv_1
.csparam supply={vdd}
.csparam gain={2*swing}
.csparam dstep={dstep}

.control
set noaskquit
setplot const
let samples = vector(12)

* duty step at 40 ns, read where the comparator reads, at its clock edges 1.45 ns after the step and every 8 ns on
tran 5p 90n 0 5p
let vd = v(sp) - v(sn)
let index = 0
while index < 12
  let edge = index + 1
  meas tran t_edge when v(clk)=0.6 rise=$&edge
  meas tran v_edge find vd at=t_edge
  let samples[index] = 1000*v_edge
  let index = index + 1
end
meas tran before avg vd from=32n to=40n
meas tran after avg vd from=82n to=90n
let read_gain = (after - before)/dstep/gain
let step_mv = 1000*(after - before)
let sample_before_mv = samples[4]
let sample_final_mv = samples[11]
let residual_9ns_mv = abs(samples[6] - samples[11])
let residual_17ns_mv = abs(samples[7] - samples[11])
let residual_25ns_mv = abs(samples[8] - samples[11])
echo "read_gain = $&read_gain"
echo "step_mv = $&step_mv"
echo "sample_before_mv = $&sample_before_mv"
echo "sample_final_mv = $&sample_final_mv"
echo "residual_9ns_mv = $&residual_9ns_mv"
echo "residual_17ns_mv = $&residual_17ns_mv"
echo "residual_25ns_mv = $&residual_25ns_mv"

* ripple over the last period, at all phases
meas tran rip_max max vd from=87n to=88n
meas tran rip_min min vd from=87n to=88n
let ripple_pp_mv = 1000*(rip_max - rip_min)
echo "ripple_pp_mv = $&ripple_pp_mv"

* common-mode dip of the sense node at a decision
meas tran sp_min min v(sp) from=81n to=89n
meas tran sp_avg avg v(sp) from=81n to=89n
let kick_sense_mv = 1000*(sp_avg - sp_min)
echo "kick_sense_mv = $&kick_sense_mv"
destroy all

* reading at 50% with the sampling phase stepped by 125 ps a decision
alterparam dstep=0
alterparam cperiod=8.125n
reset
tran 5p 90n 0 5p
let vd = v(sp) - v(sn)
let worst = 0
let index = 0
let sum = 0
while index < 8
  let edge = index + 3
  meas tran t_edge when v(clk)=0.6 rise=$&edge
  meas tran v_edge find vd at=t_edge
  let sum = sum + v_edge
  if abs(v_edge) > abs(worst)
    let worst = v_edge
  end
  let index = index + 1
end
let ripple_sample_worst_mv = 1000*worst
let ripple_sample_mean_mv = 1000*sum/8
echo "ripple_sample_worst_mv = $&ripple_sample_worst_mv"
echo "ripple_sample_mean_mv = $&ripple_sample_mean_mv"
rusage time
.endc
.end
