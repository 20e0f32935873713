# kirlinedriver datasheet

kirlinedriver is a 2 Gb/s NRZ CML transmitter lane in IHP SG13G2 1.2 V CMOS. The lane takes eight
250 Mb/s bits from the logic's gearbox, serialises them through a static CMOS 8:2 latch-mux tree and
three half-rate MCML selectors, and drives a current-mode output stage with a three-tap FFE at
constant total current into trimmed 50 Ω terminations. Two background loops in the logic hold the
termination against an off-chip precision resistor and the selector clock's duty cycle at 50%,
through one StrongARM comparator whose inputs are swapped to cancel its offset.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.2 V ±5% |
| junction temperature | -40 to 125 °C |
| bit rate | 2 Gb/s NRZ |
| clock inputs | 1 GHz differential at CML levels (VDD to VDD - 0.4 V a side) with a duty of 45 to 55%; CK500 and CK250 CMOS |
| clock phase at the pins | CK500's rising crossing 156 to 183 ps after CK250's, and the 1 GHz clock's rising crossing from 20 ps before to 53 ps after CK500's, as the lane bench drives them (below); no other phase was run |
| reference current IREF | 100 µA into `iref` |
| precision resistor | 400 Ω from `rprec` to the lane's own VDD, joined at the lane's supply pin. The loop reads any difference between that rail and the die's VDD as a termination error of about one code a millivolt (Detector table), and the swing moves with it. The rows are met with the two rails equal. |
| load | 100 Ω differential board channel of 8 Ω a conductor at DC (116 Ω DC load with the receiver) into a 100 Ω, 200 fF receiver |

Every lane figure was taken at one phase of the three clocks, the one the lane bench drives. At its
sources CK500's rising crossing comes 150 ps after CK250's and the 1 GHz clock's 125 ps after
CK500's. The kit buffers that drive `ck250` and `ck500` (sg13g2_buf_8 and sg13g2_buf_4, loaded by
the latch tree) delay those two unequally, by amounts that vary with the corner and, from cycle to
cycle, with the tree's data, while the 1 GHz clock comes through 50 Ω a side. So at the pins CK500's
rising crossing (VDD/2) comes 156 to 183 ps after CK250's, and the nearest rising crossing of the
1 GHz clock (`ckinp` - `ckinn` through zero) from 20 ps before CK500's (ss, 125 °C) to 53 ps after
it (ff, -40 °C), over the compared bits at the seven lane points. The aligner sampling margin of the
Lane table (395 to 473 ps) is how far ck1's sampling edge then sits from the nearest transition of
the even or odd stream. No other phase was run on this lane. On an earlier lane, with an earlier
clock path, a 1 GHz clock 450 ps earlier than this phase put ck1 within 23 ps of those transitions
at tt (lane failure note), so a host's clock tree must keep the relation above. The pin figures come
from development runs of the lane bench at the seven lane points with the Lane table's codes and the
clock pins saved (`python3 benches/lane.py lane --corner C --temp T
--codes 1,20,TERM,DCC --clock-pins --out DIR`, schematic blocks but the extracted selectors and
clk_last), which print the `pin_*_ps` figures and gave the Lane table's errors, eyes and margins
again.

## Ports of tx_lane

| port | direction | description |
|---|---|---|
| `d0`..`d7` | in | gearbox bits at 250 Mb/s, launched on the rising edge of CK250; `d0` is sent first |
| `ck250`, `ck250b` | in | 250 MHz CMOS clock and its complement; the tree captures on the fall of `ck250` |
| `ck500`, `ck500b` | in | 500 MHz CMOS clock and its complement |
| `ckinp`, `ckinn` | in | 1 GHz CML clock |
| `iref` | in | 100 µA reference current |
| `dcc7`..`dcc0` | in | duty-cycle correction code, two's complement; a positive code lengthens the high time of the selector clock |
| `main_b0`, `main_b1`, `main_u1`..`main_u15` | in | main tap enables from the logic's decode: 1 and 2 units, then 15 unary groups of 4 units |
| `pre_b0`, `pre_b1`, `pre_u1`..`pre_u3` | in | pre-cursor tap enables, same scheme |
| `post_b0`, `post_b1`, `post_u1`..`post_u7` | in | post-cursor tap enables, same scheme |
| `term5`..`term0` | in | termination trim; a higher code gives a lower resistance |
| `rterm6`..`rterm0` | in | replica trim of the termination sense, driver code + 32 |
| `det_sel`, `det_swap` | in | detector source (1 for the clock's duty, 0 for the termination) and input swap |
| `cmp_clk` | in | comparator clock from the logic, evaluates while high |
| `decision` | out | comparator decision to the logic |
| `rprec` | pad | precision resistor |
| `padp`, `padn` | out | pads; `padp` - `padn` is positive for a one |
| `vdd`, `vss` | supply | lane supply and ground |

One fixed main unit is always on and the logic keeps main = 63 - pre - post, so the driver carries
64 units of I_T/64 at every setting. The pre and post pairs are crossed, and the boost at the pad is
20·log10(64 / (64 - 2·(pre + post))). The logic refuses a tap write that would leave pre + post
above 28 (18 dB).

The switch gates swing 0.4 V below a high level vgh that gate_ref sets. Its replica of the on
switch and one DAC unit sits at the pad's lowest level in traffic (VDD - 0.49 V at the default
swing), and its loop holds the replica's tail at 0.445 of that level, where the switch's and the
DAC's saturation margins balance. vgh is 1.01 V at ff and 125 °C, where a gate at VDD would put the
main switch in triode, and 1.09 V at ss and -40 °C (Blocks table). The return loss is judged with
the predrivers themselves on the gates, over taps off, the trained taps and the largest boost
(pre = 10, post = 18), and the worst of the three is the row's figure.

## Blocks

