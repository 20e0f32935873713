import time

import pytest

from benches import spice


def test_mismatch_header_draws_one_sample():
    text, _ = spice.mismatch_header("ss", 3)
    assert text.count("_mismatch\n") == 5
    assert "res_wcs_mismatch" in text and "mos_ss_mismatch" in text
    assert text.rstrip().endswith(".option seed=3")


def test_mismatch_header_takes_every_mismatch_section_and_the_seed():
    text, corner = spice.mismatch_header("ss", 7, temp=-40)
    for name in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"):
        assert f" {name}\n" in text
    assert ".temp -40" in text and text.endswith(".option seed=7\n")
    assert corner["temp"] == -40


def test_read_columns_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    columns = spice.read_columns(path)
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert list(columns["v(b)"]) == [2.0, 4.0]


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["time v(a) v(b)\n0 1 2\n", "time v(a)\n0 1 2\n1 3 4\n", "time v(a)\n"])
def test_read_columns_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        spice.read_columns(path)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_columns(tmp_path / "waves.txt")


def test_cpu_seconds_counts_from_the_start_given():
    started = time.process_time()
    sum(range(200000))
    spent = spice.cpu_seconds(started)
    assert 0.0 <= spent <= spice.cpu_seconds(0.0)
