# Lane time step

The lane's transient runs with a largest step of 15 ps. The first lane ran at 5 ps, where 85% of
the steps sat at the limit and a lane point cost 850 to 1880 CPU s. The larger step was taken only
after runs at tt and at ss, -40 °C showed the eye within 2 mV and every margin within 2 ps of the
5 ps run. Both comparisons ran the transistor lane of commit 30588c9 (the repaired driver and
selector, the first clock path, zero-forcing taps pre 1 and post 18, DCC code 0, the termination
code nearest 50 Ω, a 50% bench clock), one point at a time with `benches/lane.py --max-step`.

| figure | tt 5 ps | tt 15 ps | tt 25 ps | ss -40 °C 5 ps | ss -40 °C 15 ps |
|---|---|---|---|---|---|
| errors in 128 bits | 0 | 0 | 0 | 0 | 0 |
| eye height (mVppd) | 118.96 | 118.70 | 118.30 | 124.49 | 124.33 |
| eye width (UI) | 0.875 | 0.875 | 0.875 | 0.906 | 0.906 |
| worst launch margin (ps) | 182.25 | 182.15 | 181.51 | 107.15 | 105.57 |
| aligner sampling margin (ps) | 443.13 | 444.34 | 445.43 | 443.40 | 445.13 |
| clock edge at the selector pins (ps) | 132.54 | 132.65 | 133.65 | 129.08 | 129.33 |
| main switch-gate edge (ps) | 101.61 | 102.08 | 102.92 | 91.72 | 92.05 |
| CPU of the point (s) | 627 | 281 | 231 | 1170 | 542 |

At 25 ps the aligner margin moves by 2.3 ps, over the 2 ps allowed, so 15 ps is the step. At
15 ps the largest moves are 0.26 mV of eye and 1.7 ps of margin.
