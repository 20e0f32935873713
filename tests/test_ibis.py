import re
import shutil

import numpy as np
import pytest

from benches import blocks
from test_ami import build_library, make
from tools import ibis

VDD = {"typ": 1.2, "min": 1.14, "max": 1.26}


@pytest.fixture(scope="module")
def view():
    return ibis.read(ibis.OUTPUT)


@pytest.fixture(scope="module")
def text():
    return ibis.OUTPUT.read_text()


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    """The tt tables on every tenth table voltage and the pad capacitance, from the generator's decks."""
    rundir = tmp_path_factory.mktemp("ibis_tt")
    header, netlist, values = ibis.corner_inputs("tt", rundir)
    vdd = values["vdd"]
    code, _ = ibis.term_code(header, netlist, vdd, rundir / "term")
    tables, capacitance = ibis.pad_runs(header, netlist, vdd, code, rundir / "pad", step=10 * ibis.GRID_STEP,
                                        points=10)
    return {"code": code, "tables": tables, "ccomp": float(np.mean(list(capacitance.values())))}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """The committed .ibs and .ami with the library built beside them, as make ibis leaves its folder."""
    folder = tmp_path_factory.mktemp("kirlinedriver")
    for name in (ibis.IBS_NAME, ibis.AMI_NAME):
        shutil.copy(ibis.FOLDER / name, folder / name)
    run = build_library(folder)
    assert run.returncode == 0, run.stderr
    return folder


# the folder a channel simulator loads

def test_folder_loads_and_runs_the_library_it_names(folder):
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ibis.file import IBISModel

    view = IBISModel(str(folder / ibis.IBS_NAME))
    assert view.ibis_parsing_errors == "Success!"
    assert view.ibis_ver == 5.1
    assert (view.dll_path, view.ami_path) == (folder / "kld_tx.so", folder / "kld_tx.ami")
    configurator = AMIParamConfigurator(view.ami_path.read_text())
    assert configurator.ami_parsing_errors == []

    samples, ui = 16, 500e-12
    impulse = np.zeros(8 * samples)
    impulse[3] = samples / ui
    model = AMIModel(str(view.dll_path))
    results = {}
    for post in (0, 12):
        configurator.set_param_val(["Model_Specific", "post"], post)
        initializer = AMIModelInitializer(configurator.input_ami_params, info_params=configurator.info_ami_params)
        initializer.sample_interval = ui / samples
        initializer.bit_time = ui
        initializer.channel_response = impulse
        model.initialize(initializer)
        results[post] = (np.array(model.initOut) * ui / samples, model.ami_params_out)

    # taps off: the impulse one UI late at unit gain, because the IBIS tables carry the swing
    out, parameters = results[0]
    assert parameters == "(kld_tx (main 63))"
    assert out[3 + samples] == pytest.approx(1.0, rel=1e-12)
    assert np.count_nonzero(out) == 1
    # post alone moves, main follows
    out, parameters = results[12]
    assert parameters == "(kld_tx (main 51))"
    assert out[[3 + samples, 3 + 2 * samples]] == pytest.approx([52 / 64, -12 / 64], rel=1e-12)
    assert np.count_nonzero(out) == 2


def test_read_folder_checks_the_set(folder, tmp_path):
    found = ibis.read_folder(folder)
    assert found["ami"].root_name == "kld_tx"
    ibis.read_folder(ibis.FOLDER, library=False)
    with pytest.raises(ibis.IbisError, match="holds no kld_tx.so"):
        ibis.read_folder(ibis.FOLDER)


def test_ibis_and_ami_versions_agree(text, folder):
    version = re.search(r"^\[IBIS Ver\]\s+(\S+)", text, re.MULTILINE).group(1)
    definitions = ibis.read_ami(folder / ibis.AMI_NAME)
    assert version == definitions.info_ami_params["AMI_Version"].pvalue == ibis.IBIS_VERSION == "5.1"


def test_ami_swing_is_the_run_in_the_notes(text, folder):
    swing = ibis.read_ami(folder / ibis.AMI_NAME).model_specific_dict["swing"].pcorners
    noted = re.search(r"^  typ ([\d.]+) mVppd, min ([\d.]+) mVppd, max ([\d.]+) mVppd$", text, re.MULTILINE)
    assert [float(value) for value in noted.groups()] == [swing["typ"], swing["min"], swing["max"]]
    assert all(552 <= value <= 648 for value in swing.values())


