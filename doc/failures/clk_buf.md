# clk_buf failures

A single 1 mA restoring stage did not restore the clock. clk_dcc's output crosses at about 1.2 mV/ps (differential), and a CML stage with a 0.4 V swing has a gain of only about 2 in this kit, because gm/Id of an sg13_lv pair at L = 0.13 um stays near 10 to 13 and the gain is roughly 0.2 V times gm/Id. The chain with one 1 mA stage gave 200 ps edges at the selector pins and did not reach full swing there. Widening the input pairs raised the drain and gate capacitance as fast as the gain and made the edges slower.

The same 1 mA was split into three cascaded stages of 0.2, 0.3 and 0.5 mA, which brought the selector edge to about 100 ps at tt. More stages or more current give little more (four stages in the same 1 mA gave 98 ps, and 1.5 mA in two stages gave 138 ps), because each stage's own time constant then limits its slope gain. The 40 ps budget at the selector pins is not met. See the clk_last notes.

The last stage was raised to 1.3 mA for a faster edge into clk_last, with stages of 0.2 and 0.3 mA at the 0.4 V family swing ahead of it. The edge into clk_last did not improve (149 ps at tt), nor did a 0.5 mA second stage (151 ps) or cross-coupled pairs below a loop gain of 1 on the first two stages. Each 0.4 V stage stays nearly linear on the clk_dcc ramp, so it copies the slow shape instead of sharpening it. Stages 1 and 2 now swing 0.6 V on plain rppd loads, and stage 3 swings 0.5 V on the scaled family load. With the earlier 16 um selector clock pairs this took the selector edge from 95 to 78 ps at tt. A 0.7 V swing was slower (84 ps), because the larger load resistors lengthen the rising edges.

More current does not buy much. Stages of 0.5, 1.0 and 2.0 mA, or 1.0, 1.0 and 2.0 mA, with a 4 mA clk_last gave 77 ps at tt and 97 to 100 ps at ss 125 C. A rising edge is bounded by about 1.4·Vswing·C/I, and the next stage's input pair makes most of C, so every stage would need nearly the current of the stage it drives.

The tails of stages 2 and 3 then kept only 0.021 and 0.035 V of Vds - Vdsat at ss 125 C, because stage 1 does not reach vdd on the clk_dcc swing and a 20 um pair needs a high vgs at 1.3 mA. The pairs are now 16 and 28 um, which gives 0.055 and 0.052 V at the settled operating point. Over the transient the tails still dip during the edges. The clock-chain sweep in the clk_last failure note found stage 2's tail at -0.003 V and stage 3's at 0.038 V at their least, crossings included. No signoff bench probes them.

## Driving clk_sharp

Once clk_sharp sat between clk_buf and clk_last, clk_buf drove only two coupling capacitors and their inverter gates, and the 1.3 mA stage 3 was cut to 0.6 mA on 1 kΩ loads, for 1.1 mA of tails in all. The first cut had a 12 µm stage 3 pair and the 16 µm stage 2 pair. The drawn edge bench at ss and 125 °C then read the stage 2 tail at 0.048 V of Vds - Vdsat 400 ps after a crossing and the stage 3 tail at 0.051 V. The stage 2 pair is now 24 µm and the stage 3 pair 16 µm, which lowers their gate-source voltage and gives 0.061 and 0.065 V there (`python3 benches/drawn.py edge --corner ss --temp 125`, extracted clk_last). Over the crossings the stage 3 tail still falls to -0.049 V at that point. The edge bench and the lane bench print both figures for every clock tail.
