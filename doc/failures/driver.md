# driver design failures

**DAC unit current 22% high.** The unit was first drawn as one `sg13_lv_nmos` finger of w=14u l=0.5u. In the kit model the current per µm of width rises with finger width, so at the bias voltage of a 4 µm, 50 µA reference device the 14 µm finger carried 214 µA instead of 175 µA, and I_T reached 14 mA. The unit is now four fingers of w=3.6u, close to the reference geometry, which gives 176 µA at tt.

**Smaller switch pair traded the edge for swing and headroom.** Shrinking the main switch from 230 µm to 130 µm brought the gate edge at ss to 78 ps, but the switch then needed 0.82 V of gate-source voltage at ss and 125 °C. The tail DAC kept only 0.02 V above saturation, the off device was no longer cut off by the 0.4 V gate swing, and the taps-off swing fell to 555 mVppd. The switch was returned to 230 µm.

**DAC current did not follow the bias reference.** With the tails gated directly from `vbn`, every 175 µA unit copied a 50 µA bias device whose drain sits near 0.29 V, while the main DAC's common node sat at 0.52 V at ff and -40 °C. A `sg13_lv_nmos` of L = 0.5 µm carries about 0.5% more current for every 10 mV of drain voltage near these points, so each unit carried 197 µA, I_T reached 12.6 mA and the taps-off swing was 676 mVppd against 552 to 648. The pre and post tails sat at other drain voltages again, so I_T rose 2.5% when the taps were turned on. Longer units do not cure it: a DC sweep at tt shows that a unit of L = 2 µm still changes by about 10% between 0.25 V and 0.55 V of drain voltage, because the tails run close to their saturation voltage.

The fix has three parts:

- Every DAC segment (the fixed unit, b0, b1 and each unary group of four units) now has its own switch pair with one 3.6 µm finger per unit, so every enabled unit sits under the same switch current density and its tail voltage no longer depends on the code or on the tap.
- The unit gates are driven from `vdac`, which a servo sets so that a two-unit reference leg under a two-finger replica switch carries the same current as a seven-unit `vbn` sense leg. Both legs feed equal rppd loads, and the amplifier compares the two load voltages. The replica switch has its gate at VDD and its drain at the low pad level (VDD - 0.43 V), so the reference leg sits at the tails' drain voltage at every corner.
- The `vbn` devices of the sense leg are cascoded from a local copy of the bias cell, which holds their drains near the drain voltage of the bias reference.

The thermometer decoders moved into the logic, and the driver takes unary enables.

**Residual error of the sense leg.** The sense cascode runs with about 0.5 V across it, while the bias cascode that it copies has about 0.13 V. At ff and 125 °C both devices work in weak inversion, where this difference lowers the sense cascode's gate voltage by about 45 mV and the sense leg carries 2.6% more than the bias reference. At ss and -40 °C the copy's feed mirror runs with too little drain voltage, and the sense leg is 1.1% low. Before centring, I_T spanned -1.2% (ss, 125 °C, taps off) to +3.2% (ff, 125 °C, pre + post = 28). The reference load is therefore 1% longer than the sense load, which moves every point down by 1%. A second cascode or a servo on the sense drain would remove the spread itself.

The DC testbench `benches/dev/driver_dc.sp` runs the real bias block (100 µA through 1 MΩ), predrivers, terminations at the code nearest 50 Ω and pad blocks, with the channel's DC path (8 Ω a side into the 100 Ω receiver). The following table gives its results after the fix. "Taps on" is pre = 4, post = 24. The margin is the least Vds - Vdsat over the enabled DAC sources, and the DNL is the worst post step from 0 to 24 at pre = 4.

| Point | I_T taps off (mA) | I_T taps on (mA) | Change | Swing (mVppd) | Margin (V) | DNL (unit) |
|---|---|---|---|---|---|---|
| tt, 27 °C | 11.14 | 11.19 | +0.40% | 596 | 0.249 | 0.007 |
| tt, -40 °C | 11.14 | 11.18 | +0.37% | 597 | 0.259 | 0.006 |
| tt, 125 °C | 11.20 | 11.25 | +0.43% | 586 | 0.212 | 0.005 |
| ss, -40 °C | 10.98 | 11.02 | +0.36% | 590 | 0.164 | 0.006 |
| ss, 125 °C | 10.96 | 11.01 | +0.44% | 582 | 0.114 | 0.007 |
| ff, -40 °C | 11.23 | 11.27 | +0.39% | 602 | 0.363 | 0.007 |
| ff, 125 °C | 11.39 | 11.44 | +0.44% | 581 | 0.313 | -0.004 |

**The servo's mirror no longer matched the wider DAC unit.** The DAC unit grew from 14.4 µm to 57.6 µm (eight fingers of 7.2 µm at L = 0.5 µm) for headroom at the top swing, so vdac fell by about 0.1 V. The servo's output mirror was still sized for the old unit's current density, its output device ran at another drain voltage than its diode, and the amplifier settled with about 11 mV between the reference and sense loads. I_T read +4.0% at ff and 125 °C. The mirror devices are now 14.4 µm wide, near the new unit's density, and the offset fell below 1 mV. With the reference switch's gate on vgh the spread of I_T moved, and the reference load is now 1.7% longer than the sense load, which centres the spread between ss at -40 °C and ff at 125 °C with the taps on.

The same DC testbench, with gate_ref setting the switch-gate level and the predrivers as they stood, gives the table below (taps on is pre = 4, post = 24; the margin is the least Vds - Vdsat of the enabled DAC sources).

| Point | I_T taps off (mA) | I_T taps on (mA) | Change | Swing (mVppd) | Margin (V) | DNL (unit) |
|---|---|---|---|---|---|---|
| tt, 27 °C | 11.10 | 11.16 | +0.56% | 595 | 0.184 | 0.010 |
| tt, -40 °C | 11.08 | 11.14 | +0.54% | 596 | 0.210 | 0.009 |
| tt, 125 °C | 11.21 | 11.28 | +0.58% | 590 | 0.141 | -0.007 |
| ss, -40 °C | 10.94 | 11.00 | +0.54% | 588 | 0.172 | 0.009 |
| ss, 125 °C | 10.96 | 11.03 | +0.61% | 584 | 0.102 | 0.008 |
| ff, -40 °C | 11.18 | 11.23 | +0.51% | 600 | 0.252 | 0.009 |
| ff, 125 °C | 11.42 | 11.48 | +0.50% | 582 | 0.177 | -0.026 |
| ff, 125 °C, 1.14 V, bcs | 11.34 | 11.41 | +0.59% | 578 | 0.129 | -0.025 |
| ss, 125 °C, 1.14 V, bcs | 10.95 | 11.01 | +0.58% | 574 | 0.132 | 0.007 |
| ff, -40 °C, 1.26 V, wcs | 11.20 | 11.25 | +0.51% | 601 | 0.218 | 0.009 |

**Disabled DAC units leak at ff and 125 °C.** The four times wider DAC units have their gates pulled to vss when disabled, and at ff and 125 °C an sg13_lv_nmos of L = 0.5 µm leaks about 56 nA/µm there. With taps off the 46 disabled pre and post units (2.6 mm of source) leak about 150 µA, which flows through whichever pre or post switch the predriver turns on and so acts as a small tap of about 1.3% of I_T. The blocks bench's boost sweep shows it as 0.21 dB of boost at taps off at ff and 125 °C (0.07 dB at tt and 125 °C, 0.0002 dB at ff and -40 °C); the boost rows and the eye are not moved by it. It is not mended yet. A short series device in each disabled slice, which power-down needs as well, would cut it.
