# Drift bench

## Design

The drift bench checks that the lane keeps its eye while temperature and supply move under traffic. The taps stay at the codes found by training at the corner's own condition, and the termination and DCC loops of the logic keep tracking. It runs once at each signoff corner (tt, ss and ff) as `python3 benches/drift.py`, and outside signoff as `python3 benches/drift.py --corner tt --out build/drift/tt`.

The bench has three parts. The leaf blocks are simulated at five conditions of the corner's process. The logic is trained on the model at the corner's own condition, exactly as in the lane bench. Then 10^7 bits of PRBS31 (x^31 + x^28 + 1, the logic's generator from its all-ones seed) go through the lane model while the temperature sweeps over the full range and the supply steps by 5%.

## Block parameters

The conditions are the four extremes, -40 C and 125 C each at VDD-5% and VDD+5%, and the corner's own temperature and supply. VDD is the corner's supply (1.2 V at tt, 1.14 V at ss, 1.26 V at ff). The header of each condition is a copy of the corner's header in which only the `.temp` and `.param vdd` lines are replaced, so the process, resistor and capacitor corners stay those of the corner. A header in which either line is missing or appears twice is refused.

| block | own condition | extremes | model parameter |
|---|---|---|---|
| termination sweep | yes | yes | leg ohms at the 64 codes |
| drive at the matching termination code | yes | yes | I_T |
| selector schematic | yes | yes | tau_o, tau_a |
| predriver | yes | yes | predriver time constant |
| return loss at the matching code | yes | yes | pad capacitance |
| clock path | 45% and 55% at code 0, 45% at code 64 | 45% at code 0 | duty at code 0, DCC gain, clock swing |
| term_sense replica against the termination legs | yes | yes | replica ratio |
| comparator noise (detector bench's `comparator_noise`) | yes | yes | comparator input noise |

The DCC gain is measured at the own condition only and used at the extremes. It moves by about 7% over temperature at tt (0.174% a code at -40 °C and 0.187% at 125 °C in the datasheet's Blocks table), which the loop absorbs, and leaving it out saves two clock transients of about 11 CPU s at each extreme.

The loop model's inputs are measured at every condition with the same functions as in the lane bench (`benches/train.py`, `loop_inputs`). The replica ratio is that of term_sense's replica leg to the driver's termination leg at the same code (`blocks.replica_ratio`). The replica is read at seven codes around the expected match, at no current and at the 500 µA sense current with the sinks off, so that what the idle sinks leak drops out, and the ratio is taken at the code where the replica meets the 400 Ω resistor. The clock swing is the least single-ended swing at the selector clock pins over the clock runs, read as `blocks.clock_duty` reads it. The comparator noise is the StrongARM's input-referred rms noise over one decision at the termination sense level. The termination code that every other deck uses is the loop model's match with the measured ratio.

Between the conditions every parameter, the termination table included, is interpolated bilinearly over the four extremes, with the own condition's residual added as a pyramid that is zero on the edges of the rectangle. The result is exact at all five measured points and linear along the edges and along each axis through the own condition.

## Training

The logic is brought up with both loops closed around the plant of the own condition, then the taps are trained by sign-sign LMS through the register port (cocotb on Icarus). The trained eye height is the model's eye at the trained taps and termination code with no duty error. It is the PRBS7 eye of the lane model, the same figure that the training maximises.

## Long run

The run has 120 segments of 83,344 bits, 10,001,280 bits in all. The temperature starts at the corner's own value, rises to 125 C, dwells there for 12 segments, falls to -40 C, dwells for 12 segments and returns. The supply steps through VDD-5%, VDD, VDD+5% and VDD, three segments a step, so each dwell sees all three supplies.

For each segment the logic is given the plant interpolated at the segment's temperature and supply (termination table, replica ratio, duty transfer, clock swing and comparator noise, each segment's noise from its own seed), and runs with a decision every 8 clk125 cycles. The segment's model then takes the termination code and the DCC codes at the end of the segment. The duty error is that of the worse of the two DCC trackers, limited to the model's range of ±25%.

Note that the logic's time is compressed. A segment carries 5,209 clk125 cycles of traffic, but Icarus takes about 90 µs a cycle on this design, so the logic runs 1,024 cycles a segment (64 decisions for each loop). The plant moves by one or two codes a segment. The bench awaits one timer a segment, because `ClockCycles` wakes Python on every clock edge.

The far-end samples are computed at one sample a UI. The bit currents of the FFE at the trained taps are convolved with the model's step response differenced over each bit's span, so odd bits start late by twice the duty error and the shortened and lengthened bits are kept. The kernel covers 2048 UI. Each cursor past it is about 10^-5 of the main cursor, and together they weigh 3% only for a steady level, which balanced traffic does not hold. A test holds these samples within 0.5 mV of the model's own waveform for duty errors of 0 and ±3%. The sampling phase in each segment is that of the highest worst-case eye of the trained pulse at the segment's parameters.

Receiver noise of 2 mV rms and random jitter of 2 ps rms (through the slope at the sample) are added from fixed seeds, and bit errors are counted against the sent bits. The eye height of a segment is its lowest one less its highest zero without noise. The error rate is an estimate from Gaussian tails at every sample with the same noise and jitter, the duty error being in the samples. A run of 10^7 bits cannot show a low error rate by counting.

## Results

The figures of the clean-clone run of commit 01386e4 are the datasheet's Drift table. Most of the distance between the eye ratio and 100% is pattern, not drift. In that run the eye ratio, which takes the trained PRBS7 eye as its reference, is 82.9 (ss) to 85.1% (ff), while no segment's eye falls below 94.9% (ss) to 99.0% (ff) of the eye of its own bits at the trained condition, because 83,344 bits of PRBS31 hold longer runs than PRBS7. The eye ratio therefore clears its limit of 80% by only 3 to 5 points.

## Loop inputs

A development run at tt (`python3 benches/drift.py --corner tt --out build/dev/models/drift_after`, schematic netlists, working tree after commit 57c0765 with the clock chain under rework) measured these inputs. The drawn values that the loop model used before are a ratio of 8, a clock swing of 0.5 V and no comparator noise.

| condition | replica ratio | clock swing | comparator noise |
|---|---|---|---|
| 27 °C, 1.2 V | 7.9974 | 0.567 V | 63 µV rms |
| -40 °C, 1.14 V | 7.9973 | 0.557 V | 50 µV rms |
| -40 °C, 1.26 V | 7.9985 | 0.584 V | 52 µV rms |
| 125 °C, 1.14 V | 7.9970 | 0.557 V | 81 µV rms |
| 125 °C, 1.26 V | 7.9978 | 0.582 V | 82 µV rms |

In that run the termination loop walked codes 29 to 34 and the DCC trackers 15 to 35, the worst duty error was 0.09%, and the bench took 249 CPU s (189 s for the blocks). The new measurements add about 3.5 CPU s a condition (1.4 s for the replica, 2 s for the noise).

## Reversed DCC gain

When clk_dcc's DAC outputs are crossed onto the wrong loads, the DCC gain changes sign. The loop then runs to the end of its range at bring-up and stays there, and the duty error closes the model's eye. A development run on the tt block parameters with every gain negated (`--points` with the gains of `points.json` reversed) gives DCC code 127 throughout, a duty error of -25%, an eye ratio of -147%, 1,856,112 errors and an estimate of 10^-0.7. The bench prints every row and exits normally, so the drift rows fail.

## Figures

| name | meaning |
|---|---|
| eye_ratio_pct | lowest segment eye over the trained eye (0 if the trained eye is closed) |
| lowest_eye_mvppd | lowest segment eye, with its temperature and supply |
| lowest_eye_trained_mvppd | the lowest segment's bits at the trained condition |
| drift_ratio_pct | lowest ratio of a segment's eye to that of its bits at the trained condition |
| errors, bits | counted errors and bits of the long run |
| log10_error_rate | estimate of the worst segment |
| noise_mv_rms, jitter_ps_rms | noise and jitter of the count and of the estimate |
| term_code_low, term_code_high | termination codes at the segment ends |
| dcc_code_low, dcc_code_high | DCC tracker codes at the segment ends |
| duty_error_worst_pct | largest duty error given to the model |
| cpu_s | CPU of the bench and its simulators |

The block figures of each condition are printed first with the condition as prefix (`own_`, `tm40_vm5pct_` and so on), and the run folder holds `points.json` (the parameters at the five conditions) and `segments.json` (each segment's condition, codes, eye and errors).