def test_make_ibis_keeps_the_library_out_of_the_committed_folder():
    run = make("-o", "build/.setup", "ibis", "IBIS_DIR=ibis")
    assert run.returncode != 0
    assert "outside the committed ibis/" in run.stdout
    assert not (ibis.FOLDER / ibis.LIBRARY_NAME).exists()


@pytest.mark.parametrize("name, change, message", [
    ("kirlinedriver.ibs", ("[IBIS Ver]       5.1", "[IBIS Ver]       5.0"), "IBIS Ver"),
    ("kirlinedriver.ibs", ("kld_tx.so kld_tx.ami", "kld_tx.dll kld_tx.ami"), "Algorithmic Model"),
    ("kld_tx.ami", ('(Format Value "5.1")', '(Format Value "7.0")'), "AMI_Version 5.1"),
    ("kld_tx.ami", ("(swing (Usage Info)", "(swing (Usage In)"), "model parameters"),
    ("kld_tx.ami", ("(main (Usage Out)", "(main (Usage In)"), "model parameters"),
    ("kld_tx.ami", ("(Format Corner", "(Format Range"), "swing must hold"),
])
def test_garbled_folder_fails(folder, tmp_path, name, change, message):
    for file in (ibis.IBS_NAME, ibis.AMI_NAME, ibis.LIBRARY_NAME):
        shutil.copy(folder / file, tmp_path / file)
    text = (tmp_path / name).read_text()
    assert change[0] in text
    (tmp_path / name).write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(ibis.IbisError, match=message):
        ibis.read_folder(tmp_path)


# structure

def test_pins_and_pair(view):
    components = view["model"].model_dict["components"]
    assert list(components) == ["kirlinedriver"]
    pins = components["kirlinedriver"].pins
    assert {name: model for name, (model, _) in pins.items()} == {"padp(padp)": "kld_tx", "padn(padn)": "kld_tx"}
    assert view["diff_pins"] == {"padp": {"inv_pin": "padn", "vdiff": pytest.approx(0.1), "tdelay_typ": "0ns"}}


def test_package_is_zero(text):
    package = [body for name, _, body in ibis.sections(text) if name == "package"]
    assert package == [["R_pkg        0      NA     NA", "L_pkg        0      NA     NA",
                        "C_pkg        0      NA     NA"]]


def test_model_corners(view):
    model = view["model"].get_model("kld_tx")
    assert model.mtype == "Output"
    assert model.vrange == [VDD["typ"], VDD["min"], VDD["max"]]
    assert model.trange == [27, 125, -40]
    typ, low, high = model.ccomp
    assert 300e-15 < low <= typ <= high < 1.5e-12


def test_tables_span_minus_vdd_to_twice_vdd_at_every_corner(view):
    for name, table in view["tables"].items():
        assert table["voltage"][0] <= -max(VDD.values()), name
        assert table["voltage"][-1] >= 2 * max(VDD.values()), name
        assert table["voltage"].size <= 100, name
        for column in ("min", "max"):
            assert not np.allclose(table[column], table["typ"]), (name, column)


def test_parser_and_own_reader_agree(view):
    curves = view["model"].get_model("kld_tx").iv_data.curves
    for name, table in view["tables"].items():
        assert np.allclose(curves[name].v, table["voltage"])
        for column in ("typ", "min", "max"):
            assert np.allclose(curves[name].current(column), table[column], rtol=1e-12, atol=0)


def test_waveform_fixtures(view):
    waves = view["waveforms"]
    found = sorted((wave["edge"], wave["v_fixture"]) for wave in waves)
    assert found == [("falling", 0.0), ("falling", 1.2), ("rising", 0.0), ("rising", 1.2)]
    for wave in waves:
        assert wave["r_fixture"] == 50
        if wave["v_fixture"] > 0:
            assert (wave["v_fixture_min"], wave["v_fixture_max"]) == (VDD["min"], VDD["max"])
        assert wave["time"][0] == 0 and wave["time"].size <= 1000
        for column in ("typ", "min", "max"):
            step = wave[column][-1] - wave[column][0]
            assert step > 0.15 if wave["edge"] == "rising" else step < -0.15


