import numpy as np
import pytest

from benches import blocks
from model import ffe


def ideal_levels(sign=-1):
    """Pad levels of a perfect DAC along the boost path; sign -1 for crossed pre and post pairs."""
    sums = np.array([pre + post for pre, post in blocks.boost_settings()])
    steady = (ffe.UNITS + sign * 2 * sums) * 0.3 / ffe.UNITS
    peak = np.full(sums.size, 0.3)
    return steady, peak


def test_boost_of_a_perfect_dac():
    figures = blocks.boost_figures(*ideal_levels())
    assert figures["boost_max_db"] == pytest.approx(ffe.boost_db(0, 28), abs=1e-9)
    # 21 to 22 units is the step that crosses 10 dB: 9.28 to 10.10 dB
    assert figures["boost_step_db"] == pytest.approx(ffe.boost_db(0, 22) - ffe.boost_db(0, 21), abs=1e-9)
    assert figures["boost_first_db"] == pytest.approx(0.0, abs=1e-12)


def test_boost_of_uncrossed_post_pair_is_negative():
    figures = blocks.boost_figures(*ideal_levels(sign=+1))
    assert figures["boost_max_db"] < 0.1


def test_boost_step_catches_a_missing_unit():
    steady, peak = ideal_levels()
    # setting 19 stuck at setting 20's level makes one step of two units, 7.17 to 8.51 dB
    steady[19] = steady[20]
    figures = blocks.boost_figures(steady, peak)
    assert figures["boost_step_db"] == pytest.approx(ffe.boost_db(0, 20) - ffe.boost_db(0, 18), abs=1e-9)


@pytest.mark.parametrize("steady, peak", [([], []), ([0.3, 0.2], [0.3]), ([0.3, float("nan")], [0.3, 0.3]),
                                           ([0.3, -0.2], [0.3, 0.3])])
def test_boost_fails_on_garbled_levels(steady, peak):
    with pytest.raises(blocks.BlockError):
        blocks.boost_figures(steady, peak)


def test_read_values_takes_each_name_once():
    log = "noise\nleg_0 = 5.0e+01\nleg_1 = 49.5\n  other = 3\n"
    assert blocks.read_values(log, ("leg_0", "leg_1")) == {"leg_0": 50.0, "leg_1": 49.5}
    with pytest.raises(blocks.BlockError):
        blocks.read_values(log, ("leg_0", "leg_2"))
    with pytest.raises(blocks.BlockError):
        blocks.read_values(log + "leg_1 = 49.4\n", ("leg_1",))
    with pytest.raises(blocks.BlockError):
        blocks.read_values("leg_0 = fifty\n", ("leg_0",))


def rl_setting(db, ff):
    return {"return_loss_db": db, "pad_capacitance_ff": ff, "pad_diff_ohm_50mhz": 100.0}


@pytest.mark.parametrize("order", [("taps_off", "trained", "boost"), ("boost", "trained", "taps_off")])
def test_worst_return_loss_takes_the_lowest_in_either_order(order):
    values = {"taps_off": rl_setting(14.2, 1100.0), "trained": rl_setting(16.5, 900.0),
              "boost": rl_setting(17.8, 820.0)}
    figures = blocks.worst_return_loss({name: values[name] for name in order})
    assert figures["return_loss_db"] == 14.2
    assert figures["pad_capacitance_max_ff"] == 1100.0
    assert figures["return_loss_trained_db"] == 16.5
    assert figures["pad_capacitance_boost_ff"] == 820.0


def test_worst_return_loss_of_nothing_fails():
    with pytest.raises(blocks.BlockError):
        blocks.worst_return_loss({})


def test_return_loss_settings_hold_the_three_tap_settings():
    settings = blocks.return_loss_settings({"pre": 1, "post": 18, "main": 44, "term": 30})
    assert settings["taps_off"] == {"pre": 0, "post": 0, "main": 63}
    assert settings["trained"] == {"pre": 1, "post": 18, "main": 44}
    assert settings["boost"]["pre"] + settings["boost"]["post"] == 28
    assert sum(settings["boost"].values()) == 63


def test_predriver_params_read_from_a_lane(tmp_path):
    lane = tmp_path / "lane.sp"
    lane.write_text("\n".join([
        ".subckt tx_lane a b",
        "xpd_pre a b c d vgp vgh vbp vbn vdd vss predriver units=1",
        "xpd_main a b c d vgp vgh vbp vbn vdd vss predriver units=4 stages=2",
        "xpd_post a b c d vgp vgh vbp vbn vdd vss predriver units=2",
        ".ends tx_lane"]))
    assert blocks.predriver_params(lane) == {"pre": "units=1", "main": "units=4 stages=2", "post": "units=2"}


def test_predriver_params_fail_on_a_missing_tap(tmp_path):
    lane = tmp_path / "lane.sp"
    lane.write_text("xpd_pre a b c d vgp vgh vbp vbn vdd vss predriver units=1\n")
    with pytest.raises(blocks.BlockError):
        blocks.predriver_params(lane)


def test_selector_levels_steer_by_the_bit_sign():
    assert blocks.selector_levels(1.2, +1) == (1.2, pytest.approx(0.8))
    assert blocks.selector_levels(1.2, -1) == (pytest.approx(0.8), 1.2)
