"""Clock-to-output delay of the balanced MCML selector from operating points.

The model is the two-pole one of "Simple and Accurate Model for the Propagation
Delay in MCML Gates" (Giustolisi, Scotti, Palumbo, Electronics 2023): tPD =
tau_o*ln2 + tau_a*ln3 (Section 3.2), with Co, Ca, gdp and gm averaged over both
logic states and both branches (Sections 3.3 and 3.4) and the node capacitances
built from the charge matrix as in Appendix B. The clock pair xm1-xm2 is the
paper's lower pair.

The paper assumes a step input. The clock here is a 60 ps edge, so the delay of
the ramped branch current is taken from the exact response of the same linear
network, and the recharge of the tail node after the crossing is added; both are
plain corrections rather than the paper's. Device quantities follow the ngspice
PSP names, where off-diagonal charge terms are -dQi/dVj and the overlaps (cgsol,
cgdol) and junctions (cjs, cjd) are reported apart from the intrinsic matrix.
"""

import math

from scipy.optimize import brentq

LN2 = math.log(2)
LN3 = math.log(3)

# nodes of each branch: clock device, inner node, data devices on it
BRANCHES = {
    "a": {"clock": "m1", "inner": "na", "data": ("m3", "m4")},
    "b": {"clock": "m2", "inner": "nb", "data": ("m5", "m6")},
}
OUTPUTS = {
    "outn": {"drains": ("m3", "m5"), "pmos": "mp2", "rppd": "r2", "next": "load_n"},
    "outp": {"drains": ("m4", "m6"), "pmos": "mp1", "rppd": "r1", "next": "load_p"},
}
DRAIN_OF = {"m3": "outn", "m4": "outp", "m5": "outn", "m6": "outp"}


class ModelError(ValueError):
    pass


def value(op, device, name):
    try:
        number = float(op[device][name])
    except KeyError as missing:
        raise ModelError(f"operating point lacks {device}[{name}]") from missing
    except (TypeError, ValueError) as bad:
        raise ModelError(f"{device}[{name}] is not a number: {op[device][name]!r}") from bad
    if not math.isfinite(number):
        raise ModelError(f"{device}[{name}] is not finite")
    return number


def positive(name, number):
    if not number > 0:
        raise ModelError(f"{name} must be positive, got {number!r}")
    return number


def wire(wires, node):
    try:
        return positive(f"wire on {node}", float(wires[node]))
    except KeyError as missing:
        raise ModelError(f"no wire estimate for {node}") from missing


def output_capacitance(op, wires, node, load_gain=1.0):
    """Co of an output node, Appendix B.3 (C_o1, C_o2).

    Data gates hold still during a clock edge, so each drain adds cdd, its gate
    overlap and its junction. The next stage's drain swings the other way by
    load_gain times the output swing (1 in the paper), which multiplies its drain
    overlap and intrinsic cgd.
    """
    parts = OUTPUTS[node]
    total = wire(wires, node)
    for device in parts["drains"] + (parts["pmos"],):
        total += sum(value(op, device, name) for name in ("cdd", "cgdol", "cjd"))
    load = parts["next"]
    total += value(op, load, "cgg") + load_gain * value(op, load, "cgd")
    total += value(op, load, "cgsol") + (1 + load_gain) * value(op, load, "cgdol")
    return positive(f"Co on {node}", total)


def inner_capacitance(op, wires, branch, clock_gain=1.0):
    """Ca of an inner node, Appendix B.3 (C_a1, C_a2).

    The clock gate moves against the inner node, by clock_gain times the inner
    node's swing (1 in the paper), so its cdg and drain overlap are Miller terms.
    """
    parts = BRANCHES[branch]
    clock = parts["clock"]
    total = wire(wires, parts["inner"])
    total += value(op, clock, "cdd") + clock_gain * value(op, clock, "cdg") + value(op, clock, "cjd")
    total += (1 + clock_gain) * value(op, clock, "cgdol")
    for device in parts["data"]:
        total += sum(value(op, device, name) for name in ("css", "cgsol", "cjs"))
    return positive(f"Ca on {parts['inner']}", total)


