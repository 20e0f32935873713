# clk_sharp failures

clk_sharp turns clk_buf's CML clock into CMOS levels. Two NMOS pairs with PMOS mirror loads, one for each side with the inputs swapped, each drive a small inverter into a shared node on each side. A cross-coupled pair keeps the two sides complementary, and from that node one driver feeds clk_last's input and another the aligner's ck1 or ck1b. The first cut coupled each side through a 150 fF MIM capacitor into an inverter held at its trip point, and the notes below on the coupling apply to that cut only.

## Two sides crossing at the wrong level

The first cut had 2:1 input inverters and 12/6 µm drivers into clk_last, and gave 72 to 75 ps at the selector pins at ss against 55 ps at tt. clk_buf's rising edge is the slow one, and with a 2:1 inverter it also starts the slower of the inverter's edges. The two inputs of clk_last then overlapped by about 40 ps at ss and -40 °C, both high. The input inverters now have equal widths, and the drivers into clk_last are 34/16 µm.

The edge at the selector pins turned out to follow the level at which lastp and lastn cross more than their edge rate (see the clk_last notes). As the coupling settled, that level drifted from 0.50 to 0.35 V with the drivers at 30/20 µm, and the edge grew from 57 to 62 ps between 8 and 20 ns at ss and -40 °C. The driver NMOS is now a little under half of the PMOS, which puts the crossing near 0.45 to 0.48 V at both ss points. A cross-coupled pair of half the shared-node inverter held the crossing as well, but it added 0.12 mA and brought the block to 1.30 mA against the 1.2 mA budget, so the pair stays under a third of that inverter.

## Reading the edge before the coupling settled

The drawn edge bench read 5 to 9 ns after a start from the operating point and caught the drifting edge on its way through 57 ps. Starting the bench clock at its mean level does not remove the drift, because clk_buf's running mean is not its static level. The bench now starts the clock at its mean level and runs 30 ns before it reads.

## Duty across the coupling (AC-coupled cut)

Each side is referred to its own mean, so part of the duty at clk_buf's output is lost across the coupling. At tt, 44.0% and 55.9% at clk_buf give 46.9% and 53.0% at the selector pins, and 50.0% gives 49.98% (`benches/dev/clk_sharp.sp`). The DCC's range at the selector pins shrinks by the same factor as the bench clock's error, so the spare is checked at the selector pins (see the clk_dcc notes).

## Figures of the AC-coupled cut

The delay from clk_buf's output crossing to clk_last's input crossing is 170.8 ps at tt and falls by 0.26 ps for every mV on clk_sharp's own supply (±30 mV steps, `benches/dev/clk_sharp.sp` at tt). ck1's rise, read at 0.6 V, moves by 0.42 ps/mV in the same run. From a static bench clock the duty at the selector pins is within 0.5% of its final value after 12.8 ns at tt, 15.8 ns at ss and 125 °C and 16.9 ns at ss and -40 °C (`benches/dev/clk_sharp_settle.sp`). The block draws 1.17 mA at tt and 27 °C and 1.02 mA at ss and 125 °C in the chain bench, but 1.32 mA at ff and -40 °C and 1.56 mA at ff and 125 °C, where the input inverters and the replica conduct more at the trip point. At ss and -40 °C the DCC code no longer moves the selector duty through this block (see the clk_dcc notes), which is open.

The edge at the selector pins on the drawn bench (`python3 benches/drawn.py edge --corner C --temp T`, extracted clk_last, schematics around it, read from 30 to 34 ns):

| Point | Edge (ps) |
|---|---|
| tt, 27 °C | 48.6 |
| tt, -40 °C | 50.1 |
| tt, 125 °C | 48.2 |
| ss, -40 °C | 56.4 |
| ss, 125 °C | 56.7 |
| ff, -40 °C | 48.7 |
| ff, 125 °C | 44.6 |

## Duty lost at ss and -40 °C, replaced by a DC-coupled input

At ss, -40 °C and 1.14 V, Vtn + |Vtp| is close to the supply, so an input inverter held at its trip point is nearly off. Its edges took 110 to 160 ps, the coupling re-centred the waveform, and the selector duty stopped following the DCC code (-1.8% / -2.2% spare, see the clk_dcc notes). The input inverters also carried crowbar current at the trip point, which took the block to 1.32 mA at ff and -40 °C and 1.56 mA at ff and 125 °C.

