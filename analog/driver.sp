.subckt driver_slice dn dp gp gn en vdac vdd vss units=1

* switch pair
* Each slice carries its own pair, so every enabled unit sees the same tail voltage whatever
* the code, and the reference leg copies that voltage with one switch finger a unit.
xsw_p dn gp tail vss sg13_lv_nmos w={3.6u*units} l=0.13u ng={units}
+ ad={3.6u*(0.38u*floor(units/2) + 0.34u*(units - 2*floor(units/2)))}
+ as={3.6u*(0.38u*floor((units - 1)/2) + 0.34u*(2 - units + 2*floor(units/2)))}
+ pd={floor(units/2)*7.96u + (units - 2*floor(units/2))*7.88u}
+ ps={floor((units - 1)/2)*7.96u + (2 - units + 2*floor(units/2))*7.88u} ; one 3.6 um finger a unit, narrower takes the dac into triode at ss and 125 C
xsw_n dp gn tail vss sg13_lv_nmos w={3.6u*units} l=0.13u ng={units}
+ ad={3.6u*(0.38u*floor(units/2) + 0.34u*(units - 2*floor(units/2)))}
+ as={3.6u*(0.38u*floor((units - 1)/2) + 0.34u*(2 - units + 2*floor(units/2)))}
+ pd={floor(units/2)*7.96u + (units - 2*floor(units/2))*7.88u}
+ ps={floor((units - 1)/2)*7.96u + (2 - units + 2*floor(units/2))*7.88u}

* gate switch, the source gate goes to vdac or vss
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtg_n vdac en gate vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; no dc current through the gate switch
xtg_p vdac enb gate vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the source off

* current source
xsrc tail gate vss vss sg13_lv_nmos w=57.6u l=0.5u ng=8 m={units} ad=10.944p as=13.104p pd=60.64u ps=75.64u ; 175 uA a unit, wide for headroom at the top swing

xcw_enb enb vss cparasitic c=1f
xcw_gate gate vss cparasitic c={2f + 3f*units} ; gate strap along the slice's wide sources
xcw_tail tail vss cparasitic c={2f + 3f*units} ; common source of the pair over the wide sources
.ends driver_slice

.subckt driver main_p main_n pre_p pre_n post_p post_n
+ main_b0 main_b1 main_u1 main_u2 main_u3 main_u4 main_u5 main_u6 main_u7 main_u8
+ main_u9 main_u10 main_u11 main_u12 main_u13 main_u14 main_u15
+ pre_b0 pre_b1 pre_u1 pre_u2 pre_u3
+ post_b0 post_b1 post_u1 post_u2 post_u3 post_u4 post_u5 post_u6 post_u7
+ padp padn vgh vbn vdd vss

* copy of the bias cell
* The copy repeats the bias block's reference, cascode and level shift at the same current, so
* copy_g sits at the bias block's iref voltage and the cascodes below hold each vbn device's
* drain near the bias reference's own drain voltage. A vbn device at another drain voltage
* carries about 0.5% more current for every 10 mV.
xcopy_ref copy_mid copy_vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcopy_cas copy_vbn copy_g copy_mid vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcopy_shift copy_g copy_vbn vss rppd w=1u l=11.7u
xcopy_p copy_g feed_top vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 100 uA from the feed mirror
xstart copy_g vss vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up leak near 0.5 uA, moves the copy's drain by under 2 mV

* feed of the copy, 100 uA from vbn
xfeed_in feed_mid vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two bias units
xfeed_cas feed_top copy_g feed_mid vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfeed_p feed_top feed_top vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* sense leg, 350 uA from vbn
xsense_in sense_mid vbn vss vss sg13_lv_nmos w=4u l=0.5u m=7 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; seven bias units, two dac units
xsense_cas sense_top copy_g sense_mid vss sg13_lv_nmos w=4u l=0.5u m=14 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; bias cascode density
xsense_load vdd sense_top vss rppd w=2u l=9.2u ; 0.43 V at 350 uA puts the replica switch drain at the pad's static low level

* reference leg, two units under one replica switch finger each
* The reference load is 1.7% longer than the sense load, which sets I_T 1.7% low and centres it
* between ss at -40 C and ff at 125 C with the taps on, the ends of its spread.
xref_load vdd ref_top vss rppd w=2u l=9.36u ; sense load plus 1.7%
xref_sw ref_top vgh ref_tail vss sg13_lv_nmos w=3.6u l=0.13u m=2 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; on switch finger of two units
xref_unit ref_tail vdac vss vss sg13_lv_nmos w=57.6u l=0.5u ng=8 m=2 ad=10.944p as=13.104p pd=60.64u ps=75.64u

* servo
* The followers move both sense nodes down by the same gate voltage into the range of the
* pmos pair. The amplifier drives vdac until the reference leg carries the sense current.
xfollow_ref vdd ref_top ref_low vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; weak inversion, a small shift that leaves the pair's tail 0.3 V
xfollow_sense vdd sense_top sense_low vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xsink_ref ref_low vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one bias unit
xsink_sense sense_low vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xamp_tail amp_s feed_top vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 100 uA from the feed mirror
xamp_p amp_d ref_low amp_s amp_s sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; own well, weak inversion for a low source
xamp_n vdac sense_low amp_s amp_s sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xamp_ld amp_d amp_d vss vss sg13_lv_nmos w=14.4u l=0.5u ng=2 ad=2.736p as=4.896p pd=15.16u ps=30.16u ; 50 uA near the unit's density, so the diode sits near vdac and the mirror has no offset
xamp_lo vdac amp_d vss vss sg13_lv_nmos w=14.4u l=0.5u ng=2 ad=2.736p as=4.896p pd=15.16u ps=30.16u

