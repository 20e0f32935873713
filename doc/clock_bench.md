# Clock bench

## Design

The clock bench closes the duty-cycle correction (DCC) loop with every analog block of the loop on transistors and the loop's own logic running in ngspice. The 1 GHz bench clock enters clk_dcc, passes clk_buf and clk_last, and arrives at the selector clock pins (ckp, ckn). There dcc_sense filters it, det_mux passes the filtered pair to the StrongARM comparator, and the comparator's decision returns to the logic. The logic (kld_seq, kld_det and the DCC instance of kld_cal_loop from `rtl/`) runs in Icarus inside the XSPICE `d_cosim` model and drives the DCC code, the mux controls and the comparator clock back into the circuit.

`benches/clock/dcc_loop.sv` wraps the three RTL modules the same way kld_top does, with the termination loop disabled, so the sequencer goes from IDLE to DCC and then to TRAFFIC, where the DCC loop keeps tracking on its own. Its ports are scalars so that each bit has its own bridge. It also writes `loop.txt` in the run folder, with one line for every slot start, decision and half clk125 cycle. The bench reads the slots, the decisions and the final tracker codes from that file.

| part | as built |
|---|---|
| bench clock | 1 GHz differential, each side VDD to VDD - 0.4 V, 100 ps edges, 50 Ω a side, duty 45% or 55% |
| bias | bias from 100 µA through 1 MΩ and 1 pF, replica_bias for the clock and data families |
| clock path | clock_path (clk_dcc, clk_buf, clk_sharp, clk_last) |
| selector clock load | 45 fF a side of route, the clock pairs of three sel_mcml with idle data and 1 kΩ loads, clk_sharp's aligner outputs (ck1, ck1b) with 10 fF each |
| detector | dcc_sense on ckp and ckn, det_mux, strongarm, with the lane's wire loads (10 fF sense nodes, 3 fF comparator inputs, 2 fF on qb) |
| termination inputs of det_mux | DC at VDD - 0.2 V, because det_sel stays high |
| decision load | one sg13g2_inv_1, the logic's input gate |
| logic clocks | clk125 and clk250 from pulse sources, rising together from 2 ns, 50 ps edges |
| reset | high until 20 ns |

### Logic connection

Every bridge and the d_cosim instance has its delay set, because XSPICE defaults to 1 ns.

| element | model | setting |
|---|---|---|
| clk125, clk250, rst, q into the logic | adc_bridge | threshold VDD/2, 10 ps rise and fall delay |
| logic | d_cosim, `simulation="ivlng"` | 100 ps output delay |
| dcc[7:0], det_sel, det_swap, cmp_clk out of the logic | dac_bridge | 0 to VDD, 50 ps edges, then 1 kΩ in series as the output impedance |

The Verilog is compiled with `iverilog -g2012` into the run folder (`dcc_loop.vvp`) on every run. clk125 and clk250 share their rising edges, and kld_det samples a clk125 register on clk250, so the two edges must reach Icarus together. Both clocks pass identical bridges, and in the runs cmp_clk stays high for one full clk125 period (8 ns), as in the RTL testbench.

## Sequence

The INTERVAL register keeps its reset value of 2, so a slot lasts 16 ns. This is the settling time the dcc_sense RC is sized for.

| time | event |
|---|---|
| 0 to 12 ns | reset (clk125 edges at 2 and 10 ns), DCC code 0 |
| 18 ns | first clk125 edge out of reset, sequencer in IDLE starts the DCC loop |
| 26 ns | first slot, tracker A at mid-code |
| 26 to 154 ns | acquisition of tracker A, 8 successive-approximation slots |
| 154 to 234 ns | acquisition of tracker B, 5 slots of its search around A's code |
| 234 to 298 ns | 4 tracking slots (A, B, A, B), one code step each |
| 306 ns | the last decision reaches its tracker, one clk125 cycle after it is read |
| 312 ns | end of the transient |

