# clk_cmos failures

## AC-coupled inverter input

The first cut coupled inp and inn through 37 fF MIM capacitors into self-biased inverters (1 µm and 0.5 µm), with both gates held at the trip point of a shorted replica inverter through 60 kΩ. The gates swung only ±0.18 V about the trip point, so the small first inverter and its taper took 290 to 310 ps at tt. A wider first inverter and chain brought the ck1 rising delay down to 190 ps, but the midpoint of the gate swing then sat 30 to 40 mV above the trip point, so a rising input crossed early and a falling one late, and the ck1 and ck1b rising edges differed by 70 ps. The input stage was replaced by an NMOS pair with a PMOS mirror on a 150 µA tail, one for each output with the inputs swapped. The two converters are identical, so the ck1 and ck1b rising delays now match within 2 ps.

## Duty cycle from a strongly skewed first inverter

The mirror output falls to about 0.16 V, because nothing holds it up once the mirror turns off. A first inverter with a 0.5 µm PMOS and a 2 µm NMOS gave a rising delay of 112 ps at tt, but its weak pull-up delayed the falling edge of ck1 by 430 ps, for a duty cycle of 82%. The PMOS was widened to 1 µm and the output driver resized to 6 µm and 3 µm. Into the 45 fF load first assumed for each clock line, the rising delay became 133 ps and the duty cycle 62%.

An rppd pull-up on the mirror output was also tried, to hold its low level near 0.6 V and shorten the swing. The first inverter's trip point then fell below that level at tt and the output never switched. The resistor was removed.

## Clock load of the aligner flops

The first loads assumed about 3 fF for each flop clock pin. The aligner flop presents about 14 µm of gate on its clock (about 20 fF), and the aligner puts four flops on each line, so each line carries about 110 fF with its wire. With that load the rising delay grew to 169 ps and the 20-80% rise time to 115 ps at tt. The output driver was doubled to 12 µm and 6 µm, and the first inverter widened to 1.5 µm and 3 µm to drive it. The rise time is now 63 ps and the rising delay 161 ps.

## Delay in the selector launch window

At 161 to 180 ps, clk_cmos was the largest part of the selector launch delay, which sat near 400 ps of the 500 ps window at tt. The tail was raised from 150 µA to 400 µA with the pair and mirror doubled to 4 µm, and the first inverter and output driver were scaled to 3 µm and 6 µm and to 16 µm and 8 µm. The rising delay in the full chain fell to 160 ps. Two alternatives with the pair inputs swapped, so that the direct (not mirrored) falling edge of the amplifier is timed, were slower. With three inverters the delay was 166 to 172 ps. With one 16 µm and 4 µm inverter on the amplifier the delay was 145 ps, but the slower clock edge lengthened the flop clock-to-output by about 15 ps, so nothing was gained.

## Removal

clk_cmos is removed. ck1 and ck1b now come from clk_sharp, from the same node that drives clk_last's input, so the launch and the selector clock share every stage up to clk_sharp; the launch window is centred by a delay in cmos2cml instead (clk_sharp and cmos2cml notes).
