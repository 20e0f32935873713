import math

import numpy as np
import pytest

from model import mcml_delay as md

PS = 1e-12
FF = 1e-15


def paper_rows(co1, co2, ca1, ca2, gdp1, gdp2, gm3, gm5):
    """Table 4 columns as two states of two branches (fF, uS)."""
    rows = []
    for state in (0, 1):
        rows.append({"co": co1[state] * FF, "ca": ca1[state] * FF,
                     "gdp": gdp1[state] * 1e-6, "gm": gm3[state] * 1e-6})
        rows.append({"co": co2[state] * FF, "ca": ca2[state] * FF,
                     "gdp": gdp2[state] * 1e-6, "gm": gm5[state] * 1e-6})
    return rows


# "Simple and Accurate Model for the Propagation Delay in MCML Gates", Section 4.1
# (65 nm) and Section 4.2 (28 nm FD-SOI): Table 4 and the time constants and tPD
# quoted from it
PAPER_CASES = [
    (paper_rows((0.833, 0.962), (1.164, 1.044), (0.968, 0.779), (0.569, 0.740),
                (35.11, 66.25), (66.16, 34.95), (149.2, 8.900), (8.800, 149.4)),
     9.66, 19.78, 24.32),
    (paper_rows((0.426, 0.518), (0.636, 0.543), (0.530, 0.433), (0.317, 0.411),
                (16.76, 49.33), (48.30, 16.66), (141.0, 1.440), (1.440, 140.97)),
     5.94, 16.1, 17.7),
]


@pytest.mark.parametrize("rows, tau_a, tau_o, tpd", PAPER_CASES)
def test_paper_worked_figures(rows, tau_a, tau_o, tpd):
    mean = md.averaged(rows)
    assert mean["ca"] / mean["gm"] == pytest.approx(tau_a * PS, rel=0.01)
    assert mean["co"] / mean["gdp"] == pytest.approx(tau_o * PS, rel=0.01)
    assert md.step_delay(mean["co"] / mean["gdp"], mean["ca"] / mean["gm"]) == \
        pytest.approx(tpd * PS, rel=0.01)


def test_step_delay_known_answer_both_orders():
    expected = 20 * math.log(2) + 10 * math.log(3)
    assert md.step_delay(20 * PS, 10 * PS) == pytest.approx(expected * PS, rel=1e-9)
    assert md.step_delay(10 * PS, 20 * PS) == pytest.approx(expected * PS, rel=1e-9)
    assert md.step_delay(20 * PS, 10 * PS) != pytest.approx((20 * math.log(3) + 10 * math.log(2)) * PS)


def brute_force_delay(tau_o, tau_a, ramp, step=0.005 * PS):
    """Charging branch of the paper's Figure 6a, integrated step by step."""
    t = np.arange(0, ramp + 40 * (tau_o + tau_a), step)
    current = np.clip(t / ramp, 0, 1) if ramp > 0 else np.ones_like(t)
    inner = output = 0.0
    level = np.empty_like(t)
    for k, drive in enumerate(current):
        inner += step * (drive - inner) / tau_a
        output += step * (inner - output) / tau_o
        level[k] = output
    crossing = np.argmax(level >= 0.5)
    return np.interp(0.5, level[crossing - 1:crossing + 1], t[crossing - 1:crossing + 1]) - ramp / 2


@pytest.mark.parametrize("tau_o, tau_a, ramp", [(30, 15, 0), (30, 15, 40), (15, 30, 60), (20, 20, 25)])
def test_linear_delay_matches_integration(tau_o, tau_a, ramp):
    exact = md.linear_delay(tau_o * PS, tau_a * PS, ramp * PS)
    assert exact == pytest.approx(brute_force_delay(tau_o * PS, tau_a * PS, ramp * PS), rel=2e-3)


def test_slope_term_limits():
    assert md.slope_term(30 * PS, 15 * PS, 1e-18) == pytest.approx(0, abs=1e-16)
    # a long ramp into a single pole settles at the Elmore delay, tau
    single = md.linear_delay(30 * PS, 1e-3 * PS, 3000 * PS)
    assert single == pytest.approx(30 * PS, rel=2e-3)


def test_current_ramp_and_tail_term():
    # 1 mA steered at 2 mS by 10 mV/ps takes 50 ps
    assert md.current_ramp(1e-3, 4e-3, 4e-3, 1e10) == pytest.approx(50 * PS)
    # 100 fF recovering 0.1 V through one side of a 1 mA pair costs 5 ps
    assert md.tail_term(100 * FF, 0.1, 1e-3) == pytest.approx(5 * PS)


def device(**values):
    names = ("ids", "gm", "gmb", "gds", "cdd", "cdg", "cgg", "cgd", "css", "csg",
             "cgsol", "cgdol", "cjd", "cjs")
    return {name: values.get(name, 0.0) for name in names}


