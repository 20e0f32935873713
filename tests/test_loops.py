import numpy as np
import pytest

from benches import blocks, spice
from model import loops


def nominal(r_prec=400.0, offset=0.0, at_code0=0.5, gain=0.0015):
    return loops.Plant(loops.Termination(loops.design_term_table(), r_prec),
                       loops.Duty(at_code0, gain), loops.Comparator(offset))


def test_termination_known_answers():
    t = loops.Termination(loops.design_term_table())
    assert t.leg_ohm(0) == pytest.approx(59.0)
    # 1/50 = 1/59 + k/10324
    assert t.match_code() == pytest.approx(10324 * (1 / 50 - 1 / 59), abs=0.01)
    # the straight conductance line of the design table carries on past both ends
    assert t.leg_ohm(-32) == pytest.approx(1 / (1 / 59 - 32 / 10324))
    assert t.leg_ohm(95) == pytest.approx(1 / (1 / 59 + 95 / 10324))
    assert t.replica_ohm(64) == pytest.approx(8 * t.leg_ohm(32))


def test_extension_follows_the_end_slope():
    k = np.arange(64)
    table = 1 / (1 / 60 + k / 8000 + (k > 40) * (k - 40) / 4000)
    t = loops.Termination(table)
    assert 1 / t.leg_ohm(-10) == pytest.approx(1 / 60 - 10 / 8000)
    assert 1 / t.leg_ohm(70) == pytest.approx(1 / table[63] + 7 * (1 / 8000 + 1 / 4000))


@pytest.mark.parametrize("r_prec, decision", [(440.0, 1), (360.0, 0)])
def test_sign_for_a_resistance_above_and_below(r_prec, decision):
    plant = nominal(r_prec)
    rep = 8 * plant.termination.leg_ohm(32)
    v = plant.termination.sense(64, 0)
    # the replica node sits higher when the precision resistor is the larger
    assert v == pytest.approx(500e-6 * (r_prec - rep))
    assert plant.decision(0, 0, 64, 0) == decision
    assert plant.decision(0, 1, 64, 0) == 1 - decision


def test_swap_inverts_the_offset():
    plant = nominal(offset=5e-3)
    k = int(round(plant.termination.match_code())) + 32
    # an input below the offset: swap 0 reads "too high", swap 1 "too low"
    assert abs(plant.termination.sense(k, 0)) < 2e-3
    assert plant.decision(0, 0, k, 0) ^ 0 == 1
    assert plant.decision(0, 1, k, 0) ^ 1 == 0
    assert plant.termination.sense(k, 1) == pytest.approx(-plant.termination.sense(k, 0))


def test_mismatch_swaps_with_the_currents():
    t = loops.Termination(loops.design_term_table(), mismatch=0.02)
    v0, v1 = t.sense(64, 0), t.sense(64, 1)
    r_rep = t.replica_ohm(64)
    assert v0 == pytest.approx(500e-6 * (0.99 * 400 - 1.01 * r_rep))
    assert -v1 == pytest.approx(500e-6 * (1.01 * 400 - 0.99 * r_rep))
    # the mean of both polarities carries no mismatch
    assert (v0 - v1) / 2 == pytest.approx(500e-6 * (400 - r_rep))


def test_duty_known_answers():
    d = loops.Duty(0.45, 0.0015)
    assert d.duty(10) == pytest.approx(0.465)
    assert d.sense(0, 0) == pytest.approx((0.45 - 0.5) * 2 * 0.5)
    assert d.sense(0, 1) == pytest.approx(0.05)
    assert d.match_code() == pytest.approx(0.05 / 0.0015)


def test_dcc_bits_are_twos_complement():
    plant = nominal(at_code0=0.5)
    assert plant.decision(1, 0, 0, 0xF6) == 0     # code -10, duty below half
    assert plant.decision(1, 0, 0, 0x0A) == 1
    assert plant.decision(1, 1, 0, 0x0A) == 0


@pytest.mark.parametrize("table", [
    loops.design_term_table()[:63],
    np.where(np.arange(64) == 5, np.nan, loops.design_term_table()),
    -loops.design_term_table(),
    loops.design_term_table()[::-1],
    ["50"] * 64,
])
def test_garbled_table_raises(table):
    with pytest.raises((loops.LoopError, ValueError)):
        loops.Termination(table)


