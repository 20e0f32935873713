import numpy as np
import pytest

from benches import drawn, selector

PS = 1e-12


def clock_and_output(fall_delay, rise_delay, periods=8, step=0.5 * PS):
    """A 1 GHz clock with 40 ps edges and a copy delayed by one time on its falls, another on its rises."""
    t = np.arange(0, periods * 1e-9, step)

    def square(shift_fall, shift_rise):
        v = np.empty_like(t)
        for i, time in enumerate(t):
            phase = time % 1e-9
            if phase < 0.5e-9:
                v[i] = np.clip((phase - 0.25e-9 - shift_rise) / 40e-12, -0.5, 0.5)
            else:
                v[i] = np.clip(-(phase - 0.75e-9 - shift_fall) / 40e-12, -0.5, 0.5)
        return v

    return t, square(0.0, 0.0), square(fall_delay, rise_delay)


def test_clock_to_output_known_delays():
    t, clock, output = clock_and_output(60 * PS, 30 * PS)
    delays = drawn.clock_to_output(t, clock, output)
    assert np.allclose(delays["fall"], 60 * PS, atol=0.5 * PS)
    assert np.allclose(delays["rise"], 30 * PS, atol=0.5 * PS)


def test_delay_figure_takes_the_slower_edge_either_way():
    for fall, rise in ((60 * PS, 30 * PS), (30 * PS, 60 * PS)):
        t, clock, output = clock_and_output(fall, rise, periods=round(drawn.STOP / 1e-9))
        waves = {"time": t, "v(ckp)": clock / 2, "v(ckn)": -clock / 2,
                 "v(smain_p)": output / 2, "v(smain_n)": -output / 2}
        figures = drawn.figures("delay", waves)
        assert figures["clock_to_output_ps"] == pytest.approx(60, abs=0.5)
        assert figures["clock_edge_ps"] == pytest.approx(24, abs=1)


def test_an_inverted_output_fails():
    t, clock, output = clock_and_output(40 * PS, 40 * PS)
    with pytest.raises(drawn.BenchError):
        drawn.clock_to_output(t, clock, -output)


def test_a_dead_output_fails():
    t, clock, _ = clock_and_output(40 * PS, 40 * PS)
    with pytest.raises(drawn.BenchError):
        drawn.clock_to_output(t, clock, np.full_like(t, 0.3))


def tail_waves(t, clock):
    """Each tail at its own settled margin, dipping 0.1 V below it within 50 ps of every crossing."""
    waves = {"time": t, "v(ckp)": clock / 2, "v(ckn)": -clock / 2}
    phase = t % 0.5e-9
    near = np.abs(phase - 0.25e-9) < 50 * PS
    for number, (path, node_p, node_n) in enumerate(drawn.TAILS.values()):
        settled = 0.06 + 0.01 * number
        waves[f"@n.{path}.nsg13_lv_nmos[vsat]"] = np.where(near, settled - 0.1, settled)
        waves[f"v({node_p})"] = clock / 2
        waves[f"v({node_n})"] = -clock / 2
    return waves


def test_edge_figures_carry_the_clock_tails():
    t, clock, _ = clock_and_output(0.0, 0.0, periods=round(drawn.STOP / 1e-9), step=2 * PS)
    figures = drawn.figures("edge", tail_waves(t, clock))
    assert figures["edge_ps"] == pytest.approx(24, abs=1)
    for number, name in enumerate(drawn.TAILS):
        assert figures[f"{name}_settled_vds_margin_v"] == pytest.approx(0.06 + 0.01 * number)
        assert figures[f"{name}_crossing_vds_margin_v"] == pytest.approx(0.06 + 0.01 * number - 0.1)


def test_a_missing_tail_vector_fails():
    t, clock, _ = clock_and_output(0.0, 0.0, periods=round(drawn.STOP / 1e-9), step=2 * PS)
    waves = tail_waves(t, clock)
    path = next(iter(drawn.TAILS.values()))[0]
    del waves[f"@n.{path}.nsg13_lv_nmos[vsat]"]
    with pytest.raises(drawn.BenchError, match="Vds - Vdsat"):
        drawn.figures("edge", waves)


def test_a_short_run_fails():
    t, clock, output = clock_and_output(40 * PS, 40 * PS, periods=4)
    waves = {"time": t, "v(ckp)": clock, "v(ckn)": 0 * clock, "v(smain_p)": output, "v(smain_n)": 0 * t}
    with pytest.raises(drawn.BenchError):
        drawn.figures("edge", waves)


NETLIST = """* extracted
.subckt sel_mcml ckp ckn ap an bp bn outp outn vbp vbn vdd vss
X0 outn ap na vss sg13_lv_nmos w=32u l=0.13u ng=8
C0 na vss 2.5f
C1 nb vss 2.6f
C2 tail vss 4e-15
C3 outp outn 1f
C4 outp vss 3.0fF
C5 outn vss 5f
.ends
"""


def test_extracted_wires_sum_each_node(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    wires = selector.extracted_wires(path)
    assert wires["na"] == pytest.approx(2.5e-15)
    assert wires["nb"] == pytest.approx(2.6e-15)
    assert wires["tail"] == pytest.approx(4e-15)
    assert wires["outp"] == pytest.approx(4e-15)
    assert wires["outn"] == pytest.approx(6e-15)


def test_a_schematic_is_not_an_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("C2 tail vss 4e-15\n", ""))
    with pytest.raises(selector.BenchError, match="tail"):
        selector.extracted_wires(path)
    path.write_text("* nothing\n")
    with pytest.raises(selector.BenchError):
        selector.extracted_wires(path)
    path.write_text(NETLIST.replace("2.5f", "2.5x"))
    with pytest.raises(selector.BenchError):
        selector.extracted_wires(path)
