# sel_mcml failures

## Tail in triode with 4 um data devices

With the data devices at w=4u, the conducting device needs a gate-source voltage above 0.9 V to carry the tail current with its drain at VDD - 0.4 V. The data pair's common source then sat near 0.28 V at tt, the tail node near 0.19 V, and the tail's Vds - Vdsat was -0.01 V even at tt. The output swing could not reach 0.4 V at any load gate voltage. The data devices were widened to w=16u (1 mA at a gate-source voltage of 0.78 V at ss and -40 C) and the clock pair to w=16u, so that it stays a switch with less than 0.1 V across it.

The hottest slow corner (ss, 1.14 V, 125 C) turned out to be tighter than ss at -40 C, because the tail unit's saturation voltage grows with temperature. With w=12u data devices the tail margin went to -0.017 V at the clock crossings there, which is why w=16u was kept.

## Clock feedthrough from the idle input

The clock low level (VDD - 0.4 V) does not turn the off clock device fully off when the on device works as a switch, because the tail node then sits far below VDD - 0.4 V - Vt. At tt with the first sizing the off device carried more than 10% of the tail, so the deselected input moved the output. Widening the data devices raises the tail node and brings this to 2.7% at tt, but at ff and 125 C the off device still carries about 7% because the threshold is lowest there. It cannot be removed within this stack at CML clock levels.

## Load gate search in the testbench

The first testbench compared a node difference inside a `meas` statement, which ngspice rejects, so the load gate search failed and the transient ran with vbp at 0 V and a wrong swing. The search now measures a vector, and its result is carried into the transient in a shell variable because the dc plot's vectors are no longer visible after the next analysis.

## Tail in triode with fingered devices

The layout draws fingers, and a 16 um device drawn as four 4 um fingers carries less current at the same gate voltage than one 16 um finger. With ng=4 on all six switching devices the tail went from 0.016 V to -0.014 V of Vds - Vdsat at ss and 125 C. The data and clock devices were widened to 32 um in 8 fingers of 4 um each, which gives 0.066 V there, and the schematic now carries ng=8 with the kit's diffusion areas for 8 fingers.

## Clock leakage at ff and 125 C resolved

With the clock swing raised to 0.46 V and the wider clock pair, the off clock device carries 0.89% of the tail at ff and 125 C (it was 3.6% with the 16 um single-finger devices and the same clock). The wider switch drops less voltage, so the on device needs less gate-source voltage and the off device sits further below its threshold.

## Delay model low at cold corners

The step model tPD = tau_o ln2 + tau_a ln3 with the paper's Miller ratio of 1 read 9.7% low at tt and -40 C and 10.3% low at ff and -40 C. A faster clock edge made the transistor delay longer, not shorter (57.7 ps with a 24 ps edge against 54.5 ps with 57 ps at ss and -40 C), which pointed to charge pushed in by the clock rather than to the ramp. Two terms were missing. The clock gate swings about 1.35 times as far as the inner node, so the Miller terms of the clock device were low, and the tail node dips by up to 0.08 V at the crossing and takes its charge back through the selected side. Both are now in the model, and the error was within -1.3% to +3.4% at every point on the schematic. On the extracted wiring it is at most 2.5% (datasheet, Blocks table).

## Operating-point values broken in the log

ngspice writes its gmin-stepping notes to stderr, and in the merged log they landed in the middle of printed values, so a value's name was cut and the bench found it missing. The bench now prints its operating points and measurements into a file of their own in the run folder.
