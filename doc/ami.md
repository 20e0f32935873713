# Transmitter AMI model

## Design

The IBIS-AMI model `kld_tx` describes the transmitter's three-tap FFE as the driver's DACs set it. It is a C++ shared library (`ami/kld_tx.cpp`, built by `make ami` into `build/ami/kld_tx.so` with g++ -O2 -fPIC -shared) with the standard `AMI_Init`, `AMI_GetWave` and `AMI_Close` functions, and its parameter file `ami/kld_tx.ami`. The analog behaviour of the buffer (V-I tables, edges, pad capacitance) belongs to the IBIS model, and the AMI model adds only the equalisation and the swing setting.

The driver's differential current for bit n is I_T/64 × (m·b[n] − pre·b[n+1] − post·b[n−1]) with b = ±1. The main code is 63 − pre − post, and one fixed unit is always on, so m = 64 − pre − post units drive the main cursor. The model applies exactly these taps, one UI apart:

| tap | weight | acts on |
|---|---|---|
| pre-cursor | −pre/64 | the following bit |
| main | (64 − pre − post)/64 | the bit itself |
| post-cursor | −post/64 | the previous bit |

Every tap is scaled by swing/600. The pre-cursor tap is applied to the stimulus first, so the main cursor leaves the model one UI after the stimulus (a latency of one UI).

## Parameters

The reserved parameters are `AMI_Version` 7.0, `Init_Returns_Impulse` True and `GetWave_Exists` True. The model-specific parameters are all of Usage In:

| parameter | type | range | default | meaning |
|---|---|---|---|---|
| `pre` | Integer | 0 to 15 | 0 | pre-cursor code |
| `main` | Integer | 35 to 63 | 63 | main code, must equal 63 − pre − post |
| `post` | Integer | 0 to 31 | 0 | post-cursor code |
| `swing` | Float | 400 to 800 | 600 | taps-off differential pad swing, mVppd |

The sum pre + post must not exceed 28. The main code must equal 63 − pre − post, because the three DACs share one constant total current. A value outside its range, a main code that breaks this rule, pre + post over 28, a missing, repeated or unknown parameter, or a parameter string that cannot be read makes `AMI_Init` return 0 with a message that names the parameter and its allowed range. `AMI_Init` also fails when the bit time is not a whole number of sample intervals (within 1 ppm).

## Functions

`AMI_Init` convolves row 0 of the impulse matrix (the victim's impulse response) with the three taps and writes the result in place. The output keeps the row size, so the taps' last two UI past the end of the row are lost. The aggressor rows are passed through unchanged, because the FFE acts on the victim's own data only.

`AMI_GetWave` applies the same filter in time to the stimulus. It keeps the last two UI of stimulus between calls, so the result does not depend on the block size. The history starts at zero, as does the convolution in `AMI_Init`. The model does not return clock times.

`AMI_Close` frees the model. `AMI_Init` hands back its memory handle even when it fails, because the message lives there, and `AMI_Close` must be called in both cases.

## Analog channel impulse response

The impulse response given to `AMI_Init` is the analog channel with the IBIS buffer at its nominal taps-off pad swing of 600 mVppd. The stimulus takes the IBIS-AMI values ±0.5 V, and a stimulus step of 1 V stands for a step of 2·I in the driver's differential current, where I is the tail current that gives 600 mVppd at the pads with the taps off. The row is in V/s, the far-end differential response to that step differenced once per sample and divided by the sample interval.

`model/ami.py` forms it from a lane model (`model.lane.LaneModel`). The taps-off pad swing of the lane is 2·I_T times the pad's DC impedance, which is the termination leg in parallel with the line and half of the receiver load (`pad_swing`). For the default lane parameters this is 2 × 11.2 mA × (50 Ω ∥ 58 Ω) = 601.48 mVppd. The lane model's step response to 1 A is scaled by 2 · I_T · 600 mVppd / pad swing (`impulse_response`). At the lane's own pad swing the AMI output therefore reproduces the lane model's far-end waveform.

## AMI eye

`model.ami.eye(lane, pre=, main=, post=, swing=)` runs `AMI_Init` through pyibis-ami (`AMIModel`, `AMIModelInitializer`) with the parameter values as given, so that a setting the library refuses raises `AmiError` with the library's message. The swing defaults to the lane's own taps-off pad swing; the lane bench passes the pad swing that its blocks part measured on transistors at the same point, and prints the AMI eye and its error against the transistor eye (`ami_eye_error_pct`). The Init output is convolved with the stimulus of the lane model's pattern (the same PRBS7 bits, the last bit held as in the lane model) at 32 samples per UI, and the eye is measured by `model.measure.eye` after the same 40 settle bits, one UI later to allow for the latency. It returns the height (V), width (UI), errors and bits, as `LaneModel.eye` does, and the swing used.

The stimulus has equal UIs, so a duty error in the lane parameters is not in the AMI eye. With a duty error of 1% of the clock period the AMI eye reads 2.4% above the lane model's at taps (0, 20). The receiver noise, the random jitter and the error-rate estimate of the lane model are not part of the AMI model either.

## Results

These figures are from the default lane parameters (`LaneParams()`) at the lane's own pad swing of 601.48 mVppd, with 254 bits compared and no errors in either eye.

| taps (pre, post) | main | AMI eye height (mV) | lane model eye height (mV) | difference | eye width (UI), both |
|---|---|---|---|---|---|
| (0, 20) | 43 | 130.230 | 130.239 | −0.007% | 0.906 |
| (1, 19) | 43 | 128.896 | 128.904 | −0.006% | 0.922 |

The small difference comes from the first bits, where the AMI filter starts from a zero history while the lane model gives the first bit its own value as its missing neighbour. At the nominal 600 mVppd the AMI eye is 0.25% lower, in proportion to the swing. One AMI eye takes 0.02 to 0.04 CPU s once the lane model is built, and importing `model.ami` adds about 0.1 CPU s to a process that has already imported `model.lane`.

The model has been run through pyibis-ami 10.0.0 only. It has not been run in a channel simulator.

## Tests

`tests/test_ami.py` builds the library with `make ami` into a temporary folder and fails if make or g++ is missing or the build warns. It checks the Init output on a known asymmetric pulse against a direct convolution with the taps written out and against `model.ffe.equalise`, the aggressor rows, GetWave against Init with blocks of one and seven UI, every refused setting and malformed parameter string with its message, a missing or garbled library and parameter file, the pad swing and the settled far-end level of the impulse response, and the AMI eye against `LaneModel.eye` at taps (0, 20) within 1% and its scaling with the swing. The file takes about 5 CPU s, of which the build is 2.5 s.
