"""Three-tap FFE: zero-forcing weights and the driver's tap codes."""

from dataclasses import dataclass

import numpy as np

UNITS = 64
PRE_MAX = 15
POST_MAX = 31
SUM_MAX = 28


class FfeError(ValueError):
    pass


@dataclass(frozen=True)
class Taps:
    weights: tuple  # (pre, main, post), signed, magnitudes sum to 1
    pre: int
    post: int
    main: int       # switched main units; one fixed unit is always on

    @property
    def boost_db(self):
        return boost_db(self.pre, self.post)


def cursors(pulse, samples_per_ui):
    """Samples a pulse response once a UI in the phase of its peak: (h, index of the main cursor)."""
    pulse = _checked(pulse)
    peak = int(np.argmax(pulse))
    return pulse[peak % samples_per_ui::samples_per_ui], peak // samples_per_ui


def equalise(h, weights):
    """Pulse after the FFE, g[m] = c_pre*h[m+1] + c_main*h[m] + c_post*h[m-1]."""
    h = _checked(h)
    pre, main, post = weights
    padded = np.concatenate([[0.0], h, [0.0]])
    return pre * padded[2:] + main * padded[1:-1] + post * padded[:-2]


def zero_forcing(h, cursor):
    """Weights that null the first pre-cursor and first post-cursor, with |c| summing to 1.

    With c_main = 1 the two conditions are
        c_pre*h[0] + h[-1] + c_post*h[-2] = 0
        c_pre*h[2] + h[1]  + c_post*h[0]  = 0
    counting from the main cursor; h[-2] and h[2] are zero past the ends.
    """
    h = _checked(h)
    if not 1 <= cursor <= h.size - 2:
        raise FfeError(f"main cursor {cursor} has no pre-cursor or no post-cursor")
    if h[cursor] <= 0:
        raise FfeError("main cursor is not positive")

    def at(k):
        return h[cursor + k] if 0 <= cursor + k < h.size else 0.0

    system = np.array([[at(0), at(-2)], [at(2), at(0)]])
    if abs(np.linalg.det(system)) < 1e-12:
        raise FfeError("zero-forcing system is singular")
    pre, post = np.linalg.solve(system, [-at(-1), -at(1)])
    weights = np.array([pre, 1.0, post])
    return weights / np.abs(weights).sum()


def quantise(weights):
    """Tap codes (pre, post, main) for signed weights.

    A tap that would need a positive weight is left at zero, because the pre and post
    pairs can only subtract. Over the pre + post limit both taps are scaled down
    together, so the ratio of pre to post is kept.
    """
    pre_weight, _, post_weight = weights
    pre = min(int(round(UNITS * max(-pre_weight, 0.0))), PRE_MAX)
    post = min(int(round(UNITS * max(-post_weight, 0.0))), POST_MAX)
    if pre + post > SUM_MAX:
        pre = int(round(pre * SUM_MAX / (pre + post)))
        post = SUM_MAX - pre
    return pre, post, UNITS - 1 - pre - post


def fit(h, cursor):
    weights = zero_forcing(h, cursor)
    pre, post, main = quantise(weights)
    return Taps(tuple(float(w) for w in weights), pre, post, main)


def boost_db(pre, post):
    """Transition over steady level at the pad for a setting, 20*log10(64 / (64 - 2*(pre+post)))."""
    if not (0 <= pre <= PRE_MAX and 0 <= post <= POST_MAX and pre + post <= SUM_MAX):
        raise FfeError(f"pre {pre}, post {post} is not a setting the driver accepts")
    return 20 * np.log10(UNITS / (UNITS - 2 * (pre + post)))


def driver_enables(main, pre, post):
    """The driver's enables for a setting, as the logic's decode drives them.

    Bits 0 and 1 of each code switch 1 and 2 units; the upper bits are unary, with
    enable K high when (code >> 2) >= K, each switching 4 units.
    """
    enables = {}
    for name, code, maximum, unary in (("main", main, UNITS - 1, 15), ("pre", pre, PRE_MAX, 3),
                                       ("post", post, POST_MAX, 7)):
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= maximum):
            raise FfeError(f"{name} code {code!r} is outside 0..{maximum}")
        enables[f"{name}_b0"] = code & 1
        enables[f"{name}_b1"] = (code >> 1) & 1
        for k in range(1, unary + 1):
            enables[f"{name}_u{k}"] = int((code >> 2) >= k)
    return enables


def _checked(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FfeError("pulse response must be a non-empty vector")
    if not np.all(np.isfinite(values)):
        raise FfeError("pulse response holds a value that is not finite")
    return values
