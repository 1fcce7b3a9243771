# ============================================================================
# measure.py   Figures of the channel from simulated waveforms
# ============================================================================

import math

import numpy as np


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def available_power_w(p_dbm):
    return 1e-3 * 10 ** (p_dbm / 10)


def sensitivity_v_per_w(v_on, v_off, p_dbm):
    # no abs(), because a swapped VREF and VDET must show as a negative figure
    delta_v = v_on - v_off
    return delta_v / available_power_w(p_dbm)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def integral(time_s, value, start_s, stop_s):
    inside = (time_s > start_s) & (time_s < stop_s)
    t = np.concatenate(([start_s], time_s[inside], [stop_s]))
    v = np.interp(t, time_s, value)
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))


def period_mean(time_s, value, period_s, settle_s):
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if settle_s < time_s[0]:
        raise ValueError(f"expected settling to end inside the record from {time_s[0]:.6g} s, "
                         f"found {settle_s:.6g} s")

    # a small slack keeps a record that ends exactly on a period from losing it
    # to rounding
    n = math.floor((time_s[-1] - settle_s) / period_s + 1e-6)
    if n < 1:
        raise ValueError(f"expected at least one {period_s:.6g} s period after {settle_s:.6g} s, "
                         f"found {time_s[-1] - settle_s:.6g} s")
    stop_s = min(settle_s + n * period_s, time_s[-1])
    return integral(time_s, value, settle_s, stop_s) / (stop_s - settle_s)


def offset_uv(time_s, v_diff, period_s, settle_s, gain):
    if not gain > 0:
        raise ValueError(f"expected a positive gain in V/V, found {gain}")
    return period_mean(time_s, v_diff, period_s, settle_s) / gain * 1e6


def worst_offset(offsets_uv):
    x = np.asarray(offsets_uv, dtype=float)
    if x.size < 2:
        raise ValueError(f"expected at least 2 offset samples, found {x.size}")
    mu = np.mean(x)
    sigma = np.std(x, ddof=1)
    index = int(np.argmax(np.abs(x)))
    return abs(mu) + 3 * sigma, x[index], index


# ----------------------------------------------------------------------------
# Match
# ----------------------------------------------------------------------------

def s11_db(z_ohm, z0_ohm=50):
    z = np.asarray(z_ohm, dtype=complex)
    gamma = (z - z0_ohm) / (z + z0_ohm)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(gamma))


def worst_s11_db(freq_hz, z_ohm, f_lo_hz=2.400e9, f_hi_hz=2.4835e9):
    f = np.asarray(freq_hz, dtype=float)
    z = np.asarray(z_ohm, dtype=complex)
    if f.size < 2 or f[0] > f_lo_hz or f[-1] < f_hi_hz:
        raise ValueError(f"expected a sweep covering {f_lo_hz:.6g} to {f_hi_hz:.6g} Hz, "
                         f"found {f[0]:.6g} to {f[-1]:.6g} Hz")

    # the sweep need not land on the band edges, so Z is interpolated there
    edges = np.array([f_lo_hz, f_hi_hz])
    z_edges = np.interp(edges, f, z.real) + 1j * np.interp(edges, f, z.imag)
    inside = (f > f_lo_hz) & (f < f_hi_hz)
    return float(np.max(s11_db(np.concatenate((z_edges, z[inside])))))