* vdac decoupling
xcdac vdac vss cap_cmim w=40u l=40u ; 2.4 pF beside about 9 pF of unit gates

* switch pairs: main drains padn from its p gate, pre and post are crossed
xmain_fixed tail_fixed vdac vss vss sg13_lv_nmos w=57.6u l=0.5u ng=8 ad=10.944p as=13.104p pd=60.64u ps=75.64u ; fixed unit, always on
xmain_fixed_p padn main_p tail_fixed vss sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
xmain_fixed_n padp main_n tail_fixed vss sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
xcw_tail_fixed tail_fixed vss cparasitic c=5f ; common source of the pair

* main dac
xmain_b0 padn padp main_p main_n main_b0 vdac vdd vss driver_slice units=1
xmain_b1 padn padp main_p main_n main_b1 vdac vdd vss driver_slice units=2
xmain_u1 padn padp main_p main_n main_u1 vdac vdd vss driver_slice units=4
xmain_u2 padn padp main_p main_n main_u2 vdac vdd vss driver_slice units=4
xmain_u3 padn padp main_p main_n main_u3 vdac vdd vss driver_slice units=4
xmain_u4 padn padp main_p main_n main_u4 vdac vdd vss driver_slice units=4
xmain_u5 padn padp main_p main_n main_u5 vdac vdd vss driver_slice units=4
xmain_u6 padn padp main_p main_n main_u6 vdac vdd vss driver_slice units=4
xmain_u7 padn padp main_p main_n main_u7 vdac vdd vss driver_slice units=4
xmain_u8 padn padp main_p main_n main_u8 vdac vdd vss driver_slice units=4
xmain_u9 padn padp main_p main_n main_u9 vdac vdd vss driver_slice units=4
xmain_u10 padn padp main_p main_n main_u10 vdac vdd vss driver_slice units=4
xmain_u11 padn padp main_p main_n main_u11 vdac vdd vss driver_slice units=4
xmain_u12 padn padp main_p main_n main_u12 vdac vdd vss driver_slice units=4
xmain_u13 padn padp main_p main_n main_u13 vdac vdd vss driver_slice units=4
xmain_u14 padn padp main_p main_n main_u14 vdac vdd vss driver_slice units=4
xmain_u15 padn padp main_p main_n main_u15 vdac vdd vss driver_slice units=4

* pre dac
xpre_b0 padp padn pre_p pre_n pre_b0 vdac vdd vss driver_slice units=1
xpre_b1 padp padn pre_p pre_n pre_b1 vdac vdd vss driver_slice units=2
xpre_u1 padp padn pre_p pre_n pre_u1 vdac vdd vss driver_slice units=4
xpre_u2 padp padn pre_p pre_n pre_u2 vdac vdd vss driver_slice units=4
xpre_u3 padp padn pre_p pre_n pre_u3 vdac vdd vss driver_slice units=4

* post dac
xpost_b0 padp padn post_p post_n post_b0 vdac vdd vss driver_slice units=1
xpost_b1 padp padn post_p post_n post_b1 vdac vdd vss driver_slice units=2
xpost_u1 padp padn post_p post_n post_u1 vdac vdd vss driver_slice units=4
xpost_u2 padp padn post_p post_n post_u2 vdac vdd vss driver_slice units=4
xpost_u3 padp padn post_p post_n post_u3 vdac vdd vss driver_slice units=4
xpost_u4 padp padn post_p post_n post_u4 vdac vdd vss driver_slice units=4
xpost_u5 padp padn post_p post_n post_u5 vdac vdd vss driver_slice units=4
xpost_u6 padp padn post_p post_n post_u6 vdac vdd vss driver_slice units=4
xpost_u7 padp padn post_p post_n post_u7 vdac vdd vss driver_slice units=4

* wire load
xcw_main_p main_p vss cparasitic c=12f ; gate strap over 64 fingers
xcw_main_n main_n vss cparasitic c=12f ; gate strap over 64 fingers
xcw_post_p post_p vss cparasitic c=7f ; gate strap over 31 fingers
xcw_post_n post_n vss cparasitic c=7f ; gate strap over 31 fingers
xcw_pre_p pre_p vss cparasitic c=4f ; gate strap over 15 fingers
xcw_pre_n pre_n vss cparasitic c=4f ; gate strap over 15 fingers
xcw_padp padp vss cparasitic c=20f ; 80 um of wide top metal to the pad
xcw_padn padn vss cparasitic c=20f ; 80 um of wide top metal to the pad
xcw_vbn vbn vss cparasitic c=10f ; bias strap to the reference legs
xcw_vdac vdac vss cparasitic c=60f ; gate bus over all three dacs
xcw_copy_g copy_g vss cparasitic c=4f ; cascode gate strap
xcw_copy_vbn copy_vbn vss cparasitic c=2f
xcw_copy_mid copy_mid vss cparasitic c=2f
xcw_feed_top feed_top vss cparasitic c=5f ; mirror gates
xcw_feed_mid feed_mid vss cparasitic c=2f
xcw_sense_top sense_top vss cparasitic c=4f ; load to follower
xcw_sense_mid sense_mid vss cparasitic c=3f
xcw_ref_top ref_top vss cparasitic c=4f ; load to follower
xcw_ref_tail ref_tail vss cparasitic c=3f
xcw_ref_low ref_low vss cparasitic c=2f
xcw_sense_low sense_low vss cparasitic c=2f
xcw_amp_s amp_s vss cparasitic c=2f
xcw_amp_d amp_d vss cparasitic c=2f
.ends driver
