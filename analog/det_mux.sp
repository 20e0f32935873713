.subckt det_mux sel swap dsp dsn tsp tsn outp outn vdd vss

* control inverters
xisn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xisp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xiwn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiwp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* source select, sel high takes dcc_sense
* Near 1 V the nmos of each gate is barely on and the pmos carries the signal, so the pmos sets the size.
xdpp dsp selb midp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdpn dsp sel midp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cancels part of the pmos charge
xdnp dsn selb midn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdnn dsn sel midn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtpp tsp sel midp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpn tsp selb midp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtnp tsn sel midn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtnn tsn selb midn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* swap, swap high crosses the pair
xsap midp swap outp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsan midp swapb outp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbp midn swap outn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsbn midn swapb outn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xxap midp swapb outn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xxan midp swap outn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xxbp midn swapb outp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xxbn midn swap outp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire load
xcw_sel sel vss cparasitic c=5f ; 30 um of metal1 from the logic
xcw_selb selb vss cparasitic c=2f ; inverter to four gates
xcw_swap swap vss cparasitic c=5f ; 30 um of metal1 from the logic
xcw_swapb swapb vss cparasitic c=2f ; inverter to four gates
xcw_dsp dsp vss cparasitic c=1f ; pin to switch
xcw_dsn dsn vss cparasitic c=1f ; pin to switch
xcw_tsp tsp vss cparasitic c=1f ; pin to switch
xcw_tsn tsn vss cparasitic c=1f ; pin to switch
xcw_midp midp vss cparasitic c=2f ; between the two switch rows
xcw_midn midn vss cparasitic c=2f ; between the two switch rows
xcw_outp outp vss cparasitic c=1f ; pin to switch
xcw_outn outn vss cparasitic c=1f ; pin to switch

.ends det_mux
