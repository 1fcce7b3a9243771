# ============================================================================
# model_bench.py   Block runs of the channel model, then its figures
# ============================================================================

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sutchoprfdet import calibration, measure, model
from sutchoprfdet.post import print_figure
from sutchoprfdet.spice_output import read_figures, read_wrdata, require

# Thirty mismatch draws of the model's own, as many as the offset rows' seeds
# 1 to 30 and apart from them.
MODEL_OFFSET_SEEDS = tuple(range(7001, 7031))

F_CHOP_HZ = 50e3
PERIOD_S = 1 / F_CHOP_HZ
SETTLE_S = 30e-6
AGREEMENT_DBM = -35.0

DECKS = Path("benches/model")

ERROR_LINE = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|undefined parameter|unable to open|could not find a valid "
                        r"modelname|too (few|many) parameters|not a valid .* line", re.I)


class BlockFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, root, out_dir, header_path, netlist_path):
        self.root = Path(root)
        self.out_dir = Path(out_dir)
        self.header = Path(header_path).read_text()
        self.netlist_path = Path(netlist_path)
        # .param lines that must win over the deck's own, placed after it
        self.overrides = []

    def seeded_header(self, seed):
        text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1",
                                 self.header)
        text, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
        if switches != 1 or seeds != 1:
            raise BlockFailed("expected one MC_MM_SWITCH=0 and one seed option in the header, "
                              f"found {switches} and {seeds}")
        return text

    def deck_text(self, deck, preamble):
        lines = (self.root / deck).read_text().splitlines()
        body = []
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
                line = f".include {self.root / words[1]}"
            body.append(line)
        if self.overrides:
            ends = [i for i, line in enumerate(body) if line.strip().lower() == ".end"]
            if not ends:
                raise BlockFailed(f"{deck}: expected an .end line to place the overrides ahead of")
            body[ends[-1]:ends[-1]] = self.overrides
        return "\n".join([lines[0], ".include header.spice", f".include {self.netlist_path}",
                          *preamble, *body]) + "\n"

    def run(self, name, deck, seed=None, preamble=()):
        folder = self.out_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        header = self.header if seed is None else self.seeded_header(seed)
        (folder / "header.spice").write_text(header)
        (folder / "run.sp").write_text(self.deck_text(deck, preamble))
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
        if result.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit status {result.returncode}"
            raise BlockFailed(f"{name}: {detail} (see {folder / 'run.log'})")
        return folder


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def law_fit_error_pct(law, vt, span_v=0.05):
    # distance of the device from the exponential form of the same slope and curvature
    g, c = model.law_slope_and_curvature(law)
    a, b = model.exponents(c / g, vt)
    v = law.v[np.abs(law.v) <= span_v]
    measured = model.law_current(law, v)
    fitted = g / (a - b) * (np.exp(a * v) - np.exp(b * v))
    return 100 * np.max(np.abs(fitted - measured)) / np.max(np.abs(measured))


# half range and step of the detector deck's DC sweeps, V
FULL_SWEEP = (0.3, 0.5e-3)


def detector_block(runner, temp_c, sweep=FULL_SWEEP):
    span_v, step_v = sweep
    folder = runner.run("detector", DECKS / "detector.sp",
                        preamble=[f".param law_span={span_v:g} law_step={step_v:g}"])
    names = ["amplitude_a_v", "amplitude_b_v", "power_w", "coupling_a", "coupling_b",
             "conductance_s", "vsh_v", "probe_total_ohm", "probe_video_ohm", "source_diff_ohm",
             "gate_p_f", "gate_n_f"]
    figures = dict(zip(names, require(read_figures(folder / "detector.txt", known=names), names)))
    law_a = read_wrdata(folder / "law_a.dat", columns=2)
    law_b = read_wrdata(folder / "law_b.dat", columns=2)
    table = read_wrdata(folder / "network.dat", columns=4)
    net = model.network(table[:, 0], table[:, 1], table[:, 3])

    vt = model.thermal_voltage(temp_c)
    g = figures["conductance_s"]
    if not g > 0:
        raise BlockFailed(f"expected a positive drain conductance, found {g:.6g} S")
    root_p = math.sqrt(figures["power_w"])
    branches = []
    for table, amplitude in ((law_a, figures["amplitude_a_v"]), (law_b, figures["amplitude_b_v"])):
        branches.append(model.Branch(model.spline_law(table[:, 0], table[:, 1]), amplitude / root_p))

    return {
        "excited": branches[0],
        "twin": branches[1],
        "net": net,
        "attenuation": model.attenuation(net, branches[0].law),
        "vsh": figures["vsh_v"],
        "r_video": 1 / g,
        "r_source": figures["source_diff_ohm"],
        "c_gate": (figures["gate_p_f"] + figures["gate_n_f"]) / 2,
        "coupling": figures["coupling_a"],
        "amplitude_40dbm": figures["amplitude_a_v"],
        "law_fit_pct": law_fit_error_pct(branches[0].law, vt),
    }


