sel_mcml development testbench
.include header.spice
.include cells.spice

* supplies
vvdd vdd 0 {vdd}
vmeas vdd vdd_dut 0

* tail reference
ibias vdd vbn 50u
rbias vdd vbn 1meg
xmref vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* load gate, set by the dc search below
vvbp vbp_src 0 0.3
rvbp vbp_src vbp 10k

* clock from clk_last: high at vdd, 0.46 V swing, about 60 ps 20-80% at the pins
vckp ckp_src vdd pwl(0.000n 0 2.454n 0 2.546n -0.46 4.454n -0.46 4.546n 0 4.954n 0 5.046n -0.46 5.454n -0.46
+ 5.546n 0 5.954n 0 6.046n -0.46 6.454n -0.46 6.546n 0 6.954n 0 7.046n -0.46 7.454n -0.46
+ 7.546n 0 7.954n 0 8.046n -0.46 8.454n -0.46 8.546n 0 8.954n 0 9.046n -0.46 9.454n -0.46
+ 9.546n 0 9.954n 0 10.046n -0.46 10.454n -0.46 10.546n 0 10.954n 0 11.046n -0.46 11.454n -0.46
+ 11.546n 0 11.954n 0 12.046n -0.46 12.454n -0.46 12.546n 0)
vckn ckn_src vdd pwl(0.000n -0.46 2.454n -0.46 2.546n 0 4.454n 0 4.546n -0.46 4.954n -0.46 5.046n 0 5.454n 0
+ 5.546n -0.46 5.954n -0.46 6.046n 0 6.454n 0 6.546n -0.46 6.954n -0.46 7.046n 0 7.454n 0
+ 7.546n -0.46 7.954n -0.46 8.046n 0 8.454n 0 8.546n -0.46 8.954n -0.46 9.046n 0 9.454n 0
+ 9.546n -0.46 9.954n -0.46 10.046n 0 10.454n 0 10.546n -0.46 10.954n -0.46 11.046n 0 11.454n 0
+ 11.546n -0.46 11.954n -0.46 12.046n 0 12.454n 0 12.546n -0.46)
rckp ckp_src ckp 250
rckn ckn_src ckn 250
xcw_ckp ckp 0 cparasitic c=15f
xcw_ckn ckn 0 cparasitic c=15f

* data at CML levels behind the cmos2cml output resistance
vdap ap_src vdd pwl(0n -0.4 0.77n -0.4 0.83n 0 1.57n 0 1.63n -0.4 6.22n -0.4 6.28n 0 8.22n 0 8.28n -0.4
+ 9.22n -0.4 9.28n 0 10.22n 0 10.28n -0.4 11.22n -0.4 11.28n 0) ac 0.5
vdan an_src vdd pwl(0n 0 0.77n 0 0.83n -0.4 1.57n -0.4 1.63n 0 6.22n 0 6.28n -0.4 8.22n -0.4 8.28n 0 9.22n 0
+ 9.28n -0.4 10.22n -0.4 10.28n 0 11.22n 0 11.28n -0.4) ac 0.5 180
vdbp bp_src vdd pwl(0n 0 2.97n 0 3.03n -0.4 3.77n -0.4 3.83n 0 6.72n 0 6.78n -0.4 7.72n -0.4 7.78n 0 8.72n 0
+ 8.78n -0.4 10.72n -0.4 10.78n 0) ac 0.5
vdbn bn_src vdd pwl(0n -0.4 2.97n -0.4 3.03n 0 3.77n 0 3.83n -0.4 6.72n -0.4 6.78n 0 7.72n 0 7.78n -0.4
+ 8.72n -0.4 8.78n 0 10.72n 0 10.78n -0.4) ac 0.5 180
rap ap_src ap 680
ran an_src an 680
rbp bp_src bp 680
rbn bn_src bn 680

xdut ckp ckn ap an bp bn outp outn vbp vbn vdd_dut 0 sel_mcml

* main predriver and its route
xgate_ref vbn vgp vgh vdd 0 gate_ref
xload outp outn gp gn vgp vgh vbn vdd 0 predriver units=4
xcw_gp gp 0 cparasitic c=400f
xcw_gn gn 0 cparasitic c=400f
xcwp outp 0 cparasitic c=6f
xcwn outn 0 cparasitic c=6f

.control
set num_threads=1

* load gate for 0.4 V of swing, a selected and low
dc vvbp 0 1.2 0.002
let swing_dc = v(vdd) - v(outp)
meas dc vbpset find v(vbp_src) when swing_dc=0.4
set vbp_found = $&vbpset
alter vvbp dc = $vbp_found
op
echo "vbp = $vbp_found"
let vbn_op = v(vbn)
print vbn_op