@pytest.mark.parametrize("call", [
    lambda p: p.termination.replica_ohm(128),
    lambda p: p.termination.leg_ohm(-33),
    lambda p: p.termination.replica_ohm(3.0),
    lambda p: p.termination.replica_ohm(True),
    lambda p: p.decision(2, 0, 64, 0),
    lambda p: p.decision(1, 0, 64, 256),
    lambda p: p.duty.duty(128),
])
def test_out_of_range_codes_raise(call):
    with pytest.raises(loops.LoopError):
        call(nominal())


GOOD = {"term_ohm": list(loops.design_term_table()), "r_prec_ohm": 400.0, "replica_ratio": 8.0,
        "comparator_offset_v": 0.0, "comparator_noise_v": 0.0,
        "duty": {"at_code0": 0.5, "gain_per_code": 0.0015, "clock_swing_v": 0.5}}


def test_garbled_parameters_raise():
    loops.Plant.from_params(GOOD)
    for key in GOOD:
        broken = {k: v for k, v in GOOD.items() if k != key}
        with pytest.raises(loops.LoopError):
            loops.Plant.from_params(broken)
    for key in GOOD["duty"]:
        with pytest.raises(loops.LoopError):
            loops.Plant.from_params({**GOOD, "duty": {k: v for k, v in GOOD["duty"].items() if k != key}})
    with pytest.raises(loops.LoopError):
        loops.Plant.from_params({**GOOD, "comparator_offset_v": "7.5 mV"})
    with pytest.raises(loops.LoopError):
        loops.Plant.from_params({**GOOD, "r_prec_ohm": -400.0})


# measured inputs

def test_plant_takes_the_measured_inputs():
    plant = loops.Plant.from_params({**GOOD, "replica_ratio": 7.9, "comparator_noise_v": 2e-3,
                                     "duty": {**GOOD["duty"], "clock_swing_v": 0.42}})
    assert plant.termination.replica_ohm(64) == pytest.approx(7.9 * plant.termination.leg_ohm(32))
    assert plant.duty.sense(10, 0) == pytest.approx(0.015 * 2 * 0.42)
    assert plant.comparator.noise_rms == 2e-3


def test_replica_ratio_known_answer_and_factor_two():
    table = loops.design_term_table()
    eight = loops.Termination(table)
    sixteen = loops.Termination(table, replica_ratio=16)
    assert sixteen.replica_ohm(70) == pytest.approx(2 * eight.replica_ohm(70))
    # 1/50 = 1/59 + k/10324 at ratio 8; at ratio 7.9 the leg to match is 400/7.9 ohm
    low = loops.Termination(table, replica_ratio=7.9)
    assert low.match_code() == pytest.approx(10324 * (7.9 / 400 - 1 / 59), abs=0.01)
    # a smaller ratio needs a larger leg, so a lower code
    assert low.match_code() < eight.match_code()


def test_replica_ratio_sets_the_sign():
    table = loops.design_term_table()
    k = int(round(loops.Termination(table).match_code())) + 32
    assert loops.Termination(table, replica_ratio=8.4).sense(k, 0) < 0
    assert loops.Termination(table, replica_ratio=7.6).sense(k, 0) > 0


@pytest.mark.parametrize("ratio", [0, -8, 1.0, 64, float("nan"), "eight", None])
def test_garbled_replica_ratio_raises(ratio):
    with pytest.raises(loops.LoopError):
        loops.Termination(loops.design_term_table(), replica_ratio=ratio)


def test_clock_swing_scales_the_duty_sense():
    narrow, wide = loops.Duty(0.48, 0.0015, 0.25), loops.Duty(0.48, 0.0015, 0.5)
    assert wide.sense(0, 0) == pytest.approx(2 * narrow.sense(0, 0))
    assert narrow.sense(0, 0) == pytest.approx(-0.02 * 2 * 0.25)
    assert narrow.sense(0, 1) > 0
    assert narrow.match_code() == wide.match_code()


@pytest.mark.parametrize("swing", [0, -0.5, 1.2, float("inf"), "0.5 V"])
def test_garbled_clock_swing_raises(swing):
    with pytest.raises(loops.LoopError):
        loops.Duty(0.5, 0.0015, swing)


