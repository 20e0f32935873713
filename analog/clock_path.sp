.subckt clock_path ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn ck1 ck1b
+ vbp vbn vdd vss
xdcc ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 c1p c1n vbp vbn vdd vss clk_dcc
xbuf c1p c1n c2p c2n vbp vbn vdd vss clk_buf
xlast c2p c2n ckp ckn vbp vbn vdd vss clk_last
* clk_cmos taps clk_buf rather than clk_last, which takes clk_last's delay out of the CMOS
* launch path and moves the launch nearer the middle of the selector window
xcmos c2p c2n ck1 ck1b vbn vdd vss clk_cmos

* stage to stage, about 20 um
xcw_c1p c1p vss cparasitic c=3f
xcw_c1n c1n vss cparasitic c=3f
xcw_c2p c2p vss cparasitic c=3f
xcw_c2n c2n vss cparasitic c=3f
.ends clock_path
