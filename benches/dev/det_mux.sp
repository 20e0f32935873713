det_mux charge injection on the sense nodes and settling into the comparator
.include header.spice
.include stdcells.spice
.include $ROOT/analog/dcc_sense.sp
.include $ROOT/analog/det_mux.sp
.include $ROOT/analog/strongarm.sp

.param dccdiff=0 termdiff=10m termdrop=0.2

vsup vdd 0 {vdd}
vgnd vss 0 0

* dcc_sense behind clk_last's 250 ohm outputs, held at a duty level
vckp ckpsrc vss {vdd - 0.25 + dccdiff/2}
vckn cknsrc vss {vdd - 0.25 - dccdiff/2}
rckp ckpsrc ckp 250
rckn cknsrc ckn 250
xsense ckp ckn dsp dsn vss dcc_sense

* term_sense taps, 1 kohm behind the 400 ohm legs
vtermp termp vss {vdd - termdrop + termdiff/2}
vtermn termn vss {vdd - termdrop - termdiff/2}
rtermp termp tsp 1.4k
rtermn termn tsn 1.4k
ctermp tsp vss 15f
ctermn tsn vss 15f

* sel to dcc_sense at 10 ns, swap at 30 ns and back at 50 ns, from kit buffers
vselsrc selsrc vss pulse(0 {vdd} 10n 50p 50p 100n 200n)
vswapsrc swapsrc vss pulse(0 {vdd} 30n 50p 50p 20n 200n)
xbsel sel selsrc vdd vss sg13g2_buf_1
xbswap swap swapsrc vdd vss sg13g2_buf_1
xdut sel swap dsp dsn tsp tsn inp inn vdd vss det_mux

* comparator held in precharge, then clocked from 70 ns
vclksrc clksrc vss pulse(0 {vdd} 70n 50p 50p 3.95n 8n)
xbclk clk clksrc vdd vss sg13g2_buf_2
xsa inp inn clk q qb vdd vss strongarm
xlq qload q vdd vss sg13g2_inv_1
xlqb qbload qb vdd vss sg13g2_inv_1
.csparam termdiff={termdiff}

.control
set noaskquit

* injection with no signal on dcc_sense, read 0.3 ns after each edge
tran 5p 90n
let dm = (v(dsp) + v(dsn))/2
let dd = v(dsp) - v(dsn)
meas tran t_sel when v(sel)=0.6 rise=1
meas tran t_swap1 when v(swap)=0.6 rise=1
meas tran t_swap2 when v(swap)=0.6 fall=1
let index = 0
let injection_cm = vector(3)
let injection_diff = vector(3)
while index < 3
  if index = 0
    let tedge = t_sel
  end
  if index = 1
    let tedge = t_swap1
  end
  if index = 2
    let tedge = t_swap2
  end
  let tbefore = tedge - 0.2e-9
  let tafter = tedge + 0.3e-9
  meas tran cm_before find dm at=$&tbefore
  meas tran cm_after find dm at=$&tafter
  meas tran diff_before find dd at=$&tbefore
  meas tran diff_after find dd at=$&tafter
  let injection_cm[index] = 1000*(cm_after - cm_before)
  let injection_diff[index] = 1000*(diff_after - diff_before)
  let index = index + 1
end
let inj_sel_cm_mv = injection_cm[0]
let inj_sel_diff_mv = injection_diff[0]
let inj_swap_cm_mv = injection_cm[1]
let inj_swap_diff_mv = injection_diff[1]
let inj_swapback_cm_mv = injection_cm[2]
let inj_swapback_diff_mv = injection_diff[2]
echo "inj_sel_cm_mv = $&inj_sel_cm_mv"
echo "inj_sel_diff_mv = $&inj_sel_diff_mv"
echo "inj_swap_cm_mv = $&inj_swap_cm_mv"
echo "inj_swap_diff_mv = $&inj_swap_diff_mv"
echo "inj_swapback_cm_mv = $&inj_swapback_cm_mv"
echo "inj_swapback_diff_mv = $&inj_swapback_diff_mv"

* the sense node's own step is gone before the next decision
meas tran cm_late find dm at=38n
meas tran cm_early find dm at=29.8n
let inj_swap_after_8ns_mv = 1000*(cm_late - cm_early)
echo "inj_swap_after_8ns_mv = $&inj_swap_after_8ns_mv"

destroy all

* settling into the comparator after a swap with 10 mV on dcc_sense
alterparam dccdiff=10m
reset
tran 5p 60n
let vin = v(inp) - v(inn)
meas tran vin_final find vin at=49.5n
meas tran vin_before find vin at=29.8n
let settle_band = 0.25m
let settle_error = abs(vin - vin_final)
meas tran t_settle when settle_error=$&settle_band fall=last from=30n to=49.5n
meas tran t_edge when v(swap)=0.6 rise=1
let swap_settle_ps = 1e12*(t_settle - t_edge)
let swap_step_mv = 1000*(vin_final - vin_before)
let t_next = t_edge + 8e-9
meas tran vin_next find vin at=t_next
let swap_residual_8ns_mv = 1000*abs(vin_next - vin_final)
echo "swap_step_mv = $&swap_step_mv"
echo "swap_settle_ps = $&swap_settle_ps"
echo "swap_residual_8ns_mv = $&swap_residual_8ns_mv"

* the mux alone, comparator input against the sense pair it now carries
let mux_error = abs(vin + v(dsp) - v(dsn))
meas tran t_mux when mux_error=0.1m fall=last from=30n to=49.5n
let mux_settle_ps = 1e12*(t_mux - t_edge)
echo "mux_settle_ps = $&mux_settle_ps"
destroy all

* sel alone, term_sense at the dcc_sense levels, so that no charge is shared
alterparam dccdiff=0
alterparam termdiff=0
alterparam termdrop=0.25
reset
tran 5p 12n
let dm = (v(dsp) + v(dsn))/2
let dd = v(dsp) - v(dsn)
meas tran t_sel when v(sel)=0.6 rise=1
let tbefore = t_sel - 0.2e-9
let tafter = t_sel + 0.3e-9
meas tran cm_before find dm at=$&tbefore
meas tran cm_after find dm at=$&tafter
meas tran diff_before find dd at=$&tbefore
meas tran diff_after find dd at=$&tafter
let inj_sel_alone_cm_mv = 1000*(cm_after - cm_before)
let inj_sel_alone_diff_mv = 1000*(diff_after - diff_before)
echo "inj_sel_alone_cm_mv = $&inj_sel_alone_cm_mv"
echo "inj_sel_alone_diff_mv = $&inj_sel_alone_diff_mv"
rusage time
.endc
.end