def test_ramp_matches_its_waveforms(view, text):
    ramp = ibis.read_ramp(text)
    assert ramp["r_load"] == 50
    for edge, fixture in (("rising", 0.0), ("falling", 1.2)):
        wave = next(w for w in view["waveforms"] if w["edge"] == edge and w["v_fixture"] == fixture)
        for index, column in enumerate(("typ", "min", "max")):
            swing = abs(wave[column][-1] - wave[column][0])
            slope = 0.6 * swing / ibis.edge_time(wave["time"], wave[column], edge == "rising")
            assert ramp[edge][index] == pytest.approx(slope, rel=0.05)
    slew = (ramp["rising"][0] + ramp["falling"][0]) / 2e9
    assert view["model"].get_model("kld_tx").slew == pytest.approx(slew, rel=1e-6)


def test_file_says_it_is_generated(text):
    assert "generated by make ibis from tools/ibis.py" in text.splitlines()[0]


# against the runs that made it

def test_term_code_matches_a_rerun_at_tt(text, rerun):
    codes = re.findall(r"^  typ: tt .*, code (\d+), leg", text, re.MULTILINE)
    assert codes == [str(rerun["code"])]
    # the lane's logic lands on 31 at tt
    assert abs(rerun["code"] - 31) <= 2


def test_tables_match_a_rerun_at_tt(view, rerun):
    voltages = rerun["tables"]["voltage"]
    for name in ibis.TABLES:
        table = view["tables"][name]
        rows = [int(np.argmin(np.abs(table["voltage"] - voltage))) for voltage in voltages]
        assert np.allclose(table["voltage"][rows], voltages, atol=1e-9)
        assert np.allclose(rerun["tables"][name], table["typ"][rows], rtol=0.02, atol=1e-4), name


def test_pulldown_and_pullup_known_levels(rerun):
    voltages, tables = rerun["tables"]["voltage"], rerun["tables"]
    # pad 80 mV below VDD: the whole taps-off tail less the leg's own 1.6 mA
    at = int(np.argmin(np.abs(voltages - 1.12)))
    assert tables["pulldown"][at] == pytest.approx(blocks.I_T - 0.08 / 50, rel=0.1)
    # pad 0.32 V below VDD in the high state: the leg alone, out of the pin
    at = int(np.argmin(np.abs(voltages - 0.32)))
    assert tables["pullup"][at] == pytest.approx(-0.32 / 50, rel=0.05)


def test_ccomp_matches_a_rerun_at_tt(view, rerun):
    assert view["model"].get_model("kld_tx").ccomp[0] == pytest.approx(rerun["ccomp"], rel=0.01)


# the generator's own steps