* input capacitance for each side of a differential drive, a selected and b idle
alter @vckp[acmag] = 0
alter @vckn[acmag] = 0
ac lin 1 1g 1g
let cin_a_ff = real(imag(-i(vdap)/v(ap))/(2*pi*1e9))*1e15
let cin_b_ff = real(imag(-i(vdbp)/v(bp))/(2*pi*1e9))*1e15
print cin_a_ff cin_b_ff
alter @vckp[acmag] = 0.5
alter @vckn[acmag] = 0.5
alter @vdap[acmag] = 0
alter @vdan[acmag] = 0
alter @vdbp[acmag] = 0
alter @vdbn[acmag] = 0
ac lin 1 1g 1g
let cin_ck_ff = real(imag(-i(vckp)/v(ckp))/(2*pi*1e9))*1e15
print cin_ck_ff

save all @n.xdut.xm0.nsg13_lv_nmos[vds] @n.xdut.xm0.nsg13_lv_nmos[vdss] @n.xdut.xm0.nsg13_lv_nmos[ids]
+ @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm2.nsg13_lv_nmos[ids]
tran 0.5p 12.6n
let vd = v(outp) - v(outn)
let vck = v(ckp) - v(ckn)
let vda = v(ap) - v(an)
let vdb = v(bp) - v(bn)

* data to output
meas tran tpd_a_rise trig vda val=0 rise=1 targ vd val=0 rise=1
meas tran tpd_a_fall trig vda val=0 fall=1 targ vd val=0 fall=1
meas tran tpd_b_fall trig vdb val=0 fall=1 td=2.8n targ vd val=0 fall=1 td=2.8n
meas tran tpd_b_rise trig vdb val=0 rise=1 td=3.6n targ vd val=0 rise=1 td=3.6n

* clock to output
meas tran tck_fall_rise trig vck val=0 fall=1 td=2.3n targ vd val=0 rise=1 td=2.3n
meas tran tck_rise_fall trig vck val=0 rise=1 td=4.3n targ vd val=0 fall=1 td=4.3n
meas tran tck_fall_fall trig vck val=0 fall=1 td=6.8n targ vd val=0 fall=1 td=6.8n
meas tran tck_rise_rise trig vck val=0 rise=1 td=7.3n targ vd val=0 rise=1 td=7.3n

* edges
meas tran tr_out trig vd val=-0.24 rise=1 td=2.3n targ vd val=0.24 rise=1 td=2.3n
meas tran tf_out trig vd val=0.24 fall=1 td=4.3n targ vd val=-0.24 fall=1 td=4.3n
meas tran tr_ck trig vck val=-0.276 rise=1 td=4.3n targ vck val=0.276 rise=1 td=4.3n
meas tran tf_ck trig vck val=0.276 fall=1 td=2.3n targ vck val=-0.276 fall=1 td=2.3n
meas tran tr_a trig vda val=-0.24 rise=1 targ vda val=0.24 rise=1
meas tran tf_a trig vda val=0.24 fall=1 targ vda val=-0.24 fall=1

* swing
let drop_p = v(vdd) - v(outp)
let drop_n = v(vdd) - v(outn)
meas tran swing_p find drop_p at=0.7n
meas tran swing_n find drop_n at=1.5n
meas tran vdiff_hi find vd at=1.5n
meas tran vdiff_lo find vd at=0.7n
let feedthrough_pct = 50*(vdiff_hi + vdiff_lo)/vdiff_hi
print feedthrough_pct

* tail margin
let tail_vds = @n.xdut.xm0.nsg13_lv_nmos[vds]
let tail_vdss = @n.xdut.xm0.nsg13_lv_nmos[vdss]
let tail_margin = tail_vds - tail_vdss
meas tran tail_vds_static find tail_vds at=1.5n
meas tran tail_margin_static find tail_margin at=1.5n
meas tran tail_margin_min min tail_margin from=2n to=12.5n
meas tran tail_vds_min min tail_vds from=2n to=12.5n
meas tran tail_margin_ck_low min tail_margin from=2.6n to=4.4n

* off clock device against the tail
let share_m2 = 100*@n.xdut.xm2.nsg13_lv_nmos[ids]/@n.xdut.xm0.nsg13_lv_nmos[ids]
let share_m1 = 100*@n.xdut.xm1.nsg13_lv_nmos[ids]/@n.xdut.xm0.nsg13_lv_nmos[ids]
meas tran off_share_ck_high find share_m2 at=2.4n
meas tran off_share_ck_low find share_m1 at=4.4n

* supply current
meas tran idd_avg avg i(vmeas) from=5n to=12.5n

* pattern check
* from 6.5 ns the output bits alternate between a (ckp high) and b (ckp low)
let nerr = 0
let eye_min = 1
let tsample = vector(12)*0.5e-9 + 6.94e-9
compose expect values 1 0 1 1 0 0 1 0 0 1 1 1
let k = 0
while k < 12
  let tk = tsample[k]
  let vsample = 0
  meas tran vsample find vd at=$&tk
  if abs(vsample) < eye_min
    let eye_min = abs(vsample)
  end
  if (vsample > 0.2) & (expect[k] = 0)
    let nerr = nerr + 1
  end
  if (vsample < -0.2) & (expect[k] = 1)
    let nerr = nerr + 1
  end
  if abs(vsample) < 0.2
    let nerr = nerr + 1
  end
  let k = k + 1
end
print nerr eye_min
.endc
.end
