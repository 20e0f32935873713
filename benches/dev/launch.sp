selector launch window testbench
.include header.spice
.include stdcells.spice
.include $ROOT/analog/bias.sp
.include $ROOT/analog/replica_bias.sp
.include $ROOT/analog/clk_last.sp
.include $ROOT/analog/clk_sharp.sp
.include $ROOT/analog/tap_align.sp
.include $ROOT/analog/cmos2cml.sp
.include $ROOT/analog/sel_mcml.sp
.include $ROOT/analog/predriver.sp

vsup vdd 0 {vdd}
vgnd vss 0 0
vsupb vddb 0 {vdd}

* bias and the three load families
iref vddb iref dc 100u
rref vddb iref 1meg
xbias iref vbn vdd vss bias
xrep_data vbn vbp_data vdd vss replica_bias
xrep_clock vbn vbp_clock vdd vss replica_bias
xgate_ref vbn vgp vgh vdd vss gate_ref
xcw_vbn vbn vss cparasitic c=200f ; bias trunk across the lane
xcw_vbp_data vbp_data vss cparasitic c=50f ; family trunk
xcw_vbp_clock vbp_clock vss cparasitic c=50f ; family trunk

* 1 GHz CML clock behind the clk_buf output impedance
* Both sides start at the mean level so that clk_sharp's coupling needs no settling time.
* ckp - ckn rises at 0.25 ns and 1.25 ns and then every period, and falls half a period later.
vckp ckin_p_src 0 pwl(0 {vdd-0.2} 0.2n {vdd-0.2} 0.3n {vdd} 0.7n {vdd} 0.8n {vdd-0.4} 1.2n {vdd-0.4}
+ 1.3n {vdd}) r=0.3n
vckn ckin_n_src 0 pwl(0 {vdd-0.2} 0.2n {vdd-0.2} 0.3n {vdd-0.4} 0.7n {vdd-0.4} 0.8n {vdd} 1.2n {vdd}
+ 1.3n {vdd-0.4}) r=0.3n
rckp ckin_p_src ckin_p 400
rckn ckin_n_src ckin_n 400
xcw_ckin_p ckin_p vss cparasitic c=3f ; stage to stage
xcw_ckin_n ckin_n vss cparasitic c=3f ; stage to stage

* clock tree
* ck1 and clk_last's input leave clk_sharp from one node, as in the clock path
xsharp ckin_p ckin_n ck1 ck1b lastp lastn vdd vss clk_sharp
xlast lastp lastn ckp ckn vbp_clock vbn vdd vss clk_last
xcw_lastp lastp vss cparasitic c=3f ; stage to stage
xcw_lastn lastn vss cparasitic c=3f ; stage to stage
xcw_ckp ckp vss cparasitic c=45f ; selector clock route
xcw_ckn ckn vss cparasitic c=45f ; selector clock route
xcw_ck1 ck1 vss cparasitic c=10f ; route to the aligner
xcw_ck1b ck1b vss cparasitic c=10f ; route to the aligner

* even and odd streams, changing mid-way between ck1 rising edges
veven even_src 0 pwl( 0n 0 2.92n 0 2.98n {vdd} 3.92n {vdd} 3.98n 0 5.92n 0 5.98n {vdd} 6.92n {vdd}
+ 6.98n 0 8.92n 0 8.98n {vdd} 10.92n {vdd} 10.98n 0 11.92n 0 11.98n {vdd} 13.92n {vdd} 13.98n 0
+ 14.92n 0 14.98n {vdd} 15.92n {vdd} 15.98n 0 16.92n 0 16.98n {vdd} 18.92n {vdd} 18.98n 0 19.92n 0
+ 19.98n {vdd} 23.92n {vdd} 23.98n 0 24.92n 0 24.98n {vdd} 26.92n {vdd} 26.98n 0 29.92n 0
+ 29.98n {vdd})
vodd odd_src 0 pwl( 0n 0 5.92n 0 5.98n {vdd} 6.92n {vdd} 6.98n 0 11.92n 0 11.98n {vdd} 13.92n {vdd}
+ 13.98n 0 17.92n 0 17.98n {vdd} 18.92n {vdd} 18.98n 0 19.92n 0 19.98n {vdd} 20.92n {vdd} 20.98n 0
+ 23.92n 0 23.98n {vdd} 27.92n {vdd} 27.98n 0 29.92n 0 29.98n {vdd} 30.92n {vdd} 30.98n 0)
xbeven even even_src vddb vss sg13g2_buf_4
xbodd odd odd_src vddb vss sg13g2_buf_4
xcw_even even vss cparasitic c=5f ; tree output route
xcw_odd odd vss cparasitic c=5f ; tree output route

