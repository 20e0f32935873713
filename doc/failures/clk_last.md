# clk_last failures

The 20-80% edge at the selector pins misses the 40 ps budget. With an ideal 10 ps input step, clk_last alone gives 38 ps (rise) and 45 ps (fall) at tt. This is its own time constant: about 200 ohm into about 140 fF (three selector clock pairs, clk_cmos, the dcc_sense load and 60 fF of wire). In the chain the input edge from clk_buf is slower again, and the selector edge is about 100 ps at tt. An input pair of 12 um did not switch the 2 mA fully from clk_buf's 0.4 V swing (0.35 V at the output), so the pair is 20 um.

The selector route was counted twice, as 60 fF in clk_last and as 45 fF a side in tx_lane. It is now only in tx_lane, and clk_last keeps 10 fF of its own straps. The stage runs 3 mA on loads scaled from the clock family so that the swing is about 0.5 V with the high level at vdd, which keeps the off clock device of a selector far below 2% of its tail.

The 60 ps row is still not met. From a 10 ps input step, clk_last with a 40 um pair gives 58 ps (rise) and 68 ps (fall) at tt and 63 and 72 ps at ss 125 C into three selector clock pairs of 32 um, the 45 fF route and 20 fF of dcc_sense, so 3 mA cannot reach 60 ps whatever drives it. The same step gives 46 and 51 ps at 4 mA and 38 and 41 ps at 5 mA at tt, but from clk_buf's edge a 4 mA stage gave 77 and 66 ps. Input pairs of 28 and 32 um gave the same edge with less swing. The 40 um pair left the tail 0.032 V of Vds - Vdsat at ss 125 C, so the pair is now 52 um (0.066 V).

## The drawn stage

The drawn clk_last puts 23 fF of wiring on each output and 61 fF on the tail, against the 10 fF and 6 fF that the schematic had estimated; the output spines are 5 µm of Metal3, so the wire resistance is negligible against the 231 Ω load. The edge bench on the extracted stage (clk_dcc, clk_buf and the selectors as schematics, the 45 fF route, dcc_sense) gives 92 to 109 ps at tt and 95 to 112 ps at ss, against 89.8 ps on the schematic at tt and 27 °C. The layout cannot recover the row: the stage's own RC into the selector clock pairs is 58 to 72 ps from an ideal step, and the rest is clk_buf's edge. What would reach 60 ps is more current in both clk_buf and clk_last (about 5 mA here, with clk_buf's last stage scaled to keep its input edge) or smaller selector clock pairs, each of which moves the selector tail margin, the DCC range and the lane's energy; it is left for the work that follows the specification's build.

## The whole clock chain

A development sweep of clk_buf and clk_last together (the edge bench with schematic clk_buf and clk_last and the extracted selectors, seven points) looked for the least current that reaches about 55 ps, which leaves room for the drawn stage's wiring. It did not get there. With today's blocks that bench gives 84.3 to 107.3 ps. The best candidate that keeps every changed tail at 0.05 V or more of Vds - Vdsat at ss and 125 °C runs clk_buf's stages at 0.4, 0.9 and 3 mA on 16, 48 and 84 µm pairs and clk_last at 5 mA on an 88 µm pair, and gives 69.6 to 95.0 ps for 4.6 mA more at tt (about 2.8 pJ/bit). Stronger stages that did reach 68 ps at tt (83.9 ps at ss 125 °C) left two tails out of saturation at ss and 125 °C. Lower swings in the inner stages made the edge slower.

The limit is the input of the chain. clk_dcc's output is a slow triangle by design, ±0.22 V differential with about 1.44 mV/ps at the crossing, and each CML stage can only multiply that slope by its gain at 1 GHz, which is 1.2 to 2.0 for stages that keep their tails saturated. The fastest slope reached at the selector pins was 10.3 mV/ps, against about 14 mV/ps at tt that 60 ps at ss and 125 °C needs. The row is therefore out of reach with this topology at any current that the energy goal allows. Meeting it would take another gain stage between clk_dcc and clk_buf, or selector clock pairs small enough to halve clk_last's load, which the selector's tail margin at ss and 125 °C does not allow.

The same sweep found clk_buf's own tails short of the headroom budget at ss and 125 °C: over the whole transient, crossings included, stage 2's tail reaches -0.003 V and stage 3's 0.038 V of Vds - Vdsat. No signoff bench probes them.

## Driven from clk_sharp

The row is met with the drawn stage unchanged once clk_sharp drives its input at CMOS levels. The edge at the selector pins then follows the level at which the two inputs cross more than their edge rate. With ideal ramps into the extracted stage at ss and -40 °C, 25 ps ramps that overlap by 25 ps (both inputs high) gave 66.8 ps, 15 ps apart with both inputs low gave 57.7 ps, and 10 ps ramps overlapping by 10 ps gave 73.2 ps. A rising input that lags the falling one lets the tail node drop, and the device that turns on then starts with a large gate-source voltage. clk_sharp's output drivers are sized so that the inputs cross near 0.45 V. With them the drawn edge bench gives 44.6 to 56.7 ps at the six points (table in clk_sharp.md).

The tail of the drawn stage cannot be probed, because extraction renumbers its devices. `benches/dev/clock_chain.sp` reads it on the schematic, 400 ps after each crossing of clk_last's input and over the crossings (run with the schematic clk_last and sel_mcml in place of the extracted ones).
