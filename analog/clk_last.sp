.subckt clk_last inp inn outp outn vbp vbn vdd vss

* loads
* Both load parts are the 1 mA clock load scaled by 3 mA / 1.25, so the replica's vbp for a
* 0.4 V family swing gives about 0.5 V here and the high level stays at vdd.
xrp vdd outp vss rppd w=2.4u l=1.865u ; 231 ohm, the 1 mA load scaled by 2.4
xrn vdd outn vss rppd w=2.4u l=1.865u ; matches xrp
xmlp outp vbp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u ; triode trim, the 4u load scaled by 2.4
xmln outn vbp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u ; matches xmlp

* input pair and tail
xm1 outn inp tail vss sg13_lv_nmos w=52u l=0.13u ng=26 ad=9.88p as=10.48p pd=61.88u ps=66.48u ; low vgs at 3 mA keeps the tail saturated at ss 125 C
xm2 outp inn tail vss sg13_lv_nmos w=52u l=0.13u ng=26 ad=9.88p as=10.48p pd=61.88u ps=66.48u ; matches xm1
xmt tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=60 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 3 mA tail, 60 units of 50 uA

* wire estimates
xcw_outp outp vss cparasitic c=10f ; drain and load straps inside the cell
xcw_outn outn vss cparasitic c=10f ; drain and load straps inside the cell
xcw_tail tail vss cparasitic c=6f ; strap over the tail array

.ends clk_last