| block | function | bias current at tt |
|---|---|---|
| `latch_mux2` | CMOS 2:1 latch mux, four at CK250 and two at CK500 | dynamic only |
| `tap_align` | rising-edge flip-flops on ck1 and ck1b forming the six selector inputs | dynamic only |
| `cmos2cml` | CML pair switched by a flip-flop's true and complement outputs through inverters starved by 125 µA ramps from the tail bias, which place the data in the selector window, six instances | 0.6 mA each plus 50 µA of bias |
| `clk_dcc` | first CML clock stage with the 8-bit offset-injection DAC and its local DAC mirror | 1.72 mA |
| `clk_buf` | restoring CML clock stages of 0.2, 0.3 and 0.6 mA on rppd loads | 1.16 mA |
| `clk_sharp` | two DC-coupled CML-to-CMOS converters into a shared pair of CMOS nodes, which drive clk_last's input and the aligner's ck1 and ck1b | about 1.4 mA |
| `clk_last` | last CML clock stage driven at CMOS levels, 0.5 V swing from VDD into the three selectors and dcc_sense | 3.08 mA |
| `sel_mcml` | balanced MCML 2:1 selector, three instances | 1.0 mA each |
| `predriver` | two-stage CML buffer whose output loads hang from vgh through its own PMOS header, 1, 4 and 2 units for pre, main and post | 0.85, 3.4 and 1.7 mA |
| `gate_ref` | replica of the on switch and one DAC unit at the pad's lowest level in traffic; its loop sets the switch gates' high level vgh through the predrivers' headers | 0.29 mA |
| `driver` | three switch pairs in one slice a DAC segment, 64 units of 3.6 µm switch and 57.6 µm (L = 0.5 µm) source, servoed DAC reference | 11.2 mA plus about 1 mA of reference |
| `term` | two rppd legs to VDD with a 6-bit conductance trim built from one 0.5 × 4.25 µm segment | from the pads |
| `pad_esd` | the kit's ESD diodes and the pad's capacitance estimate, 200 fF | none |
| `bias` | 100 µA reference to the tail gate voltage vbn | 0.1 mA |
| `replica_bias` | half-circuit replica and OTA setting a family's load gate vbp, two instances (data, clock) | 0.18 mA each |
| `dcc_sense` | two RC sections (rppd, cap_cmim) on each side of the selector clock | none |
| `term_sense` | 1:8 termination replica with a 7-bit trim and the precision-resistor leg, 500 µA each, swapped with the comparator inputs | 1.0 mA |
| `det_mux` | transmission-gate matrix picking the sense pair and swapping it | none |
| `strongarm` | StrongARM comparator whose latch is released through PMOS devices gated by the first stage's outputs, with a set-reset latch | dynamic only |

## Register map

The logic's register port is synchronous to clk125: a 5-bit address, 8-bit data and a write
strobe, with read-back of the register at the address one cycle later. Unused addresses read 0.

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

The sequencer, the status codes and the loops' timing are described in the lane logic manual
(`doc/logic.md`).

## Results

