# Logic flow

The lane logic (`kld_top`, the SystemVerilog in `rtl/`) is placed and routed by the stock OpenROAD flow scripts (ORFS) in `$FLOW_HOME`, on the ihp-sg13g2 platform with the kit's sg13g2 standard cells. `flow/run.sh WORK` empties WORK and runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=WORK NUM_CORES=2` from synthesis to the final report (`6_final`), so nothing is written under `$FLOW_HOME`. Yosys reads the sources through the flow's slang frontend (SYNTH_HDL_FRONTEND = slang), so no conversion to Verilog is needed. The flow's own LVS target is not run.

`make flow` runs `benches/flow.py`. The bench runs the script into `build/flow/work` (under signoff, into `$SIGNOFF_DIR/flow/work`) and then times the routed netlist (`6_final.v`) with the parasitics that the flow extracted (`6_final.spef`) and `flow/kld_top.sdc` in OpenSTA. It does so twice, with the slow Liberty alone and with the fast Liberty alone, each with a 5% derate (late paths ×1.05, early paths ×0.95). A failed flow step, a missing report, an unparsed line or an incomplete constraint set (check_setup) makes the bench exit non-zero without the figure concerned. `make flow-plot` renders `doc/img/flow_kld_top.png` from the last run's `6_final.gds` with KLayout's Python module (Metal1 to TopMetal2).

![routed kld_top](img/flow_kld_top.png)

## Settings

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read as written |
| LIB_FILES | sg13g2_stdcell_slow_1p08V_125C | synthesis maps against the slow corner |
| CORNERS | slow fast | timing repair at both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the kit's Liberty in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, newer than the platform's copies |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | the flow's two-corner session and the bench's one-corner sessions differ by some tens of ps |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | routes clean; higher utilisation made routing slower |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | a free site beside each cell eases pin access on Metal2, and the detailed router converges one iteration sooner |
| MAKE_TRACKS | `flow/make_tracks.tcl` | 0.48 µm (x) and 0.42 µm (y) on Metal1 to Metal5, the cells' site and row grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the port budgets move to the built tree (below) before timing is repaired |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| OR_SEED | 1 | the detailed router's seed is fixed |

After the clock tree is built, `flow/post_cts.tcl` sets `clock_tree_built`, reads the SDC again, repairs timing and legalises the placement. The flow has unset SDC_FILE by then, so the configuration passes the SDC's path as KLD_SDC.

## Clocks

| clock | source | period | edges |
|---|---|---|---|
| clk125 | port clk125 | 8 ns | rises at 0 |
| clk250 | port clk250 | 4 ns | rises at 0 and 4 ns, with every clk125 rising edge |

Both clocks are propagated once the tree is built, with 50 ps of uncertainty for set-up and hold. The two trees are built separately, so clk125 reaches its registers about 0.3 ns later than clk250 at the slow corner. Paths between the domains are timed with that offset.

## Port budgets

Every budget counts from the mean arrival of its clock at the registers (`at_mean_arrival` of signoff's SDC helper). Inputs are driven by sg13g2_buf_4 and every output is loaded with 10 fF.

| ports | clock | max | min | reason |
|---|---|---|---|---|
| rst, reg_addr, reg_wdata, reg_write, word (inputs) | clk125 | 3.2 ns | 0 | from the host at 125 MHz, 40% of the period outside the logic |
| reg_rdata, status, term_converged, term_exhausted, dcc_converged, dcc_exhausted, tap_error, traffic, prbs_locked | clk125 | 3.2 ns | 0 | to the host, 40% of the period outside |
| main_*, pre_*, post_*, term, rterm, dcc, det_sel, det_swap | clk125 | 4.0 ns | 0 | quasi-static analog codes, settled within half a clk125 cycle |
| d[7:0] | clk250, falling | 0.3 ns | -0.1 ns | launched on the rising edge, sampled by the CMOS tree on the fall of CK250 with 0.3 ns of set-up and 0.1 ns of hold, so d must settle within 1.7 ns |
| cmp_clk | clk250 | 3.3 ns | 0 | 0.7 ns to leave the logic |
| decision (input) | clk250 | 3.0 ns | 0.5 ns | cmp_clk's 0.7 ns and the comparator's 2.3 ns, see below |

The decision is read at the clk125 edge 4 ns after the clk250 edge that raises cmp_clk (Lane logic, Comparator timing), so cmp_clk leaving the logic, the comparator and the decision entering it share those 4 ns. The StrongARM development deck (`benches/dev/strongarm.sp`) gives 1.79 ns at ss and 125 °C from the comparator's clock to its latch outputs for a 1 mV input (1.13 ns at tt). A variant of that deck, not kept in the tree, takes two decisions in one run with det_mux's swap toggled between them, so that q must change. It gives 2.32 ns from the clock to q at ss and 125 °C for 1 mV (1.51 ns at tt), and 0.80 ns at ff and -40 °C for 100 mV, the fastest answer found. The budget therefore gives the comparator 2.3 ns, cmp_clk 0.7 ns and the decision path 1.0 ns, and the decision is taken to hold for 0.5 ns after the edge.

One timing exception is set. rst reaches the clk250 registers (gearbox, cmp_clk) with a set-up multicycle of 2 and a hold multicycle of 1. Those registers may leave reset at the mid-cycle clk250 edge or only at the next shared edge. Both give the same state, because every clk125 register they read (toggle, the data word and armed) still holds its reset value at the mid-cycle edge. On assertion they enter reset at most half a clk125 cycle later, which falls inside the reset of at least two cycles.

## Results

The figures of the clean-clone run of commit 01386e4 are the datasheet's Logic flow table. With the present RTL (tracker B's search, the code ports driven from the trackers' next state, the slot drop and the counter latch) a development run of `benches/flow.py` gave 0 routed violations, 3,563 cells, 127,915 µm² of core at 41.4% utilisation, and slacks of 0.215 ns (set-up) and 0.199 ns (hold) at the slow corner and 0.469 ns and 0.075 ns at the fast corner. It took 1,014 CPU s on a host shared with other runs (load average about 8 on 8 cores). The worst set-up path at the slow corner is still cmp_clk's output budget (0.215 ns), then the DCC loop's exhausted flag through the trackers' mean (0.752 ns) and the DCC code ports from the trial-bit registers (0.813 ns). The worst hold path is the decision into its capture register (0.199 ns).

The first runs missed set-up at the slow corner by 0.68 ns on two paths that the RTL set. The comparator's answer drove the trackers' successive approximation and step logic in the cycle it arrived (1.74 ns of logic against 1.06 ns left), and the PRBS checker compared, counted and added the mismatches of the word in the cycle it arrived from the host (5.02 ns against 4.40 ns). Synthesis against the slow Liberty, placement at 30% to 50% utilisation and the flow's repair left both 0.63 to 0.71 ns short. The logic now captures the decision and updates the trackers one cycle later, and registers the word ahead of the checker (Lane logic, Comparator timing and Data path), which removes both paths. The first cuts of the next-state code ports missed the 4.0 ns code budget at the slow corner by 0.628 ns, with the step arithmetic after the captured decision, and then by 0.113 ns, from the termination trackers through their exhausted flag and the sequencer's DCC start into dcc. Both results of a slot are now registered during the slot, and a loop's start reaches its trackers' registers but not the code ports.
