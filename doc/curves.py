# ============================================================================
# curves.py   Generates the datasheet's S11, loop, offset and chopper plots
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sutchoprfdet import measure
from sutchoprfdet.spice_output import read_figures, read_wrdata

CORNERS           = ("tt", "slow", "fast")
COLORS            = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
CONFIG            = "signoff/sutchoprfdet.toml"

BAND_HZ           = (2.400e9, 2.4835e9)
S11_LIMIT_DB      = -10
OFFSET_LIMIT_UV   = 50
OFFSET_STRETCH_UV = 20
CALIBRATED_LIMIT_UV = 5
CLOCK_PERIOD_S    = 20e-6
EDGES_START_S     = 30e-6
EDGES_PERIODS     = 2

AC_RUN            = ROOT / "build/curves/ac"
EDGES_RUN         = ROOT / "build/curves/offset"
SIGNOFF_OFFSET    = ROOT / "build/signoff/sutchoprfdet/spec/offset"

SAMPLE_FOLDER     = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<sample>\d+)$")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def s11_curve(folder, corner):
    data = read_wrdata(Path(folder) / corner / "s11.dat", columns=3)
    freq_hz = data[:, 0]
    z_ohm = data[:, 1] + 1j * data[:, 2]
    return freq_hz, measure.s11_db(z_ohm), measure.worst_s11_db(freq_hz, z_ohm, *BAND_HZ)


