import numpy as np
import pytest

from benches import lane

LANE = (lane.ROOT / "analog" / "tx_lane.sp").read_text()


def test_every_supply_group_gets_one_ammeter():
    metered = lane.metered_lane(LANE)
    for group in lane.SUPPLY_GROUPS:
        assert metered.count(f"vmeter_{group} vdd vdd_{group} 0") == 1
    assert "xdrv" in metered and "padp padn vgh vbn vdd_driver vss driver" in metered
    assert "xterm term5 term4 term3 term2 term1 term0 padp padn vdd_terminations vss term" in metered
    assert "+ vbp_clock vbn vdd_clock_path vss clock_path" in metered
    body = metered.split("rprec padp padn vdd vss\n", 1)[1]
    on_vdd = [line for line in body.splitlines() if "vdd" in line.split()]
    assert len(on_vdd) == len(lane.SUPPLY_GROUPS)
    assert all(line.startswith("vmeter_") for line in on_vdd)


def test_an_instance_in_no_group_fails():
    extra = LANE.replace(".ends tx_lane", "xspare a b vdd vss spare\n.ends tx_lane")
    with pytest.raises(ValueError, match="xspare"):
        lane.metered_lane(extra)


def test_a_group_instance_missing_from_the_lane_fails():
    without = LANE.replace("xpad_rprec rprec vdd vss pad_esd\n", "")
    assert without != LANE
    with pytest.raises(ValueError, match=r"lacks: \['xpad_rprec'\]"):
        lane.metered_lane(without)


def test_no_lane_fails():
    with pytest.raises(ValueError):
        lane.metered_lane("* nothing here\n")


def columns_with(currents, t):
    columns = {"time": t}
    for index, vector in enumerate(lane.meter_vectors()):
        columns[vector] = np.full_like(t, currents.get(index, 0.0))
    return columns


def test_block_power_is_vdd_times_mean_current():
    t = np.linspace(0, 10e-9, 1001)
    driver = list(lane.SUPPLY_GROUPS).index("driver")
    terminations = list(lane.SUPPLY_GROUPS).index("terminations")
    columns = columns_with({driver: 2e-3, terminations: 11e-3}, t)
    columns[lane.meter_vectors()[driver]] = np.where(t < 5e-9, 1e-3, 3e-3)
    power = lane.block_power(t, columns, 1.2, 0.0, 10e-9)
    assert power["terminations"] == pytest.approx(13.2e-3, rel=1e-6)
    assert power["driver"] == pytest.approx(2.4e-3, rel=1e-3)
    assert power["bias"] == 0.0
    late = lane.block_power(t, columns, 1.2, 6e-9, 10e-9)
    assert late["driver"] == pytest.approx(3.6e-3, rel=1e-6)


def test_block_power_needs_every_meter_and_a_window():
    t = np.linspace(0, 10e-9, 101)
    columns = columns_with({}, t)
    del columns[lane.meter_vectors()[0]]
    with pytest.raises(ValueError, match="vmeter_bias"):
        lane.block_power(t, columns, 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError, match="window"):
        lane.block_power(t, columns_with({}, t), 1.2, 20e-9, 30e-9)
