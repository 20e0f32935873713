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
xm2p s2n s1p t2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; low vgs keeps the tail saturated at ss 125 C once settled, not through every edge
xm2n s2p s1n t2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xmt2 t2 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=6 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.3 mA tail, 6 units of 50 uA

* stage 3, 1.3 mA
* The load is the 1 mA clock load scaled by 1.3 mA / 1.25, so the family vbp gives about 0.5 V.
xr3p vdd outp vss rppd w=1.04u l=1.865u ; 534 ohm, the 1 mA load scaled by 1.04
xr3n vdd outn vss rppd w=1.04u l=1.865u
xml3p outp vbp vdd vdd sg13_lv_pmos w=4.16u l=0.13u ng=2 ad=0.7904p as=1.414p pd=4.92u ps=9.68u ; triode trim, the 4u load scaled by 1.04
xml3n outn vbp vdd vdd sg13_lv_pmos w=4.16u l=0.13u ng=2 ad=0.7904p as=1.414p pd=4.92u ps=9.68u
xm3p outn s2p t3 vss sg13_lv_nmos w=28u l=0.13u ng=14 ad=5.32p as=5.92p pd=33.32u ps=37.92u ; low vgs keeps the tail saturated at ss 125 C once settled, not through every edge
xm3n outp s2n t3 vss sg13_lv_nmos w=28u l=0.13u ng=14 ad=5.32p as=5.92p pd=33.32u ps=37.92u
xmt3 t3 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=26 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1.3 mA tail, 26 units of 50 uA

* wire estimates
xcw_s1p s1p vss cparasitic c=3f ; 10 um between stages
xcw_s1n s1n vss cparasitic c=3f ; 10 um between stages
xcw_s2p s2p vss cparasitic c=3f ; 10 um between stages
xcw_s2n s2n vss cparasitic c=3f ; 10 um between stages
xcw_outp outp vss cparasitic c=8f ; 40 um of metal2 to clk_last and clk_cmos
xcw_outn outn vss cparasitic c=8f ; 40 um of metal2 to clk_last and clk_cmos
xcw_t1 t1 vss cparasitic c=2f ; short strap to the tail units
xcw_t2 t2 vss cparasitic c=2f ; short strap to the tail units
xcw_t3 t3 vss cparasitic c=3f ; short strap to the tail units

.ends clk_buf
