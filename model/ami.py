"""The transmitter's IBIS-AMI model, run through pyibis-ami on the lane model's channel."""

import functools
import pathlib
import re
from ctypes import c_long

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from model import channel as board
from model import measure
from model.lane import SAMPLES_PER_UI, SETTLE_BITS, LaneModel

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "ami" / "kld_tx.so"
AMI_FILE = ROOT / "ibis" / "kld_tx.ami"
LATENCY_UI = 1             # the pre-cursor tap acts on the stimulus one UI ahead of the main tap
PARAMETERS = {"pre": "In", "post": "In", "main": "Out", "swing": "Info"}
OUT = re.compile(r"^\(\s*\w+\s+\(\s*main\s+(\d+)\s*\)\s*\)$")


class AmiError(RuntimeError):
    pass


@functools.lru_cache(maxsize=4)
def definitions(ami_file=AMI_FILE):
    """The parsed .ami file, checked for the reserved and model parameters the library needs."""
    path = pathlib.Path(ami_file)
    if not path.is_file():
        raise AmiError(f"no AMI parameter file at {path}")
    try:
        configurator = AMIParamConfigurator(path.read_text())
    except (RuntimeError, ValueError) as error:
        raise AmiError(f"{path}: {error}") from error
    if configurator.ami_parsing_errors:
        raise AmiError(f"{path}: {'; '.join(configurator.ami_parsing_errors)}")
    reserved = configurator.info_ami_params
    for name in ("Init_Returns_Impulse", "GetWave_Exists"):
        if name not in reserved or reserved[name].pvalue is not True:
            raise AmiError(f"{path}: {name} must be True")
    usage = {name: param.pusage for name, param in configurator.model_specific_dict.items()}
    if usage != PARAMETERS:
        raise AmiError(f"{path}: model parameters {usage}, expected {PARAMETERS}")
    return configurator


def swings(ami_file=AMI_FILE):
    """The measured taps-off swing (mVppd) the parameter file holds for typ, min and max."""
    return dict(definitions(pathlib.Path(ami_file)).model_specific_dict["swing"].pcorners)


class _Model(AMIModel):
    # pyibis-ami drops AMI_Init's return value, so the call is wrapped to keep it
    def __init__(self, path):
        super().__init__(str(path))
        init = self._amiInit
        init.restype = c_long
        self.status = [None]
        status = self.status

        def call(*args):
            status[0] = init(*args)
            return status[0]

        self._amiInit = call


def load(library=LIBRARY):
    path = pathlib.Path(library)
    if not path.is_file():
        raise AmiError(f"no AMI library at {path}; run `make ami` to build it")
    try:
        return _Model(path.resolve())
    except (OSError, AttributeError) as error:
        raise AmiError(f"{path} is not a loadable AMI library: {error}") from error


def initialise(row, sample_interval, bit_time, pre, post, aggressors=0, library=LIBRARY, ami_file=AMI_FILE):
    """AMI_Init on an impulse matrix through pyibis-ami: (model, output matrix as a flat array, main code).

    row holds the victim's impulse response (V/s) followed by one row of the same size
    for each aggressor. A setting the library refuses raises AmiError with its message.
    """
    if isinstance(aggressors, bool) or not isinstance(aggressors, (int, np.integer)) or aggressors < 0:
        raise AmiError(f"aggressors = {aggressors!r} is not a count")
    row = np.asarray(row, dtype=float)
    if row.ndim != 1 or row.size == 0 or row.size % (aggressors + 1) or not np.all(np.isfinite(row)):
        raise AmiError("the impulse matrix must be finite rows of equal size")
    configurator = definitions(pathlib.Path(ami_file))
    model = load(library)
    values = {"root_name": configurator.root_name, "pre": pre, "post": post}
    initializer = AMIModelInitializer(values, info_params=configurator.info_ami_params)
    initializer.sample_interval = sample_interval
    initializer.bit_time = bit_time
    initializer.channel_response = row
    initializer.row_size = row.size // (aggressors + 1)
    initializer.num_aggressors = aggressors
    model.initialize(initializer)
    message = (model.msg or b"").decode(errors="replace")
    if model.status[0] != 1:
        raise AmiError(message or "AMI_Init failed without a message")
    return model, np.array(model.initOut), main_code(model.ami_params_out)


