# strongarm failures

## Offset from the held state of a NAND latch

The first comparator drove a NAND set-reset latch straight from its precharged outputs. The load a NAND input puts on its latch node depends on the other input, so the held decision changed the balance of the next one. The operating point also left the latch at its metastable point, which gave 1.8 mV of offset on nominal devices. The outputs then went through inverters into a NOR latch, and the later double-tail stage feeds the NOR latch directly because its outputs rest low.

## Latch offset not divided by the input pair

A single-tail StrongARM with an 8 um2 pair (W 8u, L 1u) reached 3.8 mV of offset sigma over mismatch samples against 2 mV from the pair alone. Runs with mismatch on one device group at a time showed 2.5 to 2.8 mV from the latch nmos and 1.8 mV from the latch pmos. The pair, in strong inversion behind a 4 um tail, gives a gain of only about 1.5 before the latch nmos start to conduct. Larger latch devices and a weaker tail reduced this to about 3 mV but slowed a 1 mV decision to 2.6 ns. The block was changed to a double-tail comparator with a weak first-stage tail (0.5/0.5 um) and a 32/0.35 um pair, which gave 2.4 mV over 20 samples at tt (2.2 mV with the hold switches described below).

## Latch waking before the drains fall

In the first double-tail version the reset devices (1/0.5 um) were weaker than the latch supply, so the latch regenerated from its own mismatch before the integrating drains had moved, and the offset sigma was 13.9 mV. The reset devices now hold both outputs low until the drains have fallen (4/0.5 um), and the first-stage tail is weak enough that the drains fall over about 1 ns.

## Kickback dummies

Dummy devices on the inputs, with source and drain on the clock, were tried to cancel the gate charge the pair takes at each decision. Their own threshold mismatch turned the cancelled charge into a differential step on the inputs, and the offset sigma rose to 12 mV. They were removed.

## Kickback through the mux

With the first comparators the pair took about 45 fC from each input during the decision, through about 4 kohm of mux. Mismatch of the mux switches turned this into 1.7 mV of offset that does not reverse with swap, so the trackers' mean keeps it. In the double-tail stage most of the gate charge is taken after the decision, and the pair gates are now let go by hold switches once either latch output is high. The part that does not reverse with swap fell to 0.5 mV sigma, and the common-mode dip on dcc_sense at each decision from 190 mV to about 50 mV (with its larger output capacitor).

## Offset at ff and 125 C

The final block gives 2.2 mV of offset sigma over 20 samples at tt and 2.0 mV over 5 samples at ss and -40 C, but 6.1 mV over 5 samples at ff and 125 C. Two single changes made that corner worse: a first-stage tail of 0.5/1 um gave 11.3 mV, and reset devices of 8/0.5 um gave 13.1 mV (5 samples each). The cause at the fast corner is not yet found, and this row is open.
