.subckt clk_buf inp inn outp outn vbp vbn vdd vss

* stage 1, 0.2 mA
* A 0.4 V CML stage gains only about 2 on the slow clk_dcc ramp, so stages 1 and 2 swing
* about 0.6 V on plain rppd loads for more gain.
xr1p vdd s1p vss rppd w=0.5u l=5.5u ; 3 kohm, 0.6 V at 0.2 mA
xr1n vdd s1n vss rppd w=0.5u l=5.5u
xm1p s1n inp t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; gain over speed, light load on clk_dcc
xm1n s1p inn t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmt1 t1 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.2 mA tail, 4 units of 50 uA

* stage 2, 0.3 mA
xr2p vdd s2p vss rppd w=0.5u l=3.577u ; 2 kohm, 0.6 V at 0.3 mA
xr2n vdd s2n vss rppd w=0.5u l=3.577u
xm2p s2n s1p t2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; low vgs keeps the tail in saturation 400 ps after each crossing at ss 125 C
xm2n s2p s1n t2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xmt2 t2 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=6 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.3 mA tail, 6 units of 50 uA

* stage 3, 0.6 mA
* Only clk_sharp's input pairs load this stage, 4 um of gate on each output, so 0.6 mA is
* enough. Its loads are plain rppd like stages 1 and 2, and vbp is not used.
xr3p vdd outp vss rppd w=0.5u l=1.65u ; 1 kohm, 0.6 V at 0.6 mA
xr3n vdd outn vss rppd w=0.5u l=1.65u
xm3p outn s2p t3 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; low vgs keeps the tail in saturation 400 ps after each crossing at ss 125 C
xm3n outp s2n t3 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xmt3 t3 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.6 mA tail, 12 units of 50 uA

* wire estimates
xcw_s1p s1p vss cparasitic c=3f ; 10 um between stages
xcw_s1n s1n vss cparasitic c=3f ; 10 um between stages
xcw_s2p s2p vss cparasitic c=3f ; 10 um between stages
xcw_s2n s2n vss cparasitic c=3f ; 10 um between stages
xcw_outp outp vss cparasitic c=4f ; 20 um of metal2 to clk_sharp
xcw_outn outn vss cparasitic c=4f ; 20 um of metal2 to clk_sharp
xcw_t1 t1 vss cparasitic c=2f ; short strap to the tail units
xcw_t2 t2 vss cparasitic c=2f ; short strap to the tail units
xcw_t3 t3 vss cparasitic c=2f ; short strap to the tail units

.ends clk_buf
