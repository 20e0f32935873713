"""Plants of the two calibration loops and the shared comparator.

Sign conventions follow the logic: det_sel 0 reads term_sense and 1 reads
dcc_sense; with swap 0 the comparator's positive input sees the replica node
(or the filtered ckp), and swap exchanges both the sense currents and the
comparator inputs. The comparator answers 1 when its positive input is higher.
The logic takes decision ^ swap as "the sensed quantity is above its target".
"""

from dataclasses import dataclass

import numpy as np

VDD = 1.2
SENSE_CURRENT = 500e-6  # A into each term_sense leg
REPLICA_RATIO = 8       # drawn ratio; the benches pass the measured one
REPLICA_SHIFT = 32      # replica code = driver code + 32
DRIVER_CODES = 64
REPLICA_CODES = 128
R_PREC = 400.0          # ohm, off chip
CLOCK_SWING = 0.5       # V single-ended at the selector clock pins, drawn; the benches pass the measured one
DCC_CODES = (-128, 127)
DUTY_AT_CODE0 = 0.5
DUTY_GAIN = 0.0015      # share of the period per code
SLOPE_CODES = 8         # codes at each end of the table that set the extension slope


class LoopError(ValueError):
    pass


def design_term_table(scale=1.0):
    """Leg ohms at driver codes 0..63: a 59 ohm fixed leg with binary trim units of about 10.3 kohm."""
    k = np.arange(DRIVER_CODES)
    return scale / (1 / 59.0 + k / 10324.0)


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise LoopError(f"{name} is not finite")
    return value


def _code(code, low, high, name):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise LoopError(f"{name} must be an integer, got {code!r}")
    if not low <= code <= high:
        raise LoopError(f"{name} {code} is outside {low}..{high}")
    return int(code)


