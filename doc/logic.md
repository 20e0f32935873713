# Lane logic

The lane logic is synthesisable SystemVerilog in `rtl/`, mapped to the kit's sg13g2 standard cells. Almost all of it runs on clk125. The gearbox output register and the comparator clock run on clk250, which must come from the same source as clk125 with its rising edges on every clk125 rising edge. Reset (`rst`) is synchronous and active high in both domains, and must be held for at least two clk125 cycles.

After reset the sequencer brings the lane up on its own: the termination loop, then the duty-cycle (DCC) loop, then traffic. Both loops keep tracking in the background while traffic runs. A link partner sets the FFE taps through the register port at any time.

| module | function |
|---|---|
| kld_top | top level: ports below, code outputs to the analog blocks |
| kld_regs | register port, tap check, write check, read-back |
| kld_seq | bring-up sequencer with time-out and status |
| kld_det | comparator clock, det_mux select and swap, decision timing, slots dropped at a restart |
| kld_cal_loop | two trackers for one loop (instantiated for termination and DCC), single steps in traffic |
| kld_prbs | PRBS7 and PRBS31 generator and checker, 16 bits a cycle, error counter with a latched high byte |
| kld_gearbox | 16 bits at 125 MHz to 8 bits at 250 MHz |
| kld_dac_decode | registered thermometer decode of the three tap DACs |

## Ports of kld_top

| port | dir | width | description |
|---|---|---|---|
| clk125, clk250 | in | 1 | related clocks, 2:1 |
| rst | in | 1 | synchronous reset |
| reg_addr | in | 5 | register address for writes and read-back |
| reg_wdata | in | 8 | write data |
| reg_write | in | 1 | write strobe, one clk125 cycle a write |
| reg_rdata | out | 8 | register at reg_addr, one cycle after the address |
| word | in | 16 | data word at 125 MHz (bit 0 is sent first), also the PRBS checker input |
| d | out | 8 | serializer input at 250 MHz, d[0] is sent first |
| main_b0, main_b1 | out | 1 each | main DAC binary bits (1 and 2 units) |
| main_u1 .. main_u15 | out | 1 each | main DAC unary bits of 4 units, main_uK high when (main >> 2) >= K |
| pre_b0, pre_b1, pre_u1 .. pre_u3 | out | 1 each | pre DAC, same scheme |
| post_b0, post_b1, post_u1 .. post_u7 | out | 1 each | post DAC, same scheme |
| term | out | 6 | driver termination code |
| rterm | out | 7 | term_sense replica code (replica code = driver code + 32) |
| dcc | out | 8 | clk_dcc code, two's complement |
| det_sel | out | 1 | det_mux select: 0 for term_sense, 1 for dcc_sense |
| det_swap | out | 1 | swap of the sense currents and the comparator inputs |
| cmp_clk | out | 1 | StrongARM clock, evaluates while high |
| decision | in | 1 | StrongARM latch output q |
| status | out | 8 | sequencer status (below) |
| term_converged, term_exhausted | out | 1 each | termination loop flags |
| dcc_converged, dcc_exhausted | out | 1 each | DCC loop flags |
| tap_error | out | 1 | sticky error: a refused tap write or a write to a read-only or unused address |
| traffic | out | 1 | data is being sent |
| prbs_locked | out | 1 | PRBS checker locked |

The DAC enables reset to taps off (pre = post = 0, main = 63, every main bit high). Every output of kld_top is a known level from the first clk125 edge in reset.

## Register map

