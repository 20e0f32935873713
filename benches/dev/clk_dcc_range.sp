clk_dcc code sweep at the clk_dcc output and at the selector clock pins
.include header.spice
.include stdcells.spice
.include cells.spice
.include $ROOT/benches/dev/clk_chain_bench.sp

.option reltol=1e-4
.control
set wr_singlescale
let codes = vector(12)
let duty_dcc_at = vector(12)
let duty_sel_at = vector(12)
let cm_dcc_at = vector(12)
let cm_sel_at = vector(12)
let k = 0
foreach code_now -128 -127 -65 -64 -63 -1 0 1 63 64 126 127
  let codes[k] = $code_now
  alterparam code=$code_now
  reset
  tran 0.5p 7n 0 2p
  let vd_dcc = v(dccp) - v(dccn)
  meas tran dcc_r1 when vd_dcc=0 rise=1 td=4n
  meas tran dcc_f1 when vd_dcc=0 fall=1 td=$&dcc_r1
  meas tran dcc_r2 when vd_dcc=0 rise=1 td=$&dcc_f1
  meas tran dcc_f2 when vd_dcc=0 fall=1 td=$&dcc_r2
  meas tran dcc_r3 when vd_dcc=0 rise=1 td=$&dcc_f2
  let vd_sel = v(lastp) - v(lastn)
  meas tran sel_r1 when vd_sel=0 rise=1 td=4n
  meas tran sel_f1 when vd_sel=0 fall=1 td=$&sel_r1
  meas tran sel_r2 when vd_sel=0 rise=1 td=$&sel_f1
  meas tran sel_f2 when vd_sel=0 fall=1 td=$&sel_r2
  meas tran sel_r3 when vd_sel=0 rise=1 td=$&sel_f2
  meas tran cm_dcc_p avg v(dccp) from=$&dcc_r1 to=$&dcc_r3
  meas tran cm_dcc_n avg v(dccn) from=$&dcc_r1 to=$&dcc_r3
  meas tran cm_sel_p avg v(lastp) from=$&sel_r1 to=$&sel_r3
  meas tran cm_sel_n avg v(lastn) from=$&sel_r1 to=$&sel_r3
  let duty_dcc_at[k] = (dcc_f1 - dcc_r1 + dcc_f2 - dcc_r2) / (dcc_r3 - dcc_r1)
  let duty_sel_at[k] = (sel_f1 - sel_r1 + sel_f2 - sel_r2) / (sel_r3 - sel_r1)
  let cm_dcc_at[k] = (cm_dcc_p + cm_dcc_n) / 2
  let cm_sel_at[k] = (cm_sel_p + cm_sel_n) / 2
  let d1 = duty_dcc_at[k]
  let d2 = duty_sel_at[k]
  echo "duty_at_code$code_now = $&d1 $&d2"
  let k = k + 1
end

* figures over the period of 1 ns
let range_dcc_lo_ps = 1000 * (duty_dcc_at[0] - duty_dcc_at[6])
let range_dcc_hi_ps = 1000 * (duty_dcc_at[11] - duty_dcc_at[6])
let range_sel_lo_ps = 1000 * (duty_sel_at[0] - duty_sel_at[6])
let range_sel_hi_ps = 1000 * (duty_sel_at[11] - duty_sel_at[6])
echo "dcc_range_low_ps = $&range_dcc_lo_ps"
echo "dcc_range_high_ps = $&range_dcc_hi_ps"
echo "sel_range_low_ps = $&range_sel_lo_ps"
echo "sel_range_high_ps = $&range_sel_hi_ps"
let gain_dcc = 1000 * (duty_dcc_at[11] - duty_dcc_at[0]) / 255
let gain_sel = 1000 * (duty_sel_at[11] - duty_sel_at[0]) / 255
echo "dcc_gain_ps_per_code = $&gain_dcc"
echo "sel_gain_ps_per_code = $&gain_sel"

* single steps at the carries, and the largest
let steps_sel = vector(6)
let steps_dcc = vector(6)
let j = 0
foreach pair 0 3 5 6 8 10
  let steps_sel[j] = 1000 * (duty_sel_at[$pair + 1] - duty_sel_at[$pair]) / (codes[$pair + 1] - codes[$pair])
  let steps_dcc[j] = 1000 * (duty_dcc_at[$pair + 1] - duty_dcc_at[$pair]) / (codes[$pair + 1] - codes[$pair])
  let s1 = steps_dcc[j]
  let s2 = steps_sel[j]
  let c1 = codes[$pair]
  echo "step_from_code$&c1 = $&s1 $&s2"
  let j = j + 1
end
let step_max_sel = vecmax(abs(steps_sel))
let step_min_sel = vecmin(abs(steps_sel))
let step_max_dcc = vecmax(abs(steps_dcc))
echo "sel_step_max_ps = $&step_max_sel"
echo "sel_step_min_ps = $&step_min_sel"
echo "dcc_step_max_ps = $&step_max_dcc"

* linearity against the end-point line, in steps
let line_sel = duty_sel_at[0] + (duty_sel_at[11] - duty_sel_at[0]) * (codes + 128) / 255
let inl_sel = vecmax(abs(duty_sel_at - line_sel)) / ((duty_sel_at[11] - duty_sel_at[0]) / 255)
let line_dcc = duty_dcc_at[0] + (duty_dcc_at[11] - duty_dcc_at[0]) * (codes + 128) / 255
let inl_dcc = vecmax(abs(duty_dcc_at - line_dcc)) / ((duty_dcc_at[11] - duty_dcc_at[0]) / 255)
echo "sel_inl_steps = $&inl_sel"
echo "dcc_inl_steps = $&inl_dcc"

* output common mode against code
let cm_dcc_shift_mv = 1000 * (vecmax(cm_dcc_at) - vecmin(cm_dcc_at))
let cm_sel_shift_mv = 1000 * (vecmax(cm_sel_at) - vecmin(cm_sel_at))
echo "dcc_cm_shift_mv = $&cm_dcc_shift_mv"
echo "sel_cm_shift_mv = $&cm_sel_shift_mv"
.endc
.end
