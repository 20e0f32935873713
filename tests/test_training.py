import dataclasses
import time

import pytest

from model import channel, ffe, training
from model.lane import LaneError, LaneModel
from model.training import SignSignLms, register_port, train


@pytest.fixture(scope="module")
def model():
    return LaneModel()


@pytest.fixture(scope="module")
def lossy():
    # about twice the board's loss, so the taps want more than the sum limit allows
    return LaneModel(channel=dataclasses.replace(channel.BOARD, skin=0.015))


def zero_forcing_taps():
    _, pulse = channel.pulse_response()
    taps = ffe.fit(*ffe.cursors(pulse, 32))
    return taps.pre, taps.post


def test_zero_forcing_reference():
    assert zero_forcing_taps() == (1, 18)


@pytest.mark.parametrize("start", [(0, 0), (6, 22)])
def test_lands_at_or_above_zero_forcing(model, start):
    trainer = train(model, pre=start[0], post=start[1])
    pre, post = trainer.taps
    reference = zero_forcing_taps()
    assert abs(pre - reference[0]) <= 2 and abs(post - reference[1]) <= 2
    assert trainer.height(trainer.taps) >= model.eye(*reference)["height"]
    assert model.eye(pre, post)["height"] == pytest.approx(trainer.height(trainer.taps))


def test_trace_and_seed(model):
    first = train(model, iterations=12, seed=3)
    second = train(model, iterations=12, seed=3)
    assert first.trace == second.trace
    assert [entry["iteration"] for entry in first.trace][:12] == list(range(12))
    for entry in first.trace:
        assert set(entry) >= {"iteration", "pre", "post", "height", "accepted"}
    assert first.trace[0]["pre"] == 1 and first.trace[1]["post"] == 1


def test_refused_write_keeps_the_taps(model):
    trainer = train(model, port=lambda pre, post: False, pre=3, post=7, iterations=10)
    assert trainer.taps == (3, 7)
    assert all(not entry["accepted"] and (entry["pre"], entry["post"]) == (3, 7)
               for entry in trainer.trace)
    assert any(entry["proposed"] != (3, 7) for entry in trainer.trace)


def test_sum_limit_is_refused_and_training_goes_on(lossy):
    trainer = train(lossy, pre=4, post=20, iterations=24)
    refused = [index for index, entry in enumerate(trainer.trace) if not entry["accepted"]]
    assert refused
    for index in refused:
        entry, before = trainer.trace[index], trainer.trace[index - 1]
        assert sum(entry["proposed"]) > ffe.SUM_MAX
        assert (entry["pre"], entry["post"]) == (before["pre"], before["post"])
    assert sum(trainer.taps) == ffe.SUM_MAX
    state = (4, 20)
    for entry in trainer.trace[:24]:
        assert abs(entry["proposed"][0] - state[0]) + abs(entry["proposed"][1] - state[1]) <= 1
        state = (entry["pre"], entry["post"])


def test_register_port_rule():
    assert register_port(15, 13) and register_port(0, 28)
    assert not register_port(15, 14) and not register_port(16, 0) and not register_port(0, 32)


def test_protocol_errors(model):
    trainer = SignSignLms(model, iterations=2)
    with pytest.raises(LaneError):
        trainer.accept(True)
    trainer.propose()
    with pytest.raises(LaneError):
        trainer.propose()
    with pytest.raises(LaneError):
        trainer.accept(1)


@pytest.mark.parametrize("options", [
    {"iterations": 0},
    {"iterations": 2.5},
    {"iterations": "64"},
    {"pre": 16},
    {"pre": 14, "post": 15},
    {"post": -1},
])
def test_garbled_options_raise(model, options):
    with pytest.raises(LaneError):
        SignSignLms(model, **options)


def test_needs_a_lane_model():
    with pytest.raises(LaneError):
        SignSignLms(object())


def test_training_is_fast(model):
    started = time.process_time()
    train(model, seed=5)
    assert time.process_time() - started < 10
    assert training.ITERATIONS == 64
