driver dac reference and tap currents at dc
.include header.spice
.include $ROOT/analog/bias.sp
.include $ROOT/analog/replica_bias.sp
.include $ROOT/analog/predriver.sp
.include $ROOT/analog/gate_ref.sp
.include $ROOT/analog/driver.sp
.include $ROOT/analog/term.sp
.include $ROOT/analog/pad_esd.sp

vdd vdd 0 {vdd}
vss vss 0 0
.csparam supply={vdd}

* bias, predriver load gate and switch-gate level
iiref vdd iref 100u
rrefsrc vdd iref 1meg
xbias iref vbn vdd vss bias
xreplica vbn vbp vdd vss replica_bias
xgate_ref vbn vgp vgh vdd vss gate_ref

* selector outputs held, 400 ohm each side
vs_main_p src_main_p 0 {vdd}
vs_main_n src_main_n 0 {vdd-0.4}
rs_main_p src_main_p in_main_p 400
rs_main_n src_main_n in_main_n 400
vs_pre_p src_pre_p 0 {vdd}
vs_pre_n src_pre_n 0 {vdd-0.4}
rs_pre_p src_pre_p in_pre_p 400
rs_pre_n src_pre_n in_pre_n 400
vs_post_p src_post_p 0 {vdd}
vs_post_n src_post_n 0 {vdd-0.4}
rs_post_p src_post_p in_post_p 400
rs_post_n src_post_n in_post_n 400

* predrivers
xpd_pre in_pre_p in_pre_n pre_p pre_n vgp vgh vbn vdd vss predriver units=1
xpd_main in_main_p in_main_n main_p main_n vgp vgh vbn vdd vss predriver units=4
xpd_post in_post_p in_post_n post_p post_n vgp vgh vbn vdd vss predriver units=2

* unary and binary enables from logic outputs of about 1 kohm
ven_main_b0 src_main_b0 0 0
ren_main_b0 src_main_b0 main_b0 1k
ven_main_b1 src_main_b1 0 0
ren_main_b1 src_main_b1 main_b1 1k
ven_main_u1 src_main_u1 0 0
ren_main_u1 src_main_u1 main_u1 1k
ven_main_u2 src_main_u2 0 0
ren_main_u2 src_main_u2 main_u2 1k
ven_main_u3 src_main_u3 0 0
ren_main_u3 src_main_u3 main_u3 1k
ven_main_u4 src_main_u4 0 0
ren_main_u4 src_main_u4 main_u4 1k
ven_main_u5 src_main_u5 0 0
ren_main_u5 src_main_u5 main_u5 1k
ven_main_u6 src_main_u6 0 0
ren_main_u6 src_main_u6 main_u6 1k
ven_main_u7 src_main_u7 0 0
ren_main_u7 src_main_u7 main_u7 1k
ven_main_u8 src_main_u8 0 0
ren_main_u8 src_main_u8 main_u8 1k
ven_main_u9 src_main_u9 0 0
ren_main_u9 src_main_u9 main_u9 1k
ven_main_u10 src_main_u10 0 0
ren_main_u10 src_main_u10 main_u10 1k
ven_main_u11 src_main_u11 0 0
ren_main_u11 src_main_u11 main_u11 1k
ven_main_u12 src_main_u12 0 0
ren_main_u12 src_main_u12 main_u12 1k
ven_main_u13 src_main_u13 0 0
ren_main_u13 src_main_u13 main_u13 1k
ven_main_u14 src_main_u14 0 0
ren_main_u14 src_main_u14 main_u14 1k
ven_main_u15 src_main_u15 0 0
ren_main_u15 src_main_u15 main_u15 1k
ven_pre_b0 src_pre_b0 0 0
ren_pre_b0 src_pre_b0 pre_b0 1k
ven_pre_b1 src_pre_b1 0 0
ren_pre_b1 src_pre_b1 pre_b1 1k
ven_pre_u1 src_pre_u1 0 0
ren_pre_u1 src_pre_u1 pre_u1 1k
ven_pre_u2 src_pre_u2 0 0
ren_pre_u2 src_pre_u2 pre_u2 1k
ven_pre_u3 src_pre_u3 0 0
ren_pre_u3 src_pre_u3 pre_u3 1k
ven_post_b0 src_post_b0 0 0
ren_post_b0 src_post_b0 post_b0 1k
ven_post_b1 src_post_b1 0 0
ren_post_b1 src_post_b1 post_b1 1k
ven_post_u1 src_post_u1 0 0
ren_post_u1 src_post_u1 post_u1 1k
ven_post_u2 src_post_u2 0 0
ren_post_u2 src_post_u2 post_u2 1k
ven_post_u3 src_post_u3 0 0
ren_post_u3 src_post_u3 post_u3 1k
ven_post_u4 src_post_u4 0 0
ren_post_u4 src_post_u4 post_u4 1k
ven_post_u5 src_post_u5 0 0
ren_post_u5 src_post_u5 post_u5 1k
ven_post_u6 src_post_u6 0 0
ren_post_u6 src_post_u6 post_u6 1k
ven_post_u7 src_post_u7 0 0
ren_post_u7 src_post_u7 post_u7 1k

