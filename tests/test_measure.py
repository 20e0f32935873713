import numpy as np
import pytest

from model import measure

UI = 500e-12


def nrz(bits, levels=None, ramp=0.05, points=40, ui=UI, stretch=0.0):
    """Piecewise-linear NRZ: each bit ramps from the previous level over ramp*UI.

    With stretch, even bits last (1 + stretch) UI and odd bits (1 - stretch) UI.
    """
    bits = np.asarray(bits)
    if levels is None:
        levels = np.where(bits > 0, 0.2, -0.2)
    t, v = [], []
    previous, start = levels[0], 0.0
    for k, level in enumerate(levels):
        length = ui * (1 + stretch if k % 2 == 0 else 1 - stretch)
        local = np.linspace(0, length, points, endpoint=False)
        shape = np.clip(local / (ramp * ui), 0, 1)
        t.append(start + local)
        v.append(previous + (level - previous) * shape)
        previous, start = level, start + length
    return np.concatenate(t), np.concatenate(v)


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_align_finds_latency_and_errors():
    sent = measure.prbs7(300)
    received = np.concatenate([np.zeros(7, dtype=np.int8), sent[:200]])
    errors, count, lag = measure.align(received, sent, 20)
    assert (errors, lag) == (0, -7)
    assert count == 200
    late = measure.align(sent[30:180], sent, 40)
    assert late == (0, 150, 30)
    received[50] ^= 1
    received[90] ^= 1
    received[150] ^= 1
    assert measure.align(received, sent, 20)[0] == 3


def test_inverted_stream_is_all_errors():
    sent = measure.prbs7(200)
    errors, count, _ = measure.align(1 - sent[:150], sent, 0)
    assert errors == count == 150
    assert measure.align(1 - sent[:150], sent, 10)[0] >= 40


def test_eye_height_from_known_isi():
    sent = measure.prbs7(160)
    polar = 2 * sent.astype(float) - 1
    levels = 0.2 * polar + 0.05 * np.concatenate([[polar[0]], polar[:-1]])
    t, v = nrz(sent, levels)
    result = measure.eye(t, v, UI, 0.0, 140, sent, 4)
    assert result["height"] == pytest.approx(0.3, abs=0.005)
    assert result["errors"] == 0 and result["bits"] == 140 and result["lag"] == 0
    late = measure.eye(t, v, UI, 10 * UI, 140, sent, 20)
    assert late["lag"] == 10 and late["height"] == pytest.approx(0.3, abs=0.005)


def test_eye_width_from_duty_distortion():
    # crossings alternate between 0 and +0.2 UI, so the eye is 0.8 UI wide and centred at 0.6 UI
    sent = measure.prbs7(160)
    t, v = nrz(sent, ramp=0.02, points=200, stretch=0.2)
    result = measure.eye(t, v, UI, 0.0, 140, sent, 4)
    assert result["width"] == pytest.approx(0.8, abs=0.035)
    assert result["height"] == pytest.approx(0.4, abs=0.01)
    assert result["centre"] == pytest.approx(0.6 * UI, abs=0.04 * UI)


def test_eye_of_inverted_signal_fails_bits():
    sent = measure.prbs7(160)
    t, v = nrz(sent)
    result = measure.eye(t, -v, UI, 0.0, 140, sent, 4)
    assert result["height"] < 0
    assert result["errors"] >= 40


def clock_and_data(delay, period=1e-9, n=8, step=1e-12):
    t = np.arange(0, n * period, step)
    clock = np.where((t % period) < period / 2, 0.4, -0.4)
    # data toggles every period, `delay` after each clock fall, with a 20 ps ramp
    data = np.zeros_like(t)
    level = -0.4
    falls = np.arange(n) * period + period / 2
    for time in falls:
        start = time + delay
        mask = t >= start
        data[mask] = level + (-2 * level) * np.clip((t[mask] - start) / 20e-12, 0, 1)
        level = -level
    # smooth the clock edges too (20 ps)
    kernel = np.ones(20) / 20
    clock = np.convolve(clock, kernel, mode="same")
    return t, clock, data


