.subckt clk_cmos_converter inp inn out vbn vdd vss

* input pair with mirror load
xm1 mirror inp common vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; steers the 400 uA tail on the clk_buf swing
xm2 amp inn common vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmt common vbn vss vss sg13_lv_nmos w=4u l=0.5u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 400 uA tail, 8 units of 50 uA
xmp1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 400 uA diode
xmp2 amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1:1 mirror pulls amp up
xcw_common common vss cparasitic c=2f ; pair to tail strap
xcw_mirror mirror vss cparasitic c=1f
xcw_amp amp vss cparasitic c=1f

* first inverter skewed for the timed rising edge
xmi1p stage1 amp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; weak pull-up keeps the amp load small
xmi1n stage1 amp vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; fast fall for the rising output
xcw_stage1 stage1 vss cparasitic c=1f

* output driver
xmi2p out stage1 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; rising edge into 110 fF of flop clocks and wire
xmi2n out stage1 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; falling edge is not timed
xcw_out out vss cparasitic c=2f ; up to the output pin

.ends clk_cmos_converter

.subckt clk_cmos inp inn ck1 ck1b vbn vdd vss
xck1 inp inn ck1 vbn vdd vss clk_cmos_converter
xck1b inn inp ck1b vbn vdd vss clk_cmos_converter
xcw_inp inp vss cparasitic c=3f ; 15 um of metal2 between the two converters
xcw_inn inn vss cparasitic c=3f ; 15 um of metal2 between the two converters
.ends clk_cmos
