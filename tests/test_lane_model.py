import dataclasses
import time

import numpy as np
import pytest
from scipy.stats import norm

from model import channel, ffe, lane, measure
from model.lane import LaneError, LaneModel, LaneParams

# lossless line of a whole number of samples with no pad or receiver capacitance;
# the edges of three 15 ps poles settle well inside the UI but keep the spectrum
# low at the model's Nyquist frequency, where a sharper edge would ring by a few
# tenths of a percent
FLAT = dataclasses.replace(channel.BOARD, r_dc=0.0, skin=0.0, loss_tangent=0.0, delay=1e-9)
SHARP = LaneParams(c_pad=0.0, c_rx=0.0, tau_o=15e-12, tau_a=15e-12, tau_pre=15e-12)


def flat_model(**changes):
    return LaneModel(dataclasses.replace(SHARP, **changes), FLAT)


def test_flat_eye_is_the_dc_swing():
    # 11.2 mA into 100 ohm of legs in parallel with the 100 ohm receiver
    assert lane.dc_swing(SHARP, FLAT) == pytest.approx(0.56, rel=1e-9)
    eye = flat_model().eye(0, 0)
    assert eye["height"] == pytest.approx(0.56, rel=1e-3)
    assert eye["width"] > 0.95
    assert eye["errors"] == 0 and eye["bits"] == lane.PATTERN_BITS


def test_flat_eye_with_taps_loses_twice_their_units():
    eye = flat_model().eye(2, 4)
    assert eye["height"] == pytest.approx(0.56 * (64 - 2 * 6) / 64, rel=1e-3)


def test_board_dc_swing():
    # legs of 50 ohm per side in parallel with 8 + 50 ohm, then the divider to the receiver
    half = 1 / (1 / 50 + 1 / 58)
    assert lane.dc_swing(LaneParams()) == pytest.approx(2 * 11.2e-3 * half * 50 / 58, rel=1e-6)


def test_pad_current_by_hand():
    model = flat_model()
    current = model.pad_current([0, 1, 1, 0, 1], 2, 3)
    unit = 11.2e-3 / 64
    # main 59; bit 1 sees pre on bit 2 (+1) and post on bit 0 (-1)
    assert current[1] == pytest.approx(unit * (59 - 2 + 3))
    assert current[2] == pytest.approx(unit * (59 + 2 - 3))
    assert current[3] == pytest.approx(unit * (-59 - 2 - 3))


def test_pulse_matches_channel_pulse_response():
    # a current I into 50 ohm legs is a source of 25*I per side behind 50 ohm,
    # so the far end is 25 ohm times the channel's pulse for a 1 V incident wave
    params = dataclasses.replace(SHARP, i_tail=10e-3, tau_o=0.0, tau_a=0.0, tau_pre=0.0)
    _, pulse = LaneModel(params).pulse()
    _, reference = channel.pulse_response()
    assert np.max(np.abs(pulse / 10e-3 - 25 * reference)) < 1e-5 * np.max(25 * reference)


def test_isolated_bit_follows_the_ffe_convolution():
    model = LaneModel()
    pre, post, main = 2, 18, 44
    bits = np.zeros(120, dtype=np.int8)
    bits[60] = 1
    t, lone = model.far_end(bits, pre, post)
    _, quiet = model.far_end(np.zeros(120, dtype=np.int8), pre, post)
    _, pulse = model.pulse()
    h, cursor = ffe.cursors(pulse, lane.SAMPLES_PER_UI)
    phase = int(np.argmax(pulse)) % lane.SAMPLES_PER_UI
    g = ffe.equalise(h, (-pre / 64, main / 64, -post / 64))
    m = np.arange(-2, 6)
    index = (60 + cursor + m) * lane.SAMPLES_PER_UI + phase
    assert (lone - quiet)[index] / 2 == pytest.approx(g[cursor + m], abs=1e-6 * g.max())
    assert abs(g[cursor - 1]) < 0.3 * h[cursor - 1] * main / 64


def test_wrong_sign_pre_tap_lowers_the_eye():
    model = LaneModel()
    right = model.eye(2, 18)["height"]
    bits = model.pattern()
    b = 2.0 * bits - 1
    unit = model.params.i_tail / 64
    following, previous = np.append(b[1:], b[-1]), np.insert(b[:-1], 0, b[0])
    t, v = model.respond(unit * (44 * b + 2 * following - 18 * previous))
    wrong = measure.eye(t, v, model.params.ui, lane.SETTLE_BITS * model.params.ui,
                        bits.size - lane.SETTLE_BITS, bits, lane.SETTLE_BITS)["height"]
    assert wrong < right - 0.003


def test_post_tap_opens_the_board_eye():
    model = LaneModel()
    assert model.eye(1, 18)["height"] > 2 * model.eye(0, 0)["height"]
    assert model.eye(18 - 3, 1)["height"] < model.eye(1, 18 - 3)["height"]


@pytest.mark.parametrize("duty", [0.05, -0.05])
def test_duty_error_takes_twice_its_share_of_width(duty):
    eye = flat_model(duty_error=duty).eye(0, 0)
    assert eye["width"] == pytest.approx(1 - 2 * abs(duty), abs=0.03)
    assert eye["height"] == pytest.approx(0.56, rel=2e-3)