def test_launch_margin_known_delay():
    t, clock, data = clock_and_data(150e-12)
    margin = measure.launch_margin(t, clock, data, 500e-12, True, t_from=0.2e-9)
    # data edge: 20-80% is 12 ps, so the half edge is 10 ps; D is 160 ps to the crossing
    assert margin == pytest.approx(150e-12, abs=3e-12)


def test_launch_margin_catches_wrong_edge():
    t, clock, data = clock_and_data(150e-12)
    wrong = measure.launch_margin(t, clock, data, 500e-12, False, t_from=0.2e-9)
    assert wrong < 0


def test_worst_both_orders():
    assert measure.worst({"a": 3.0, "b": 1.0}) == ("b", 1.0)
    assert measure.worst({"b": 1.0, "a": 3.0}) == ("b", 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.worst({"a": float("nan"), "b": 1.0})
    with pytest.raises(measure.MeasurementError):
        measure.worst({})


def test_energy_per_bit():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -20e-3)
    assert measure.energy_per_bit(t, current, 1.2, 2e9, 1e-9, 9e-9) == pytest.approx(12e-12)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, v)


def test_eye_outside_waveform_fails():
    sent = measure.prbs7(50)
    t, v = nrz(sent[:20])
    with pytest.raises(measure.MeasurementError):
        measure.eye(t, v, UI, 0.0, 40, sent, 4)


def test_sampling_margin_both_sides():
    clock = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert measure.sampling_margin(clock, np.array([1.3, 2.9]) * 1e-9) == pytest.approx(0.1e-9)
    assert measure.sampling_margin(clock, np.array([2.9, 1.3]) * 1e-9) == pytest.approx(0.1e-9)
    assert measure.sampling_margin(clock, np.array([1.2, 2.6]) * 1e-9) == pytest.approx(0.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin(clock, [])


def test_edge_times_known_ramp_and_runt():
    # 100 ps full ramps give 60 ps 20-80% edges; a runt pulse that never settles gives NaN
    t = np.arange(0, 4e-9, 1e-12)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 2.5e-9, 2.53e-9, 4e-9],
                  [-0.2, -0.2, 0.2, 0.2, -0.2, -0.2, 0.05, 0.05])
    v[t > 2.53e-9] = np.interp(t[t > 2.53e-9], [2.53e-9, 2.56e-9, 4e-9], [0.05, -0.2, -0.2])
    middle, edges = measure.edge_times(t, v)
    assert edges[0] == pytest.approx(60e-12, abs=2e-12)
    assert edges[1] == pytest.approx(60e-12, abs=2e-12)
    assert np.isnan(edges[2]) and np.isnan(edges[3])


def test_launch_margin_late_launch():
    # D near 400 ps leaves 100 ps to the far end of the window, less the 10 ps half edge
    t, clock, data = clock_and_data(390e-12)
    margin = measure.launch_margin(t, clock, data, 500e-12, True, t_from=0.2e-9)
    assert margin == pytest.approx(90e-12, abs=3e-12)


def test_launch_margin_fails_on_runt_edge():
    t, clock, _ = clock_and_data(150e-12)
    # transitions 150 ps after each clock fall; the rise at 2.65 ns stops at a quarter of the swing
    starts = np.arange(8) * 1e-9 + 0.65e-9
    levels = np.array([0.4, -0.4, 0.1, -0.4, 0.4, -0.4, 0.4, -0.4])
    points = np.concatenate([[0.0], np.ravel(np.column_stack([starts, starts + 20e-12]))])
    values = np.concatenate([[-0.4], np.ravel(np.column_stack([np.roll(levels, 1), levels]))])
    values[1] = -0.4
    data = np.interp(t, points, values)
    with pytest.raises(measure.MeasurementError):
        measure.launch_margin(t, clock, data, 500e-12, True, t_from=0.2e-9)
    data = np.interp(t, points, np.where(values == 0.1, 0.4, values))
    assert measure.launch_margin(t, clock, data, 500e-12, True, t_from=0.2e-9) > 100e-12


