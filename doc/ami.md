# Transmitter AMI model

## Design

The IBIS-AMI model `kld_tx` describes the transmitter's three-tap FFE as the driver's DACs set it. It is a C++ shared library (`ami/kld_tx.cpp`) with the standard `AMI_Init`, `AMI_GetWave` and `AMI_Close` functions, and a parameter file `kld_tx.ami` that `tools/ibis.py` writes beside the IBIS file. The analog behaviour of the buffer (V-I tables, edges, pad capacitance and the taps-off swing) belongs to the IBIS model, and the AMI model adds only the equalisation.

The driver's differential current for bit n is I_T/64 × (m·b[n] − pre·b[n+1] − post·b[n−1]) with b = ±1. The main code is 63 − pre − post, and one fixed unit is always on, so m = 64 − pre − post units drive the main cursor. The model applies exactly these taps, one UI apart:

| tap | weight | acts on |
|---|---|---|
| pre-cursor | −pre/64 | the following bit |
| main | (64 − pre − post)/64 | the bit itself |
| post-cursor | −post/64 | the previous bit |

The weights' magnitudes sum to one, because the DACs share one constant total current. With the taps off the model passes the impulse response at unit gain, and the swing comes from the IBIS tables that the simulator used to form that impulse response. Scaling the taps by the swing as well would count it twice. The pre-cursor tap is applied to the stimulus first, so the main cursor leaves the model one UI after the stimulus (a latency of one UI).

## The folder

`make ibis` writes one folder, `build/ibis/kirlinedriver/` unless `IBIS_DIR` names another, which a channel simulator loads as it is:

| file | content |
|---|---|
| `kirlinedriver.ibs` | the IBIS model (`doc/ibis.md`), whose `[Algorithmic Model]` names the two files below |
| `kld_tx.ami` | the AMI parameter file |
| `kld_tx.so` | the library, built from `ami/kld_tx.cpp` with g++ -std=c++17 -O2 -fPIC -shared for Linux_gcc_64 |

The committed folder `ibis/` holds only the two text files of such a run (`python3 tools/ibis.py --out ibis`), because a built library is never committed. `make ibis` refuses `IBIS_DIR=ibis` for that reason. `make ami` builds the same library into `build/ami/` for the lane bench.

## Versions

The IBIS file declares `[IBIS Ver] 5.1` and the parameter file `AMI_Version "5.1"`. Every keyword used was defined by IBIS 5.1 or earlier, and 5.1 is the first version that defines `AMI_Version`, which its BIRD 126 makes required from 5.1 on and not allowed in a 5.0 parameter file.

| keyword | file | first IBIS version |
|---|---|---|
| `[Algorithmic Model]`, `Executable` (`Linux_gcc_64`) | .ibs | 5.0 |
| `Init_Returns_Impulse`, `GetWave_Exists`, `Ignore_Bits` | .ami, reserved | 5.0 |
| `AMI_Version` | .ami, reserved | 5.1 |
| Usage `In`, `Out`, `Info`; Format `Value`, `Range`, `Corner`; `Default` | .ami | 5.0 |
| `[Diff Pin]`, `[Ramp]`, waveform tables with `V_fixture_min` and `V_fixture_max` | .ibs | before 5.0 |

`Use_Init_Output` and `Max_Init_Aggressors` are not used. The model passes the aggressor rows through and returns an impulse response that the simulator may use in either flow.

## Parameters

| parameter | usage | type | format | default | meaning |
|---|---|---|---|---|---|
| `pre` | In | Integer | Range 0 to 15 | 0 | pre-cursor code |
| `post` | In | Integer | Range 0 to 28 | 0 | post-cursor code |
| `main` | Out | Integer | Range 35 to 63 | | main code, 63 − pre − post, returned by `AMI_Init` |
| `swing` | Info | Float | Corner typ, slow, fast | | measured taps-off differential pad swing, mVppd |

The reserved parameters are `AMI_Version` "5.1", `Init_Returns_Impulse` True, `GetWave_Exists` True and `Ignore_Bits` 2, the two UI of history that `AMI_GetWave` starts from zero.

Because main is an output, a simulator's sweep of post alone is a valid sweep. `AMI_Init` returns `(kld_tx (main N))` in its output parameters, and `AMI_GetWave` returns the same string.

The model refuses exactly the settings the tap registers refuse (`rtl/kld_regs.sv`): pre above 15, post above 31, or pre + post above 28. The file's post range stops at 28, the largest post that the sum rule lets through. A refused setting, a main or swing in the input string, a missing, repeated or unknown parameter, or a parameter string that cannot be read makes `AMI_Init` return 0 with a message that names the parameter and its allowed range. `AMI_Init` also fails when the bit time is not a whole number of sample intervals (within 1 ppm).

The swing row describes only what the IP has. Until the swing settings exist, it holds the taps-off pad swing on the channel's 116 Ω DC load (8 Ω a conductor and the 100 Ω receiver) that the generator's own DC runs (`blocks.drive` at the termination code nearest 50 Ω) measured at the IBIS corners. Into a 100 Ω differential load with no channel resistance the taps-off swing is lower and fails the 552 mVppd limit at most points. The row is of Usage Info, so a simulator never sends it to the library. The values and the run that made them are given in `doc/ibis.md` (Taps-off swing), and the .ibs file's notes carry the same line.

