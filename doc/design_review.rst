Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the
specification, the plan and the limits alone. Each finding below is a failing case that was
shown, with its severity, the change made to the plan and the run that shows the case again. A
run named "lane" or "blocks" is that bench of ``benches/lane.py``, which signoff runs at every
corner and both temperature ends; "drift" is ``benches/drift.py`` at tt, ss and ff, and "logic" the
cocotb bench. Every result and status is from the clean-clone ``.ci/run`` of commit 01386e4, whose
figures are the datasheet's generated tables, unless the row names a development deck or another
run. That run simulates the selectors and clk_last as their extracted layouts and every other block
as its schematic. Where the covering run belongs to a later part of the work, the row says so and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 22 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - A selector's A input launches on the ckp fall and may change anywhere in the following
       500 ps, so a window read as 0 ± 250 ps fails. An all-CMOS launch path spreads from about
       135 ps to 310 ps over corners.
     - high
     - The window is stated from the ckp fall (A) and rise (B), and ck1 and ck1b launch on
       rising edges. clk_cmos takes clk_buf's output, one stage ahead of the selector clock, and
       each aligner flip-flop drives its converter with true and complement outputs.
     - lane: ``window_margin_ps``, the worst of the six inputs, and each input's own figure.
     - Worst launch margin 92.0 ps at ss and 125 °C, the least (datasheet, Lane table); no errors at any
       lane point.
   * - R2
     - With clk_dcc slowed to τ = 625 ps a 45% bench clock reaches the DAC node at 36.8%, and
       restoring it needs more offset than the full scale.
     - high
     - τ ≤ 400 ps, an 8-bit signed DAC at ≤ 0.2% of the period a step, ±16% range at the
       stage's output.
     - blocks: ``duty_code0_45_pct``, ``duty_code0_55_pct`` and ``dcc_gain_pct_per_code``; lane:
       ``dcc_code`` and ``selector_duty_pct``; clock: ``duty_error_pct``, ``tracker_a_share_pct`` and
       ``tracker_b_share_pct``; ``benches/dev/clk_dcc_range.sp`` for the range and step.
     - τ is 130 to 184 ps (``benches/dev/clock_chain.sp``). A 45% clock reaches the selector pins at
       43.7 to 44.7% at code 0, and the logic's codes of 31 to 35 bring it to 49.91 to 50.06%. On
       transistors with mismatch the duty error is at most 0.94% (datasheet, Clock bench table). The
       range at clk_dcc's output is ±16.0% at ff and -40 °C, the least; the step is at most 1.95 ps
       there but up to 3.9 ps at the selector pins (``benches/dev/clk_dcc_range.sp``, pending as a
       design budget).
   * - R3
     - A 2 mA main predriver drives the 230 µm switch with a 136 ps edge against 80 ps.
     - medium
     - Main predriver 4 mA, post 2 mA, pre 1 mA, tapered in two stages. Switch kept for about
       0.78 V of gate drive.
     - blocks: ``switch_edge_ps`` from a 40 ps input ramp and ``driver_dac_vds_margin_v``; lane:
       ``switch_edge_ps`` from the real selectors.
     - Superseded by F4: the far-end eye sets the predriver current. The switch-gate edge is
       120.5 and 121.9 ps at ss from the 40 ps ramp and 117.0 and 124.5 ps at ss in the lane. DAC
       margin 0.10 V at ss and 125 °C at taps off, 0.021 V least in traffic at the switch crossings.
   * - R4
     - PMOS triode loads saturate at a 0.5 V swing at ss and -40 °C, and the replica loses
       regulation.
     - medium to high
     - Every CML family swings 0.4 V, with an rppd in parallel that carries at least 60% of the
       current.
     - lane: the replica outputs ``vbp_data_v`` and ``vbp_clock_v``. The predriver's loads are
       rppd alone since the output stage's rework, and its replica bias is gone.
     - vbp from 0.12 V (ss) to 0.40 V (ff at 125 °C). No signoff bench probes the data and clock
       families' loads themselves.
   * - R5
     - A bench clock centred at 0.8 V leaves clk_dcc's tail in triode at the crossings at ss
       and -40 °C.
     - medium
     - The bench clock arrives at CML levels, VDD to VDD - 0.4 V on each side.
     - lane: ``clk_dcc_tail_vds_margin_v``, the least Vds - Vdsat of clk_dcc's tail over the compared bits.
     - 0.20 V at tt, 0.09 V at ss and 125 °C.
   * - R6
     - With main = 64 - pre - post on six bits, taps off wraps to zero current, and the tap
       check can never fire.
     - high
     - One fixed main unit plus main = 63 - pre - post switched units. A tap write that would
       leave pre + post above 28 is refused.
     - blocks: ``swing_mvppd`` and ``tail_total_taps28_ma``; logic: the ``tap_write`` case with
       sums of 28 and 29.
     - Taps-off swing 581.8 to 599.7 mVppd; the tap rule holds in the logic bench.
   * - R7
     - At ss and 125 °C a 4 mV comparator offset pins a termination tracker at code 0 and raises
       the exhausted flag on a good part.
     - high
     - A 7-bit replica trim spanning driver codes -32 to 95, the flag taken on the mean code,
       200 mV drops and 8 spare codes at each end of the driver's range.
     - blocks: ``term_code_spare_low`` and ``term_code_spare_high``; logic: ``offset_plus``,
       ``offset_minus`` and the corner cases with ±7.5 mV; ``benches/dev/term_sense.sp``.
     - At least 9 spare codes below (ff, -40 °C) and 8 above (ss, 125 °C). The ±7.5 mV cases pass with
       the trackers 14 to 16 codes apart and the mean on the match. The replica matches 400 Ω at codes 41
       to 86 of 0 to 127, with 200 to 223 mV drops (``benches/dev/term_sense.sp``).
   * - R8
     - From reset the clock bench needs 50 to 76 updates at 1 GHz transistor time, far over the
       CI time.
     - high
     - Successive-approximation acquisition, then one step per update, five mismatch samples,
       and a CPU time printed by each bench.
     - logic: acquisition and tracking in every loop case; clock: ``cpu_s`` of each of its 30 runs.
     - Acquisition takes 14 decisions for the termination and 16 for the DCC loop, 88 clk125 cycles in
       all at the bench interval. A clock-bench run simulates 368 ns in 234 to 359 CPU s, over the
       240 s budget on this machine (datasheet, Clock bench table; pending).
   * - R9
     - An open termination segment cannot move the model's drift row, because the row is a
       ratio to the trained eye.
     - high
     - The model-row fault crosses clk_dcc's DAC outputs so the DCC gain changes sign.
     - drift: the ``[[fault]]`` ``tests/faults/dcc_dac_crossed.patch`` on ``spec:drift_eye``.
     - With the patch the blocks measure a DCC gain of -0.18% a code at tt, the loop runs to its range
       end and the drift eye ratio turns negative, with errors (development run on a patched copy).
   * - R10
     - The channel's DC resistance makes the DC load 116 Ω, so 12 mA overdrives the pad swing.
     - high
     - The channel description states R_dc and I_T is centred on the real DC load (about
       11.2 mA). The swing budget is the table below.
     - blocks: ``dc_load_ohm`` measured at the pads, ``tail_total_ma`` and ``swing_mvppd``.
     - 116 Ω; I_T 10.94 to 11.42 mA; swing 581.8 to 599.7 mVppd.
   * - R11
     - A 0.25 unit DNL in each DAC turns the 21 to 22 boost step into 1.05 dB.
     - medium
     - Unary upper bits so no major carry falls on the boost path, DNL ≤ 0.15 unit there.
     - blocks: ``boost_step_db`` from 0 to 10 dB by DC levels at the pad; ``benches/dev/driver_dc.sp``
       for the DNL. A sweep with DAC mismatch samples is not run.
     - 0.81 to 0.83 dB at every point, the 21 to 22 step itself; the worst post-step DNL is 0.026 unit
       without mismatch (``benches/dev/driver_dc.sp``, ff and 125 °C).
   * - R12
     - clk_last alone cannot restore clk_dcc's slow edge, so the step-input delay model reads low.
     - medium
     - A restoring clk_buf before clk_last, and clock edges of 40 ps or less at the selector
       pins (60 ps since C1).
     - lane: ``clock_edge_ps``; blocks: the selector model with the measured clock slope.
     - 90.8 to 116.0 ps against 60 ps (pending as a design budget). The model takes the measured slope
       and predicts the transistor delay within 1.9%.
   * - R13
     - Each lane point repeats the block measurements and the logic run, so seven lane points cost
       about 63 CPU minutes.
     - medium
     - The budget is recounted for a whole run, and each bench prints its own CPU time.
     - every bench: ``cpu_s``; lane: ``block_cpu_s`` and ``lane_cpu_s``.
     - The datasheet's CPU table gives each bench's CPU time. See S4 and C5.
   * - S1
     - At ff and -40 °C the driver DAC's reference drain sat at 0.29 V against 0.52 V on the tails,
       so each unit carried 197 µA, I_T was 12.6 mA and the taps-off swing 676 mVppd; I_T rose 2.5% with
       taps on.
     - high
     - One switch slice a DAC segment, so every enabled unit sees the same tail voltage, and a
       servo that sets the DAC gate from a reference leg at the tails' drain voltage.
     - blocks: ``tail_total_ma``, ``tail_total_taps28_ma``, ``tail_error_pct``, ``tail_taps28_change_pct``.
     - I_T within -2.3 to +2.0% of 11.2 mA and within +0.61% between taps off and pre + post = 28 at every point.
   * - S2
     - The clock route to the selectors was counted twice; the clock edge at the selector pins was
       146 ps at ss; the selector's off clock device carried 7% of the tail at ff and 125 °C; clk_dcc's
       loads went into triode at code +127.
     - high
     - One route estimate, in tx_lane. clk_buf's last stage at 1.3 mA, clk_last at 3 mA with a
       0.5 V swing from VDD, clk_dcc's loads for the tail and the whole DAC, and a local DAC mirror.
     - lane: ``clock_edge_ps``; blocks: ``sel_clock_off_share_pct``; ``benches/dev/clock_chain.sp`` for
       the swing, the load margins and the range.
     - Off share at most 0.89%; clk_dcc load margin at least 0.10 V at either end code
       (``benches/dev/clock_chain.sp``); swing 0.50 to 0.54 V in clk_last's edge bench. The edge is
       90.8 to 116.0 ps in the lane against 60 ps (pending).
   * - S3
     - One 16 µm finger carries 1.10 mA at ss and -40 °C where four 4 µm fingers carry 0.82 mA, and
       the selector and clk_last tails kept 0.02 V and 0.01 V at ss and 125 °C.
     - high
     - The drawn finger counts (``ng``) in sel_mcml and clk_last, and the selector's pairs at 32 µm in 8 fingers.
     - blocks: ``sel_tail_vds_margin_v``; ``benches/dev/clock_chain.sp`` for clk_last's tail.
     - Selector tail 0.07 V at ss and 125 °C, the least; clk_last tail 0.066 V there
       (``benches/dev/clock_chain.sp``).
   * - S4
     - A lane point cost 13.7 to 27.5 CPU s per simulated ns, with 85% of the steps at the 5 ps
       limit and 192 static decoder devices.
     - high
     - The decode moved into the logic, the compare window starts 10 ns after the first word with
       128 bits, and the largest step is 15 ps after a comparison with 5 ps at tt and at ss and -40 °C
       (the lane time-step note).
     - lane: ``block_cpu_s`` and ``lane_cpu_s``.
     - Transistor run 524 CPU s at tt against 450 and 804 at ss and -40 °C against 900, block part
       and training 97 to 125 CPU s against 150 (datasheet, Lane table); the unchanged flow and clock
       benches ran about 1.45 times slower than in the run of 91233ac on an earlier machine. At 15 ps the eye moved at most
       0.26 mV and the margins 1.7 ps (lane time-step note).
   * - S5
     - A data edge that never settled counted as zero width in the launch margin, and a clock edge
       that never reached 80% was dropped; two figures were printed constants.
     - medium
     - Both fail on a runt edge; the DC load is measured at the pads; the channel's AC comparison
       runs from 1 MHz to 3 GHz and checks the two cursors that the FFE fit uses.
     - ``tests/test_measure.py`` and ``tests/test_channel.py``.
     - Runt-edge, energy-window, late-launch and garbled-input tests pass.
   * - S6
     - The far-end eye sat about 15 mV below zero while the pad's mean was positive, which a
       linear channel cannot give.
     - medium
     - The channel's slow skin branches held the static state of the operating point. The bench
       receiver is connected just after the operating point, so the channel starts with no DC current.
     - ``benches/dev/channel_start.py``; lane: ``pad_mean_mv`` and ``far_mean_mv``.
     - The channel alone sits 67 mV off its steady state from 12 ns with the old start and within 1.5 mV
       with the new one. In the lane the far-end mean was within 3 mV of zero at every point in the
       run of b9fb41e.
   * - S7
     - The bench clock was exactly 50% duty, so no duty error reached the eye.
     - medium
     - The lane runs from a 45% bench clock at the DCC code that the logic finds on the model, and
       the blocks part measures the duty transfer from 45% and 55% clocks and the DCC gain.
     - lane: ``selector_duty_pct`` and ``duty_error_residual_pct``.
     - Residual duty error 0.01 to 0.09% of the period.
   * - S8
     - Rows passed under weaker conditions than the specification's, the pad wire's tool row
       claimed what no run showed, and the documents disagreed on figures.
     - medium
     - Own-key rows for conditions not met, a tool row that quotes signoff and names
       ``benches/dev/pad_wire.sp``, and one source for each figure.
     - ``signoff/pending``; the datasheet.
     - The codes are the logic's on the model at every point, and the lane runs on the extracted
       selectors and clk_last (commit 9fdcde6), so ``lane_extracted`` was dropped.
   * - C1
     - The locked clk_last edge cannot be reached by clk_last alone.
     - high
     - clk_buf's last stage is budgeted with clk_last (1.3 mA).
     - lane: ``clock_edge_ps``; clk_last: ``edge.edge_ps`` on the drawn block.
     - 88.8 to 112.1 ps on the extracted clk_last (90.8 to 116.0 ps in the lane); from an ideal step a
       3 mA clk_last gives 58 and 68 ps at tt (development run, clk_last failure note; pending).
   * - C2
     - A lower clock common mode does not cure the selector's clock leakage.
     - high
     - The clock's high level stays at VDD and its swing rises to at least 0.46 V.
     - blocks: ``sel_clock_off_share_pct``.
     - At most 0.89% at ff and 125 °C.
   * - C3
     - Extraction renumbers the devices of a drawn block, so probes inside it break.
     - high
     - The lane reads no device inside sel_mcml or clk_last; the selector's device figures come
       from its schematic run inside the same bench.
     - lane and blocks: ``benches/selector.py`` runs the schematic under its own name.
     - The lane ran at all seven points on the extracted blocks with no missing probe; the selector
       model's wiring now comes from the extraction (L1).
   * - C4
     - The clock bench's preloaded fallback was neither cheaper nor sufficient.
     - medium
     - Acquisition from reset with a 16 ns update and a faster RC.
     - clock: acquisition from reset and 4 tracking updates in every run, ``converged``.
     - Every run acquires in 16 decisions. Five of the 30 runs, all at ss (45%: samples 2 and 3; 55%:
       samples 1 to 3), had not converged after their 4 updates, because the RC's settling misses one
       DAC step after the large acquisition steps (pending).
   * - C5
     - The CPU budget was counted low.
     - medium
     - The budget is held per bench, with the largest step carrying most of the lane's saving.
     - every bench: ``cpu_s``.
     - See S4; the README gives the sum of a whole run.
   * - C6
     - The model would miss the clock path's own duty shift.
     - medium
     - The blocks part measures the duty transfer at code 0 from 45% and 55% clocks as well as the gain.
     - blocks: ``duty_code0_45_pct`` and ``duty_code0_55_pct``; lane: ``duty_error_residual_pct``.
     - A 45% clock reaches the selectors at 43.7 to 44.7%; the residual after correction is at most 0.09%.
   * - L1
     - The drawn selector carries 20 to 22 fF on na, nb and tail and 16 fF on each output, three to
       four times the 5 and 7 fF that the schematic estimated, so its delay and the model's input
       were both low.
     - medium
     - The schematic loses its wire estimates and the lane simulates the extraction. The delay
       model reads the wiring of each node from the extracted netlist, and fails on a netlist whose
       selector has none; its device figures still come from the schematic run in the same bench.
     - sel_mcml: ``delay.clock_to_output_ps``; blocks and lane: ``sel_transistor_ps``,
       ``sel_schematic_ps`` and ``sel_delay_error_pct``.
     - The lane's selector bench gives 54.7 to 64.1 ps extracted (45.8 to 52.3 ps on the bare
       schematic) and the model is within 1.9%; the drawn block's bench gives 56.3 to 66.4 ps against 80 ps.
   * - L2
     - Magic writes each finger and tail unit as a device (76 in the selector, 130 in clk_last), and
       with them the lane point at tt cost 529 CPU s against 450 and its block part 158 s.
     - medium
     - The fingers are merged into devices with ``m`` (``tools/merge_fingers.py``), an exact
       equivalent, and the configurations take that netlist as the project's extraction.
     - lane: ``lane_cpu_s`` and ``block_cpu_s``; pytest of the merge.
     - In the run of 9fdcde6 a lane point took 320 to 579 CPU s (381 at tt) with the merged netlist
       and its block part 48 to 56 CPU s, with the same delay to within 10⁻⁹ ps in the selector bench.
   * - L3
     - The common-centroid rows of clk_last's pair end on drains, so the drain area is about 6%
       above the schematic's, and the selector's source areas differ from the estimate.
     - low
     - Both schematics carry the drawn ad, as, pd and ps.
     - sel_mcml and clk_last: lvs; the lane's operating point.
     - LVS matches both cells; the junctions are the extracted ones.
   * - L4
     - The drawn clk_last adds 13 fF of output wiring, and the clock edge at the selector pins is
       slower again than on the schematic.
     - high
     - None within the layout; the row needs more current in clk_buf and clk_last or smaller
       selector clock pairs (clk_last failure note).
     - clk_last: ``edge.edge_ps``.
     - 88.8 to 112.1 ps against 60 ps over the edge bench's six points; pending.
   * - D1
     - The return loss held only at the trained taps. With taps off the main switch carries all of
       I_T, sits in triode at fast and hot points, and lets the DAC's tail node show at the pad;
       the bench also held the switch gates through 400 Ω instead of the predriver's own output.
       A run of the bench's own pad deck gave 13.9 dB at ff 125 °C and 14.9 dB at tt 125 °C,
       with up to 1,170 fF a side.
     - high
     - gate_ref sets the switch gates' high level vgh from a replica of the on switch and a DAC
       unit at the pad's lowest level, the terminations' trim legs are rebuilt from short segments,
       and the row is judged over taps off, the trained taps and the largest boost with the real
       predrivers on the gates.
     - blocks and lane: ``return_loss_db`` and ``return_loss_taps_off_db``, ``_trained_db``,
       ``_boost_db``, with each setting's pad capacitance; blocks: ``vgh_v``,
       ``gate_ref_switch_margin_v``, ``gate_ref_dac_margin_v``.
     - 17.6 dB at the worst point and setting (ff 125 °C, taps off) and 835 fF a side at most
       over the seven lane points (datasheet, Lane and Blocks tables). The 17 dB and 850 fF aims
       hold at every lane point; at the crossing ff 125 °C, 1.14 V, bcs a development run gave
       17.1 dB and 874 fF (pending).
   * - F2
     - A 2.4 µm switch unit needs 0.834 V of gate drive at ss, 125 °C and 1.14 V, which takes the
       DAC into triode, and leaves the top swing setting no headroom.
     - high
     - The switch unit stays 3.6 µm and the DAC unit is four times wider (57.6 µm at
       L = 0.5 µm).
     - blocks: ``driver_dac_vds_margin_v`` and ``driver_switch_vds_margin_v``; lane: the same
       devices' least margin in traffic; ``benches/dev/gate_ref.py`` at 1.25 times the unit
       current.
     - At the default swing the DAC keeps 0.10 V and the on switch 0.18 V at ss 125 °C at the
       static low pad; in traffic the DAC dips to 0.021 V at the switch crossings there. At 1.25
       times the unit current the development deck leaves the on switch at -0.015 V at ff,
       125 °C, 1.14 V, bcs (pending until the swing settings are built).
   * - F4
     - A 3.0 + 1.4 mA main predriver gave a 91.6 ps switch-gate edge at ss and 125 °C, and the
       plan's power allocations did not sum.
     - medium
     - The far-end eye sets the predriver current, not a fixed edge. The predrivers are two
       stages of 0.25 and 0.6 mA a unit with rppd loads from vgh, and the power budget is a table
       that sums.
     - lane: ``eye_height_mvppd`` at ss, ``switch_edge_ps``, ``power_predrivers_mw`` and
       ``energy_pj_per_bit`` at every point.
     - Predrivers 7.57 mW at tt (16.57 before), energy 21.3 pJ/bit at tt (25.7 before). The eye
       at ss is 114.7 mVppd at 125 °C and 111.5 mVppd at -40 °C, against 112.8 and 123.4 before,
       so the -40 °C point is 9.6% down (pending).

   * - D2
     - The drawn clk_last's edge at the selector pins was 88.6 to 112.0 ps against 60 ps, and the
       design's note called the row out of reach with CML stages.
     - high
     - clk_sharp, a CML-to-CMOS stage between clk_buf and the unchanged drawn clk_last, drives
       clk_last's input at CMOS levels. clk_cmos is removed.
     - clk_last: ``edge.edge_ps`` at its six points; lane: ``clock_edge_ps`` at every point.
     - clk_last.toml at SIGNOFF PASS in the clean-clone run of 43f7aeb: 36.9 to 57.5 ps over the
       six points, worst at ss and 125 °C, with the aligner's clock pins as ck1's load. The
       lane's edge at the selector pins was 39.6 to 59.8 ps at its seven points.
   * - D3
     - clk_buf's stage 3 tail reached -0.056 V of Vds − Vdsat over the transient at ss and
       125 °C, and no signoff bench probed it.
     - medium
     - clk_buf is 0.2, 0.3 and 0.6 mA (1.16 mA at tt) with rppd loads; every reachable clock tail
       (clk_dcc, clk_buf's three, clk_sharp's two) is probed in the lane 400 ps after each
       crossing of its input clock, with the least value over the crossings beside it.
     - lane: ``<tail>_settled_vds_margin_v`` and ``<tail>_crossing_vds_margin_v``; the drawn
       edge bench prints the same figures.
     - Clean-clone run of 43f7aeb, seven lane points: clk_dcc and clk_buf keep at least
       0.053 V 400 ps after each crossing (clk_buf stage 2 at ss and 125 °C); at the crossings
       clk_buf stage 3 reaches -0.045 V there. clk_sharp's converter tails read -0.064 to
       -0.165 V (pending). clk_last's tail is probed on its schematic in
       ``benches/dev/clock_chain.sp``.
   * - D4
     - The StrongARM's latch held the first stage's outputs, so its gain at release was 0.22 at
       ff and 125 °C, and it decided wrong at 1.00 V of common mode with a 1.14 V supply.
     - high
     - The latch is released through PMOS devices gated by the first stage's outputs, with a set-
       reset latch behind inverters. The new detector bench runs at every corner, both
       temperature ends and both supply ends.
     - detector: ``comparator_cm_margin_mv`` (the locked row), ``release_gain``,
       ``sense_cm_high_v``; ``benches/dev/mismatch.py`` for the offset.
     - Clean-clone run of 43f7aeb, the detector bench's 12 runs with dcc_sense on the real clock
       path: margin 127.0 to 145.6 mV against 100 mV, gain at release 2.15 to 4.58, right
       decisions at ±1 mV from 0.60 or 0.65 V to the top of the sweep (VDD - 0.04 or 0.06 V),
       37 to 64 CPU s a run. Offset
       sigma 1.39 mV at tt (20 samples) and at most 1.36 mV at the other corners (5 samples).
       Note that the earlier block also decides right over this sweep on nominal devices, so
       the gain at release is the figure that tells the two apart.
   * - D5
     - Enabling the DCC loop during traffic ran successive approximation on the live clock (the
       code stepped through -64 to +64), and a TIMEOUT of 0 or 1 ended bring-up before the
       acquisitions finished.
     - high
     - In traffic every code moves one step per update at most; a loop enabled in traffic or
       timed out walks from its held code; TIMEOUT below 2 is stored as 2; a restart drops the
       slot in flight.
     - logic: cases enabled_in_traffic, timeout_short and restart_in_acquisition.
     - Each case fails on the earlier RTL and passes on the present one (logic manual).
   * - D6
     - The error counter's two bytes were live, so a read gave 511 between 252 and 260, and a
       clear in the cycle of an error lost it.
     - medium
     - The high byte is latched when the low byte is read, and a clear restarts the count at the
       errors of its own cycle. A write to a read-only or unused address sets the error flag.
     - logic: cases count_across_ff, clear_during_errors and read_only_write.
     - Each case fails on the earlier RTL and passes on the present one (logic manual).
   * - D7
     - The AMI and IBIS views did not load as delivered: main was an input, the swing parameter
       offered settings the IP lacks, the three files sat in three folders, and the IBIS version
       did not match the AMI keywords.
     - high
     - ``make ibis`` writes the .ibs, the .ami and the library into one folder; both declare
       IBIS 5.1; main is returned by the model from pre and post; swing is information only,
       the measured taps-off swing at typ, min and max.
     - pytest: ``tests/test_ibis.py`` loads the written folder through pyibis-ami and runs the
       library it names; ``tests/test_ami.py`` sweeps post alone.
     - Both pass. No IBIS syntax checker or channel simulator was run.
   * - F1
     - With ck1 taken from clk_sharp, ck1 would lead the selector clock and the launch margin
       would fall to 6 to 35 ps.
     - high
     - Each cmos2cml starves its input inverters with 125 µA ramps from the tail bias, which
       places the data in the selector window; ck1's drivers are half of clk_last's, so ck1
       follows the selector clock. A chain of replica-biased CML stages gave the delay but 95 to
       162 ps edges at the selector pins (cmos2cml failure note).
     - lane: ``window_margin_ps`` and its six inputs at every point.
     - Clean-clone run of 43f7aeb: 131.9 to 187.8 ps at the seven lane points, 0 errors at
       each. The lane at ss and -40 °C found its operating point with KLU, the second of the
       lane bench's solver settings (cmos2cml failure note).
   * - F5
     - A clock-bench run of 360 ns cost 0.49 to 0.71 CPU s a simulated ns, so 150 CPU s was out
       of reach without fewer decision slots.
     - medium
     - Tracker B is acquired by a 5-bit search around A's code (17 decisions, 3 slots fewer),
       reset ends a cycle earlier, and reltol is 2e-3 (same decisions as 1e-3).
     - clock: ``cpu_s`` of each of the 30 runs.
     - 208 to 292 CPU s a run over the 30 runs of the clean-clone run of 43f7aeb on a shared
       host, and 285 CPU s for a development run at tt, against 160 (pending); duty error at most
       0.92%.

