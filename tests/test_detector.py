import numpy as np
import pytest

from benches import detector

VDD = 1.2
HIGH = detector.HIGH
PERIOD = 2 * HIGH
EDGE = 4e-9
STEP = 5e-12


def q_wave(answers, vdd=VDD, delay=1e-9):
    """q after each decision, changing delay after each clock rise; returns the rises too."""
    rises = [EDGE + k * PERIOD for k in range(len(answers))]
    t = np.arange(0, EDGE + len(answers) * PERIOD, STEP)
    q = np.zeros_like(t)
    for rise, answer in zip(rises, answers):
        q[t >= rise + delay] = vdd if answer > 0 else 0.0
    return t, q, rises


def first_stage(gain, delay, vdd=VDD, step=detector.STEP):
    """Two decisions, at +step and -step: drains fall from vdd at 1 V/ns and part by gain times
    the input from the clock rise, and the latch leaves reset after delay."""
    t = np.arange(0, EDGE + 2 * PERIOD, STEP)
    clock = np.zeros_like(t)
    da, db = np.full_like(t, vdd), np.full_like(t, vdd)
    outa, outb = np.zeros_like(t), np.zeros_like(t)
    for k, sign in enumerate((1, -1)):
        rise = EDGE + k * PERIOD
        on = (t >= rise) & (t < rise + PERIOD / 2)
        clock[on] = vdd
        since = np.clip(t - rise, 0, None)
        fall = np.clip(1e9 * since, 0, 1)
        part = gain * sign * step * np.clip(since / delay, 0, 1)
        da[on] = (vdd - fall + part / 2)[on] - part[on]
        db[on] = (vdd - fall + part / 2)[on]
        latch = vdd * np.clip(detector.RELEASE_FRACTION + (since - delay) / 1e-9, 0, 1)
        latch[since < delay - 0.2e-9] = 0.0
        winner = outa if sign > 0 else outb
        winner[on] = latch[on]
    return t, clock, da, db, outa, outb


def test_grid_reaches_vdd_less_its_top_gap():
    levels = detector.grid(1.14)
    assert levels[0] <= 0.75
    assert levels[0] == pytest.approx(detector.GRID_LOW)
    assert levels[-1] <= 1.14 - detector.GRID_TOP
    assert levels[-1] > 1.14 - detector.GRID_TOP - detector.GRID
    assert np.allclose(np.diff(levels), detector.GRID)


def test_plan_takes_each_sign_at_both_rates_after_either_answer():
    plan = detector.decision_plan([0.8, 0.9], 1.0)
    long, short = detector.LONG, detector.SHORT
    assert plan[0] == (0.8, -1, long)
    assert plan[1:5] == [(0.8, 1, long), (0.8, 1, short), (0.8, -1, long), (0.8, -1, short)]
    assert plan[5:9] == [(0.9, 1, short), (0.9, 1, long), (0.9, -1, short), (0.9, -1, long)]
    assert plan[-2:] == [(1.0, 1, long), (1.0, -1, long)]
    kinds = set()
    for before, (_, sign, low) in zip(plan[:-2], plan[1:-2]):
        kinds.add((sign, low, before[1] == sign))
    assert len(kinds) == 8


def test_rises_follow_the_low_times():
    plan = [(0.8, -1, 12e-9), (0.8, 1, 4e-9), (0.8, -1, 12e-9)]
    assert np.allclose(detector.rise_times(plan), [12e-9, 20e-9, 36e-9])


def test_sources_part_by_one_step_about_the_level_before_each_rise():
    plan = [(0.8, -1, 12e-9), (1.0, 1, 4e-9)]
    sources = detector.input_sources(plan)
    p_points = [float(x) for x in sources["p"].split()]
    n_points = [float(x) for x in sources["n"].split()]
    assert p_points[1] - n_points[1] == pytest.approx(-detector.STEP)
    assert p_points[-1] - n_points[-1] == pytest.approx(detector.STEP)
    assert (p_points[-1] + n_points[-1]) / 2 == pytest.approx(1.0)
    assert p_points[-2] == pytest.approx(detector.rise_times(plan)[1] - detector.INPUT_LEAD + 100e-12)