def test_split_sums_to_each_sweep():
    vdd = 1.2
    table = np.array([-1.0, 0.2, 0.6, 1.0, 2.2])
    supply = vdd - table  # the same pad voltages in reverse

    def leg(pad):
        return -(vdd - pad) / 50

    def esd(pad):
        return np.where(pad < 0, pad, 0.0) + np.where(pad > vdd, (pad - vdd) / 10, 0.0)

    def off(pad):
        return np.where(pad < 0.3, -5e-3, 1e-6 * pad)

    def on(pad):
        return np.full(pad.shape, 11e-3)

    runs = {
        "low_ground": {"i(vtrmp)": leg(table), "i(vdrvp)": on(table), "i(vesdp)": esd(table)},
        "high_ground": {"i(vtrmp)": leg(table), "i(vdrvp)": off(table), "i(vesdp)": esd(table)},
        "high_supply": {"i(vtrmp)": leg(supply), "i(vdrvp)": off(supply), "i(vesdp)": esd(supply)},
    }
    tables = ibis.split_tables(runs)
    gnd, power = ibis.clamps(tables, table, vdd)
    assert np.allclose(tables["pullup"], leg(supply))
    assert np.all(gnd[table > vdd / 2] == 0) and np.all(power[supply <= vdd / 2] == 0)
    # each state's tables give back the current its sweep found, the clamps counted once
    low = tables["pulldown"] + gnd + power[::-1]
    high = tables["pullup"][::-1] + gnd + power[::-1]
    assert np.allclose(low, leg(table) + on(table) + esd(table), rtol=1e-12, atol=1e-15)
    assert np.allclose(high, leg(table) + off(table) + esd(table), rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("legs, code", [([52.0, 50.4, 49.7, 47.0], 2), ([52.0, 49.7, 50.4, 47.0], 1)])
def test_nearest_code_in_both_orders(legs, code):
    assert ibis.nearest_code(legs) == code


@pytest.mark.parametrize("legs", [[], [50.0, float("nan")], [[50.0]]])
def test_nearest_code_fails_on_garbled_legs(legs):
    with pytest.raises(ibis.IbisError):
        ibis.nearest_code(legs)


def test_edge_time_of_a_single_pole():
    tau = 30e-12
    t = np.linspace(0, 1e-9, 2001)
    rise = 0.9 + 0.3 * (1 - np.exp(-t / tau))
    fall = 1.2 - 0.3 * (1 - np.exp(-t / (2 * tau)))
    assert ibis.edge_time(t, rise, True) == pytest.approx(tau * np.log(4), rel=0.01)
    assert ibis.edge_time(t, fall, False) == pytest.approx(2 * tau * np.log(4), rel=0.01)


@pytest.mark.parametrize("t, v, rising", [
    (np.linspace(0, 1e-9, 50), np.linspace(1.2, 0.9, 50), True),
    (np.linspace(0, 1e-9, 50), np.linspace(0.9, 1.2, 50), False),
    (np.linspace(0, 1e-9, 50), np.full(50, 1.0), True),
    (np.linspace(0, 1e-9, 50), np.r_[np.linspace(0.9, 1.2, 49), np.nan], True),
    (np.linspace(1e-9, 0, 50), np.linspace(0.9, 1.2, 50), True),
    (np.zeros(2), np.zeros(2), True),
])
def test_edge_time_fails_on_a_wrong_or_garbled_edge(t, v, rising):
    with pytest.raises(ibis.IbisError):
        ibis.edge_time(t, v, rising)


# garbled or missing files

def test_missing_file_fails(tmp_path):
    with pytest.raises(ibis.IbisError, match="make ibis"):
        ibis.read(tmp_path / "kirlinedriver.ibs")


def first_row(text, keyword):
    lines = text.splitlines()
    start = lines.index(keyword)
    return next(line for line in lines[start + 1:] if not line.startswith("|") and "=" not in line)


@pytest.mark.parametrize("change", [
    "truncated", "no_end", "pulldown_row", "pulldown_column", "waveform_row", "no_fixture", "no_diff_pin",
    "model_type", "no_pullup", "ramp",
])
def test_garbled_file_fails(tmp_path, text, change):
    if change == "truncated":
        garbled = text[:len(text) // 3]
    elif change == "no_end":
        garbled = text.replace("[End]\n", "")
    elif change == "pulldown_row":
        row = first_row(text, "[Pulldown]")
        garbled = text.replace(row, row.replace("e-02", "e-0x", 1), 1)
    elif change == "pulldown_column":
        row = first_row(text, "[Pulldown]")
        garbled = text.replace(row, row.rsplit(None, 1)[0], 1)
    elif change == "waveform_row":
        row = first_row(text, "[Rising Waveform]")
        garbled = text.replace(row, row + " 0.5", 1)
    elif change == "no_fixture":
        garbled = text.replace("V_fixture = 0.0\n", "", 1)
    elif change == "no_diff_pin":
        garbled = text.replace("[Diff Pin]", "| [Diff Pin]")
    elif change == "ramp":
        garbled = text.replace("dV/dt_f", "dV/dt_x")
    elif change == "model_type":
        garbled = text.replace("Model_type       Output", "Model_type       Outpt")
    else:
        garbled = text.replace("[Pullup]", "| [Pullup]")
    assert garbled != text
    path = tmp_path / "kirlinedriver.ibs"
    path.write_text(garbled)
    with pytest.raises(ibis.IbisError):
        ibis.read(path)