def test_slowest_edge_known_and_runt():
    t = np.arange(0, 5e-9, 1e-12)
    ramp = [0, 1e-9, 1.1e-9, 2e-9, 2.2e-9, 3e-9, 3.1e-9, 5e-9]
    v = np.interp(t, ramp, [-0.2, -0.2, 0.2, 0.2, -0.2, -0.2, 0.2, 0.2])
    # 100 ps and 200 ps ramps: 60 and 120 ps from 20% to 80%, in either order
    assert measure.slowest_edge(t, v) == pytest.approx(120e-12, abs=2e-12)
    swapped = np.interp(t, ramp, [-0.2, -0.2, 0.2, 0.2, -0.2, -0.2, 0.2, 0.2][::-1])
    assert measure.slowest_edge(t, swapped) == pytest.approx(120e-12, abs=2e-12)
    runt = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9, 4e-9, 4.1e-9, 5e-9],
                     [-0.2, -0.2, 0.2, 0.2, 0.05, 0.05, 0.2, 0.2, -0.2, -0.2])
    with pytest.raises(measure.MeasurementError):
        measure.slowest_edge(t, runt)
    with pytest.raises(measure.MeasurementError):
        measure.slowest_edge(t[:3], v[:3])


def test_energy_counts_a_step_only_inside_its_window():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t >= 4e-9) & (t < 6e-9), -30e-3, -10e-3)
    # 2 ns of 30 mA and 4 ns of 10 mA over 6 ns is 16.67 mA, 10 pJ/bit at 1.2 V and 2 Gb/s
    assert measure.energy_per_bit(t, current, 1.2, 2e9, 2e-9, 8e-9) == pytest.approx(10e-12, rel=2e-3)
    assert measure.energy_per_bit(t, current, 1.2, 2e9, 6.5e-9, 9.5e-9) == pytest.approx(6e-12, rel=2e-3)


@pytest.mark.parametrize("call", [
    lambda t, v: measure.energy_per_bit(t, v, 1.2, 2e9, 0.0, 1.0),
    lambda t, v: measure.launch_margin(t, v, v, 500e-12, True),
    lambda t, v: measure.slowest_edge(t, v),
    lambda t, v: measure.eye(t, v, UI, 0.0, 4, measure.prbs7(8), 2),
])
@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0]),
])
def test_every_measurement_fails_on_garbled_input(call, t, v):
    with pytest.raises(measure.MeasurementError):
        call(t, v)


def test_energy_and_sampling_reject_bad_figures():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(t, np.ones_like(t), 0.0, 2e9, 0.1e-9, 0.9e-9)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin([1e-9, float("nan")], [1.2e-9])


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_cycle_known_and_inverted(duty):
    t = np.arange(0, 10e-9, 1e-12)
    phase = (t - 0.3e-9) % 1e-9
    v = np.where(phase < duty * 1e-9, 0.25, -0.25)
    v = np.convolve(v, np.ones(30) / 30, mode="same")
    assert measure.duty_cycle(t[100:-100], v[100:-100]) == pytest.approx(duty, abs=0.002)
    assert measure.duty_cycle(t[100:-100], -v[100:-100]) == pytest.approx(1 - duty, abs=0.002)


def test_duty_cycle_fails_without_a_period():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(t, np.sin(2 * np.pi * t / 4e-9))
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(t, np.full_like(t, float("nan")))