def selector_op(on_side):
    """A made-up state with round numbers; on_side names the conducting data devices."""
    op = {name: device(cdd=1 * FF, cgdol=2 * FF, cjd=3 * FF, css=4 * FF, cgsol=5 * FF,
                       cjs=6 * FF, cdg=7 * FF, gm=1e-4, gmb=1e-5, ids=1e-3)
          for name in ("m0", "m1", "m2", "m3", "m4", "m5", "m6")}
    for name in on_side:
        op[name].update(gm=8e-3, gmb=2e-3)
    op["mp1"] = device(cdd=0.5 * FF, cgdol=1 * FF, cjd=1.5 * FF, gds=1e-3)
    op["mp2"] = device(cdd=0.5 * FF, cgdol=1 * FF, cjd=1.5 * FF, gds=1e-3)
    for name in ("load_p", "load_n"):
        op[name] = device(cgg=10 * FF, cgd=1 * FF, cgsol=2 * FF, cgdol=3 * FF)
    op["r1"] = {"r_dc": 500.0}
    op["r2"] = {"r_dc": 500.0}
    return op


WIRES = {"outp": 10 * FF, "outn": 10 * FF, "na": 5 * FF, "nb": 5 * FF, "tail": 5 * FF}


def test_node_capacitances_known_answer():
    op = selector_op(("m3", "m6"))
    # two data drains and the pmos: 2*(1+2+3) + 3, the load: 10 + 1 + 2 + 2*3, wire 10
    assert md.output_capacitance(op, WIRES, "outn") == pytest.approx(44 * FF)
    # clock drain 1 + 7 + 3 + 2*2, two data sources 2*(4+5+6), wire 5
    assert md.inner_capacitance(op, WIRES, "a") == pytest.approx(50 * FF)
    # miller ratios of 2 add one more cgd and cgdol of the load, cdg and cgdol of the clock device
    assert md.output_capacitance(op, WIRES, "outn", load_gain=2) == pytest.approx(48 * FF)
    assert md.inner_capacitance(op, WIRES, "a", clock_gain=2) == pytest.approx(59 * FF)
    assert md.load_conductance(op, "outp") == pytest.approx(3e-3)
    assert md.tail_capacitance(op, WIRES) == pytest.approx((5 + 6 + 2 * 15) * FF)


def test_predict_known_answer():
    # in each clock state one side conducts at 10 mS and the other at 0.11 mS
    states = [(selector_op(("m3",)), 1, 0), (selector_op(("m6",)), 1, 0)]
    result = md.predict(states, WIRES)
    tau_o = 44 * FF / 3e-3
    tau_a = 50 * FF / ((10e-3 + 0.11e-3) / 2)
    assert result["tau_o"] == pytest.approx(tau_o)
    assert result["tau_a"] == pytest.approx(tau_a)
    assert result["tpd"] == pytest.approx(md.step_delay(tau_o, tau_a))
    ramped = md.predict(states, WIRES, ramp=40 * PS, tail_dip=0.1)
    assert ramped["tpd"] == pytest.approx(
        result["tpd"] + md.slope_term(tau_o, tau_a, 40 * PS) + 41 * FF * 0.1 / 2e-3)


def test_missing_device_raises():
    op = selector_op(("m3", "m6"))
    del op["m4"]
    with pytest.raises(md.ModelError):
        md.predict([(op, 1, 0), (selector_op(()), 1, 0)], WIRES)


@pytest.mark.parametrize("bad", [float("nan"), "0.3f", None])
def test_garbled_value_raises(bad):
    op = selector_op(("m3", "m6"))
    op["m1"]["cdg"] = bad
    with pytest.raises(md.ModelError):
        md.inner_capacitance(op, WIRES, "a")


def test_bad_inputs_raise():
    op = selector_op(("m3", "m6"))
    with pytest.raises(md.ModelError):
        md.state_branches(op, WIRES, 1, 1)
    with pytest.raises(md.ModelError):
        md.predict([(op, 1, 0)], WIRES)
    with pytest.raises(md.ModelError):
        md.inner_capacitance(op, {"outp": 1 * FF}, "a")
    op["r1"]["r_dc"] = -500.0
    with pytest.raises(md.ModelError):
        md.load_conductance(op, "outp")
    with pytest.raises(md.ModelError):
        md.linear_delay(30 * PS, 15 * PS, -1 * PS)
    with pytest.raises(md.ModelError):
        md.tail_term(100 * FF, -0.1, 1e-3)


def test_bench_rejects_a_truncated_run():
    from benches import selector

    complete = "\n".join(f"{name} = 1e-15" for name in selector.op_vectors())
    blocks = selector.parse("state ck1_a1\n" + complete + "\nstate ck0_a1\n" + complete.split("\n", 1)[1])
    selector.operating_point(blocks["ck1_a1"])
    with pytest.raises(selector.BenchError):
        selector.operating_point(blocks["ck0_a1"])
