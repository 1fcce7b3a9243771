# ============================================================================
# test_model.py   Known answers of the channel model and its block readers
# ============================================================================

import math
import shutil

import numpy as np
import pytest

from sutchoprfdet import measure, model, model_bench

# modified Bessel function of the first kind, order 0, from tables
I0_OF_0P8 = 1.1665149
I0_OF_2 = 2.2795853

N_SLOPE = 1.4
VT = model.thermal_voltage(27.0)


def exponential_table(a, b, conductance=9e-6):
    v = np.arange(-600, 601) * 0.5e-3
    return v, conductance / (a - b) * (np.exp(a * v) - np.exp(b * v))


# diode-connected subthreshold device with the gate at the drain
A_IDEAL = 1 / (N_SLOPE * VT)
B_IDEAL = A_IDEAL - 1 / VT
LAW_IDEAL = model.spline_law(*exponential_table(A_IDEAL, B_IDEAL))


def ideal_law():
    return LAW_IDEAL, A_IDEAL, B_IDEAL


def ideal_branch(alpha):
    return model.Branch(ideal_law()[0], alpha)


def channel(clip_v, ripple_v=0.05, offset_v=20e-6, noise_v=4e-6):
    return model.Channel(ideal_branch(1.0), ideal_branch(0.0), load=0.98, gain=31.6,
                         clip_v=clip_v, ripple_v=ripple_v, offset_v=offset_v, noise_v=noise_v)


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------

def test_exponents_give_curvature_over_conductance_and_one_over_vt():
    a, b = model.exponents(12.5, 0.025)
    assert a + b == pytest.approx(12.5)
    assert a - b == pytest.approx(40.0)


def test_law_meets_its_small_signal_limit():
    law, a, b = ideal_law()
    for amplitude in (1e-3 * VT, 0.05 * VT):
        exact = model.zero_current_shift(amplitude, law)
        assert exact < 0
        assert exact == pytest.approx(float(model.shift_small(amplitude, law)), rel=2e-3)
        # quasi-static law: -(2 - n) A^2 / (4 n VT)
        assert float(model.shift_small(amplitude, law)) == pytest.approx(
            -(2 - N_SLOPE) * amplitude ** 2 / (4 * N_SLOPE * VT), rel=1e-4)


def test_law_of_an_exponential_device_is_the_bessel_law():
    law, a, b = ideal_law()
    for amplitude in (0.2 * VT, 1.0 * VT, 2.0 * N_SLOPE * VT, 3.0 * N_SLOPE * VT):
        assert model.zero_current_shift(amplitude, law) == pytest.approx(
            model.exponential_shift(amplitude, a, b), rel=1e-5)


def test_law_at_two_n_vt_from_tabled_bessel_values():
    law, a, b = ideal_law()
    amplitude = 2.0 * N_SLOPE * VT
    expected = VT * math.log(I0_OF_0P8 / I0_OF_2)
    assert model.exponential_shift(amplitude, a, b) == pytest.approx(expected, rel=1e-6)
    assert model.zero_current_shift(amplitude, law) == pytest.approx(expected, rel=1e-5)


def test_law_refuses_a_swing_outside_its_sweep():
    law, _, _ = ideal_law()
    with pytest.raises(ValueError):
        model.zero_current_shift(0.35, law)


def test_one_db_point_lies_just_above_two_n_vt():
    ch = channel(clip_v=100.0)
    p_dbm = model.compression_dbm(ch)
    amplitude = math.sqrt(model.dbm_to_w(p_dbm))
    assert 2.0 < amplitude / (N_SLOPE * VT) < 2.1
    assert model.law_error_db(model.dbm_to_w(p_dbm), ch.excited, ch.twin) == pytest.approx(-1.0, abs=1e-6)
    # at 2.0 n VT the tabled values give -0.982 dB
    at_two = model.dbm_to_w(model.w_to_dbm((2.0 * N_SLOPE * VT) ** 2))
    assert model.law_error_db(at_two, ch.excited, ch.twin) == pytest.approx(
        10 * math.log10(math.log(I0_OF_0P8 / I0_OF_2) / -0.84), abs=2e-4)


def test_sensitivity_subtracts_the_twin():
    law, a, b = ideal_law()
    excited = model.Branch(law, 2.0)
    twin = model.Branch(law, 0.5)
    gamma = (a + b) * (4 - 0.25) / 4
    assert model.sensitivity(excited, twin) == pytest.approx(gamma, rel=1e-4)
    assert model.sensitivity(twin, excited) == pytest.approx(-gamma, rel=1e-4)


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

