clock path from the bench clock to the selector clock pins
.include header.spice
.include stdcells.spice
.include cells.spice
.include $ROOT/benches/dev/clk_chain_bench.sp

.option reltol=1e-4
.control
set wr_singlescale

* clk_dcc output pole
alterparam acmode=1
reset
ac dec 40 1e7 1e11
let gdcc = mag(v(dccp) - v(dccn))
let gdcc0 = gdcc[0]
let gdcc3 = gdcc0 / sqrt(2)
meas ac dcc_f3db when gdcc=$&gdcc3 fall=1
let dcc_tau_ps = 1e12 / (2 * pi * dcc_f3db)
echo "dcc_dc_gain = $&gdcc0"
echo "dcc_tau_ps = $&dcc_tau_ps"
destroy all
alterparam acmode=0

* clk_dcc load margin with the tail and the whole dac on one side
* The clock is held, so the loaded side sits at its dc level, lower than it gets at 1 GHz.
alterparam code=-128
alterparam ckflip=0
reset
op
let dcc_drop = v(vdd_dcc) - v(dccp)
let dcc_load_margin = v(dccp) - v(vbp_clock) - @n.xdcc.xmlp.nsg13_lv_pmos[vth]
echo "dcc_load_drop_m128 = $&dcc_drop"
echo "dcc_load_margin_m128 = $&dcc_load_margin"
destroy all
alterparam code=127
alterparam ckflip=1
reset
op
let dcc_drop = v(vdd_dcc) - v(dccn)
let dcc_load_margin = v(dccn) - v(vbp_clock) - @n.xdcc.xmln.nsg13_lv_pmos[vth]
echo "dcc_load_drop_p127 = $&dcc_drop"
echo "dcc_load_margin_p127 = $&dcc_load_margin"
destroy all
alterparam code=0
alterparam ckflip=0