The first decision is taken at 42 ns, after the 30 ns that clk_sharp's AC coupling needs from the operating point. The run stops 6 ns after the last tracker update, so the trackers' final codes are recorded at the following clk125 falling edge.

## Figures

| figure | meaning |
|---|---|
| duty_error_pct | \|mean duty at the selector pins − 50%\| over the last 4 slots, in % of the period |
| duty_pct | that mean duty |
| duty_a_pct, duty_b_pct | mean duty over the slots in which each tracker's code was applied |
| duty_error_worst_tracker_pct | the larger of \|duty_a − 50%\| and \|duty_b − 50%\| (information only) |
| tracker_a_code, tracker_b_code | final tracker codes, two's complement |
| tracker_a_share_pct, tracker_b_share_pct | final code / 128, in % |
| converged | 1 when the logic's dcc_converged is set at the end and the loop is acquired and not exhausted |
| acquired, exhausted | the logic's flags at the end |
| decisions, tracking_updates | decisions taken, and those after acquisition |
| bench_duty_pct | the bench clock's duty |
| cpu_s | CPU time of the script and its children (iverilog, ngspice) |

The duty is measured on v(ckp) − v(ckn). Each of the last 4 decided slots runs from the clk125 edge that starts it to the edge where its decision is taken. Within the slot, the duty is the mean over every whole period between two rising zero crossings, including the one or two periods in which the new code settles. The slot duties are averaged for each tracker, and the two tracker means are averaged with equal weight. duty_error_pct is the distance of that mean from 50%. The equal weight is correct because the clock path applies the two trackers' codes in turn for equal times, so the selectors see this mean. The comparator offset moves the trackers in opposite directions and cancels in the mean, while the per-tracker figure shows how far each code alone is from 50%. A bench error is raised if the last 4 slots do not contain two slots of each tracker, if the logic took fewer than 17 decisions, or if the run or the logic's record ends early.

## Corners and mismatch

