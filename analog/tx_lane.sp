.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ckinp ckinn iref
+ dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ main_b0 main_b1 main_u1 main_u2 main_u3 main_u4 main_u5 main_u6 main_u7 main_u8 main_u9 main_u10
+ main_u11 main_u12 main_u13 main_u14 main_u15 pre_b0 pre_b1 pre_u1 pre_u2 pre_u3 post_b0 post_b1
+ post_u1 post_u2 post_u3 post_u4 post_u5 post_u6 post_u7
+ term5 term4 term3 term2 term1 term0 rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0
+ det_sel det_swap cmp_clk decision rprec padp padn vdd vss

* bias
xbias iref vbn vdd vss bias
xrep_data vbn vbp_data vdd vss replica_bias
xrep_clock vbn vbp_clock vdd vss replica_bias

* data and clock
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1 ck1b
+ pre_ap pre_an pre_bp pre_bn main_ap main_an main_bp main_bn post_ap post_an post_bp post_bn
+ vbp_data vbn vdd vss serializer
xclk ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn ck1 ck1b
+ vbp_clock vbn vdd vss clock_path

* selectors
xsel_pre ckp ckn pre_ap pre_an pre_bp pre_bn spre_p spre_n vbp_data vbn vdd vss sel_mcml
xsel_main ckp ckn main_ap main_an main_bp main_bn smain_p smain_n vbp_data vbn vdd vss sel_mcml
xsel_post ckp ckn post_ap post_an post_bp post_bn spost_p spost_n vbp_data vbn vdd vss sel_mcml

* predrivers, sized 1:4:2 for the pre, main and post switch pairs
xpd_pre spre_p spre_n gpre_p gpre_n vgp vgh vbn vdd vss predriver units=1
xpd_main smain_p smain_n gmain_p gmain_n vgp vgh vbn vdd vss predriver units=4
xpd_post spost_p spost_n gpost_p gpost_n vgp vgh vbn vdd vss predriver units=2

* output stage
xdrv gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n
+ main_b0 main_b1 main_u1 main_u2 main_u3 main_u4 main_u5 main_u6 main_u7 main_u8 main_u9 main_u10
+ main_u11 main_u12 main_u13 main_u14 main_u15 pre_b0 pre_b1 pre_u1 pre_u2 pre_u3 post_b0 post_b1
+ post_u1 post_u2 post_u3 post_u4 post_u5 post_u6 post_u7
+ padp padn vgh vbn vdd vss driver

* switch-gate high level, through the predrivers' headers
xgate_ref vbn vgp vgh vdd vss gate_ref

xterm term5 term4 term3 term2 term1 term0 padp padn vdd vss term
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd

* clock distribution to the three selectors, about 300 um a side
xcw_ckp ckp vss cparasitic c=45f
xcw_ckn ckn vss cparasitic c=45f

* selector to predriver, about 40 um
xcw_spre_p spre_p vss cparasitic c=6f
xcw_spre_n spre_n vss cparasitic c=6f
xcw_smain_p smain_p vss cparasitic c=6f
xcw_smain_n smain_n vss cparasitic c=6f
xcw_spost_p spost_p vss cparasitic c=6f
xcw_spost_n spost_n vss cparasitic c=6f

* converter to selector, about 100 um across the aligner
xcw_pre_ap pre_ap vss cparasitic c=15f
xcw_pre_an pre_an vss cparasitic c=15f
xcw_pre_bp pre_bp vss cparasitic c=15f
xcw_pre_bn pre_bn vss cparasitic c=15f
xcw_main_ap main_ap vss cparasitic c=15f
xcw_main_an main_an vss cparasitic c=15f
xcw_main_bp main_bp vss cparasitic c=15f
xcw_main_bn main_bn vss cparasitic c=15f
xcw_post_ap post_ap vss cparasitic c=15f
xcw_post_an post_an vss cparasitic c=15f
xcw_post_bp post_bp vss cparasitic c=15f
xcw_post_bn post_bn vss cparasitic c=15f

* bias distribution across the lane
xcw_vbn vbn vss cparasitic c=200f
xcw_vbp_data vbp_data vss cparasitic c=50f
xcw_vbp_clock vbp_clock vss cparasitic c=50f
xcw_ck1 ck1 vss cparasitic c=10f
xcw_ck1b ck1b vss cparasitic c=10f

* detector: the selector clock's duty or the termination replica into one comparator
xdcc_sense ckp ckn dsp dsn vss dcc_sense
xterm_sense rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0 det_swap rprec tsp tsn vbn vdd vss term_sense
xdet_mux det_sel det_swap dsp dsn tsp tsn cmpp cmpn vdd vss det_mux
xcmp cmpp cmpn cmp_clk decision decision_b vdd vss strongarm
xpad_rprec rprec vdd vss pad_esd

* sense nodes to the mux, about 60 um, and the mux beside the comparator
xcw_dsp dsp vss cparasitic c=10f
xcw_dsn dsn vss cparasitic c=10f
xcw_tsp tsp vss cparasitic c=10f
xcw_tsn tsn vss cparasitic c=10f
xcw_cmpp cmpp vss cparasitic c=3f
xcw_cmpn cmpn vss cparasitic c=3f
xcw_decision_b decision_b vss cparasitic c=2f
.ends tx_lane