xdut main_p main_n pre_p pre_n post_p post_n
+ main_b0 main_b1 main_u1 main_u2 main_u3 main_u4 main_u5 main_u6 main_u7 main_u8 main_u9 main_u10 main_u11 main_u12 main_u13 main_u14 main_u15
+ pre_b0 pre_b1 pre_u1 pre_u2 pre_u3 post_b0 post_b1 post_u1 post_u2 post_u3 post_u4 post_u5 post_u6 post_u7
+ padp_drv padn_drv vgh vbn vdd vss driver
vip padp padp_drv 0
vin padn padn_drv 0

* terminations, pads, and the dc path of the channel ladder (8 ohm a side) into the 100 ohm receiver
vterm5 term5 0 0
vterm4 term4 0 0
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0
xterm term5 term4 term3 term2 term1 term0 padp padn vdd vss term
xpad_p padp vdd vss pad_esd
xpad_n padn vdd vss pad_esd
rchannel_p padp rxp 8
rchannel_n padn rxn 8
rreceiver rxp rxn 100

* termination copy for the code search, legs held 0.3 V below vdd
xterm_cal term5 term4 term3 term2 term1 term0 calp caln vdd vss term
vcalp calp 0 {vdd-0.3}
vcaln caln 0 {vdd-0.3}

.control
set noaskquit
setplot const

* termination code nearest 50 ohm, the resistance falls as the code rises
let low = 0
let high = 63
let term_code = 0
let term_ohm = 0
let error_best = 1e9
let pass = 0
while pass < 8
  if pass < 6
    let code = floor((low + high)/2)
  else
    let code = low + pass - 6
  end
  alter vterm0 dc = supply*(floor(code/1) - 2*floor(code/2))
  alter vterm1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vterm2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vterm3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vterm4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vterm5 dc = supply*(floor(code/32) - 2*floor(code/64))
  op
  let rnow = 0.3/i(vcalp)
  if pass < 6
    if rnow > 50
      let low = code
    else
      let high = code
    end
  else
    if abs(rnow - 50) < error_best
      let error_best = abs(rnow - 50)
      let term_code = code
      let term_ohm = rnow
    end
  end
  destroy
  let pass = pass + 1
end
let code = term_code
alter vterm0 dc = supply*(floor(code/1) - 2*floor(code/2))
alter vterm1 dc = supply*(floor(code/2) - 2*floor(code/4))
alter vterm2 dc = supply*(floor(code/4) - 2*floor(code/8))
alter vterm3 dc = supply*(floor(code/8) - 2*floor(code/16))
alter vterm4 dc = supply*(floor(code/16) - 2*floor(code/32))
alter vterm5 dc = supply*(floor(code/32) - 2*floor(code/64))
echo "term_code = $&term_code"
echo "term_ohm = $&term_ohm"

