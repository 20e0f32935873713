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

The Verilog is compiled with `iverilog -g2012` into the run folder (`dcc_loop.vvp`) on every run. clk125 and clk250 share their rising edges, and kld_det samples a clk125 register on clk250. The bridges deliver both edges at the same time step, so Icarus resolves them as a single event and cmp_clk stays high for one full clk125 period (8 ns), as in the RTL testbench.

## Sequence

The INTERVAL register keeps its reset value of 2, so a slot lasts 16 ns. This is the settling time the dcc_sense RC is sized for.

| time | event |
|---|---|
| 0 to 20 ns | reset, DCC code 0 |
| 26 ns | first clk125 edge out of reset, sequencer in IDLE starts the DCC loop |
| 34 ns | first slot, tracker A at mid-code |
| 34 to 290 ns | acquisition, 16 slots alternating A and B (8 successive-approximation decisions each) |
| 290 to 354 ns | 4 tracking slots (2 for each tracker), one code step each |
| 360 ns | end of the transient |

The run stops 6 ns after the last decision, so the trackers' final codes are recorded at the following clk125 falling edge.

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

Development runs, mismatch sample seed 1, 10 ps maximum step:

| corner | duty | duty_error_pct | tracker A | tracker B | converged | cpu_s |
|---|---|---|---|---|---|---|

## CPU time

## Failures