# ----------------------------------------------------------------------------
# Amplifier: offset set, clip and noise
# ----------------------------------------------------------------------------

def offset_block(runner):
    samples = []
    for seed in MODEL_OFFSET_SEEDS:
        folder = runner.run(f"offset_seed_{seed}", DECKS / "offset.sp", seed=seed)
        data = read_wrdata(folder / "offset.dat", columns=2)
        mean_v = measure.period_mean(data[:, 0], data[:, 1], PERIOD_S, SETTLE_S)
        ripple_v = measure.chopper_ripple(data[:, 0], data[:, 1], PERIOD_S, SETTLE_S)
        samples.append((seed, mean_v, ripple_v))
    return samples


def shifted_phase(table, shift_v):
    # transfer of one held phase for a part whose offset in it is shift_v larger
    current, v_in, v_out = table[:, 0], table[:, 1], table[:, 3]
    start_v = float(np.interp(0.0, current, v_in)) + shift_v
    if not v_in[0] <= start_v < v_in[-1]:
        raise BlockFailed(f"clip: expected the sweep from {v_in[0]:.6g} to {v_in[-1]:.6g} V "
                          f"to hold the shifted start {start_v:.6g} V")
    after = v_in > start_v
    x = np.concatenate(([start_v], v_in[after]))
    y = np.concatenate(([np.interp(start_v, v_in, v_out)], v_out[after]))
    return x, y


def clip_block(runner, seed, ripple_scale):
    folder = runner.run(f"clip_seed_{seed}", DECKS / "clip.sp", seed=seed)
    tables = [read_wrdata(folder / name, columns=4) for name in ("clip_p1.dat", "clip_p2.dat")]
    own = [measure.clip_input(*shifted_phase(table, 0.0)) for table in tables]
    gain = (own[0][0] + own[1][0]) / 2
    unchopped_v = (own[0][1] - own[1][1]) / (2 * gain)

    # The part's unchopped offset is the seed's times ripple_scale, of either
    # sign. A pair offset adds to the input of a held phase and changes sign
    # with the phase, so each phase is read from a shifted input. Every shift
    # is checked against the sweep before any phase is measured.
    shifted = []
    for sign in (1, -1):
        shift_v = (sign * ripple_scale - 1) * unchopped_v
        shifted.append((shifted_phase(tables[0], shift_v), shifted_phase(tables[1], -shift_v)))

    # worse sign: the one whose higher phase clips first
    parts = []
    for phase_1, phase_2 in shifted:
        phases = [measure.clip_input(*phase_1), measure.clip_input(*phase_2)]
        ripple_v = (phases[0][1] - phases[1][1]) / 2
        parts.append((min(phases[0][2], phases[1][2]), ripple_v))
    clip_input_v, ripple_v = min(parts)
    return gain, ripple_v, clip_input_v


def trim_block(runner, gain):
    # nominal devices: the trim's weights move little between samples
    folder = runner.run("trim", DECKS / "trim.sp")
    return calibration.trim_weights_v(folder / "weights.txt", gain)


def calibrated_offsets(offsets_v, seeds, positive_v, negative_v, density_v_rthz):
    # each sample's search with its own seeded decision errors
    return [calibration.calibrated_residual(offset_v, positive_v, negative_v, density_v_rthz,
                                            calibration.DECISION_NOISE_SEED_BASE + seed)[1]
            for offset_v, seed in zip(offsets_v, seeds)]


def noise_block(runner):
    folder = runner.run("noise", DECKS / "noise.sp")
    names = ["amplifier_v_rthz", "resistor_v_rthz", "resistor_4ktr_v_rthz", "vop_source_ohm"]
    amplifier, resistor, expected, source_ohm = require(read_figures(folder / "noise.txt", known=names),
                                                        names)
    if abs(resistor / expected - 1) > 0.02:
        raise BlockFailed(f"noise: the known resistor gives {resistor / expected:.4f} of 4kTR")
    transfer = read_wrdata(folder / "transfer.dat", columns=4)
    freq_hz, h_video = transfer[:, 0], transfer[:, 3]
    return (amplifier, model.noise_bandwidth(freq_hz, h_video),
            model.corner_frequency(freq_hz, h_video), source_ohm)