## Functions

`AMI_Init` convolves row 0 of the impulse matrix (the victim's impulse response) with the three taps and writes the result in place. The output keeps the row size, so the taps' last two UI past the end of the row are lost. The aggressor rows are passed through unchanged, because the FFE acts on the victim's own data only.

`AMI_GetWave` applies the same filter in time to the stimulus. It keeps the last two UI of stimulus between calls, so the result does not depend on the block size. The history starts at zero, as does the convolution in `AMI_Init`. The model does not return clock times.

`AMI_Close` frees the model. `AMI_Init` hands back its memory handle even when it fails, because the message lives there, and `AMI_Close` must be called in both cases.

## Analog channel impulse response

`model/ami.py` stands in for the simulator's analog part when the model is run on the lane model's channel. `impulse_response(lane, n_ui, swing)` takes the stimulus values ±0.5 V and a stimulus step of 1 V as a step of 2·I in the driver's differential current, where I is the tail current that gives `swing` mVppd at the pads with the taps off on this lane's terminations and channel. The row is in V/s, the far-end differential response to that step differenced once per sample and divided by the sample interval.

The taps-off pad swing of the lane model is 2·I_T times the pad's DC impedance, which is the termination leg in parallel with the line and half of the receiver load (`pad_swing`). For the default lane parameters this is 2 × 11.2 mA × (50 Ω ∥ 58 Ω) = 601.48 mVppd.

## AMI eye

`model.ami.eye(lane, pre=, post=, swing=)` runs `AMI_Init` through pyibis-ami (`AMIModel`, `AMIModelInitializer`) with pre and post as given, so that a setting the library refuses raises `AmiError` with the library's message, and returns the main code the library set. The swing defaults to the lane's own taps-off pad swing. The lane bench passes the pad swing that its blocks part measured on transistors at the same point, checks the returned main code against the logic's, and prints the AMI eye and its error against the transistor eye (`ami_eye_error_pct`). The Init output is convolved with the stimulus of the lane model's pattern (the same PRBS7 bits, the last bit held as in the lane model) at 32 samples per UI, and the eye is measured by `model.measure.eye` after the same 40 settle bits, one UI later to allow for the latency. It returns the height (V), width (UI), errors and bits, as `LaneModel.eye` does, with the swing and the main code.

The stimulus has equal UIs, so a duty error in the lane parameters is not in the AMI eye. With a duty error of 1% of the clock period the AMI eye reads 2.4% above the lane model's at taps (0, 20). The receiver noise, the random jitter and the error-rate estimate of the lane model are not part of the AMI model either.

## Results

These figures are from the default lane parameters (`LaneParams()`) at the lane's own pad swing of 601.48 mVppd, with 254 bits compared and no errors in either eye (a development run of `model.ami.eye` against `LaneModel.eye`).

| taps (pre, post) | main from the model | AMI eye height (mV) | lane model eye height (mV) | difference | eye width (UI), both |
|---|---|---|---|---|---|
| (0, 20) | 43 | 130.230 | 130.239 | −0.007% | 0.906 |
| (1, 19) | 43 | 128.896 | 128.904 | −0.006% | 0.922 |

The small difference comes from the first bits, where the AMI filter starts from a zero history while the lane model gives the first bit its own value as its missing neighbour. At 600 mVppd the AMI eye is 0.25% lower, in proportion to the swing. One AMI eye takes 0.03 to 0.04 CPU s once the lane model is built.

The model has been run through pyibis-ami 10.0.0 only. It has not been run in a channel simulator, and no IBIS or AMI syntax checker (ibischk) was run, because none is installed. pyibis-ami's parsers read both files without errors or warnings.

## Tests

`tests/test_ami.py` builds the library with `make ami` into a temporary folder and fails if make or g++ is missing or the build warns. It checks the Init output on a known asymmetric pulse against a direct convolution with the taps written out and against `model.ffe.equalise`, unit gain with the taps off, the aggressor rows, GetWave against Init with blocks of one and seven UI, a sweep of post alone at three pre codes with the main code the library returns, the same sweep through the parameter file's configurator, every (pre, post) pair of the register ranges against the register file's rule, every refused setting and malformed parameter string with its message, a missing or garbled library and parameter file, the measured swing row, the pad swing and the settled far-end level of the impulse response, and the AMI eye against `LaneModel.eye` at taps (0, 20) within 1% and its scaling with the swing.

`tests/test_ibis.py` copies the committed `.ibs` and `.ami` into a temporary folder, builds the library beside them as `make ibis` does, loads the `.ibs` with `pyibisami.ibis.file.IBISModel`, and runs the library it names (`dll_path`) with the parameters of the `.ami` it names (`ami_path`) on an impulse. With the taps off the impulse comes back one UI late at unit gain and `(kld_tx (main 63))`, and with post 12 set alone the taps are 52/64 and −12/64 and main is 51. It also checks that the two versions agree, that the swing row matches the run in the `.ibs` notes, and that a garbled version, library name, usage or swing format fails.
