.subckt dcc_sense ckp ckn sp sn vss

* first section
xr1p ckp midp vss rppd w=1u l=38.2u ; 10 kohm
xr1n ckn midn vss rppd w=1u l=38.2u
xc1p midp vss cap_cmim w=11.5u l=11.5u ; 200 fF, 2 ns with xr1p
xc1n midn vss cap_cmim w=11.5u l=11.5u

* second section
xr2p midp sp vss rppd w=1u l=51u ; 13.3 kohm, 2 ns with the output node
xr2n midn sn vss rppd w=1u l=51u
xc2p sp vss cap_cmim w=10u l=10u ; 150 fF, large beside the charge the comparator takes at each decision
xc2n sn vss cap_cmim w=10u l=10u

* wire load
xcw_ckp ckp vss cparasitic c=15f ; 100 um of metal2 from clk_last
xcw_ckn ckn vss cparasitic c=15f ; 100 um of metal2 from clk_last
xcw_midp midp vss cparasitic c=2f ; resistor to capacitor
xcw_midn midn vss cparasitic c=2f ; resistor to capacitor
xcw_sp sp vss cparasitic c=4f ; 20 um of metal2 to the mux
xcw_sn sn vss cparasitic c=4f ; 20 um of metal2 to the mux

.ends dcc_sense