def small_signal_span_db(ch, top_v):
    gamma0 = model.sensitivity(ch.excited, ch.twin)
    floor_w = (ch.offset_v + ch.noise_v) / (ch.load * gamma0)
    top_w = top_v / (ch.gain * ch.load * gamma0)
    return 10 * math.log10(top_w / floor_w)


def test_span_top_set_by_compression_when_the_clip_is_high():
    ch = channel(clip_v=2.0)
    result = model.span(ch)
    assert result.top_set_by == "diode compression"
    assert result.top_dbm == pytest.approx(model.compression_dbm(ch))
    assert result.span_db == pytest.approx(result.top_dbm - result.floor_dbm)


def test_span_top_set_by_clip_when_the_clip_is_low():
    # a clip far below compression, where the law is square within 0.01 dB
    ch = channel(clip_v=0.06, ripple_v=0.05)
    result = model.span(ch)
    assert result.top_set_by == "amplifier clip"
    assert result.span_db == pytest.approx(small_signal_span_db(ch, 0.06 - 0.05), abs=0.02)


def test_span_follows_whichever_top_is_lower_in_both_orders():
    compression = model.compression_dbm(channel(clip_v=2.0))
    for shift_db, set_by in ((-3.0, "amplifier clip"), (3.0, "diode compression")):
        clip_v = model.output(model.dbm_to_w(compression + shift_db), channel(2.0)) + 0.05
        result = model.span(channel(clip_v=clip_v))
        assert result.top_set_by == set_by
        assert result.clip_dbm == pytest.approx(compression + shift_db, abs=1e-6)
        assert result.top_dbm == pytest.approx(compression + min(shift_db, 0.0), abs=1e-6)


def test_span_fails_when_the_ripple_fills_the_swing():
    with pytest.raises(ValueError):
        model.span(channel(clip_v=0.04, ripple_v=0.05))


def test_floor_in_the_square_law_region():
    ch = channel(clip_v=2.0)
    gamma0 = model.sensitivity(ch.excited, ch.twin)
    expected_dbm = model.w_to_dbm((ch.offset_v + ch.noise_v) / (ch.load * gamma0))
    assert model.floor_dbm(ch) == pytest.approx(expected_dbm, abs=0.01)


# ----------------------------------------------------------------------------
# Noise, load, ripple and agreement
# ----------------------------------------------------------------------------

def test_noise_bandwidth_of_one_pole_is_pi_over_two_times_its_corner():
    f = np.logspace(-1, 7, 4001)
    h = 3.0 / np.sqrt(1 + (f / 1e3) ** 2)
    assert model.noise_bandwidth(f, h) == pytest.approx(math.pi / 2 * 1e3, rel=0.005)
    assert model.corner_frequency(f, h) == pytest.approx(1e3, rel=0.001)


def test_noise_integral_of_a_white_density_over_a_known_band():
    f = np.linspace(1, 2000, 20000)
    h = np.where(f <= 1000, 1.0, 0.0)
    bandwidth = model.noise_bandwidth(f, h)
    assert bandwidth == pytest.approx(1000, rel=0.001)
    assert model.video_noise(80e-9, bandwidth) == pytest.approx(80e-9 * math.sqrt(1000), rel=0.001)


def test_detector_density_is_the_source_resistance_thermal_noise():
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 240e3)
    assert model.detector_density(27.0, 240e3) == pytest.approx(expected)
    assert 1e9 * expected == pytest.approx(63.1, abs=0.1)


def test_load_transfer_of_the_switched_gates():
    assert model.load_transfer(50e3, 1e-12, 250e3) == pytest.approx(1 / 1.025)


def test_video_ripple_of_a_square_wave_through_one_pole():
    tau = 1 / (2 * math.pi * 1e3)
    assert model.video_ripple(-0.04, 50e3, 1e3) == pytest.approx(0.04 * math.tanh(20e-6 / (4 * tau)))


def test_agreement_in_both_orders():
    assert model.agreement_db(1.1e-3, 1.0e-3) == pytest.approx(20 * math.log10(1.1))
    assert model.agreement_db(1.0e-3, 1.1e-3) == pytest.approx(-20 * math.log10(1.1))
    with pytest.raises(ValueError):
        model.agreement_db(1.0e-3, -1.0e-3)


