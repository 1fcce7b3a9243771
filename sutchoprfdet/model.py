# ============================================================================
# model.py   Error and noise model of the channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON_CHARGE


def dbm_to_w(p_dbm):
    return 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10)


def w_to_dbm(p_w):
    return 10 * np.log10(np.asarray(p_w, dtype=float) / 1e-3)


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------
# Under an RF amplitude A the drain settles at the shift V0 where the device's
# current along its gate-drain coupling averages to zero over a cycle:
#   mean over theta of I(V0 + A cos theta) = 0.
# I is the device's own DC current, drawn as a natural cubic spline through
# its simulated sweep. For small A this gives the quasi-static law
#   V0 = -(c / g) A^2 / 4
# with g and c the slope and curvature of I at 0 V. For a subthreshold device
# with I = Is (exp(a v) - exp(b v)) and a - b = 1 / VT it gives
#   V0 = VT ln(I0(b A) / I0(a A)).

PHASES = np.linspace(0, 2 * math.pi, 256, endpoint=False)


@dataclass(frozen=True)
class Law:
    v: np.ndarray          # V
    current: np.ndarray    # A
    second: np.ndarray     # spline second derivative, A/V^2


def spline_law(v, current):
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.size < 5 or np.any(np.diff(v) <= 0):
        raise ValueError("expected a rising sweep of five or more points")
    # tridiagonal system of the second derivatives, zero at both ends
    h = np.diff(v)
    slope = np.diff(current) / h
    lower, diagonal, upper = h[:-1], 2 * (h[:-1] + h[1:]), h[1:]
    rhs = 6 * np.diff(slope)
    for i in range(1, diagonal.size):
        factor = lower[i] / diagonal[i - 1]
        diagonal[i] -= factor * upper[i - 1]
        rhs[i] -= factor * rhs[i - 1]
    inner = np.zeros(diagonal.size)
    inner[-1] = rhs[-1] / diagonal[-1]
    for i in range(diagonal.size - 2, -1, -1):
        inner[i] = (rhs[i] - upper[i] * inner[i + 1]) / diagonal[i]
    return Law(v, current, np.concatenate(([0.0], inner, [0.0])))


def law_current(law, x):
    x = np.asarray(x, dtype=float)
    slack = 1e-9 * (law.v[-1] - law.v[0])
    if np.any(x < law.v[0] - slack) or np.any(x > law.v[-1] + slack):
        raise ValueError(f"expected the swing within the law's {law.v[0]:.3g} to {law.v[-1]:.3g} V")
    i = np.clip(np.searchsorted(law.v, x) - 1, 0, law.v.size - 2)
    h = law.v[i + 1] - law.v[i]
    left = (law.v[i + 1] - x) / h
    right = (x - law.v[i]) / h
    return (left * law.current[i] + right * law.current[i + 1]
            + ((left ** 3 - left) * law.second[i] + (right ** 3 - right) * law.second[i + 1]) * h ** 2 / 6)


def law_slope_and_curvature(law, step=1e-4):
    g = (law_current(law, step) - law_current(law, -step)) / (2 * step)
    c = (law_current(law, step) - 2 * law_current(law, 0.0) + law_current(law, -step)) / step ** 2
    return float(g), float(c)


def zero_current_shift(amplitude, law):
    if amplitude == 0:
        return 0.0
    low, high = law.v[0] + amplitude, law.v[-1] - amplitude
    if not low < high:
        raise ValueError(f"expected an amplitude inside the law's sweep, found {amplitude:.4g} V")
    average = lambda v0: np.mean(law_current(law, v0 + amplitude * np.cos(PHASES)))
    return rising_root(average, low, high,
                       f"a zero-current shift inside the law's sweep at {amplitude:.4g} V")


def rising_root(function, low, high, what):
    # bisection of a function that rises through zero between low and high
    if not (function(low) < 0 < function(high)):
        raise ValueError(f"expected {what}")
    for _ in range(60):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def shift(amplitude, law):
    return np.vectorize(lambda a: zero_current_shift(a, law), otypes=[float])(amplitude)


def shift_small(amplitude, law):
    g, c = law_slope_and_curvature(law)
    return -(c / g) * np.asarray(amplitude, dtype=float) ** 2 / 4


def exponential_shift(amplitude, a, b):
    return (np.log(np.i0(b * amplitude)) - np.log(np.i0(a * amplitude))) / (a - b)


def exponents(c_over_g, vt):
    # a, b of the exponential device with the same curvature over slope
    return (c_over_g + 1 / vt) / 2, (c_over_g - 1 / vt) / 2