The tables marked as generated are written by `make datasheet` (`tools/datasheet.py`) from the
signoff runs in `build/signoff`, and each names its run and its source in its caption. The tables
here are from the clean-clone run of 43f7aeb, which shared its host with development runs, so its
CPU figures read high. The three
selectors and clk_last are their extracted layouts (Magic's wiring capacitance, fingers merged);
every other block is its schematic, with junction areas and estimated wire loads. The lane points
are tt at 1.2 V and 27 °C, and tt, ss (1.14 V, wcs passives) and ff (1.26 V, bcs passives) each at
-40 and 125 °C. At each point the lane bench measures the blocks, runs the logic on the model for
the termination, DCC and tap codes, then runs the whole transistor lane on those codes from a 45%
bench clock, and compares the model's and the AMI model's eyes on the same codes. Each lane point
compares 128 bits of PRBS7 at 2 Gb/s, which proves no low error rate; the error rates are
estimates from the model.

### Specification rows

<!-- generated: rows -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; each row's source is in its last column.*

| row | limit | worst | where | status | source |
|---|---|---|---|---|---|
| PRBS7 bit errors at the receiver, whole lane on transistors, typical corner | at most 0 errors | 0 errors | tt | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| bits compared in the typical-corner transistor run | at least 127 bits | 128 bits | tt | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| PRBS7 bit errors, whole lane on transistors with extracted selectors, every corner at both temperature ends | at most 0 errors | 0 errors | tt temp=-40 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| bits compared in each transistor lane run | at least 127 bits | 128 bits | tt temp=-40 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| far-end eye height at trained taps, extracted transistors, slow corner at both temperature ends | at least 60 mVppd | 111.88 mVppd | ss temp=125 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| far-end eye width at trained taps, extracted transistors, slow corner at both temperature ends | at least 0.5 UI | 0.8906 UI | ss temp=-40 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| pad swing with taps off after calibration (600 mVppd ±8%), transistors | at least 552, at most 648 mVppd | 581.75 mVppd | ff temp=125 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| largest FFE boost, transition over steady-state level at the pad, transistors | at least 10 dB | 17.942 dB | ff temp=125 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| largest step between adjacent boost settings from 0 dB to 10 dB, transistors | at most 1 dB | 0.8278 dB | ss temp=-40 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| differential return loss after calibration, worst from 50 MHz to 1 GHz over taps off, the trained taps and the largest boost, transistors | at least 15 dB | 17.614 dB | ff temp=125 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| half-rate clock duty-cycle error after correction, from a 45% or 55% bench clock, clock-path bench with mismatch | at most 2 % of period | 0.9215 % of period | ss duty=0.45 sample 4 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic, with mismatch |
| eye height from the Python model against the transistor lane | at most 20 % | 3.182 % | tt temp=-40 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| eye height from the AMI model against the transistor lane | at most 20 % | 3.2353 % | tt temp=-40 | met | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| model: lowest eye height over a full temperature sweep with 5% supply steps, as a share of the trained eye | at least 80 % | 82.971 % | tt | met | model, parameters from transistor runs |
| model: bit errors in the long PRBS31 drift run | at most 0 errors | 0 errors | tt | met | model, parameters from transistor runs |
| model: bits in the long PRBS31 drift run | at least 1e+07 bits | 1.0001e+07 bits | tt | met | model, parameters from transistor runs |
| lane energy per bit on transistors, logic excluded | at most 27 pJ/bit | 21.205 pJ/bit | tt | met (stretch) | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| lane energy per bit on transistors at the default swing, logic excluded: the design's own goal | at most 20 pJ/bit | 21.205 pJ/bit | tt | not met (stretch) | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| selector delay predicted by tPD = τo·ln2 + τa·ln3 against the transistors | at most 10 % | 1.9026 % | ff temp=125 | met (stretch) | transistors, extracted sel_mcml and clk_last, other blocks schematic |
| self-checking logic bench with both loops closed around the model | at most 0 failures | 0 failures | tt | met | RTL in Icarus |
| outputs unknown after reset in Icarus | at most 0 outputs | 0 outputs | tt | met | RTL in Icarus |
| routed logic, stock OpenROAD flow | at most 0 violations | 0 violations | tt | met | routed logic, OpenROAD |
| worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.2154 ns | tt | met | routed logic, OpenROAD |
| worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.1989 ns | tt | met | routed logic, OpenROAD |
| worst setup slack at the fast corner with a 5% derate | at least 0 ns | 0.469 ns | tt | met | routed logic, OpenROAD |
| worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.0747 ns | tt | met | routed logic, OpenROAD |
| lowest swing setting (nominal 400 mVppd), taps off after calibration, transistors | at most 430 mVppd |  |  | not measured, pending |  |
| highest swing setting (nominal 750 mVppd), taps off after calibration, transistors | at least 700 mVppd |  |  | not measured, pending |  |
| worst error of any swing setting against its nominal, taps off after calibration, transistors | at most 8 % |  |  | not measured, pending |  |
| differential signal at the pads in electrical idle, transistors | at most 20 mVppd |  |  | not measured, pending |  |
| pad common-mode change between traffic and electrical idle, transistors | at most 30 mV |  |  | not measured, pending |  |
| electrical idle entry, from the driver's idle input to the pads within 10% of their idle level, transistors | at most 16 UI |  |  | not measured, pending |  |
| electrical idle exit, from the driver's idle input to the pads within 10% of their data levels, transistors | at most 16 UI |  |  | not measured, pending |  |
| lane supply current in power-down, transistors | at most 100 uA |  |  | not measured, pending |  |
| highest input common mode at which the comparator decides right at 1 mV, less the highest common mode of the termination and duty sense nodes, transistors, both supply ends | at least 100 mV | 126.98 mV | ff temp=-40 vdd=1.26 | met | transistors, schematic |
| drawn selector, extracted: clock crossing at its pins to output crossing, 1 GHz clock with the lane's edge, loaded by the main predriver | at most 80 ps | 66.218 ps | ss temp=125 | met | extracted sel_mcml |
| drawn clk_last, extracted: slowest 20-80% edge at the three selector clock pairs, driven by the clock chain before it, with the route to the selectors | at most 60 ps | 57.469 ps | ss temp=125 | met | extracted clk_last |
<!-- end generated -->

The pad swing is measured on the channel's 116 Ω DC load. Into a 100 Ω differential load with no
channel resistance the taps-off swing is lower and fails the 552 mVppd limit at most points.

A row marked pending stands in `signoff/pending` with its reason. The eight rows of the modes
bench (swing settings, electrical idle and power-down) are pending because that bench and those
modes are not built yet, so no release run was made of commit 43f7aeb. Every other row is met,
the drawn clk_last's edge row among them.

The locked limits have since gained two lane rows that no bench prints yet, the duty's wander
between loop updates in traffic and the comparator's margin at the bottom of the sense nodes' common
mode, and limits for a drawn driver, termination and pad, which are not drawn yet. The run of
43f7aeb had none of them, and all five stand in `signoff/pending`.

### Lane

<!-- generated: lane -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; transistors, extracted sel_mcml and clk_last, other blocks schematic.*

| figure | tt 27 °C | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared | 128 | 128 | 128 | 128 | 128 | 128 | 128 |
| far-end eye height (mVppd) | 118.3 | 118.9 | 115.3 | 113.4 | 111.9 | 119.3 | 116.3 |
| far-end eye width (UI) | 0.86 | 0.88 | 0.89 | 0.89 | 0.89 | 0.86 | 0.89 |
| model eye height (mVppd) | 115.0 | 115.1 | 115.1 | 111.1 | 110.6 | 117.3 | 119.3 |
| model eye error (%) | 2.8 | 3.2 | 0.2 | 2.1 | 1.1 | 1.6 | 2.6 |
| AMI eye height (mVppd) | 115.2 | 115.0 | 112.9 | 112.0 | 110.3 | 117.7 | 113.6 |
| AMI eye error (%) | 2.6 | 3.2 | 2.1 | 1.2 | 1.4 | 1.3 | 2.3 |
| model error rate, log10 (estimate) | -178 | -179 | -177 | -164 | -164 | -186 | -189 |
| energy (pJ/bit) | 21.2 | 21.2 | 21.3 | 19.1 | 19.3 | 23.3 | 23.7 |
| termination code | 30 | 29 | 34 | 49 | 55 | 9 | 13 |
| DCC code | 32 | 33 | 31 | 33 | 31 | 33 | 32 |
| taps pre, post (main) | 1, 20 (42) | 1, 20 (42) | 1, 20 (42) | 1, 20 (42) | 1, 20 (42) | 1, 20 (42) | 1, 20 (42) |
| duty at the selector pins from a 45% clock (%) | 49.84 | 49.99 | 49.93 | 50.21 | 50.11 | 49.83 | 49.90 |
| worst selector launch margin (ps) | 184.7 | 181.1 | 187.8 | 150.8 | 131.9 | 133.3 | 140.3 |
| aligner sampling margin (ps) | 460 | 461 | 451 | 399 | 395 | 466 | 473 |
| clock edge at the selector pins (ps) | 48.2 | 48.0 | 49.0 | 58.2 | 59.8 | 43.4 | 39.6 |
| main switch-gate edge (ps) | 114.8 | 114.4 | 121.0 | 118.4 | 124.5 | 109.4 | 118.4 |
| selector delay, extracted (ps) | 58.3 | 57.6 | 60.3 | 60.1 | 64.1 | 54.7 | 56.7 |
| return loss, worst of the three tap settings (dB) | 18.1 | 18.0 | 17.8 | 18.0 | 18.1 | 18.1 | 17.6 |
| return loss at taps off / trained / largest boost (dB) | 18.1 / 18.4 / 18.4 | 18.0 / 18.2 / 18.3 | 17.8 / 18.4 / 18.4 | 18.0 / 18.2 / 18.2 | 18.1 / 18.6 / 18.6 | 18.1 / 18.2 / 18.3 | 17.6 / 18.2 / 18.3 |
| pad capacitance a side, largest of the three (fF) | 800 | 804 | 819 | 807 | 796 | 804 | 835 |
| switch-gate high level vgh, mean in traffic (V) | 1.054 | 1.082 | 1.019 | 1.087 | 1.030 | 1.070 | 1.008 |
| main switches Vds - Vdsat, least in traffic, p / n (V) | 0.183 / 0.183 | 0.191 / 0.190 | 0.163 / 0.162 | 0.184 / 0.182 | 0.156 / 0.154 | 0.205 / 0.205 | 0.175 / 0.174 |
| driver DAC Vds - Vdsat, least in traffic (V) | 0.10 | 0.12 | 0.07 | 0.08 | 0.03 | 0.17 | 0.10 |
| clk_dcc tail Vds - Vdsat, 400 ps after each crossing / least (V) | 0.285 / 0.198 | 0.294 / 0.203 | 0.256 / 0.182 | 0.205 / 0.111 | 0.160 / 0.085 | 0.391 / 0.301 | 0.349 / 0.279 |
| clk_buf stage 1 tail Vds - Vdsat, 400 ps after each crossing / least (V) | 0.228 / 0.205 | 0.237 / 0.210 | 0.205 / 0.189 | 0.134 / 0.114 | 0.098 / 0.086 | 0.347 / 0.311 | 0.312 / 0.288 |
| clk_buf stage 2 tail Vds - Vdsat, 400 ps after each crossing / least (V) | 0.203 / 0.140 | 0.222 / 0.140 | 0.166 / 0.132 | 0.116 / 0.038 | 0.053 / 0.023 | 0.336 / 0.251 | 0.271 / 0.239 |
| clk_buf stage 3 tail Vds - Vdsat, 400 ps after each crossing / least (V) | 0.209 / 0.073 | 0.236 / 0.079 | 0.147 / 0.054 | 0.155 / -0.015 | 0.059 / -0.045 | 0.332 / 0.185 | 0.239 / 0.157 |
| predriver tail Vds - Vdsat (V) | 0.17 | 0.17 | 0.15 | 0.08 | 0.05 | 0.28 | 0.25 |
| predriver first-stage tail Vds - Vdsat (V) | 0.18 | 0.19 | 0.16 | 0.09 | 0.05 | 0.29 | 0.26 |
| data-family vbp (V) | 0.24 | 0.24 | 0.26 | 0.12 | 0.13 | 0.37 | 0.40 |
| pad mean over the compared bits (mV) | 2.4 | 2.6 | -0.2 | -0.4 | -0.6 | 2.8 | -1.1 |
| block part and training, CPU s | 127 | 142 | 133 | 142 | 130 | 131 | 132 |
| transistor lane, CPU s | 729 | 726 | 585 | 639 | 525 | 642 | 533 |
<!-- end generated -->

![Far-end eye at tt](img/eye_tt.png)

![Eye opening against sampling phase and the model's bathtub at tt](img/bathtub_tt.png)

The eye and the opening scan are drawn from a `make lane` run at tt on the extracted selectors and
clk_last (`make plots`). The bathtub below the scan is the model's estimate at the same point with
the same codes, with the receiver noise and random jitter named on the plot; it is not a count of
errors.

### Power by block

<!-- generated: power -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; transistors, extracted sel_mcml and clk_last, other blocks schematic, mean over the 128 compared bits.*

| block, mW | tt 27 °C | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| bias and replica biases | 0.43 | 0.42 | 0.43 | 0.37 | 0.38 | 0.48 | 0.49 |
| serializer (tree, aligner, converters) | 6.12 | 6.09 | 6.16 | 5.43 | 5.46 | 6.82 | 6.93 |
| clock path (clk_dcc, clk_buf, clk_sharp, clk_last) | 9.05 | 9.03 | 9.11 | 7.92 | 7.99 | 10.25 | 10.37 |
| three selectors | 3.75 | 3.74 | 3.78 | 3.34 | 3.39 | 4.17 | 4.21 |
| three predrivers | 7.57 | 7.56 | 7.57 | 6.79 | 6.85 | 8.38 | 8.36 |
| gate_ref (replica and amplifier) | 0.35 | 0.35 | 0.35 | 0.31 | 0.32 | 0.39 | 0.39 |
| driver (DAC bias and reference) | 1.31 | 1.31 | 1.32 | 1.22 | 1.21 | 1.40 | 1.43 |
| terminations (output current) | 13.20 | 13.17 | 13.34 | 12.29 | 12.36 | 13.96 | 14.53 |
| detector (idle) | 0.63 | 0.63 | 0.63 | 0.56 | 0.57 | 0.70 | 0.71 |
| pads | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| sum | 42.41 | 42.31 | 42.70 | 38.22 | 38.52 | 46.54 | 47.41 |
| energy from the supply current (pJ/bit) | 21.2 | 21.2 | 21.3 | 19.1 | 19.3 | 23.3 | 23.7 |
<!-- end generated -->

Each group of the lane's blocks is fed through its own 0 V source in the lane bench, and its power
is VDD times its mean current over the compared bits. The output current of the driver is drawn
from VDD through the terminations, so it appears in their line, while the driver's own line holds
its DAC reference and the enables. The logic's power is not included.

### Blocks

<!-- generated: blocks -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; transistors, extracted sel_mcml and clk_last, other blocks schematic.*

| figure | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| taps-off pad swing after calibration (mVppd) | 594.3 | 588.8 | 586.8 | 583.1 | 599.7 | 581.8 |
| I_T at taps off (mA) | 11.09 | 11.21 | 10.94 | 10.96 | 11.18 | 11.42 |
| I_T change at pre + post = 28 (%) | +0.53 | +0.58 | +0.53 | +0.61 | +0.51 | +0.50 |
| largest boost (dB) | 18.06 | 18.01 | 18.06 | 18.04 | 18.06 | 17.94 |
| largest boost step to 10 dB (dB) | 0.83 | 0.82 | 0.83 | 0.83 | 0.83 | 0.81 |
| return loss, worst 50 MHz to 1 GHz over the three tap settings (dB) | 18.0 | 17.8 | 18.0 | 18.1 | 18.1 | 17.6 |
| return loss at taps off / trained / largest boost (dB) | 18.0 / 18.2 / 18.3 | 17.8 / 18.4 / 18.4 | 18.0 / 18.2 / 18.2 | 18.1 / 18.6 / 18.6 | 18.1 / 18.2 / 18.3 | 17.6 / 18.2 / 18.3 |
| pad capacitance a side at 1 GHz, same settings (fF) | 804 / 791 / 789 | 819 / 778 / 774 | 807 / 793 / 790 | 796 / 760 / 755 | 804 / 792 / 790 | 835 / 790 / 785 |
| termination code (spare codes below, above) | 29 (29, 34) | 34 (34, 29) | 49 (49, 14) | 55 (55, 8) | 9 (9, 54) | 13 (13, 50) |
| selector delay, extracted (ps) | 57.6 | 60.3 | 60.1 | 64.1 | 54.7 | 56.7 |
| selector delay, schematic (ps) | 48.0 | 49.3 | 50.0 | 52.3 | 45.8 | 46.7 |
| selector delay, model on the extracted wiring (ps) | 57.1 | 61.0 | 60.3 | 64.7 | 53.8 | 57.8 |
| selector delay model error (%) | 0.9 | 1.3 | 0.3 | 1.0 | 1.6 | 1.9 |
| selector tail Vds - Vdsat (V) | 0.20 | 0.16 | 0.11 | 0.07 | 0.30 | 0.26 |
| selector off clock device, share of the tail (%) | 0.03 | 0.73 | 0.01 | 0.46 | 0.04 | 0.89 |
| duty at the selector pins at code 0 from 45% / 55% (%) | 44.3 / 55.4 | 44.0 / 55.8 | 43.8 / 55.8 | 43.4 / 56.3 | 44.7 / 55.2 | 44.5 / 55.4 |
| DCC gain at the selector pins (% of the period a code) | 0.178 | 0.196 | 0.195 | 0.218 | 0.162 | 0.176 |
| main switch-gate edge from a 40 ps input ramp (ps) | 114.8 | 116.7 | 120.5 | 121.9 | 108.7 | 109.7 |
| predriver tail Vds - Vdsat (V) | 0.27 | 0.20 | 0.19 | 0.13 | 0.35 | 0.26 |
| driver DAC Vds - Vdsat at taps off (V) | 0.211 | 0.141 | 0.172 | 0.102 | 0.252 | 0.177 |
| on main switch Vds - Vdsat at taps off (V) | 0.217 | 0.181 | 0.209 | 0.175 | 0.231 | 0.201 |
| gate_ref's vgh (V) | 1.082 | 1.019 | 1.087 | 1.030 | 1.070 | 1.008 |
| gate_ref replica switch / DAC Vds - Vdsat (V) | 0.163 / 0.207 | 0.102 / 0.133 | 0.152 / 0.180 | 0.082 / 0.100 | 0.188 / 0.238 | 0.133 / 0.169 |
| main switch-gate swing (mVppd) | 853 | 830 | 874 | 874 | 822 | 748 |
| channel DC load, measured (Ω) | 116 | 116 | 116 | 116 | 116 | 116 |
| CPU s | 240 | 181 | 259 | 210 | 231 | 207 |
<!-- end generated -->

The boost is measured by DC levels at the pad: with the predrivers' inputs held by selector-like
sources, an isolated bit (pre and post against the main tap's bit) over a long run of equal bits,
for post = 0 to 28 at pre = 0. The return loss is the pads' differential impedance against 100 Ω,
with the predrivers and gate_ref driving the switch gates, the termination at the calibrated code
and the channel removed, at taps off, the trained taps and the largest boost.

### Drawn blocks

| block | size | wiring (extracted) | configuration |
|---|---|---|---|
| sel_mcml | 24.3 × 25.4 µm | 90.1 fF | `signoff/sel_mcml.toml` |
| clk_last | 21.2 × 27.9 µm | 121 fF | `signoff/clk_last.toml` |

<!-- generated: drawn -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; extracted sel_mcml or clk_last, the rest of the clock path schematic.*

| figure | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| sel_mcml clock-to-output delay (ps) | 60.0 | 62.0 | 63.1 | 66.2 | 56.7 | 57.7 |
| sel_mcml bench's clock edge (ps) | 44.6 | 43.2 | 54.8 | 54.6 | 37.0 | 35.3 |
| clk_last edge at the selector pins (ps) | 46.6 | 44.9 | 57.2 | 57.5 | 39.8 | 36.9 |
| clk_last clock swing (mV) | 532 | 533 | 553 | 553 | 512 | 510 |
<!-- end generated -->

Both pass signoff's DRC (the kit's KLayout deck) with two rule sets left out: antenna rules are not
run, and density rules run only on cells marked `density = true`, which neither block is. Both match
their schematics in LVS. Each block's bench runs the clock path
from a 1 GHz bench clock into the three selectors, with the drawn block extracted and the rest
schematic. The layouts and their benches are described in the layout notes (`doc/layout.md`).

![sel_mcml layout](img/layout_sel_mcml.png) ![clk_last layout](img/layout_clk_last.png)

### Extraction

The table compares each lane point on the extracted selectors and clk_last (commit 9fdcde6) with the
schematic run of commit b9fb41e, where both blocks carried estimated wire loads (5 fF on the
selector's inner nodes, 7 fF on its outputs, 10 fF on clk_last's). The selector delay is the
clock-to-output delay of `benches/selector.py` (60 ps clock edge, main predriver load); its middle
figure is the schematic without any wire load, from the same run as the extracted one.

| point | eye height (mVppd) | eye width (UI) | launch margin (ps) | selector delay (ps) |
|---|---|---|---|---|
| tt 27 °C | 120.1 → 120.0 | 0.86 → 0.86 | 170.1 → 168.9 | 52.5, 49.3 → 59.4 |
| tt -40 °C | 121.9 → 124.1 | 0.91 → 0.91 | 165.8 → 164.5 | 52.2, 49.1 → 58.7 |
| tt 125 °C | 116.7 → 112.8 | 0.88 → 0.88 | 177.3 → 176.5 | 53.8, 50.4 → 61.3 |
| ss -40 °C | 120.4 → 120.4 | 0.89 → 0.89 | 116.8 → 115.2 | 54.8, 51.2 → 61.4 |
| ss 125 °C | 109.8 → 111.5 | 0.89 → 0.91 | 94.3 → 92.0 | 57.4, 53.5 → 65.2 |
| ff -40 °C | 120.0 → 119.9 | 0.88 → 0.86 | 124.1 → 122.8 | 49.6, 46.8 → 55.6 |
| ff 125 °C | 113.7 → 113.0 | 0.86 → 0.86 | 131.4 → 129.5 | 50.5, 47.6 → 57.6 |

The extracted wiring is three to four times the estimate. It adds 8.8 to 11.7 ps to the bare
schematic's selector delay, 6.0 to 7.8 ps more than the estimates did. The lane absorbs it: the eye
height moves by -3.9 to +2.2 mV and the eye width by at most 0.02 UI, and the worst launch margin
shrinks by 0.8 to 2.3 ps. At four of the seven points (tt and ff at both temperature ends) the logic
found codes one step away from the earlier run's on the model, so part of each change is the codes'.
The figures above compare two earlier runs of the lane; the Lane table holds the run of 43f7aeb on the same extraction.

### Drift

<!-- generated: drift -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; model, parameters from transistor runs.*

| figure | tt | ss | ff |
|---|---|---|---|
| trained eye, PRBS7 (mVppd) | 115.5 | 111.1 | 117.9 |
| lowest segment eye, PRBS31 (mVppd) | 95.8 | 92.3 | 99.3 |
| eye ratio (%) | 83.0 | 83.1 | 84.2 |
| lowest eye against the trained PRBS31 eye (%) | 96.2 | 93.7 | 98.4 |
| errors | 0 | 0 | 0 |
| bits | 10,001,280 | 10,001,280 | 10,001,280 |
| error rate estimate, log10, worst segment | -113.8 | -109.1 | -123.2 |
| noise (mV rms) and jitter (ps rms) assumed | 2.0, 2.0 | 2.0, 2.0 | 2.0, 2.0 |
| termination codes walked | 29 to 34 | 48 to 55 | 9 to 13 |
| DCC codes walked | 31 to 34 | 28 to 31 | 32 to 35 |
| CPU s | 370 | 436 | 412 |
<!-- end generated -->

The drift bench measures the blocks at both temperature ends and ±5% supply around each corner,
trains at the corner's own condition, then sends 10,001,280 bits of PRBS31 through the model while
the temperature sweeps from the corner's value to 125 °C, down to -40 °C and back, in 5% supply
steps, with the termination and DCC loops of the RTL tracking. The eye ratio takes the trained
PRBS7 eye as its reference, so most of what it loses comes from PRBS31's longer runs at the same
taps; the next line compares the lowest eye with the trained PRBS31 eye and shows the cost of the
sweep alone. The error rates are estimates with the noise and jitter named in the table and the
residual duty error in the waveform.

![Training](img/training.png)

### Clock bench

<!-- generated: clock -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; transistors, extracted sel_mcml and clk_last, other blocks schematic, with mismatch.*

| figure | tt 45% | tt 55% | ss 45% | ss 55% | ff 45% | ff 55% |
|---|---|---|---|---|---|---|
| duty error, worst sample (% of the period) | 0.73 | 0.56 | 0.92 | 0.58 | 0.78 | 0.58 |
| trackers' codes, share of full scale (%) | 14 to 31 | -30 to -18 | 13 to 32 | -30 to -14 | 13 to 32 | -34 to -21 |
| converged | 3 of 5 | 1 of 5 | 0 of 5 | 1 of 5 | 2 of 5 | 2 of 5 |
| CPU s a run | 278 to 292 | 268 to 284 | 223 to 245 | 208 to 236 | 223 to 246 | 229 to 258 |
<!-- end generated -->

The clock bench closes the DCC loop on transistors: the bench clock through clk_dcc, clk_buf,
clk_sharp and clk_last into the three selectors' clock pairs, dcc_sense, det_mux and the
StrongARM, with the logic's sequencer, detector timing and DCC loop from `rtl/` in ngspice's
d_cosim on Icarus. The logic starts from reset, acquires tracker A in 8 decisions and tracker B by
a 5-bit search around A's code, then takes 4 tracking updates at one decision every 16 ns, 17
decisions in 312 ns, with 5 mismatch samples at each corner and bench duty. The duty error is the
duty of ckp - ckn at the selector pins over the last four decisions against 50%. A run that
reports no convergence had a tracker still stepping after its four updates.

### Detector

<!-- generated: detector -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; transistors, schematic.*

| point | common-mode margin (mV) | right decisions at 1 mV, lowest / highest common mode tried (V) | sense nodes' highest common mode (V) | first-stage gain at latch release | clock to decision (ps) | input noise, estimate (uV rms) | CPU s |
|---|---|---|---|---|---|---|---|
| tt -40 °C 1.14 V | 139.9 | 0.60 / 1.10 | 0.960 | 3.80 | 1646 | 43 | 43 |
| tt -40 °C 1.26 V | 128.5 | 0.60 / 1.20 | 1.071 | 3.63 | 1347 | 43 | 45 |
| tt 125 °C 1.14 V | 144.4 | 0.60 / 1.10 | 0.956 | 2.35 | 2124 | 70 | 37 |
| tt 125 °C 1.26 V | 131.2 | 0.60 / 1.20 | 1.069 | 2.35 | 1811 | 70 | 43 |
| ss -40 °C 1.14 V | 141.0 | 0.65 / 1.10 | 0.959 | 4.58 | 2031 | 41 | 55 |
| ss -40 °C 1.26 V | 129.9 | 0.65 / 1.20 | 1.070 | 4.33 | 1626 | 42 | 64 |
| ss 125 °C 1.14 V | 145.6 | 0.60 / 1.10 | 0.954 | 2.72 | 2544 | 67 | 51 |
| ss 125 °C 1.26 V | 133.0 | 0.60 / 1.20 | 1.067 | 2.68 | 2127 | 67 | 55 |
| ff -40 °C 1.14 V | 138.9 | 0.60 / 1.10 | 0.961 | 3.33 | 1360 | 44 | 62 |
| ff -40 °C 1.26 V | 127.0 | 0.60 / 1.20 | 1.073 | 3.26 | 1134 | 44 | 63 |
| ff 125 °C 1.14 V | 142.7 | 0.60 / 1.10 | 0.957 | 2.15 | 1805 | 73 | 48 |
| ff 125 °C 1.26 V | 129.0 | 0.60 / 1.20 | 1.071 | 2.16 | 1566 | 72 | 54 |
<!-- end generated -->

The detector bench (`python3 benches/detector.py`) drives det_mux's termination inputs through
400 Ω and 100 fF, and steps the common mode from 0.6 V to 40 to 60 mV below VDD. At each level the
StrongARM is clocked at 125 MHz and after a 12 ns idle with +1, +1, -1 and -1 mV, and its q is read
4 ns after the clock rises, where the logic reads it. The highest common mode tried is the top of
that sweep, so the margin is a lower bound. The sense nodes' highest common mode is the larger of
term_sense's (replica codes 0, 64 and 127, both swap states, the 400 Ω precision resistor) and
dcc_sense's on the selector clock, which the clock path makes from a 50% bench clock at DCC code 0
with the selectors and the aligner's clock pins as its load. The gain at release is the change of the first stage's
output difference between the +1 and -1 mV decisions at the sense nodes' highest common mode,
read when the higher latch output reaches VDD/4. The noise is an estimate from a `.noise` run of
the first stage at its integrating operating point, weighted by the release delay; noise after
release and flicker below 1 kHz are left out.

Development decks in `benches/dev/`, schematic, one run a point; mismatch with the kit's mismatch
models and fixed seeds (`benches/dev/mismatch.py`, the offset read 0.2 V below VDD).

| figure | tt 27 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|
| comparator offset sigma (mV) | 1.39 (20 samples) | 0.75 (5 samples) | 0.98 (5 samples) | 1.29 (5 samples) | 1.36 (5 samples) |
| largest offset (mV) | 2.80 | 2.17 | 2.24 | 2.48 | 2.73 |
| dcc_sense reading at the sampling phase, 50% duty (mV) | 1.41 | 1.57 | 1.34 | 1.09 | 1.27 |
| dcc_sense residue 17.45 ns after a 50 mV step (mV) | 7.05 | 9.29 | 9.29 | 5.21 | 4.63 |
| det_mux swap injection, common mode / differential (mV) | 0.11 / 0.04 | 0.46 / 0.002 | 0.51 / 0.003 | 0.21 / 0.03 | 0.17 / 0.03 |
| replica code matching 400 Ω (spare below, above) | 62 (62, 65) | 80 (80, 47) | 86 (86, 41) | 41 (41, 86) | 45 (45, 82) |
| comparator input step a replica code (mV) | 1.03 | 0.82 | 0.87 | 1.28 | 1.23 |

The offset rows come from the released latch; the dcc_sense, det_mux and term_sense rows were
made with the earlier comparator and clock path and were not run again at these points.

### Logic

The logic bench (cocotb on Icarus, `python3 benches/logic.py`) closes both loops around the loop
plants and runs 19 cases: nominal, the corner extremes, ±7.5 mV of comparator offset, a precision
resistor that no code matches (termination exhausted, nothing else lost), a loop that never
converges (time-out and status), the tap rule (28 accepted, 29 refused, sticky error), PRBS7 and
PRBS31 checkers counting injected errors exactly, gearbox order and tap training through the
register port. The reset test looks for an unknown bit on any of the 86 output bits. Both results
are rows of the specification table.

### Logic flow

<!-- generated: flow -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; routed logic, OpenROAD.*

| figure | value |
|---|---|
| routing violations | 0 |
| slow corner, worst setup slack (ns) | 0.215 |
| slow corner, worst hold slack (ns) | 0.199 |
| fast corner, worst setup slack (ns) | 0.469 |
| fast corner, worst hold slack (ns) | 0.075 |
| standard cells | 3563 |
| core area (µm²) | 127,915 |
| utilisation (%) | 41.4 |
| CPU s | 885 |
<!-- end generated -->

The logic goes through the kit's stock OpenROAD flow (`make flow`, `flow/config.mk`) on the
ihp-sg13g2 platform, synthesised from the same SystemVerilog through Yosys's slang frontend, with
the slow and fast Liberty both repaired and each timed alone afterwards with a 5% derate. The
clocks, the port budgets that the analog side gives the codes, the gearbox outputs and the
comparator, and the flow's settings are in the flow note (`doc/flow.md`).

![Routed kld_top](img/flow_kld_top.png)

### IBIS and AMI views

`make ibis` writes the lane's IBIS file, its AMI parameter file and the AMI library (built with g++
from `ami/kld_tx.cpp`) into one folder, `build/ibis/kirlinedriver/`, which a channel simulator loads
as it is; `ibis/` holds the two text files of such a run. The IBIS file declares version 5.1, the
version of the `AMI_Version` keyword its parameter file uses. Its tables come from transistor runs
of the driver, terminations and pads at typical (tt, 1.2 V, 27 °C), minimum (ss, 1.14 V, 125 °C) and
maximum (ff, 1.26 V, -40 °C), with the taps off and the termination at its nearest-50 Ω code: the
V-I tables, the waveforms into 50 Ω to GND and to VDD, C_comp and the pad pair as a differential
pin. The AMI model takes pre and post as inputs and returns main = 63 - pre - post, refuses every
pair the logic refuses (pre above 15, post above 31, pre + post above 28), and applies the FFE
exactly as the driver's DACs set it. Its swing parameter is information only: the taps-off swing on
the channel's 116 Ω DC load measured at each corner (595.0, 584.4 and 599.7 mVppd) by the
`make ibis` run that wrote the committed files, on the working tree after commit 57c0765
(`doc/ibis.md`), because the driver has no swing setting yet. The lane bench runs the library
through pyibis-ami on the model's channel at each point's codes and transistor pad swing, and the
AMI row of the specification table compares its eye with the transistor eye. A test copies the
committed files into a folder, builds the library beside them, loads the IBIS file through
pyibis-ami and runs the library it names. The IBIS note (`doc/ibis.md`) and the AMI note
(`doc/ami.md`) give the tables' making and the model's limits.

| figure (`make ibis` of commit 01386e4) | typ | min | max |
|---|---|---|---|
| termination code | 30 | 54 | 9 |
| C_comp, mean of high and low (fF) | 789.1 | 777.3 | 804.4 |
| 20-80% rise / fall into 50 Ω to VDD (ps) | 70.3 / 70.2 | 78.1 / 76.9 | 67.2 / 67.6 |
| swing into 50 Ω to VDD (mV) | 279 | 274 | 281 |

The file has been read by pyibis-ami's parser and the project's own reader, not by a board
simulator, and no IBIS syntax checker is installed.

### CPU

<!-- generated: cpu -->
*Generated by `make datasheet` from the clean-clone `.ci/run` of commit 43f7aeb; the benches' own cpu_s.*

| bench | runs | CPU s |
|---|---|---|
| lane blocks | 6 | 1,327 |
| lane clock | 30 | 7,428 |
| lane detector | 12 | 620 |
| lane drift | 3 | 1,217 |
| lane flow | 1 | 885 |
| lane lane | 7 | 5,316 |
| lane logic | 1 | 11 |
| sel_mcml delay | 6 | 677 |
| clk_last edge | 6 | 699 |
| all benches |  | 18,181 |
<!-- end generated -->

### Channel

![Channel loss](img/channel_loss.png)

The board channel is the project's own model of a 100 Ω differential line with skin-effect and
dielectric loss (`model/channel.py`); no standard is claimed.

## Design budgets

Each design budget is stated once here. The specification's rows are in the tables above. A
status that gives a lane, clock or detector figure is from the clean-clone run of commit 43f7aeb
(the generated tables). The output stage's statuses (I_T, the selector's off clock device, the
gate_ref and driver margins, the pad and the termination codes) are from the clean-clone run of
01386e4, because those blocks have not changed since. A line may name a development deck instead.

