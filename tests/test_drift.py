import numpy as np
import pytest

from benches import blocks, drift
from model import loops, measure
from model.lane import LaneModel, LaneParams


def lfsr(n, order, tap, state):
    bits = []
    for _ in range(n):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        bits.append(new)
        state = ((state << 1) | new) & ((1 << order) - 1)
    return np.array(bits, dtype=np.int8)


# prbs

def test_prbs31_prefix():
    bits = drift.prbs31(40)
    # from the all-ones seed the first 28 bits are 1 ^ 1, then the x^28 tap reaches them
    assert bits[:28].sum() == 0
    assert list(bits[28:31]) == [1, 1, 1]
    assert np.array_equal(drift.prbs31(5000), lfsr(5000, 31, 28, (1 << 31) - 1))


def test_prbs31_recurrence_over_long_run():
    bits = drift.prbs31(1_000_000).astype(int)
    assert np.all(bits[31:] == bits[:-31] ^ bits[3:-28])
    assert abs(bits.mean() - 0.5) < 1e-2


def test_prbs_period():
    bits = drift.prbs(3 * 127, 7, 6)
    assert np.array_equal(bits, measure.prbs7(3 * 127))
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(not np.array_equal(bits[:127], bits[p:p + 127]) for p in range(1, 127))
    assert bits[:127].sum() == 64


def test_prbs31_polynomial_is_primitive():
    # x^(2^31 - 1) = 1 modulo x^31 + x^28 + 1, and 2^31 - 1 is prime, so the period is 2^31 - 1
    poly = (1 << 31) | (1 << 28) | 1

    def multiply(a, b):
        product = 0
        while b:
            if b & 1:
                product ^= a
            a <<= 1
            if a >> 31:
                a ^= poly
            b >>= 1
        return product

    x = 2
    for _ in range(31):
        x = multiply(x, x)
    assert x == 2


@pytest.mark.parametrize("n", [0, -5, 2.5, True])
def test_prbs_refuses_bad_length(n):
    with pytest.raises(drift.DriftError):
        drift.prbs(n)


# interpolation

def table(scale):
    return scale * np.linspace(60.0, 40.0, 64)


POINTS = {
    (-40.0, 1.14): {"i_tail": 10e-3, "term_ohm": table(1.0)},
    (-40.0, 1.26): {"i_tail": 12e-3, "term_ohm": table(1.1)},
    (125.0, 1.14): {"i_tail": 11e-3, "term_ohm": table(1.2)},
    (125.0, 1.26): {"i_tail": 14e-3, "term_ohm": table(1.3)},
    (27.0, 1.2): {"i_tail": 11.5e-3, "term_ohm": table(1.05)},
}


def test_interpolation_exact_at_measured_points():
    for (t, v), values in POINTS.items():
        got = drift.interpolate(POINTS, t, v)
        assert got["i_tail"] == pytest.approx(values["i_tail"], rel=1e-12)
        assert np.allclose(got["term_ohm"], values["term_ohm"], rtol=1e-12)


def test_interpolation_linear_between_points():
    # along the -40 C edge the inner point has no weight
    got = drift.interpolate(POINTS, -40.0, 1.2)
    assert got["i_tail"] == pytest.approx(11e-3)
    got = drift.interpolate(POINTS, -40.0, 1.17)
    assert got["i_tail"] == pytest.approx(10.5e-3)
    # from the inner point to the 125 C edge at its own supply
    edge = drift.interpolate(POINTS, 125.0, 1.2)["i_tail"]
    assert edge == pytest.approx(12.5e-3)
    middle = drift.interpolate(POINTS, 76.0, 1.2)["i_tail"]
    assert middle == pytest.approx((11.5e-3 + edge) / 2)


def test_interpolation_with_inner_point_on_an_edge():
    points = {key: value for key, value in POINTS.items() if key != (27.0, 1.2)}
    points[(125.0, 1.2)] = {"i_tail": 20e-3, "term_ohm": table(1.25)}
    assert drift.interpolate(points, 125.0, 1.2)["i_tail"] == pytest.approx(20e-3)
    assert drift.interpolate(points, 125.0, 1.14)["i_tail"] == pytest.approx(11e-3)
    assert drift.interpolate(points, -40.0, 1.2)["i_tail"] == pytest.approx(11e-3)