def tail_capacitance(op, wires):
    """Capacitance of the tail node: the tail's drain and the clock pair's sources."""
    total = wire(wires, "tail")
    total += sum(value(op, "m0", name) for name in ("cdd", "cgdol", "cjd"))
    for device in ("m1", "m2"):
        total += sum(value(op, device, name) for name in ("css", "cgsol", "cjs"))
    return positive("tail capacitance", total)


def tail_term(capacitance, dip, tail_current):
    """Delay from recharging the tail node after a clock crossing.

    The tail node dips by `dip` while both clock devices conduct. The charge it
    gives up is shared by both sides, but it is taken back after the crossing
    through the newly selected side alone. That differential deficit delays a
    branch current difference that swings by twice the tail current.
    """
    if not (math.isfinite(dip) and dip >= 0):
        raise ModelError(f"tail dip must be finite and not negative, got {dip!r}")
    return capacitance * dip / (2 * positive("tail current", tail_current))


def load_conductance(op, node):
    """gdp of an output node: the triode PMOS in parallel with the rppd."""
    parts = OUTPUTS[node]
    resistance = positive(f"{parts['rppd']} resistance", value(op, parts["rppd"], "r_dc"))
    return positive(f"gdp on {node}", value(op, parts["pmos"], "gds") + 1 / resistance)


def source_conductance(op, device):
    """gm of a common-gate data device, seen at its source.

    Its bulk sits at vss while the source moves, so gmb adds to gm.
    """
    return positive(f"{device} source conductance",
                    value(op, device, "gm") + value(op, device, "gmb"))


def state_branches(op, wires, data_a, data_b, clock_gain=1.0, load_gain=1.0):
    """Co, Ca, gdp and gm of both branches in one state.

    data_a and data_b are the logic levels of the two data inputs, which pick the
    conducting data device of each branch and with it the branch's output node.
    """
    if bool(data_a) == bool(data_b):
        raise ModelError("the output only switches on a clock edge when a and b differ")
    rows = []
    for branch, level in (("a", data_a), ("b", data_b)):
        first, second = BRANCHES[branch]["data"]
        device = first if level else second
        node = DRAIN_OF[device]
        rows.append({
            "co": output_capacitance(op, wires, node, load_gain),
            "ca": inner_capacitance(op, wires, branch, clock_gain),
            "gdp": load_conductance(op, node),
            "gm": source_conductance(op, device),
        })
    return rows


def averaged(rows):
    """Each parameter averaged over every state and branch given, eqs. (17) and (18)."""
    rows = list(rows)
    if len(rows) < 2:
        raise ModelError("the average needs both branches of at least one state")
    result = {}
    for name in ("co", "ca", "gdp", "gm"):
        numbers = [positive(name, float(row[name])) for row in rows]
        result[name] = sum(numbers) / len(numbers)
    return result


def step_delay(tau_o, tau_a):
    """Eq. (12), with the two constants exchanged when tau_a is the larger."""
    slow, fast = max(tau_o, tau_a), min(tau_o, tau_a)
    positive("tau_o", tau_o)
    positive("tau_a", tau_a)
    return slow * LN2 + fast * LN3


def _integrated_step(t, tau_o, tau_a):
    """Integral over time of the two-pole unit step response, Figure 6a."""
    if t <= 0:
        return 0.0
    if math.isclose(tau_o, tau_a, rel_tol=1e-6):
        tau_a = tau_o * (1 - 1e-4)
    return (t - tau_o - tau_a
            + (tau_o ** 2 * math.exp(-t / tau_o) - tau_a ** 2 * math.exp(-t / tau_a)) / (tau_o - tau_a))


