.subckt term_sense rterm6 rterm5 rterm4 rterm3 rterm2 rterm1 rterm0 swap rprec sp sn vbn vdd vss

* code inverters, a high bit turns its pmos switch on
xmn6 gate6 rterm6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp6 gate6 rterm6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xmn5 gate5 rterm5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp5 gate5 rterm5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xmn4 gate4 rterm4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp4 gate4 rterm4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xmn3 gate3 rterm3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp3 gate3 rterm3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xmn2 gate2 rterm2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp2 gate2 rterm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xmn1 gate1 rterm1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp1 gate1 rterm1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xmn0 gate0 rterm0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xmp0 gate0 rterm0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size

* replica of one termination leg at 1:8
* Each fixed segment copies the driver's fixed leg in length, so heads and body keep the driver's share.
* Its width leaves out 32 driver units (switch included), so replica code 0 is driver code -32.
xrf1 vdd fix1 vss rppd w=16.29u l=4.25u ; one eighth of the fixed leg, less 32 units
xrf2 fix1 fix2 vss rppd w=16.29u l=4.25u ; matches xrf1
xrf3 fix2 fix3 vss rppd w=16.29u l=4.25u ; matches xrf1
xrf4 fix3 fix4 vss rppd w=16.29u l=4.25u ; matches xrf1
xrf5 fix4 fix5 vss rppd w=16.29u l=4.25u ; matches xrf1
xrf6 fix5 fix6 vss rppd w=16.29u l=4.25u ; matches xrf1
xrf7 fix6 fix7 vss rppd w=16.29u l=4.25u ; matches xrf1
xrf8 fix7 replica vss rppd w=16.29u l=4.25u ; matches xrf1

* trim legs share one length, eight times the driver's body with one pair of heads
xsw6 leg6 gate6 vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=8 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; one driver unit switch for each 8 units
xr6 leg6 replica vss rppd w=40u l=180.28u ; 64 units, about 1.17 kohm
xsw5 leg5 gate5 vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=4 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; one driver unit switch for each 8 units
xr5 leg5 replica vss rppd w=20u l=180.28u ; 32 units
xsw4 leg4 gate4 vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; one driver unit switch for each 8 units
xr4 leg4 replica vss rppd w=10u l=180.28u ; 16 units
xsw3 leg3 gate3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; one driver unit switch for each 8 units
xr3 leg3 replica vss rppd w=5u l=180.28u ; 8 units
xsw2 leg2 gate2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u ; half a driver unit switch
xr2 leg2 replica vss rppd w=2.5u l=180.28u ; 4 units
xsw1 leg1 gate1 vdd vdd sg13_lv_pmos w=0.625u l=0.13u ad=0.2125p as=0.2125p pd=1.93u ps=1.93u ; a quarter of a driver unit switch
xr1 leg1 replica vss rppd w=1.25u l=180.28u ; 2 units
xsw0 leg0 gate0 vdd vdd sg13_lv_pmos w=0.3125u l=0.13u ad=0.1063p as=0.1063p pd=1.305u ps=1.305u ; an eighth of a driver unit switch
xr0 leg0 replica vss rppd w=0.625u l=180.28u ; 1 unit, about 74 kohm

* two 500 uA sinks, steered together with the comparator inputs
xswn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static gate, minimum size
xswp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static gate, minimum size
xsinka taila vbn vss vss sg13_lv_nmos w=4u l=0.5u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 500 uA, 10 tail units of 50 uA
xsinkb tailb vbn vss vss sg13_lv_nmos w=4u l=0.5u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xsinka
xstra replica swapb taila vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 8 um leaves the sinks 0.1 V of saturation margin at ss and 125 C
xstrb rprec swapb tailb vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; matches xstra
xcrsa rprec swap taila vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; matches xstra
xcrsb replica swap tailb vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; matches xstra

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