def test_interpolation_refuses_garbled_input():
    with pytest.raises(drift.DriftError):
        drift.interpolate(POINTS, 130.0, 1.2)
    with pytest.raises(drift.DriftError):
        drift.interpolate({k: v for k, v in POINTS.items() if k != (125.0, 1.26)}, 27.0, 1.2)
    broken = dict(POINTS)
    broken[(27.0, 1.2)] = {"i_tail": float("nan"), "term_ohm": table(1.0)}
    with pytest.raises(drift.DriftError):
        drift.interpolate(broken, 27.0, 1.2)


# headers

HEADER = "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_header_rewrite():
    text = drift.condition_header(HEADER, -40, 1.14)
    assert ".temp -40\n" in text and ".param vdd=1.14\n" in text
    assert ".lib models mos_tt" in text and "27" not in text


@pytest.mark.parametrize("text", [
    "* tt\n.lib models mos_tt\n.param vdd=1.2\n",
    "* tt\n.temp 27\n.lib models mos_tt\n",
    HEADER + ".temp 125\n",
])
def test_header_rewrite_refuses(text):
    with pytest.raises(drift.DriftError):
        drift.condition_header(text, 125, 1.26)


def test_conditions():
    points = drift.conditions(125, 1.14)
    assert [(t, v) for _, t, v, _ in points] == [(-40, 1.083), (-40, 1.197), (125, 1.083), (125, 1.197),
                                                  (125, 1.14)]
    assert [own for *_, own in points] == [False] * 4 + [True]


def test_sweep_reaches_both_ends_at_both_supplies():
    temps, supplies = drift.sweep(27, 1.2)
    assert temps.min() == -40 and temps.max() == 125
    for end in (-40, 125):
        assert set(supplies[temps == end]) == {1.14, 1.2, 1.26}
    assert np.all(np.abs(np.diff(temps)) <= 2 * 165 / drift.RAMP_SEGMENTS * 1.05)


# segment eye and errors

def test_segment_eye_and_errors_on_known_stream():
    labels = drift.prbs31(1000)
    values = 0.1 * (2.0 * labels - 1)
    values[10] = 0.03 * (2 * labels[10] - 1)
    assert drift.segment_eye(values, labels) == pytest.approx(0.13)
    quiet = np.zeros(values.size)
    assert drift.count_errors(values, labels, quiet, quiet) == 0
    assert drift.count_errors(-values, labels, quiet, quiet) == labels.size
    assert drift.segment_eye(-values, labels) < 0
    noise = np.zeros(values.size)
    noise[:5] = -0.2 * (2.0 * labels[:5] - 1)
    assert drift.count_errors(values, labels, noise, quiet) == 5


def test_segment_eye_refuses_garbled_input():
    with pytest.raises(drift.DriftError):
        drift.segment_eye([0.1, -0.1], [1, 2])
    with pytest.raises(drift.DriftError):
        drift.segment_eye([0.1, np.nan], [1, 0])
    with pytest.raises(drift.DriftError):
        drift.segment_eye([0.1, 0.2], [1, 1])
    with pytest.raises(drift.DriftError):
        drift.segment_eye([0.1, 0.2, 0.3], [1, 0])


def test_rate_estimate():
    labels = np.array([1, 0] * 50)
    values = 0.01 * (2.0 * labels - 1)
    # 5 sigma of 2 mV noise on every sample
    assert drift.log10_rate(values, labels, np.zeros(100), 2e-3, 2e-12) == pytest.approx(np.log10(2.8665e-7), abs=1e-3)
    # a slope of 1 mV/ps adds 2 mV of jitter noise: sigma rises by sqrt(2)
    q = 5 / np.sqrt(2)
    from scipy.stats import norm
    assert drift.log10_rate(values, labels, np.full(100, 1e9), 2e-3, 2e-12) == pytest.approx(
        np.log10(norm.sf(q)), abs=1e-6)
    with pytest.raises(drift.DriftError):
        drift.log10_rate(values, labels, np.zeros(100), 0.0, 0.0)