def test_error_rate_by_hand():
    # flat eye of +-0.28 V, noise for Q(6)
    estimate = flat_model(noise_rms=0.28 / 6, jitter_rms=0.0).error_rate(0, 0)
    assert estimate["ber"] == pytest.approx(norm.sf(6.0), rel=0.02)
    assert estimate["log10_ber"] == pytest.approx(np.log10(norm.sf(6.0)), abs=0.01)
    assert estimate["worst_q"] == pytest.approx(6.0, rel=1e-3)
    assert estimate["noise_rms"] == pytest.approx(0.28 / 6)


def test_error_rate_over_two_levels_by_hand():
    # post 8: a bit after a transition sits at 48 units, after a repeat at 64;
    # two PRBS7 periods hold 128 transitions in 254 bits
    estimate = flat_model(noise_rms=0.28 / 6, jitter_rms=0.0).error_rate(0, 8)
    hand = (128 * norm.sf(6.0 * 48 / 64) + 126 * norm.sf(6.0)) / 254
    assert estimate["ber"] == pytest.approx(hand, rel=0.05)
    assert estimate["bits"] == 254


def test_jitter_raises_the_estimate_on_the_board():
    quiet = LaneModel(LaneParams(noise_rms=0.02, jitter_rms=0.0)).error_rate(1, 18)
    shaky = LaneModel(LaneParams(noise_rms=0.02, jitter_rms=20e-12)).error_rate(1, 18)
    assert shaky["ber"] > quiet["ber"]
    assert shaky["jitter_rms"] == 20e-12


def test_bathtub_is_lowest_at_the_centre_and_rises_at_both_edges():
    model = LaneModel(LaneParams(noise_rms=0.01, jitter_rms=5e-12))
    phases, rates = model.bathtub(1, 18, phases=32)
    assert phases[0] == pytest.approx(0.5 / 32) and phases[-1] == pytest.approx(31.5 / 32)
    centre = model.error_rate(1, 18)
    nearest = int(np.argmin(np.abs(phases * model.params.ui - centre["centre"])))
    assert rates[nearest] == pytest.approx(centre["log10_ber"], abs=0.2 * abs(centre["log10_ber"]))
    assert rates.min() < rates[0] - 5 and rates.min() < rates[-1] - 5


def test_flat_bathtub_by_hand():
    # a flat eye with noise alone has the same estimate at every phase
    phases, rates = flat_model(noise_rms=0.28 / 6, jitter_rms=0.0).bathtub(0, 0, phases=8)
    assert rates[2:6] == pytest.approx(np.log10(norm.sf(6.0)), abs=0.05)


def test_error_rate_needs_noise_or_jitter():
    with pytest.raises(LaneError):
        flat_model(noise_rms=0.0, jitter_rms=0.0).error_rate(0, 0)


def test_params_round_trip():
    params = LaneParams(i_tail=10.5e-3, duty_error=-0.01)
    assert LaneParams.from_dict(params.to_dict()) == params
    assert set(params.to_dict()) >= {"i_tail", "r_term", "c_pad", "tau_o", "tau_a", "tau_pre",
                                     "duty_error", "noise_rms", "jitter_rms"}


@pytest.mark.parametrize("changes", [
    {"i_tail": 11.2},
    {"i_tail": -11.2e-3},
    {"r_term": float("nan")},
    {"c_pad": 200.0},
    {"duty_error": 5.0},
    {"tau_o": "20p"},
    {"noise_rms": True},
    {"jitter_rms": float("inf")},
])
def test_garbled_params_raise(changes):
    with pytest.raises(LaneError):
        LaneParams(**changes)
    values = LaneParams().to_dict()
    values.update(changes)
    with pytest.raises(LaneError):
        LaneParams.from_dict(values)


def test_missing_or_unknown_param_raises():
    values = LaneParams().to_dict()
    del values["r_term"]
    with pytest.raises(LaneError):
        LaneParams.from_dict(values)
    with pytest.raises(LaneError):
        LaneParams.from_dict({**LaneParams().to_dict(), "r_trem": 50.0})
    with pytest.raises(LaneError):
        LaneParams.from_dict([("i_tail", 11.2e-3)])


@pytest.mark.parametrize("pre, post", [(16, 0), (0, 32), (14, 15), (-1, 0), (1.0, 18), (True, 18)])
def test_garbled_taps_raise(pre, post):
    with pytest.raises(LaneError):
        LaneModel().far_end(measure.prbs7(60), pre, post)


@pytest.mark.parametrize("bits", [[0, 2, 1, 0], [[0, 1], [1, 0]], [], [0.5, 1]])
def test_garbled_bits_raise(bits):
    with pytest.raises(LaneError):
        LaneModel().far_end(bits, 0, 0)


def test_short_pattern_and_wrong_objects_raise():
    with pytest.raises(LaneError):
        LaneModel().eye(1, 18, bits=measure.prbs7(30))
    with pytest.raises(LaneError):
        LaneModel(params={"i_tail": 11.2e-3})
    with pytest.raises(LaneError):
        LaneModel(channel="board")


def test_eye_is_fast():
    model = LaneModel()
    started = time.process_time()
    model.eye(1, 18)
    assert time.process_time() - started < 0.5
