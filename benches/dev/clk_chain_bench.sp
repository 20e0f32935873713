* clock path bench netlist shared by the chain and dcc range decks

.param duty=0.5 code=0 acmode=0 ckflip=0 fromstatic=0 sharpstep=0
.param ucode={code < 0 ? code + 256 : code}
.param bit0={floor(ucode/1) - 2*floor(ucode/2)}
.param bit1={floor(ucode/2) - 2*floor(ucode/4)}
.param bit2={floor(ucode/4) - 2*floor(ucode/8)}
.param bit3={floor(ucode/8) - 2*floor(ucode/16)}
.param bit4={floor(ucode/16) - 2*floor(ucode/32)}
.param bit5={floor(ucode/32) - 2*floor(ucode/64)}
.param bit6={floor(ucode/64) - 2*floor(ucode/128)}
.param bit7={floor(ucode/128) - 2*floor(ucode/256)}
.param cklow={vdd - 0.4 + 0.2*acmode}
.param ckhigh={vdd - 0.2*acmode}
.param ckstart={ckflip ? ckhigh : cklow}
.param ckstop={ckflip ? cklow : ckhigh}

* supplies, one for each block
vdd vdd 0 {vdd}
vdd_dcc vdd_dcc 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_last vdd_last 0 {vdd}
vdd_sharp vdd_sharp 0 {vdd + sharpstep}
vdd_sel vdd_sel 0 {vdd}

* reference current and bias blocks
iiref vdd irefs dc 100u
rirefs vdd irefs 1meg
cirefs vdd irefs 1p
xbias irefs vbn vdd 0 bias
xrep_clock vbn vbp_clock vdd 0 replica_bias
xrep_data vbn vbp_data vdd 0 replica_bias

* 1 GHz clock, 50 ohm per side, 100 ps edges
* The clock starts from its mean level, so clk_sharp's coupling capacitors start charged
* as they run. fromstatic=1 starts it from the static levels instead.
.param ckmean={fromstatic ? cklow : cklow + 0.4*duty} ckmeanb={fromstatic ? ckhigh : ckhigh - 0.4*duty} ckmid={(cklow + ckhigh)/2}
vckp ckpsrc 0 dc {ckstart} ac 0.5 pwl(0 {ckmean} 0.2n {ckmean} 0.25n {ckmid} 0.3n {ckhigh}
+ {0.2n + duty*1n} {ckhigh} {0.3n + duty*1n} {cklow} 1.2n {cklow} 1.25n {ckmid}) r=0.25n
vckn cknsrc 0 dc {ckstop} ac 0.5 180 pwl(0 {ckmeanb} 0.2n {ckmeanb} 0.25n {ckmid} 0.3n {cklow}
+ {0.2n + duty*1n} {cklow} {0.3n + duty*1n} {ckhigh} 1.2n {ckhigh} 1.25n {ckmid}) r=0.25n
rckp ckpsrc ckp 50
rckn cknsrc ckn 50
ccp ckp 0 20f
ccn ckn 0 20f

* dcc code from standard cells
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
vb4 b4 0 {vdd*bit4}
vb5 b5 0 {vdd*bit5}
vb6 b6 0 {vdd*bit6}
vb7 b7 0 {vdd*bit7}
xbd0 dcc0 b0 vdd 0 sg13g2_buf_1
xbd1 dcc1 b1 vdd 0 sg13g2_buf_1
xbd2 dcc2 b2 vdd 0 sg13g2_buf_1
xbd3 dcc3 b3 vdd 0 sg13g2_buf_1
xbd4 dcc4 b4 vdd 0 sg13g2_buf_1
xbd5 dcc5 b5 vdd 0 sg13g2_buf_1
xbd6 dcc6 b6 vdd 0 sg13g2_buf_1
xbd7 dcc7 b7 vdd 0 sg13g2_buf_1

* clock path as in clock_path, one supply per block
xdcc ckp ckn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 dccp dccn vbp_clock vbn vdd_dcc 0 clk_dcc
xbuf dccp dccn bufp bufn vbp_clock vbn vdd_buf 0 clk_buf
xsharp bufp bufn ck1 ck1b sharpp sharpn vdd_sharp 0 clk_sharp
xlast sharpp sharpn lastp lastn vbp_clock vbn vdd_last 0 clk_last
xcw_dccp dccp 0 cparasitic c=3f
xcw_dccn dccn 0 cparasitic c=3f
xcw_bufp bufp 0 cparasitic c=3f
xcw_bufn bufn 0 cparasitic c=3f
xcw_sharpp sharpp 0 cparasitic c=3f
xcw_sharpn sharpn 0 cparasitic c=3f

* aligner clock load
xcw_ck1 ck1 0 cparasitic c=10f
xcw_ck1b ck1b 0 cparasitic c=10f
cflop1 ck1 0 100f
cflop1b ck1b 0 100f

* route to the selectors, as in tx_lane
xcw_ckp lastp 0 cparasitic c=45f
xcw_ckn lastn 0 cparasitic c=45f

* three selectors with idle data, a high and b low
vap ap 0 {vdd}
van an 0 {vdd - 0.4}
vbp bp 0 {vdd - 0.4}
vbn_data bn 0 {vdd}
xsel1 lastp lastn ap an bp bn sel1p sel1n vbp_data vbn vdd_sel 0 sel_mcml
xsel2 lastp lastn ap an bp bn sel2p sel2n vbp_data vbn vdd_sel 0 sel_mcml
xsel3 lastp lastn ap an bp bn sel3p sel3n vbp_data vbn vdd_sel 0 sel_mcml
csel1p sel1p 0 20f
csel1n sel1n 0 20f
csel2p sel2p 0 20f
csel2n sel2n 0 20f
csel3p sel3p 0 20f
csel3n sel3n 0 20f

* dcc_sense input, 20 fF per side
xcsp lastp 0 cap_cmim w=3.65u l=3.65u
xcsn lastn 0 cap_cmim w=3.65u l=3.65u
