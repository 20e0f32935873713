# term failures

**Replica off by more than one driver step at slow and hot corners.** The replica's 32-code offset was taken out of its fixed segments as plain resistor, while the 32 driver units it stands for each sit behind a PMOS switch. The switch's share of a unit grows from about 9% at tt to about 10.5% at ss and 125 °C (12.8% with bcs resistors), so the driver's units weaken there and the replica's missing units do not. A DC run of both blocks (`benches/dev/term_points.py`, replica at 500 µA, driver leg at a 0.2 V drop) put the replica at driver code k + 32 at +1.2 steps from eight times the driver leg at ss and 125 °C, +1.47 steps at ss, 125 °C, 1.14 V with bcs resistors, and -0.9 steps at ff and -40 °C. Each driver leg now carries an always-on copy of bit 5 (32 units with its switch, gate tied low), and the replica's fixed segments copy the fixed leg without it. The error is then 0.12 steps or less at every point.

**Narrower switches alone ran out of code range.** With the trim legs cut to 4.25 µm segments, the off switches' drains make most of the termination's pad capacitance, so the first attempt narrowed the switch from 2.5 µm to 1.5 µm and then 1 µm a unit. The switch's share then grows at slow, hot corners and every unit weakens, so 50 Ω at ss and 125 °C moved to code 55.9 (7.1 codes spare) and to code 60.1 (2.9 codes spare). Re-centring the unit cannot recover it, because the unit is boxed in by three points at once: spare codes above at ss and 125 °C, spare codes below at ff and -40 °C, and the 0.6% step at code 0 at ff, -40 °C, 1.26 V with wcs resistors. A linear fit of those points, with the always-on leg in place, leaves about 1 code of room at 2.5 µm, 0.7 at 2 µm, 0.3 at 1.5 µm and none at 1.25 µm. The switch is 2 µm a unit, in two-finger devices that share their drain, which roughly halves the drain junction for each µm of width.

**Step above 0.6% with the first segmented legs.** Segments of 0.5 µm by 4.25 µm under the old 2.5 µm switches gave a step of 0.601% at ff, -40 °C, 1.26 V with wcs resistors. The fixed leg narrowed to 16.35 µm once the always-on leg took 32 units of its conductance, which brought the worst step to 0.589%.
