# Return loss failures

## Judged only at the trained taps, with the switch gates held through 400 ohm

The blocks bench first judged the return loss at the taps that the logic trained, with every switch gate held at its level through 400 ohm. With taps off the main switch carries the whole of I_T, and at fast or hot points its gate at VDD leaves it in triode (Vds - Vdsat about -0.03 V in traffic at ff and 125 °C). The DAC's tail node and the 64 DAC units' drain capacitance then show at the pad. The 400 ohm hold also let the switch's gate-drain capacitance act through a gate that the real predriver holds at about 81 ohm. A user who sets the taps off, or to the largest boost, saw a worse pad than the one judged.

The same bench, run on the design of that time at the codes of its last lane runs (`build/dev/before400`, schematic, the switch gates held through 400 ohm as the bench did), gave:

| point | taps off (dB / fF) | trained (dB / fF) | largest boost (dB / fF) |
|---|---|---|---|
| tt 27 °C | 16.1 / 988 | 17.3 / 882 | 17.7 / 847 |
| tt -40 °C | 16.4 / 971 | 17.2 / 892 | 17.6 / 859 |
| tt 125 °C | 15.0 / 1084 | 16.9 / 914 | 17.4 / 871 |
| ss -40 °C | 17.0 / 908 | 17.7 / 846 | 18.0 / 814 |
| ss 125 °C | 16.1 / 982 | 17.7 / 844 | 18.0 / 810 |
| ff -40 °C | 15.7 / 1040 | 16.7 / 946 | 17.1 / 910 |
| ff 125 °C | 13.9 / 1164 | 15.9 / 1024 | 16.7 / 936 |

With the real predrivers on the gates instead of 400 ohm (`build/dev/before`, same design and codes) the figures rose to 15.9 dB at ff and 125 °C with taps off (874 fF a side) and 17.5 dB at tt and 125 °C, so the hold explained about 2 dB of the miss and the triode switch the rest.

The fix has four parts:

- The bench drives the switch gates with the three predrivers themselves, fed from selector-like sources through 400 ohm, together with gate_ref, and reports the worst over taps off, the trained taps and the largest boost (pre = 10, post = 18), with each setting's figure printed beside it. The lane bench prints the same three figures at its seven points.
- gate_ref lowers the switch gates' high level where fast or hot devices would put the main switch in triode (see the gate_ref note).
- The termination's trim legs are built from short segments, which halves its capacitance at the pad (see the term note).
- The driver's DAC unit is four times wider, which keeps it out of triode at the highest swing setting but adds drain capacitance on the tail nodes. That capacitance stays hidden while the switch is saturated.
