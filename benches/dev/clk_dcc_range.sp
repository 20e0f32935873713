clk_dcc range spare at the selector clock pins through clk_sharp
.include header.spice
.include stdcells.spice
.include cells.spice
.include $ROOT/benches/dev/clk_chain_bench.sp

* Each case runs 20 ns and reads its last 4 ns, after the bias and clk_dcc have settled.
* The spare is the share of the period that the end code still moves the selector duty
* past 50% with the bench clock at 45% or 55%, so it holds clk_sharp's own shift too.
.option reltol=1e-4
.control
set wr_singlescale
let duty_sel = vector(5)
let duty_dcc = vector(5)
let k = 0
let duties = vector(5)
let codes = 0 * vector(5)
compose duties values 0.50 0.45 0.55 0.45 0.55
let codes[3] = 127
let codes[4] = -128
foreach case 0 1 2 3 4
  let duty_now = duties[$case]
  let code_now = codes[$case]
  alterparam duty=$&duty_now
  alterparam code=$&code_now
  reset
  tran 0.5p 20n 0 2p
  let vd_sel = v(lastp) - v(lastn)
  meas tran sel_r1 when vd_sel=0 rise=1 td=15.5n
  meas tran sel_f1 when vd_sel=0 fall=1 td=$&sel_r1
  meas tran sel_r2 when vd_sel=0 rise=1 td=$&sel_f1
  meas tran sel_f2 when vd_sel=0 fall=1 td=$&sel_r2
  meas tran sel_r3 when vd_sel=0 rise=1 td=$&sel_f2
  meas tran sel_f3 when vd_sel=0 fall=1 td=$&sel_r3
  meas tran sel_r4 when vd_sel=0 rise=1 td=$&sel_f3
  let vd_dcc = v(dccp) - v(dccn)
  meas tran dcc_r1 when vd_dcc=0 rise=1 td=15.5n
  meas tran dcc_f1 when vd_dcc=0 fall=1 td=$&dcc_r1
  meas tran dcc_r2 when vd_dcc=0 rise=1 td=$&dcc_f1
  meas tran dcc_f2 when vd_dcc=0 fall=1 td=$&dcc_r2
  meas tran dcc_r3 when vd_dcc=0 rise=1 td=$&dcc_f2
  let duty_sel[k] = (sel_f1 - sel_r1 + sel_f2 - sel_r2 + sel_f3 - sel_r3) / (sel_r4 - sel_r1)
  let duty_dcc[k] = (dcc_f1 - dcc_r1 + dcc_f2 - dcc_r2) / (dcc_r3 - dcc_r1)
  let d1 = duty_dcc[k]
  let d2 = duty_sel[k]
  echo "duty_at_bench$&duty_now code$&code_now = $&d1 $&d2"
  meas tran i_sharp avg i(vdd_sharp) from=15.5n to=19.5n
  let sharp_ma = -1e3 * i_sharp
  echo "sharp_current_ma$&duty_now code$&code_now = $&sharp_ma"
  let k = k + 1
end

* figures in percent of the period
let own_shift_pct = 100 * (duty_sel[0] - 0.5)
let need_up_pct = 100 * (0.5 - duty_sel[1])
let need_down_pct = 100 * (duty_sel[2] - 0.5)
let spare_up_pct = 100 * (duty_sel[3] - 0.5)
let spare_down_pct = 100 * (0.5 - duty_sel[4])
let spare_pct = min(spare_up_pct, spare_down_pct)
let range_up_dcc_pct = 100 * (duty_dcc[3] - duty_dcc[1])
let range_down_dcc_pct = 100 * (duty_dcc[2] - duty_dcc[4])
echo "sel_own_shift_pct = $&own_shift_pct"
echo "sel_need_up_pct = $&need_up_pct"
echo "sel_need_down_pct = $&need_down_pct"
echo "sel_spare_up_pct = $&spare_up_pct"
echo "sel_spare_down_pct = $&spare_down_pct"
echo "sel_spare_pct = $&spare_pct"
echo "dcc_range_up_pct = $&range_up_dcc_pct"
echo "dcc_range_down_pct = $&range_down_dcc_pct"
.endc
.end
