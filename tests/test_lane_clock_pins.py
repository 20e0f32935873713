"""The lane bench's clock-pin phase: known delays, both signs, and missing or flat clocks."""

import numpy as np
import pytest

from benches import lane
from model import measure

VDD = 1.2


def pins(ck500_delay, ck1g_delay, t250=2.0e-9):
    t = np.arange(0, 40e-9, 1e-12)
    rise = lambda f, t0: np.sin(2 * np.pi * f * (t - t0))  # noqa: E731
    ck1g = 0.2 * rise(1e9, t250 + ck500_delay + ck1g_delay)
    return {
        "time": t,
        "v(ck250)": VDD / 2 + VDD / 2 * rise(250e6, t250),
        "v(ck500)": VDD / 2 + VDD / 2 * rise(500e6, t250 + ck500_delay),
        "v(ckinp)": VDD - 0.2 + ck1g,
        "v(ckinn)": VDD - 0.2 - ck1g,
    }


@pytest.mark.parametrize("ck1g_delay", [30e-12, -45e-12])
def test_known_phase_with_either_sign(ck1g_delay):
    figures = lane.clock_pin_phase(pins(170e-12, ck1g_delay), VDD)
    assert figures["pin_ck500_after_ck250_min_ps"] == pytest.approx(170, abs=0.5)
    assert figures["pin_ck500_after_ck250_max_ps"] == pytest.approx(170, abs=0.5)
    assert figures["pin_ck1g_after_ck500_min_ps"] == pytest.approx(1e12 * ck1g_delay, abs=0.5)
    assert figures["pin_ck1g_after_ck500_max_ps"] == pytest.approx(1e12 * ck1g_delay, abs=0.5)


def test_swapped_clock_pair_reads_half_a_period_off():
    columns = pins(170e-12, 30e-12)
    columns["v(ckinp)"], columns["v(ckinn)"] = columns["v(ckinn)"], columns["v(ckinp)"]
    figures = lane.clock_pin_phase(columns, VDD)
    assert abs(figures["pin_ck1g_after_ck500_max_ps"] - 30) > 400


def test_a_missing_or_flat_clock_fails():
    columns = pins(170e-12, 30e-12)
    del columns["v(ck500)"]
    with pytest.raises(KeyError):
        lane.clock_pin_phase(columns, VDD)
    columns = pins(170e-12, 30e-12)
    columns["v(ck250)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(measure.MeasurementError):
        lane.clock_pin_phase(columns, VDD)


def test_the_pins_are_saved_only_when_asked():
    codes = {"pre": 1, "post": 18, "main": 44, "term": 32, "dcc": 0}
    sent = list(measure.prbs7(8 * lane.WORDS))
    plain = lane.lane_deck("h.spice", "n.spice", "l.spice", codes, sent, 1.2, None)
    asked = lane.lane_deck("h.spice", "n.spice", "l.spice", codes, sent, 1.2, None,
                           extra=lane.CLOCK_PINS)
    for line in ("save ", "wrdata lane.txt "):
        saved = next(row for row in asked.splitlines() if row.startswith(line)).split()
        assert all(f"v({pin})" in saved for pin in lane.CLOCK_PINS)
        assert "v(ck250)" not in next(row for row in plain.splitlines() if row.startswith(line)).split()
