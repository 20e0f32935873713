import ctypes
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from model import ami, ffe
from model.lane import LaneModel, LaneParams
from model.training import register_port

UI = 500e-12
SAMPLES = 8
DT = UI / SAMPLES


def make(*arguments):
    # a parent make's flags would bring its jobserver warnings along
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-s", "-C", str(ami.ROOT), *arguments], capture_output=True, text=True,
                          env=environment)


def build_library(folder):
    for tool in ("make", "g++"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing, so the AMI library cannot be built")
    return make("ami", f"AMI_DIR={folder}")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ami")
    run = build_library(folder)
    assert run.returncode == 0, run.stderr
    assert "warning" not in run.stderr, run.stderr
    return folder / "kld_tx.so"


@pytest.fixture(scope="module")
def lane():
    return LaneModel(LaneParams())


def known_pulse(n_ui=12):
    """An asymmetric pulse (V/s) with a one-UI rise and a decaying tail."""
    k = np.arange(n_ui * SAMPLES)
    rise = np.clip(k / SAMPLES, 0, 1)
    tail = np.exp(-np.clip(k - 2 * SAMPLES, 0, None) / (1.5 * SAMPLES))
    return 1e9 * (rise * tail - np.clip((k - SAMPLES) / SAMPLES, 0, 1) * 0.3 * tail)


def run_init(library, row, pre, post, aggressors=0, interval=DT):
    return ami.initialise(row, interval, UI, pre, post, aggressors=aggressors, library=library)


def raw_init(library, text):
    """AMI_Init with a parameter string as given: (status, message, output parameters)."""
    dll = ctypes.CDLL(str(library))
    dll.AMI_Init.restype = ctypes.c_long
    row = (ctypes.c_double * (4 * SAMPLES))(1.0)
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    status = dll.AMI_Init(row, ctypes.c_long(len(row)), ctypes.c_long(0), ctypes.c_double(DT),
                          ctypes.c_double(UI), text, ctypes.byref(out), ctypes.byref(handle), ctypes.byref(msg))
    message, parameters = msg.value.decode(), out.value.decode()
    dll.AMI_Close(handle)
    return status, message, parameters


# Init against the driver's taps

def test_init_applies_the_driver_taps(library):
    pulse = known_pulse()
    _, out, main = run_init(library, pulse, pre=3, post=20)
    assert main == 40

    # main code 40 and the fixed unit make 41 units on the main tap
    taps = np.zeros(2 * SAMPLES + 1)
    taps[[0, SAMPLES, 2 * SAMPLES]] = [-3 / 64, 41 / 64, -20 / 64]
    expected = np.convolve(pulse, taps)[:pulse.size]
    scale = np.abs(expected).max()
    assert np.abs(out - expected).max() < 1e-12 * scale

    swapped = taps[::-1].copy()
    swapped[SAMPLES] = 41 / 64
    assert np.abs(out - np.convolve(pulse, swapped)[:pulse.size]).max() > 0.05 * scale
    assert np.abs(out - 2 * expected).max() > 0.5 * scale

    # once a UI at the peak phase, one UI late, it is the model's own FFE
    phase = int(np.argmax(pulse)) % SAMPLES
    cursors = pulse[phase::SAMPLES]
    equalised = ffe.equalise(cursors, (-3 / 64, 41 / 64, -20 / 64))
    assert np.allclose(out[phase + SAMPLES::SAMPLES], equalised[:-1], rtol=0, atol=1e-12 * scale)


def test_taps_off_passes_the_pulse_one_ui_late(library):
    # the IBIS tables carry the swing, so the taps-off model has unit gain
    pulse = known_pulse()
    _, out, main = run_init(library, pulse, pre=0, post=0)
    assert main == 63
    assert np.array_equal(out[:SAMPLES], np.zeros(SAMPLES))
    assert np.abs(out[SAMPLES:] - pulse[:-SAMPLES]).max() < 1e-12 * pulse.max()


def test_aggressor_rows_pass_unchanged(library):
    victim, aggressor = known_pulse(), 0.1 * known_pulse()[::-1].copy()
    _, out, _ = run_init(library, np.concatenate([victim, aggressor]), pre=2, post=16, aggressors=1)
    assert np.array_equal(out[victim.size:], aggressor)
    assert not np.allclose(out[:victim.size], victim)


# main from pre and post

@pytest.mark.parametrize("pre", [0, 3, 15])
def test_sweep_of_post_alone(library, pre):
    impulse = np.zeros(4 * SAMPLES)
    impulse[0] = 1 / DT
    for post in range(ffe.SUM_MAX + 1):
        if pre + post > ffe.SUM_MAX:
            with pytest.raises(ami.AmiError, match=re.escape(f"pre + post = {pre + post} is over 28")):
                run_init(library, impulse, pre, post)
            continue
        _, out, main = run_init(library, impulse, pre, post)
        assert main == ffe.UNITS - 1 - pre - post
        cursors = out[::SAMPLES] * DT
        assert cursors[:3] == pytest.approx([-pre / 64, (main + 1) / 64, -post / 64], abs=1e-15)


def test_sweep_through_the_parameter_file(library):
    # as a channel simulator would: only post changes, pre and main are left to the file and the model
    configurator = ami.definitions()
    impulse = np.zeros(4 * SAMPLES)
    impulse[0] = 1 / DT
    mains = []
    for post in (0, 7, 28):
        configurator.set_param_val(["Model_Specific", "post"], post)
        values = configurator.input_ami_params
        assert sorted(values) == ["post", "pre", "root_name"]
        _, _, main = run_init(library, impulse, values["pre"], values["post"])
        mains.append(main)
    configurator.set_param_val(["Model_Specific", "post"], 0)
    assert mains == [63, 56, 35]


# GetWave against Init

# GetWave against Init

def bit_stream(count=40, seed=3):
    bits = np.random.default_rng(seed).integers(0, 2, count)
    return np.repeat(bits - 0.5, SAMPLES)


@pytest.mark.parametrize("bits_per_call", [1, 7])
def test_getwave_matches_init(library, bits_per_call):
    stimulus = bit_stream()

    impulse = np.zeros(4 * SAMPLES)
    impulse[0] = 1 / DT
    _, response, _ = run_init(library, impulse, pre=5, post=20)
    model, _, _ = run_init(library, impulse, pre=5, post=20)
    wave, _, _ = model.getWave(stimulus, bits_per_call=bits_per_call)
    expected = np.convolve(stimulus, response * DT)[:stimulus.size]
    assert np.abs(wave - expected).max() < 1e-12

    # through a channel, GetWave then channel equals the Init output on the stimulus; the zeros
    # keep the taps' last two UI inside the row, which Init cannot lengthen
    pulse = np.concatenate([known_pulse(), np.zeros(2 * SAMPLES)])
    model, out, _ = run_init(library, pulse, pre=5, post=20)
    wave, _, _ = model.getWave(stimulus, bits_per_call=bits_per_call)
    through = np.convolve(wave, pulse * DT)[:stimulus.size]
    assert np.abs(through - np.convolve(stimulus, out * DT)[:stimulus.size]).max() < 1e-9 * np.abs(through).max()
    assert ami.main_code(model.ami_params_out) == 38


# refused settings

@pytest.mark.parametrize("setting, message", [
    ((16, 0), "pre = 16 is outside its range 0..15"),
    ((-1, 1), "pre = -1 is outside its range 0..15"),
    ((0, 32), "post = 32 is outside its range 0..31"),
    ((1, -1), "post = -1 is outside its range 0..31"),
    ((15, 14), "pre + post = 29 is over 28, which the tap registers refuse"),
    ((0, 29), "pre + post = 29 is over 28"),
    ((0, 31), "pre + post = 31 is over 28"),
    (("x", 0), 'pre = "x" is not an integer code (0..15)'),
    ((0, 2.5), "post = 2.5 is not an integer code (0..31)"),
    ((0, True), "post = True is not an integer code (0..31)"),
])
def test_refused_setting(library, setting, message):
    pre, post = setting
    with pytest.raises(ami.AmiError, match="^kld_tx: " + re.escape(message)):
        run_init(library, known_pulse(), pre, post)


def test_refused_exactly_where_the_registers_refuse(library):
    # every write the register file takes: pre up to 15, post up to 31, their sum up to 28
    impulse = np.zeros(4 * SAMPLES)
    impulse[0] = 1 / DT
    for pre in range(16):
        for post in range(32):
            accepted = register_port(pre, post)
            try:
                run_init(library, impulse, pre, post)
                assert accepted, (pre, post)
            except ami.AmiError:
                assert not accepted, (pre, post)


def test_ui_must_be_whole_samples(library):
    with pytest.raises(ami.AmiError, match=re.escape("bit_time / sample_interval = 8.5 is not a whole number")):
        run_init(library, known_pulse(), 0, 0, interval=UI / 8.5)


@pytest.mark.parametrize("text, message", [
    (b"(kld_tx (pre 0))", "post is missing (0..31)"),
    (b"(kld_tx (post 0))", "pre is missing (0..15)"),
    (b"(kld_tx (pre 0)(main 63)(post 0))", "main is not an input: the model sets it to 63 - pre - post"),
    (b"(kld_tx (pre 0)(post 0)(swing 600))", "swing is not an input: the IBIS model carries the measured swing"),
    (b"(kld_tx (pre 0)(post 0)(gain 2))", "unknown parameter 'gain'"),
    (b"(kld_tx (pre 0)(pre 0)(post 0))", "pre is given twice"),
    (b"(kld_tx (pre 0 1)(post 0))", "pre must hold exactly one value (0..15)"),
    (b"(kld_tx (pre (code 1))(post 0))", "pre must hold exactly one value (0..15)"),
    (b"(kld_tx (pre 0)(post 0)", "expected '(' or ')' at the end of the parameter string"),
    (b"(kld_tx (pre 0)(post 0)) x", "unexpected text after the closing ')'"),
    (b"(kld_tx (pre \"0)(post 0))", "the parameter string has an unterminated quote at character 13"),
    (b"", "the parameter string must open with '('"),
    (None, "no parameter string was given"),
])
def test_malformed_parameter_string(library, text, message):
    status, reply, _ = raw_init(library, text)
    assert status == 0
    assert reply.startswith("kld_tx: " + message), reply


def test_accepted_string_reports_the_taps_and_main(library):
    status, reply, parameters = raw_init(library, b"(kld_tx (pre 1) (post 19))")
    assert status == 1
    assert "main 43, taps -0.015625 0.6875 -0.296875" in reply
    assert parameters == "(kld_tx (main 43))"
    assert ami.main_code(parameters) == 43


@pytest.mark.parametrize("text", ["(kld_tx)", "(kld_tx (main x))", "(kld_tx (main 43) (post 1))", ""])
def test_main_code_fails_on_garbled_output(text):
    with pytest.raises(ami.AmiError, match="no main code"):
        ami.main_code(text)


# library and parameter file

def test_missing_library_says_how_to_build_it(tmp_path):
    with pytest.raises(ami.AmiError, match=re.escape("run `make ami`")):
        ami.load(tmp_path / "kld_tx.so")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "kld_tx.so"
    path.write_text("not a shared object\n")
    with pytest.raises(ami.AmiError, match="not a loadable AMI library"):
        ami.load(path)


def test_parameter_file_holds_the_settings():
    definitions = ami.definitions()
    assert definitions.root_name == "kld_tx"
    reserved = definitions.info_ami_params
    assert reserved["AMI_Version"].pvalue == "5.1"
    params = definitions.model_specific_dict
    ranges = {name: (params[name].pmin, params[name].pmax) for name in ("pre", "post", "main")}
    assert ranges == {"pre": (0, 15), "post": (0, 28), "main": (35, 63)}
    assert {name: param.pusage for name, param in params.items()} == {"pre": "In", "post": "In", "main": "Out",
                                                                      "swing": "Info"}
    assert definitions.input_ami_params == {"root_name": "kld_tx", "pre": 0, "post": 0}


def test_swing_is_the_measured_one():
    # taps-off pad swing at typ, min and max, inside the 600 mVppd +-8% of the pad swing row
    swing = ami.swings()
    assert sorted(swing) == ["max", "min", "typ"]
    assert all(552 <= value <= 648 for value in swing.values())
    assert len(set(swing.values())) == 3
    # Info, so a simulator never sends it to the library
    assert "swing" not in ami.definitions().input_ami_params


@pytest.mark.parametrize("change, message", [
    (("(GetWave_Exists", "(GetWave_Missing"), "GetWave_Exists"),
    (("(swing (Usage Info)", "(gain (Usage Info)"), "model parameters"),
    (("(main (Usage Out)", "(main (Usage In)"), "model parameters"),
    (("(swing (Usage Info)", "(swing (Usage In)"), "model parameters"),
    (("(Usage Info) (Type Boolean) (Format Value True)", "(Usage Info) (Type Boolean) (Format Value False)"),
     "must be True"),
    (("\n)\n", "\n"), "Expected"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    text = ami.AMI_FILE.read_text()
    assert change[0] in text
    path = tmp_path / "kld_tx.ami"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(ami.AmiError, match=message):
        ami.definitions(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="no AMI parameter file"):
        ami.definitions(tmp_path / "nothing.ami")


# normalisation and the eye on the lane model

def test_pad_swing_of_the_default_lane():
    # 11.2 mA into 50 ohm in parallel with 8 + 50 ohm, both ways
    assert ami.pad_swing(LaneParams()) == pytest.approx(2 * 11.2e-3 * 50 * 58 / 108, rel=1e-9)


def test_impulse_response_settles_at_the_far_end_level(lane):
    # at DC the far end sees 50/58 of the pad swing, per volt of stimulus
    response = ami.impulse_response(lane, 8192, 600)
    assert np.sum(response) * lane.dt == pytest.approx(0.6 * 50 / 58, rel=2e-3)
    half = ami.impulse_response(lane, 8192, 300)
    assert np.allclose(half, response / 2, rtol=1e-12, atol=0)


@pytest.mark.parametrize("swing", [None, "wide", 0, -600, float("nan")])
def test_impulse_response_refuses_a_garbled_swing(lane, swing):
    with pytest.raises(ami.AmiError, match="swing"):
        ami.impulse_response(lane, 64, swing)


def test_ami_eye_matches_the_lane_model(library, lane):
    model = lane.eye(0, 20)
    result = ami.eye(lane, pre=0, post=20, library=library)
    assert result["main"] == 43
    assert result["swing"] == pytest.approx(1e3 * ami.pad_swing(lane.params))
    assert abs(result["height"] - model["height"]) < 0.01 * model["height"]
    assert abs(result["width"] - model["width"]) <= 1 / 64
    assert (result["errors"], result["bits"]) == (model["errors"], model["bits"]) == (0, 254)


def test_ami_eye_scales_with_swing(library, lane):
    own = ami.eye(lane, pre=1, post=19, library=library)
    low = ami.eye(lane, pre=1, post=19, swing=450, library=library)
    assert low["height"] / own["height"] == pytest.approx(450 / own["swing"], rel=1e-9)
    assert low["width"] == own["width"]


def test_ami_eye_refuses_a_bad_setting(library, lane):
    with pytest.raises(ami.AmiError, match=re.escape("pre + post = 30 is over 28")):
        ami.eye(lane, pre=10, post=20, library=library)
