.subckt term term5 term4 term3 term2 term1 term0 padp padn vdd vss

* code inverters, a high bit turns its pmos switches on
xmn5 gate5 term5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp5 gate5 term5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn4 gate4 term4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 gate4 term4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn3 gate3 term3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp3 gate3 term3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 gate2 term2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 gate2 term2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1 gate1 term1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp1 gate1 term1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn0 gate0 term0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp0 gate0 term0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

xcw_gate5 gate5 vss cparasitic c=10f ; 60 um of metal1 to both legs
xcw_gate4 gate4 vss cparasitic c=10f ; 60 um of metal1 to both legs
xcw_gate3 gate3 vss cparasitic c=10f ; 60 um of metal1 to both legs
xcw_gate2 gate2 vss cparasitic c=10f ; 60 um of metal1 to both legs
xcw_gate1 gate1 vss cparasitic c=10f ; 60 um of metal1 to both legs
xcw_gate0 gate0 vss cparasitic c=10f ; 60 um of metal1 to both legs

* legs
* Every resistor has the fixed leg's 4.25 um length, so heads and body share alike in every leg.
* Trim bits are built from one 0.5 um segment, as parallel copies from bit 2 up and series strings
* below, so the binary ratio holds at every corner. Short segments leave the off switches' drains
* as most of what an off leg adds to the pad, and each switch pair shares its drain for that reason.
* The always-on leg is there for the replica. Its 32-code offset comes out of switchless fixed
* segments, so the driver carries those 32 units behind a switch of the same share instead.

* padp leg
xrp_fixed vdd padp vss rppd w=16.35u l=4.25u ; about 72 ohm, 59 with the always-on leg, 0.63 mA/um at a 0.54 V drop at ff and -40 C
xsw_pa leg_pa vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=16 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; gate tied low, a copy of bit 5
xrp_pa leg_pa padp vss rppd w=0.5u l=4.25u m=8
xsw_p5 leg_p5 gate5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=16 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 2 um a unit, about 11% of its resistor at tt
xrp_p5 leg_p5 padp vss rppd w=0.5u l=4.25u m=8 ; 32 units
xsw_p4 leg_p4 gate4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=8 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrp_p4 leg_p4 padp vss rppd w=0.5u l=4.25u m=4
xsw_p3 leg_p3 gate3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrp_p3 leg_p3 padp vss rppd w=0.5u l=4.25u m=2
xsw_p2 leg_p2 gate2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrp_p2 leg_p2 padp vss rppd w=0.5u l=4.25u m=1
xsw_p1 leg_p1 gate1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrp_p1_1 leg_p1 link_p1_1 vss rppd w=0.5u l=4.25u
xrp_p1_2 link_p1_1 padp vss rppd w=0.5u l=4.25u
xsw_p0 leg_p0 gate0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrp_p0_1 leg_p0 link_p0_1 vss rppd w=0.5u l=4.25u ; 1 unit is 4 segments, about 9.3 kohm
xrp_p0_2 link_p0_1 link_p0_2 vss rppd w=0.5u l=4.25u
xrp_p0_3 link_p0_2 link_p0_3 vss rppd w=0.5u l=4.25u
xrp_p0_4 link_p0_3 padp vss rppd w=0.5u l=4.25u

* padn leg
xrn_fixed vdd padn vss rppd w=16.35u l=4.25u
xsw_na leg_na vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=16 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrn_na leg_na padn vss rppd w=0.5u l=4.25u m=8
xsw_n5 leg_n5 gate5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=16 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrn_n5 leg_n5 padn vss rppd w=0.5u l=4.25u m=8
xsw_n4 leg_n4 gate4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=8 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrn_n4 leg_n4 padn vss rppd w=0.5u l=4.25u m=4
xsw_n3 leg_n3 gate3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrn_n3 leg_n3 padn vss rppd w=0.5u l=4.25u m=2
xsw_n2 leg_n2 gate2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrn_n2 leg_n2 padn vss rppd w=0.5u l=4.25u m=1
xsw_n1 leg_n1 gate1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xrn_n1_1 leg_n1 link_n1_1 vss rppd w=0.5u l=4.25u
xrn_n1_2 link_n1_1 padn vss rppd w=0.5u l=4.25u
xsw_n0 leg_n0 gate0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrn_n0_1 leg_n0 link_n0_1 vss rppd w=0.5u l=4.25u
xrn_n0_2 link_n0_1 link_n0_2 vss rppd w=0.5u l=4.25u
xrn_n0_3 link_n0_2 link_n0_3 vss rppd w=0.5u l=4.25u
xrn_n0_4 link_n0_3 padn vss rppd w=0.5u l=4.25u

* wire load
xcw_leg_pa leg_pa vss cparasitic c=4f ; switch drain to resistor head
xcw_leg_p5 leg_p5 vss cparasitic c=4f ; switch drain to resistor head
xcw_leg_p4 leg_p4 vss cparasitic c=3f ; switch drain to resistor head
xcw_leg_p3 leg_p3 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg_p2 leg_p2 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg_p1 leg_p1 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg_p0 leg_p0 vss cparasitic c=2f ; switch drain to resistor head
xcw_link_p1_1 link_p1_1 vss cparasitic c=0.5f ; segment link
xcw_link_p0_1 link_p0_1 vss cparasitic c=0.5f ; segment link
xcw_link_p0_2 link_p0_2 vss cparasitic c=0.5f ; segment link
xcw_link_p0_3 link_p0_3 vss cparasitic c=0.5f ; segment link
xcw_leg_na leg_na vss cparasitic c=4f ; switch drain to resistor head
xcw_leg_n5 leg_n5 vss cparasitic c=4f ; switch drain to resistor head
xcw_leg_n4 leg_n4 vss cparasitic c=3f ; switch drain to resistor head
xcw_leg_n3 leg_n3 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg_n2 leg_n2 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg_n1 leg_n1 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg_n0 leg_n0 vss cparasitic c=2f ; switch drain to resistor head
xcw_link_n1_1 link_n1_1 vss cparasitic c=0.5f ; segment link
xcw_link_n0_1 link_n0_1 vss cparasitic c=0.5f ; segment link
xcw_link_n0_2 link_n0_2 vss cparasitic c=0.5f ; segment link
xcw_link_n0_3 link_n0_3 vss cparasitic c=0.5f ; segment link
xcw_padp padp vss cparasitic c=6f ; 25 um of 4 um wide metal3 joining the legs
xcw_padn padn vss cparasitic c=6f ; 25 um of 4 um wide metal3 joining the legs

.ends term
