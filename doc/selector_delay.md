# Selector delay

## Design

Each of the three selectors is a balanced MCML 2:1 gate on a 1 mA tail. The clock pair xm1-xm2 steers the tail, the data pair xm3-xm4 sits on xm1 and the data pair xm5-xm6 sits on xm2 in the balancing position, so both branches carry the same stack. Input A is passed while ckp is high and input B while ckp is low. The loads are the data family's rppd resistors with PMOS triode trims on vbp_data, for a 0.4 V swing.

| device | size | fingers | set by |
|---|---|---|---|
| xm0 | 20 units of 4u/0.5u | 1 each | 1 mA from the 50 uA bias unit |
| xm1, xm2 | 32u/0.13u | 8 of 4u, interdigitated | tail margin at ss 125 C, off clock device share |
| xm3 to xm6 | 32u/0.13u | 8 of 4u, each pair interdigitated | tail margin at ss 125 C |
| xr1, xr2 | rppd 1u/1.885u | | 555 ohm, data family |
| xmp1, xmp2 | 4u/0.13u | 1 | triode trim, data family |

The ports are unchanged: ckp ckn ap an bp bn outp outn vbp vbn vdd vss.

## Sizing

The data devices and the clock pair are as narrow as the headroom allows, because their drain and source capacitances make up most of Co and Ca. A conducting data device with its gate at VDD sets the inner node, and the clock device below it is a switch, so the tail node sits one data gate-source voltage and one switch drop below VDD. With 16 um devices drawn as four 4 um fingers the tail went to -0.014 V of Vds - Vdsat at ss and 125 C, because fingered devices carry less current than a single finger of the same width. Doubling both to 32 um in 8 fingers gives 0.066 V there. The wider switch also lowers the on device's gate-source voltage, which with the 0.46 V clock swing puts the off clock device at 0.89% of the tail at ff and 125 C.

The delay model then gives the cost of that width. Co and Ca are close to 99 fF each at every point, and their split at tt 27 C is:

| node | part | fF |
|---|---|---|
| output (Co) | main predriver input pair, with its Miller term | 42.6 |
| | two data drains | 39.0 |
| | wire, 7 fF inside and 6 fF of route | 13.0 |
| | PMOS trim | 4.0 |
| inner (Ca) | clock device drain, with its Miller term | 48.1 |
| | two data sources | 46.0 |
| | wire | 5.0 |

With gdp = 2.69 mS and gm = 4.91 mS, tau_o is 36.7 ps and tau_a is 20.2 ps at tt. At ss and 125 C, the slowest point, gdp falls to 2.41 mS and gm to 4.19 mS, giving 40.9 ps and 23.6 ps. The predriver load and the data drains set tau_o in about equal parts, so narrower data devices would gain at most a quarter of tau_o and are ruled out by the tail margin.

## Delay model

The model is that of "Simple and Accurate Model for the Propagation Delay in MCML Gates" (Giustolisi, Scotti, Palumbo, Electronics 2023), with the clock pair as the lower pair of the universal gate. The step delay is tPD = tau_o ln2 + tau_a ln3 (Section 3.2), with tau_o = Co/gdp and tau_a = Ca/gm. Each parameter is averaged over both clock states and both branches (Sections 3.3 and 3.4), for both data patterns that make the output switch. Co and Ca are built from the ngspice operating points of every device on the node, as in Appendix B, with the overlap and junction capacitances that PSP reports apart from its intrinsic charge matrix, and with the wire estimates. gdp is the PMOS output conductance plus the rppd conductance. gm is gm + gmb of the conducting data device, because its source moves while its bulk does not.

Three corrections are added, each computed from the same operating points:

- The Miller terms of the clock device and of the predriver input use the swing ratios found between the static states (about 1.35 and 0.9) instead of the paper's ratio of 1.
- The clock edge is not a step. The clock pair steers the tail over a current ramp whose length is the tail current over the pair's balanced transconductance times the clock slope measured at the pins, about 40 ps. The extra delay of that ramp over a step is taken from the exact response of the same two-pole network, 1 to 1.3 ps.
- The tail node dips by 0.05 to 0.08 V while both clock devices conduct, and the charge is taken back after the crossing through the selected side alone. This delays the branch current difference by Ct*dV/(2*I), 3 to 6 ps. Without this term and the swing ratios the model read up to 10.3% low at -40 C.

