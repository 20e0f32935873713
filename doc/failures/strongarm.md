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

## Gain lost before the latch let go

The double-tail stage held both latch outputs low through nmos resets gated by the first-stage
drains, so the latch was released only once a drain fell below an nmos threshold. At a high common
mode the pair's common source sits one gate-source voltage below the input, and the drains reached
it well before that point. The pair then ran in triode and the drains' difference decayed. At ff and
125 C the gain at release was 0.22 at 1.06 V of common mode (the detector bench reads -0.17 on the
earlier block at ff, 125 C, 1.26 V), and the offset sigma there was 6.1 mV over 5 samples at 0.95 V.
Two single changes made that corner worse on the earlier block: a first-stage tail of 0.5/1 um gave
11.3 mV, and resets of 8/0.5 um gave 13.1 mV (5 samples each).

The latch is now charged by pmos inputs gated by the drains, in series with cross-coupled pmos, and
reset low by the inverted clock. The latch starts when a drain is about a pmos threshold below vdd,
about half the fall the nmos resets needed.

## Threshold mismatch and speed of the pmos inputs

The first pmos inputs were 2/0.25 um. On 3 mismatch samples at tt one sample read -4.8 mV, and
enlarging the cross-coupled nmos to 4/1 um left it unchanged, while pmos inputs of 8/1 um brought the
same samples to -0.31, -0.09 and -1.22 mV. The drains' difference is only about 2.5 times the input
at ff and 125 C, so the pmos inputs need the area.

The 8/1 um inputs were slow to charge the latch. By the time a latch output reached a quarter of
vdd the drains had collapsed, and the gain at release was 0.45 at ff, 125 C, 1.14 V and 0.63 at ss,
125 C, with decisions 2.0 and 2.6 ns after the clock (1.8 ns at ss and 125 C on the earlier block).
The same 8 um2 drawn as 16/0.5 um, with 4/0.25 um cross pmos and 2/0.25 um cross nmos, gives 2.2 and
2.8 at release and decides in 1.5 and 2.1 ns. A longer first-stage tail (0.5/0.8 um) raised the
gain at ff, 125 C, 1.14 V only to 2.8 and slowed the decision by 0.4 ns, so it was not kept.

On the final block the offset sigma is 1.39 mV over 20 mismatch samples at tt and 0.75 to 1.36 mV
over 5 samples at each temperature end of ss and ff, 0.2 V below vdd (`benches/dev/mismatch.py` on
`benches/dev/strongarm.sp`, seeds from 1).

## Set-reset latch on the latch outputs

With the pmos-input latch, the NOR set-reset latch still sat directly on the latch outputs. The
development deck `benches/dev/strongarm.sp` takes each decision from an operating point, where the
set-reset latch rests at its metastable point. At ff, 125 C, 1.14 V with bcs passives it showed
-1.5 mV of offset on nominal devices and wrong decisions at ±1 mV at 5 of the 7 common modes from
0.75 to 1.05 V, because the set-reset latch resolved during the decision and its swing coupled into
the slowly rising latch outputs. A symmetric done gate alone moved the error to the other sign. Each
latch output now drives one inverter, and a NAND latch and the done gate take the inverter outputs,
which move only after the latch has decided. The detector bench, whose decisions each follow a held
answer, decided right with either block.

## Decisions read before they were taken

The development deck read q 2.5 ns after the clock rose. The pmos-input latch decides at ±1 mV in
up to 2.5 ns at ss, 125 C, 1.14 V, so the deck read undecided answers there and reported 6.3 mV of
offset on nominal devices. The deck now reads q just before the clock falls, 3.9 ns after it rose,
as the logic reads it 4 ns after the rise.

