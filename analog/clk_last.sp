.subckt clk_last inp inn outp outn vbp vbn vdd vss

* loads
* Both load parts are the 1 mA clock load scaled by 3 mA / 1.25, so the replica's vbp for a
* 0.4 V family swing gives about 0.5 V here and the high level stays at vdd.
xrp vdd outp vss rppd w=2.4u l=1.865u ; 231 ohm, the 1 mA load scaled by 2.4
xrn vdd outn vss rppd w=2.4u l=1.865u ; matches xrp
xmlp outp vbp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u ; triode trim, the 4u load scaled by 2.4
xmln outn vbp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u ; matches xmlp

* input pair and tail
xm1 outn inp tail vss sg13_lv_nmos w=52u l=0.13u ng=26 ad=10.48p as=9.88p pd=66.48u ps=61.88u ; low vgs at 3 mA keeps the tail saturated at ss 125 C
xm2 outp inn tail vss sg13_lv_nmos w=52u l=0.13u ng=26 ad=10.48p as=9.88p pd=66.48u ps=61.88u ; matches xm1
xmt tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=60 ad=0.76p as=0.76p pd=4.38u ps=4.38u ; 3 mA tail, 60 units of 50 uA

.ends clk_last