Writes take effect at the clk125 edge that samples reg_write. The read-back register follows reg_addr with one cycle of delay and has no read strobe, so every cycle in which reg_addr holds an address counts as a read of it.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x07 | [0] run, [1] termination loop enable, [2] DCC loop enable |
| 0x01 | PRE | rw | 0 | [3:0] pre-cursor tap, 0 to 15 |
| 0x02 | POST | rw | 0 | [4:0] post-cursor tap, 0 to 31 |
| 0x03 | MAIN | ro | 63 | [5:0] main = 63 - pre - post |
| 0x04 | INTERVAL | rw | 2 | [7:0] clk125 cycles a decision, values below 2 act as 2 |
| 0x05 | TIMEOUT | rw | 32 | [7:0] bring-up time-out of each loop in units of 8 decisions, a write below 2 stores 2 |
| 0x06 | PRBS | rw | 0 | [1:0] generator, [3:2] checker: 0 off, 1 PRBS7, 2 PRBS31 |
| 0x07 | ERROR | rw1c | 0 | [0] sticky error, write 1 to clear |
| 0x08 | STATUS | ro | 0 | sequencer status |
| 0x09 | FLAGS | ro | 0 | [0] term converged, [1] term exhausted, [2] DCC converged, [3] DCC exhausted, [4] traffic, [5] PRBS locked |
| 0x0a | TERM | ro | 32 | [5:0] driver termination code |
| 0x0b | RTERM_A | ro | 64 | [6:0] termination tracker A |
| 0x0c | RTERM_B | ro | 64 | [6:0] termination tracker B |
| 0x0d | DCC | ro | 0 | mean of the DCC trackers, two's complement |
| 0x0e | DCC_A | ro | 0 | DCC tracker A, two's complement |
| 0x0f | DCC_B | ro | 0 | DCC tracker B, two's complement |
| 0x10 | COUNT_LO | ro, w clears | 0 | PRBS error count [7:0]; a read latches the high byte, a write clears the count |
| 0x11 | COUNT_HI | ro | 0 | PRBS error count [15:8] as latched by the last read of COUNT_LO; the count saturates at 65535 |

ERROR[0] is set by a refused tap write and by a write to any address that cannot be written (MAIN, STATUS to DCC_B, COUNT_HI and the unused addresses 0x12 to 0x1f). Such a write changes nothing else. A write to PRE or POST is refused when the value is out of range or when it would leave pre + post above 28 with the other tap's present value. A link partner that moves both taps must write the one that falls first, so that no intermediate pair exceeds the sum. The DAC decode is registered, so the enables follow an accepted write one cycle later.

The high byte of the error count is copied at every edge that loads the low byte into reg_rdata, so the two bytes always come from one count when the host moves reg_addr from COUNT_LO to COUNT_HI and takes the low byte from the last cycle before the move. A clear keeps the errors of the cycle in which it takes effect: the count restarts at that word's mismatches, not at 0.

## Sequencer

The sequencer starts as soon as CTRL.run is set (it is set at reset). Clearing run returns it to IDLE and holds every code. A loop whose enable is clear is skipped in bring-up and does not track in traffic. While the sequencer is in IDLE the detector drops any slot in flight, so a restart (run cleared and set again) starts both acquisitions with no decision taken before it.

| state | code | what runs | leaves when |
|---|---|---|---|
| IDLE | 0 | nothing | run is set |
| TERM | 1 | termination loop, acquisition then tracking | converged, exhausted, or time-out |
| DCC | 2 | DCC loop, acquisition then tracking | converged, exhausted, or time-out |
| TRAFFIC | 3 | data out, both loops tracking in turn | run is cleared |

The status byte is {DCC result [7:6], termination result [5:4], 0, state [2:0]}. The result of a loop is written when the sequencer leaves its state.

| result | code |
|---|---|
| pending or skipped | 0 |
| converged | 1 |
| exhausted | 2 |
| timed out | 3 |

The time-out counts the decisions of the loop in its state and expires at 8 × TIMEOUT decisions (256 decisions, 512 cycles at reset values). TIMEOUT is clamped to 2 or more, because the acquisition takes 12 decisions for the termination and 13 for DCC, so a time-out never ends bring-up before both trackers hold a code. After a time-out or an exhausted range the sequencer still goes on, so traffic always starts. The status shows what failed.

## Calibration loops

Each loop keeps two trackers, A for swap 0 and B for swap 1. The detector takes one decision per slot of INTERVAL cycles, and each loop tells it which tracker it needs next: A alone, B alone, or both. Once acquired, a slot for tracker A is always followed by one for tracker B of the same loop, and in TRAFFIC the pairs alternate between the termination and DCC loops.

During a slot the loop under test applies the code of the tracker being decided. The decision is read as `too_high = decision ^ det_swap`, so the comparator offset moves A and B in opposite directions and cancels in their mean. At bring-up tracker A is acquired alone by successive approximation from mid-code (7 decisions for the termination, 8 for DCC). Tracker B is then acquired by a 5-bit search that starts at A's result and ends within -16 to +15 codes of it (5 decisions), so bring-up takes 12 and 13 decisions instead of 14 and 16. B differs from A only by twice the comparator offset over the sense slope. For the ±7.5 mV offsets of the logic bench that is 10 to 12 DCC codes and 14 to 17 termination codes, which a 4-bit search (-8 to +7) cannot reach. Where the split exceeds the search range (17.4 codes for legs ×1.12), tracking covers the rest. After acquisition each decision moves its tracker by one code, down when too_high and up otherwise, with no wrap at either end.

