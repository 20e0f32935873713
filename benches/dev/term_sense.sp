term_sense resistance against code and the code that matches the precision resistor
.include header.spice
.include stdcells.spice
.include $ROOT/analog/bias.sp
.include $ROOT/analog/term.sp
.include $ROOT/analog/pad_esd.sp
.include $ROOT/analog/term_sense.sp
.include $ROOT/analog/det_mux.sp
.include $ROOT/analog/strongarm.sp

.param swapstep=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from the reference current
iref vdd iref 100u
xbias iref vbn vdd vss bias

* replica code and swap from kit buffers
vcode6 code6 vss 0
vcode5 code5 vss 0
vcode4 code4 vss 0
vcode3 code3 vss 0
vcode2 code2 vss 0
vcode1 code1 vss 0
vcode0 code0 vss 0
xbuf6 rterm6 code6 vdd vss sg13g2_buf_1
xbuf5 rterm5 code5 vdd vss sg13g2_buf_1
xbuf4 rterm4 code4 vdd vss sg13g2_buf_1
xbuf3 rterm3 code3 vdd vss sg13g2_buf_1
xbuf2 rterm2 code2 vdd vss sg13g2_buf_1
xbuf1 rterm1 code1 vdd vss sg13g2_buf_1
xbuf0 rterm0 code0 vdd vss sg13g2_buf_1
vswapsrc swapsrc vss pulse(0 {vdd*swapstep} 3n 50p 50p 100n 200n)
xbswap swap swapsrc vdd vss sg13g2_buf_1

* precision resistor on the board, bond wire, pad and 2 ohm of route to the block
vboard board vss {vdd}
rprec_board board prec_meter 400
vprec_meter prec_meter prec_lead 0
lbond prec_lead prec_wire 1n
rbond prec_wire pad 0.2
xpad pad vdd vss pad_esd
rroute pad rprec 2

xdut rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0 swap rprec sp sn vbn vdd vss term_sense

* mux on term_sense and the comparator at 125 MHz
vdsp dsp vss {vdd - 0.25}
vdsn dsn vss {vdd - 0.25}
vselsrc selsrc vss 0
xbsel sel selsrc vdd vss sg13g2_buf_1
xmux sel swap dsp dsn sp sn inp inn vdd vss det_mux
vclksrc clksrc vss pulse(0 {vdd} 6n 50p 50p 3.95n 8n)
xbclk clk clksrc vdd vss sg13g2_buf_2
xsa inp inn clk q qb vdd vss strongarm
xlq qload q vdd vss sg13g2_inv_1
xlqb qbload qb vdd vss sg13g2_inv_1

* driver termination at the same drop, for the code map
vterm5 term5 vss 0
vterm4 term4 vss 0
vterm3 term3 vss 0
vterm2 term2 vss 0
vterm1 term1 vss 0
vterm0 term0 vss 0
xterm term5 term4 term3 term2 term1 term0 padp padn vdd vss term
ipadp padp vss 4m
ipadn padn vss 4m
.csparam supply={vdd}

.control
set noaskquit
setplot const
let rcode = vector(128)
let dsense = vector(128)
let drop_rep = vector(128)
let drop_prec = vector(128)
let sink_margin = vector(128)
let rdriver = vector(64)

* replica sweep
let code = 0
while code < 128
  alter vcode6 dc = supply*(floor(code/64) - 2*floor(code/128))
  alter vcode5 dc = supply*(floor(code/32) - 2*floor(code/64))
  alter vcode4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vcode3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vcode2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vcode1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vcode0 dc = supply*(code - 2*floor(code/2))
  op
  let current = i(vprec_meter)
  let rcode[code] = (v(vdd) - v(xdut.replica))/current
  let dsense[code] = 1000*(v(sp) - v(sn))
  let drop_rep[code] = 1000*(v(vdd) - v(xdut.replica))
  let drop_prec[code] = 1000*(v(board) - v(rprec))
  let sink_margin[code] = 1000*min(@n.xdut.xsinka.nsg13_lv_nmos[vsat], @n.xdut.xsinkb.nsg13_lv_nmos[vsat])
  destroy
  let code = code + 1
end

* driver sweep at 4 mA a pad
let code = 0
while code < 64
  alter vterm5 dc = supply*(floor(code/32) - 2*floor(code/64))
  alter vterm4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vterm3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vterm2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vterm1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vterm0 dc = supply*(code - 2*floor(code/2))
  op
  let rdriver[code] = (v(vdd) - v(padp))/4m
  destroy
  let code = code + 1