The coupling capacitors, bias resistors, replica and input inverters were replaced by two NMOS pairs with PMOS mirror loads, one for each side with the inputs swapped, each followed by a 4/2 µm inverter into the unchanged shared-node inverter. Each pair has 2 µm devices on a tail of four 4/0.5 µm units (about 110 µA at tt), mirrored from a diode unit fed through a 27 kΩ rppd, because clk_sharp has no bias port. The mirror output swings from near ground to the supply, and its rising and falling delays differ, but the two identical converters cancel that difference at the shared node, so the duty at clk_buf's output is kept. The shared-node inverters, the cross-coupled pair and both drivers are unchanged.

Two lighter versions were tried at tt, ss at -40 °C and ff at 125 °C (a development deck with two bench clock cases). Three tail units with a 3/1.5 µm inverter saved only 0.04 to 0.06 mA and added 65 ps of delay at tt. An 8/4 µm inverter after the pair drew more current and was slower.

The spare at the selector pins (`benches/dev/clk_dcc_range.sp`, schematics):

| Point | Duty at the pins, 45% / 55% at code 0 | Own shift at 50% | Spare up / down | clk_sharp current |
|---|---|---|---|---|
| tt, 27 °C | 44.2% / 55.5% | -0.15% | 20.7% / 21.1% | 1.33 mA |
| tt, -40 °C | 44.3% / 55.4% | -0.17% | 20.3% / 20.8% | 1.32 mA |
| tt, 125 °C | 44.0% / 55.8% | -0.15% | 22.7% / 23.1% | 1.36 mA |
| ss, -40 °C | 43.8% / 55.8% | -0.24% | 22.8% / 23.8% | 1.19 mA |
| ss, 125 °C | 43.4% / 56.3% | -0.19% | 26.8% / 27.8% | 1.21 mA |
| ff, -40 °C | 44.7% / 55.3% | +0.01% | 18.3% / 18.5% | 1.49 mA |
| ff, 125 °C | 44.5% / 55.4% | -0.02% | 20.2% / 20.4% | 1.56 mA |

The bench clock's error now reaches the selector pins almost in full, and the chain after clk_dcc stretches the duty at the end codes (72.8% at code +127 with a 45% bench clock at ss and -40 °C, where clk_dcc gives 64.3%). The size of the DCC step at the pins near the end codes was not checked after this change.

The edge at the selector pins on the drawn bench (`python3 benches/drawn.py edge`, extracted clk_last, read from 30 to 34 ns) is 44.9 ps at tt and 27 °C, 46.7 ps at tt and -40 °C, 44.8 ps at tt and 125 °C, 56.7 ps at ss and -40 °C, 56.9 ps at ss and 125 °C, 40.1 ps at ff and -40 °C and 36.9 ps at ff and 125 °C. The delay from clk_buf's output crossing to clk_last's input crossing grew from 171 to 249 ps at tt, and it now falls by 0.30 ps for every mV on clk_sharp's own supply (0.26 ps/mV before), with ck1's rise at 0.44 ps/mV (±30 mV steps, `benches/dev/clk_sharp.sp` at tt). ck1 and clk_last's input still leave the same node, so the launch and the selector clock move together.

The current is still over the 1.2 mA budget at every point except ss and -40 °C, and is higher than before at tt and at ff and -40 °C. Most of it is the unchanged stages. With the converter and the ck1 drivers on supplies of their own (a development deck, 50% bench clock), the block splits as follows.

| Point | Converter | ck1 drivers | Shared-node inverters, cross-coupled pair and clk_last drivers |
|---|---|---|---|
| tt, 27 °C | 0.33 mA | 0.30 mA | 0.70 mA |
| ff, 125 °C | 0.44 mA | 0.31 mA | 0.81 mA |

A converter that met the budget at ff and 125 °C would have to draw under 0.1 mA there, so the budget needs smaller drivers or a lighter clock load as well. This is open.

## ck1 drivers for the launch window

With 6/3 µm ck1 drivers, ck1 lagged the selector clock by 40 ps at ff and -40 °C and 90 ps at ss and 125 °C, and that spread alone kept the launch margin under 120 ps whatever delay the data path carried (cmos2cml notes). The ck1 drivers are now 16/8 µm, about half of the drivers into clk_last, so ck1 follows the selector clock over corners. They add to the current above.
