.subckt term_sense rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0 swap rprec sp sn vbn vdd vss

* code inverters, a high bit turns its pmos switch on
xmn6 gate6 rterm6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp6 gate6 rterm6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn5 gate5 rterm5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp5 gate5 rterm5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn4 gate4 rterm4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp4 gate4 rterm4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn3 gate3 rterm3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp3 gate3 rterm3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2 gate2 rterm2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp2 gate2 rterm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn1 gate1 rterm1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp1 gate1 rterm1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn0 gate0 rterm0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp0 gate0 rterm0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica of one termination leg at 1:8
* Each fixed segment copies the driver's fixed leg, so heads and body keep the driver's share.
* The driver's always-on leg is left out, so replica code 0 is driver code -32 at every corner.
xrf1 vdd fix1 vss rppd w=16.35u l=4.25u ; one eighth of the fixed leg
xrf2 fix1 fix2 vss rppd w=16.35u l=4.25u
xrf3 fix2 fix3 vss rppd w=16.35u l=4.25u
xrf4 fix3 fix4 vss rppd w=16.35u l=4.25u
xrf5 fix4 fix5 vss rppd w=16.35u l=4.25u
xrf6 fix5 fix6 vss rppd w=16.35u l=4.25u
xrf7 fix6 fix7 vss rppd w=16.35u l=4.25u
xrf8 fix7 replica vss rppd w=16.35u l=4.25u

* trim legs
* Each unit is 8 driver units in series, the same 0.5 um by 4.25 um segments, and each switch is an
* eighth of the driver's, so the switch keeps the driver's share of every leg.
* bit 6, 64 units
xsw6 leg6 gate6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 0.25 um a unit
xr6_1 leg6 link6_1 vss rppd w=0.5u l=4.25u m=16
xr6_2 link6_1 link6_2 vss rppd w=0.5u l=4.25u m=16
xr6_3 link6_2 link6_3 vss rppd w=0.5u l=4.25u m=16
xr6_4 link6_3 link6_4 vss rppd w=0.5u l=4.25u m=16
xr6_5 link6_4 link6_5 vss rppd w=0.5u l=4.25u m=16
xr6_6 link6_5 link6_6 vss rppd w=0.5u l=4.25u m=16
xr6_7 link6_6 link6_7 vss rppd w=0.5u l=4.25u m=16
xr6_8 link6_7 replica vss rppd w=0.5u l=4.25u m=16

* bit 5, 32 units
xsw5 leg5 gate5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xr5_1 leg5 link5_1 vss rppd w=0.5u l=4.25u m=8
xr5_2 link5_1 link5_2 vss rppd w=0.5u l=4.25u m=8
xr5_3 link5_2 link5_3 vss rppd w=0.5u l=4.25u m=8
xr5_4 link5_3 link5_4 vss rppd w=0.5u l=4.25u m=8
xr5_5 link5_4 link5_5 vss rppd w=0.5u l=4.25u m=8
xr5_6 link5_5 link5_6 vss rppd w=0.5u l=4.25u m=8
xr5_7 link5_6 link5_7 vss rppd w=0.5u l=4.25u m=8
xr5_8 link5_7 replica vss rppd w=0.5u l=4.25u m=8

* bit 4, 16 units
xsw4 leg4 gate4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xr4_1 leg4 link4_1 vss rppd w=0.5u l=4.25u m=4
xr4_2 link4_1 link4_2 vss rppd w=0.5u l=4.25u m=4
xr4_3 link4_2 link4_3 vss rppd w=0.5u l=4.25u m=4
xr4_4 link4_3 link4_4 vss rppd w=0.5u l=4.25u m=4
xr4_5 link4_4 link4_5 vss rppd w=0.5u l=4.25u m=4
xr4_6 link4_5 link4_6 vss rppd w=0.5u l=4.25u m=4
xr4_7 link4_6 link4_7 vss rppd w=0.5u l=4.25u m=4
xr4_8 link4_7 replica vss rppd w=0.5u l=4.25u m=4