## Results

The bench is `benches/selector.py`, which the blocks and lane benches call through `measure(header, netlist, vdd, rundir)`. The clock is high at VDD with a 0.46 V swing behind 250 ohm a side, about 61 ps 20-80% at the pins, and the output drives the main predriver (units=4) through 6 fF a side. The transistor delay is the mean of the rising and falling clock-to-output delays at 1 GHz, which agree within 0.1 ps. The error is (predicted - transistor)/transistor. The figures come from the schematic, in the signoff run of commit b9fb41e.

| point | transistor ps | predicted ps | error % | tau_o ps | tau_a ps | tail margin V | off share % |
|---|---|---|---|---|---|---|---|
| tt 27 C | 52.5 | 53.1 | +1.1 | 36.7 | 20.2 | 0.189 | 0.13 |
| tt -40 C | 52.2 | 52.2 | 0.0 | 36.3 | 19.3 | 0.198 | 0.03 |
| tt 125 C | 53.8 | 55.6 | +3.3 | 37.3 | 22.9 | 0.162 | 0.73 |
| ss -40 C | 54.8 | 55.6 | +1.5 | 39.3 | 19.9 | 0.111 | 0.01 |
| ss 125 C | 57.4 | 59.4 | +3.4 | 40.9 | 23.6 | 0.066 | 0.46 |
| ff -40 C | 49.6 | 48.9 | -1.3 | 33.1 | 18.7 | 0.295 | 0.04 |
| ff 125 C | 50.5 | 52.2 | +3.3 | 33.7 | 22.5 | 0.259 | 0.89 |

The drawn block's limit is 80 ps on the extracted netlist, which left about 22 ps at ss and 125 C for the layout's parasitics.

## Extracted selector

Once the selector was drawn, the bench runs two copies of itself side by side: the schematic, for
the operating points that the model reads, and the netlist's selector, which signoff gives as the
extraction. The model takes each node's wiring (outp, outn, na, nb, tail) from the capacitors of the
extracted netlist, where it used to take the schematic's estimates, and adds the bench's own route
on the outputs. The extraction puts 15.6 and 16.4 fF on the outputs, about 20 fF on na and nb and
22 fF on the tail.

| point | schematic, no wiring (ps) | extracted (ps) | predicted (ps) | error % | tau_o ps | tau_a ps |
|---|---|---|---|---|---|---|
| tt 27 C | 49.3 | 59.4 | 58.6 | -1.4 | 39.9 | 23.1 |
| tt -40 C | 49.1 | 58.7 | 57.6 | -1.8 | 39.5 | 22.0 |
| tt 125 C | 50.4 | 61.3 | 61.5 | +0.3 | 40.6 | 26.3 |
| ss -40 C | 51.2 | 61.4 | 60.9 | -0.8 | 42.6 | 22.5 |
| ss 125 C | 53.5 | 65.2 | 65.2 | +0.0 | 44.2 | 26.9 |
| ff -40 C | 46.8 | 55.6 | 54.3 | -2.5 | 36.3 | 21.5 |
| ff 125 C | 47.6 | 57.6 | 58.2 | +1.0 | 37.0 | 25.9 |

The figures are from the clean-clone `.ci/run` of commit 9fdcde6 (the lane bench at tt, the blocks
bench elsewhere). In the run of 01386e4, with the lighter predriver of the output stage's rework as
the load, the extracted selector takes 54.7 to 64.1 ps and the averaging of the reference
document, with the three corrections above, still predicts it within 1.9% at every point, well
inside 10% (datasheet, Blocks table). The drawn block's own bench, clocked through the real clock
path with its slower edge, gives 56.3 to 66.4 ps.
