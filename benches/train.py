"""Codes that the logic finds on the model at one corner, for the lane bench."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import results, run_tests  # noqa: E402
from model import loops  # noqa: E402
from model.lane import LaneParams  # noqa: E402

KEYS = ("term", "rterm_low", "rterm_high", "dcc", "dcc_low", "dcc_high", "pre", "post", "main",
        "term_converged", "dcc_converged", "term_exhausted", "dcc_exhausted", "status", "trace")


class TrainError(RuntimeError):
    pass


def loop_inputs(header, netlist, vdd, legs, rundir):
    """The loop model's measured inputs at one condition: term_sense's replica ratio against these
    legs and the comparator's input noise. The clock swing comes with the clock run."""
    from benches import blocks, detector

    rundir = Path(rundir)
    replica = blocks.replica_ratio(header, netlist, vdd, legs, rundir / "replica")
    noise = detector.comparator_noise(header, netlist, vdd, rundir / "comparator_noise")
    return {**replica, "comparator_noise_v": float(noise)}


def loop_params(term_ohm, replica_ratio, at_code0, gain_per_code, clock_swing_v, comparator_noise_v, seed=1):
    """find_codes' plant parameters from measured figures; the comparator's offset is left to the logic bench."""
    return {"term_ohm": [float(leg) for leg in term_ohm], "r_prec_ohm": loops.R_PREC,
            "replica_ratio": float(replica_ratio), "comparator_offset_v": 0.0,
            "comparator_noise_v": float(comparator_noise_v), "comparator_seed": int(seed),
            "duty": {"at_code0": float(at_code0), "gain_per_code": float(gain_per_code),
                     "clock_swing_v": float(clock_swing_v)}}


def find_codes(params, rundir):
    """Runs kld_top from reset with both loops closed around the plant, then trains the taps."""
    loops.Plant.from_params(params)
    try:
        LaneParams.from_dict(params["lane"])
    except (KeyError, TypeError) as err:
        raise TrainError(f"lane parameters missing or garbled: {err!r}") from None

    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    params_file = rundir / "train_params.json"
    out_file = rundir / "train_codes.json"
    params_file.write_text(json.dumps(params))
    out_file.unlink(missing_ok=True)

    build_dir = rundir / "logic_sim"
    log = rundir / "logic_sim.log"
    try:
        xml_file = run_tests("test_train", build_dir, log, rundir / "train_results.xml",
                             {"KLD_PARAMS": str(params_file), "KLD_OUT": str(out_file)})
    except SystemExit as err:
        raise TrainError(f"logic simulation failed ({err}), see {log}") from None
    if results(xml_file).get("find_codes") != "pass" or not out_file.exists():
        raise TrainError(f"logic simulation did not finish, see {log}")
    codes = json.loads(out_file.read_text())
    missing = [key for key in KEYS if key not in codes]
    if missing:
        raise TrainError(f"logic run left out {missing}")
    return codes


if __name__ == "__main__":
    # the drawn values, for a run of the logic alone
    design = loop_params(loops.design_term_table(), loops.REPLICA_RATIO, loops.DUTY_AT_CODE0, loops.DUTY_GAIN,
                         loops.CLOCK_SWING, 0.0)
    design["lane"] = LaneParams().to_dict()
    codes = find_codes(design, ROOT / "build" / "logic" / "train")
    for key in KEYS[:-1]:
        print(f"{key} = {int(codes[key])}")
