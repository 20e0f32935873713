import pytest

from tools import merge_fingers as mf

NETLIST = """* block, extracted by Magic
.subckt pair inp inn outp outn tail vss
X0 outn inp tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.6p ps=3.6u w=2u l=0.13u pre_layout=0
X2 outp inn tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X3 outp inn tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=3u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X5 outp outn vss rppd l=1.885u w=1u b=0
Cw0 outp outn 1.5e-15
.ends pair
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].startswith("X") and "sg13_lv_nmos" in words:
            found[tuple(words[1:5])] = dict(word.split("=") for word in words[6:])
    return found


def test_fingers_merge_with_drain_and_source_either_way():
    text, before, after = mf.merge(NETLIST)
    assert (before, after) == (5, 3)
    merged = devices(text)
    # X0 and X1 are one device drawn both ways round: outn side 0.4p and 0.6p, tail side 0.2p twice
    first = merged[("outn", "inp", "tail", "vss")]
    assert first["m"] == "2"
    assert float(first["ad"]) == pytest.approx(0.5e-12)
    assert float(first["as"]) == pytest.approx(0.2e-12)
    assert float(first["pd"]) == pytest.approx(3.0e-6)
    assert float(first["ps"]) == pytest.approx(1.2e-6)


def test_other_widths_stay_apart_and_other_lines_are_kept():
    text, _, _ = mf.merge(NETLIST)
    widths = sorted(line.split("w=")[1].split()[0] for line in text.splitlines()
                    if "sg13_lv_nmos" in line and "inn" in line)
    assert widths == ["2u", "3u"]
    assert "X5 outp outn vss rppd l=1.885u w=1u b=0" in text
    assert "Cw0 outp outn 1.5e-15" in text
    assert text.index(".ends") > text.index("m=2")


def test_a_shorted_dummy_is_dropped():
    text, _, _ = mf.merge(NETLIST)
    assert ("vss", "vss", "vss", "vss") not in devices(text)


def test_garbled_or_multiplied_devices_fail():
    with pytest.raises(mf.NetlistError):
        mf.merge(NETLIST.replace("ad=0.4p pd=2.4u", "ad=0.4p pd=2.4u 7", 1))
    with pytest.raises(mf.NetlistError):
        mf.merge(NETLIST.replace("w=3u", "w=3u m=2"))
    with pytest.raises(mf.NetlistError):
        mf.merge(NETLIST.replace("as=0.2p ps=1.2u w=2u", "ps=1.2u w=2u", 1))
    with pytest.raises(mf.NetlistError):
        mf.merge(NETLIST.replace("ad=0.4p pd=2.4u as=0.2p ps=1.2u w=3u", "ad=0.4q pd=2.4u as=0.2p ps=1.2u w=3u"))
