strongarm offset, common-mode range and decision time through the mux
.include header.spice
.include stdcells.spice
.include $ROOT/analog/dcc_sense.sp
.include $ROOT/analog/det_mux.sp
.include $ROOT/analog/strongarm.sp

.param cm={vdd - 0.2} vin=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* sense levels behind clk_last's 278 ohm loads and dcc_sense
vckp ckpsrc vss {cm + vin/2}
vckn cknsrc vss {cm - vin/2}
rckp ckpsrc ckp 278
rckn cknsrc ckn 278
xsense ckp ckn sp sn vss dcc_sense

* term_sense stand-in on the idle mux inputs
vtsp tsp vss {cm}
vtsn tsn vss {cm}

* controls from kit cells
vselsrc selsrc vss {vdd}
vswapsrc swapsrc vss 0
xbsel sel selsrc vdd vss sg13g2_buf_1
xbswap swap swapsrc vdd vss sg13g2_buf_1
xmux sel swap sp sn tsp tsn inp inn vdd vss det_mux

* comparator clock from a kit buffer, evaluation from 2 ns, decisions read just before it falls at 6 ns
vclksrc clksrc vss pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
xbclk clk clksrc vdd vss sg13g2_buf_2
xdut inp inn clk q qb vdd vss strongarm

* logic input loads
xlq qload q vdd vss sg13g2_inv_1
xlqb qbload qb vdd vss sg13g2_inv_1
.csparam supply={vdd}

.control
set noaskquit
setplot const
let half = supply/2
let level = supply - 0.2
let qsave = vector(2)

* offset by bisection 0.2 V below vdd, where the termination sense nodes sit, one fresh decision a step, for both swap settings
* With swap high a decision of q high means sn above sp, so the bisection flips its sense.
let offset = vector(2)
let polarity = 0
while polarity < 2
  alter vswapsrc dc = polarity*supply
  let low = -0.03
  let high = 0.03
  let step = 0
  while step < 14
    let mid = (low + high)/2
    alter vckp dc = level + mid/2
    alter vckn dc = level - mid/2
    tran 10p 5.9n
    let qsave[0] = v(q)[length(v(q)) - 1]
    destroy
    let above = 0
    if qsave[0] > half
      let above = 1
    end
    if polarity > 0
      let above = 1 - above
    end
    if above > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let offset[polarity] = 1000*(low + high)/2
  let polarity = polarity + 1
end
alter vswapsrc dc = 0
let offset_swap0_mv = offset[0]
let offset_swap1_mv = offset[1]
let offset_comparator_mv = (offset[0] - offset[1])/2
let offset_residual_mv = (offset[0] + offset[1])/2
echo "offset_swap0_mv = $&offset_swap0_mv"
echo "offset_swap1_mv = $&offset_swap1_mv"
echo "offset_comparator_mv = $&offset_comparator_mv"
echo "offset_residual_mv = $&offset_residual_mv"

if $?mismatch_only
  quit
end

* decisions at +-1 mV over the common-mode range
let cm_wrong = 0
let cm_low_ok = 0
let cm_high_ok = 0
let cmv = 0.70
while cmv < supply - 0.0499
  let sign = -1
  let right = 1
  while sign < 2
    alter vckp dc = cmv + sign*0.0005
    alter vckn dc = cmv - sign*0.0005
    alter vtsp dc = cmv
    alter vtsn dc = cmv
    tran 10p 5.9n
    let qsave[0] = v(q)[length(v(q)) - 1]
    let qsave[1] = v(qb)[length(v(qb)) - 1]
    destroy
    if sign > 0
      if qsave[0] < half
        let right = 0
      end
      if qsave[1] > half
        let right = 0
      end
    else
      if qsave[0] > half
        let right = 0
      end
      if qsave[1] < half
        let right = 0
      end
    end
    let sign = sign + 2
  end
  let cm_mv = 1000*cmv
  echo "cm_$&cm_mv = $&right"
  if right > 0
    if cm_low_ok = 0
      let cm_low_ok = cmv
    end
    let cm_high_ok = cmv
  end
  if cmv > 0.7499
    if cmv < supply - 0.0999
      if right < 1
        let cm_wrong = cm_wrong + 1
      end
    end
  end
  let cmv = cmv + 0.05
end
echo "cm_low_right = $&cm_low_ok"
echo "cm_high_right = $&cm_high_ok"
echo "cm_wrong_in_range = $&cm_wrong"

* decision time at 1 mV, 0.2 V below vdd, from the clock's half level to the latch output's
* The set-reset latch may rest in either state after the operating point, so the latch outputs are timed instead of q.
alter vckp dc = level + 0.0005
alter vckn dc = level - 0.0005
alter vtsp dc = level
alter vtsn dc = level
tran 2p 5n
let decided = v(xdut.outa) + v(xdut.outb)
meas tran t_q when decided=$&half rise=1
meas tran t_clk when v(clk)=$&half rise=1
let decision_ps = 1e12*(t_q - t_clk)
echo "decision_ps = $&decision_ps"
meas tran inp_min min v(inp) from=2n to=5.9n
meas tran sp_min min v(sp) from=2n to=5.9n
let kick_input_mv = 1000*(level - inp_min)
let kick_sense_mv = 1000*(level - sp_min)
echo "kick_input_mv = $&kick_input_mv"
echo "kick_sense_mv = $&kick_sense_mv"
rusage time
.endc
.end
