.subckt cmos2cml in inb outp outn vbp vbn vdd vss

* starving bias
xmbn pbias vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one 50 uA tail unit
xmbp pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcw_pbias pbias vss cparasitic c=2f

* launch delay
* Each edge of the delay node is a 125 uA ramp from the tail bias, and the ramp sets where the
* data lands in the selector window. A CML delay chain gave the same delay with 95 to 160 ps
* edges at the selector pins.
xmsp1 sp1 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; 125 uA, 2.5 times xmbp, drawn as one device so the lane at ss and -40 C finds its operating point
xmp1 din in sp1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1 din in sn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsn1 sn1 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; 2.5 tail units wide, 125 uA
xmsp2 sp2 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmp2 dinb inb sp2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 dinb inb sn2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsn2 sn2 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* pair drivers
xmp3 gin din vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sharpens the 125 uA ramp into the pair gate
xmn3 gin din vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 ginb dinb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn4 ginb dinb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* switch pair
* gin and ginb cross near mid-rail, so both gates switch together and the tail stays on
* through the edge.
xm1 outn gin tail vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; steers the whole 0.6 mA on rail-to-rail gates
xm2 outp ginb tail vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmt tail vbn vss vss sg13_lv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.6 mA tail, 12 units of 50 uA

* loads
xrp vdd outp vss rppd w=0.6u l=1.885u ; 930 ohm, 555 ohm scaled to 0.6 mA
xrn vdd outn vss rppd w=0.6u l=1.885u
xmlp outp vbp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; triode trim, 4 um scaled to 0.6 mA
xmln outn vbp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u

* wire
xcw_sp1 sp1 vss cparasitic c=1f ; strap from each starving device to its inverter
xcw_sn1 sn1 vss cparasitic c=1f
xcw_sp2 sp2 vss cparasitic c=1f
xcw_sn2 sn2 vss cparasitic c=1f
xcw_din din vss cparasitic c=1f
xcw_dinb dinb vss cparasitic c=1f
xcw_gin gin vss cparasitic c=2f
xcw_ginb ginb vss cparasitic c=2f
xcw_tail tail vss cparasitic c=3f ; common source strap over the tail array
xcw_outp outp vss cparasitic c=3f ; wiring up to the output pin
xcw_outn outn vss cparasitic c=3f

.ends cmos2cml
