"""Sampled-loop calculation of the Golvec modulator.

Both rings, the 32-sample XOR quantizer, the complementary DAC, the slip
guard and the reset start, integrated in small steps within each clock.
Phases are in turns. Voltages are differential unless named per side.
"""

from dataclasses import dataclass, replace
import math

import numpy as np


@dataclass(frozen=True)
class Loop:
    R_in: float = 300e3      # per side
    R_zf: float = 24e3       # floating, so R_zh = R_zf/2
    C_f: float = 120e-12     # floating, so C_h = 2 C_f
    K_s: float = 25e6        # Hz/V of (f_P - f_N) per volt of v_P - v_N
    f0: float = 3.0e6
    f_offset: float = 0.0    # ring P minus ring N at zero input
    vref: float = 0.32
    fs: float = 2.56e6
    levels: int = 16
    substeps: int = 64

    @property
    def Ts(self):
        return 1.0 / self.fs

    @property
    def I_u(self):
        # R_bias = 2 R_in and I_ref = 16 I_u
        return self.vref / (2 * self.R_in) / self.levels

    @property
    def full_scale(self):
        # +-FS maps to D = 8 +- 5
        return 2 * self.R_in * 2 * self.I_u * 5

    @property
    def G(self):
        return 64 * self.K_s * 2 * self.I_u

    @property
    def k2(self):
        return self.G * (self.R_zf / 2) * self.Ts

    @property
    def k1(self):
        return self.G * self.Ts ** 2 / (2 * self.C_f)


def phase_margin(k1, k2, points=200000):
    """Phase margin in degrees and crossover in rad/sample of the NRZ loop.

    L(z) = k2 z^-1/(1 - z^-1) + k1 z^-1 (1 + z^-1) / (2 (1 - z^-1)^2), the
    step-invariant image of G (R_zh + 1/(s C_h)) / s.
    """
    w = np.linspace(1e-5, math.pi, points)
    zi = np.exp(-1j * w)
    L = k2 * zi / (1 - zi) + k1 * zi * (1 + zi) / (2 * (1 - zi) ** 2)
    above = np.abs(L) >= 1
    if above.all() or not above.any():
        raise ValueError("no unity-gain crossing")
    i = np.argmax(~above)
    return 180 + math.degrees(np.angle(L[i])), w[i]


def margin_spread(loop, ks_spread=0.4, rc_spread=0.1):
    """Smallest and largest phase margin over K_s and R, C corners.

    I_u follows 1/R because R_bias is made of R_in segments.
    """
    margins = []
    for ks in (1 - ks_spread, 1, 1 + ks_spread):
        for r in (1 - rc_spread, 1, 1 + rc_spread):
            for c in (1 - rc_spread, 1, 1 + rc_spread):
                case = replace(loop, K_s=loop.K_s * ks, R_in=loop.R_in * r,
                               R_zf=loop.R_zf * r, C_f=loop.C_f * c)
                margins.append(phase_margin(case.k1, case.k2)[0])
    return min(margins), max(margins)


# QUANTIZER
STAGE_PHASE = np.arange(16) * (0.5 + 1 / 32)   # stage k inverts and lags by 1/32 turn
TAP = STAGE_PHASE[8] % 1.0                      # guard taps are stage 8


def stage_bits(theta):
    return (np.mod(theta - STAGE_PHASE, 1.0) < 0.5).astype(int)


def xor_count(theta_p, theta_n):
    return int(np.sum(stage_bits(theta_p) ^ stage_bits(theta_n)))


def crossings(theta_start, theta_end, at):
    """Fractions of the step at which the phase passes at + integer."""
    first = math.ceil(theta_start - at)
    last = math.floor(theta_end - at)
    if theta_end <= theta_start or last < first:
        return []
    span = theta_end - theta_start
    return [(at + n - theta_start) / span for n in range(first, last + 1)
            if at + n > theta_start]


# SLIP GUARD
class Pfd:
    """Tri-state phase-frequency detector: +1 UP only, -1 DN only."""

    def __init__(self):
        self.state = 0

    def a_edge(self):
        self.state = min(self.state + 1, 1)

    def b_edge(self):
        self.state = max(self.state - 1, -1)


@dataclass
class State:
    theta_p: float
    theta_n: float
    v_c: float = 0.0          # differential voltage on C_f
    code: int = 8
    forced: int = 0           # clocks in which the guard forced the code


