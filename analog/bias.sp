.subckt bias iref vbn vdd vss

* reference and cascode
xmref mid vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; two tail units at 50 uA each
xmcas vbn iref mid vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; wide so its vgs sits just below vbn
xrshift iref vbn vss rppd w=1u l=11.7u  ; 100 uA drop that puts mid near 0.32 V

* The drop across xrshift sets the reference drain voltage, which is centred between the
* tails' 0.25 V and 0.4 V drains because the unit tail moves about 8% over that range.

* vbn decoupling
xcdec vbn vss cap_cmim w=80u l=80u  ; about 10 pF beside the 10 pF of tail gates

* wire load
xcw_iref iref vss cparasitic c=5f  ; short strap to the iref pad route
xcw_vbn vbn vss cparasitic c=20f  ; strap to the decoupling cap
xcw_mid mid vss cparasitic c=3f  ; reference to cascode
.ends bias
