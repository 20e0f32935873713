.subckt cmos2cml in inb outp outn vbp vbn vdd vss

* switch pair
* in and inb come from matched flop outputs and cross near mid-rail, so
* both gates switch together and the tail stays on through the edge.
xm1 outn in tail vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; tail above 0.25 V at ss and -40 C
xm2 outp inb tail vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmt tail vbn vss vss sg13_lv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.6 mA tail, 12 units of 50 uA
xcw_tail tail vss cparasitic c=3f ; common source strap over the tail array

* loads
xrp vdd outp vss rppd w=0.6u l=1.885u ; 930 ohm, 555 ohm scaled to 0.6 mA
xrn vdd outn vss rppd w=0.6u l=1.885u ; 930 ohm, 555 ohm scaled to 0.6 mA
xmlp outp vbp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; triode trim, 4 um scaled to 0.6 mA
xmln outn vbp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; triode trim, 4 um scaled to 0.6 mA
xcw_outp outp vss cparasitic c=3f ; wiring up to the output pin
xcw_outn outn vss cparasitic c=3f

.ends cmos2cml