* bit 3, 8 units
xsw3 leg3 gate3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr3_1 leg3 link3_1 vss rppd w=0.5u l=4.25u m=2
xr3_2 link3_1 link3_2 vss rppd w=0.5u l=4.25u m=2
xr3_3 link3_2 link3_3 vss rppd w=0.5u l=4.25u m=2
xr3_4 link3_3 link3_4 vss rppd w=0.5u l=4.25u m=2
xr3_5 link3_4 link3_5 vss rppd w=0.5u l=4.25u m=2
xr3_6 link3_5 link3_6 vss rppd w=0.5u l=4.25u m=2
xr3_7 link3_6 link3_7 vss rppd w=0.5u l=4.25u m=2
xr3_8 link3_7 replica vss rppd w=0.5u l=4.25u m=2

* bit 2, 4 units
xsw2 leg2 gate2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr2_1 leg2 link2_1 vss rppd w=0.5u l=4.25u
xr2_2 link2_1 link2_2 vss rppd w=0.5u l=4.25u
xr2_3 link2_2 link2_3 vss rppd w=0.5u l=4.25u
xr2_4 link2_3 link2_4 vss rppd w=0.5u l=4.25u
xr2_5 link2_4 link2_5 vss rppd w=0.5u l=4.25u
xr2_6 link2_5 link2_6 vss rppd w=0.5u l=4.25u
xr2_7 link2_6 link2_7 vss rppd w=0.5u l=4.25u
xr2_8 link2_7 replica vss rppd w=0.5u l=4.25u

* bit 1, 2 units
xsw1 leg1 gate1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr1_1 leg1 link1_1 vss rppd w=0.5u l=4.25u
xr1_2 link1_1 link1_2 vss rppd w=0.5u l=4.25u
xr1_3 link1_2 link1_3 vss rppd w=0.5u l=4.25u
xr1_4 link1_3 link1_4 vss rppd w=0.5u l=4.25u
xr1_5 link1_4 link1_5 vss rppd w=0.5u l=4.25u
xr1_6 link1_5 link1_6 vss rppd w=0.5u l=4.25u
xr1_7 link1_6 link1_7 vss rppd w=0.5u l=4.25u
xr1_8 link1_7 link1_8 vss rppd w=0.5u l=4.25u
xr1_9 link1_8 link1_9 vss rppd w=0.5u l=4.25u
xr1_10 link1_9 link1_10 vss rppd w=0.5u l=4.25u
xr1_11 link1_10 link1_11 vss rppd w=0.5u l=4.25u
xr1_12 link1_11 link1_12 vss rppd w=0.5u l=4.25u
xr1_13 link1_12 link1_13 vss rppd w=0.5u l=4.25u
xr1_14 link1_13 link1_14 vss rppd w=0.5u l=4.25u
xr1_15 link1_14 link1_15 vss rppd w=0.5u l=4.25u
xr1_16 link1_15 replica vss rppd w=0.5u l=4.25u

