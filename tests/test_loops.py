import numpy as np
import pytest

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


def test_garbled_parameters_raise():
    good = {"term_ohm": list(loops.design_term_table()), "r_prec_ohm": 400.0,
            "comparator_offset_v": 0.0, "duty": {"at_code0": 0.5, "gain_per_code": 0.0015}}
    loops.Plant.from_params(good)
    for key in good:
        broken = {k: v for k, v in good.items() if k != key}
        with pytest.raises(loops.LoopError):
            loops.Plant.from_params(broken)
    with pytest.raises(loops.LoopError):
        loops.Plant.from_params({**good, "comparator_offset_v": "7.5 mV"})
    with pytest.raises(loops.LoopError):
        loops.Plant.from_params({**good, "duty": {"at_code0": 0.5}})
    with pytest.raises(loops.LoopError):
        loops.Plant.from_params({**good, "r_prec_ohm": -400.0})
