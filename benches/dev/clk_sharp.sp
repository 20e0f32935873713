clk_sharp in the clock path: duty at each stage, delay, edges and current
.include header.spice
.include stdcells.spice
.include cells.spice
.include $ROOT/benches/dev/clk_chain_bench.sp

.option reltol=1e-4
.control
set wr_singlescale
foreach duty_in 45 50 55
  alterparam duty=0.$duty_in
  reset
  tran 0.5p 24n 0 2p
  let vd_buf = v(bufp) - v(bufn)
  let vd_pair = v(xsharp.outn) - v(xsharp.outp)
  let vd_shared = v(xsharp.bp) - v(xsharp.bn)
  let vd_sharp = v(sharpp) - v(sharpn)
  let vd_ck1 = v(ck1) - v(ck1b)
  let vd_last = v(lastp) - v(lastn)
  foreach node vd_buf vd_pair vd_shared vd_sharp vd_ck1 vd_last
    meas tran r1 when $node=0 rise=1 td=20n
    meas tran f1 when $node=0 fall=1 td=$&r1
    meas tran r2 when $node=0 rise=1 td=$&f1
    meas tran f2 when $node=0 fall=1 td=$&r2
    meas tran r3 when $node=0 rise=1 td=$&f2
    let duty_now = (f1 - r1 + f2 - r2) / (r3 - r1)
    echo "duty_in$duty_in = $node $&duty_now"
  end
  meas tran buf_r when vd_buf=0 rise=1 td=20n
  meas tran buf_f when vd_buf=0 fall=1 td=20n
  meas tran sharp_r when vd_sharp=0 rise=1 td=$&buf_r
  meas tran sharp_f when vd_sharp=0 fall=1 td=$&buf_f
  meas tran ck1_r when vd_ck1=0 rise=1 td=$&buf_r
  meas tran last_r when vd_last=0 rise=1 td=$&buf_r
  let d_rise = 1e12 * (sharp_r - buf_r)
  let d_fall = 1e12 * (sharp_f - buf_f)
  let d_ck1 = 1e12 * (ck1_r - buf_r)
  let d_last = 1e12 * (last_r - buf_r)
  echo "delay_in$duty_in = $&d_rise $&d_fall ck1 $&d_ck1 last $&d_last"
  meas tran i_sharp avg i(vdd_sharp) from=20n to=24n
  meas tran i_buf avg i(vdd_buf) from=20n to=24n
  let sharp_ma = -1e3 * i_sharp
  let buf_ma = -1e3 * i_buf
  echo "current_in$duty_in = $&sharp_ma $&buf_ma"
  destroy all
end

* delay against clk_sharp's own supply, bench clock at 50%
foreach step -0.03 0 0.03
  alterparam duty=0.5
  alterparam sharpstep=$step
  reset
  tran 0.5p 24n 0 2p
  let vd_buf = v(bufp) - v(bufn)
  let vd_sharp = v(sharpp) - v(sharpn)
  let vd_ck1 = v(ck1) - v(ck1b)
  meas tran buf_r when vd_buf=0 rise=1 td=20n
  meas tran buf_f when vd_buf=0 fall=1 td=20n
  meas tran sharp_r when vd_sharp=0 rise=1 td=$&buf_r
  meas tran sharp_f when vd_sharp=0 fall=1 td=$&buf_f
  meas tran ck1_r when v(ck1)=0.6 rise=1 td=$&buf_r
  let d_rise = 1e12 * (sharp_r - buf_r)
  let d_fall = 1e12 * (sharp_f - buf_f)
  let d_ck1 = 1e12 * (ck1_r - buf_r)
  echo "delay_at_step$step = $&d_rise $&d_fall ck1 $&d_ck1"
  destroy all
end
.endc
.end
