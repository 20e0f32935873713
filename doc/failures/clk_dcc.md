# clk_dcc failures

The first offset DAC gave a step of 2.1 ps across the sign carry (code -1 to 0) against 1.6 ps elsewhere, which is above the 2 ps limit. The cells had steering switches of different widths, so each cell's tail node sat at a different voltage, and the narrow, long unit devices have a low output resistance at these currents (about 0.2% of current for 7 mV of drain voltage). Every cell now steers through parallel copies of one 0.5/0.13 um switch pair, one pair for each unit, so all unit drains sit at the same voltage. The operating-point check then shows exactly zero differential current at code 0 and equal steps of 2.09 uA at tt.

The loads were sized for the 1 mA tail alone, while the DAC adds about 0.28 mA that one side carries at either end of the code range. At ss, -40 C, wcs and code +127 the PMOS of the loaded side left triode (Vsg - |Vtp| - Vsd of -0.07 V), and the output common mode moved 110 mV with code. The loads are now the 1 mA clock load scaled to 1.6 mA, above the 1.51 mA of the tail and the whole DAC (256 units of 2 uA), so the loaded side drops no more than the family's 0.4 V.

The range was ±129 ps at ff 125 C against the ±160 ps required. The shift of the high time is about τ·ln((1+x)/(1-x)), where x is the DAC full scale over the tail current, and a larger τ slows the edge that clk_buf must restore. τ was lowered to about 150 ps at tt and x raised to about 0.5 with shorter units (0.5/3 um instead of 0.5/6.5 um). Biased straight from vbn, these units gave 25% less range at ff 125 C than at tt (105 against 140 ps), because a 3 um unit and a 0.5 um tail unit do not track over the corners. The units now mirror one tail unit through a diode of 25 units, which leaves about 9% between those two points. The largest step sets the full scale: near x = 0.5 the steps at the ends of the range are about 1.3 times those in the middle, and the chain after clk_dcc stretches the end steps further (to about 3 ps at the selector pins).

## Range through clk_sharp

clk_sharp refers each side of the clock to its own mean, so it passes only part of the duty at clk_buf's output, and the range at the selector pins shrinks with the bench clock's error. `benches/dev/clk_dcc_range.sp` therefore measures the spare at the selector pins directly: the bench clock at 45% with code +127 and at 55% with code -128, read from 15.5 to 19 ns. The spare is how far the selector duty then still lies past 50%, so it covers the bench clock and clk_sharp's own shift together.

| Point | Duty at the pins, 45% / 55% at code 0 | Own shift at 50% | Spare up / down |
|---|---|---|---|
| tt, 27 °C | 47.0% / 52.9% | -0.03% | 10.5% / 10.6% |
| tt, -40 °C | 47.3% / 52.6% | -0.04% | 9.5% / 9.6% |
| ss, 125 °C | 47.6% / 52.2% | -0.10% | 7.7% / 7.7% |
| ss, -40 °C | 49.8% / 50.0% | -0.09% | -1.8% / -2.2% |
| ff, -40 °C | 46.6% / 53.5% | +0.06% | 11.6% / 11.6% |
| ff, 125 °C | 46.7% / 53.4% | +0.04% | 11.3% / 11.3% |

tt at 125 °C was not run.

At ss and -40 °C the chain no longer follows the code: code +127 with a 45% bench clock gives 48.2% at the selector pins against 49.8% at code 0, although clk_dcc's output moves from 43.9% to 64.3%. The duty survives the coupling (66% between the gates at code +127) and is lost in clk_sharp's inverters, where the input inverter runs with both devices near threshold at the trip point and edges of 110 to 160 ps. The same cases run to 40 ns and read from 35.5 ns give 49.5% and 50.5% at code 0 and 48.4% at code +127, so the run had settled. Two changes to clk_sharp were tried at that point, read as duty at each node of the chain bench: without the cross-coupled pair the selector duty still fell with code, and with 12 input inverter units and a 10/5 µm shared-node inverter code +127 moved it by only +2.2%. This is open. clk_dcc itself is unchanged.

The third change mended it: clk_sharp's input is now two DC-coupled NMOS pairs with mirror loads (clk_sharp notes). The bench clock's error now reaches the selector pins almost in full, and the spare at the selector pins is 18.3% (ff, -40 °C) to 27.8% (ss, 125 °C) on either side at the seven points, 22.8% and 23.8% at ss and -40 °C. The table above is from the AC-coupled cut.
