# Lane logic failures

## Successive approximation on a live lane

A loop that was skipped at bring-up and enabled in TRAFFIC, or that timed out before it acquired, ran its successive approximation in traffic. In the logic bench (case enabled_in_traffic, RTL of commit 57c0765) the DCC code stepped 0, 64, 32 while traffic was on, and with TIMEOUT 0 the sequencer left both states before a single decision (case timeout_short). The cause was that a loop's mode depended only on its own acquisition state, never on the sequencer's. The loops now take the traffic state and step one code per decision in it, drop an unfinished search there, and TIMEOUT is stored as 2 or more. The driver's term register follows the trackers' mean by one step per termination decision in traffic.

## Stale decision after a restart

With INTERVAL 4, a slot loaded just before CTRL.run was cleared still ended after the loop's start pulse, and its decision moved the freshly reset tracker, so tracker A's second decision after the restart sat at code 80 instead of 32 (case restart_in_acquisition). At INTERVAL 2 the slot always ended inside the two cycles of IDLE, which is why the earlier cases never showed it. kld_det now drops the slot in flight while the sequencer is in IDLE.

## Torn error count and lost errors at a clear

Both count bytes were live, so a read of COUNT_LO at 0xFF and of COUNT_HI after the carry gave 511 between 253 and 257 (case count_across_ff). A clear also reset the count in the cycle of an error and lost that word's errors (58 counted against 60 in clear_during_errors). The high byte is now copied at every edge that loads the low byte into reg_rdata, and a clear restarts the count at the mismatches of its own cycle. Note that a host must take the low byte from the last cycle before it moves reg_addr to COUNT_HI, because every cycle on COUNT_LO copies the high byte again.

## Same-tracker slots with a late tracker update

Tracker B's short search needs tracker A's successive approximation to run alone, so two slots of one tracker follow each other. The tracker registers take a decision one clk125 cycle after it is read (Comparator timing in the lane logic manual), so a code taken from those registers would have reached the analog side one cycle into the next slot, leaving the sense nodes 4 ns instead of 12 ns at INTERVAL 2. This was found while the change was designed, before any run. The code ports therefore carry the trackers' next state, computed from the captured decision.

The first form of that next state computed the step (successive approximation or one code, with saturation) after the captured decision, and the flow bench's slow corner missed the code ports' 4.0 ns output budget by 0.628 ns (dcc[4], from the trial-bit register through the adder). Both results of a slot are now registered during the slot and the captured decision only selects one. The next run missed by 0.113 ns on a path from the termination trackers through their exhausted flag and the sequencer's DCC start into dcc, because the start also set the code ports to mid-code. The start now resets only the trackers' registers, which is early enough, because a loop's first slot begins one cycle after those registers are reset. The run after that closed (slow corner 0.215 ns set-up, 0.199 ns hold).