# ----------------------------------------------------------------------------
# Transistor transient
# ----------------------------------------------------------------------------

def long_transient():
    # --at rf_long=1 selects the 10 us, 10 ps form of the transient
    return float(os.environ.get("SIGNOFF_RF_LONG", "0")) == 1


def transient_block(runner, name, preamble=(), long_form=False):
    preamble = [*preamble, f".param rf_long={int(long_form)}"]
    folder = runner.run(name, DECKS / "transient.sp", preamble=preamble)
    names = ["v_off", "v_early", "v_prev", "v_on"]
    v_off, v_early, v_prev, v_on = require(read_figures(folder / "detected.txt", known=names), names)
    v_settled, rest_pct = measure.settled(v_early, v_prev, v_on, v_off)
    return v_settled - v_off, v_on - v_off, rest_pct


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def write_curve(path, channel, span):
    low = math.floor(span.floor_dbm) - 10
    high = min(math.ceil(span.top_dbm) + 10, math.floor(model.highest_dbm(channel)))
    p_dbm = np.arange(low, high + 0.25, 0.5)
    p_w = model.dbm_to_w(p_dbm)
    with open(path, "w") as file:
        file.write("# written by sutchoprfdet/model_bench.py from the model of one corner\n")
        file.write("p_dbm,detected_v,output_v,error_db\n")
        for p, w in zip(p_dbm, p_w):
            detected = model.detected(w, channel.excited, channel.twin, channel.net)
            error = model.law_error_db(w, channel.excited, channel.twin, channel.net)
            file.write(f"{p:.2f},{detected:.6e},{model.output(w, channel):.6e},{error:.5f}\n")