* case 0 taps off, cases 1 to 25 post 0 to 24 at pre 4
let cases = 26
let total_ma = vector(26)
let tap_ua = vector(26)
let margin_v = vector(26)
let swing_v = vector(26)
let low_v = vector(26)
let vdac_v = vector(26)
let index = 0
let bias_mid = vector(1)
let amp_d = vector(1)
let vbn_v = vector(1)
let copy_g = vector(1)
let bias_ua = vector(1)
let sense_mid = vector(1)
let copy_mid = vector(1)
let ref_tail = vector(1)
let fixed_tail = vector(1)
let switch_vgs = vector(1)
let start_ua = vector(1)
let reference_ua = vector(1)
let sense_ua = vector(1)
let unit_check_ua = vector(1)
let ref_top = vector(1)
let sense_top = vector(1)
let amp_s = vector(1)
let ref_low = vector(1)
let supply_ma = vector(1)
let vgh_v = vector(1)
let switch_margin = vector(1)
while index < cases
  if index = 0
    let pre = 0
    let post = 0
  else
    let pre = 4
    let post = index - 1
  end
  let main = 63 - pre - post
  alter ven_main_b0 dc = supply*(main - 2*floor(main/2))
  alter ven_main_b1 dc = supply*(floor(main/2) - 2*floor(main/4))
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter ven_main_u$k dc = supply*(floor(main/4) ge $k)
  end
  alter ven_pre_b0 dc = supply*(pre - 2*floor(pre/2))
  alter ven_pre_b1 dc = supply*(floor(pre/2) - 2*floor(pre/4))
  foreach k 1 2 3
    alter ven_pre_u$k dc = supply*(floor(pre/4) ge $k)
  end
  alter ven_post_b0 dc = supply*(post - 2*floor(post/2))
  alter ven_post_b1 dc = supply*(floor(post/2) - 2*floor(post/4))
  foreach k 1 2 3 4 5 6 7
    alter ven_post_u$k dc = supply*(floor(post/4) ge $k)
  end
  op
  let total_ma[index] = 1e3*(i(vip) + i(vin))
  let tap_ua[index] = 1e6*(@n.xdut.xpost_b0.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_b1.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u1.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u2.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u3.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u4.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u5.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u6.xsrc.nsg13_lv_nmos[ids] + @n.xdut.xpost_u7.xsrc.nsg13_lv_nmos[ids])
  let swing_v[index] = 2*abs(v(padp) - v(padn))
  let low_v[index] = supply - min(v(padp), v(padn))
  let vdac_v[index] = v(xdut.vdac)
  let margin = @n.xdut.xmain_fixed.nsg13_lv_nmos[vsat]
  if @n.xdut.xmain_b0.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_b0.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_b0.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_b1.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_b1.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_b1.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u1.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u1.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u1.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u2.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u2.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u2.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u3.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u3.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u3.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u4.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u4.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u4.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u5.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u5.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u5.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u6.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u6.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u6.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u7.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u7.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u7.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u8.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u8.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u8.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u9.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u9.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u9.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u10.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u10.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u10.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u11.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u11.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u11.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u12.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u12.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u12.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u13.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u13.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u13.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u14.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u14.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u14.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xmain_u15.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xmain_u15.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xmain_u15.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpre_b0.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpre_b0.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpre_b0.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpre_b1.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpre_b1.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpre_b1.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpre_u1.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpre_u1.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpre_u1.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpre_u2.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpre_u2.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpre_u2.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpre_u3.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpre_u3.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpre_u3.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_b0.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_b0.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_b0.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_b1.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_b1.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_b1.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u1.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u1.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u1.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u2.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u2.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u2.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u3.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u3.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u3.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u4.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u4.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u4.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u5.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u5.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u5.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u6.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u6.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u6.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  if @n.xdut.xpost_u7.xsrc.nsg13_lv_nmos[ids] > 50u
    if @n.xdut.xpost_u7.xsrc.nsg13_lv_nmos[vsat] < margin
      let margin = @n.xdut.xpost_u7.xsrc.nsg13_lv_nmos[vsat]
    end
  end
  let margin_v[index] = margin
  if index = 0
    let bias_mid[0] = v(xbias.mid)
    let sense_mid[0] = v(xdut.sense_mid)
    let copy_mid[0] = v(xdut.copy_mid)
    let ref_tail[0] = v(xdut.ref_tail)
    let fixed_tail[0] = v(xdut.tail_fixed)
    let switch_vgs[0] = v(main_p) - v(xdut.tail_fixed)
    let start_ua[0] = 1e6*@n.xdut.xstart.nsg13_lv_pmos[ids]
    let reference_ua[0] = 1e6*@n.xdut.xref_unit.nsg13_lv_nmos[ids]
    let sense_ua[0] = 1e6*@n.xdut.xsense_in.nsg13_lv_nmos[ids]
    let unit_check_ua[0] = 1e6*@n.xdut.xmain_u1.xsrc.nsg13_lv_nmos[ids]
    let ref_top[0] = v(xdut.ref_top)
    let sense_top[0] = v(xdut.sense_top)
    let amp_s[0] = v(xdut.amp_s)
    let amp_d[0] = v(xdut.amp_d)
    let vbn_v[0] = v(vbn)
    let copy_g[0] = v(xdut.copy_g)
    let bias_ua[0] = 1e6*@n.xbias.xmref.nsg13_lv_nmos[ids]
    let ref_low[0] = v(xdut.ref_low)
    let supply_ma[0] = -1e3*i(vdd)
    let vgh_v[0] = v(vgh)
    let switch_margin[0] = @n.xdut.xmain_fixed_p.nsg13_lv_nmos[vsat]
  end
  destroy
  let index = index + 1