* bit 0, 1 units
xsw0 leg0 gate0 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ad=0.085p as=0.085p pd=1.18u ps=1.18u
xr0_1 leg0 link0_1 vss rppd w=0.5u l=4.25u ; 1 unit is 32 segments, about 75 kohm
xr0_2 link0_1 link0_2 vss rppd w=0.5u l=4.25u
xr0_3 link0_2 link0_3 vss rppd w=0.5u l=4.25u
xr0_4 link0_3 link0_4 vss rppd w=0.5u l=4.25u
xr0_5 link0_4 link0_5 vss rppd w=0.5u l=4.25u
xr0_6 link0_5 link0_6 vss rppd w=0.5u l=4.25u
xr0_7 link0_6 link0_7 vss rppd w=0.5u l=4.25u
xr0_8 link0_7 link0_8 vss rppd w=0.5u l=4.25u
xr0_9 link0_8 link0_9 vss rppd w=0.5u l=4.25u
xr0_10 link0_9 link0_10 vss rppd w=0.5u l=4.25u
xr0_11 link0_10 link0_11 vss rppd w=0.5u l=4.25u
xr0_12 link0_11 link0_12 vss rppd w=0.5u l=4.25u
xr0_13 link0_12 link0_13 vss rppd w=0.5u l=4.25u
xr0_14 link0_13 link0_14 vss rppd w=0.5u l=4.25u
xr0_15 link0_14 link0_15 vss rppd w=0.5u l=4.25u
xr0_16 link0_15 link0_16 vss rppd w=0.5u l=4.25u
xr0_17 link0_16 link0_17 vss rppd w=0.5u l=4.25u
xr0_18 link0_17 link0_18 vss rppd w=0.5u l=4.25u
xr0_19 link0_18 link0_19 vss rppd w=0.5u l=4.25u
xr0_20 link0_19 link0_20 vss rppd w=0.5u l=4.25u
xr0_21 link0_20 link0_21 vss rppd w=0.5u l=4.25u
xr0_22 link0_21 link0_22 vss rppd w=0.5u l=4.25u
xr0_23 link0_22 link0_23 vss rppd w=0.5u l=4.25u
xr0_24 link0_23 link0_24 vss rppd w=0.5u l=4.25u
xr0_25 link0_24 link0_25 vss rppd w=0.5u l=4.25u
xr0_26 link0_25 link0_26 vss rppd w=0.5u l=4.25u
xr0_27 link0_26 link0_27 vss rppd w=0.5u l=4.25u
xr0_28 link0_27 link0_28 vss rppd w=0.5u l=4.25u
xr0_29 link0_28 link0_29 vss rppd w=0.5u l=4.25u
xr0_30 link0_29 link0_30 vss rppd w=0.5u l=4.25u
xr0_31 link0_30 link0_31 vss rppd w=0.5u l=4.25u
xr0_32 link0_31 replica vss rppd w=0.5u l=4.25u

* two 500 uA sinks, steered together with the comparator inputs
xswn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xswp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsinka taila vbn vss vss sg13_lv_nmos w=4u l=0.5u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 500 uA, 10 tail units of 50 uA
xsinkb tailb vbn vss vss sg13_lv_nmos w=4u l=0.5u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xstra replica swapb taila vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 8 um leaves the sinks 0.1 V of saturation margin at ss and 125 C
xstrb rprec swapb tailb vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrsa rprec swap taila vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrsb replica swap tailb vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* sense taps
* The taps carry no current, so their resistance only keeps pad charge and kickback apart.
xrsp replica sp vss rppd w=1u l=3.6u ; 1 kohm
xrsn rprec sn vss rppd w=1u l=3.6u ; 1 kohm, secondary protection for the mux gates

