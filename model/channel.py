"""Board channel: one RLGC description for the scikit-rf network and the ngspice ladder.

The differential trace is two identical uncoupled 50 ohm lines over one reference
plane, so the single-ended 2-port with 50 ohm ports is also the differential
2-port with 100 ohm ports, and its S21 is the differential insertion loss.
Every figure is for the whole trace of one conductor. The skin coefficient is
solved for the specification's 14 dB at 1 GHz (fit_skin) rather than taken from
a trace cross-section, because that loss is far above what plain FR-4 shows over
this length.

The DC resistance of 8 ohm a conductor is set by that fitted skin coefficient:
skin*sqrt(f) reaches r_dc near 2 MHz, where the skin depth in copper (about
46 um) is comparable with the conductor's cross-section, which is where a real
conductor's resistance leaves its DC value. It sets the DC load that the driver
current is centred on (dc_load_ohm) and the slowest branch of the ladder.
"""

import argparse
import dataclasses
import pathlib
import subprocess
import tempfile
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq, nnls


@dataclass(frozen=True)
class Channel:
    z0: float = 50.0                 # ohm, lossless limit sqrt(L/C)
    delay: float = 1.1e-9            # s, flight delay sqrt(L*C), 16.5 cm of stripline at er 4.0
    r_dc: float = 8.0                # ohm per conductor
    skin: float = 5.60e-3            # ohm/sqrt(Hz), R(f) = r_dc + skin*sqrt(f)
    loss_tangent: float = 0.02       # G(f) = 2*pi*f*C*loss_tangent
    dielectric_band: tuple = (10e6, 100e9)  # Hz, Djordjevic-Sarkar limits
    sections: int = 20
    skin_corners: tuple = (0.33e6, 3.3e6, 33e6, 190e6, 1.05e9, 6e9, 60e9)  # Hz, one R-L branch each
    fit_band: tuple = (1e6, 20e9)    # Hz, skin branches fitted over this band

    @property
    def inductance(self):
        return self.z0 * self.delay

    @property
    def capacitance(self):
        return self.delay / self.z0

    @property
    def dispersion(self):
        """Capacitance added below the upper dielectric limit, so that G = 2*pi*f*C*tan(d) in band."""
        low, high = self.dielectric_band
        return 2 * self.loss_tangent * self.capacitance * np.log(high / low) / np.pi


BOARD = Channel()


# line equations

def series_impedance(f, channel=BOARD):
    """R(f) + jX(f): the skin term carries its own internal reactance, as a causal sqrt(jf) does."""
    f = np.asarray(f, dtype=float)
    skin = channel.skin * (1 + 1j) * np.sqrt(f)
    return channel.r_dc + skin + 2j * np.pi * f * channel.inductance


def shunt_admittance(f, channel=BOARD):
    f = np.asarray(f, dtype=float)
    low, high = channel.dielectric_band
    debye = np.log((high + 1j * f) / (low + 1j * f)) / np.log(high / low)
    return 2j * np.pi * f * (channel.capacitance + channel.dispersion * debye)


def _sinhc(x):
    safe = np.where(x == 0, 1, x)
    return np.where(x == 0, 1, np.sinh(safe) / safe)


def abcd(f, channel=BOARD):
    z = series_impedance(f, channel)
    y = shunt_admittance(f, channel)
    theta = np.sqrt(z * y)
    a = np.cosh(theta)
    b = z * _sinhc(theta)
    c = y * _sinhc(theta)
    return np.moveaxis(np.array([[a, b], [c, a]]), -1, 0)


