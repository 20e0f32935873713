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