def test_comparator_noise_known_answer():
    # one sigma above the threshold: about 84% ones
    comparator = loops.Comparator(0.0, 1e-3, seed=5)
    share = np.mean([comparator.decide(1e-3) for _ in range(20000)])
    assert share == pytest.approx(0.8413, abs=0.01)
    # twice the noise: about 69%
    comparator = loops.Comparator(0.0, 2e-3, seed=5)
    share = np.mean([comparator.decide(1e-3) for _ in range(20000)])
    assert share == pytest.approx(0.6915, abs=0.01)
    # fixed seeds repeat, and another seed draws other noise
    def draws(seed):
        comparator = loops.Comparator(0.0, 1e-3, seed=seed)
        return [comparator.decide(0.0) for _ in range(64)]

    assert draws(9) == draws(9)
    assert draws(9) != draws(10)


def test_noiseless_comparator_is_exact():
    comparator = loops.Comparator(1e-3)
    assert comparator.decide(-0.99e-3) == 1
    assert comparator.decide(-1.01e-3) == 0


@pytest.mark.parametrize("noise", [-1e-3, float("nan"), "1 mV"])
def test_garbled_comparator_noise_raises(noise):
    with pytest.raises(loops.LoopError):
        loops.Comparator(0.0, noise)


# replica ratio from the replica and leg tables

def replica_table(ratio, codes, legs):
    return ratio * np.asarray(legs)[codes]


def test_replica_figures_known_answer():
    legs = loops.design_term_table()
    codes = np.arange(25, 36)
    found = blocks.replica_figures(codes, replica_table(8.0, codes, legs), legs)
    assert found["replica_ratio"] == pytest.approx(8.0)
    # 8 legs meet 400 ohm where the leg is 50 ohm
    assert found["replica_match_code"] == pytest.approx(10324 * (1 / 50 - 1 / 59), abs=0.05)
    assert found["replica_ratio_low"] == pytest.approx(8.0) and found["replica_ratio_high"] == pytest.approx(8.0)


def test_replica_figures_factor_two():
    legs = loops.design_term_table()
    codes = np.arange(0, 64)
    found = blocks.replica_figures(codes, replica_table(16.0, codes, legs), legs, r_prec=800.0)
    assert found["replica_ratio"] == pytest.approx(16.0)
    assert found["replica_match_code"] == pytest.approx(10324 * (1 / 50 - 1 / 59), abs=0.05)


def test_replica_figures_reads_the_ratio_at_the_match():
    legs = loops.design_term_table()
    codes = np.arange(20, 41)
    # a ratio that drifts with code: the loop settles where the replica meets the resistor
    ratio = 8.0 + 0.01 * (codes - 30)
    found = blocks.replica_figures(codes, ratio * legs[codes], legs)
    match = found["replica_match_code"]
    assert found["replica_ratio"] * np.interp(match, codes, legs[codes]) == pytest.approx(400.0, rel=1e-3)
    assert (found["replica_ratio_low"], found["replica_ratio_high"]) == pytest.approx((7.9, 8.1))


@pytest.mark.parametrize("codes, replica", [
    (np.arange(25, 36), None),                       # rising replica
    (np.arange(25, 36), "nan"),
    (np.arange(25, 35), "short"),
    (np.arange(25, 36) * 1.0, "float codes"),
    (np.arange(58, 69), "past the table"),
    (np.arange(25, 26), "one code"),
])
def test_replica_figures_refuse_garbled_input(codes, replica):
    legs = loops.design_term_table()
    inside = np.clip(codes.astype(int), 0, 63)
    table = 8.0 * legs[inside]
    if replica is None:
        table = table[::-1]
    elif replica == "nan":
        table[3] = np.nan
    elif replica == "short":
        codes = np.arange(25, 36)
    with pytest.raises(blocks.BlockError):
        blocks.replica_figures(codes, table, legs)


def test_replica_ratio_of_the_transistors_at_tt(tmp_path):
    header = tmp_path / "header.spice"
    text, corner = spice.header("tt")
    header.write_text(text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice.leaf_netlist(["term", "term_sense"]))
    legs = blocks.term_sweep(header, netlist, corner["vdd"], tmp_path / "term")
    found = blocks.replica_ratio(header, netlist, corner["vdd"], legs, tmp_path / "replica")
    # drawn 1:8, each replica unit eight driver units in series
    assert found["replica_ratio"] == pytest.approx(8.0, rel=0.01)
    assert abs(found["replica_match_code"] - loops.Termination(legs).match_code()) < 1
    assert found["replica_ratio_high"] - found["replica_ratio_low"] < 0.01