def network(frequencies, channel=BOARD):
    """Single-ended 2-port of one conductor with 50 ohm ports (the differential pair in 100 ohm)."""
    f = np.atleast_1d(np.asarray(frequencies, dtype=float))
    matrix = abcd(f, channel)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    z0 = channel.z0
    denominator = a + b / z0 + c * z0 + d
    s = np.empty((f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=z0, name="channel")


def loss_db(frequencies, channel=BOARD):
    """Differential insertion loss into matched terminations, dB (positive)."""
    return -20 * np.log10(np.abs(network(frequencies, channel).s[:, 1, 0]))


def fit_skin(target_db=14.0, frequency=1e9, channel=BOARD):
    """Skin coefficient that gives target_db at frequency with the other figures held."""
    def error(skin):
        return loss_db(frequency, dataclasses.replace(channel, skin=skin))[0] - target_db
    return brentq(error, 1e-5, 1e-1, xtol=1e-9)


def dc_resistance(channel=BOARD):
    return channel.r_dc


def dc_load_ohm(receiver=100.0, channel=BOARD):
    """Differential DC load at the pads: both conductors and the receiver in series."""
    return 2 * channel.r_dc + receiver


# pulse response

def _pulse_spectrum(f, ui):
    return ui * np.sinc(f * ui) * np.exp(-1j * np.pi * f * ui)


def pulse_response(ui=500e-12, samples_per_ui=32, n_ui=64, channel=BOARD):
    """Far-end differential voltage for a 1 V incident pulse one UI long, starting at t = 0.

    The source is +1 V and -1 V behind 50 ohm on the two sides (a 1 V differential
    incident wave) and the load is 50 ohm on each side, so a lossless line would
    give a 1 V pulse. Returns (t, v).
    """
    dt = ui / samples_per_ui
    count = samples_per_ui * n_ui
    # the skin-effect tail lasts microseconds, so the FFT window is padded to 4 us
    # to keep the wrapped tail off the pre-cursors
    padded = int(2 ** np.ceil(np.log2(max(4 * count, 4e-6 / dt))))
    f = np.fft.rfftfreq(padded, dt)
    s21 = network(f, channel).s[:, 1, 0]
    v = np.fft.irfft(s21 * _pulse_spectrum(f, ui), padded) / dt
    return np.arange(count) * dt, v[:count]


# ngspice ladder

def skin_branches(channel=BOARD):
    """Parallel R-L branches whose series sum fits skin*(1+j)*sqrt(f); returns [(R, L)] for the whole line."""
    f = np.geomspace(*channel.fit_band, 300)
    target = channel.skin * (1 + 1j) * np.sqrt(f)
    corners = np.array(channel.skin_corners)
    basis = (1j * f[:, None] / corners) / (1 + 1j * f[:, None] / corners)
    weight = 1 / np.abs(target)
    a = basis * weight[:, None]
    b = target * weight
    resistance, _ = nnls(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]))
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(resistance, corners)]


def dielectric_branches(channel=BOARD):
    """Series R-C branches, one Debye pole in the middle of each decade of the dielectric band.

    The wideband Debye term (Djordjevic et al., "Wideband frequency-domain
    characterization of FR-4 and time-domain causality") is a uniform spread of
    Debye poles over log frequency, so equal capacitances at evenly spaced poles
    are its direct discretisation.
    """
    low, high = channel.dielectric_band
    decades = int(round(np.log10(high / low)))
    poles = low * 10 ** (np.arange(decades) + 0.5)
    c = channel.dispersion / decades
    return [(1 / (2 * np.pi * pole * c), c) for pole in poles]


