import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def liberty():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    path = Path(pdk) / LIBERTY
    assert path.is_file(), f"no standard-cell Liberty at {path}"
    return path


def test_kld_top_maps_to_standard_cells_without_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"
    lib = liberty()
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    assert len(sources) >= 8, f"rtl holds {len(sources)} files"

    # internal cell types start with $; anything left after abc is unmapped
    script = tmp_path / "synth.ys"
    script.write_text("\n".join([
        f"read_slang {' '.join(sources)} --top kld_top",
        "synth -top kld_top",
        "select -assert-none t:$*latch* t:$_DLATCH* t:$_SR_*",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "opt_clean",
        "select -assert-none t:$*",
        "select -assert-none t:sg13g2_dl*",
        f"tee -o {tmp_path / 'stat.txt'} stat",
    ]) + "\n")
    run = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-s", str(script)],
                         capture_output=True, text=True, timeout=300)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert run.returncode == 0, run.stderr[-2000:] + log[-2000:]
    assert "Latch inferred" not in log

    # flops survive synthesis: the loops, registers, prbs and gearbox hold about 300
    stat = (tmp_path / "stat.txt").read_text()
    flops = sum(int(n) for n in re.findall(r"^\s*(\d+)\s+sg13g2_dfrbp\w*$", stat, re.M))
    assert flops > 250, stat
