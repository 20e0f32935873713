.subckt predriver inp inn outp outn vgp vgh vbn vdd vss units=1

* Both loads are rppd alone. A triode trim on the output would need a replica that hangs from
* vgh, and the swing of rppd over corners still steers the switches fully.

* header to the switch-gate high level
xhead vgh vgp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m={7*units} ad=1.9p as=3.4p pd=10.76u ps=21.36u ; 25 mV at 0.6 mA a unit with its gate at vss, ss and 125 C
xcw_vgh vgh vss cparasitic c={4f+4f*units} ; header to the output loads

* first stage
xtail1 tail1 vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m={5*units} ; 0.25 mA a unit
xinp1 midn inp tail1 vss sg13_lv_nmos w=5.5u l=0.13u ng=2 m={units} ad=1.045p as=1.87p pd=6.26u ps=12.36u ; 22 um per mA keeps the tail 0.05 V out of triode at ss
xinn1 midp inn tail1 vss sg13_lv_nmos w=5.5u l=0.13u ng=2 m={units} ad=1.045p as=1.87p pd=6.26u ps=12.36u ; 22 um per mA keeps the tail 0.05 V out of triode at ss
xrp1 vdd midp vss rppd w={units*0.5u} l=2.81u ; 0.4 V at 0.25 mA a unit
xrn1 vdd midn vss rppd w={units*0.5u} l=2.81u ; 0.4 V at 0.25 mA a unit
xcw_tail1 tail1 vss cparasitic c={2f+1f*units} ; short common source
xcw_midp midp vss cparasitic c={3f+2f*units} ; 20 um of metal1 along the output pair gates
xcw_midn midn vss cparasitic c={3f+2f*units} ; 20 um of metal1 along the output pair gates

* output stage
xtail2 tail2 vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m={12*units} ; 0.6 mA a unit, set by the far-end eye at ss and -40 C
xinp2 outn midp tail2 vss sg13_lv_nmos w=16.8u l=0.13u ng=4 m={units} ad=3.192p as=4.452p pd=18.32u ps=27.32u ; 28 um per mA keeps the tail 0.05 V out of triode at ss
xinn2 outp midn tail2 vss sg13_lv_nmos w=16.8u l=0.13u ng=4 m={units} ad=3.192p as=4.452p pd=18.32u ps=27.32u ; 28 um per mA keeps the tail 0.05 V out of triode at ss
xrp2 vgh outp vss rppd w={units*0.6u} l=1.27u ; 0.4 V at 0.6 mA a unit
xrn2 vgh outn vss rppd w={units*0.6u} l=1.27u ; 0.4 V at 0.6 mA a unit
xcw_tail2 tail2 vss cparasitic c={3f+3f*units} ; 20 um of metal1 plus vias, grows with the pair
xcw_outp outp vss cparasitic c={6f+2f*units} ; 30 um of wide metal2 to the switch gate strap
xcw_outn outn vss cparasitic c={6f+2f*units} ; 30 um of wide metal2 to the switch gate strap
.ends predriver
