.subckt gate_ref vbn vgp vgh vdd vss

* pmos bias, 50 uA from one bias unit
* The cascode gate sits one gate voltage above the dac diode, so the feed's drain stays near the
* bias reference's drain at every supply and the copied current does not follow vdd.
xfeed feed vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one bias unit
xfeed_cas pbias cas_g feed vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.08p pd=16.56u ps=24.48u
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 3.125 uA a device
xstart cas_g vss vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up leak below 1 uA

* replica of the on switch and a dac unit at the pad's lowest level
xdac_feed cas_g pbias vdd vdd sg13_lv_pmos w=2u l=1u m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 21.9 uA, an eighth of the unit current
xcas_diode cas_g cas_g dac_g vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; wide, so the feed keeps its drain voltage at ss and 1.14 V
xdac_diode dac_g dac_g vss vss sg13_lv_nmos w=7.2u l=0.5u ad=2.448p as=2.448p pd=15.08u ps=15.08u ; one finger of the dac unit
xrep_load vdd pad_rep vss rppd w=2u l=20.4u ; 0.49 V at the unit current and the divider's, the lowest pad in traffic at 600 mVppd
xrep_sw pad_rep vgh rep_tail vss sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u ; one switch finger
xrep_dac rep_tail dac_g vss vss sg13_lv_nmos w=57.6u l=0.5u ng=8 ad=10.944p as=13.104p pd=60.64u ps=75.64u ; one dac unit, eight times the diode

* tail target
* The switch and dac margins stay near balance when the tail sits a little below half the low
* pad level, over corners and swing settings, so the loop holds the replica's tail at 0.445 of
* pad_rep. A fixed offset from pad_rep left the dac short at ss and 125 C.
xdiv_top pad_rep div vss rppd w=0.5u l=106.7u ; about 100 kohm in all, 7 uA
xdiv_bottom div vss vss rppd w=0.5u l=85.5u

* level shift up into the nmos pair's range
xshift_a_src shift_a pbias vdd vdd sg13_lv_pmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 6.25 uA
xshift_a vss rep_tail shift_a shift_a sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; own well, no body effect
xshift_b_src shift_b pbias vdd vdd sg13_lv_pmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshift_b vss div shift_b shift_b sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* amplifier into the header gates, both halves mirrored to vgp so it reaches either rail
xamp_tail amp_s vbn vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; quarter bias unit, about 12 uA
xamp_a amp_a shift_a amp_s vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xamp_b amp_b shift_b amp_s vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload_a amp_a amp_a vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload_b amp_b amp_b vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xout_p vgp amp_a vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmirror_p mirror amp_b vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmirror_n mirror mirror vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xout_n vgp mirror vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* compensation and decoupling
xcmiller vgp vgh cap_cmim w=30u l=30u ; splits the header pole from the amplifier's
xcdec vgh vss cap_cmim w=80u l=80u ; carries the predrivers' edge currents

* wire load
xcw_pbias pbias vss cparasitic c=4f
xcw_feed feed vss cparasitic c=2f
xcw_cas_g cas_g vss cparasitic c=2f
xcw_dac_g dac_g vss cparasitic c=3f
xcw_pad_rep pad_rep vss cparasitic c=3f
xcw_rep_tail rep_tail vss cparasitic c=3f
xcw_div div vss cparasitic c=3f
xcw_shift_a shift_a vss cparasitic c=2f
xcw_shift_b shift_b vss cparasitic c=2f
xcw_amp_s amp_s vss cparasitic c=2f
xcw_amp_a amp_a vss cparasitic c=2f
xcw_amp_b amp_b vss cparasitic c=2f
xcw_mirror mirror vss cparasitic c=2f
xcw_vgp vgp vss cparasitic c=30f ; strap to the three predrivers' headers
xcw_vgh vgh vss cparasitic c=30f ; strap to the predrivers and the reference switch
.ends gate_ref