def test_clock_is_high_for_its_high_time_from_each_rise():
    plan = [(0.8, -1, 12e-9), (0.8, 1, 4e-9)]
    text = detector.clock_source(plan, VDD)
    values = [float(x) for x in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    for rise in detector.rise_times(plan):
        assert np.interp(rise, t, v) == pytest.approx(VDD)
        assert np.interp(rise + HIGH - 0.1e-9, t, v) == pytest.approx(VDD)
        assert np.interp(rise - 0.2e-9, t, v) == pytest.approx(0.0)
    assert np.all(np.diff(t) >= 0)


def test_decisions_are_read_before_each_clock_fall():
    t, q, rises = q_wave([1, -1, -1, 1])
    assert detector.decisions_taken(t, q, VDD, rises) == [1, -1, -1, 1]


def test_a_decision_after_the_clock_fall_reads_the_one_before():
    t, q, rises = q_wave([1, -1, 1, -1], delay=HIGH + 0.2e-9)
    assert detector.decisions_taken(t, q, VDD, rises) == [-1, 1, -1, 1]


def test_a_run_that_stopped_early_fails():
    t, q, rises = q_wave([1, -1])
    with pytest.raises(detector.BenchError):
        detector.decisions_taken(t, q, VDD, rises + [rises[-1] + PERIOD])


def test_a_decision_between_the_logic_levels_fails():
    t, q, rises = q_wave([1, -1])
    q[t > EDGE + PERIOD + 1e-9] = VDD / 2
    with pytest.raises(detector.BenchError):
        detector.decisions_taken(t, q, VDD, rises)


def test_a_swapped_answer_is_wrong_and_the_first_decision_only_settles():
    plan = [(0.8, -1, 1), (0.8, 1, 1), (0.8, -1, 1), (0.9, 1, 1), (0.9, -1, 1)]
    assert detector.rights_by_level(plan, [1, 1, -1, 1, -1]) == {0.8: True, 0.9: True}
    assert detector.rights_by_level(plan, [-1, 1, -1, -1, 1]) == {0.8: True, 0.9: False}
    with pytest.raises(detector.BenchError):
        detector.rights_by_level(plan, [1, 1, -1])


@pytest.mark.parametrize("reverse", [False, True])
def test_range_is_the_longest_unbroken_run(reverse):
    levels = [0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85]
    right = [False, True, True, True, True, False, True]
    pairs = list(zip(levels, right))
    if reverse:
        pairs.reverse()
    assert detector.common_mode_range(dict(pairs)) == (0.60, 0.75)


def test_range_takes_the_higher_of_two_equal_runs():
    right = {0.6: True, 0.7: False, 0.8: True}
    assert detector.common_mode_range(right) == (0.8, 0.8)


def test_range_without_a_right_level_fails():
    with pytest.raises(detector.BenchError):
        detector.common_mode_range({0.6: False, 0.7: False})


@pytest.mark.parametrize("gain", [0.25, 4.0, -2.0])
def test_release_gain_known_answer(gain):
    delay = 0.6e-9
    t, clock, da, db, outa, outb = first_stage(gain, delay)
    found, found_delay = detector.release_gain(t, clock, da, db, outa, outb, VDD,
                                               [EDGE, EDGE + PERIOD])
    assert found == pytest.approx(gain, rel=0.03)
    assert found_delay == pytest.approx(delay, abs=20e-12)


def test_release_gain_of_twice_the_step_is_half():
    t, clock, da, db, outa, outb = first_stage(4.0, 0.6e-9, step=2 * detector.STEP)
    found, _ = detector.release_gain(t, clock, da, db, outa, outb, VDD, [EDGE, EDGE + PERIOD])
    assert found == pytest.approx(8.0, rel=0.03)


def test_release_gain_needs_a_latch_that_leaves_reset():
    t, clock, da, db, outa, outb = first_stage(4.0, 0.6e-9)
    with pytest.raises(detector.BenchError):
        detector.release_gain(t, clock, da, db, 0 * outa, 0 * outb, VDD, [EDGE, EDGE + PERIOD])


def test_white_noise_over_a_window_is_its_density_over_twice_the_window():
    f = np.logspace(3, 12, 4000)
    density = np.full_like(f, 3e-9)
    window = 0.5e-9
    expected = 3e-9 / np.sqrt(2 * window)
    assert detector.integrated_noise(f, density, window) == pytest.approx(expected, rel=0.02)
    assert detector.integrated_noise(f, density, window / 4) == pytest.approx(2 * expected, rel=0.02)


SENSE_LOG = """
term_cm_0_0 = 0.9402
term_cm_0_64 = 0.9790
term_cm_0_127 = 1.0144
term_cm_1_0 = 0.9405
term_cm_1_64 = 0.9791
term_cm_1_127 = 1.0140
dcc_cm = 0.9562
clock_swing = 0.4914
"""


def test_sense_high_is_the_higher_of_the_two_sense_blocks():
    found = detector.sense_figures(SENSE_LOG, VDD)
    assert found["sense_cm_high"] == pytest.approx(1.0144)
    assert found["term_cm_low"] == pytest.approx(0.9402)
    swapped = SENSE_LOG.replace("dcc_cm = 0.9562", "dcc_cm = 1.0500")
    assert detector.sense_figures(swapped, VDD)["sense_cm_high"] == pytest.approx(1.05)


def test_the_highest_code_is_found_in_either_swap():
    log = SENSE_LOG.replace("term_cm_1_127 = 1.0140", "term_cm_1_127 = 1.0200")
    assert detector.sense_figures(log, VDD)["sense_cm_high"] == pytest.approx(1.02)


@pytest.mark.parametrize("log", [
    SENSE_LOG.replace("dcc_cm = 0.9562\n", ""),
    SENSE_LOG.replace("term_cm_0_127 = 1.0144\n", ""),
    SENSE_LOG.replace("term_cm_0_127 = 1.0144", "term_cm_0_127 = garbled"),
    SENSE_LOG + "dcc_cm = 0.9\n",
    SENSE_LOG.replace("term_cm_0_127 = 1.0144", "term_cm_0_127 = 1.3"),
    SENSE_LOG.replace("term_cm_1_64 = 0.9791", "term_cm_1_64 = 1.0500"),
])
def test_missing_garbled_or_unordered_sense_figures_fail(log):
    with pytest.raises(detector.BenchError):
        detector.sense_figures(log, VDD)


def test_a_netlist_without_the_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias iref vbn vdd vss\n.ends bias\n")
    with pytest.raises(detector.BenchError):
        detector.check_cells(netlist)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_delay_either_way(rising):
    t = np.arange(0, EDGE + PERIOD, STEP)
    clock = np.where((t >= EDGE) & (t < EDGE + PERIOD / 2), VDD, 0.0)
    q = np.where(t >= EDGE + 1.3e-9, VDD, 0.0)
    if not rising:
        q = VDD - q
    assert detector.crossing_delay(t, clock, q, VDD, EDGE) == pytest.approx(1.3e-9, abs=2 * STEP)


def test_no_crossing_fails():
    t = np.arange(0, EDGE + PERIOD, STEP)
    clock = np.where(t >= EDGE, VDD, 0.0)
    with pytest.raises(detector.BenchError):
        detector.crossing_delay(t, clock, 0 * t, VDD, EDGE)