Rows S1 to S8 are the repairs of the faults found in the first transistor lane, C1 to C6 the
findings on the plan's changes that followed from them, L1 to L4 the changes that the drawn
selector and clk_last forced, D1, F2 and F4 the output stage's findings from the review of the
built lane, and D2 to D7, F1 and F5 the clock chain's, the comparator's, the logic's and the views'.
Rows D2 to D7, F1 and F5 name the clean-clone run of 43f7aeb, which signed off clk_last.toml and
sel_mcml.toml and left lane.toml open only on the eight rows of the modes bench, not built yet.

Swing budget
------------

The taps-off swing is the tail current times the pad's differential load, which is the two
50 Ω terminations in parallel with the channel's DC load of 116 Ω. A relative error of the
termination enters with weight 0.54 and one of the DC load with weight 0.46.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Contribution
     - Bound on the swing
   * - I_T from the 100 µA reference over process, supply and temperature
     - ±3.0%
   * - Termination after calibration (half a step plus one step of comparator residue)
     - ±0.5%
   * - Channel DC resistance ±10% (16 Ω of the 116 Ω load)
     - ±0.7%
   * - Receiver 100 Ω ±1%
     - ±0.4%
   * - Incomplete steering of the switch pair at the slow corner
     - ±1.0%
   * - DAC unit mismatch over 64 units
     - ±0.4%
   * - Total
     - ±6.0%

The built lane holds the first line: I_T is 10.94 to 11.42 mA over the block points (-2.3 to
+2.0%). The taps-off swing after calibration is 581.8 to 599.7 mVppd (-3.0% to -0.05%), inside the
row's ±8%.
