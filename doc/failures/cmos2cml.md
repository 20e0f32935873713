# cmos2cml failures

## Tail pushed into triode by a narrow switch pair

The first cut used a 2 µm switch pair. Because the pair gates are driven rail to rail, the conducting device carries the whole 0.4 mA tail with its gate at VDD, and at that width it needed about 0.97 V of gate-source voltage. The common source settled at 0.23 V at tt, below the 0.25 V the tail unit needs, so the tail delivered only 360 µA. The swing fell short, and the bench had to raise vbp to 0.42 V to recover 0.4 V, which took the PMOS loads out of triode. The pair was widened to 6 µm. The common source now sits at 0.42 V at tt and 0.32 V at ss and -40 °C, and vbp returns to 0.29 V at tt.

## Converter delay in the launch window

The two-stage gate drive (input inverter, then an inverter and an always-on pass gate) added 140 to 155 ps at tt between the flop output and the selector pins. Together with clk_cmos and the aligner flop, this placed the selector inputs about 400 ps after the deselecting clock edge, leaving 27 ps of launch margin at tt and none at ss. The converter was cut to one stage: the flop output drives one pair gate directly and an inverter drives the other, with the tail raised to 0.6 mA and the loads scaled to match. The converter delay is now 50 to 67 ps at tt.

## Tail collapse on a falling input

With the flop output on one pair gate, that device acts as a source follower while its gate falls. The common source follows the input down and the tail unit loses its headroom before the complement rises, so both outputs drift up and the falling differential edge stretched to 117 ps (20-80%) with a 2 µm and 1 µm inverter. Skewing the inverter to 5 µm and 1.5 µm, so that inb rises earlier, shortened that edge to about 94 ps at tt, while the rising edge stays near 50 ps. A 6 µm and 3 µm inverter and a 1 kΩ to 7 kΩ rppd in series with the direct gate were no better. A fixed reference of 0.7 to 0.75 VDD on the second gate was also tried. The slow top of the flop's rising edge then delayed rising data by about 90 ps more than falling data, so it was dropped.

## Tail collapse still limiting the slow corner

The skewed inverter shortened the falling edge only at tt. At ss the falling differential edge was still about 145 ps, which cost about 120 ps of launch margin. The converter now takes a complementary input pair (in and inb) from matched aligner outputs and has no inverter. Both gates move together and cross near mid-rail. The tail still dips to about 0.12 V at tt during the crossing, but the dip is short and symmetric. Both edges are now about 50 ps at tt and 95 ps at ss, and the converter adds 10 to 30 ps to the aligner output.

## Launch delay from a chain of CML stages

Once ck1 and clk_last's input came from one clk_sharp node with 16 µm aligner drivers, ck1 led the selector clock by 14 to 21 ps and the selector inputs arrived early in the window, so the converter needed more delay. A chain of replica-biased CML stages ahead of the 0.6 mA output stage was tried first (two to four stages of 0.05 to 0.25 mA, within 0.25 mA more for each converter, runs `build/dev/launch/sw_*` of `benches/dev/launch.py --deck cmos2cml`). The delay was there, but the output pair was then switched by a 0.4 V ramp instead of the flop's rail edges. The 20-80% edge at the selector pins grew from 61 ps to 95 to 162 ps at tt and to 124 to 138 ps at ss and 125 °C, and the chain's delay rose about 28% from ff at -40 °C to ss at 125 °C. The best chain left 78 ps of launch margin at ss and 125 °C on the converter bench. A cross-coupled pair in the middle stage or on the output made the edges slower still.

## Starved CMOS delay

A CMOS delay ahead of the pair kept the rail edges: each flop output drove an inverter starved by tail-bias mirrors, and a second inverter restored the edge for the pair gate. With 100 µA starving devices and a 1.5 µm cap_cmim on the delay node, the lane gave 119 ps of launch margin at ss and 125 °C and 132 ps at ff and -40 °C with clk_sharp's 16 µm aligner drivers (runs `build/dev/launch/lane2_*`). Most of the delay came from the switches and the restoring inverter rather than the starving devices, so it spread from 110 ps at ff and -40 °C to 190 ps at ss and 125 °C. Once clk_sharp's aligner drivers were cut to 12 µm and then to 6 µm, ck1 lagged the selector clock by 40 to 90 ps, and the same delay (wider switches, 300 µA, no cap_cmim) put the data at 221 to 434 ps, outside the window at ss and 125 °C (run `build/dev/launch/v10/lane_*`). The starved delay was removed.