end

* first replica code whose node sits above the precision node, where the comparator flips, and the driver's 50 ohm code
let code_match = -1
let monotonic = 1
let step_max_pct = 0
let code = 0
while code < 128
  if code_match < 0
    if dsense[code] > 0
      let code_match = code
    end
  end
  if code < 127
    let step_now = 100*(rcode[code] - rcode[code + 1])/rcode[code]
    if step_now > step_max_pct
      let step_max_pct = step_now
    end
    if step_now <= 0
      let monotonic = 0
    end
  end
  let code = code + 1
end
let driver_50 = 0
let error_best = 1e9
let map_error_pct = 0
let code = 0
while code < 64
  if abs(rdriver[code] - 50) < error_best
    let error_best = abs(rdriver[code] - 50)
    let driver_50 = code
  end
  let error_now = 100*abs(rcode[code + 32]/8 - rdriver[code])/rdriver[code]
  if error_now > map_error_pct
    let map_error_pct = error_now
  end
  let code = code + 1
end

let replica_400 = 0
let error_best = 1e9
let code = 0
while code < 128
  if abs(rcode[code] - 400) < error_best
    let error_best = abs(rcode[code] - 400)
    let replica_400 = code
  end
  let code = code + 1
end

let r_code0 = rcode[0]
let r_code32 = rcode[32]
let r_code64 = rcode[64]
let r_code127 = rcode[127]
let r_match = rcode[code_match]
let spare_low = code_match
let spare_high = 127 - code_match
let driver_from_replica = replica_400 - 32
let code_offset = driver_from_replica - driver_50
let drop_rep_mv = drop_rep[code_match]
let drop_prec_mv = drop_prec[code_match]
let sense_step_mv = dsense[code_match] - dsense[code_match - 1]
let sink_margin_mv = sink_margin[code_match]
echo "r_code0 = $&r_code0"
echo "r_code32 = $&r_code32"
echo "r_code64 = $&r_code64"
echo "r_code127 = $&r_code127"
echo "monotonic = $&monotonic"
echo "step_max_pct = $&step_max_pct"
echo "code_match = $&code_match"
echo "r_match = $&r_match"
echo "spare_low = $&spare_low"
echo "spare_high = $&spare_high"
echo "replica_400 = $&replica_400"
echo "driver_50 = $&driver_50"
echo "driver_from_replica = $&driver_from_replica"
echo "code_offset = $&code_offset"
echo "map_error_pct = $&map_error_pct"
echo "drop_rep_mv = $&drop_rep_mv"
echo "drop_prec_mv = $&drop_prec_mv"
echo "sense_step_mv = $&sense_step_mv"
echo "sink_margin_mv = $&sink_margin_mv"

* swap at 3 ns, 8 codes below the match, settling of the sense pair into the comparator
alterparam swapstep=1
reset
let code = code_match - 8
alter vcode6 dc = supply*(floor(code/64) - 2*floor(code/128))
alter vcode5 dc = supply*(floor(code/32) - 2*floor(code/64))
alter vcode4 dc = supply*(floor(code/16) - 2*floor(code/32))
alter vcode3 dc = supply*(floor(code/8) - 2*floor(code/16))
alter vcode2 dc = supply*(floor(code/4) - 2*floor(code/8))
alter vcode1 dc = supply*(floor(code/2) - 2*floor(code/4))
alter vcode0 dc = supply*(code - 2*floor(code/2))
tran 5p 14n
let vd = v(inp) - v(inn)
meas tran vd_final avg vd from=5.5n to=5.9n
meas tran vd_swap_start find vd at=2.9n
let band = abs(vd_final - vd_swap_start)*0.02 + 0.25m
let settle_error = abs(vd - vd_final)
meas tran t_settle when settle_error=$&band fall=last from=3n to=5.9n
let swap_settle_ps = 1e12*(t_settle - 3e-9)
let swap_step_mv = 1000*(vd_final - vd_swap_start)
echo "swap_step_mv = $&swap_step_mv"
echo "swap_settle_ps = $&swap_settle_ps"
meas tran sn_min min v(sn) from=6n to=10n
meas tran sn_avg avg v(sn) from=5.5n to=5.9n
let kick_sense_mv = 1000*(sn_avg - sn_min)
echo "kick_sense_mv = $&kick_sense_mv"
rusage time
.endc
.end
