import dataclasses
import re

import numpy as np
import pytest

from model import channel, ffe

UI = 500e-12
SAMPLES_PER_UI = 32


def edge_time(t, v):
    """Time at which the rising edge first crosses half the peak."""
    half = 0.5 * v.max()
    k = int(np.argmax(v > half))
    return t[k - 1] + (half - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])


def test_loss_at_1ghz():
    assert channel.loss_db(1e9)[0] == pytest.approx(14.0, abs=0.3)
    assert channel.fit_skin(14.0, 1e9) == pytest.approx(channel.BOARD.skin, rel=0.005)


def test_dc_resistance_and_load():
    assert channel.dc_resistance() == 8.0
    assert channel.dc_load_ohm() == 116.0
    s21 = channel.network([0.0]).s[0, 1, 0]
    assert abs(s21) == pytest.approx(2 / (2 + 8.0 / 50), rel=1e-9)


def test_ladder_carries_the_description():
    text = channel.ladder_subckt()
    assert ".subckt channel inp inn outp outn ref" in text
    board = channel.BOARD
    for side in "pn":
        dc = [float(m) for m in re.findall(rf"^r{side}\d+ \S+ \S+ (\S+)$", text, re.M)]
        assert sum(dc) == pytest.approx(board.r_dc, rel=1e-4)
        delays = [float(m) for m in re.findall(rf"^t{side}\d+ .* td=(\S+) rel=10$", text, re.M)]
        assert len(delays) == board.sections
        assert sum(delays) == pytest.approx(board.delay, rel=1e-4)


def test_lossless_pulse_is_one_volt_for_one_ui():
    lossless = dataclasses.replace(channel.BOARD, r_dc=0.0, skin=0.0, loss_tangent=0.0)
    t, v = channel.pulse_response(UI, SAMPLES_PER_UI, 8, lossless)
    middle = np.argmin(abs(t - (lossless.delay + UI / 2)))
    assert v[middle] == pytest.approx(1.0, abs=0.02)
    assert abs(v[t < lossless.delay - 50e-12]).max() < 0.02
    assert abs(v[t > lossless.delay + UI + 50e-12]).max() < 0.02


def test_ladder_pulse_matches_network(tmp_path):
    t, expected = channel.pulse_response(UI, SAMPLES_PER_UI, 24)
    t_ladder, got = channel.ladder_pulse_response(UI, SAMPLES_PER_UI, 24, folder=tmp_path)
    assert np.array_equal(t, t_ladder)
    assert (tmp_path / ".spiceinit").read_text().strip() == "set num_threads=1"

    peak = expected.max()
    assert got.max() == pytest.approx(peak, rel=0.03)
    assert edge_time(t, got) == pytest.approx(edge_time(t, expected), abs=3e-12)
    start = np.searchsorted(t, edge_time(t, expected) - UI)
    window = slice(start, start + 10 * SAMPLES_PER_UI)
    rms = np.sqrt(np.mean((got[window] - expected[window]) ** 2))
    assert rms < 0.02 * peak


def test_ladder_ac_matches_network(tmp_path):
    f, s21 = channel.ladder_s21(1e6, 3e9, 10, folder=tmp_path)
    assert f.min() <= 1e6 and f.max() >= 2.99e9 and f.size >= 30
    error = 20 * np.log10(abs(s21)) + channel.loss_db(f)
    # the lumped loss blocks fall behind the distributed line above 1 GHz: 1.2 dB of 27 at 3 GHz
    assert np.max(abs(error[f <= 1.01e9])) < 0.15
    assert np.max(abs(error)) < 1.3


def test_ladder_keeps_the_fitted_cursors(tmp_path):
    _, expected = channel.pulse_response(UI, SAMPLES_PER_UI, 24)
    _, got = channel.ladder_pulse_response(UI, SAMPLES_PER_UI, 24, folder=tmp_path)
    h_net, cursor = ffe.cursors(expected, SAMPLES_PER_UI)
    h_ladder, cursor_ladder = ffe.cursors(got, SAMPLES_PER_UI)
    assert cursor_ladder == cursor
    main = h_net[cursor]
    for k in (-1, 1):
        assert h_ladder[cursor + k] == pytest.approx(h_net[cursor + k], abs=0.015 * main)
    fitted = ffe.fit(h_net, cursor)
    ladder = ffe.fit(h_ladder, cursor)
    assert abs(ladder.pre - fitted.pre) <= 1 and abs(ladder.post - fitted.post) <= 1