def loop_curve(folder, corner):
    # wrdata repeats the frequency before each vector: f, dB, f, deg
    path = Path(folder) / corner / "loop_dm.dat"
    data = read_wrdata(path, columns=4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: expected columns 1 and 3 to hold the same frequencies")
    return data[:, 0], data[:, 1], data[:, 3]


def crossover(freq_hz, gain_db, phase_deg):
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if below.size == 0:
        raise ValueError(f"expected the loop gain to fall through 0 dB, found "
                         f"{gain_db.min():.3g} to {gain_db.max():.3g} dB")
    i = below[0]

    # interpolated on log frequency, as the sweep is logarithmic
    x = np.log10(freq_hz[i:i + 2])
    fraction = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    f_c_hz = 10 ** (x[0] + fraction * (x[1] - x[0]))
    phase_c_deg = phase_deg[i] + fraction * (phase_deg[i + 1] - phase_deg[i])
    return f_c_hz, phase_c_deg


def sample_folders(folder, corner):
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: expected a folder of sample runs, found none")
    samples = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if path.is_dir() and match and match["corner"] == corner:
            samples[int(match["sample"])] = path
    if not samples:
        raise ValueError(f"{folder}: expected {corner}_sample_N folders, found none")
    return [samples[number] for number in sorted(samples)]


def sample_log(path):
    # the offset bench is a command bench, whose figures are in command.log
    for name in ("command.log", "post.log"):
        if (path / name).is_file():
            return path / name
    raise ValueError(f"{path}: expected command.log or post.log, found neither")


def offsets_uv(folder, corner, figure="offset_uv"):
    values = []
    for path in sample_folders(folder, corner):
        log = sample_log(path)
        figures = read_figures(log, known=(figure,))
        if figure not in figures:
            raise ValueError(f"{log}: expected a line '{figure} = number', found none")
        values.append(figures[figure])
    return np.array(values)


def chopper_edges(sample_folder):
    # the untrimmed window of the offset bench's search run
    folder = Path(sample_folder)
    folder = folder / "search" if (folder / "search").is_dir() else folder
    output = read_wrdata(folder / "offset.dat", columns=2)
    filtered = read_wrdata(folder / "filtered.dat", columns=2)
    if not np.array_equal(output[:, 0], filtered[:, 0]):
        raise ValueError(f"{sample_folder}: expected offset.dat and filtered.dat on one time scale")
    stop_s = EDGES_START_S + EDGES_PERIODS * CLOCK_PERIOD_S
    if output[-1, 0] < stop_s * (1 - 1e-9):
        raise ValueError(f"{sample_folder}: expected a record to {stop_s:.6g} s, "
                         f"found one to {output[-1, 0]:.6g} s")
    window = (output[:, 0] >= EDGES_START_S) & (output[:, 0] <= stop_s)
    return output[window, 0], output[window, 1], filtered[window, 1]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    # imported here so that the readers and their tests need numpy alone
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def run_name(folder):
    out = Path(folder).resolve().parent.parent
    return str(out.relative_to(ROOT)) if out.is_relative_to(ROOT) else str(out)


def save(figure, path):
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    print(f"wrote {path}")


def plot_s11(folder, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4), layout="constrained")
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", label="2.400 to 2.4835 GHz")
    for corner in CORNERS:
        freq_hz, s11, worst_db = s11_curve(folder, corner)
        axes.plot(freq_hz / 1e9, s11, color=COLORS[corner],
                  label=f"{corner}, worst in band {worst_db:.1f} dB")
        print(f"s11 {corner}: worst in band {worst_db:.2f} dB")
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", label=f"limit {S11_LIMIT_DB} dB")
    axes.set_xlim(2.3, 2.6)
    axes.set_ylim(top=-6)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title(f"Input reflection, extracted core, signoff sim in {run_name(folder)}",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


def plot_loop(folder, path):
    plt = pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4),
                                                   layout="constrained")
    for corner in CORNERS:
        freq_hz, gain_db, phase_deg = loop_curve(folder, corner)
        f_c_hz, phase_c_deg = crossover(freq_hz, gain_db, phase_deg)
        margin_deg = 180 + phase_c_deg
        label = f"{corner}, {f_c_hz / 1e3:.0f} kHz, PM {margin_deg:.1f} deg"
        gain_axes.semilogx(freq_hz, gain_db, color=COLORS[corner], label=label)
        phase_axes.semilogx(freq_hz, phase_deg, color=COLORS[corner])
        gain_axes.plot(f_c_hz, 0, "o", color=COLORS[corner], markersize=4)
        phase_axes.plot(f_c_hz, phase_c_deg, "o", color=COLORS[corner], markersize=4)
        print(f"loop {corner}: crossover {f_c_hz / 1e3:.1f} kHz, phase margin {margin_deg:.1f} deg")
    gain_axes.axhline(0, color="0.3", linewidth=0.8)
    phase_axes.axhline(-180, color="tab:red", linestyle="--", linewidth=0.8, label="-180 deg")
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title(f"Differential loop, schematic, signoff sim in {run_name(folder)}",
                        fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    gain_axes.legend(fontsize=8, loc="lower left")
    phase_axes.legend(fontsize=8, loc="lower left")
    save(figure, path)


def plot_histogram(folder, path, figure_name, bins, limits, span_uv, xlabel, title, tag):
    # limits: (value, label, colour, style) of the vertical lines at +/- value
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4), layout="constrained")
    samples = {corner: offsets_uv(folder, corner, figure_name) for corner in CORNERS}
    labels = []
    for corner in CORNERS:
        worst_uv = measure.worst_offset(samples[corner])[0]
        labels.append(f"{corner} ({samples[corner].size}), |mean| + 3 sigma {worst_uv:.2f} uV")
        print(f"{tag} {corner}: {samples[corner].size} samples, "
              f"|mean| + 3 sigma {worst_uv:.2f} uV")
    axes.hist([samples[corner] for corner in CORNERS], bins=bins, label=labels,
              color=[COLORS[corner] for corner in CORNERS])
    for value, label, colour, style in limits:
        for sign in (-1, 1):
            axes.axvline(sign * value, color=colour, linestyle=style,
                         label=f"{label} +/-{value} uV" if sign > 0 else None)
    axes.set_xlim(-span_uv, span_uv)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("Samples")
    axes.set_title(f"{title}, extracted core, signoff run in {run_name(folder)}", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


def plot_offset(folder, path):
    limits = [(OFFSET_LIMIT_UV, "limit", "tab:red", "--"),
              (OFFSET_STRETCH_UV, "stretch", "tab:purple", ":")]
    plot_histogram(folder, path, "offset_uv", np.arange(-55, 56, 5), limits, 60,
                   "Residual input offset (uV)", "Residual offset", "offset")


def plot_calibrated(folder, path):
    limits = [(CALIBRATED_LIMIT_UV, "limit", "tab:red", "--")]
    plot_histogram(folder, path, "offset_calibrated_uv", np.arange(-6, 6.25, 0.5), limits, 7,
                   "Residual input offset after calibration (uV)", "Calibrated offset",
                   "calibrated")


def plot_chopper_edges(folder, path):
    plt = pyplot()
    records = {}
    for sample in sample_folders(folder, "tt"):
        records[sample.name] = chopper_edges(sample)
    ripple_mv = {name: np.ptp(record[1]) * 1e3 for name, record in records.items()}
    for name in records:
        print(f"edges {name}: OUTP - OUTN {ripple_mv[name]:.2f} mV p-p, "
              f"VOP - VON {np.ptp(records[name][2]) * 1e3:.3f} mV p-p")
    name = max(ripple_mv, key=ripple_mv.get)
    time_s, output_v, filtered_v = records[name]

    figure, (output_axes, filtered_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4),
                                                        layout="constrained")
    output_axes.plot(time_s * 1e6, output_v * 1e3, color=COLORS["tt"],
                     label=f"{name.replace('_', ' ')}, {ripple_mv[name]:.1f} mV p-p")
    filtered_axes.plot(time_s * 1e6, filtered_v * 1e3, color=COLORS["tt"],
                       label=f"{name.replace('_', ' ')}, "
                             f"{np.ptp(filtered_v) * 1e3:.2f} mV p-p")
    output_axes.margins(y=0.35)
    output_axes.set_ylabel("OUTP - OUTN (mV)")
    filtered_axes.set_ylabel("VOP - VON (mV)")
    filtered_axes.set_xlabel("Time (us)")
    output_axes.set_title(f"Chopper edges, extracted core, signoff sim in {run_name(folder)}",
                          fontsize=9)
    for axes in (output_axes, filtered_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="upper right")
    save(figure, path)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(ac_run, edges_run):
    corners = ",".join(CORNERS)
    commands = [
        ["signoff", "sim", CONFIG, "s11", "loop", "--corner", corners, "-j", "2",
         "--out", str(ac_run)],
        ["signoff", "sim", CONFIG, "offset", "--corner", "tt", "--samples", "2", "-j", "2",
         "--out", str(edges_run)],
    ]
    for command in commands:
        print("$ " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            raise ValueError(f"expected '{' '.join(command)}' to exit 0, found {result.returncode}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 doc/curves.py",
                                  description="datasheet plots from signoff run folders")
    top.add_argument("--run", action="store_true",
                     help="run the s11, loop and offset simulations into build/curves first")
    top.add_argument("--s11", type=Path, default=AC_RUN / "spec/s11",
                     help="folder holding CORNER/s11.dat")
    top.add_argument("--loop", type=Path, default=AC_RUN / "spec/loop",
                     help="folder holding CORNER/loop_dm.dat")
    top.add_argument("--offset", type=Path, default=SIGNOFF_OFFSET,
                     help="folder holding CORNER_sample_N/command.log")
    top.add_argument("--edges", type=Path, default=EDGES_RUN / "spec/offset",
                     help="folder holding tt_sample_N/search/offset.dat and filtered.dat")
    top.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.run:
            simulate(AC_RUN, EDGES_RUN)
        plot_s11(arguments.s11, arguments.doc / "s11.png")
        plot_loop(arguments.loop, arguments.doc / "loop.png")
        plot_offset(arguments.offset, arguments.doc / "offset_histogram.png")
        plot_calibrated(arguments.offset, arguments.doc / "calibrated_offset.png")
        plot_chopper_edges(arguments.edges, arguments.doc / "chopper_edges.png")
    except (ValueError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