def main_code(parameters_out):
    """The main code from AMI_Init's output parameters, e.g. b'(kld_tx (main 43))'."""
    text = parameters_out.decode(errors="replace") if isinstance(parameters_out, bytes) else str(parameters_out)
    found = OUT.match(text.strip())
    if not found:
        raise AmiError(f"AMI_Init returned no main code: {text!r}")
    return int(found.group(1))


def pad_swing(params, channel=board.BOARD):
    """Taps-off differential pad swing (V pp) at DC, 2*I_T times the pad's DC impedance."""
    matrix = board.abcd(np.array([0.0]), channel)[0].real
    load = params.r_rx / 2
    line = (matrix[0, 0] * load + matrix[0, 1]) / (matrix[1, 0] * load + matrix[1, 1])
    return 2 * params.i_tail / (1 / params.r_term + 1 / line)


def impulse_response(lane, n_ui, swing):
    """Far-end impulse response (V/s) of the analog channel, n_ui long, for the AMI stimulus.

    This is the part a channel simulator takes from the IBIS model. A stimulus step of 1 V
    (from -0.5 to +0.5) is taken as a step of 2*I in the driver's differential current, with I
    the tail current that gives swing (mVppd) at the pads with the taps off on this lane's
    terminations and channel.
    """
    if not isinstance(lane, LaneModel):
        raise AmiError("lane must be a model.lane.LaneModel")
    try:
        swing = float(swing)
    except (TypeError, ValueError):
        raise AmiError(f"swing = {swing!r} is not a number of mVppd") from None
    if not 0 < swing < 2000:
        raise AmiError(f"swing = {swing!r} mVppd is not a pad swing")
    count = n_ui * SAMPLES_PER_UI
    if count > lane.step.size:
        raise AmiError(f"{n_ui} UI do not fit the lane model's window")
    current = 2 * lane.params.i_tail * swing / (1e3 * pad_swing(lane.params, lane.channel))
    return np.diff(current * lane.step[:count], prepend=0.0) / lane.dt


def eye(lane, *, pre, post, swing=None, library=LIBRARY, ami_file=AMI_FILE):
    """AMI eye on the lane model's pattern: height (V), width (UI), errors and bits as LaneModel.eye.

    The Init output is convolved with the stimulus of the pattern, whose last bit is held
    like the lane model's, and the eye is taken one UI later than the lane model's to
    cover the same bits. swing (mVppd) is the taps-off pad swing of the analog channel and
    defaults to the lane's own, at which the AMI eye should equal the lane model's eye with
    no duty error.
    """
    if not isinstance(lane, LaneModel):
        raise AmiError("lane must be a model.lane.LaneModel")
    if swing is None:
        swing = 1e3 * pad_swing(lane.params, lane.channel)
    bits = lane.pattern()
    n_ui = bits.size + 1 + LATENCY_UI
    _, output, main = initialise(impulse_response(lane, n_ui, swing), lane.dt, lane.params.ui, pre, post,
                                 library=library, ami_file=ami_file)

    held = np.concatenate([bits, np.full(n_ui - bits.size, bits[-1])])
    stimulus = np.repeat(held - 0.5, SAMPLES_PER_UI)
    size = 2 ** int(np.ceil(np.log2(2 * stimulus.size)))
    spectrum = np.fft.rfft(stimulus, size) * np.fft.rfft(output * lane.dt, size)
    wave = np.fft.irfft(spectrum, size)[:stimulus.size]
    t = np.arange(stimulus.size) * lane.dt

    ui = lane.params.ui
    result = measure.eye(t, wave, ui, (SETTLE_BITS + LATENCY_UI) * ui, bits.size - SETTLE_BITS, bits,
                         SETTLE_BITS)
    result["swing"] = float(swing)
    result["main"] = main
    return result