# samples against the model's waveform

@pytest.mark.parametrize("duty_error", [0.0, 0.03, -0.03])
def test_far_samples_match_the_model_waveform(duty_error):
    model = LaneModel(LaneParams(duty_error=duty_error))
    pre, post, length = 1, 18, 512
    phase, cursor = drift.sampling_point(model, pre, post, length)
    bits = drift.prbs31(length + 400)
    first, count = length + 1, 200
    values, _ = drift.far_samples(model, bits, first, count, pre, post, phase, cursor, duty_error, length)
    t, v = model.far_end(bits[:first + count + cursor + 2], pre, post)
    times = (np.arange(first, first + count) + cursor) * model.params.ui + phase
    # only bit 0, older than the kernel, is left out
    assert np.max(np.abs(values - np.interp(times, t, v))) < 0.5e-3
    assert drift.segment_eye(values, bits[first:first + count]) > 0.05


def test_duty_error_clipped_for_a_reversed_gain():
    values = {"duty_at_code0": 0.44, "duty_gain": -0.0017}
    assert drift.duty_error(values, 127, 126) == pytest.approx(-0.25)
    assert drift.duty_error(values, 0, 0) == pytest.approx(-0.06)
    assert drift.duty_error({"duty_at_code0": 0.44, "duty_gain": 0.0017}, 40, 30) == pytest.approx(-0.009)


# loop inputs

def synthetic_clock(path, duty, low, high, columns=3):
    """The clock run's columns (time, differential clock and ckp), a row every 2 ps."""
    t = np.arange(0, blocks.CLOCK_STOP, 2e-12)
    phase = (t % 1e-9) / 1e-9
    ckp = np.where(phase < duty, high, low)
    data = np.column_stack([t, 2 * ckp - (high + low), ckp])[:, :columns]
    np.savetxt(path / "clock.txt", data)


@pytest.mark.parametrize("duty, swing", [(0.45, 0.5), (0.55, 0.25)])
def test_clock_case_reads_duty_and_swing(tmp_path, monkeypatch, duty, swing):
    monkeypatch.setattr(drift.spice, "run", lambda deck, rundir, name: synthetic_clock(rundir, duty, 1.2 - swing, 1.2))
    found, width = drift.clock_case("header", "cells", 1.2, tmp_path, 0.45, 0)
    assert found == pytest.approx(duty, abs=0.003)
    assert width == pytest.approx(swing, rel=1e-9)


def test_clock_case_refuses_a_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.spice, "run", lambda deck, rundir, name: synthetic_clock(rundir, 0.5, 0.7, 1.2, 2))
    with pytest.raises(drift.DriftError):
        drift.clock_case("header", "cells", 1.2, tmp_path, 0.45, 0)


def test_plant_params_carry_the_measured_inputs():
    values = {"term_ohm": table(1.0), "replica_ratio": 7.95, "duty_at_code0": 0.47, "duty_gain": 0.0016,
              "clock_swing_v": 0.48, "comparator_noise_v": 1e-4}
    params = drift.plant_params(values, seed=7)
    plant = loops.Plant.from_params(params)
    assert plant.termination.replica_ratio == 7.95
    assert plant.duty.swing == 0.48
    assert plant.comparator.noise_rms == 1e-4
    assert params["comparator_seed"] == 7
    for key in ("replica_ratio", "clock_swing_v", "comparator_noise_v"):
        with pytest.raises(KeyError):
            drift.plant_params({k: v for k, v in values.items() if k != key})


def test_loop_inputs_interpolate_between_conditions():
    points = {key: {**value, "replica_ratio": 8.0 + 0.01 * key[0] / 125, "clock_swing_v": 0.5 - 0.0002 * key[0]}
              for key, value in POINTS.items()}
    middle = drift.interpolate(points, 42.5, 1.2)
    assert middle["clock_swing_v"] == pytest.approx(0.5 - 0.0002 * 42.5)
    assert middle["replica_ratio"] == pytest.approx(8.0 + 0.01 * 42.5 / 125)
