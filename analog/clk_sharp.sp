.subckt clk_sharp inp inn ck1 ck1b lastp lastn vdd vss

* tail reference
* The tails are set from a local resistor, because clk_sharp has no bias port, so they
* follow the supply and the resistor corner.
xrref vdd ref vss rppd w=0.5u l=52u ; 27 kohm, 28 uA at tt
xmref ref ref vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; tail unit as a diode
xcw_ref ref vss cparasitic c=3f ; 15 um to both tails

* input pairs with mirror loads
* The two converters are identical with their inputs swapped, so their rising and falling
* delays cancel in the difference and the duty at clk_buf's output reaches the shared node.
xm1dp mirp inn comp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; steers the whole tail on clk_buf's 0.6 V swing
xm1op outp inp comp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtp comp ref vss vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 110 uA at tt, 4 units
xmlp mirp mirp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror diode
xmmp outp mirp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm1dn mirn inp comn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm1on outn inn comn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtn comn ref vss vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmln mirn mirn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmmn outn mirn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* level restoring inverters
xm1pp ap outp vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fanout of 3.5 into the shared-node inverter
xm1pn ap outp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm1np an outn vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1nn an outn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* shared node for the launch and the selector clock
xm2pp bp ap vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u ; fanout of 3.5 into both final inverters
xm2pn bp ap vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u
xm2np bn an vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u
xm2nn bn an vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u

* cross-coupled pair keeps the two sides complementary
xmxpp bn bp vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2/7 of the shared-node inverter, a half-size pair cost 0.12 mA
xmxpn bn bp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxnp bp bn vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmxnn bp bn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clk_last input drivers
* The nmos is a little under half the pmos, so that a falling input leads the rising one and the
* two sides of clk_last's pair cross near 0.45 V. Crossing near 0.35 V or 0.55 V slowed the
* selector clock edge by 4 to 5 ps at ss.
xm3pp lastp bp vdd vdd sg13_lv_pmos w=34u l=0.13u ng=8 ad=6.46p as=7.735p pd=37.04u ps=46.14u ; clk_last's pair with its miller charge, about 100 fF
xm3pn lastp bp vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xm3np lastn bn vdd vdd sg13_lv_pmos w=34u l=0.13u ng=8 ad=6.46p as=7.735p pd=37.04u ps=46.14u
xm3nn lastn bn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* aligner clock drivers
xm4pp ck1 bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; about half of clk_last's drivers, so ck1 follows the selector clock over corners
xm4pn ck1 bp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4np ck1b bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xm4nn ck1b bn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* wire estimates
xcw_comp comp vss cparasitic c=1f
xcw_comn comn vss cparasitic c=1f
xcw_mirp mirp vss cparasitic c=1f
xcw_mirn mirn vss cparasitic c=1f
xcw_outp outp vss cparasitic c=1f
xcw_outn outn vss cparasitic c=1f
xcw_ap ap vss cparasitic c=1f
xcw_an an vss cparasitic c=1f
xcw_bp bp vss cparasitic c=4f ; 20 um to both final inverters
xcw_bn bn vss cparasitic c=4f ; 20 um to both final inverters
xcw_lastp lastp vss cparasitic c=3f ; output strap
xcw_lastn lastn vss cparasitic c=3f ; output strap
xcw_ck1 ck1 vss cparasitic c=3f ; output strap
xcw_ck1b ck1b vss cparasitic c=3f ; output strap

.ends clk_sharp
