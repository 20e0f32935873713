# IBIS view

The IBIS file `kirlinedriver.ibs` describes one lane's pad pair as the board sees it: the
current-steering driver with its taps off (pre 0, post 0, main 63, every main enable high), the two
termination legs at their calibrated code and the two ESD pads. Every table comes from ngspice runs
of the transistor netlists of `driver`, `term` and `pad_esd`, joined as in `tx_lane`. The switch
gates are driven by the lane's own predrivers (units 4 for the main pair, 1 and 2 for pre and
post), biased by `bias` and `replica_bias`, so no ideal source stands between blocks.

`make ibis` runs the generator `tools/ibis.py` and writes the IBIS file, the AMI parameter file
`kld_tx.ami` and the AMI library `kld_tx.so` into one folder, `build/ibis/kirlinedriver/` unless
`IBIS_DIR` names another, which a channel simulator loads as it is. The committed folder `ibis/`
holds only the two text files of such a run, written by `python3 tools/ibis.py --out ibis`,
because a built library is never committed. The AMI model is described in `doc/ami.md`.

The file declares IBIS 5.1, the version of the `AMI_Version` keyword in its parameter file, and
uses no keyword newer than 5.1. Both files are read without errors or warnings by pyibis-ami's
parsers. No IBIS syntax checker (ibischk) is installed, so none was run.

## Contents

| keyword | content |
|---|---|
| `[Component] kirlinedriver` | pins `padp` and `padn` on model `kld_tx`, `vdd` (POWER) and `vss` (GND) |
| `[Diff Pin]` | `padp` with `padn`, vdiff 0.1 V, tdelay 0 |
| `[Package]` | R, L and C zero, because the package belongs to the host ASIC |
| `[Model] kld_tx` | Output, non-inverting, C_comp, timing load 50 Ω to VDD (Vmeas 1.060 V) |
| `[Pulldown]`, `[Pullup]`, `[GND Clamp]`, `[POWER Clamp]` | 96 points each, -1.28 to 2.52 V in 40 mV steps |
| `[Ramp]` | 20-80% slopes into 50 Ω, rising to GND and falling to VDD |
| `[Rising Waveform]`, `[Falling Waveform]` | 50 Ω to GND and 50 Ω to VDD, 1 ns from the bench edge in 5 ps steps |
| `[Algorithmic Model]` | `Executable Linux_gcc_64 kld_tx.so kld_tx.ami`, the AMI library and its parameter file in the same folder |

The typ, min and max columns are the corners below. C_comp is the exception, because IBIS puts the
smallest and largest of the three values in its min and max columns.

| column | process | VDD | temperature | passives |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 °C | typ |
| min | ss | 1.14 V | 125 °C | wcs |
| max | ff | 1.26 V | -40 °C | bcs |

## Termination code

At each corner a DC run of the termination over all 64 codes (the blocks bench's leg sweep, 0.3 V
below VDD) picks the code whose leg is nearest 50 Ω, and every other run uses it. The lane's logic
settles on 30 at tt, 55 at ss and 125 °C and 9 at ff and -40 °C in the lane bench (datasheet,
Lane table, run of 01386e4), against 30, 54 and 9 here, because the logic matches a replica
against the 400 Ω precision resistor rather than the leg itself.

| column | code | leg |
|---|---|---|
| typ | 30 | 49.99 Ω |
| min | 54 | 50.04 Ω |
| max | 9 | 49.99 Ω |

## Taps-off swing

A DC run of the same stage on the channel's DC load at each corner's code (the blocks bench's
drive deck) gives the taps-off differential pad swing. That load is the channel's 8 Ω a conductor
and the 100 Ω receiver, 116 Ω in all. Into a 100 Ω differential load with no channel resistance
the taps-off swing is lower and fails the 552 mVppd limit at most points. The file's notes and the
`swing` row of `kld_tx.ami` carry the swing on the 116 Ω load, so the AMI parameter file states
only what the IP has.

| column | swing |
|---|---|
| typ | 595.0 mVppd |
| min | 584.4 mVppd |
| max | 599.7 mVppd |

## V-I tables

`padp` is swept by a bench source while `padn` stays on its own termination. Zero-volt probes in
series with the driver, termination and pad pins give each block's current separately, positive
into the pin. Three sweeps are run: the pad low (the main predriver input low, so `padp`'s switch
carries the whole taps-off tail) and the pad high, both against ground, and the pad high against
VDD. The tables are formed so that each state's sum is exactly the current that its sweep found.

| table | content |
|---|---|
| `[Pulldown]` | termination leg plus driver with the switch on, less the driver with the switch off |
| `[Pullup]` | termination leg, against VDD |
| `[GND Clamp]` | ESD diodes plus driver with the switch off, pad at or below VDD/2 |
| `[POWER Clamp]` | ESD diodes plus driver with the switch off, pad above VDD/2, against VDD |

