# dcc_sense failures

## Slow settling with the comparator as load

The RC alone (10 kohm and 200 fF, then 20 kohm and 75 fF) settled a 50 mV duty step to 0.6 mV in 17.5 ns. With the mux and the clocked comparator on its output the same step left 6.6 mV at the same point. At each decision the pair gates take charge in proportion to their voltage and give it back at precharge, so the output node is pumped by an amount that follows the signal and the first section's capacitor holds it. The reading at the comparator's edges is then about 13% above the mean, and this share settles with a time constant near 8 ns. Doubling the output capacitor to 150 fF (13.3 kohm for the same 2 ns) cut the dip at each decision from 74 mV to 47 mV but did not change the settling. The pumping is zero when the two sides are equal, so the loops' null is not moved by it. Only large acquisition steps see the slow tail.