While traffic runs, a loop moves each tracker by one code per decision at most, whatever the registers do. A loop that enters TRAFFIC before it acquired (after a time-out) abandons its search and walks from its held codes, B from A's code if B's search had not begun. A loop enabled in TRAFFIC, never acquired, walks from its reset or held codes in the same way. The driver's termination code follows the trackers' mean by one step per termination decision at most in TRAFFIC, and at once outside it.

The codes on rterm and dcc are the next state of the tracker under test, so a decision taken at the end of one slot sets the code of the next slot from its first edge, even when both slots belong to one tracker. The trackers' own registers take the decision one cycle later (Comparator timing).

| loop | tracker width | outputs | mean is used for |
|---|---|---|---|
| termination | 7 bits, replica codes 0 to 127 | rterm is the code of the tracker under test | term = mean - 32, clamped to 0..63, updated once acquired, one step per update in traffic |
| DCC | 8 bits, offset binary inside, two's complement on dcc | dcc is the code of the tracker under test, held while the detector serves the termination loop, so the clock path takes the two codes in turn | DCC register |

The mean is (A + B + 1) / 2, rounded down. A loop is converged when both trackers have reversed direction at their last step, and exhausted when the mean reaches either end of the driver's range (replica code 32 or below, or 95 or above, for the termination; -128 or 127 for DCC). Both flags are live and are cleared when the loop restarts.

The polarity of the sense path is fixed as follows, and the analog blocks must match it. With det_swap at 0, the comparator's positive input sees the replica node of term_sense or the filtered ckp of dcc_sense. The comparator answers 1 when its positive input is higher. The replica node is higher when the replica resistance is below the precision resistor, which means the termination code is too high. The filtered ckp is higher when the duty cycle at the selector pins is above 50%, and a positive DCC code must raise that duty cycle.

### Comparator timing

A slot starts at a clk125 edge, where det_sel, det_swap, rterm and dcc change together. cmp_clk rises on the clk250 edge in the middle of the slot's last clk125 cycle and stays high for one clk125 period. The decision is read 4 ns after cmp_clk rises, at the clk125 edge that starts the next slot. The sense nodes therefore settle for INTERVAL - 0.5 cycles (12 ns at the bench value of 2), and the comparator resets for INTERVAL - 1 cycles while cmp_clk is low. The decision is captured in a register at that edge, with the slot's select and swap, and the loop that owns the slot updates its tracker register one clk125 cycle later, because the comparator's delay leaves too little of the 4 ns for the trackers' logic. Both possible results of a slot are registered during the slot, and the captured decision only picks one, so the code outputs take the new code early in the first cycle of the next slot, as det_sel and det_swap do.

## Data path

In TRAFFIC the data word is either the `word` input or the PRBS generator (PRBS[1:0]), registered once at 125 MHz. Outside TRAFFIC the word is 0. The gearbox sends the low byte of each word on the clk250 edge shared with clk125 and the high byte on the next one. The latency from `word` to d is two clk125 cycles.

The generator uses x^7 + x^6 + 1 (PRBS7) or x^31 + x^28 + 1 (PRBS31), and bit 0 of each word is the oldest bit. The checker reads `word` through one register, a cycle late, so that the host's port delay and the checker's sixteen steps are in separate cycles. It synchronises on the received bits and locks after four error-free words with a non-zero history. Once locked it runs free, so each received bit error is counted exactly once. Eight or more errors in one word drop the lock and start a new search.

## Verification

`python3 benches/logic.py` runs the testbench (cocotb on Icarus, top module `benches/logic/tb_kld.sv`, which makes both clocks in one process). The loops are closed around the plants in `model/loops.py`: a termination table of 64 leg resistances extended to the replica's range by the conductance slope of its last 8 codes, a 1:8 replica and a 400 Ω precision resistor fed with 500 µA each, the duty cycle at 0.5 + 0.0015 per code read as (duty - 0.5) × 2 × 0.5 V, and a comparator with a fixed offset. The bench prints one line per case, `failures`, `reset_unknowns` and `cpu_s`, and exits non-zero only when the simulation cannot run.