@dataclass(frozen=True)
class Branch:
    law: Law
    alpha: float      # RF amplitude at the drain per root watt, V/sqrt(W)

    @property
    def max_power_w(self):
        # the largest power whose swing and shift stay inside the sweep
        return (0.3 * (self.law.v[-1] - self.law.v[0]) / self.alpha) ** 2 if self.alpha else math.inf


# ----------------------------------------------------------------------------
# Video network
# ----------------------------------------------------------------------------
# The excited drain drives its isolation resistor, the video shunt, the twin's
# isolation resistor and the twin. With In(V) the current drawn at a drain
# voltage V, the shift under RF solves
#   mean over theta of I(V0 + A cos theta) + In(V0) = 0
# and VREF - VDET is minus the shunt's voltage at V0. For small A the
# detected voltage is the open-circuit one times
#   attenuation = s' g / (g + gn)
# with gn the network's conductance and s' the slope of the shunt voltage.


@dataclass(frozen=True)
class Network:
    current: Law      # current drawn from the excited drain, A
    drop: Law         # VDET - VREF over the excited drain voltage, V


def network(v, current, drop):
    return Network(spline_law(v, current), spline_law(v, drop))


def attenuation(net, law):
    if net is None:
        return 1.0
    g, _ = law_slope_and_curvature(law)
    gn, _ = law_slope_and_curvature(net.current)
    slope, _ = law_slope_and_curvature(net.drop)
    return slope * g / (g + gn)


def loaded_shift(amplitude, law, net):
    low = max(law.v[0] + amplitude, net.current.v[0])
    high = min(law.v[-1] - amplitude, net.current.v[-1])
    if not low < high:
        raise ValueError(f"expected an amplitude inside the law's sweep, found {amplitude:.4g} V")
    balance = lambda v0: (np.mean(law_current(law, v0 + amplitude * np.cos(PHASES)))
                          + law_current(net.current, v0))
    return rising_root(balance, low, high, f"a loaded shift inside the sweep at {amplitude:.4g} V")


def detected(p_w, excited, twin, net=None):
    # VREF - VDET, the twin's small RF pick-up subtracted
    root_p = np.sqrt(p_w)
    twin_v = shift(twin.alpha * root_p, twin.law)
    if net is None:
        return twin_v - shift(excited.alpha * root_p, excited.law)

    # The twin's pick-up is a small term, so it takes the small-signal
    # attenuation rather than a loaded solution of its own.
    excited_v = np.vectorize(lambda a: float(law_current(net.drop, loaded_shift(a, excited.law, net))),
                             otypes=[float])(excited.alpha * root_p)
    return attenuation(net, twin.law) * twin_v - excited_v


def sensitivity(excited, twin, net=None):
    # gamma0, the small-signal limit of detected / P
    terms = []
    for branch in (excited, twin):
        g, c = law_slope_and_curvature(branch.law)
        terms.append(c / g * branch.alpha ** 2 / 4 * attenuation(net, branch.law))
    return terms[0] - terms[1]


def law_error_db(p_w, excited, twin, net=None):
    # input-power error of a reading through gamma0
    return 10 * np.log10(detected(p_w, excited, twin, net) / (sensitivity(excited, twin, net) * p_w))


# ----------------------------------------------------------------------------
# Input chopper load
# ----------------------------------------------------------------------------
# Each half period the chopper swaps the signal pair's gates between VREF and
# VDET, so the detector delivers 2 f Cg Vd on average through its differential
# source resistance, 2 (RV + Riso) in parallel with the video shunt.

def load_transfer(f_chop, c_gate, r_source):
    # r_source is the differential source resistance at VREF - VDET
    return 1 / (1 + 2 * f_chop * c_gate * r_source)


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

def gain_error_db(gain, nominal_db=30.0):
    return 20 * math.log10(gain) - nominal_db


def clip_level(gain, clip_input_v, ripple_v):
    # output of the higher chopper phase when it starts to clip
    return gain * clip_input_v + abs(ripple_v)


def ripple_3sigma(ripples_v):
    # Each sample's ripple is G times its unchopped offset, so |mean| + 3 sigma
    # of the ripples is the square wave of a 3 sigma part.
    return residual_offset(ripples_v)


def video_ripple(ripple_v, f_chop, f_video):
    # a square wave of amplitude r through one pole at f_video
    tau = 1 / (2 * math.pi * f_video)
    return abs(ripple_v) * math.tanh(1 / (4 * f_chop * tau))


# ----------------------------------------------------------------------------
# Offset and noise
# ----------------------------------------------------------------------------