def run_model(runner, temp_c, with_transient):
    detector = detector_block(runner, temp_c)
    print_figure("rv_kohm", detector["r_video"] / 1e3)
    print_figure("source_diff_kohm", detector["r_source"] / 1e3)
    print_figure("shunt_gate_mv", 1e3 * detector["vsh"])
    print_figure("shunt_attenuation", detector["attenuation"])
    print_figure("gate_coupling", detector["coupling"])
    print_figure("law_fit_error_pct", detector["law_fit_pct"])
    excited, twin, net = detector["excited"], detector["twin"], detector["net"]
    gamma0 = model.sensitivity(excited, twin, net)
    print_figure("sensitivity_qs_v_per_w", gamma0)
    print_figure("drain_amplitude_40dbm_mv", 1e3 * detector["amplitude_40dbm"])

    load = model.load_transfer(F_CHOP_HZ, detector["c_gate"], detector["r_source"])
    print_figure("switched_gate_pf", 1e12 * detector["c_gate"])
    print_figure("load_transfer", load)

    samples = offset_block(runner)
    ripples_v = [ripple_v for _, _, ripple_v in samples]
    worst_seed, _, worst_ripple_v = max(samples, key=lambda sample: abs(sample[2]))

    # clip of a 3 sigma part, read from the worst seed's sweep scaled up
    ripple_3sigma_v = model.ripple_3sigma(ripples_v)
    gain, ripple_v, clip_input_v = clip_block(runner, worst_seed,
                                              ripple_3sigma_v / abs(worst_ripple_v))
    print_figure("gain_db", 20 * math.log10(gain))
    print_figure("gain_error_db", model.gain_error_db(gain))
    print_figure("worst_ripple_seed", worst_seed)
    print_figure("unchopped_offset_sigma_mv", 1e3 * np.std(ripples_v, ddof=1) / gain)
    print_figure("unchopped_offset_3sigma_mv", 1e3 * ripple_3sigma_v / gain)
    print_figure("ripple_transient_3sigma_mv", 1e3 * ripple_3sigma_v)
    print_figure("ripple_3sigma_mv", 1e3 * abs(ripple_v))
    clip_v = model.clip_level(gain, clip_input_v, ripple_v)
    print_figure("clip_level_3sigma_mv", 1e3 * clip_v)
    print_figure("clip_input_3sigma_mv", 1e3 * clip_input_v)

    offsets_v = [mean_v / gain for _, mean_v, _ in samples]
    offset_v = model.residual_offset(offsets_v)
    print_figure("offset_model_uv", 1e6 * offset_v)

    amplifier, bandwidth_hz, corner_hz, source_ohm = noise_block(runner)
    detector_noise = model.detector_density(temp_c, detector["r_source"])
    density = math.hypot(amplifier, detector_noise)
    noise_v = model.video_noise(density, bandwidth_hz)
    print_figure("noise_amplifier_nv_rthz", 1e9 * amplifier)
    print_figure("noise_detector_nv_rthz", 1e9 * detector_noise)
    print_figure("video_corner_hz", corner_hz)
    print_figure("vop_source_kohm", source_ohm / 1e3)
    print_figure("noise_bandwidth_hz", bandwidth_hz)
    print_figure("noise_video_uv", 1e6 * noise_v)
    print_figure("ripple_video_3sigma_mv", 1e3 * model.video_ripple(ripple_v, F_CHOP_HZ, corner_hz))

    channel = model.Channel(excited, twin, load, gain, clip_v, ripple_v, offset_v, noise_v, net)
    span = model.span(channel)
    print_figure("floor_dbm", span.floor_dbm)
    print_figure("top_compression_dbm", span.compression_dbm)
    print_figure("top_clip_dbm", span.clip_dbm)
    print_figure("top_dbm", span.top_dbm)
    print(f"span top set by {span.top_set_by}")
    print_figure("span_db", span.span_db)
    write_curve(runner.out_dir / "model_curve.csv", channel, span)

    # the same channel after the start-up calibration
    positive_v, negative_v = trim_block(runner, gain)
    residuals_v = calibrated_offsets(offsets_v, [seed for seed, _, _ in samples], positive_v,
                                     negative_v, density)
    calibrated = dataclasses.replace(channel, offset_v=model.residual_offset(residuals_v))
    span_calibrated = model.span(calibrated)
    print_figure("trim_lsb_model_uv", 1e6 * calibration.trim_lsb_v(positive_v, negative_v))
    print_figure("offset_calibrated_model_uv", 1e6 * calibrated.offset_v)
    print_figure("floor_calibrated_dbm", span_calibrated.floor_dbm)
    print_figure("span_calibrated_db", span_calibrated.span_db)

    if with_transient:
        model_v = float(model.detected(model.dbm_to_w(AGREEMENT_DBM), excited, twin, net))
        transistor_v, last_window_v, rest_pct = transient_block(
            runner, "transient", preamble=[f".param prf_dbm={AGREEMENT_DBM}"],
            long_form=long_transient())
        print_figure("detected_model_uv", 1e6 * model_v)
        print_figure("detected_transistor_uv", 1e6 * transistor_v)
        print_figure("detected_last_window_uv", 1e6 * last_window_v)
        print_figure("transistor_unsettled_pct", rest_pct)
        print_figure("agreement_db", model.agreement_db(model_v, transistor_v))


def run_point(runner):
    if not re.search(r"(?m)^\.param prf_dbm=", runner.header):
        raise BlockFailed("expected the input power as prf_dbm from the run (--at prf_dbm=...)")
    # the span's points are datasheet runs, so they keep the long form
    transistor_v, last_window_v, rest_pct = transient_block(runner, "transient", long_form=True)
    print_figure("detected_transistor_uv", 1e6 * transistor_v)
    print_figure("detected_last_window_uv", 1e6 * last_window_v)
    print_figure("transistor_unsettled_pct", rest_pct)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment_runner(extra_names=()):
    # a runner on the run folder, header and netlist that signoff gives a command bench
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR", *extra_names]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockFailed(f"expected the sign-off environment, found no {', '.join(missing)}")
    return Runner(Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sutchoprfdet.model_bench")
    parser.add_argument("mode", nargs="?", default="model", choices=["model", "point"],
                        help="the whole model, or one transistor point at the run's prf_dbm")
    parser.add_argument("--no-transient", action="store_true",
                        help="leave out the -35 dBm transistor transient and its agreement")
    arguments = parser.parse_args(argv)

    try:
        runner = environment_runner(["SIGNOFF_TEMP"])
        if arguments.mode == "point":
            run_point(runner)
        else:
            run_model(runner, float(os.environ["SIGNOFF_TEMP"]), not arguments.no_transient)
    except (BlockFailed, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
