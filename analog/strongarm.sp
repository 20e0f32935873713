.subckt strongarm inp inn clk q qb vdd vss

* clock buffer
xcbn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small load on the logic
xcbp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcin clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the tail and precharge gates
xcip clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input hold
* The pair gates are let go once the latch has decided, so the charge the pair takes as its drains
* and tail fall to ground stays on the gates and comes back at precharge instead of kicking the sense nodes.
xhold_a ga done inp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 2 kohm at a 1 V input
xhold_b gb done inn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* integrating stage, both drains fall from vdd while clk is high
xmt1 tail clki vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak tail, the drains fall over about 1 ns
xm1 da ga tail vss sg13_lv_nmos w=32u l=0.35u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; 11 um2 for 1.7 mV of pair offset, wide for weak inversion
xm2 db gb tail vss sg13_lv_nmos w=32u l=0.35u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpa da clki vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge has at least 4 ns while clk is low
xpb db clki vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch, outputs held low while clk is low
* The pmos inputs charge the latch once a drain is about a pmos threshold below vdd, so the pair still
* has gain at a high common mode. Resets gated by the drains would hold the latch until the drains
* fell near ground, long after the pair had left saturation. The inputs are short for their area so
* the latch regenerates before the drains collapse onto the common source.
* outa rises first when da falls first, that is when inp is above inn.
xia ua da vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 8 um2, its threshold mismatch reaches the input divided only by the first-stage gain
xib ub db vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xpxa outa outb ua vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; in series with the input, so the losing output has no path to vdd
xpxb outb outa ub vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnxa outa outb vss vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short for speed, 4/1 um left the offset unchanged
xnxb outb outa vss vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrsa outa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrsb outb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverters
* The latch outputs drive only these two equal inverters, whose outputs move once the latch has
* decided. A set-reset latch on the latch outputs loads them by its held state and offsets the next
* decision.
xsan sa outa vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap sa outa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsbn sb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbp sb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nand latch, q goes high when inp is above inn
xqp1 q sa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn1 q sa nq vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn2 nq qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp1 qb sb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn1 qb sb nqb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn2 nqb q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decision done, either latch output high
xdp1 done sa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 done sb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn1 done sa nd vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn2 nd sb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire load
* nq, nqb and nd are shared diffusion and carry no metal
xcw_inp inp vss cparasitic c=4f ; 20 um of metal2 from the mux
xcw_inn inn vss cparasitic c=4f ; 20 um of metal2 from the mux
xcw_ga ga vss cparasitic c=1f ; hold switch to the pair gate
xcw_gb gb vss cparasitic c=1f ; hold switch to the pair gate
xcw_sa sa vss cparasitic c=1f ; inverter to the latch and done gate
xcw_sb sb vss cparasitic c=1f ; inverter to the latch and done gate
xcw_done done vss cparasitic c=2f ; gate to both hold switches
xcw_clk clk vss cparasitic c=2f ; pin to the clock buffer
xcw_clkb clkb vss cparasitic c=2f ; buffer to the reset gates and the second inverter
xcw_clki clki vss cparasitic c=3f ; strap to the tail and precharge gates
xcw_tail tail vss cparasitic c=1f ; pair sources to the tail
xcw_da da vss cparasitic c=1f ; pair drain to the latch input
xcw_db db vss cparasitic c=1f ; pair drain to the latch input
xcw_ua ua vss cparasitic c=1f ; latch input to the cross pmos
xcw_ub ub vss cparasitic c=1f ; latch input to the cross pmos
xcw_outa outa vss cparasitic c=1f ; latch to its inverter
xcw_outb outb vss cparasitic c=1f ; latch to its inverter
xcw_q q vss cparasitic c=5f ; 30 um of metal1 to the logic
xcw_qb qb vss cparasitic c=5f ; 30 um of metal1 to the logic

.ends strongarm
