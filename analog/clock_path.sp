.subckt clock_path ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn ck1 ck1b
+ vbp vbn vdd vss
xdcc ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 c1p c1n vbp vbn vdd vss clk_dcc
xbuf c1p c1n c2p c2n vbp vbn vdd vss clk_buf
* ck1 and clk_last's input leave clk_sharp from one shared node, so the launch and the
* selector clock follow the same stages up to clk_last
xsharp c2p c2n ck1 ck1b c3p c3n vdd vss clk_sharp
xlast c3p c3n ckp ckn vbp vbn vdd vss clk_last

* stage to stage, about 20 um; clk_buf carries its own 20 um route to clk_sharp
xcw_c1p c1p vss cparasitic c=3f
xcw_c1n c1n vss cparasitic c=3f
xcw_c3p c3p vss cparasitic c=3f
xcw_c3n c3n vss cparasitic c=3f
.ends clock_path
