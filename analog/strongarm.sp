.subckt strongarm inp inn clk q qb vdd vss

* clock buffer
xcbn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small load on the logic
xcbp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcin clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the tail and precharge gates
xcip clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives the tail and precharge gates

* input hold
* The pair gates are let go once the latch has decided, so the charge the pair takes as its drains
* and tail fall to ground stays on the gates and comes back at precharge instead of kicking the sense nodes.
xhold_a ga done inp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 2 kohm at a 1 V input
xhold_b gb done inn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* integrating stage, both drains fall from vdd while clk is high
* The latch offset is divided by this stage's gain, about (gm/I) times the drain fall at which the reset devices let go.
xmt1 tail clki vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak tail, the drains fall over about 1 ns while the latch wakes
xm1 da ga tail vss sg13_lv_nmos w=32u l=0.35u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; 11 um2 for 1.7 mV of pair offset, wide for weak inversion
xm2 db gb tail vss sg13_lv_nmos w=32u l=0.35u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpa da clki vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, precharge has at least 8 ns while clk is low
xpb db clki vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch, outputs held low while clk is low
* outa rises first when da falls first, that is when inp is above inn.
xmt2 top clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; latch supply, strong so the latch regenerates while the drains still differ
xm5 outa outb top vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 um2, divided by the first-stage gain
xm6 outb outa top vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3 outa outb vss vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 um2, divided by the first-stage gain
xm4 outb outa vss vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xra outa da vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 um2, holds outa low against the latch supply until da falls
xrb outb db vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* nor latch, q goes high when inp is above inn
xqn1 q outb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xqp1 nq outb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp2 q qb nq vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn1 qb outa vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp1 nqb outa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp2 qb q nqb vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decision done, either latch output high
xdn1 undecided outa vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn2 undecided outb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdp1 nd outa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 undecided outb nd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdin done undecided vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdip done undecided vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire load
* nq, nqb and nd are shared diffusion and carry no metal
xcw_inp inp vss cparasitic c=4f ; 20 um of metal2 from the mux
xcw_inn inn vss cparasitic c=4f ; 20 um of metal2 from the mux
xcw_ga ga vss cparasitic c=1f ; hold switch to the pair gate
xcw_gb gb vss cparasitic c=1f ; hold switch to the pair gate
xcw_undecided undecided vss cparasitic c=1f ; nor to inverter
xcw_done done vss cparasitic c=2f ; inverter to both hold switches
xcw_clk clk vss cparasitic c=2f ; pin to the clock buffer
xcw_clkb clkb vss cparasitic c=2f ; buffer to the latch supply switch
xcw_clki clki vss cparasitic c=3f ; strap to the tail and precharge gates
xcw_tail tail vss cparasitic c=1f ; pair sources to the tail
xcw_da da vss cparasitic c=1f ; pair drain to the reset gate
xcw_db db vss cparasitic c=1f ; pair drain to the reset gate
xcw_top top vss cparasitic c=1f ; latch supply strap
xcw_outa outa vss cparasitic c=1f ; latch to the nor
xcw_outb outb vss cparasitic c=1f ; latch to the nor
xcw_q q vss cparasitic c=5f ; 30 um of metal1 to the logic
xcw_qb qb vss cparasitic c=5f ; 30 um of metal1 to the logic

.ends strongarm
