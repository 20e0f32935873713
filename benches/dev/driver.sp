driver bit pattern at two tap settings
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

* selector outputs, 400 ohm each side
vs_main_p src_main_p 0 pwl(0p {vdd-0.4} 3500p {vdd-0.4} 3550p {vdd} 4000p {vdd} 4050p {vdd-0.4} 6500p {vdd-0.4} 6550p {vdd} 9500p {vdd} 9550p {vdd-0.4} 10000p {vdd-0.4} 10050p {vdd} 12500p {vdd} 12550p {vdd-0.4})
vs_main_n src_main_n 0 pwl(0p {vdd} 3500p {vdd} 3550p {vdd-0.4} 4000p {vdd-0.4} 4050p {vdd} 6500p {vdd} 6550p {vdd-0.4} 9500p {vdd-0.4} 9550p {vdd} 10000p {vdd} 10050p {vdd-0.4} 12500p {vdd-0.4} 12550p {vdd})
vs_pre_p src_pre_p 0 pwl(0p {vdd-0.4} 3000p {vdd-0.4} 3050p {vdd} 3500p {vdd} 3550p {vdd-0.4} 6000p {vdd-0.4} 6050p {vdd} 9000p {vdd} 9050p {vdd-0.4} 9500p {vdd-0.4} 9550p {vdd} 12000p {vdd} 12050p {vdd-0.4})
vs_pre_n src_pre_n 0 pwl(0p {vdd} 3000p {vdd} 3050p {vdd-0.4} 3500p {vdd-0.4} 3550p {vdd} 6000p {vdd} 6050p {vdd-0.4} 9000p {vdd-0.4} 9050p {vdd} 9500p {vdd} 9550p {vdd-0.4} 12000p {vdd-0.4} 12050p {vdd})
vs_post_p src_post_p 0 pwl(0p {vdd-0.4} 4000p {vdd-0.4} 4050p {vdd} 4500p {vdd} 4550p {vdd-0.4} 7000p {vdd-0.4} 7050p {vdd} 10000p {vdd} 10050p {vdd-0.4} 10500p {vdd-0.4} 10550p {vdd} 13000p {vdd} 13050p {vdd-0.4})
vs_post_n src_post_n 0 pwl(0p {vdd} 4000p {vdd} 4050p {vdd-0.4} 4500p {vdd-0.4} 4550p {vdd} 7000p {vdd} 7050p {vdd-0.4} 10000p {vdd-0.4} 10050p {vdd} 10500p {vdd} 10550p {vdd-0.4} 13000p {vdd-0.4} 13050p {vdd})
rs_main_p src_main_p in_main_p 400
rs_main_n src_main_n in_main_n 400
rs_pre_p src_pre_p in_pre_p 400
rs_pre_n src_pre_n in_pre_n 400
rs_post_p src_post_p in_post_p 400
rs_post_n src_post_n in_post_n 400

* predrivers
xpd_pre in_pre_p in_pre_n pre_p pre_n vgp vgh vbn vdd vss predriver units=1
xpd_main in_main_p in_main_n main_p main_n vgp vgh vbn vdd vss predriver units=4
xpd_post in_post_p in_post_n post_p post_n vgp vgh vbn vdd vss predriver units=2

* enables from logic outputs of about 1 kohm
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
+ padp padn vgh vbn vdd vss driver

* terminations at the code nearest 50 ohm, pads, and the channel's dc path into the receiver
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

foreach setting 1 2
  if $setting = 1
    let pre = 0
    let post = 0
  else
    let pre = 4
    let post = 24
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
  tran 2p 14.5n
  let pad = v(padp) - v(padn)
  meas tran steady_low find pad at=5.75n
  meas tran steady_high find pad at=8.75n
  meas tran peak_high find pad at=3.75n
  meas tran peak_low find pad at=9.75n
  meas tran vdac_mean avg v(xdut.vdac) from=1n to=14n
  meas tran vdac_pp pp v(xdut.vdac) from=1n to=14n
  meas tran ref_top_pp pp v(xdut.ref_top) from=1n to=14n
  let swing_mvppd = 1000*(steady_high - steady_low)
  let boost_db = 20*log10((peak_high - peak_low)/(steady_high - steady_low))
  let ideal_db = 20*log10(64/(64 - 2*(pre + post)))
  let vdac_ripple_mv = 1000*vdac_pp
  let ref_top_ripple_mv = 1000*ref_top_pp
  echo "setting = $setting"
  echo "swing_mvppd = $&swing_mvppd"
  echo "boost_db = $&boost_db"
  echo "ideal_db = $&ideal_db"
  echo "vdac_mean = $&vdac_mean"
  echo "vdac_ripple_mv = $&vdac_ripple_mv"
  echo "ref_top_ripple_mv = $&ref_top_ripple_mv"
end
.endc
.end