* wire load
xcw_rterm6 rterm6 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_rterm5 rterm5 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_rterm4 rterm4 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_rterm3 rterm3 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_rterm2 rterm2 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_rterm1 rterm1 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_rterm0 rterm0 vss cparasitic c=3f ; 20 um of metal1 from the logic
xcw_gate6 gate6 vss cparasitic c=2f ; inverter to switch
xcw_gate5 gate5 vss cparasitic c=2f ; inverter to switch
xcw_gate4 gate4 vss cparasitic c=2f ; inverter to switch
xcw_gate3 gate3 vss cparasitic c=2f ; inverter to switch
xcw_gate2 gate2 vss cparasitic c=2f ; inverter to switch
xcw_gate1 gate1 vss cparasitic c=2f ; inverter to switch
xcw_gate0 gate0 vss cparasitic c=2f ; inverter to switch
xcw_leg6 leg6 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg5 leg5 vss cparasitic c=2f ; switch drain to resistor head
xcw_leg4 leg4 vss cparasitic c=1f ; switch drain to resistor head
xcw_leg3 leg3 vss cparasitic c=1f ; switch drain to resistor head
xcw_leg2 leg2 vss cparasitic c=1f ; switch drain to resistor head
xcw_leg1 leg1 vss cparasitic c=1f ; switch drain to resistor head
xcw_leg0 leg0 vss cparasitic c=1f ; switch drain to resistor head
xcw_fix1 fix1 vss cparasitic c=1f ; segment link
xcw_fix2 fix2 vss cparasitic c=1f ; segment link
xcw_fix3 fix3 vss cparasitic c=1f ; segment link
xcw_fix4 fix4 vss cparasitic c=1f ; segment link
xcw_fix5 fix5 vss cparasitic c=1f ; segment link
xcw_fix6 fix6 vss cparasitic c=1f ; segment link
xcw_fix7 fix7 vss cparasitic c=1f ; segment link
xcw_link6_1 link6_1 vss cparasitic c=0.5f ; segment link
xcw_link6_2 link6_2 vss cparasitic c=0.5f ; segment link
xcw_link6_3 link6_3 vss cparasitic c=0.5f ; segment link
xcw_link6_4 link6_4 vss cparasitic c=0.5f ; segment link
xcw_link6_5 link6_5 vss cparasitic c=0.5f ; segment link
xcw_link6_6 link6_6 vss cparasitic c=0.5f ; segment link
xcw_link6_7 link6_7 vss cparasitic c=0.5f ; segment link
xcw_link5_1 link5_1 vss cparasitic c=0.5f ; segment link
xcw_link5_2 link5_2 vss cparasitic c=0.5f ; segment link
xcw_link5_3 link5_3 vss cparasitic c=0.5f ; segment link
xcw_link5_4 link5_4 vss cparasitic c=0.5f ; segment link
xcw_link5_5 link5_5 vss cparasitic c=0.5f ; segment link
xcw_link5_6 link5_6 vss cparasitic c=0.5f ; segment link
xcw_link5_7 link5_7 vss cparasitic c=0.5f ; segment link
xcw_link4_1 link4_1 vss cparasitic c=0.5f ; segment link
xcw_link4_2 link4_2 vss cparasitic c=0.5f ; segment link
xcw_link4_3 link4_3 vss cparasitic c=0.5f ; segment link
xcw_link4_4 link4_4 vss cparasitic c=0.5f ; segment link
xcw_link4_5 link4_5 vss cparasitic c=0.5f ; segment link
xcw_link4_6 link4_6 vss cparasitic c=0.5f ; segment link
xcw_link4_7 link4_7 vss cparasitic c=0.5f ; segment link
xcw_link3_1 link3_1 vss cparasitic c=0.5f ; segment link
xcw_link3_2 link3_2 vss cparasitic c=0.5f ; segment link
xcw_link3_3 link3_3 vss cparasitic c=0.5f ; segment link
xcw_link3_4 link3_4 vss cparasitic c=0.5f ; segment link
xcw_link3_5 link3_5 vss cparasitic c=0.5f ; segment link
xcw_link3_6 link3_6 vss cparasitic c=0.5f ; segment link
xcw_link3_7 link3_7 vss cparasitic c=0.5f ; segment link
xcw_link2_1 link2_1 vss cparasitic c=0.5f ; segment link
xcw_link2_2 link2_2 vss cparasitic c=0.5f ; segment link
xcw_link2_3 link2_3 vss cparasitic c=0.5f ; segment link
xcw_link2_4 link2_4 vss cparasitic c=0.5f ; segment link
xcw_link2_5 link2_5 vss cparasitic c=0.5f ; segment link
xcw_link2_6 link2_6 vss cparasitic c=0.5f ; segment link
xcw_link2_7 link2_7 vss cparasitic c=0.5f ; segment link
xcw_link1_1 link1_1 vss cparasitic c=0.5f ; segment link
xcw_link1_2 link1_2 vss cparasitic c=0.5f ; segment link
xcw_link1_3 link1_3 vss cparasitic c=0.5f ; segment link
xcw_link1_4 link1_4 vss cparasitic c=0.5f ; segment link
xcw_link1_5 link1_5 vss cparasitic c=0.5f ; segment link
xcw_link1_6 link1_6 vss cparasitic c=0.5f ; segment link
xcw_link1_7 link1_7 vss cparasitic c=0.5f ; segment link
xcw_link1_8 link1_8 vss cparasitic c=0.5f ; segment link
xcw_link1_9 link1_9 vss cparasitic c=0.5f ; segment link
xcw_link1_10 link1_10 vss cparasitic c=0.5f ; segment link
xcw_link1_11 link1_11 vss cparasitic c=0.5f ; segment link
xcw_link1_12 link1_12 vss cparasitic c=0.5f ; segment link
xcw_link1_13 link1_13 vss cparasitic c=0.5f ; segment link
xcw_link1_14 link1_14 vss cparasitic c=0.5f ; segment link
xcw_link1_15 link1_15 vss cparasitic c=0.5f ; segment link
xcw_link0_1 link0_1 vss cparasitic c=0.5f ; segment link
xcw_link0_2 link0_2 vss cparasitic c=0.5f ; segment link
xcw_link0_3 link0_3 vss cparasitic c=0.5f ; segment link
xcw_link0_4 link0_4 vss cparasitic c=0.5f ; segment link
xcw_link0_5 link0_5 vss cparasitic c=0.5f ; segment link
xcw_link0_6 link0_6 vss cparasitic c=0.5f ; segment link
xcw_link0_7 link0_7 vss cparasitic c=0.5f ; segment link
xcw_link0_8 link0_8 vss cparasitic c=0.5f ; segment link
xcw_link0_9 link0_9 vss cparasitic c=0.5f ; segment link
xcw_link0_10 link0_10 vss cparasitic c=0.5f ; segment link
xcw_link0_11 link0_11 vss cparasitic c=0.5f ; segment link
xcw_link0_12 link0_12 vss cparasitic c=0.5f ; segment link
xcw_link0_13 link0_13 vss cparasitic c=0.5f ; segment link
xcw_link0_14 link0_14 vss cparasitic c=0.5f ; segment link
xcw_link0_15 link0_15 vss cparasitic c=0.5f ; segment link
xcw_link0_16 link0_16 vss cparasitic c=0.5f ; segment link
xcw_link0_17 link0_17 vss cparasitic c=0.5f ; segment link
xcw_link0_18 link0_18 vss cparasitic c=0.5f ; segment link
xcw_link0_19 link0_19 vss cparasitic c=0.5f ; segment link
xcw_link0_20 link0_20 vss cparasitic c=0.5f ; segment link
xcw_link0_21 link0_21 vss cparasitic c=0.5f ; segment link
xcw_link0_22 link0_22 vss cparasitic c=0.5f ; segment link
xcw_link0_23 link0_23 vss cparasitic c=0.5f ; segment link
xcw_link0_24 link0_24 vss cparasitic c=0.5f ; segment link
xcw_link0_25 link0_25 vss cparasitic c=0.5f ; segment link
xcw_link0_26 link0_26 vss cparasitic c=0.5f ; segment link
xcw_link0_27 link0_27 vss cparasitic c=0.5f ; segment link
xcw_link0_28 link0_28 vss cparasitic c=0.5f ; segment link
xcw_link0_29 link0_29 vss cparasitic c=0.5f ; segment link
xcw_link0_30 link0_30 vss cparasitic c=0.5f ; segment link
xcw_link0_31 link0_31 vss cparasitic c=0.5f ; segment link
xcw_replica replica vss cparasitic c=10f ; 40 um of metal2 joining the legs and the sinks
xcw_rprec rprec vss cparasitic c=15f ; 80 um of metal2 from the pad
xcw_swap swap vss cparasitic c=5f ; 30 um of metal1 from the logic
xcw_swapb swapb vss cparasitic c=2f ; inverter to two switches
xcw_taila taila vss cparasitic c=3f ; sink array to the steering pair
xcw_tailb tailb vss cparasitic c=3f ; sink array to the steering pair
xcw_sp sp vss cparasitic c=4f ; 20 um of metal2 to the mux
xcw_sn sn vss cparasitic c=4f ; 20 um of metal2 to the mux
xcw_vbn vbn vss cparasitic c=5f ; strap from the bias line to the sinks

.ends term_sense