end

* figures
let unit_ua = 1e3*total_ma[0]/64
let it_off_ma = total_ma[0]
let it_taps_ma = total_ma[25]
let it_off_error_pct = 100*(it_off_ma/11.2 - 1)
let it_taps_error_pct = 100*(it_taps_ma/11.2 - 1)
let it_change_pct = 100*(it_taps_ma/it_off_ma - 1)
let swing_off_mvppd = 1e3*swing_v[0]
let pad_low_below_vdd = low_v[0]
let tail_margin_off_v = margin_v[0]
let tail_margin_taps_v = margin_v[25]
let tail_margin_min_v = vecmin(margin_v)
let vdac_off = vdac_v[0]
let post_dnl_worst = 0
let step = 1
while step < 25
  let dnl = (tap_ua[step+1] - tap_ua[step])/unit_ua - 1
  if abs(dnl) > abs(post_dnl_worst)
    let post_dnl_worst = dnl
  end
  let step = step + 1
end
echo "it_off_ma = $&it_off_ma"
echo "it_taps_ma = $&it_taps_ma"
echo "it_off_error_pct = $&it_off_error_pct"
echo "it_taps_error_pct = $&it_taps_error_pct"
echo "it_change_pct = $&it_change_pct"
echo "swing_off_mvppd = $&swing_off_mvppd"
echo "pad_low_below_vdd = $&pad_low_below_vdd"
echo "tail_margin_off_v = $&tail_margin_off_v"
echo "tail_margin_taps_v = $&tail_margin_taps_v"
echo "tail_margin_min_v = $&tail_margin_min_v"
echo "post_dnl_worst = $&post_dnl_worst"
echo "unit_ua = $&unit_ua"
echo "vdac_off = $&vdac_off"
echo "bias_mid = $&bias_mid"
echo "sense_mid = $&sense_mid"
echo "copy_mid = $&copy_mid"
echo "ref_tail = $&ref_tail"
echo "fixed_tail = $&fixed_tail"
echo "switch_vgs = $&switch_vgs"
echo "start_ua = $&start_ua"
echo "reference_ua = $&reference_ua"
echo "sense_ua = $&sense_ua"
echo "unit_check_ua = $&unit_check_ua"
echo "ref_top = $&ref_top"
echo "sense_top = $&sense_top"
echo "amp_s = $&amp_s"
echo "amp_d = $&amp_d"
echo "vbn_v = $&vbn_v"
echo "copy_g = $&copy_g"
echo "bias_ua = $&bias_ua"
echo "ref_low = $&ref_low"
echo "supply_ma = $&supply_ma"
echo "vgh_v = $&vgh_v"
echo "switch_margin = $&switch_margin"
.endc
.end
