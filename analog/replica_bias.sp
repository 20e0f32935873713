.subckt replica_bias vbn vbp vdd vss
xhalf vbp replica reference vbn vdd vss replica_bias_half
xota replica reference vbp vbn vdd vss replica_bias_ota
.ends replica_bias

.subckt replica_bias_half vbp replica reference vbn vdd vss

* half-circuit replica at 0.1 mA
xrload vdd replica vss rppd w=0.5u l=10.64u  ; ten times the 1 mA unit load, 5.55 kohm at tt
xmload replica vbp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; 4u load scaled to 0.1 mA
xmon replica vdd replica_tail vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; on side with its gate at vdd, 50 uA per um
xmtail replica_tail vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 0.1 mA, two tail units

* swing reference
xrref vdd reference vss rppd w=0.5u l=14.75u  ; 7.6 kohm, 0.4 V at the unit current, same width as the load copy
xmrefon reference vdd reference_tail vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; half the on side, same density
xmreftail reference_tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; one tail unit, 50 uA

* The reference branch is the replica stack at half the current, so its tail unit sits at the
* replica's drain voltage and the 0.4 V drop follows the replica current.

* wire load
xcw_replica replica vss cparasitic c=4f  ; 15 um to the ota input
xcw_reference reference vss cparasitic c=4f  ; 15 um to the ota input
xcw_replica_tail replica_tail vss cparasitic c=2f
xcw_reference_tail reference_tail vss cparasitic c=2f
.ends replica_bias_half

.subckt replica_bias_ota inp inn out vbn vdd vss

* input stage
xmtail common vbn vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; quarter unit, about 12 uA
xminp drive inp common vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; weak inversion, about 0.3 V across the pair at every corner
xminn mirror inn common vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; low vsg keeps the pair saturated at ff and 125 C
xmload drive mirror vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output stage
xmdrive out drive vdd vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u  ; twice the mirror at twice its current, no systematic offset
xmsink out vbn vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same 12 uA as the input tail

* miller compensation
xrzero out zero vss rppd w=0.5u l=10u  ; about 5 kohm, puts the zero into the left half-plane near the load pole
xccomp zero drive cap_cmim w=37u l=37u  ; 2 pF, crossover well below the output pole with a full family on vbp

* wire load
xcw_common common vss cparasitic c=2f
xcw_mirror mirror vss cparasitic c=3f
xcw_drive drive vss cparasitic c=3f
xcw_zero zero vss cparasitic c=1f
xcw_out out vss cparasitic c=10f  ; to the family vbp trunk
.ends replica_bias_ota
