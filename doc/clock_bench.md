# Clock bench

## Design

The clock bench closes the duty-cycle correction (DCC) loop with every analog block of the loop on transistors and the loop's own logic running in ngspice. The 1 GHz bench clock enters clk_dcc, passes clk_buf and clk_last, and arrives at the selector clock pins (ckp, ckn). There dcc_sense filters it, det_mux passes the filtered pair to the StrongARM comparator, and the comparator's decision returns to the logic. The logic (kld_seq, kld_det and the DCC instance of kld_cal_loop from `rtl/`) runs in Icarus inside the XSPICE `d_cosim` model and drives the DCC code, the mux controls and the comparator clock back into the circuit.

`benches/clock/dcc_loop.sv` wraps the three RTL modules the same way kld_top does, with the termination loop disabled, so the sequencer goes from IDLE to DCC and then to TRAFFIC, where the DCC loop keeps tracking on its own. Its ports are scalars so that each bit has its own bridge. It also writes `loop.txt` in the run folder, with one line for every slot start, decision and half clk125 cycle. The bench reads the slots, the decisions and the final tracker codes from that file.

| part | as built |
|---|---|
| bench clock | 1 GHz differential, each side VDD to VDD - 0.4 V, 100 ps edges, 50 Ω a side, duty 45% or 55% |
| bias | bias from 100 µA through 1 MΩ and 1 pF, replica_bias for the clock and data families |
| clock path | clock_path (clk_dcc, clk_buf, clk_last, clk_cmos) |
| selector clock load | 45 fF a side of route, the clock pairs of three sel_mcml with idle data and 1 kΩ loads, clk_cmos outputs with 10 fF each |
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
| 0 to 20 ns | reset, DCC code 0 |
| 26 ns | first clk125 edge out of reset, sequencer in IDLE starts the DCC loop |
| 34 ns | first slot, tracker A at mid-code |
| 34 to 290 ns | acquisition, 16 slots alternating A and B (8 successive-approximation decisions each) |
| 290 to 354 ns | 4 tracking slots (2 for each tracker), one code step each |
| 362 ns | the last decision reaches its tracker, one clk125 cycle after it is read |
| 368 ns | end of the transient |

The run stops 6 ns after the last tracker update, so the trackers' final codes are recorded at the following clk125 falling edge.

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

The duty is measured on v(ckp) − v(ckn). Each of the last 4 decided slots runs from the clk125 edge that starts it to the edge where its decision is taken. Within the slot, the duty is the mean over every whole period between two rising zero crossings, including the one or two periods in which the new code settles. The slot duties are averaged for each tracker, and the two tracker means are averaged with equal weight. duty_error_pct is the distance of that mean from 50%. The equal weight is correct because the clock path applies the two trackers' codes in turn for equal times, so the selectors see this mean. The comparator offset moves the trackers in opposite directions and cancels in the mean, while the per-tracker figure shows how far each code alone is from 50%. A bench error is raised if the last 4 slots do not contain two slots of each tracker, if the logic took fewer than 20 decisions, or if the run or the logic's record ends early.

## Corners and mismatch

Under signoff the bench is a command bench and runs once for each corner, duty and sample. It reads the header (corner models, `.temp`, `.param vdd`, and for a sample the kit's `_mismatch` sections with `.option seed`), the cell netlist, `SIGNOFF_DIR`, `SIGNOFF_VDD` and `SIGNOFF_DUTY`. It stops with an error if the netlist lacks any of the ten cells it instantiates.

For development runs, `--corner` uses the corner table of the development runner (tt 1.2 V 27 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C), and `--seed N` replaces the MOS, resistor, capacitor and HBT sections with their `_mismatch` versions and adds `.option seed=N`, as signoff does for a sample.

```
python3 benches/clock.py --corner tt --duty 0.45 --out build/clock/tt45
python3 benches/clock.py --corner ss --duty 0.55 --seed 3 --out build/clock/ss55_s3
```

## Results

Development runs with `benches/clock.py --corner C --duty D --seed N`, each corner at its own temperature and supply. The runs with seed 1 were made at 10 ps and repeated in part at 5 ps and 20 ps. The others were made at 20 ps, the bench default. The last row ran through the signoff path, with the environment and header that signoff gives a command bench.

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

A run simulates 368 ns, and the development runs above 360 ns, because they predate the trackers' update one cycle after the decision. The transient step sits at its maximum for most of the run, so the maximum step sets much of the cost. At 10 ps the runs took 0.52 to 0.73 CPU s per simulated ns (189 to 262 s a run). A 5 ps run at ff, −40 °C, 45% (seed 1) took the same 20 decisions as the 10 ps and 20 ps runs, with comparator inputs within 0.2 mV at every decision and the duty within 0.011% of the period, so the bench uses 20 ps. At 20 ps a run takes 176 to 221 CPU s at tt and ss and 213 to 255 s at ff, −40 °C, that is 0.49 to 0.71 CPU s per simulated ns. The budget is 240 s a run, which these ff runs exceeded on a busy host. In the clean-clone run of commit 91233ac every run took 172 to 232 CPU s, and in that of 01386e4, on a slower machine and beside two development runs for part of its time, 234 to 359 CPU s (datasheet, Clock bench table). The deck of tt, 45%, sample 1 took 272 CPU s on that machine alone. The same number of time points (37,280) took 213 s in one ff run and 252 s in another, with a load average of 9 on the 8 cores, so the spread is the host's and the ff runs sit at the budget. Compiling and running the logic adds well under a second.

## Failures

CPU over budget at ff. The first bench used a 10 ps maximum step and took 262 CPU s at ff, −40 °C against a budget of 240 s, with most time points at the maximum step. The step was raised to 20 ps after a comparison with a 5 ps run. This cut the ss run from 240 s to 180 s and the ff run to 213 s, but later ff development runs on a loaded host took 252 and 255 s, about 6% over. The ff runs of the clean-clone run of 91233ac took 212 to 232 CPU s.
