.subckt latch_mux2_stage in out out_n en enb vdd vss

* input clocked inverter
xp1 pin in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small data load, 2:1 for pmos mobility
xp2 out_n enb pin vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 out_n en nin vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn1 nin in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverter
xp3 out out_n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 out out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* keeper, on while en is low
xp4 pfb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp5 out_n en pfb vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn5 out_n enb nfb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4 nfb out vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire
* series nodes (pin, nin, pfb, nfb) are shared diffusion and carry no metal
xcw_out_n out_n vss cparasitic c=2f ; 8 um of metal1 to the keeper or the mux
xcw_out out vss cparasitic c=2f ; 8 um of metal1 to the next stage and keeper
.ends latch_mux2_stage

.subckt latch_mux2 d0 d1 ck ckb q vdd vss

* capture flops, both take their data on the falling edge of ck
xmaster0 d0 master0 master0_n ck ckb vdd vss latch_mux2_stage
xslave0 master0 path0 path0_n ckb ck vdd vss latch_mux2_stage
xmaster1 d1 master1 master1_n ck ckb vdd vss latch_mux2_stage
xslave1 master1 slave1 slave1_n ckb ck vdd vss latch_mux2_stage

* d1 waits half a period in a latch open while ck is high
xdelay1 slave1 path1 path1_n ck ckb vdd vss latch_mux2_stage

* clocked mux driving q, path0 while ck is high and path1 while ck is low
xp10 p0 path0_n vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stack of two into 20 fF
xp11 q ckb p0 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stack of two into 20 fF
xn11 q ck n0 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of two into 20 fF
xn10 n0 path0_n vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of two into 20 fF
xp20 p1 path1_n vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp21 q ck p1 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xn21 q ckb n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn20 n1 path1_n vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire
xcw_q q vss cparasitic c=10f ; 60 um of metal2 to the next stage
.ends latch_mux2