def test_residual_offset_is_abs_mean_plus_three_sigma():
    assert model.residual_offset([1e-6, -3e-6, 5e-6]) == pytest.approx(1e-6 + 3 * 4e-6)
    with pytest.raises(ValueError):
        model.residual_offset([1e-6])


def test_ripple_3sigma_is_abs_mean_plus_three_sigma_of_either_sign():
    ripples_v = [-0.03, -0.01, 0.01, 0.03]
    assert model.ripple_3sigma(ripples_v) == pytest.approx(3 * math.sqrt(0.002 / 3))
    assert model.ripple_3sigma([-r for r in ripples_v]) == model.ripple_3sigma(ripples_v)


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def test_settled_adds_the_rest_of_a_geometric_tail():
    v, rest_pct = measure.settled(0.875, 0.9375, 0.96875, 0.0)
    assert v == pytest.approx(1.0)
    assert rest_pct == pytest.approx(3.125)


def test_settled_refuses_a_growing_step():
    with pytest.raises(ValueError):
        measure.settled(0.90, 0.92, 0.96, 0.0)


def test_chopper_ripple_sign_follows_the_phase():
    t = np.linspace(0, 70e-6, 14001)
    high_first = 0.01 + 0.03 * np.where((t % 20e-6) < 10e-6, 1, -1)
    low_first = 0.01 - 0.03 * np.where((t % 20e-6) < 10e-6, 1, -1)
    assert measure.chopper_ripple(t, high_first, 20e-6, 30e-6) == pytest.approx(0.03, rel=1e-3)
    assert measure.chopper_ripple(t, low_first, 20e-6, 30e-6) == pytest.approx(-0.03, rel=1e-3)
    with pytest.raises(ValueError):
        measure.chopper_ripple(t, high_first, 20e-6, 60e-6)


def test_clip_input_of_a_hard_clip():
    x = np.linspace(0, 0.08, 801)
    y = 0.1 + np.minimum(31.6 * x, 0.7)
    gain, v_zero, x_clip = measure.clip_input(x, y)
    assert gain == pytest.approx(31.6)
    assert v_zero == pytest.approx(0.1)
    # 1 % short of the line at x where 0.7 = 0.99 * 31.6 x
    assert x_clip == pytest.approx(0.7 / (0.99 * 31.6), rel=1e-3)


def test_clip_input_refuses_a_sweep_that_never_compresses():
    x = np.linspace(0, 0.08, 801)
    with pytest.raises(ValueError):
        measure.clip_input(x, 31.6 * x)


# ----------------------------------------------------------------------------
# Block outputs
# ----------------------------------------------------------------------------

class CannedRunner(model_bench.Runner):
    # hands back a folder of block outputs in place of an ngspice run
    def __init__(self, folder):
        self.folder = folder

    def run(self, name, deck, seed=None, preamble=()):
        return self.folder


def write_law(path):
    v, current = exponential_table(A_IDEAL, B_IDEAL)
    path.write_text("".join(f" {x:.9e}  {y:.9e}\n" for x, y in zip(v, current)))


def detector_outputs(folder):
    folder.mkdir()
    (folder / "detector.txt").write_text(
        "amplitude_a_v = 7.65e-03\n"
        "amplitude_b_v = 1.0e-05\n"
        "power_w = 1e-07\n"
        "coupling_a = 0.93\n"
        "coupling_b = 0.93\n"
        "conductance_s = 9.0e-06\n"
        "vsh_v = 0.35\n"
        "probe_total_ohm = 131111.1\n"
        "probe_video_ohm = 111111.1\n"
        "source_diff_ohm = 180000.0\n"
        "gate_p_f = 6.4e-13\n"
        "gate_n_f = 6.6e-13\n")
    write_law(folder / "law_a.dat")
    write_law(folder / "law_b.dat")
    v, current, drop = linear_network(3e-6, 0.6)
    (folder / "network.dat").write_text("".join(f" {x:.9e}  {i:.9e}  {x:.9e}  {d:.9e}\n"
                                                for x, i, d in zip(v, current, drop)))
    return CannedRunner(folder)


def linear_network(conductance, slope):
    v = np.arange(-600, 601) * 0.5e-3
    return v, conductance * v, slope * v


