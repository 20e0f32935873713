# kirlinedriver

kirlinedriver is a 2 Gb/s NRZ current-mode (CML) transmitter lane for the host ASIC of a fibre-optic
line card, in IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd, cap_cmim) at 1.2 V ±5% from -40 to
125 °C junction. It serialises eight 250 Mb/s bits through a static CMOS latch-mux tree and three
half-rate MCML selectors into a current-steering driver with a three-tap FFE at constant total
current, and drives a 100 Ω differential board channel through trimmed rppd terminations and ESD
pads.

```
 word[15:0] @125 MHz ─► logic (kld_top) ─► gearbox 16:8 ─► d[7:0] @250 Mb/s
        ▲ decision          │ tap enables, term, rterm, dcc, det_sel, det_swap, cmp_clk
        │                   ▼
        │   d[7:0] ─► latch_mux2 ×4 (CK250) ─► latch_mux2 ×2 (CK500) ─► even, odd @1 Gb/s
        │                                                                 │
        │   CK1G ─► clk_dcc ─► clk_buf ─► clk_last ─┬─► clk_cmos ─► tap_align ─► cmos2cml ×6
        │           (DCC DAC)    │                  │                               │
        │                        │                  └─────► sel_mcml ×3 ◄───────────┘
        │                        │                               │
        │           dcc_sense ◄──┘(selector clock)         predriver ×3 (1, 4, 2 units)
        │               │                                        │
        └─ strongarm ◄─ det_mux ◄─ term_sense ◄─ RPREC     driver (64 units, 3 tap DACs)
                                                                 │
             IREF ─► bias (vbn)                     term (6-bit trim) ─► pad_esd ─► channel ─► receiver
             replica_bias ×3 (vbp: data, clock, predriver)
```

## Results

The table holds every row of the specification, from the signoff runs of `.ci/run`. The three
selectors and clk_last are simulated as their extracted layouts and every other block as its
schematic (junction areas and estimated wire loads); the drift rows come from the model, the logic
rows from the RTL, and the flow rows from the routed logic. The datasheet (`doc/datasheet.md`)
gives each row's source, the figures at every point, power by block, the design budgets and what
was not run; the rows and budgets still open are in `signoff/pending`.

<!-- generated: readme -->
<!-- end generated -->

![far-end eye at tt](doc/img/eye_tt.png)

A short transistor run proves no low error rate: each lane point compares 128 bits, and ngspice's
devices are silent in transient. The error rates that the model gives are estimates that assume
2 mV rms of receiver noise and 2 ps rms of random jitter.

CPU_PARAGRAPH

## Set-up and use