def ladder_subckt(name="channel", channel=BOARD):
    """.subckt NAME inp inn outp outn ref, with one ladder for each conductor.

    The lossless L and C travel in N T lines of delay/N each, and the loss sits in
    N+1 lumped blocks between them (half blocks at the two ends): a series DC
    resistor, the skin R-L branches and the shunt dielectric R-C branches.
    """
    n = channel.sections
    skin = skin_branches(channel)
    dielectric = dielectric_branches(channel)
    lines = [
        f"* board channel: z0 {channel.z0:g} ohm, delay {channel.delay * 1e9:g} ns, "
        f"r_dc {channel.r_dc:g} ohm, skin {channel.skin:g} ohm/sqrt(Hz), tan(d) {channel.loss_tangent:g}",
        f".subckt {name} inp inn outp outn ref",
    ]
    for side in "pn":
        node = f"in{side}"
        for block in range(n + 1):
            share = (0.5 if block in (0, n) else 1.0) / n
            tag = f"{side}{block}"
            after = f"{tag}s0"
            lines.append(f"r{tag} {node} {after} {channel.r_dc * share:.6g}")
            node = after
            for k, (r, l) in enumerate(skin, 1):
                after = f"out{side}" if block == n and k == len(skin) else f"{tag}s{k}"
                lines.append(f"rs{tag}_{k} {node} {after} {r * share:.6g}")
                lines.append(f"ls{tag}_{k} {node} {after} {l * share:.6g}")
                node = after
            for k, (r, c) in enumerate(dielectric, 1):
                lines.append(f"rd{tag}_{k} {node} {tag}d{k} {r / share:.6g}")
                lines.append(f"cd{tag}_{k} {tag}d{k} ref {c * share:.6g}")
            if block < n:
                after = f"{tag}t"
                lines.append(f"t{tag} {node} ref {after} ref z0={channel.z0:g} td={channel.delay / n:.6g} rel=10")
                node = after
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _bench(sources, analysis, channel):
    """Differential source and load, 50 ohm on each side; sources gives (vp, vn)."""
    return "\n".join([
        "board channel between matched terminations",
        f"vp srcp 0 {sources[0]}",
        f"vn srcn 0 {sources[1]}",
        f"rsp srcp inp {channel.z0:g}",
        f"rsn srcn inn {channel.z0:g}",
        "xch inp inn outp outn 0 channel",
        f"rlp outp 0 {channel.z0:g}",
        f"rln outn 0 {channel.z0:g}",
        ladder_subckt("channel", channel),
        ".control",
        analysis,
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(deck, folder):
    """Runs a deck in folder with one thread; raises on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "channel.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    log = proc.stdout + proc.stderr
    (folder / "channel.log").write_text(log)
    # ngspice can exit 0 after an error, so the log is searched as well
    if proc.returncode != 0 or "error" in log.lower() or "aborted" in log:
        raise RuntimeError(f"ngspice failed in {folder}, see channel.log")
    return log


def ladder_pulse_response(ui=500e-12, samples_per_ui=32, n_ui=64, folder=None, channel=BOARD):
    """The ladder's pulse response in an ngspice transient, on the grid of pulse_response."""
    edge = 1e-12
    stop = n_ui * ui
    # trapezoid with 1 ps edges and the area of the one-UI rectangle
    shape = f"{edge:g} {edge:g} {ui - edge:g} {2 * stop:g}"
    sources = (f"pulse(0 1 0 {shape})", f"pulse(0 -1 0 {shape})")
    analysis = "\n".join([
        f"tran {edge:g} {stop:g} 0 {edge:g}",
        "let v = v(outp) - v(outn)",
        "wrdata pulse.txt v",
    ])
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(folder or scratch)
        run_ngspice(_bench(sources, analysis, channel), folder)
        data = np.loadtxt(folder / "pulse.txt")
    t = np.arange(samples_per_ui * n_ui) * ui / samples_per_ui
    # the trapezoid is centred half an edge later than the rectangle, so it is read that much later
    return t, np.interp(t + edge / 2, data[:, 0], data[:, 1])


def ladder_s21(start=10e6, stop=10e9, points_per_decade=10, folder=None, channel=BOARD):
    """The ladder's differential S21 from an ngspice ac run; returns (f, s21)."""
    sources = ("dc 0 ac 1", "dc 0 ac -1")
    analysis = "\n".join([
        f"ac dec {points_per_decade} {start:g} {stop:g}",
        "let s21 = v(outp) - v(outn)",
        "wrdata s21.txt s21",
    ])
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(folder or scratch)
        run_ngspice(_bench(sources, analysis, channel), folder)
        data = np.loadtxt(folder / "s21.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def plot_loss(path, folder=None, channel=BOARD):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(10e6, 5e9, 400)
    ladder_f, ladder = ladder_s21(10e6, 5e9, 10, folder, channel)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(f, -loss_db(f, channel), label="RLGC network (scikit-rf)")
    axes.semilogx(ladder_f, 20 * np.log10(np.abs(ladder)), "o", markersize=4,
                  label=f"ngspice ladder, {channel.sections} sections (ac)")
    axes.plot([1e9], [-loss_db(1e9, channel)[0]], "kx", markersize=9, label="1 GHz")
    axes.annotate(f"{loss_db(1e9, channel)[0]:.1f} dB loss", (1e9, -loss_db(1e9, channel)[0]),
                  textcoords="offset points", xytext=(8, 6))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Board channel insertion loss")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.text(0.99, 0.01, "from the channel model (python3 -m model.channel --plot), not from transistors",
                ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="board channel figures")
    parser.add_argument("--plot", metavar="PNG", help="write the insertion-loss plot")
    parser.add_argument("--subckt", action="store_true", help="print the ngspice ladder")
    args = parser.parse_args(argv)
    if args.subckt:
        print(ladder_subckt(), end="")
        return
    print(f"r_dc {dc_resistance():.2f} ohm per conductor")
    print(f"dc load at the pads {dc_load_ohm():.1f} ohm differential")
    print(f"loss at 1 GHz {loss_db(1e9)[0]:.2f} dB")
    if args.plot:
        plot_loss(args.plot)


if __name__ == "__main__":
    main()