def test_detector_block_reads_its_outputs(tmp_path):
    detector = model_bench.detector_block(detector_outputs(tmp_path / "detector"), 27.0)
    assert detector["r_video"] == pytest.approx(1 / 9.0e-6)
    assert detector["r_source"] == pytest.approx(180e3)
    assert detector["vsh"] == pytest.approx(0.35)
    assert detector["attenuation"] == pytest.approx(0.6 * 9e-6 / 12e-6, rel=1e-6)
    assert detector["c_gate"] == pytest.approx(0.65e-12)
    assert detector["excited"].alpha == pytest.approx(7.65e-3 / math.sqrt(1e-7))
    assert model.sensitivity(detector["excited"], detector["twin"]) == pytest.approx(
        (A_IDEAL + B_IDEAL) * (detector["excited"].alpha ** 2 - detector["twin"].alpha ** 2) / 4,
        rel=1e-4)
    assert detector["law_fit_pct"] < 0.01


def test_detector_block_fails_on_a_garbled_figure(tmp_path):
    runner = detector_outputs(tmp_path / "detector")
    text = (runner.folder / "detector.txt").read_text()
    (runner.folder / "detector.txt").write_text(text.replace("9.0e-06", "9.0e-06.2"))
    with pytest.raises(ValueError):
        model_bench.detector_block(runner, 27.0)


def test_detector_block_fails_on_a_missing_figure(tmp_path):
    runner = detector_outputs(tmp_path / "detector")
    lines = (runner.folder / "detector.txt").read_text().splitlines()
    (runner.folder / "detector.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        model_bench.detector_block(runner, 27.0)


def test_detector_block_fails_on_a_missing_law(tmp_path):
    runner = detector_outputs(tmp_path / "detector")
    (runner.folder / "law_b.dat").unlink()
    with pytest.raises(ValueError):
        model_bench.detector_block(runner, 27.0)


def write_clip_phases(folder, ripple_v=0.04, limits_v=(0.75, 0.75), never_clips=False):
    # Held phases of an ideal amplifier of gain 31.6 with a hard clip. The
    # sweep is finer than the deck's so that the hard corner reads exactly.
    folder.mkdir(exist_ok=True)
    current = np.linspace(-150e-9, 600e-9, 751)
    v_in = current * 130e3
    for name, sign, limit_v in (("clip_p1.dat", 1, limits_v[0]), ("clip_p2.dat", -1, limits_v[1])):
        v_out = sign * ripple_v + 31.6 * v_in
        if not (never_clips and sign < 0):
            v_out = np.minimum(v_out, limit_v)
        (folder / name).write_text("".join(f" {i:.6e} {x:.6e} {i:.6e} {y:.6e}\n"
                                           for i, x, y in zip(current, v_in, v_out)))
    return CannedRunner(folder)


def test_clip_block_reads_the_seed_itself_at_a_scale_of_one(tmp_path):
    gain, ripple_v, clip_input_v = model_bench.clip_block(write_clip_phases(tmp_path / "clip"),
                                                          7001, 1.0)
    assert gain == pytest.approx(31.6)
    assert abs(ripple_v) == pytest.approx(0.04)
    # the phase 40 mV up reaches 0.75 V first, 1 % short of its line
    assert clip_input_v == pytest.approx(0.71 / (0.99 * 31.6), rel=1e-3)


def test_clip_block_moves_the_phases_apart_by_the_scale(tmp_path):
    gain, ripple_v, clip_input_v = model_bench.clip_block(write_clip_phases(tmp_path / "clip"),
                                                          7001, 2.5)
    assert gain == pytest.approx(31.6)
    assert abs(ripple_v) == pytest.approx(0.10)
    assert clip_input_v == pytest.approx(0.65 / (0.99 * 31.6), rel=1e-3)


def test_clip_block_takes_the_sign_whose_high_phase_clips_first(tmp_path):
    # phase 2 clips lower, so the part with phase 2 high sets the clip
    runner = write_clip_phases(tmp_path / "clip", limits_v=(0.75, 0.70))
    gain, ripple_v, clip_input_v = model_bench.clip_block(runner, 7001, 2.5)
    assert ripple_v == pytest.approx(-0.10)
    assert clip_input_v == pytest.approx(0.60 / (0.99 * 31.6), rel=1e-3)


def test_clip_block_fails_when_the_shift_leaves_the_sweep(tmp_path):
    with pytest.raises(model_bench.BlockFailed):
        model_bench.clip_block(write_clip_phases(tmp_path / "clip"), 7001, 20.0)


def test_clip_block_fails_when_one_phase_never_clips(tmp_path):
    with pytest.raises(ValueError):
        model_bench.clip_block(write_clip_phases(tmp_path / "clip", never_clips=True), 7001, 1.0)


def test_a_failing_deck_stops_the_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for this case")
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "netlist.spice").write_text("* empty netlist\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 {undefined_value}\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    runner = model_bench.Runner(tmp_path, tmp_path / "out", tmp_path / "header.spice",
                                tmp_path / "netlist.spice")
    with pytest.raises(model_bench.BlockFailed):
        runner.run("broken", deck)