The project needs the tested sign-off command `signoff`, which is installed on the design machines
(`/usr/local/bin/signoff`), and the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and Python 3.11.
The Python packages it imports are listed in `requirements.txt` and are installed by the Makefile.

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, then runs the transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make test` | installs the Python packages, runs the pytest suite, then `signoff run` on every configuration in `signoff/`; fails on SIGNOFF FAIL or ERROR |
| `make layout`, `make extract` | draws the selector and clk_last with KLayout into `build/layout/`, then extracts them with `signoff extract` and merges their fingers into `build/extracted/` (`make lane` and `make test` do both first) |
| `make layout-plots` | redraws the two layout pictures in `doc/img/` |
| `make ami` | builds the transmitter's AMI library `build/ami/kld_tx.so` with g++ (`make lane` and `make test` do it first) |
| `make ibis` | runs the output stage at tt, ss and ff and writes the IBIS file `ibis/kirlinedriver.ibs` (`IBIS_OUT=` writes elsewhere) |
| `make flow`, `make flow-plot` | runs the logic through the stock OpenROAD flow and times it at the slow and fast corners; draws `doc/img/flow_kld_top.png` from the last run |
| `make plots` | redraws the channel-loss and training plots, and the eye and bathtub plots from the last `make lane` |
| `make datasheet` | fills the generated tables of `doc/datasheet.md` and of this file from the signoff runs in `build/signoff` (`DATASHEET_OUT=` writes copies elsewhere, `DATASHEET_RUN=` names the run) |

`.ci/run` installs make and g++ from Debian's packages if they are missing, prints
`signoff/pending` and runs `make test`. That runs pytest, then signs off three configurations, then
writes the IBIS file and the datasheet's tables again from the fresh runs into `build/`, which
leaves the committed copies alone. The configurations are
`lane.toml` (kind models, every specification row of the lane), and `sel_mcml.toml` and
`clk_last.toml` (kind analog, the drawn blocks with their DRC, LVS and one bench each). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in
`signoff/pending`, so the design is not signed off.

Development runs outside signoff take one corner and one folder:
`python3 benches/lane.py lane --corner tt --out build/lane/tt` (or `blocks`), and
`python3 benches/drift.py --corner tt --out build/drift/tt`; `--temp`, `--vdd` and `--passives`
move a lane or blocks run off the corner, for the crossed corners. With `--standins none` (or a
comma-separated list of blocks to keep as transistors) the lane's blocks are replaced by the
behavioural stand-ins in `benches/dev/standins.sp`, with fixed codes; they are used by that
development option only, never by a signoff bench. `python3 benches/spice.py DECK --corner tt
--out DIR` runs one of the development decks in `benches/dev/`.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a leaf block, with the sizing reasons beside the devices; `serializer.sp`, `clock_path.sp` and `tx_lane.sp` are the parent netlists |
| `layout/` | one KLayout script a drawn block (`sel_mcml.py`, `clk_last.py`), which places the kit's PCells and draws the block's wiring |
| `rtl/` | the logic in SystemVerilog (`kld_top` and its modules) |
| `flow/` | the logic's OpenROAD flow: configuration, SDC with the port budgets, and its small Tcl hooks |
| `ami/` | the transmitter's AMI library source and its `.ami` parameter file |
| `ibis/` | the lane's IBIS file, written by `make ibis` (`benches/ibis.py`) |
| `benches/` | `lane.py` (the lane and blocks benches), `blocks.py` and `selector.py` (block decks), `drawn.py` (the drawn blocks' benches), `merge_fingers.py`, `drift.py`, `logic.py` with `logic/` (cocotb), `train.py` (the logic's codes on the model), `flow.py` (the flow bench), `ibis.py` (the IBIS generator), `datasheet.py` (the generated tables), `spice.py` (ngspice runs), plots; `dev/` holds a development deck for each block |
| `model/` | the board channel, the FFE codes, the bit-by-bit lane model and its training, the loop plants, the MCML delay model, the AMI model's wrapper and the waveform measurements |
| `signoff/` | `lane.toml`, `sel_mcml.toml` and `clk_last.toml`, the locked limits files and the project's `pending` list |
| `tests/` | pytest tests of the model, the measurements, the block figures and the logic's synthesis; `faults/` holds the planted bugs |
| `doc/` | the datasheet, the design review table, the logic manual, the layout, flow, IBIS and AMI notes, notes on the selector delay, the drift bench and the lane's time step, design failure notes and plots |

## Benches

| bench | points | what it runs |
|---|---|---|
| `lane` | tt, and tt, ss, ff at -40 and 125 °C | the block part, the logic on the model for the codes, the whole transistor lane with PRBS7 from a 45% bench clock, and the model's and the AMI model's eyes on the same codes |
| `blocks` | tt, ss, ff at -40 and 125 °C | the block part with the boost sweep and the return loss |
| `drift` | tt, ss, ff | the blocks at both temperature ends and ±5% supply, training, then 10⁷ bits of PRBS31 on the model over a temperature and supply sweep with the loops of the RTL tracking |
| `clock` | tt, ss, ff, 5 mismatch samples, 45% and 55% bench clocks | the DCC loop on transistors (clk_dcc to clk_last, dcc_sense, det_mux, strongarm) with the logic in ngspice's d_cosim on Icarus |
| `logic` | none | the cocotb bench of the RTL with both loops closed around the loop plants, and the reset test |
| `flow` | none | the logic through the stock OpenROAD flow, then OpenSTA at the slow and at the fast corner alone, each with a 5% derate |
| `delay` (`sel_mcml.toml`) | tt, ss, ff at -40 and 125 °C | the extracted selector's clock-to-output delay, clocked through the schematic clock path and loaded by the main predriver |
| `edge` (`clk_last.toml`) | tt, ss, ff at -40 and 125 °C | the slowest 20-80% clock edge at the selector pins from the extracted clk_last, driven by clk_buf, with the route and three selectors |

The lane's clocks and data enter through real source impedances: the 1 GHz clock at CML levels
through 50 Ω a side with 100 ps edges, CK500, CK250 and the eight data bits through kit standard-cell
buffers, the register bits through 1 kΩ, the 100 µA reference through 1 MΩ and the 400 Ω precision
resistor from the board supply. The bench receiver is connected just after the operating point, so
that the channel starts with no DC current, as in continuous balanced traffic.

| figure | meaning |
|---|---|
| `errors`, `bits` | bit errors and bits compared at the eye centre of the far end |
| `eye_height_mvppd`, `eye_width_ui` | inner opening of the labelled far-end eye, and the share of the UI where it is open |
| `model_eye_error_pct` | the model's eye height on the same codes against the transistor eye |
| `ami_eye_error_pct` | the AMI model's eye height (pyibis-ami, the model's channel, the transistors' pad swing) against the transistor eye |
| `power_*_mw` | mean power of each group of blocks over the compared bits, from a 0 V source in its supply |
| `energy_pj_per_bit` | mean current of the lane's VDD over the compared bits, times VDD, over 2 Gb/s (bench cells and the reference excluded) |
| `selector_duty_pct`, `duty_error_residual_pct` | duty of the selector clock over the compared bits, and its distance from 50% |
| `window_margin_ps` | worst selector launch margin over the six inputs, min(D, 500 ps - D) less half the data edge |
| `aligner_sample_margin_ps` | least time between a ck1 sampling edge and a transition of the even or odd stream |
| `clock_edge_ps`, `switch_edge_ps` | slowest 20-80% edge of the clock at the selector pins and of the main switch gates |
| `*_vds_margin_v`, `*_triode_margin_v` | least Vds - Vdsat of the named tails and least Vsg - \|Vtp\| - Vsd of the named loads |
| `swing_mvppd`, `tail_total_ma` | taps-off pad swing on the channel's DC load at the calibrated code, and I_T |
| `boost_max_db`, `boost_step_db` | largest boost, and largest step between adjacent settings up to 10 dB, by DC levels at the pad |
| `return_loss_db` | worst differential return loss from 50 MHz to 1 GHz at the calibrated codes, a positive number |
| `sel_delay_error_pct` | the MCML delay model's selector delay against the transistors |
| `drc_violations`, `slow_setup_slack_ns` and the other slacks | the flow bench's routing violations and worst slacks at each corner |
| `block_cpu_s`, `lane_cpu_s`, `cpu_s` | CPU time of the block part with the training, of the transistor lane, and of the whole bench with its ngspice and Icarus runs |
