import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("mismatch", ROOT / "benches" / "dev" / "mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_figures_reads_named_values_and_refuses_a_silent_log():
    mismatch = load()
    log = "noise\noffset_mv = -1.25\nsettle_ns = 3e0\n"
    assert mismatch.figures(log) == {"offset_mv": -1.25, "settle_ns": 3.0}
    with pytest.raises(RuntimeError):
        mismatch.figures("no figures here\n")
    with pytest.raises(ValueError):
        mismatch.figures("offset_mv = garbled\n")