class PreambleRunner(CannedRunner):
    # keeps the preamble of the last run
    def run(self, name, deck, seed=None, preamble=()):
        self.preamble = list(preamble)
        return self.folder


def transient_outputs(folder):
    folder.mkdir()
    (folder / "detected.txt").write_text("v_off = 0\nv_early = 5.00e-04\nv_prev = 5.05e-04\n"
                                         "v_on = 5.09e-04\n")
    return PreambleRunner(folder)


def test_transient_block_runs_the_short_form_unless_asked_for_the_long(tmp_path):
    runner = transient_outputs(tmp_path / "transient")
    settled_v, last_v, rest_pct = model_bench.transient_block(runner, "transient",
                                                              preamble=[".param prf_dbm=-35"])
    assert runner.preamble == [".param prf_dbm=-35", ".param rf_long=0"]
    assert last_v == pytest.approx(5.09e-4)
    assert settled_v == pytest.approx(5.09e-4 + 0.004e-3 * 0.8 / 0.2)
    assert rest_pct > 0

    model_bench.transient_block(runner, "transient", long_form=True)
    assert runner.preamble == [".param rf_long=1"]


def test_the_run_selects_the_long_transient(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RF_LONG", raising=False)
    assert not model_bench.long_transient()
    monkeypatch.setenv("SIGNOFF_RF_LONG", "1.0")
    assert model_bench.long_transient()
    monkeypatch.setenv("SIGNOFF_RF_LONG", "0")
    assert not model_bench.long_transient()


def test_the_bench_needs_the_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "sign-off environment" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Video network
# ----------------------------------------------------------------------------

def test_an_open_network_leaves_the_open_circuit_law():
    excited = model.Branch(LAW_IDEAL, 20.0)
    twin = model.Branch(LAW_IDEAL, 0.5)
    net = model.network(*linear_network(0.0, 1.0))
    p_w = np.array([1e-8, 1e-6, 1e-5])
    assert model.detected(p_w, excited, twin, net) == pytest.approx(
        model.detected(p_w, excited, twin), rel=1e-6)


def test_a_linear_network_divides_the_small_signal_law():
    excited = model.Branch(LAW_IDEAL, 20.0)
    twin = model.Branch(LAW_IDEAL, 0.0)
    net = model.network(*linear_network(3e-6, 0.6))
    expected = 0.6 * 9e-6 / 12e-6
    assert model.attenuation(net, LAW_IDEAL) == pytest.approx(expected, rel=1e-4)
    assert model.sensitivity(excited, twin, net) == pytest.approx(
        expected * model.sensitivity(excited, twin), rel=1e-6)
    p_w = 1e-9
    assert model.detected(p_w, excited, twin, net) / p_w == pytest.approx(
        model.sensitivity(excited, twin, net), rel=1e-3)


def test_the_loaded_shift_fails_outside_the_network_sweep():
    net = model.network(*linear_network(3e-6, 0.6))
    with pytest.raises(ValueError):
        model.loaded_shift(0.35, LAW_IDEAL, net)


def instance_sizes(path, name):
    for line in open(path):
        words = line.split()
        if words and words[0] == name:
            return [word for word in words if word.startswith(("w=", "l="))]
    raise AssertionError(f"expected {name} in {path}")


def test_the_model_network_copies_the_detector_devices():
    deck = "benches/model/detector.sp"
    assert instance_sizes(deck, "xnsh") == instance_sizes("spice/detector.spice", "xmsh")
    assert instance_sizes(deck, "xnra") == instance_sizes("spice/detector.spice", "xria")
    assert instance_sizes(deck, "xnrb") == instance_sizes("spice/detector.spice", "xrib")
    for k in range(1, 5):
        assert instance_sizes(deck, f"xnb{k}") == instance_sizes("spice/detector.spice", f"xmb{k}")
