# lane integration failures

## Digital stand-in flops captured a cycle late

The first behavioural stand-ins for latch_mux2 and tap_align used ngspice's XSPICE `d_dff` and `d_dlatch` behind `adc_bridge` inputs. In a small check a `d_dff` ignored a data edge that arrived 0.8 ns before the clock and took it one clock later, so the stand-in lane paired each even bit with the odd bit of the next pair and showed 35 errors in 140 bits. The stand-ins are now sampled-analog flip-flops (switches onto small capacitors and a tanh buffer), which closed the stand-in lane with no errors.

## Aligner sampling on the stream transitions

The phase of the bench's 1 GHz clock was first set on the stand-ins. With the transistor tree and clock path, the first transistor lane at tt put the ck1 rising edge 50 ps ahead of the even and odd transitions (`aligner_sample_margin_ps` of 23 ps at tt and 0.3 ps at ff -40 °C). The pre_b flip-flop then resolved late, and its launch margin read -114 ps. The clock phase was moved by 450 ps, which centres the sampling edge in the bit (about 460 ps of margin at tt, ss and ff in that lane, 375 to 414 ps in the run of 91233ac).

## Launch window overrun at the slow corner

With the first clk_cmos (about 160 ps to ck1) and a two-stage cmos2cml (about 130 ps), the launch delay D of the selector inputs was about 430 ps at tt. At ss and 125 °C it passed the 500 ps half period, so the A inputs changed while they were selected and the lane showed 19 errors in 140 bits. clk_cmos was given 0.8 mA and cmos2cml became one stage, which brought the worst margin to +120 ps at tt and -40 ps at ss (no errors). clk_cmos then moved from clk_last's output to clk_buf's output, which takes clk_last's delay out of the launch path and gained another 47 ps at ss.

## Far-end eye offset from the channel's start-up state

In the first lane the far-end differential voltage sat about 17 mV below zero over the compared bits at tt, while the pad's mean was +20 mV (steady levels +190 and -160 mV). A linear channel with 0.86 of DC gain cannot turn the sign of a mean, so the far end carried something other than the traffic. The cause is the operating point: it is solved with the first bit static on the pads, so the channel's skin branches carry that bit's DC current at t = 0. The slowest branch has an L/R of about 48 ns (480 ns since the ladder is fitted from 1 MHz), so the far end relaxes from the static state all through the compare window, and the pad, driven by a current into the line, shows the opposite offset.

The development script `benches/dev/channel_start.py` shows it with the channel alone. It drives the ladder with the pads' PRBS7 waveform at the zero-forcing taps and compares the far end with the steady-state response of the same pattern repeated forever (an FFT with the channel's transfer). With the receiver connected at the operating point the far end sits 67 mV below the steady state from 12 ns and still 61 mV below from 22 ns. With the receiver connected 10 ps after the operating point, so that the channel starts with no DC current (the mean of balanced traffic), it sits within 1.5 mV of the steady state from 12 ns.

The lane bench now connects its receiver just after the operating point in the same way. The bench receiver is a bench element, not part of the IP. In the transistor lane at tt (5 ps steps, zero-forcing taps) the pad's mean over the compare window is +2.9 mV and the far end's -2.8 mV, against +20 and -17 mV before. The pad waveform of that run, replayed into the ladder alone with the same receiver start, gives the same -2.83 mV at the far end, so what is left is the channel's linear response to the pattern that the pads actually sent (PRBS7 is one bit unbalanced over a period, and the skin branches remember the bits before the window), not a start-up state.
