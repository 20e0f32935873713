.subckt tap_align_flop d d_n ck q q_n vdd vss

* local clock
* the master and the output stage are both briefly open while ck_n rises after a
* falling ck, so the ck_n inverter is sized for a fast edge
xp1 ck_n ck vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xn1 ck_n ck vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; falling ck_n starts every rising output, 30 um of gates

* master, open while ck is low
xp10 pmaster_n d vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 15 um of output stage gates, sets setup time
xp11 master_n ck pmaster_n vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn11 master_n ck_n nmaster_n vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 15 um of output stage gates, sets setup time
xn10 nmaster_n d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp15 pmaster d_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp16 master ck pmaster vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn16 master ck_n nmaster vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn15 nmaster d_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* master keepers, on while ck is high
xp13 pkeep_n master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp14 master_n ck_n pkeep_n vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn14 master_n ck nkeep_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn13 nkeep_n master vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp17 pkeep master_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp18 master ck_n pkeep vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn18 master ck nkeep vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn17 nkeep master_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output stages, open while ck is high
xp20 pq master_n vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; stack of two into 30 fF, 6 um effective
xp21 q ck_n pq vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; stack of two into 30 fF, 6 um effective
xn21 q ck nq vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; stack of two into 30 fF, 1.5 um effective
xn20 nq master_n vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; stack of two into 30 fF, 1.5 um effective
xp25 pq_n master vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xp26 q_n ck_n pq_n vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xn26 q_n ck nq_n vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn25 nq_n master vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* output keepers, on while ck is low
xp23 pqk q_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp24 q ck pqk vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn24 q ck_n nqk vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn23 nqk q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp27 pqk_n q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp28 q_n ck pqk_n vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn28 q_n ck_n nqk_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn27 nqk_n q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire
* series nodes share diffusion and carry no metal
xcw_ck_n ck_n vss cparasitic c=2.5f ; 16 um of metal1 inside the cell
xcw_master_n master_n vss cparasitic c=1.5f ; 8 um of metal1 inside the cell
xcw_master master vss cparasitic c=1.5f ; 8 um of metal1 inside the cell
.ends tap_align_flop

* half-size copy of tap_align_flop for a flop that only feeds the next master
* It keeps the clock line load down, because the launch edge at the slow corner
* follows the ck1 and ck1b edge rate.
.subckt tap_align_relay d d_n ck q q_n vdd vss

* local clock
xp1 ck_n ck vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; half of tap_align_flop
xn1 ck_n ck vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; half of tap_align_flop, 14 um of gates

* master, open while ck is low
xp10 pmaster_n d vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp11 master_n ck pmaster_n vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn11 master_n ck_n nmaster_n vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn10 nmaster_n d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp15 pmaster d_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp16 master ck pmaster vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn16 master ck_n nmaster vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn15 nmaster d_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* master keepers, on while ck is high
xp13 pkeep_n master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp14 master_n ck_n pkeep_n vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn14 master_n ck nkeep_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn13 nkeep_n master vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp17 pkeep master_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp18 master ck_n pkeep vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn18 master ck nkeep vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn17 nkeep master_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output stages, open while ck is high
xp20 pq master_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of two into 8 fF, 2 um effective
xp21 q ck_n pq vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of two into 8 fF, 2 um effective
xn21 q ck nq vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; stack of two into 8 fF, 0.75 um effective
xn20 nq master_n vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; stack of two into 8 fF, 0.75 um effective
xp25 pq_n master vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp26 q_n ck_n pq_n vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn26 q_n ck nq_n vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn25 nq_n master vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* output keepers, on while ck is low
xp23 pqk q_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp24 q ck pqk vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn24 q ck_n nqk vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn23 nqk q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp27 pqk_n q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp28 q_n ck pqk_n vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn28 q_n ck_n nqk_n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn27 nqk_n q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire
xcw_ck_n ck_n vss cparasitic c=1.5f ; 8 um of metal1 inside the cell
xcw_master_n master_n vss cparasitic c=1.5f ; 8 um of metal1 inside the cell
xcw_master master vss cparasitic c=1.5f ; 8 um of metal1 inside the cell
.ends tap_align_relay

.subckt tap_align even odd ck1 ck1b pre_a pre_an pre_b pre_bn main_a main_an main_b main_bn
+ post_a post_an post_b post_bn vdd vss

* input complements
* even_n and odd_n lag their inputs by one gate, which only adds to the setup
* time of the two input flops.
xpe even_n even vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one master input, 6 um of gate
xne even_n even vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one master input, 6 um of gate
xpo odd_n odd vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one master input, 6 um of gate
xno odd_n odd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one master input, 6 um of gate

* even chain
xpre_b even even_n ck1 pre_b pre_bn vdd vss tap_align_flop
xmain_a pre_b pre_bn ck1b main_a main_an vdd vss tap_align_flop
xpost_b main_a main_an ck1 post_b post_bn vdd vss tap_align_flop

* odd chain
xodd_reg odd odd_n ck1 odd_reg odd_reg_n vdd vss tap_align_relay
xpre_a odd_reg odd_reg_n ck1b pre_a pre_an vdd vss tap_align_flop
xmain_b pre_a pre_an ck1 main_b main_bn vdd vss tap_align_flop
xpost_a main_b main_bn ck1b post_a post_an vdd vss tap_align_flop

* ck1 clocks four flops and ck1b three. A spare relay with its input tied low is
* placed on ck1b so both clock lines carry the same load and skew.
xbalance vss vdd ck1b spare spare_n vdd vss tap_align_relay

* wire
xcw_pre_a pre_a vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_pre_an pre_an vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_pre_b pre_b vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_pre_bn pre_bn vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_main_a main_a vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_main_an main_an vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_main_b main_b vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_main_bn main_bn vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_post_a post_a vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_post_an post_an vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_post_b post_b vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_post_bn post_bn vss cparasitic c=15f ; 100 um of metal2 to the converter
xcw_even_n even_n vss cparasitic c=2f ; 10 um of metal1 to the first flop
xcw_odd_n odd_n vss cparasitic c=2f ; 10 um of metal1 to the first flop
xcw_odd_reg odd_reg vss cparasitic c=2f ; 10 um of metal1 to the next flop
xcw_odd_reg_n odd_reg_n vss cparasitic c=2f ; 10 um of metal1 to the next flop
xcw_spare spare vss cparasitic c=1f ; short stub, never switches
xcw_spare_n spare_n vss cparasitic c=1f ; short stub, never switches
.ends tap_align