The off switch is not negligible. Its gate sits 0.4 V below VDD, so with the pad low it conducts
from the shared tail into the pad, and the GND clamp carries -6.7 mA at 0.16 V and -23 mA at
-0.08 V at tt. Between VDD/2 and 0.3 V above VDD it leaks 15 to 57 µA into the pin at tt and up to
130 µA at ss, which the POWER clamp carries.

## C_comp

C_comp is the imaginary part of the pad's admittance at 1 GHz, read in the same deck through the
three probes, with `padp` held at its design levels on the 50 Ω fixture to VDD (VDD when high,
VDD - 0.28 V when low). The file carries the mean of the two states. With the switch on, the tail
node's junctions are seen through it, so the low state reads about 500 fF more, most of it the
drain junctions of the DAC units, which are four times wider since the output stage's rework. At 0.64 V, the
pad's open-load low level, the low state read 1.56 pF at tt before the output stage's rework,
which no single C_comp describes; that point was not run again. The figures in this note are from
the `make ibis` run that wrote the committed files (`make ibis IBIS_DIR=build/dev/models/kirlinedriver`
on the working tree after commit 57c0765), whose tables equal those of commit 01386e4.

| column | high | low | C_comp |
|---|---|---|---|
| typ | 529.0 fF | 1049.2 fF | 789.1 fF |
| min (ss) | 535.8 fF | 1018.8 fF | 777.3 fF |
| max (ff) | 533.2 fF | 1075.7 fF | 804.4 fF |

## Waveforms

Each fixture run has both pads on their own 50 Ω fixture. The main predriver input comes from a
selector-like bench source, 400 Ω a side with a 40 ps ramp between VDD and VDD - 0.4 V, as in the
blocks bench's predriver run. `padp` rises at the first edge and falls 1 ns later. The pre and
post predrivers hold a static bit, because their DACs carry no current with the taps off. Time
zero of each table is the start of the bench edge, so the tables include the predriver's delay.

| column | fixture | swing | rise 20-80% | fall 20-80% | low level | pulldown at the low level |
|---|---|---|---|---|---|---|
| typ | 50 Ω to VDD | 279 mV | 70.3 ps | 70.2 ps | 0.920 V | 5.54 mA |
| min | 50 Ω to VDD | 274 mV | 78.1 ps | 76.9 ps | 0.864 V | 5.44 mA |
| max | 50 Ω to VDD | 281 mV | 67.2 ps | 67.6 ps | 0.978 V | 5.58 mA |
| typ | 50 Ω to GND | 255 mV | 110.7 ps | 106.7 ps | 0.342 V | -6.89 mA |
| min | 50 Ω to GND | 249 mV | 119.4 ps | 120.1 ps | 0.315 V | -6.42 mA |
| max | 50 Ω to GND | 257 mV | 108.3 ps | 106.5 ps | 0.371 V | -7.46 mA |

On the GND fixture both pads sit below 0.6 V, the tail current source loses headroom and the tail
delivers less than its 11.2 mA, so the swing is smaller and the edges slower.

The generator checks each waveform's settled level against the V-I tables: the tables' current
there must equal the fixture's current. On the VDD fixture they agree within 55 µA (limit 0.3 mA).
On the GND fixture they differ by 0.12 to 0.18 mA (limit 2 mA), because with both pads low the off
switch conducts into the shared tail more than in the sweeps, where `padn` sits near 0.64 V on
its own termination. An IBIS model treats the two pins as independent, so it cannot carry that
coupling.

## Not included

- The FFE taps. Pre and post are off, and their switch pairs load the pads only as capacitance.
  The `[Algorithmic Model]` section names the AMI library and its parameter file, which carry the
  taps.
- The package, the board and the channel.
- Any coupling between `padp` and `padn` beyond what `[Diff Pin]` states.
- Other temperatures or crossed corners, extracted wiring of the driver and termination, and the
  pad wire's series resistance.

The files were checked only with pyibis-ami's parsers and the project's own readers. They have not
been run in a board or channel simulator.

## Cost and test

`make ibis` ran in 69.6 CPU seconds for the three corners, 20 to 28 s a corner, including the DC
runs for the swing. `tests/test_ibis.py` reads the committed file back through pyibis-ami, checks its
pins, pair, corners, table ranges, fixtures and ramps, reruns at tt the termination sweep and the
V-I and C_comp deck on every tenth table voltage, and compares them with the typ column (2% and
0.1 mA, 1% for C_comp). It copies the committed `.ibs` and `.ami` into a folder, builds the library
beside them, loads the `.ibs` with `pyibisami.ibis.file.IBISModel` and runs the library it names
with the `.ami`'s parameters on an impulse (`doc/ami.md`, Tests). It checks that the two versions
agree and that a garbled folder fails. It takes about 12 CPU seconds.
