* behavioural stand-ins for the lane's leaf blocks, development only

* sampled-analog flip-flop and latch: switches onto small capacitors, then a buffer
.model sd_on sw(vt=0.6 vh=0.05 ron=100 roff=1e12)

.subckt sd_latch d en q
s1 d m en 0 sd_on
cm m 0 10f
bq qi 0 v=0.6+0.6*tanh(20*(v(m)-0.6))
rq qi q 500
cq q 0 40f
.ends sd_latch

.subckt sd_ff d ck q
bckn ckn 0 v=1.2-v(ck)
xm d ckn m sd_latch
xs m ck q sd_latch
.ends sd_ff

.subckt latch_mux2 d0 d1 ck ckb q vdd vss
xf0 d0 ckb p0 sd_ff
xf1 d1 ckb p1 sd_ff
xl p1 ck l1 sd_latch
bq qi 0 v=0.6+0.6*tanh(20*((v(ck)>0.6)*(v(p0)-0.6)+(v(ck)<=0.6)*(v(l1)-0.6)))
rq qi q 500
cq q 0 40f
.ends latch_mux2

.subckt tap_align even odd ck1 ck1b pre_a pre_an pre_b pre_bn main_a main_an main_b main_bn
+ post_a post_an post_b post_bn vdd vss
x1 even ck1 pre_b sd_ff
x2 pre_b ck1b main_a sd_ff
x3 main_a ck1 post_b sd_ff
x4 odd ck1 odd_reg sd_ff
x5 odd_reg ck1b pre_a sd_ff
x6 pre_a ck1 main_b sd_ff
x7 main_b ck1b post_a sd_ff
bpre_an pre_an 0 v=1.2-v(pre_a)
bpre_bn pre_bn 0 v=1.2-v(pre_b)
bmain_an main_an 0 v=1.2-v(main_a)
bmain_bn main_bn 0 v=1.2-v(main_b)
bpost_an post_an 0 v=1.2-v(post_a)
bpost_bn post_bn 0 v=1.2-v(post_b)
.ends tap_align

* cml stages: tanh of the input, then an rc for the edge
.subckt cmos2cml in inb outp outn vbp vbn vdd vss
bp xp 0 v=v(vdd)-0.2+0.2*tanh(5*(v(in)-v(inb)))
bn xn 0 v=v(vdd)-0.2-0.2*tanh(5*(v(in)-v(inb)))
rp xp outp 1k
rn xn outn 1k
cp outp 0 80f
cn outn 0 80f
.ends cmos2cml

.subckt clk_dcc ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 outp outn vbp vbn vdd vss
bp xp 0 v=v(vdd)-0.2+0.2*tanh(8*(v(ckinp)-v(ckinn)))
bn xn 0 v=v(vdd)-0.2-0.2*tanh(8*(v(ckinp)-v(ckinn)))
rp xp outp 400
rn xn outn 400
cp outp 0 50f
cn outn 0 50f
.ends clk_dcc

.subckt clk_buf inp inn outp outn vbp vbn vdd vss
bp xp 0 v=v(vdd)-0.2+0.2*tanh(8*(v(inp)-v(inn)))
bn xn 0 v=v(vdd)-0.2-0.2*tanh(8*(v(inp)-v(inn)))
rp xp outp 400
rn xn outn 400
cp outp 0 30f
cn outn 0 30f
.ends clk_buf

.subckt clk_last inp inn outp outn vbp vbn vdd vss
bp xp 0 v=v(vdd)-0.2+0.2*tanh(8*(v(inp)-v(inn)))
bn xn 0 v=v(vdd)-0.2-0.2*tanh(8*(v(inp)-v(inn)))
rp xp outp 100
rn xn outn 100
cp outp 0 50f
cn outn 0 50f
.ends clk_last

.subckt clk_sharp inp inn ck1 ck1b lastp lastn vdd vss
bp xp 0 v=0.6+0.6*tanh(20*(v(inp)-v(inn)))
bn xn 0 v=0.6-0.6*tanh(20*(v(inp)-v(inn)))
rp xp ck1 100
rn xn ck1b 100
cp ck1 0 100f
cn ck1b 0 100f
vlastp ck1 lastp 0
vlastn ck1b lastn 0
.ends clk_sharp

