"""Tap training on the lane model by sign-sign LMS, as a link partner would run it."""

import numpy as np

from model import ffe
from model.lane import LaneError, LaneModel, check_taps

ITERATIONS = 64
SETTLE = 8                 # last iterations searched for the final setting


def register_port(pre, post):
    """The tap registers' rule: a write outside the ranges or over the sum limit is refused."""
    return 0 <= pre <= ffe.PRE_MAX and 0 <= post <= ffe.POST_MAX and pre + post <= ffe.SUM_MAX


class SignSignLms:
    """Steps pre and post in turn by one code toward the sign of the residual cursor.

    The receiver's error e[n] = y[n] - A*d[n] at the eye centre, with A the mean
    main level, correlates with d[n+1] in proportion to the residual pre-cursor and
    with d[n-1] in proportion to the residual post-cursor. Each iteration sums the
    sign of e[n] times the neighbouring bit over the pattern and writes one step in
    that direction. The receiver noise of the lane parameters is added to the
    samples from a seeded generator.

    Sign-sign steps never settle but dither by a code or two around the point
    where the correlations change sign, so after the last iteration one more write
    sets the state of highest eye among the last SETTLE iterations.

    The trace holds one entry a write: the proposal, the port's answer, and the
    taps in force afterwards with their eye height.
    """

    def __init__(self, model, pre=0, post=0, iterations=ITERATIONS, seed=1):
        if not isinstance(model, LaneModel):
            raise LaneError("the trainer needs a LaneModel")
        if isinstance(iterations, bool) or not isinstance(iterations, (int, np.integer)) \
                or not 1 <= iterations <= 10000:
            raise LaneError(f"iterations {iterations!r} must be an integer from 1 to 10000")
        self.model = model
        self.iterations = int(iterations)
        self.trace = []
        self._taps = check_taps(pre, post)
        self._random = np.random.default_rng(seed)
        self._iteration = 0
        self._proposal = None
        self._samples = {}
        self._heights = {}

    @property
    def taps(self):
        return self._taps

    def height(self, taps):
        if taps not in self._heights:
            self._evaluate(taps)
        return self._heights[taps]

    def _evaluate(self, taps):
        values, labels, _, eye = self.model.centre_samples(*taps)
        self._samples[taps] = (values, 2.0 * labels - 1)
        self._heights[taps] = eye["height"]

    def propose(self):
        if self._proposal is not None:
            raise LaneError("the last write has not been answered")
        if self._iteration > self.iterations:
            return None
        if self._iteration == self.iterations:
            return self._final()
        if self._taps not in self._samples:
            self._evaluate(self._taps)

        values, data = self._samples[self._taps]
        y = values + self._random.normal(0.0, self.model.params.noise_rms, values.size)
        level = np.mean(y * data)
        error = np.sign(y - level * data)

        pre, post = self._taps
        if self._iteration % 2 == 0:
            step = int(np.sign(np.sum(error[:-1] * data[1:])))
            pre = min(max(pre + step, 0), ffe.PRE_MAX)
        else:
            step = int(np.sign(np.sum(error[1:] * data[:-1])))
            post = min(max(post + step, 0), ffe.POST_MAX)
        self._proposal = (pre, post)
        return self._proposal

    def _final(self):
        visited = [(entry["pre"], entry["post"]) for entry in self.trace[-SETTLE:]]
        best = max(visited + [self._taps], key=self.height)
        if best == self._taps:
            self._iteration += 1
            return None
        self._proposal = best
        return best

    def accept(self, accepted):
        if self._proposal is None:
            raise LaneError("no write is waiting for an answer")
        if not isinstance(accepted, (bool, np.bool_)):
            raise LaneError(f"the register port's answer {accepted!r} is not a boolean")
        if accepted:
            self._taps = check_taps(*self._proposal)
        self.trace.append({
            "iteration": self._iteration,
            "pre": self._taps[0],
            "post": self._taps[1],
            "height": self.height(self._taps),
            "accepted": bool(accepted),
            "proposed": self._proposal,
        })
        self._proposal = None
        self._iteration += 1


def train(model, port=register_port, **options):
    """Runs a trainer against a register port in Python (the logic testbench uses the RTL's)."""
    trainer = SignSignLms(model, **options)
    while (write := trainer.propose()) is not None:
        trainer.accept(bool(port(*write)))
    return trainer
