# predriver design failures

**Instance multiplier drops capacitors.** The predriver was first meant to be scaled with `m=` on the subcircuit instance. ngspice multiplies the kit MOSFETs and rppd inside the subcircuit, but not `cparasitic` or `cap_cmim`, because those kit subcircuits have no `m` parameter. An `m=4` instance therefore carried the wire load of a single unit. The subcircuit now takes a `units` parameter that scales every device and wire load, and the instances are written as `units=4`, `units=2` and `units=1`.

**Output tail in triode with a single stage.** A single stage with an input pair of 4 µm per mA (the load the selector was sized for) needs about 0.98 V of gate-source voltage at 1 mA per side, which left the tail at 0.22 V at tt and 0.13 V at ss and -40 °C. The tail delivered 3.0 to 3.5 mA instead of 4 mA, the off device kept about 10% of the current, and the switch-gate edge at ss was 122 ps. The block is now a tapered two-stage buffer. The first stage runs at half the output current and keeps the 4 µm per unit input pair, so the selector load is unchanged. The output stage has an 8 µm per mA pair, so its tail keeps about 0.12 V above saturation and the pair steers fully.

**Output tail in triode at ss.** With the driver, term and pads in place, the 8 µm per mA output pair still needed so much gate-source voltage at ss and 125 °C that the output tail sat 0.034 V inside triode, and the first tail 0.049 V. The main predriver delivered less than its 4 mA, the switch-gate swing fell to 650 mVppd and the off device kept part of the current. Widening the pair alone to 16 to 24 µm per mA brought the tail out of triode but loaded the first stage, whose edge grew from 45 ps to 75 ps, so the gate edge became slower. The output stage now runs at 1.3 mA per unit with a 18.5 µm per mA pair, and the first stage at 0.6 mA per unit with a 5 µm per unit input pair, which keeps its current density at that of the old 4 µm pair. The output tail keeps 0.057 V above saturation at ss and 125 °C and 0.090 V at ss and -40 °C, and the gate swing is about 840 mVppd at ss. The 20-80% gate edge at ss and 125 °C stays near 97 ps over the larger swing, above its 80 ps budget. The three predrivers draw 14.1 mA at tt instead of 10.7 mA, and the selector sees 47 fF instead of 38 fF.

**First-stage tail in triode at both ss ends.** After the header and vgh came in, the lane (the header gates held at vss, fixed codes) showed the first-stage tails of all three predrivers at -0.033 to -0.037 V of Vds - Vdsat at ss and 125 °C and at 0.017 to 0.023 V at ss and -40 °C. The 5 µm input pair of a unit carried 120 µA/µm, so its gate-source voltage left too little for the tail. The first pair is now sized at 22 µm per mA, which keeps the tail at or above 0.05 V at both ss ends.

**Header too weak for the ss corner.** The first-cut header (80 µm a unit) dropped vgh by 46 mV at ss and 125 °C with its gate at vss on the development deck, and by 38 mV at ss and -40 °C in the lane, where gate_ref has no room left to hold vgh at VDD. The header is now 70 µm a unit for the 0.6 mA output stage, about 112 µm per mA, and drops 24 mV on the development deck at ss and 125 °C.

**Lower switch-gate swing.** With the triode trims gone the swing is set by rppd alone, so a smaller swing looked like a way to buy edge rate. At 0.36 V instead of 0.4 V (ss, 125 °C, development deck) the off switch kept 1.15% of the current instead of 0.46%, the pad swing on the DC load fell from 598 to 590 mVppd and the far-end eye fell from 117.0 to 115.1 mVppd, although the gate edge was 4 ps faster. The swing stays at 0.4 V.

**Output pair too narrow at lower current.** With the output stage cut to 0.4 to 0.7 mA a unit, an output pair of 18.5 to 22 µm per mA left the main output tail at 0.048 to 0.050 V in the lane at ss and 125 °C. The least margin is at the crossings, where both gates sit half a swing below the high level. The output pair is now 28 µm per mA.

**Single-stage pre and post predrivers.** Pre and post were tried as one stage each, their pairs driven by the selectors, at 0.3 to 0.6 mA a unit, with a two-stage main of 0.5 to 0.6 mA a unit on the output. At 3.9 mA in all, the eye at ss and -40 °C was 118.0 mVppd against a floor of 117.2 (lane, fixed codes), and at 5.3 mA it was 118.7. A single stage also lets the pre and post taps lead main by one stage delay, and it loads the post selector with a 17 to 34 µm pair instead of 10 µm. All three predrivers now keep two stages with the same unit, which costs 0.75 mA over single-stage pre and post.

**Eye at ss and -40 °C below its floor at the trained taps.** With the present gate_ref, driver and codes (pre 1, post 20, term 49, DCC 32), the lane's far-end eye at ss and -40 °C was 113.6 mVppd with these predrivers, under the 117.2 mVppd floor. The same lane with the previous predrivers (14.7 mW, a 91 ps gate edge) gave 114.3 mVppd, and one with a 0.8 mA output stage (99 ps) gave 113.4, so the shortfall does not come from the predriver's edge. At pre 0 and post 20 the same lane gave 120.6 mVppd. These runs held the codes fixed, and each ran on the gate_ref of its own time.
