.subckt clk_dcc ckinp ckinn dcc7 dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 outp outn vbp vbn vdd vss

* loads
* The loads are sized for the tail plus the whole dac, which one side carries at either end of
* the code range, so that side drops no more than the family's 0.4 V and its pmos stays in triode.
* The tail is 1 mA and the dac 256 units of 2 uA, so one side carries at most 1.51 mA.
xrp vdd outp vss rppd w=1.6u l=1.866u ; 347 ohm, the 1 mA load scaled by 1.6
xrn vdd outn vss rppd w=1.6u l=1.866u
xmlp outp vbp vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u ; triode trim, the 4u load scaled by 1.6
xmln outn vbp vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u

* slow output
xcout outp outn cap_cmim w=12.8u l=12.8u ; 0.25 pF across the pair, tau near 150 ps with the dac drains

* input pair and tail
xm1 outn ckinp tail vss sg13_lv_nmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u ; low vgs keeps the tail saturated at ss at both temperature ends
xm2 outp ckinn tail vss sg13_lv_nmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmt tail vbn vss vss sg13_lv_nmos w=4u l=0.5u m=20 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1 mA tail, 20 units of 50 uA

* bit complements
xi0p dccb0 dcc0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi0n dccb0 dcc0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p dccb1 dcc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n dccb1 dcc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p dccb2 dcc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2n dccb2 dcc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi3p dccb3 dcc3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi3n dccb3 dcc3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi4p dccb4 dcc4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi4n dccb4 dcc4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi5p dccb5 dcc5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi5n dccb5 dcc5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi6p dccb6 dcc6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi6n dccb6 dcc6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi7p dccb7 dcc7 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi7n dccb7 dcc7 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* dac bias
* The units mirror one tail unit through a diode of 25 units, so the dac full scale tracks the
* 1 mA tail. Biased straight from vbn, the 3 um units gave a quarter less range at ff 125 C than
* at tt, against about 9% through the mirror.
xmbt bias_tail vbn vss vss sg13_lv_nmos w=4u l=0.5u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one 50 uA tail unit
xmbp bias_tail bias_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 50 uA diode
xmbm vdac bias_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbd vdac vdac vss vss sg13_lv_nmos w=0.5u l=3u m=25 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 25 units share 50 uA, 2 uA each

* offset dac
* A set magnitude bit steers its cell into outn and a set sign bit steers into outp, so a positive code
* lengthens the high time of outp - outn. Cleared bits steer to the opposite side, which would leave one
* unit toward outn at code 0. The fixed unit on outp cancels it.
* Every cell switches through one 0.5/0.13 switch pair per unit so that all unit drains sit at the same
* voltage. The long units have little output resistance here, and with unequal drains the step
* across the sign carry was 2.1 ps against 1.6 ps elsewhere.
xs0a outn dcc0 dt0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 1 unit
xs0b outp dccb0 dt0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 1 unit
xu0 dt0 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 dac unit of 2 uA
xs1a outn dcc1 dt1 vss sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 2 units
xs1b outp dccb1 dt1 vss sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 2 units
xu1 dt1 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 2 dac units
xs2a outn dcc2 dt2 vss sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 4 units
xs2b outp dccb2 dt2 vss sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 4 units
xu2 dt2 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 4 dac units
xs3a outn dcc3 dt3 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 8 units
xs3b outp dccb3 dt3 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 8 units
xu3 dt3 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 8 dac units
xs4a outn dcc4 dt4 vss sg13_lv_nmos w=0.5u l=0.13u m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 16 units
xs4b outp dccb4 dt4 vss sg13_lv_nmos w=0.5u l=0.13u m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 16 units
xu4 dt4 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 16 dac units
xs5a outn dcc5 dt5 vss sg13_lv_nmos w=0.5u l=0.13u m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 32 units
xs5b outp dccb5 dt5 vss sg13_lv_nmos w=0.5u l=0.13u m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 32 units
xu5 dt5 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 32 dac units
xs6a outn dcc6 dt6 vss sg13_lv_nmos w=0.5u l=0.13u m=64 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 64 units
xs6b outp dccb6 dt6 vss sg13_lv_nmos w=0.5u l=0.13u m=64 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 64 units
xu6 dt6 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=64 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 64 dac units
xs7a outp dcc7 dt7 vss sg13_lv_nmos w=0.5u l=0.13u m=128 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 128 units, sign
xs7b outn dccb7 dt7 vss sg13_lv_nmos w=0.5u l=0.13u m=128 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steers 128 units, sign
xu7 dt7 vdac vss vss sg13_lv_nmos w=0.5u l=3u m=128 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 128 dac units
xsf outp vdd dtf vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same switch as one unit
xuf dtf vdac vss vss sg13_lv_nmos w=0.5u l=3u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 dac unit, code 0 balance

* wire estimates
xcw_outp outp vss cparasitic c=12f ; 50 um of metal2 to clk_buf, dac drains
xcw_outn outn vss cparasitic c=12f ; 50 um of metal2 to clk_buf, dac drains
xcw_tail tail vss cparasitic c=4f ; short strap to the tail array
xcw_dt0 dt0 vss cparasitic c=1f
xcw_dt1 dt1 vss cparasitic c=1f
xcw_dt2 dt2 vss cparasitic c=1f
xcw_dt3 dt3 vss cparasitic c=1.5f
xcw_dt4 dt4 vss cparasitic c=2f
xcw_dt5 dt5 vss cparasitic c=3f ; strap over the unit array
xcw_dt6 dt6 vss cparasitic c=4f ; strap over the unit array
xcw_dt7 dt7 vss cparasitic c=6f ; strap over the unit array
xcw_dtf dtf vss cparasitic c=1f
xcw_bias_tail bias_tail vss cparasitic c=2f
xcw_vdac vdac vss cparasitic c=10f ; strap over the unit array
xcw_dccb0 dccb0 vss cparasitic c=1f
xcw_dccb1 dccb1 vss cparasitic c=1f
xcw_dccb2 dccb2 vss cparasitic c=1f
xcw_dccb3 dccb3 vss cparasitic c=1f
xcw_dccb4 dccb4 vss cparasitic c=1f
xcw_dccb5 dccb5 vss cparasitic c=1f
xcw_dccb6 dccb6 vss cparasitic c=1.5f
xcw_dccb7 dccb7 vss cparasitic c=2f

.ends clk_dcc