| case | plant | pass condition |
|---|---|---|
| reset | any | no x or z bit on any kld_top output during reset and one cycle after |
| nominal | design values, then a 3% termination drift and a 1% duty drift in traffic | both loops converged, term and DCC within 1.5 codes of the plant's match, tracker split within 2.5 codes of 2 × offset / slope, no exhausted flag, traffic on, and the same after the drift |
| corner_low, corner_high | legs ×0.88 and ×1.12 (codes near 7 and 56), duty 45% or 55% at code 0, gain 0.002 or 0.00125 a code | as nominal |
| corner_low_slow_gain, corner_high_fast_gain | the other pairings of the extremes | as nominal |
| offset_plus, offset_minus | ±7.5 mV comparator offset | as nominal, with the tracker split of the offset's sign |
| corner_low_offset, corner_high_offset | corner extremes with ±7.5 mV | as nominal |
| unmatched_high, unmatched_low | precision resistor 600 Ω or 280 Ω, beyond every replica code | termination exhausted at code 0 or 63, DCC converged, traffic on, tap writes accepted |
| never_converges | comparator stuck at 1, TIMEOUT = 4 | termination exhausted once acquired (A at 0, B 15 codes above), DCC timed out after 32 decisions with its trackers walked apart, no converged flag, traffic on |
| comparator_timing | design values | cmp_clk rises 8 × INTERVAL - 4 ns after each slot starts, slots every 8 × INTERVAL ns, at INTERVAL 2 and 5 |
| enabled_in_traffic | duty 47% at code 0 | DCC loop skipped at bring-up and enabled in traffic: every tracker of either loop moves one code at most between its slots, the driver's term one step at most, and DCC converges within 1.5 codes of its match |
| timeout_short | legs ×0.88, duty 47% at code 0 | TIMEOUT written as 0 and then 1, each followed by a restart: no tracker moves more than one code between its slots in traffic, term and DCC within 1.5 codes of their match |
| restart_in_acquisition | design values, INTERVAL 4 | run cleared and set after 5 termination decisions, at four phases of a slot: tracker A's next 7 decisions are a clean successive approximation from code 64, and the loops then pass as nominal |
| tap_write | none | sums of 28 accepted and 29 refused, out-of-range values refused, sticky error, registers and DAC enables unchanged by a refusal |
| read_only_write | none | a write to MAIN, STATUS, FLAGS, TERM, DCC_B, COUNT_HI or 0x1f sets ERROR[0] and changes nothing, writes to writable registers do not |
| training | sign-sign LMS on the lane model through the register port | registers and DAC enables hold the trained taps, and every write was answered as the tap rule says |
| prbs7, prbs31 | none | 7 injected bit errors counted exactly 7 times, and the generator's stream at d obeys its polynomial |
| count_across_ff | one error a word | COUNT_LO then COUNT_HI read as the count passes 0x00FF, from ten starting counts (0xF6 to 0xFF): every read lies between the counts before and after it |
| clear_during_errors | two errors a word | the count after a clear in mid-stream equals the errors of the words checked from the clear's cycle on |
| gearbox_order | none | words 0x0302, 0x0504, ... leave d as bytes 2, 3, 4, 5, ... |

The cases enabled_in_traffic, timeout_short, restart_in_acquisition, read_only_write, count_across_ff and clear_during_errors each fail on the RTL before the single-step rule, the slot drop, the TIMEOUT clamp, the write check and the counter latch (commit 57c0765, run in a development folder): the DCC code stepped 0, 64, 32 in traffic, TIMEOUT 0 left the termination replica stepping 32, 64, 32 in traffic, A's second decision after a restart sat at code 80 instead of 32, no read-only write set the error, one count read gave 511 between 253 and 257, and a clear lost the 2 errors of its cycle (58 counted against 60). All pass on the present RTL. never_converges fails on the earlier RTL, because there the termination loop timed out instead of being exhausted.

`tests/faults/loop_wrong_sign.patch` makes the trackers step away from the comparator's answer after acquisition. With it applied every case that checks the loops' codes or results fails.

`benches/train.py` provides `find_codes(params, rundir)`, which runs the same RTL from reset on the plant of one corner, trains the taps on the lane model and returns the codes. `tests/test_rtl_synth.py` synthesises kld_top with Yosys against the typical standard-cell Liberty and fails on any latch or unmapped cell.