## Launch delay with the 6 µm aligner drivers

Without a delay the converter gave 82 ps of margin at ff and -40 °C and 146 ps at ss and 125 °C (run `build/dev/launch/orig_r4/lane_*`). A 3 kΩ rppd in series with each pair gate adds about 27 ps at both corners on the converter bench, because the resistor and the gate capacitance vary little between them, at the cost of about 13 ps more edge at the pins. On the lane the worst margin is then 97 ps at ss and 125 °C and 106 ps at ff and -40 °C (runs `build/dev/launch/lane_ss125` and `lane_ff-40`), short of 120 ps. The launch spreads by about 145 ps between those corners, 46 ps of it from ck1's lag behind the selector clock, so no added delay centres it with 120 ps on both sides.

## Output polarity

The first starved cut drove the pair's outn side from ginb, which inverted the data at the selectors. The pair gates were swapped back so that outp follows in, as before.

## Post flops launched early

The pre and main flop outputs also drive the next flop's master, while the post flop outputs drive only their converters, so post data reached the selectors 8 ps earlier at ff and -40 °C and 17 ps earlier at ss and 125 °C. The serializer now hangs one master input's gates (4 µm and 2 µm) on each post output, and the six inputs then arrive within 5 ps of each other.

## Launch delay with the 16 µm aligner drivers

With clk_sharp's DC-coupled input and its aligner drivers back at 16/8 µm, the starved delay with 100 µA ramps and a 2.4 fF cap_cmim on each delay node put the data late: 96.9 ps of launch margin at ss and 125 °C against 154.7 ps at ff and -40 °C (development lane runs). On the converter bench, removing the capacitor and raising the ramps to 125 µA (2.5 tail units) moves the data 34 ps earlier at ss and 125 °C and 26 ps earlier at ff and -40 °C, more at the slow corner because the ramp is slower there. The lane then gives 132.2 ps at ss and 125 °C, 134.4 ps at ff and -40 °C and 185.5 ps at tt and 27 °C, with 0 errors at each (`python3 benches/lane.py lane --corner C --temp T`, schematic blocks with the extracted selectors and clk_last). The other four points were run on the converter bench only, where the delay moved the same way.

## Operating point lost at ss and -40 °C

In the clean-clone run of 9076f01 the lane at ss and -40 °C stopped before its transient: the operating point failed through dynamic gmin, true gmin and source stepping alike, with every node at nan. The same deck found its operating point with the earlier converter (2.4 fF cap_cmim, 4/0.5 µm starving devices), and with the present one once each starving device is drawn as one 10/0.5 µm device with two fingers instead of five 2/0.5 µm devices. Both draw 125 µA, and the converter bench gives the same launch delay within 1 ps at ss and 125 °C, ff and -40 °C, ss and -40 °C and ff and 125 °C. The cause inside the solver was not found. With the five narrow devices, putting the capacitor back, an `rshunt` of 10 GΩ on every node or a start straight from gmin stepping each left dynamic gmin stepping failing. The lane at ss and -40 °C then ran through (`python3 benches/lane.py lane --corner ss --temp -40`, development run of the final netlist): 0 errors in 128 bits, 111.5 mVppd of eye, 150.1 ps of launch margin and a 57.8 ps clock edge at the selector pins.

The same point lost its operating point again when 1 fF wire loads were added to the four starving nodes, which leave the DC solution unchanged. Direct tests of the operating point on the lane deck (`op` alone, development runs) showed how fragile it is. At ss and -40 °C the plain solver failed, while KLU or gmin 1e-11 converged through dynamic gmin stepping. With gmin 1e-10, tt at both temperature ends and ff at -40 °C failed instead, and with KLU ff at -40 °C and ss and tt at 125 °C failed. Node sets on every latch and flop of the serializer did not help, and a transient from zero (ngspice's `optran`) had not settled the bias in 100 ns. The solutions found by KLU and by gmin 1e-11 are both true DC solutions and differ only in the static state of the data path. The lane bench now tries the plain solver, KLU, gmin 1e-11 and both in turn, and prints `lane_op_attempts`. At ss and -40 °C the second attempt ran through (development run).