def tail_case(after_rise, after_fall, base=-0.02):
    """A clock crossing up at 0.3 ns and down at 0.8 ns of every period, and a tail margin that
    starts at base at each crossing and climbs at the given slope (V/ns) until the next one."""
    t = np.arange(0, 8e-9, 1e-12)
    phase = (t - 0.3e-9) % 1e-9
    clock = np.where(phase < 0.5e-9, 0.2, -0.2)
    clock = np.convolve(clock, np.ones(41) / 41, mode="same")
    since = np.where(phase < 0.5e-9, phase, phase - 0.5e-9)
    slope = np.where(phase < 0.5e-9, after_rise, after_fall)
    margin = base + slope * since * 1e9
    keep = (t > 0.1e-9) & (t < 7.9e-9)
    return t[keep], margin[keep], clock[keep]


def test_tail_margins_known_answer():
    t, margin, clock = tail_case(0.2, 0.2)
    settled, crossing = measure.tail_margins(t, margin, clock)
    assert settled == pytest.approx(-0.02 + 0.2 * 0.4, abs=1e-3)
    assert crossing == pytest.approx(-0.02, abs=1e-3)


def test_tail_margins_reads_400_ps_not_half_or_double():
    t, margin, clock = tail_case(0.2, 0.2)
    assert measure.tail_margins(t, margin, clock)[0] != pytest.approx(-0.02 + 0.2 * 0.2, abs=5e-3)
    assert measure.tail_margins(t, 2 * margin, clock)[0] == pytest.approx(2 * 0.06, abs=2e-3)
    assert measure.tail_margins(t, margin, clock, delay=200e-12)[0] == pytest.approx(0.02, abs=1e-3)


@pytest.mark.parametrize("after_rise, after_fall", [(0.2, 0.3), (0.3, 0.2)])
def test_tail_margins_take_the_worse_edge_either_way(after_rise, after_fall):
    t, margin, clock = tail_case(after_rise, after_fall)
    settled, _ = measure.tail_margins(t, margin, clock)
    assert settled == pytest.approx(0.06, abs=1e-3)
    settled_inverted, _ = measure.tail_margins(t, margin, -clock)
    assert settled_inverted == pytest.approx(0.06, abs=1e-3)


def test_tail_margins_fail_on_missing_or_garbled_input():
    t, margin, clock = tail_case(0.2, 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.tail_margins(t, margin, np.full_like(t, 0.2))
    with pytest.raises(measure.MeasurementError):
        measure.tail_margins(t, margin[:-5], clock)
    with pytest.raises(measure.MeasurementError):
        measure.tail_margins(t, np.where(t > 4e-9, np.nan, margin), clock)
    with pytest.raises(measure.MeasurementError):
        measure.tail_margins([], [], [])
    with pytest.raises(measure.MeasurementError):
        measure.tail_margins(t[:300], margin[:300], clock[:300])


def test_nearest_offsets_known_answer_and_sign():
    edges = np.array([1.0, 2.0, 3.0]) * 1e-9
    offsets = measure.nearest_offsets(edges, np.array([1.2, 2.9]) * 1e-9)
    assert offsets == pytest.approx([-0.2e-9, 0.1e-9])
    # the same pairs with the roles swapped turn the sign; references beyond the edges are left out
    early, late = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9, np.array([1.3, 2.3, 3.3]) * 1e-9
    assert measure.nearest_offsets(early, late) == pytest.approx([-0.3e-9] * 3)
    assert measure.nearest_offsets(late, early) == pytest.approx([0.3e-9] * 2)
    assert measure.nearest_offsets(edges[::-1], [2.4e-9]) == pytest.approx([-0.4e-9])


def test_nearest_offsets_fails_on_missing_or_garbled_edges():
    with pytest.raises(measure.MeasurementError):
        measure.nearest_offsets([1e-9], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.nearest_offsets([1e-9, 2e-9], [3e-9])
    with pytest.raises(measure.MeasurementError):
        measure.nearest_offsets([1e-9, float("nan")], [1.5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.nearest_offsets([1e-9, 2e-9], [])