* aligner and converters
xalign even odd ck1 ck1b pre_a pre_a_n pre_b pre_b_n main_a main_a_n main_b main_b_n
+ post_a post_a_n post_b post_b_n vdd vss tap_align
xc_pre_a pre_a pre_a_n pre_ap pre_an vbp_data vbn vdd vss cmos2cml
xc_pre_b pre_b pre_b_n pre_bp pre_bn vbp_data vbn vdd vss cmos2cml
xc_main_a main_a main_a_n main_ap main_an vbp_data vbn vdd vss cmos2cml
xc_main_b main_b main_b_n main_bp main_bn vbp_data vbn vdd vss cmos2cml
xc_post_a post_a post_a_n post_ap post_an vbp_data vbn vdd vss cmos2cml
xc_post_b post_b post_b_n post_bp post_bn vbp_data vbn vdd vss cmos2cml
xcw_pre_ap pre_ap vss cparasitic c=15f ; 100 um across the aligner
xcw_pre_an pre_an vss cparasitic c=15f ; 100 um across the aligner
xcw_pre_bp pre_bp vss cparasitic c=15f ; 100 um across the aligner
xcw_pre_bn pre_bn vss cparasitic c=15f ; 100 um across the aligner
xcw_main_ap main_ap vss cparasitic c=15f ; 100 um across the aligner
xcw_main_an main_an vss cparasitic c=15f ; 100 um across the aligner
xcw_main_bp main_bp vss cparasitic c=15f ; 100 um across the aligner
xcw_main_bn main_bn vss cparasitic c=15f ; 100 um across the aligner
xcw_post_ap post_ap vss cparasitic c=15f ; 100 um across the aligner
xcw_post_an post_an vss cparasitic c=15f ; 100 um across the aligner
xcw_post_bp post_bp vss cparasitic c=15f ; 100 um across the aligner
xcw_post_bn post_bn vss cparasitic c=15f ; 100 um across the aligner

* selectors
xsel_pre ckp ckn pre_ap pre_an pre_bp pre_bn spre_p spre_n vbp_data vbn vdd vss sel_mcml
xsel_main ckp ckn main_ap main_an main_bp main_bn smain_p smain_n vbp_data vbn vdd vss sel_mcml
xsel_post ckp ckn post_ap post_an post_bp post_bn spost_p spost_n vbp_data vbn vdd vss sel_mcml
xcw_spre_p spre_p vss cparasitic c=6f ; route to the predriver
xcw_spre_n spre_n vss cparasitic c=6f ; route to the predriver
xcw_smain_p smain_p vss cparasitic c=6f ; route to the predriver
xcw_smain_n smain_n vss cparasitic c=6f ; route to the predriver
xcw_spost_p spost_p vss cparasitic c=6f ; route to the predriver
xcw_spost_n spost_n vss cparasitic c=6f ; route to the predriver

* predrivers into an estimate of the switch gates
xpd_pre spre_p spre_n gpre_p gpre_n vgp vgh vbn vdd vss predriver units=1
xpd_main smain_p smain_n gmain_p gmain_n vgp vgh vbn vdd vss predriver units=4
xpd_post spost_p spost_n gpost_p gpost_n vgp vgh vbn vdd vss predriver units=2
cgpre_p gpre_p vss 50f
cgpre_n gpre_n vss 50f
cgmain_p gmain_p vss 200f
cgmain_n gmain_n vss 200f
cgpost_p gpost_p vss 100f
cgpost_n gpost_n vss 100f

.control
save v(ckp) v(ckn) v(ck1) v(ck1b) v(pre_a) v(pre_b) v(main_a) v(main_b) v(post_a) v(post_b)
+ v(pre_ap) v(pre_an) v(pre_bp) v(pre_bn) v(main_ap) v(main_an) v(main_bp) v(main_bn)
+ v(post_ap) v(post_an) v(post_bp) v(post_bn) v(vbn) v(vbp_data) v(vbp_clock) i(vsup)
tran 2p 32n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata launch.txt v(ckp) v(ckn) v(ck1) v(ck1b) v(pre_a) v(pre_b) v(main_a) v(main_b) v(post_a) v(post_b)
+ v(pre_ap) v(pre_an) v(pre_bp) v(pre_bn) v(main_ap) v(main_an) v(main_bp) v(main_bn)
+ v(post_ap) v(post_an) v(post_bp) v(post_bn) v(vbn) v(vbp_data) v(vbp_clock) i(vsup)
meas tran supply avg i(vsup) from=8n to=32n
let supply_ma = -1e3 * supply
print supply_ma
.endc
.end