def residual_offset(offsets_v):
    x = np.asarray(offsets_v, dtype=float)
    if x.size < 2:
        raise ValueError(f"expected at least 2 offset samples, found {x.size}")
    return abs(np.mean(x)) + 3 * np.std(x, ddof=1)


def detector_density(temp_c, r_source):
    # Every element carries no DC, so the noise at VREF - VDET is the thermal
    # noise of the differential source resistance, V/rtHz.
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * r_source)


def noise_bandwidth(freq_hz, h):
    # equivalent noise bandwidth of |h|, normalised to its lowest frequency
    f = np.asarray(freq_hz, dtype=float)
    power = (np.asarray(h, dtype=float) / h[0]) ** 2
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("expected a rising frequency scale of two or more points")
    return f[0] * power[0] + np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))


def corner_frequency(freq_hz, h):
    f = np.asarray(freq_hz, dtype=float)
    level = np.asarray(h, dtype=float) / h[0]
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("expected the response to fall 3 dB inside the sweep")
    i = below[0]
    x = np.log(f[i - 1:i + 1])
    y = level[i - 1:i + 1]
    return float(np.exp(np.interp(1 / math.sqrt(2), y[::-1], x[::-1])))


def video_noise(density_v_rthz, bandwidth_hz):
    return density_v_rthz * math.sqrt(bandwidth_hz)


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    excited: Branch
    twin: Branch
    load: float           # input chopper load transfer
    gain: float           # closed-loop gain, V/V
    clip_v: float         # clip level at OUTP - OUTN, 3 sigma part
    ripple_v: float       # chopper ripple amplitude at OUTP - OUTN, 3 sigma part
    offset_v: float       # residual offset, input-referred
    noise_v: float        # rms noise in the video bandwidth, input-referred
    net: Network = None   # video network, None for an open drain


def output(p_w, channel):
    return channel.gain * channel.load * detected(p_w, channel.excited, channel.twin, channel.net)


def solve_dbm(function, target, low_dbm=-100.0, high_dbm=20.0):
    # bisection of a rising function of power in dBm
    low, high = function(low_dbm) - target, function(high_dbm) - target
    if not (low < 0 < high):
        raise ValueError(f"expected the target {target:.6g} between {low_dbm} and {high_dbm} dBm")
    for _ in range(100):
        middle_dbm = (low_dbm + high_dbm) / 2
        if function(middle_dbm) < target:
            low_dbm = middle_dbm
        else:
            high_dbm = middle_dbm
    return (low_dbm + high_dbm) / 2


def highest_dbm(channel):
    return float(w_to_dbm(min(channel.excited.max_power_w, channel.twin.max_power_w)))


def floor_dbm(channel):
    level = channel.offset_v + channel.noise_v
    return solve_dbm(lambda p: channel.load * detected(dbm_to_w(p), channel.excited, channel.twin,
                                                       channel.net),
                     level, high_dbm=highest_dbm(channel))


def compression_dbm(channel, error_db=-1.0):
    return solve_dbm(lambda p: -law_error_db(dbm_to_w(p), channel.excited, channel.twin,
                                             channel.net),
                     -error_db, high_dbm=highest_dbm(channel))


def clip_dbm(channel):
    headroom = channel.clip_v - abs(channel.ripple_v)
    if headroom <= 0:
        raise ValueError(f"expected the ripple {channel.ripple_v:.6g} V under the clip level "
                         f"{channel.clip_v:.6g} V")
    high_dbm = highest_dbm(channel)
    if output(dbm_to_w(high_dbm), channel) < headroom:
        # the output stays under the clip wherever the law is known
        return math.inf
    return solve_dbm(lambda p: output(dbm_to_w(p), channel), headroom, high_dbm=high_dbm)


@dataclass(frozen=True)
class Span:
    floor_dbm: float
    compression_dbm: float
    clip_dbm: float

    @property
    def top_dbm(self):
        return min(self.compression_dbm, self.clip_dbm)

    @property
    def top_set_by(self):
        return "diode compression" if self.compression_dbm <= self.clip_dbm else "amplifier clip"

    @property
    def span_db(self):
        return self.top_dbm - self.floor_dbm


def span(channel):
    return Span(floor_dbm(channel), compression_dbm(channel), clip_dbm(channel))


def agreement_db(model_v, transistor_v):
    if not (model_v > 0 and transistor_v > 0):
        raise ValueError(f"expected positive detected voltages, found model {model_v:.6g} V "
                         f"and transistors {transistor_v:.6g} V")
    return 20 * math.log10(model_v / transistor_v)