def release_state():
    """Rings a quarter turn apart, ring P's tap rising at the release."""
    return State(theta_p=TAP - 1e-9, theta_n=TAP - 0.25 - 1e-9)


RELEASE = 0.125   # detectors leave reset when ring N passes its tap plus 1/8 turn


def run(loop, vin, state=None, guard=True, trace=False, rearm="eighth", requests=(),
        second="p_rise_n_fall"):
    """Run the loop from the release over len(vin) clocks.

    vin holds the differential input per clock in volts. Returns the code
    D applied in each clock and, with trace, the peak differential PVG
    voltage in each clock.

    The guard's first detector compares the rising taps of P and N and forces
    0 while N leads. The second compares P rising with N falling (the rising
    complement of N) and forces 16 while P leads by more than half a turn.
    With rearm="eighth" both detectors are held in reset after the reset
    release and after every re-arm until ring N next passes its tap plus 1/8
    turn. With rearm="immediate" a re-arm clears them at once. requests holds
    (clock, substep) pairs at which an extra re-arm is asked for. With
    second="p_fall_n_rise" the second detector compares P falling with N
    rising, as in the first cut.
    """
    s = state or release_state()
    pfd_low, pfd_high = Pfd(), Pfd()
    holding = rearm == "eighth"
    catch_low = catch_high = False
    force_low = force_high = False
    requests = set(requests)
    dt = loop.Ts / loop.substeps
    g_in, g_z = 1 / loop.R_in, 2 / loop.R_zf
    codes, peaks = [], []

    def rearm_now():
        nonlocal holding
        pfd_low.state = pfd_high.state = 0
        holding = rearm == "eighth"

    for clock, v in enumerate(vin):
        codes.append(s.code)
        dac = 4 * loop.I_u * (loop.levels / 2 - s.code)
        peak = 0.0
        for step in range(loop.substeps):
            if (clock, step) in requests:
                rearm_now()
            v_d = (v * g_in + dac + s.v_c * g_z) / (g_in + g_z)
            peak = max(peak, abs(v_d))
            s.v_c += dt * (v_d - s.v_c) * g_z / 2 / loop.C_f
            f_p = loop.f0 + loop.f_offset / 2 + loop.K_s / 2 * v_d
            f_n = loop.f0 - loop.f_offset / 2 - loop.K_s / 2 * v_d
            p0, n0 = s.theta_p, s.theta_n
            s.theta_p += f_p * dt
            s.theta_n += f_n * dt
            events = [(x, "p_rise") for x in crossings(p0, s.theta_p, TAP)]
            events += [(x, "n_rise") for x in crossings(n0, s.theta_n, TAP)]
            if second == "p_rise_n_fall":
                events += [(x, "n_fall") for x in crossings(n0, s.theta_n, TAP + 0.5)]
            else:
                events += [(x, "p_fall") for x in crossings(p0, s.theta_p, TAP + 0.5)]
            events += [(x, "release") for x in crossings(n0, s.theta_n, TAP + RELEASE)]
            for _, kind in sorted(events):
                if kind == "release":
                    holding = False
                elif holding:
                    continue
                elif kind == "p_rise":
                    pfd_low.a_edge()
                    if second == "p_rise_n_fall":
                        pfd_high.a_edge()
                elif kind == "p_fall":
                    pfd_high.a_edge()
                elif kind == "n_rise":
                    pfd_low.b_edge()
                    if second != "p_rise_n_fall":
                        pfd_high.b_edge()
                else:
                    pfd_high.b_edge()
                catch_low |= pfd_low.state == -1
                catch_high |= pfd_high.state == 1
        peaks.append(peak)

        # clock edge
        raw = xor_count(s.theta_p, s.theta_n)
        if guard:
            was_low, was_high = force_low, force_high
            force_low = catch_low and not catch_high
            force_high = catch_high and not catch_low
            flipped = (force_low and was_high) or (force_high and was_low)
            if flipped or (catch_low and catch_high):
                rearm_now()
            catch_low = pfd_low.state == -1
            catch_high = pfd_high.state == 1
        s.code = 0 if force_low else loop.levels if force_high else raw
        s.forced += force_low or force_high

    codes = np.array(codes)
    return (codes, np.array(peaks)) if trace else codes


def to_fs(codes):
    return (np.asarray(codes) - 8) / 5
