import numpy as np
import pytest

from benches import clock

SLOT = clock.SLOT
STEP = 2e-12
DELAY = 0.3e-9


def square(t, duties, first=0.0):
    """Unit clock whose period starting in slot k has duty duties[k], with 20 ps linear edges."""
    cycle = np.floor((t - DELAY) / clock.PERIOD)
    phase = (t - DELAY) / clock.PERIOD - cycle
    slot = np.clip(((cycle * clock.PERIOD + DELAY - first) // SLOT).astype(int), 0, len(duties) - 1)
    duty = np.asarray(duties)[slot]
    ramp = 0.02
    high = np.clip(np.minimum(phase, duty - phase) / ramp, -1, 1)
    low = -np.clip(np.minimum(phase - duty, 1 - phase) / ramp, -1, 1)
    return np.where(phase < duty, high, low)


def alternating(duty_a, duty_b, count=8, b_first=False):
    order = [1, 0] if b_first else [0, 1]
    trackers = [order[k % 2] for k in range(count)]
    duties = [duty_b if swap else duty_a for swap in trackers]
    t = np.arange(0, count * SLOT, STEP)
    slots = [(k * SLOT, (k + 1) * SLOT, swap) for k, swap in enumerate(trackers)]
    return t, square(t, duties), slots


@pytest.mark.parametrize("b_first", [False, True])
def test_duty_is_the_mean_of_the_two_trackers(b_first):
    t, v, slots = alternating(0.47, 0.51, b_first=b_first)
    figures = clock.duty_figures(t, v, slots, count=4)
    assert figures["duty_a_pct"] == pytest.approx(47.0, abs=0.01)
    assert figures["duty_b_pct"] == pytest.approx(51.0, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(49.0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["duty_error_worst_tracker_pct"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("b_first", [False, True])
def test_worst_tracker_is_found_either_way(b_first):
    t, v, slots = alternating(0.505, 0.48, b_first=b_first)
    figures = clock.duty_figures(t, v, slots, count=4)
    assert figures["duty_error_worst_tracker_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(0.75, abs=0.01)


def test_only_the_last_slots_count():
    duties = [0.40, 0.60, 0.40, 0.60, 0.52, 0.52, 0.52, 0.52]
    t = np.arange(0, 8 * SLOT, STEP)
    slots = [(k * SLOT, (k + 1) * SLOT, k % 2) for k in range(8)]
    figures = clock.duty_figures(t, square(t, duties), slots, count=4)
    assert figures["duty_pct"] == pytest.approx(52.0, abs=0.01)


def test_inverted_clock_reads_the_other_side():
    t, v, slots = alternating(0.46, 0.46)
    assert clock.duty_figures(t, -v, slots, count=4)["duty_pct"] == pytest.approx(54.0, abs=0.01)


def test_unpaired_slots_raise():
    t, v, slots = alternating(0.5, 0.5)
    with pytest.raises(clock.BenchError):
        clock.duty_figures(t, v, slots[:-1] + [(slots[-1][0], slots[-1][1], 0)], count=4)
    with pytest.raises(clock.BenchError):
        clock.duty_figures(t, v, slots[:3], count=4)
    with pytest.raises(clock.BenchError):
        clock.duty_figures(t, v, slots, count=3)


def test_flat_clock_raises():
    t, _, slots = alternating(0.5, 0.5)
    with pytest.raises(Exception):
        clock.duty_figures(t, np.ones_like(t), slots, count=4)


RECORD = """\
state 30.0100 128 128 0 0 0
slot 34.0100 1 0
decision 50.0200 0 0
slot 50.0200 1 1
state 54.0100 192 128 0 0 0
decision 66.0200 1 1
slot 66.0200 1 0
state 70.0100 192 128 0 0 0
state 78.0100 192 64 1 0 0
"""


def test_record_is_read():
    slots, decisions, states = clock.read_loop(RECORD)
    assert slots == [(pytest.approx(34.01e-9), 0), (pytest.approx(50.02e-9), 1),
                     (pytest.approx(66.02e-9), 0)]
    assert decisions[1] == (pytest.approx(66.02e-9), 1, 1)
    decided = clock.decided_slots(slots, decisions)
    assert [swap for _, _, swap in decided] == [0, 1]
    assert decided[0][1] == pytest.approx(50.02e-9)
    figures = clock.loop_figures(slots, decisions, states)
    assert figures["tracker_a_share_pct"] == pytest.approx(50.0)
    assert figures["tracker_b_share_pct"] == pytest.approx(-50.0)
    assert figures["acquired"] == 1


@pytest.mark.parametrize("text", [
    "",
    "state 30.0 128 128 0 0 0\n",
    RECORD + "slot 82.0 1\n",
    RECORD + "decision 82.0 0 x\n",
    RECORD + "noise 82.0 0 0\n",
])
def test_garbled_record_raises(text):
    with pytest.raises(clock.BenchError):
        clock.read_loop(text)


def test_record_that_stops_early_raises():
    slots, decisions, states = clock.read_loop(RECORD + "decision 82.0200 0 1\n")
    with pytest.raises(clock.BenchError):
        clock.loop_figures(slots, decisions, states)


def test_record_that_ends_before_the_last_update_raises():
    # the tracker takes a decision one clk125 cycle after it is read
    early = RECORD.replace("state 78.0100 192 64 1 0 0\n", "")
    slots, decisions, states = clock.read_loop(early)
    with pytest.raises(clock.BenchError, match="took effect"):
        clock.loop_figures(slots, decisions, states)


def test_every_bridge_sets_its_delays(tmp_path):
    deck = clock.clock_deck(tmp_path / "h", tmp_path / "n", tmp_path / "x.vvp", 1.2, 0.45)
    models = [line for line in deck.splitlines() if line.startswith(".model")]
    kinds = {line.split()[2].split("(")[0] for line in models}
    assert kinds == {"adc_bridge", "dac_bridge", "d_cosim"}
    for line in models:
        if "adc_bridge" in line:
            assert "rise_delay=" in line and "fall_delay=" in line
        if "dac_bridge" in line:
            assert "t_rise=" in line and "t_fall=" in line
        if "d_cosim" in line:
            assert "delay=" in line


def test_logic_compiles_outside_the_tree(tmp_path):
    image = clock.compile_logic(tmp_path)
    assert image.parent == tmp_path and image.stat().st_size > 0
