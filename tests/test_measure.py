# ============================================================================
# test_measure.py   Known answers for the channel's figures
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from sutchoprfdet import measure
from sutchoprfdet.spice_output import read_wrdata

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def test_available_power_at_minus_40_dbm():
    assert measure.available_power_w(-40) == pytest.approx(1e-7, rel=1e-12)


def test_sensitivity_of_0p2_mv_at_minus_40_dbm():
    assert measure.sensitivity_v_per_w(2.15e-4, 1.5e-5, -40) == pytest.approx(2000, rel=1e-9)


def test_sensitivity_keeps_a_swapped_sign():
    assert measure.sensitivity_v_per_w(1.5e-5, 2.15e-4, -40) == pytest.approx(-2000, rel=1e-9)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

# 40 us of square after settling holds 40 mV us, so the mean is 1 mV
def test_period_mean_of_unevenly_sampled_square():
    data = read_wrdata(CASES / "square_uneven.dat", columns=2)
    assert measure.period_mean(data[:, 0], data[:, 1], 20e-6, 10e-6) == pytest.approx(1e-3, rel=1e-9)


def test_period_mean_over_a_record_ending_on_a_period():
    data = read_wrdata(CASES / "square_uneven.dat", columns=2)
    assert measure.period_mean(data[:, 0], data[:, 1], 20e-6, 18e-6) == pytest.approx(1e-3, rel=1e-9)


def test_period_mean_needs_a_whole_period():
    data = read_wrdata(CASES / "square_uneven.dat", columns=2)
    with pytest.raises(ValueError, match="expected at least one 2e-05 s period"):
        measure.period_mean(data[:, 0], data[:, 1], 20e-6, 40e-6)


def test_offset_referred_to_input():
    data = read_wrdata(CASES / "square_uneven.dat", columns=2)
    assert measure.offset_uv(data[:, 0], data[:, 1], 20e-6, 10e-6, 10) == pytest.approx(100, rel=1e-9)


# mean 0 and sample sigma sqrt(700), so |mean| + 3 sigma is 79.3725
@pytest.mark.parametrize("offsets_uv, index", [
    ([-30, 10, 20], 0),
    ([10, -30, 20], 1),
    ([20, 10, -30], 2),
])
def test_worst_offset_found_in_any_position(offsets_uv, index):
    statistic, worst, worst_index = measure.worst_offset(offsets_uv)
    assert statistic == pytest.approx(3 * math.sqrt(700), rel=1e-9)
    assert worst == -30
    assert worst_index == index


# sample sigma 1.29099 against 1.11803 for the population
@pytest.mark.parametrize("offsets_uv, worst", [
    ([1, 2, 3, 4], 4),
    ([-4, -3, -2, -1], -4),
])
def test_worst_offset_uses_sample_sigma(offsets_uv, worst):
    statistic, worst_found, _ = measure.worst_offset(offsets_uv)
    assert statistic == pytest.approx(2.5 + 3 * 1.2909944, rel=1e-6)
    assert worst_found == worst


def test_worst_offset_needs_two_samples():
    with pytest.raises(ValueError, match="expected at least 2 offset samples, found 1"):
        measure.worst_offset([12.0])


# ----------------------------------------------------------------------------
# S11
# ----------------------------------------------------------------------------

def test_s11_of_known_loads():
    s11 = measure.s11_db(np.array([50, 100, 25, 0]))
    assert s11[0] == -np.inf
    assert s11[1:3] == pytest.approx([-9.5424251, -9.5424251], abs=1e-6)
    assert s11[3] == pytest.approx(0, abs=1e-12)


# 50 ohm and 1 pF at 2.4 GHz: |Gamma| = X / sqrt(100^2 + X^2), X = 66.3146 ohm
def test_worst_s11_of_rc_port_at_lower_band_edge():
    data = read_wrdata(CASES / "rc_port.dat", columns=3)
    z_ohm = data[:, 1] + 1j * data[:, 2]
    assert measure.worst_s11_db(data[:, 0], z_ohm) == pytest.approx(-5.1507, abs=1e-3)


def test_worst_s11_finds_a_peak_inside_the_band():
    freq_hz = np.array([2.39e9, 2.42e9, 2.44e9, 2.46e9, 2.49e9])
    z_ohm = np.array([50, 50, 100, 50, 50])
    assert measure.worst_s11_db(freq_hz, z_ohm) == pytest.approx(-9.5424251, abs=1e-6)


# halfway from 50 to 150 ohm at 2.4 GHz is 100 ohm
def test_worst_s11_interpolates_band_edge():
    freq_hz = np.array([2.38e9, 2.42e9, 2.49e9])
    z_ohm = np.array([150, 50, 50])
    assert measure.worst_s11_db(freq_hz, z_ohm) == pytest.approx(-9.5424251, abs=1e-6)


def test_worst_s11_needs_the_whole_band():
    data = read_wrdata(CASES / "short_sweep.dat", columns=3)
    z_ohm = data[:, 1] + 1j * data[:, 2]
    with pytest.raises(ValueError, match="expected a sweep covering 2.4e\\+09 to 2.4835e\\+09 Hz"):
        measure.worst_s11_db(data[:, 0], z_ohm)
