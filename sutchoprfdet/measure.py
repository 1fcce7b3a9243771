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


def settled(v_early, v_prev, v_last, v_off, still_pct=0.01):
    """Detected voltage with the rest of a geometric tail through three equal
    windows added, and that rest in percent of the result."""
    step_prev = v_prev - v_early
    step_last = v_last - v_prev
    if abs(step_last) <= still_pct / 100 * abs(v_last - v_off):
        return v_last, 0.0
    ratio = step_last / step_prev if step_prev != 0 else math.inf
    if not 0 < ratio < 0.95:
        raise ValueError(f"expected a settling tail, found window steps {step_prev:.6g} and "
                         f"{step_last:.6g} V")
    rest = step_last * ratio / (1 - ratio)
    v_settled = v_last + rest
    return v_settled, 100 * rest / (v_settled - v_off)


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


def offset_per_step(unstepped_uv, stepped_uv, step_mv):
    # an alter that never took hold would read as a circuit immune to the step
    if not abs(step_mv) > 1e-3:
        raise ValueError(f"expected a threshold step of a millivolt or so, found {step_mv:.6g} mV")
    return (stepped_uv - unstepped_uv) / step_mv


def worst_offset(offsets_uv):
    x = np.asarray(offsets_uv, dtype=float)
    if x.size < 2:
        raise ValueError(f"expected at least 2 offset samples, found {x.size}")
    mu = np.mean(x)
    sigma = np.std(x, ddof=1)
    index = int(np.argmax(np.abs(x)))
    return abs(mu) + 3 * sigma, x[index], index


def chopper_ripple(time_s, v_diff, period_s, settle_s, start=0.5, stop=0.95):
    """Signed amplitude of the chopper square wave: first half-period less
    second, halved, from the settled part of each half over whole periods."""
    time_s = np.asarray(time_s, dtype=float)
    v_diff = np.asarray(v_diff, dtype=float)
    half_s = period_s / 2
    first = math.ceil(settle_s / period_s - 1e-6)
    last = math.floor(time_s[-1] / period_s + 1e-6)
    if last <= first:
        raise ValueError(f"expected a whole period between {settle_s:.6g} s and the record's "
                         f"end at {time_s[-1]:.6g} s")

    amplitudes = []
    for k in range(first, last):
        t0 = k * period_s
        high = integral(time_s, v_diff, t0 + start * half_s, t0 + stop * half_s)
        low = integral(time_s, v_diff, t0 + half_s + start * half_s, t0 + half_s + stop * half_s)
        amplitudes.append((high - low) / (2 * (stop - start) * half_s))
    return float(np.mean(amplitudes))


# ----------------------------------------------------------------------------
# Amplifier transfer
# ----------------------------------------------------------------------------

def clip_input(v_in, v_out, line_v=2e-3, compression=0.01):
    """Small-signal gain, output at zero input and the input at which the
    output falls `compression` of the signal under its small-signal line."""
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    x = v_in - v_in[0]
    if np.any(np.diff(x) <= 0):
        raise ValueError("expected the input to rise through the sweep")
    near = x <= line_v
    if np.count_nonzero(near) < 3:
        raise ValueError(f"expected three or more points within {line_v:.6g} V of the start")
    gain, v_zero = np.polyfit(x[near], v_out[near], 1)
    if not gain > 0:
        raise ValueError(f"expected a positive gain, found {gain:.6g}")
    shortfall = (gain * x + v_zero - v_out) / (gain * np.maximum(x, 1e-12))
    over = np.nonzero((shortfall > compression) & (x > line_v))[0]
    if over.size == 0:
        raise ValueError(f"expected the transfer to compress by {compression:.3g} within "
                         f"{x[-1]:.6g} V of input")
    i = over[0]
    x_clip = np.interp(compression, shortfall[i - 1:i + 1], x[i - 1:i + 1])
    return float(gain), float(v_zero), float(x_clip)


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
