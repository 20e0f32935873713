cmos2cml development bench
.include header.spice
.include stdcells.spice
.include $ROOT/analog/bias.sp
.include $ROOT/analog/replica_bias.sp
.include $ROOT/analog/tap_align.sp
.include $ROOT/analog/cmos2cml.sp
.include $ROOT/analog/clk_sharp.sp
.include $ROOT/analog/clk_last.sp
.include $ROOT/analog/sel_mcml.sp

vsup vdd 0 {vdd}
vgnd vss 0 0
vsupdut vdddut 0 {vdd}
vsupb vddb 0 {vdd}

* bias and the data and clock families
iref vddb iref dc 100u
rref vddb iref 1meg
xbias iref vbn vdd vss bias
xrep_data vbn vbp_data vdd vss replica_bias
xrep_clock vbn vbp_clock vdd vss replica_bias
xcw_vbn vbn vss cparasitic c=200f ; bias trunk across the lane
xcw_vbp_data vbp_data vss cparasitic c=50f ; family trunk
xcw_vbp_clock vbp_clock vss cparasitic c=50f ; family trunk

* 1 GHz CML clock behind the clk_buf output impedance, both sides starting at the mean level
* so that clk_sharp's coupling needs no settling time; ckp - ckn rises at 0.25 ns and 1.25 ns
vckp ckin_p_src 0 pwl(0 {vdd-0.2} 0.2n {vdd-0.2} 0.3n {vdd} 0.7n {vdd} 0.8n {vdd-0.4} 1.2n {vdd-0.4}
+ 1.3n {vdd}) r=0.3n
vckn ckin_n_src 0 pwl(0 {vdd-0.2} 0.2n {vdd-0.2} 0.3n {vdd-0.4} 0.7n {vdd-0.4} 0.8n {vdd} 1.2n {vdd}
+ 1.3n {vdd-0.4}) r=0.3n
rckp ckin_p_src ckin_p 400
rckn ckin_n_src ckin_n 400
xcw_ckin_p ckin_p vss cparasitic c=3f ; stage to stage
xcw_ckin_n ckin_n vss cparasitic c=3f ; stage to stage

* aligner clock and clk_last input from one clk_sharp node
xsharp ckin_p ckin_n ck1 ck1b lastp lastn vdd vss clk_sharp
xcw_ck1 ck1 vss cparasitic c=10f ; route to the aligner
xcw_ck1b ck1b vss cparasitic c=10f ; route to the aligner
cck1_flops ck1 vss 85f
cck1b_flops ck1b vss 115f
xcw_lastp lastp vss cparasitic c=3f ; stage to stage
xcw_lastn lastn vss cparasitic c=3f ; stage to stage

* selector clock
xlast lastp lastn ckp ckn vbp_clock vbn vdd vss clk_last
xcw_ckp ckp vss cparasitic c=45f ; selector clock route
xcw_ckn ckn vss cparasitic c=45f ; selector clock route

* 1 Gb/s data changing mid-way between ck1 rising edges, pattern 0110100011101 from 1.8 ns
vd d_src 0 pwl(0 0 2.78n 0 2.83n {vdd} 4.78n {vdd} 4.83n 0 5.78n 0 5.83n {vdd} 6.78n {vdd} 6.83n 0
+ 9.78n 0 9.83n {vdd} 12.78n {vdd} 12.83n 0 13.78n 0 13.83n {vdd})
vdn dn_src 0 pwl(0 {vdd} 2.78n {vdd} 2.83n 0 4.78n 0 4.83n {vdd} 5.78n {vdd} 5.83n 0 6.78n 0 6.83n {vdd}
+ 9.78n {vdd} 9.83n 0 12.78n 0 12.83n {vdd} 13.78n {vdd} 13.83n 0)
xbd d d_src vddb vss sg13g2_buf_2
xbdn dn dn_src vddb vss sg13g2_buf_2

* flop and converter under test
xflop d dn ck1 q qn vdd vss tap_align_flop
xcw_q q vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_qn qn vss cparasitic c=15f ; 100 um of metal2 to the converter
xdut q qn outp outn vbp_data vbn vdddut vss cmos2cml
xcw_outp outp vss cparasitic c=15f ; 100 um across the aligner
xcw_outn outn vss cparasitic c=15f ; 100 um across the aligner

* idle a inputs behind the converter's load
vahigh ahigh 0 {vdd}
valow alow 0 {vdd-0.4}
rap ahigh ap 930
ran alow an 930

* selectors: the b input under test and two more clock loads
xsel ckp ckn ap an outp outn selp seln vbp_data vbn vdd vss sel_mcml
xsel2 ckp ckn ap an ap an sel2p sel2n vbp_data vbn vdd vss sel_mcml
xsel3 ckp ckn ap an ap an sel3p sel3n vbp_data vbn vdd vss sel_mcml
rsel2p vdd sel2p 10k
rsel2n vdd sel2n 10k
rsel3p vdd sel3p 10k
rsel3n vdd sel3n 10k
xcw_selp selp vss cparasitic c=30f ; route to the predriver
xcw_seln seln vss cparasitic c=30f ; route to the predriver

.control
save v(ckp) v(ckn) v(lastp) v(lastn) v(ck1) v(q) v(qn) v(xdut.gin) v(xdut.ginb)
+ v(outp) v(outn) v(xdut.tail) v(vbp_data) v(vbn) i(vsupdut)
tran 2p 15n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cmos2cml.txt v(ckp) v(ckn) v(lastp) v(lastn) v(ck1) v(q) v(qn) v(xdut.gin)
+ v(xdut.ginb) v(outp) v(outn) v(xdut.tail) v(vbp_data) v(vbn) i(vsupdut)
rusage totiter cputime
.endc
.end
