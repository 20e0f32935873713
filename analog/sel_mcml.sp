.subckt sel_mcml ckp ckn ap an bp bn outp outn vbp vbn vdd vss

* tail
xm0 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u m=20 ad=0.76p as=0.82p pd=4.38u ps=4.81u ; 1 mA tail, 20 units of 50 uA

* clock pair, interdigitated
* the clock swings at least 0.46 V down from vdd, and a low drop across the on
* device keeps the off device under 1% of the tail at ff 125 C
xm1 na ckp tail vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; 8 fingers of 4u, under 0.09 V at 1 mA so the tail keeps its margin
xm2 nb ckn tail vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; matches xm1

* data pairs, a on xm1 and b in the balancing position on xm2, each pair interdigitated
xm3 outn ap na vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; 8 fingers of 4u, low vgs at 1 mA keeps the tail 0.05 V out of triode at ss 125 C
xm4 outp an na vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; matches xm3
xm5 outn bp nb vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; matches xm3
xm6 outp bn nb vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; matches xm3

* loads
xr1 vdd outp vss rppd w=1u l=1.885u ; 555 ohm, data family load for 1 mA
xr2 vdd outn vss rppd w=1u l=1.885u ; matches xr1
xmp1 outp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=0.76p pd=8.68u ps=4.38u ; triode trim for 1 mA, data family
xmp2 outn vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=0.76p pd=8.68u ps=4.38u ; matches xmp1

.ends sel_mcml