* duty transfer at code 0, and the 50% run's edges and margins
foreach duty_in 45 50 55
  alterparam duty=0.$duty_in
  reset
  save all @n.xdcc.xmt.nsg13_lv_nmos[vsat] @n.xbuf.xmt1.nsg13_lv_nmos[vsat] @n.xbuf.xmt2.nsg13_lv_nmos[vsat] @n.xbuf.xmt3.nsg13_lv_nmos[vsat] @n.xlast.xmt.nsg13_lv_nmos[vsat] @n.xsel1.xm0.nsg13_lv_nmos[vsat] @n.xsel1.xm0.nsg13_lv_nmos[ids] @n.xsel1.xm1.nsg13_lv_nmos[ids] @n.xsel1.xm2.nsg13_lv_nmos[ids]
  tran 0.5p 24n 0 2p
  rusage time

  let vd_ck = v(ckp) - v(ckn)
  meas tran ck_r1 when vd_ck=0 rise=1 td=20n
  meas tran ck_f1 when vd_ck=0 fall=1 td=$&ck_r1
  meas tran ck_r2 when vd_ck=0 rise=1 td=$&ck_f1
  meas tran ck_f2 when vd_ck=0 fall=1 td=$&ck_r2
  meas tran ck_r3 when vd_ck=0 rise=1 td=$&ck_f2
  let duty_ck = (ck_f1 - ck_r1 + ck_f2 - ck_r2) / (ck_r3 - ck_r1)
  let vd_dcc = v(dccp) - v(dccn)
  meas tran dcc_r1 when vd_dcc=0 rise=1 td=20n
  meas tran dcc_f1 when vd_dcc=0 fall=1 td=$&dcc_r1
  meas tran dcc_r2 when vd_dcc=0 rise=1 td=$&dcc_f1
  meas tran dcc_f2 when vd_dcc=0 fall=1 td=$&dcc_r2
  meas tran dcc_r3 when vd_dcc=0 rise=1 td=$&dcc_f2
  let duty_dcc = (dcc_f1 - dcc_r1 + dcc_f2 - dcc_r2) / (dcc_r3 - dcc_r1)
  let vd_buf = v(bufp) - v(bufn)
  meas tran buf_r1 when vd_buf=0 rise=1 td=20n
  meas tran buf_f1 when vd_buf=0 fall=1 td=$&buf_r1
  meas tran buf_r2 when vd_buf=0 rise=1 td=$&buf_f1
  meas tran buf_f2 when vd_buf=0 fall=1 td=$&buf_r2
  meas tran buf_r3 when vd_buf=0 rise=1 td=$&buf_f2
  let duty_buf = (buf_f1 - buf_r1 + buf_f2 - buf_r2) / (buf_r3 - buf_r1)
  let vd_last = v(lastp) - v(lastn)
  meas tran last_r1 when vd_last=0 rise=1 td=20n
  meas tran last_f1 when vd_last=0 fall=1 td=$&last_r1
  meas tran last_r2 when vd_last=0 rise=1 td=$&last_f1
  meas tran last_f2 when vd_last=0 fall=1 td=$&last_r2
  meas tran last_r3 when vd_last=0 rise=1 td=$&last_f2
  let duty_last = (last_f1 - last_r1 + last_f2 - last_r2) / (last_r3 - last_r1)
  echo "duty_bench_in$duty_in = $&duty_ck"
  echo "duty_dcc_in$duty_in = $&duty_dcc"
  echo "duty_buf_in$duty_in = $&duty_buf"
  echo "duty_sel_in$duty_in = $&duty_last"

  if $duty_in = 50
    * edges and levels at the selector clock pins
    meas tran sel_hi max v(lastp) from=20n to=23n
    meas tran sel_lo min v(lastp) from=20n to=23n
    let sel_l20 = sel_lo + 0.2 * (sel_hi - sel_lo)
    let sel_l80 = sel_lo + 0.8 * (sel_hi - sel_lo)
    meas tran selp_r20 when v(lastp)=$&sel_l20 rise=1 td=20n
    meas tran selp_r80 when v(lastp)=$&sel_l80 rise=1 td=$&selp_r20
    meas tran selp_f80 when v(lastp)=$&sel_l80 fall=1 td=20n
    meas tran selp_f20 when v(lastp)=$&sel_l20 fall=1 td=$&selp_f80
    meas tran seln_hi max v(lastn) from=20n to=23n
    meas tran seln_lo min v(lastn) from=20n to=23n
    let seln_l20 = seln_lo + 0.2 * (seln_hi - seln_lo)
    let seln_l80 = seln_lo + 0.8 * (seln_hi - seln_lo)
    meas tran seln_r20 when v(lastn)=$&seln_l20 rise=1 td=20n
    meas tran seln_r80 when v(lastn)=$&seln_l80 rise=1 td=$&seln_r20
    meas tran seln_f80 when v(lastn)=$&seln_l80 fall=1 td=20n
    meas tran seln_f20 when v(lastn)=$&seln_l20 fall=1 td=$&seln_f80
    let sel_rise_ps = 1e12 * max(selp_r80 - selp_r20, seln_r80 - seln_r20)
    let sel_fall_ps = 1e12 * max(selp_f20 - selp_f80, seln_f20 - seln_f80)
    let sel_edge_ps = max(sel_rise_ps, sel_fall_ps)
    let sel_swing = min(sel_hi - sel_lo, seln_hi - seln_lo)
    let sel_high_below_vdd = v(vdd_last)[0] - min(sel_hi, seln_hi)
    echo "sel_rise_ps = $&sel_rise_ps"
    echo "sel_fall_ps = $&sel_fall_ps"
    echo "sel_edge_ps = $&sel_edge_ps"
    echo "sel_swing = $&sel_swing"
    echo "sel_high_below_vdd = $&sel_high_below_vdd"

    * edge into clk_last
    meas tran buf_hi max v(bufp) from=20n to=23n
    meas tran buf_lo min v(bufp) from=20n to=23n
    let buf_l20 = buf_lo + 0.2 * (buf_hi - buf_lo)
    let buf_l80 = buf_lo + 0.8 * (buf_hi - buf_lo)
    meas tran buf_r20 when v(bufp)=$&buf_l20 rise=1 td=20n
    meas tran buf_r80 when v(bufp)=$&buf_l80 rise=1 td=$&buf_r20
    meas tran buf_f80 when v(bufp)=$&buf_l80 fall=1 td=20n
    meas tran buf_f20 when v(bufp)=$&buf_l20 fall=1 td=$&buf_f80
    let buf_rise_ps = 1e12 * (buf_r80 - buf_r20)
    let buf_fall_ps = 1e12 * (buf_f20 - buf_f80)
    let buf_swing = buf_hi - buf_lo
    echo "buf_rise_ps = $&buf_rise_ps"
    echo "buf_fall_ps = $&buf_fall_ps"
    echo "buf_swing = $&buf_swing"
    meas tran dcc_hi max v(dccp) from=20n to=23n
    meas tran dcc_lo min v(dccp) from=20n to=23n
    let dcc_swing = dcc_hi - dcc_lo
    echo "dcc_swing = $&dcc_swing"

    * tails away from the crossings, 400 ps after each input crossing
    let vs_dcc = @n.xdcc.xmt.nsg13_lv_nmos[vsat]
    let vs_buf1 = @n.xbuf.xmt1.nsg13_lv_nmos[vsat]
    let vs_buf2 = @n.xbuf.xmt2.nsg13_lv_nmos[vsat]
    let vs_buf3 = @n.xbuf.xmt3.nsg13_lv_nmos[vsat]
    let vs_last = @n.xlast.xmt.nsg13_lv_nmos[vsat]
    let vs_sel = @n.xsel1.xm0.nsg13_lv_nmos[vsat]
    let vd_s1 = v(xbuf.s1p) - v(xbuf.s1n)
    let vd_s2 = v(xbuf.s2p) - v(xbuf.s2n)
    meas tran s1_r1 when vd_s1=0 rise=1 td=20n
    meas tran s1_f1 when vd_s1=0 fall=1 td=20n
    meas tran s2_r1 when vd_s2=0 rise=1 td=20n
    meas tran s2_f1 when vd_s2=0 fall=1 td=20n
    let t_a = ck_r1 + 400p
    let t_b = ck_f1 + 400p
    meas tran m_dcc_a find vs_dcc at=$&t_a
    meas tran m_dcc_b find vs_dcc at=$&t_b
    let t_a = dcc_r1 + 400p
    let t_b = dcc_f1 + 400p
    meas tran m_buf1_a find vs_buf1 at=$&t_a
    meas tran m_buf1_b find vs_buf1 at=$&t_b
    let t_a = s1_r1 + 400p
    let t_b = s1_f1 + 400p
    meas tran m_buf2_a find vs_buf2 at=$&t_a
    meas tran m_buf2_b find vs_buf2 at=$&t_b
    let t_a = s2_r1 + 400p
    let t_b = s2_f1 + 400p
    meas tran m_buf3_a find vs_buf3 at=$&t_a
    meas tran m_buf3_b find vs_buf3 at=$&t_b
    let vd_sharp = v(sharpp) - v(sharpn)
    meas tran sharp_r1 when vd_sharp=0 rise=1 td=20n
    meas tran sharp_f1 when vd_sharp=0 fall=1 td=20n
    let t_a = sharp_r1 + 400p
    let t_b = sharp_f1 + 400p
    meas tran m_last_a find vs_last at=$&t_a
    meas tran m_last_b find vs_last at=$&t_b
    let t_a = last_r1 + 400p
    let t_b = last_f1 + 400p
    meas tran m_sel_a find vs_sel at=$&t_a
    meas tran m_sel_b find vs_sel at=$&t_b
    let dcc_tail_margin = min(m_dcc_a, m_dcc_b)
    let buf_tail_margin = min(min(m_buf1_a, m_buf1_b), min(min(m_buf2_a, m_buf2_b), min(m_buf3_a, m_buf3_b)))
    let last_tail_margin = min(m_last_a, m_last_b)
    let sel_tail_margin = min(m_sel_a, m_sel_b)
    echo "dcc_tail_margin = $&dcc_tail_margin"
    echo "buf1_tail_margin = $&m_buf1_a $&m_buf1_b"
    echo "buf2_tail_margin = $&m_buf2_a $&m_buf2_b"
    echo "buf3_tail_margin = $&m_buf3_a $&m_buf3_b"
    echo "buf_tail_margin = $&buf_tail_margin"
    echo "last_tail_margin = $&last_tail_margin"
    echo "sel_tail_margin = $&sel_tail_margin"
    meas tran last_tail_low min vs_last from=20n to=23n
    meas tran buf3_tail_low min vs_buf3 from=20n to=23n
    echo "buf3_tail_margin_at_crossing = $&buf3_tail_low"
    meas tran dcc_tail_low min vs_dcc from=20n to=23n
    echo "last_tail_margin_at_crossing = $&last_tail_low"
    echo "dcc_tail_margin_at_crossing = $&dcc_tail_low"

    * selector off clock device, as a share of its tail
    let i_on = @n.xsel1.xm1.nsg13_lv_nmos[ids]
    let i_off = @n.xsel1.xm2.nsg13_lv_nmos[ids]
    let i_tail = @n.xsel1.xm0.nsg13_lv_nmos[ids]
    meas tran off_a find i_off at=$&t_a
    meas tran on_b find i_on at=$&t_b
    meas tran tail_a find i_tail at=$&t_a
    meas tran tail_b find i_tail at=$&t_b
    let sel_off_share = max(off_a / tail_a, on_b / tail_b)
    echo "sel_off_share = $&sel_off_share"

    * block currents
    meas tran i_dcc avg i(vdd_dcc) from=20n to=23n
    meas tran i_buf avg i(vdd_buf) from=20n to=23n
    meas tran i_last avg i(vdd_last) from=20n to=23n
    meas tran i_sharp avg i(vdd_sharp) from=20n to=23n
    let dcc_ma = -1e3 * i_dcc
    let buf_ma = -1e3 * i_buf
    let last_ma = -1e3 * i_last
    let sharp_ma = -1e3 * i_sharp
    echo "dcc_ma = $&dcc_ma"
    echo "buf_ma = $&buf_ma"
    echo "last_ma = $&last_ma"
    echo "sharp_ma = $&sharp_ma"
    meas tran vbp_avg avg v(vbp_clock) from=20n to=23n
    meas tran vbn_avg avg v(vbn) from=20n to=23n
    echo "vbp_clock = $&vbp_avg"
    echo "vbn = $&vbn_avg"
  end
  destroy all
end
.endc
.end