def _step_response(t, tau_o, tau_a):
    if t <= 0:
        return 0.0
    if math.isclose(tau_o, tau_a, rel_tol=1e-6):
        tau_a = tau_o * (1 - 1e-4)
    return 1 - (tau_o * math.exp(-t / tau_o) - tau_a * math.exp(-t / tau_a)) / (tau_o - tau_a)


def linear_delay(tau_o, tau_a, ramp=0.0):
    """Exact 50% delay of the linear two-pole branch pair, from the input's midpoint.

    The branch current moves as a linear ramp lasting `ramp` seconds (0 for a step).
    The differential output crosses zero where the charging branch reaches half of
    its swing.
    """
    positive("tau_o", tau_o)
    positive("tau_a", tau_a)
    if ramp < 0 or not math.isfinite(ramp):
        raise ModelError(f"ramp must be finite and not negative, got {ramp!r}")
    if ramp == 0:
        def level(t):
            return _step_response(t, tau_o, tau_a) - 0.5
    else:
        def level(t):
            return (_integrated_step(t, tau_o, tau_a) - _integrated_step(t - ramp, tau_o, tau_a)) / ramp - 0.5
    upper = ramp + 50 * (tau_o + tau_a)
    return brentq(level, 0.0, upper, xtol=1e-16, rtol=1e-12) - ramp / 2


def slope_term(tau_o, tau_a, ramp):
    """Extra delay of a ramped branch current over a step, from the linear model."""
    return linear_delay(tau_o, tau_a, ramp) - linear_delay(tau_o, tau_a)


def current_ramp(tail_current, gm_p, gm_n, clock_slope):
    """Duration of the branch current ramp under a clock edge.

    The clock pair steers the tail at dI/dv = gm_p*gm_n/(gm_p + gm_n) at the
    crossing, so a differential clock slope (V/s) moves the whole tail over a ramp
    of tail_current / (that transconductance * slope).
    """
    positive("tail current", tail_current)
    positive("clock slope", clock_slope)
    steering = positive("clock pair gm", gm_p) * positive("clock pair gm", gm_n) / (gm_p + gm_n)
    return tail_current / (steering * clock_slope)


def predict(states, wires, ramp=0.0, clock_gain=1.0, load_gain=1.0, tail_dip=0.0):
    """tau_o, tau_a and tPD from operating points.

    states: iterable of (op, data_a, data_b), one for each clock level of each data
    pattern, where op maps a device name to its operating-point quantities.
    wires: wire capacitance on outp, outn, na and nb (farads).
    ramp: branch current ramp from current_ramp(), 0 for the step of the paper.
    clock_gain, load_gain: Miller swing ratios, see inner_capacitance() and
    output_capacitance().
    tail_dip: fall of the tail node from a static state to the balanced clock.
    """
    for name, gain in (("clock_gain", clock_gain), ("load_gain", load_gain)):
        if not (math.isfinite(gain) and gain >= 0):
            raise ModelError(f"{name} must be finite and not negative, got {gain!r}")
    states = list(states)
    if len(states) < 2:
        raise ModelError("the average needs both clock levels")
    rows, tails = [], []
    for op, data_a, data_b in states:
        rows += state_branches(op, wires, data_a, data_b, clock_gain, load_gain)
        tails.append((tail_capacitance(op, wires), value(op, "m0", "ids")))
    mean = averaged(rows)
    tail_c = sum(c for c, _ in tails) / len(tails)
    tail_i = sum(i for _, i in tails) / len(tails)
    tau_o = mean["co"] / mean["gdp"]
    tau_a = mean["ca"] / mean["gm"]
    step = step_delay(tau_o, tau_a)
    slope = slope_term(tau_o, tau_a, ramp) if ramp > 0 else 0.0
    tail = tail_term(tail_c, tail_dip, tail_i) if tail_dip > 0 else 0.0
    return {
        **mean,
        "tau_o": tau_o,
        "tau_a": tau_a,
        "step": step,
        "slope": slope,
        "tail": tail,
        "tpd": step + slope + tail,
    }
