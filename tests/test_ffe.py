import numpy as np
import pytest

from model import channel, ffe

HAND = [0.1, 0.6, 0.2]


def test_hand_computed_zero_forcing():
    taps = ffe.fit(HAND, 1)
    assert taps.weights == pytest.approx((-1 / 9, 2 / 3, -2 / 9), abs=1e-12)
    assert (taps.pre, taps.post, taps.main) == (7, 14, 42)
    assert taps.boost_db == pytest.approx(20 * np.log10(64 / 22))


def test_equalised_first_cursors_are_zero():
    taps = ffe.fit(HAND, 1)
    g = ffe.equalise(HAND, taps.weights)
    assert g[0] == pytest.approx(0, abs=1e-12)
    assert g[2] == pytest.approx(0, abs=1e-12)
    assert g[1] == pytest.approx(0.6 * 2 / 3 - 0.2 / 9 - 0.1 * 2 / 9)


def test_pre_and_post_are_not_swapped():
    h = [0.01, 0.08, 0.6, 0.2, 0.06]
    taps = ffe.fit(h, 2)
    assert (taps.pre, taps.post) == (6, 14)
    mirrored = ffe.fit(h[::-1], 2)
    assert (mirrored.pre, mirrored.post) == (taps.post, taps.pre)
    swapped = taps.weights[::-1]
    g = ffe.equalise(h, swapped)
    assert abs(g[1]) > 0.01 and abs(g[3]) > 0.01


def test_sum_limit_keeps_ratio():
    taps = ffe.fit([0.3, 0.5, 0.45], 1)
    assert (taps.pre, taps.post) == (11, 17)
    assert taps.main == 63 - 28
    assert taps.boost_db == pytest.approx(20 * np.log10(8.0))


def test_pre_limit():
    taps = ffe.fit([0.35, 0.6, 0.0], 1)
    assert (taps.pre, taps.post, taps.main) == (15, 0, 48)


def test_tap_of_wrong_sign_is_off():
    taps = ffe.fit([-0.05, 0.6, 0.2], 1)
    assert taps.weights[0] > 0
    assert taps.pre == 0


def test_boost():
    assert ffe.boost_db(0, 0) == 0
    assert ffe.boost_db(10, 12) - ffe.boost_db(10, 11) == pytest.approx(0.83, abs=0.01)
    for pre, post in [(15, 14), (16, 0), (0, 32), (-1, 0)]:
        with pytest.raises(ffe.FfeError):
            ffe.boost_db(pre, post)


@pytest.mark.parametrize("h, cursor", [
    ([], 0),
    ([0.1, np.nan, 0.2], 1),
    ([0.1, 0.6, 0.2], 0),
    ([0.1, 0.6, 0.2], 2),
    ([[0.1, 0.6, 0.2]], 1),
    ([0.1, -0.6, 0.2], 1),
    ([0.5, 0.5, 0.5, 0.5, 0.5], 2),
])
def test_garbled_input_raises(h, cursor):
    with pytest.raises(ValueError):
        ffe.fit(h, cursor)


def test_cursors_take_the_peak_phase():
    pulse = np.array([0, 0, 0.1, 0.2, 0.5, 0.9, 0.7, 0.4, 0.3, 0.2, 0.1, 0.05])
    h, cursor = ffe.cursors(pulse, 4)
    assert cursor == 1
    assert h.tolist() == [0.0, 0.9, 0.2]


def test_board_channel_taps():
    _, pulse = channel.pulse_response(500e-12, 32, 64)
    h, cursor = ffe.cursors(pulse, 32)
    taps = ffe.fit(h, cursor)
    g = ffe.equalise(h, taps.weights)
    assert abs(g[cursor - 1]) < 1e-9 and abs(g[cursor + 1]) < 1e-9
    assert taps.post > taps.pre
    assert taps.pre + taps.post <= 28
    assert 3 < taps.boost_db < 18.1


def test_driver_enables_count_units():
    for main, pre, post in ((63, 0, 0), (44, 1, 18), (35, 15, 13), (0, 0, 0)):
        enables = ffe.driver_enables(main, pre, post)
        for name, code in (("main", main), ("pre", pre), ("post", post)):
            units = sum(enables[key] * (1 if key.endswith("_b0") else 2 if key.endswith("_b1") else 4)
                        for key in enables if key.startswith(name + "_"))
            assert units == code
    enables = ffe.driver_enables(44, 1, 18)
    # 44 >> 2 = 11: u1..u11 on, u12 off; 18 >> 2 = 4: post_u4 on, post_u5 off
    assert enables["main_u11"] == 1 and enables["main_u12"] == 0
    assert enables["post_u4"] == 1 and enables["post_u5"] == 0
    assert enables["pre_b0"] == 1 and enables["pre_b1"] == 0
    assert len(enables) == 17 + 5 + 9


@pytest.mark.parametrize("codes", [(64, 0, 0), (44, 16, 0), (44, 0, 32), (44, -1, 0), (44.0, 1, 18)])
def test_driver_enables_refuse_bad_codes(codes):
    with pytest.raises(ffe.FfeError):
        ffe.driver_enables(*codes)
