# Crossed corners

The locked corners put fast transistors with high supply and cold junctions, and slow ones with low
supply and hot junctions, each with the passives that match them. The specification's ranges also
allow the crossings, and each block's shortest bench ran once at three of them, outside CI, on the
schematic netlists. The slow, cold, low-supply crossing (ss, -40 °C, 1.14 V) is itself a signoff
point of the lane and blocks benches.

| crossing | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| fast, hot, low supply | ff | 125 °C | 1.14 V | bcs |
| slow with fast passives | ss | 125 °C | 1.14 V | bcs |
| fast with slow passives | ff | -40 °C | 1.26 V | wcs |

The runs were `python3 benches/lane.py blocks` and `python3 benches/lane.py lane` with `--corner`,
`--temp`, `--vdd` and `--passives`, and the development decks of the blocks that the blocks bench
does not exercise (`cmos2cml`, `bias`, `strongarm`, `det_mux`, `dcc_sense`, `term_sense`) through
`benches/spice.py` with the same options.

## Blocks bench

| figure | ff 125 °C 1.14 V | ss 125 °C bcs | ff -40 °C wcs |
|---|---|---|---|
| taps-off pad swing after calibration (mVppd) | 590.0 | 582.8 | 603.3 |
| largest boost (dB) | 18.00 | 18.04 | 18.05 |
| largest boost step to 10 dB (dB) | 0.82 | 0.83 | 0.83 |
| return loss (dB) | 15.8 | 16.9 | 17.3 |
| termination code (spare below, above) | 14 (14, 49) | 13 (13, 50) | 47 (47, 16) |
| selector delay error of the model (%) | 3.7 | 4.5 | 2.5 |
| selector tail Vds - Vdsat (V) | 0.155 | 0.063 | 0.297 |
| selector off clock device (% of the tail) | 0.81 | 0.44 | 0.05 |
| predriver load Vsg - \|Vtp\| - Vsd (V) | 0.194 | 0.267 | 0.014 |
| I_T error against 11.2 mA (%) | +1.1 | -1.9 | +0.5 |

Every block row holds at the three crossings. The predriver's triode load keeps only 0.014 V at ff,
-40 °C with wcs passives, where the replica sets the PMOS gate highest.

## Lane

| figure | ff 125 °C 1.14 V | ss 125 °C bcs | ff -40 °C wcs |
|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 |
| far-end eye height (mVppd) | 110.0 | 110.3 | 123.6 |
| far-end eye width (UI) | 0.88 | 0.91 | 0.91 |
| model eye error (%) | 11.3 | 10.2 | 0.8 |
| worst launch margin (ps) | 160 | 92 | 121 |
| residual duty error (% of the period) | 0.24 | 0.03 | 0.19 |

## Detector and converter decks

The detector rows come from `python3 benches/detector.py` and the development decks
`benches/dev/strongarm.sp`, `dcc_sense.sp`, `det_mux.sp` and `term_sense.sp`, run on the comparator
with pmos latch inputs and output inverters.

| figure | ff 125 °C 1.14 V | ss 125 °C bcs | ff -40 °C wcs |
|---|---|---|---|
| comparator common mode with right decisions at ±1 mV, detector bench (V) | 0.60 to 1.10 | 0.60 to 1.10 | 0.60 to 1.20 |
| sense nodes' highest common mode (V) | 0.957 | 0.965 | 1.063 |
| comparator common-mode margin (mV) | 142.7 | 135.2 | 137.3 |
| first-stage gain at latch release | 2.14 | 2.49 | 3.46 |
| clock to q at ±1 mV (ps) | 1799 | 2500 | 1143 |
| comparator common mode with right decisions at ±1 mV, first decision after the operating point (V) | 0.70 to 1.05 | 0.70 to 1.05 | 0.70 to 1.20 |
| comparator offset, nominal devices (mV) | 0.00 | 0.08 | 0.00 |
| dcc_sense residue 17 ns after a 50 mV step (mV) | 4.5 | 4.4 | 9.3 |
| det_mux swap injection, common mode (mV) | -0.14 | -0.07 | -0.13 |
| term_sense replica code for 400 Ω (spare below, above) | 45 (45, 82) | 47 (47, 80) | 77 (76, 51) |
| cmos2cml tail's lowest level (V), delay (ps) | 0.152, 33 | 0.087, 40 | 0.184, 34 |
| bias unit current error at 0.25 V and 0.40 V of drain (%) | -2.7, +5.6 | -4.2, +4.1 | -4.3, +3.7 |

The comparator decides right at every crossing over the whole sweep of the detector bench, which
stops 0.04 V to 0.06 V below VDD, so the margin is set by the sweep and not by the comparator. The
development deck sweeps from 0.70 V to 0.05 V below VDD, and its first decision after the operating
point is right everywhere too. The earlier comparator decided right only up to 0.95 V at ff, 125 °C
and 1.14 V, where the termination sense nodes sit at about 0.94 V. Its latch was released only after
the first stage had lost its gain (0.22 at release). The dcc_sense residue and det_mux injection are
within 0.3 mV of the earlier runs. The bias unit's current error with drain voltage (up to +5.6% at
0.40 V) is that of every corner (+4.0% at tt) and is why the driver has its own servoed reference.