.subckt sel_mcml ckp ckn ap an bp bn outp outn vbp vbn vdd vss
bs s 0 v=0.5+0.5*tanh(15*(v(ckp)-v(ckn)))
bp xp 0 v=v(vdd)-0.2+0.2*tanh(8*(v(s)*(v(ap)-v(an))+(1-v(s))*(v(bp)-v(bn))))
bn xn 0 v=v(vdd)-0.2-0.2*tanh(8*(v(s)*(v(ap)-v(an))+(1-v(s))*(v(bp)-v(bn))))
rp xp outp 400
rn xn outn 400
cp outp 0 40f
cn outn 0 40f
.ends sel_mcml

.subckt predriver inp inn outp outn vgp vgh vbn vdd vss units=1
bp xp 0 v=v(vdd)-0.2+0.2*tanh(8*(v(inp)-v(inn)))
bn xn 0 v=v(vdd)-0.2-0.2*tanh(8*(v(inp)-v(inn)))
rp xp outp 400
rn xn outn 400
cp outp 0 50f
cn outn 0 50f
.ends predriver

* driver: each tap's current steered by tanh of its input, pre and post crossed
.subckt driver main_p main_n pre_p pre_n post_p post_n
+ main_b0 main_b1 main_u1 main_u2 main_u3 main_u4 main_u5 main_u6 main_u7 main_u8 main_u9 main_u10
+ main_u11 main_u12 main_u13 main_u14 main_u15 pre_b0 pre_b1 pre_u1 pre_u2 pre_u3 post_b0 post_b1
+ post_u1 post_u2 post_u3 post_u4 post_u5 post_u6 post_u7
+ padp padn vbn vdd vss
.param unit=175u
bm_code mcode 0 v=1*(v(main_b0)>0.6)+2*(v(main_b1)>0.6)+4*(v(main_u1)>0.6)+4*(v(main_u2)>0.6)+4*(v(main_u3)>0.6)+4*(v(main_u4)>0.6)+4*(v(main_u5)>0.6)+4*(v(main_u6)>0.6)+4*(v(main_u7)>0.6)+4*(v(main_u8)>0.6)+4*(v(main_u9)>0.6)+4*(v(main_u10)>0.6)+4*(v(main_u11)>0.6)+4*(v(main_u12)>0.6)+4*(v(main_u13)>0.6)+4*(v(main_u14)>0.6)+4*(v(main_u15)>0.6)+1
bp_code pcode 0 v=1*(v(pre_b0)>0.6)+2*(v(pre_b1)>0.6)+4*(v(pre_u1)>0.6)+4*(v(pre_u2)>0.6)+4*(v(pre_u3)>0.6)
bq_code qcode 0 v=1*(v(post_b0)>0.6)+2*(v(post_b1)>0.6)+4*(v(post_u1)>0.6)+4*(v(post_u2)>0.6)+4*(v(post_u3)>0.6)+4*(v(post_u4)>0.6)+4*(v(post_u5)>0.6)+4*(v(post_u6)>0.6)+4*(v(post_u7)>0.6)
bmain padn padp i=unit*v(mcode)*0.5*tanh(10*(v(main_p)-v(main_n)))
bpre padp padn i=unit*v(pcode)*0.5*tanh(10*(v(pre_p)-v(pre_n)))
bpost padp padn i=unit*v(qcode)*0.5*tanh(10*(v(post_p)-v(post_n)))
bcm1 padp vss i=unit*32
bcm2 padn vss i=unit*32
cdp padp 0 300f
cdn padn 0 300f
.ends driver

.subckt term term5 term4 term3 term2 term1 term0 padp padn vdd vss
rp vdd padp 50
rn vdd padn 50
.ends term

.subckt pad_esd pad vdd vss
cp pad 0 200f
.ends pad_esd

.subckt bias iref vbn vdd vss
rin iref vss 5k
vb vbn vss 0.48
.ends bias

.subckt replica_bias vbn vbp vdd vss
vb vbp vss 0.3
.ends replica_bias
