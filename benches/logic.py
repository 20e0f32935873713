"""Logic testbench: cocotb on Icarus with both loops closed around model/loops.py."""

import json
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "benches" / "logic"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

CASES = ["reset", "nominal", "corner_low", "corner_high", "corner_low_slow_gain", "corner_high_fast_gain",
         "offset_plus", "offset_minus", "corner_low_offset", "corner_high_offset",
         "unmatched_high", "unmatched_low", "never_converges", "comparator_timing", "enabled_in_traffic",
         "timeout_short", "restart_in_acquisition", "tap_write", "read_only_write", "training",
         "prbs7", "prbs31", "count_across_ff", "clear_during_errors", "gearbox_order"]


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "tb_kld.sv"]


def runner(build_dir):
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    sim = get_runner("icarus")
    sim.build(sources=sources(), hdl_toplevel="tb_kld", build_dir=build_dir,
              timescale=("1ns", "1ps"), always=True)
    return sim


def results(xml_file):
    outcome = {}
    for case in ET.parse(xml_file).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is None:
            outcome[case.get("name")] = "pass"
        else:
            message = " ".join((problem.get("message") or "").split())
            outcome[case.get("name")] = f"fail ({message[:200]})" if message else "fail"
    return outcome


def quietly(log, call, *args, **kwargs):
    """Runs call with stdout and stderr, the simulator's included, sent to log."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(log, "w") as out:
        os.dup2(out.fileno(), 1)
        os.dup2(out.fileno(), 2)
        try:
            return call(*args, **kwargs)
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])


def run_tests(test_module, build_dir, log, results_xml, extra_env, testcase=None):
    """Builds the RTL with the testbench and runs a cocotb module on it; returns the results file."""

    def simulate():
        sim = runner(build_dir)
        return sim.test(hdl_toplevel="tb_kld", test_module=test_module, testcase=testcase,
                        build_dir=build_dir, test_dir=build_dir, results_xml=str(results_xml),
                        extra_env=extra_env)

    return quietly(log, simulate)


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    build_dir = base / "sim"
    out = base / "results"
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.json"):
        old.unlink()

    log = base / "sim.log"
    try:
        xml_file = run_tests("test_kld", build_dir, log, base / "results.xml", {"KLD_OUT": str(out)})
    except (SystemExit, Exception) as err:
        print(f"simulation failed: {err!r}, see {log}")
        return 2
    outcome = results(xml_file)
    if not outcome:
        print("simulation ran no case")
        return 2

    failures = 0
    for case in CASES:
        result = outcome.pop(case, "missing")
        failures += result != "pass"
        print(f"{case}: {result}")
    for case, result in outcome.items():
        failures += result != "pass"
        print(f"{case}: {result} (not listed)")

    reset_file = out / "reset.json"
    if reset_file.exists():
        reset_unknowns = len(json.loads(reset_file.read_text())["unknown_bits"])
    else:
        # no record: every output bit counts as unknown
        from kld_bench import top_outputs
        reset_unknowns = sum(top_outputs().values())
        print("reset case left no record")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    # the whole process, start-up included
    print(f"cpu_s = {spice.cpu_seconds(0.0):.1f}")
    print(f"log: {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
