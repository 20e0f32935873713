"""Bit-by-bit lane model: FFE taps, driver edge, pads, board channel and receiver."""

import dataclasses
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model import channel as board
from model import ffe, measure

SAMPLES_PER_UI = 32
SETTLE_BITS = 40           # 20 ns before the eye, as in the transistor lane bench
PATTERN_BITS = 2 * 127     # two PRBS7 periods, even so that both clock phases appear equally
WINDOW = 4e-6              # s, long enough for the skin-effect tail


class LaneError(ValueError):
    pass


# plausible range of every parameter, wide enough for any corner but narrow
# enough that a figure in the wrong unit (mA, fF, percent) is refused
LIMITS = {
    "i_tail": (1e-3, 0.1),
    "r_term": (10.0, 500.0),
    "c_pad": (0.0, 5e-12),
    "tau_o": (0.0, 1e-9),
    "tau_a": (0.0, 1e-9),
    "tau_pre": (0.0, 1e-9),
    "duty_error": (-0.25, 0.25),
    "noise_rms": (0.0, 0.1),
    "jitter_rms": (0.0, 100e-12),
    "ui": (50e-12, 10e-9),
    "r_rx": (10.0, 1000.0),
    "c_rx": (0.0, 5e-12),
}


@dataclass(frozen=True)
class LaneParams:
    i_tail: float = 11.2e-3    # A, the DAC's 64 units of I_T/64
    r_term: float = 50.0       # ohm, each termination leg at its calibrated code
    c_pad: float = 200e-15     # F, each pad (ESD and wiring)
    tau_o: float = 20e-12      # s, selector output
    tau_a: float = 15e-12      # s, selector input
    tau_pre: float = 40e-12    # s, predriver into the switch gates
    duty_error: float = 0.0    # share of the clock period, positive lengthens the UI launched while ckp is high
    noise_rms: float = 2e-3    # V rms at the receiver, error-rate estimate only
    jitter_rms: float = 2e-12  # s rms random, error-rate estimate only
    ui: float = 500e-12        # s, half the clock period
    r_rx: float = 100.0        # ohm, differential receiver load
    c_rx: float = 200e-15      # F, each receiver input

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            low, high = LIMITS[field.name]
            number = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
            if not number or not low <= value <= high:
                raise LaneError(f"{field.name} = {value!r} is not between {low:g} and {high:g}")

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, Mapping):
            raise LaneError("lane parameters must be a mapping")
        names = {field.name for field in dataclasses.fields(cls)}
        missing, unknown = names - set(values), set(values) - names
        if missing or unknown:
            raise LaneError(f"lane parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**values)

    def to_dict(self):
        return {field.name: float(getattr(self, field.name)) for field in dataclasses.fields(self)}


def check_taps(pre, post):
    for name, value in (("pre", pre), ("post", post)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise LaneError(f"{name} tap {value!r} is not an integer code")
    if not (0 <= pre <= ffe.PRE_MAX and 0 <= post <= ffe.POST_MAX and pre + post <= ffe.SUM_MAX):
        raise LaneError(f"pre {pre}, post {post} is not a setting the driver accepts")
    return int(pre), int(post)


def check_bits(bits, least=2):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < least:
        raise LaneError(f"need a vector of at least {least} bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise LaneError("bits must be 0 or 1")
    return bits.astype(np.int8)


def edge(f, params):
    s = 2j * np.pi * f
    return 1 / ((1 + s * params.tau_o) * (1 + s * params.tau_a) * (1 + s * params.tau_pre))


def transimpedance(f, params, channel=board.BOARD):
    """Far-end differential voltage over differential driver current, from the half circuit.

    Each pad sees its termination leg to VDD and c_pad in parallel with the line,
    which ends in half the receiver resistance and one receiver capacitance.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    matrix = board.abcd(f, channel)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    load = 1 / (2 / params.r_rx + s * params.c_rx)
    line = (a * load + b) / (c * load + d)
    pad = 1 / (1 / params.r_term + s * params.c_pad + 1 / line)
    return pad * load / (a * load + b)


def dc_swing(params, channel=board.BOARD):
    """Differential peak-to-peak far-end swing with the taps off, I_T times the DC transimpedance."""
    return 2 * params.i_tail * transimpedance(np.array([0.0]), params, channel)[0].real


class LaneModel:
    def __init__(self, params=LaneParams(), channel=board.BOARD):
        if not isinstance(params, LaneParams):
            raise LaneError("params must be LaneParams")
        if not isinstance(channel, board.Channel):
            raise LaneError("channel must be a model.channel.Channel")
        self.params = params
        self.channel = channel
        self.dt = params.ui / SAMPLES_PER_UI

        # step response to 1 A of differential current, built from one-sample pulses
        size = int(2 ** np.ceil(np.log2(WINDOW / self.dt)))
        f = np.fft.rfftfreq(size, self.dt)
        sample_pulse = self.dt * np.sinc(f * self.dt) * np.exp(-1j * np.pi * f * self.dt)
        spectrum = transimpedance(f, params, channel) * edge(f, params) * sample_pulse
        self.step = np.cumsum(np.fft.irfft(spectrum, size) / self.dt)
        self.time = np.arange(size) * self.dt

    def pad_current(self, bits, pre, post):
        """Differential driver current of every bit, I_T/64 * (main*b[n] - pre*b[n+1] - post*b[n-1])."""
        pre, post = check_taps(pre, post)
        b = 2.0 * check_bits(bits) - 1
        main = ffe.UNITS - pre - post

        # the end bits stand in for their missing neighbours
        following = np.append(b[1:], b[-1])
        previous = np.insert(b[:-1], 0, b[0])
        return self.params.i_tail / ffe.UNITS * (main * b - pre * following - post * previous)

    def bit_starts(self, count):
        """Launch time of every bit; even bits are launched while ckp is high."""
        shift = self.params.duty_error * 2 * self.params.ui
        lengths = self.params.ui + np.where(np.arange(count) % 2 == 0, shift, -shift)
        return np.concatenate([[0.0], np.cumsum(lengths)[:-1]])

    def respond(self, current):
        """Far-end voltage for a current held over each bit, by superposing step responses."""
        current = np.asarray(current, dtype=float)
        if current.ndim != 1 or current.size < 2 or not np.all(np.isfinite(current)):
            raise LaneError("current must be a finite vector of at least 2 bits")
        t = np.arange((current.size + 1) * SAMPLES_PER_UI) * self.dt
        if t[-1] > self.time[-1]:
            raise LaneError(f"{current.size} bits do not fit the {WINDOW * 1e6:g} us window")
        keep = slice(0, t.size + 2 * SAMPLES_PER_UI)
        time, step = self.time[keep], self.step[keep]
        changes = np.diff(current, prepend=0.0)
        v = np.zeros_like(t)
        for start, change in zip(self.bit_starts(current.size), changes):
            if change != 0:
                v += change * np.interp(t - start, time, step, left=0.0)
        return t, v

    def far_end(self, bits, pre, post):
        return self.respond(self.pad_current(bits, pre, post))

    def pulse(self, n_ui=64):
        """Far-end response to one UI of the full tail current, SAMPLES_PER_UI samples a UI."""
        count = n_ui * SAMPLES_PER_UI
        step = self.params.i_tail * self.step[:count]
        delayed = np.concatenate([np.zeros(SAMPLES_PER_UI), step[:-SAMPLES_PER_UI]])
        return self.time[:count], step - delayed

    def zero_forcing(self):
        _, pulse = self.pulse()
        return ffe.fit(*ffe.cursors(pulse, SAMPLES_PER_UI))

    @staticmethod
    def pattern():
        return measure.prbs7(SETTLE_BITS + PATTERN_BITS)

    def _eye(self, pre, post, bits):
        bits = self.pattern() if bits is None else check_bits(bits, SETTLE_BITS + 16)
        t, v = self.far_end(bits, pre, post)
        count = bits.size - SETTLE_BITS
        result = measure.eye(t, v, self.params.ui, SETTLE_BITS * self.params.ui, count, bits, SETTLE_BITS)
        return bits, t, v, result

    def eye(self, pre, post, bits=None):
        """Labelled eye after the first SETTLE_BITS bits: height (V), width (UI), errors, bits."""
        return self._eye(pre, post, bits)[3]

    def centre_samples(self, pre, post, bits=None):
        """Samples at the eye centre with their sent bits and slopes: (values, labels, slopes, eye)."""
        bits, t, v, result = self._eye(pre, post, bits)
        return (*self._labelled(bits, t, v, result, result["centre"]), result)

    def _labelled(self, bits, t, v, result, phase):
        count = bits.size - SETTLE_BITS
        times = SETTLE_BITS * self.params.ui + phase + self.params.ui * np.arange(count)
        values = measure.sample(t, v, times)
        slopes = measure.sample(t, np.gradient(v, t), times)
        lag = result["lag"]
        first, last = max(0, -lag), min(count, bits.size - lag)
        labels = bits[first + lag:last + lag]
        return values[first:last], labels, slopes[first:last]

    def _log_rate(self, values, labels, slopes):
        sigma = np.hypot(self.params.noise_rms, slopes * self.params.jitter_rms)
        if np.any(sigma <= 0):
            raise LaneError("the estimate needs receiver noise or jitter")
        margin = values * (2.0 * labels - 1)
        return logsumexp(log_ndtr(-margin / sigma)) - np.log(margin.size), margin / sigma

    def bathtub(self, pre, post, phases=32, bits=None):
        """Estimated log10 error rate at each of `phases` sampling phases across the UI.

        The same estimate as error_rate, taken at every phase instead of the centre, with
        the bits aligned as at the centre. Returns (phase in UI, log10 rate).
        """
        bits, t, v, result = self._eye(pre, post, bits)
        grid = (np.arange(phases) + 0.5) / phases * self.params.ui
        rates = [self._log_rate(*self._labelled(bits, t, v, result, phase))[0] / np.log(10) for phase in grid]
        return grid / self.params.ui, np.array(rates)

    def error_rate(self, pre, post, bits=None):
        """Estimated bit error rate at the eye centre.

        Every labelled sample contributes a Gaussian tail Q(margin / sigma), with
        sigma^2 = noise_rms^2 + (slope * jitter_rms)^2 from the receiver noise and the
        random jitter. The duty error is deterministic and is already in the
        waveform. This is an estimate, never a count of errors.
        """
        values, labels, slopes, result = self.centre_samples(pre, post, bits)
        log_rate, q = self._log_rate(values, labels, slopes)
        return {
            "ber": float(np.exp(log_rate)),
            "log10_ber": float(log_rate / np.log(10)),
            "worst_q": float(np.min(q)),
            "noise_rms": self.params.noise_rms,
            "jitter_rms": self.params.jitter_rms,
            "duty_error": self.params.duty_error,
            "height": result["height"],
            "centre": result["centre"],
            "bits": int(q.size),
        }
