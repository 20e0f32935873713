# Drawn blocks

Two blocks are drawn: `sel_mcml`, one cell that the lane places three times (pre, main and post
tap), and `clk_last`, the last CML clock stage that drives the three selector clock pairs. Each is
a short KLayout script in `layout/` that places the kit's SG13_dev PCells and draws the block's
own wiring. `make layout` writes `build/layout/CELL.gds`, `make extract` runs `signoff extract`
(Magic) on both and merges their fingers into `build/extracted/CELL.merged.spice`, which signoff
and the development runs simulate, and `make layout-plots` redraws the pictures below with the
same scripts.

Magic writes every finger and every tail unit as a device of its own: 76 devices for the selector
and 130 for clk_last, against 9 and 5 in the schematics. ngspice evaluates each of them at every
time step, and with the four drawn instances (three selectors and clk_last) the lane point at tt
took 529 CPU s against its 450 budget, and the block part 158 s against about 55.
`tools/merge_fingers.py` therefore merges the fingers that share model, nets (drain and source
either way round), width and length into one device with `m` equal to their count and their mean
junction values, drops the dummies whose four terminals are on one net, and keeps every capacitor.
The merged netlist gives the same delay as Magic's to within 10⁻⁹ ps in the drawn selector's delay
bench (a development run of `benches/drawn.py` at tt), at half the CPU time. The configurations take it as the project's extraction (`extracted`),
which signoff matches against the schematic and checks for Magic's capacitance before it simulates
it.

The route from clk_last to the three selectors is not drawn. It stays one estimate of 45 fF a side
in `tx_lane`, as do the other routes between blocks. The schematics of the two drawn blocks carry no
wire estimate of their own any more; their junction values are the drawn ones, so the schematic and
the extraction differ only by the wiring.

## sel_mcml

| item | value |
|---|---|
| size | 24.3 × 25.4 µm (617 µm²) |
| wiring capacitance (extracted, all nets) | 90.1 fF |
| outp, outn | 15.6, 16.4 fF (7 fF estimated before) |
| na, nb, tail | 20.3, 20.2, 22.3 fF (5 fF each estimated before) |
| ckp, ckn | 4.6, 5.6 fF |

The cell is mirror-symmetric about its vertical centre line. From the bottom:

- vss rail on Metal1 with substrate ties, and vss columns with ties up both sides.
- The tail, one row of 20 units of 4/0.5 µm with vbn strapped along the top.
- The clock pair, two-finger units in the order ABBABAAB on a shared source diffusion, so that the
  pair is common-centroid and its mirror image swaps xm1 and xm2. A dummy tied to vss closes each
  end.
- The data row: the a pair (xm3, xm4 on na) on the left and the balancing b pair (xm5, xm6 on nb)
  drawn as its mirror image on the right, with dummies at both outer ends and a shared dummy in
  the middle. outp and outn are collected on the same tracks in both halves, so both outputs see
  the same wiring.
- The loads at the top: the two PMOS trims in one NWell around a shared vdd source with an ntap on
  vdd, and the two rppd resistors outside them.

Every 1 mA path is at least 1 µm of Metal2 or Metal3. The clock pins enter on Metal3 at the bottom,
the a inputs and the bias on Metal2 at the left, the b inputs on Metal2 at the right, and outp and
outn leave on Metal3 at the top towards the predriver.

![sel_mcml layout](img/layout_sel_mcml.png)

The picture is drawn by `layout/sel_mcml.py` in `make layout-plots` from the layout of commit 9fdcde6 (layer outlines, no extraction).

## clk_last

| item | value |
|---|---|
| size | 21.2 × 27.9 µm (591 µm²) |
| wiring capacitance (extracted, all nets) | 121 fF |
| outp, outn | 23.3, 22.9 fF (10 fF estimated before) |
| tail | 61.2 fF (6 fF estimated before) |
| inp, inn | 12.4, 13.0 fF |

From the bottom:

- The tail, three rows of 20 units of 4/0.5 µm on shared diffusion with a dummy at each row end,
  and a Metal2 plate per row on the tail net.
- Two substrate tie rails on vss, the upper one between the tail and the input pair.
- The input pair, two rows of 26 two-micron fingers in the orders ABBA and BAAB, so that the pair
  is exactly common-centroid and every source diffusion is shared by one finger of each device.
  Each row has a dummy on vss at both ends.
- Three Metal3 spines: outn (5 µm wide) on the left, tail (2 µm) in the centre and outp (5 µm) on
  the right. Each row's output strap reaches its spine through two rows of Via1 on every drain
  and 24 Via2, so that the path from the drains to the output pins is wide and short.
- The loads at the top: rppd, PMOS, ntap, PMOS, rppd, mirrored, with both PMOS trims in one NWell
  and the vdd rail above them.

The inputs, bias and supplies are labelled on Metal1, and outp and outn on Metal3 at the top of
their spines. Because the common-centroid rows end on drains, the pair's drain area is about 6%
larger than with sources at the ends, and the schematic carries the drawn value.

The extraction is of capacitance only (signoff's default `"c"`), so no wire resistance is
simulated. A hand estimate from the strap widths and via counts, not an extraction, puts each output
path well under 1 Ω against the 231 Ω load.

![clk_last layout](img/layout_clk_last.png)

The picture is drawn by `layout/clk_last.py` in `make layout-plots` from the layout of commit 9fdcde6 (layer outlines, no extraction).

## Sign-off of the drawn blocks

Each block has a configuration of kind analog (`signoff/sel_mcml.toml`, `signoff/clk_last.toml`),
whose DRC, LVS and extraction are signoff's own, and one bench on the extracted block
(`benches/drawn.py`). Both benches run the clock path from a 1 GHz bench clock of 100 ps edges
through clk_dcc at code 0, clk_buf and clk_last, the 45 fF route, dcc_sense and three selectors,
each loaded by its predriver and the switch gates behind it; the drawn block is the extraction, the
others are schematics.

| row | limit | schematic, tt 27 °C | extracted, six points | status |
|---|---|---|---|---|
| selector clock-to-output delay | ≤ 80 ps | 50.9 ps | 56.3 to 66.4 ps (ss 125 °C worst) | met, SIGNOFF PASS |
| clk_last 20-80% edge at the selector pins | ≤ 60 ps | 89.8 ps | 88.8 to 112.1 ps (ss 125 °C worst) | not met, pending |

The schematic figures are development runs of `benches/drawn.py` at tt with the schematics (no
wiring inside the two blocks), made with the predriver as it was before the output stage's rework; the extracted ones are from the clean-clone `.ci/run` of commit
01386e4, at tt, ss and ff at -40 and 125 °C (datasheet, Drawn blocks table), with the predrivers and
gate_ref of that commit as the selectors' load. In that run `sel_mcml.toml` ended in SIGNOFF PASS and
`clk_last.toml` in SIGNOFF OPEN with the edge row pending; both passed DRC, LVS and extraction.
Their DRC is the kit's KLayout deck without antenna rules, and without density rules, which signoff
runs only on cells marked `density = true`, as neither block is.

The layout fault (the balancing pair's drains swapped, `tests/faults/selector_drains_swapped.patch`)
passes the same DRC and fails the LVS match; in the same run signoff planted it and caught it.
