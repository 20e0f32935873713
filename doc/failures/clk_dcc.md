# clk_dcc failures

The first offset DAC gave a step of 2.1 ps across the sign carry (code -1 to 0) against 1.6 ps elsewhere, which is above the 2 ps limit. The cells had steering switches of different widths, so each cell's tail node sat at a different voltage, and the narrow, long unit devices have a low output resistance at these currents (about 0.2% of current for 7 mV of drain voltage). Every cell now steers through parallel copies of one 0.5/0.13 um switch pair, one pair for each unit, so all unit drains sit at the same voltage. The operating-point check then shows exactly zero differential current at code 0 and equal steps of 2.09 uA at tt.

The loads were sized for the 1 mA tail alone, while the DAC adds about 0.28 mA that one side carries at either end of the code range. At ss, -40 C, wcs and code +127 the PMOS of the loaded side left triode (Vsg - |Vtp| - Vsd of -0.07 V), and the output common mode moved 110 mV with code. The loads are now the 1 mA clock load scaled to 1.6 mA, above the 1.51 mA of the tail and the whole DAC (256 units of 2 uA), so the loaded side drops no more than the family's 0.4 V.

The range was ±129 ps at ff 125 C against the ±160 ps required. The shift of the high time is about τ·ln((1+x)/(1-x)), where x is the DAC full scale over the tail current, and a larger τ slows the edge that clk_buf must restore. τ was lowered to about 150 ps at tt and x raised to about 0.5 with shorter units (0.5/3 um instead of 0.5/6.5 um). Biased straight from vbn, these units gave 25% less range at ff 125 C than at tt (105 against 140 ps), because a 3 um unit and a 0.5 um tail unit do not track over the corners. The units now mirror one tail unit through a diode of 25 units, which leaves about 9% between those two points. The largest step sets the full scale: near x = 0.5 the steps at the ends of the range are about 1.3 times those in the middle, and the chain after clk_dcc stretches the end steps further (to about 3 ps at the selector pins).