| budget | value | status |
|---|---|---|
| I_T | 11.2 mA within 3% at every point, within 1% between taps off and pre + post = 28 | met: 10.94 to 11.42 mA (-2.3 to +2.0%), +0.50 to +0.61% |
| selector launch margin | positive at every point, 120 ps or more since clk_sharp | met: 131.9 ps at ss 125 °C, the least (Lane table) |
| selector delay | about 55 ps at tt, ≤ 80 ps on the extracted block | met: 58.3 ps at tt and 64.1 ps at ss 125 °C extracted (lane's selector bench); the drawn block's bench in the Drawn blocks table |
| selector off clock device | ≤ 2% of the tail | met: 0.89% at ff 125 °C |
| CML tail headroom | ≥ 0.05 V of Vds - Vdsat outside the clock crossings | met for clk_dcc and clk_buf 400 ps after each crossing, 0.053 V at least (clk_buf stage 2 at ss 125 °C); at the crossings clk_buf stage 3 reaches -0.045 V there; not met for clk_sharp's converter tails, -0.064 to -0.165 V (Lane table) |
| clock edge at the selector pins | ≤ 60 ps at every point (the drawn clk_last's row) | met: 36.9 to 57.5 ps in clk_last's edge bench, 39.6 to 59.8 ps in the lane (Lane table) |
| main switch-gate edge | printed at every point; the far-end eye at ss, not a fixed edge, sets the predriver current | 109.4 to 124.5 ps in the lane (Lane table) |
| far-end eye at ss | within 5% of 112.8 mVppd (125 °C) and 123.4 mVppd (-40 °C), the eyes before the output stage's rework | met at 125 °C, 111.9 mVppd; not met at -40 °C, 113.4 mVppd against 117.2 |
| predrivers | ≤ 10 mW at tt for all three | met: 7.57 mW |
| gate_ref margins | replica switch and DAC Vds - Vdsat ≥ 0.05 V at every point | met: switch 0.082 V and DAC 0.100 V at ss 125 °C, the least |
| driver margins in traffic | on switch and DAC Vds - Vdsat ≥ 0.05 V at the lowest pad level | met: on switch 0.153 V in traffic and DAC 0.103 V at the static low pad at ss 125 °C; the DAC dips to 0.021 V at the switch crossings there |
| pad on the schematic | return loss ≥ 17 dB and ≤ 850 fF a side at every point and tap setting | met at the lane points: 17.6 dB and 835 fF at ff 125 °C with taps off; not met at the crossing ff 125 °C, 1.14 V, bcs in a development run: 17.1 dB and 874 fF (`benches/dev/gate_ref.py`) |
| clock swing at the selectors | ≥ 0.46 V, high at VDD | met: see the Drawn blocks table (clk_last's edge bench) |
| DCC range | ±16% of the period at clk_dcc's output | met: ±16.0% at ff -40 °C, the least (`benches/dev/clk_dcc_range.sp`) |
| DCC step | ≤ 0.2% of the period | met at clk_dcc's output, at most 1.95 ps, and not at the selector pins, 2.6 to 3.9 ps (`benches/dev/clk_dcc_range.sp`) |
| clk_dcc output time constant | ≤ 400 ps | met: 130 to 184 ps (`benches/dev/clock_chain.sp`) |
| termination spare codes | ≥ 8 at each end of the driver's range | met: 9 below at ff -40 °C, 8 above at ss 125 °C |
| comparator offset | sigma ≤ 2.5 mV | met: 1.39 mV at tt (20 samples) and at most 1.36 mV at the other corners (5 samples each) with the released latch (Detector table, development decks) |
| dcc_sense settling | within one DAC step in 16 ns | not met for large steps: 4.6 to 9.3 mV left of 50 mV (Detector table, development decks) |
| det_mux charge injection | ≤ 0.5 mV on the RC nodes | not met: a swap moves them 0.51 mV in common mode at ss 125 °C and a select change 5 to 7 mV (`benches/dev/det_mux.sp`) |
| lane point CPU | transistor run ≤ 450 CPU s at tt and ≤ 900 at ss -40 °C; block part and training ≤ 150 more | not met at tt: 729 CPU s, and 639 at ss -40 °C; block parts 127 to 142 CPU s (Lane table), on a host shared with development runs |
| clock bench CPU | ≤ 160 CPU s a run | not met: 208 to 292 CPU s on a shared host, 285 CPU s for a development run at tt (Clock bench table, clock bench note) |

The budgets not met or open stand in `signoff/pending` with their figures.

## Selector sizing

The selector's sizes come from the delay model tPD = τo·ln2 + τa·ln3 of "Simple and Accurate Model
for the Propagation Delay in MCML Gates" (Sections 3.3 and 3.4, Appendix B), with τo and τa
averaged over both logic states and branches from ngspice operating points. The data and clock
devices are as narrow as the tail's headroom at ss and 125 °C allows, because their junction and
overlap charge make most of Co and Ca. At tt, τo is 36.7 ps (Co about 99 fF on gdp of 2.69 mS) and
τa is 20.2 ps, and the model predicts 53.1 ps against 52.5 ps from the transistors. The sizing,
the breakdown of Co and Ca and the three corrections made to the model are in
`doc/selector_delay.md`.

## Crossed corners

Outside CI the lane, the blocks bench and the development decks of the other blocks ran once at
three crossings that the specification's ranges allow: ff at 125 °C and 1.14 V, ss at 125 °C with
bcs passives, and ff at -40 °C with wcs passives. The lane carried PRBS7 with no error at all three
(eye 110 to 124 mVppd), and every block row held. One block missed: at ff, 125 °C and 1.14 V the
comparator's common-mode range ends at 0.95 V, with the termination sense nodes at 0.94 V. The runs
and their figures are in `doc/crossed_corners.md`.

## Not run

- Extraction of any block other than the selectors and clk_last; the others are schematics with
  estimated wire loads. The drawn blocks' wire resistance (signoff extracts capacitance only).
- A lane run on the bare schematic of the selectors and clk_last; the extraction table compares
  with the earlier run whose schematics carried estimated wiring.
- The IBIS file in a board simulator and the AMI library in a channel simulator; both were read and
  run through pyibis-ami only.
- The flow's own LVS of the routed logic (`make lvs` fails as installed).
- Antenna and density rules on the drawn blocks; signoff's DRC leaves antennas out and runs density
  rules only on cells marked `density = true`.
- The pad wire's 0.5 Ω in any signoff run (signoff's schematic reader refuses the kit's
  `Rparasitic`); `benches/dev/pad_wire.sp` shows it adds 1% to a termination leg.
- A boost sweep with DAC mismatch samples.