Under signoff the bench is a command bench and runs once for each corner, duty and sample. It reads the header (corner models, `.temp`, `.param vdd`, and for a sample the kit's `_mismatch` sections with `.option seed`), the cell netlist, `SIGNOFF_DIR`, `SIGNOFF_VDD` and `SIGNOFF_DUTY`. It stops with an error if the netlist lacks any of the ten cells it instantiates.

For development runs, `--corner` uses the corner table of the development runner (tt 1.2 V 27 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C), and `--seed N` replaces the MOS, resistor, capacitor and HBT sections with their `_mismatch` versions and adds `.option seed=N`, as signoff does for a sample.

```
python3 benches/clock.py --corner tt --duty 0.45 --out build/clock/tt45
python3 benches/clock.py --corner ss --duty 0.55 --seed 3 --out build/clock/ss55_s3
```

## Results

Development runs of the present bench (`benches/clock.py --corner C --duty D --seed N`, 17 decisions, 312 ns, 20 ps, reltol 2e-3) on the first cut of clk_sharp. clk_sharp was still being sized while these ran, so the table names the development version of its netlist (1 to 3, in order). The load column is the host's load average on 8 cores during the run. The version 3 run at ff was made twice, with the same iterations and figures.

| corner | duty | seed | clk_sharp | duty_error_pct | duty A, B (%) | tracker A, B | converged | iterations | cpu_s | load |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, -40 °C | 55% | 1 | 2 | 0.61 | 49.39, 49.38 | -40, -41 | 1 | 114,336 | 289 | 8.5 |
| tt | 45% | 1 | 2 | 0.43 | 49.65, 49.49 | 21, 22 | 0 | 100,419 | 268 | 8.3 |
| ff, -40 °C | 55% | 1 | 3 | 0.77 | 49.23, 49.23 | -40, -41 | 1 | 115,136 | 335, 321 | 8.5, 7 |
| ff, -40 °C, 5 ps | 55% | 1 | 3 | 0.73 | 49.33, 49.20 | -40, -40 | 1 | 201,249 | 549 | 8.5 |
| ss, 125 °C | 55% | 1 | 3 | 0.29 | 49.78, 49.64 | -30, -30 | 1 | 88,887 | 178 | 6.5 |

The 5 ps run (`--max-step 5e-12`) took the same 8 decisions of tracker A as the 20 ps run, with slot duties within 0.02% and comparator inputs within 0.16 mV. B's first decision then went the other way, because its input sat within about 0.3 mV of the comparator's threshold at swap 1 in both runs (4.67 and 4.77 mV), so B's search took another path. Both ended with the trackers within a code of each other and the duty errors 0.04% apart. The tt run's trackers were still stepping one way after their two tracking updates, so converged is 0 there, as in some earlier runs (dcc_sense settling). In a run of version 1 at ff, -40 °C, 55%, seed 1 tracker B's search ended 10 codes below A (A -45, B -55, duty error 1.23%), and the comparator's threshold at its pins differed by about 4.5 mV between the two swaps. The later versions put B within one code of A at the same point, so that split came from the circuit of that version, not from the search.

### Earlier runs

These development runs used the earlier logic (tracker B acquired by a full successive approximation interleaved with A, 20 decisions, 368 ns) and the earlier clock path with clk_cmos, each corner at its own temperature and supply. The runs with seed 1 were made at 10 ps and repeated in part at 5 ps and 20 ps. The others were made at 20 ps, the bench default. The last row ran through the signoff path, with the environment and header that signoff gives a command bench.

| corner | duty | seed | step | duty_error_pct | duty A, B (%) | tracker A, B | converged | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 45% | 1 | 10 ps | 0.02 | 49.83, 50.21 | 24, 26 | 1 | 221 |
| tt | 45% | 1 | 20 ps | 0.01 | 49.81, 50.21 | 24, 26 | 1 | 216 |
| tt | 55% | 1 | 10 ps | 0.18 | 49.54, 50.09 | -39, -36 | 1 | 223 |
| ss | 45% | 1 | 10 ps | 0.05 | 49.73, 50.36 | 22, 25 | 1 | 189 |
| ss | 55% | 1 | 10 ps | 0.15 | 49.54, 50.17 | -36, -34 | 1 | 240 |
| ss | 55% | 1 | 20 ps | 0.14 | 49.55, 50.18 | -36, -34 | 1 | 180 |
| ff | 45% | 1 | 5 ps | 0.15 | 49.68, 50.01 | 25, 27 | 1 | 364 |
| ff | 45% | 1 | 10 ps | 0.16 | 49.67, 50.01 | 25, 27 | 1 | 262 |
| ff | 45% | 1 | 20 ps | 0.16 | 49.67, 50.00 | 25, 27 | 1 | 213 |
| ff | 55% | 1 | 10 ps | 0.28 | 49.55, 49.88 | -41, -39 | 1 | 254 |
| ff | 55% | 2 | 20 ps | 0.83 | 49.25, 49.08 | -34, -35 | 1 | 252 |
| ss | 45% | 3 | 20 ps | 0.45 | 50.45, 50.45 | 38, 38 | 1 | 176 |
| tt | 45% | 4 | 20 ps | 0.23 | 49.83, 50.62 | 23, 27 | 1 | 221 |
| ff | 45% | 5 | 20 ps | 0.20 | 50.36, 50.04 | 29, 27 | 1 | 255 |
| tt | 55% | 2 | 20 ps | 0.63 | 49.37, 49.37 | -29, -31 | 0 | 181 |

Every run acquired in 16 decisions. All but one converged in the 4 tracking updates. In the tt, 55%, seed 2 run the successive approximation left tracker A at least two codes below its null, most likely because dcc_sense does not settle fully within a slot after the large early steps, and A was still stepping up after its two updates, so converged is 0 there. The trackers differ by at most four codes, so the comparator's offset is small against the DCC step. The residual error does not come from the loop's resolution. The loop settles where the filtered ckp and ckn are equal, that is where the mean of ckp − ckn is zero, while the figure is taken at the zero crossings of ckp − ckn. The two agree only when the differential clock swings equally above and below zero. In the ff sample with seed 2 the clock reaches +517 mV and −501 mV, and a square wave with those levels averages to zero at 49.2% duty, which is what was measured (49.17%). The mismatch of the clock path's two sides therefore sets the figure, and the 2% limit allows a level difference of about 40 mV.

## CPU time

A run is budgeted at 160 CPU s. The deck ends with `rusage all`, which splits ngspice's time. In the runs above about 84% of it is device evaluation (matrix load), 6% factoring and solving, and 3% truncation error, so the cost follows the Newton iterations, about 3.4 for each time point. The time points follow the clock's edges through the chain, not the maximum step: 52% of the accepted points are 2 to 10 ps steps around the input edges and their propagation, and only 19% sit at the 20 ps maximum. A 50 ps maximum step (version 1, ff, -40 °C, 55%, seed 1) took the same decisions and read the duty within 0.006%, at no lower cost, and neither did clocking the logic from breakpoint-free sources, KLU, a larger trtol or itl4, while Gear integration was slower. The bench therefore keeps 20 ps.

Three changes cut the work of a run. Tracker B's 5-bit search saves 3 of the 20 slots (48 ns), and the reset ends after two clk125 edges (12 ns) instead of three, which moves the first slot 8 ns earlier and still leaves 42 ns before the first decision. A relative tolerance of 2e-3 instead of 1e-3 cuts the iterations by a fifth. On one frozen netlist (version 2, ff, -40 °C, 55%, seed 1) the run at 2e-3 and 312 ns took 114,336 iterations against 144,696 at 1e-3 and 320 ns, with the same 17 decisions, every slot's duty within 0.011% and every comparator input within 0.12 mV at its decision. 3e-3 saved another 9% but moved the slot duties by up to 0.020% and the comparator inputs by 0.34 mV, so it was not taken.

The host was shared during all of these runs (load average 7 to 10 on 8 cores), and the cost of an iteration varied with the load from 1.44 ms (load about 5) to 3.6 ms. At 1.44 ms an iteration the ff runs above would take about 165 CPU s, the tt run about 145 s and the ss run about 128 s. No run on a quiet host had been made then. On the DC-coupled clk_sharp (commit a5f4281) a development run at tt, 27 °C, 45%, no mismatch, with three other runs on the 8 cores (load about 4), took 285 CPU s: 29,585 time points, 99,484 Newton iterations, 2.87 ms an iteration. The same deck with KLU took 281 s, with trtol 10 the same 99,484 iterations, and with Gear integration 344 s. The netlist has 206 MOS instances (clk_dcc 51, strongarm 35, clk_sharp 31, det_mux 20, replica_bias 2 × 6, the three selectors 27, clk_buf 9, clk_last 5), and about 84% of the time is their evaluation, so the 160 s budget needs about 45% fewer device evaluations, which no solver option gave. Compiling and running the logic adds well under a second.

## Failures

CPU over budget at ff. The first bench used a 10 ps maximum step and took 262 CPU s at ff, −40 °C against a budget of 240 s, with most time points at the maximum step. The step was raised to 20 ps after a comparison with a 5 ps run. This cut the ss run from 240 s to 180 s and the ff run to 213 s, but later ff development runs on a loaded host took 252 and 255 s, about 6% over. The ff runs of the clean-clone run of 91233ac took 212 to 232 CPU s.

CPU over the 160 s budget. On clk_sharp's first cut, with B's search alone (320 ns, 1e-3), the ff run took 145,000 Newton iterations. The shorter reset and a relative tolerance of 2e-3 bring it to 114,000, which is about 165 CPU s at the lowest cost an iteration reached on the shared host. A quiet-host timing is still to be made.