class Termination:
    """Replica of a termination leg (1:8 drawn) against the precision resistor, both fed from mirrors."""

    def __init__(self, term_ohm, r_prec_ohm=R_PREC, current=SENSE_CURRENT, mismatch=0.0,
                 replica_ratio=REPLICA_RATIO):
        table = np.asarray(term_ohm, dtype=float)
        if table.shape != (DRIVER_CODES,):
            raise LoopError(f"term_ohm needs {DRIVER_CODES} values, got shape {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise LoopError("term_ohm holds a value that is not a positive number")
        g = 1 / table
        if np.any(np.diff(g) <= 0):
            raise LoopError("leg conductance must rise with code")
        self.table = table
        self.r_prec = _finite(r_prec_ohm, "r_prec_ohm")
        if self.r_prec <= 0:
            raise LoopError("r_prec_ohm must be positive")
        self.current = _finite(current, "current")
        self.mismatch = _finite(mismatch, "mismatch")
        self.replica_ratio = _finite(replica_ratio, "replica ratio")
        if not 1 < self.replica_ratio < 64:
            raise LoopError(f"replica ratio {self.replica_ratio} is not a ratio of a replica to its leg")

        # codes past the table follow the conductance slope of its ends
        n = SLOPE_CODES
        self._g = g
        self._slope_low = (g[n - 1] - g[0]) / (n - 1)
        self._slope_high = (g[-1] - g[-n]) / (n - 1)

    def leg_ohm(self, driver_code):
        k = _code(driver_code, -REPLICA_SHIFT, REPLICA_CODES - REPLICA_SHIFT - 1, "driver code")
        if k < 0:
            g = self._g[0] + k * self._slope_low
        elif k >= DRIVER_CODES:
            g = self._g[-1] + (k - DRIVER_CODES + 1) * self._slope_high
        else:
            g = self._g[k]
        if g <= 0:
            raise LoopError(f"extended table gives no conductance at driver code {k}")
        return 1 / g

    def replica_ohm(self, replica_code):
        replica_code = _code(replica_code, 0, REPLICA_CODES - 1, "replica code")
        return self.replica_ratio * self.leg_ohm(replica_code - REPLICA_SHIFT)

    def sense(self, replica_code, swap):
        """Comparator input (positive minus negative) in volts."""
        r_replica = self.replica_ohm(replica_code)
        i_first = self.current * (1 + self.mismatch / 2)
        i_second = self.current * (1 - self.mismatch / 2)
        i_replica, i_prec = (i_second, i_first) if swap else (i_first, i_second)
        v = (VDD - i_replica * r_replica) - (VDD - i_prec * self.r_prec)
        return -v if swap else v

    def match_code(self):
        """Driver code (fractional) at which a leg is exactly r_prec over the replica ratio."""
        target = self.replica_ratio / self.r_prec
        codes = np.arange(-REPLICA_SHIFT, REPLICA_CODES - REPLICA_SHIFT)
        g = np.array([1 / self.leg_ohm(int(k)) for k in codes])
        return float(np.interp(target, g, codes, left=np.nan, right=np.nan))


class Duty:
    """Duty cycle at the selector pins against the signed DCC code, read by the RC sensor."""

    def __init__(self, at_code0=DUTY_AT_CODE0, gain_per_code=DUTY_GAIN, swing=CLOCK_SWING):
        self.at_code0 = _finite(at_code0, "duty at code 0")
        self.gain = _finite(gain_per_code, "duty gain per code")
        self.swing = _finite(swing, "clock swing")
        if not 0 < self.at_code0 < 1:
            raise LoopError("duty at code 0 must lie between 0 and 1")
        if not 0 < self.swing < VDD:
            raise LoopError(f"clock swing {self.swing} V is not a swing below the supply")

    def duty(self, code):
        code = _code(code, *DCC_CODES, "dcc code")
        return float(np.clip(self.at_code0 + self.gain * code, 0.0, 1.0))

    def sense(self, code, swap):
        v = (self.duty(code) - 0.5) * 2 * self.swing
        return -v if swap else v

    def match_code(self):
        return (0.5 - self.at_code0) / self.gain if self.gain else float("nan")


class Comparator:
    """StrongARM with a fixed input offset; noise, when asked for, comes from a seeded generator."""

    def __init__(self, offset_v=0.0, noise_rms=0.0, seed=1):
        self.offset = _finite(offset_v, "comparator offset")
        self.noise_rms = _finite(noise_rms, "comparator noise")
        if self.noise_rms < 0:
            raise LoopError("comparator noise must not be negative")
        self.rng = np.random.default_rng(seed)

    def decide(self, v):
        v = _finite(v, "comparator input")
        if self.noise_rms:
            v += self.noise_rms * self.rng.standard_normal()
        return int(v + self.offset > 0)


@dataclass
class Plant:
    termination: Termination
    duty: Duty
    comparator: Comparator

    @classmethod
    def from_params(cls, params):
        """Builds the plant from find_codes' parameters; a missing or garbled entry raises.

        The replica ratio, the clock swing and the comparator's noise are measured by the
        bench that builds the parameters, so none of them has a default here.
        """
        try:
            duty = params["duty"]
            return cls(
                Termination(params["term_ohm"], params["r_prec_ohm"], replica_ratio=params["replica_ratio"]),
                Duty(duty["at_code0"], duty["gain_per_code"], duty["clock_swing_v"]),
                Comparator(params["comparator_offset_v"], params["comparator_noise_v"],
                           params.get("comparator_seed", 1)),
            )
        except (KeyError, TypeError) as err:
            raise LoopError(f"loop parameters incomplete: {err!r}") from None

    def decision(self, sel, swap, rterm, dcc):
        """Comparator answer for the logic's det_sel, det_swap, rterm[6:0] and dcc[7:0] (two's complement)."""
        if sel not in (0, 1) or swap not in (0, 1):
            raise LoopError(f"sel and swap must be 0 or 1, got {sel!r}, {swap!r}")
        if sel:
            dcc = _code(dcc, 0, 255, "dcc bits")
            v = self.duty.sense(dcc - 256 if dcc > 127 else dcc, swap)
        else:
            v = self.termination.sense(rterm, swap)
        return self.comparator.decide(v)
