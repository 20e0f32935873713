.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1 ck1b
+ pre_ap pre_an pre_bp pre_bn main_ap main_an main_bp main_bn post_ap post_an post_bp post_bn
+ vbp vbn vdd vss

* 250 Mb/s to 500 Mb/s
xs0 d0 d4 ck250 ck250b s0 vdd vss latch_mux2
xs1 d2 d6 ck250 ck250b s1 vdd vss latch_mux2
xs2 d1 d5 ck250 ck250b s2 vdd vss latch_mux2
xs3 d3 d7 ck250 ck250b s3 vdd vss latch_mux2

* 500 Mb/s to 1 Gb/s
xeven s0 s1 ck500 ck500b even vdd vss latch_mux2
xodd s2 s3 ck500 ck500b odd vdd vss latch_mux2

* retiming on ck1 and ck1b
xalign even odd ck1 ck1b pre_a pre_a_n pre_b pre_b_n main_a main_a_n main_b main_b_n
+ post_a post_a_n post_b post_b_n vdd vss tap_align

* to the selectors
xc_pre_a pre_a pre_a_n pre_ap pre_an vbp vbn vdd vss cmos2cml
xc_pre_b pre_b pre_b_n pre_bp pre_bn vbp vbn vdd vss cmos2cml
xc_main_a main_a main_a_n main_ap main_an vbp vbn vdd vss cmos2cml
xc_main_b main_b main_b_n main_bp main_bn vbp vbn vdd vss cmos2cml
xc_post_a post_a post_a_n post_ap post_an vbp vbn vdd vss cmos2cml
xc_post_b post_b post_b_n post_bp post_bn vbp vbn vdd vss cmos2cml

* post flop output loads
* The pre and main flop outputs also feed the next flop's master, so the post outputs carry
* the same gates to launch at the same time.
xdpa_p vdd post_a vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one master input, 4 um and 2 um
xdpa_n vss post_a vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdpan_p vdd post_a_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdpan_n vss post_a_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdpb_p vdd post_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdpb_n vss post_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdpbn_p vdd post_b_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdpbn_n vss post_b_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tree and aligner wiring, about 30 um each
xcw_s0 s0 vss cparasitic c=5f
xcw_s1 s1 vss cparasitic c=5f
xcw_s2 s2 vss cparasitic c=5f
xcw_s3 s3 vss cparasitic c=5f
xcw_even even vss cparasitic c=5f
xcw_odd odd vss cparasitic c=5f
.ends serializer
