"""Loop design table: margin, step, overload and beat-lock recovery.

Run as `python3 -m golvec.design [K_s_MHz_per_V f0_MHz]`.
"""

from dataclasses import replace
import sys

import numpy as np

from golvec.loop import Loop, margin_spread, phase_margin, release_state, run, to_fs


def overload_recovery(loop, hold=32, after=80, band=0.05, window=16):
    """Clocks after a 1.5 FS overload until the running mean stays near 0.5 FS."""
    fs = loop.full_scale
    codes = to_fs(run(loop, np.r_[np.full(hold, 1.5 * fs), np.full(after, 0.5 * fs)]))
    means = np.convolve(codes, np.ones(window) / window, mode="valid")
    bad = np.flatnonzero(np.abs(means[hold:] - 0.5) >= band)
    if len(bad) and bad[-1] >= len(means) - hold - 1:
        return None
    return 0 if len(bad) == 0 else int(bad[-1]) + 1


def step_swing(loop):
    fs = loop.full_scale
    _, peaks = run(loop, np.r_[np.full(16, -fs), np.full(48, fs)], trace=True)
    return peaks[16:].max()


def beat_range(loop, v_c, clocks=200):
    start = release_state()
    start.v_c = v_c
    tail = run(loop, np.zeros(clocks), state=start)[-64:]
    return int(tail.min()), int(tail.max())


def rearm_forced(loop, code, rearm="eighth", clocks=100, at=60):
    """Most forced clocks that one re-arm in lock adds, over the request instant."""
    vin = np.full(clocks, (code - 8) / 5 * loop.full_scale)
    base = release_state()
    run(loop, vin, state=base, rearm=rearm)
    worst = 0
    for step in range(loop.substeps):
        start = release_state()
        run(loop, vin, state=start, rearm=rearm, requests={(at, step)})
        worst = max(worst, start.forced - base.forced)
    return worst


def beat_lock(loop, k, guard, clocks=300):
    """Mean error in FS and code range over the last 64 clocks from k fs/K_s on C_f."""
    start = release_state()
    start.v_c = k * loop.fs / loop.K_s
    tail = run(loop, np.zeros(clocks), state=start, guard=guard)[-64:]
    return abs(to_fs(tail).mean()), int(tail.min()), int(tail.max())


def spread(loop, ks_spread=0.4, rc_spread=0.1):
    for ks in (1 - ks_spread, 1, 1 + ks_spread):
        for r in (1 - rc_spread, 1 + rc_spread):
            for c in (1 - rc_spread, 1 + rc_spread):
                yield ks, r, c, replace(loop, K_s=loop.K_s * ks, R_in=loop.R_in * r,
                                        R_zf=loop.R_zf * r, C_f=loop.C_f * c)


def main(argv):
    loop = Loop()
    if len(argv) == 3:
        loop = replace(loop, K_s=float(argv[1]) * 1e6, f0=float(argv[2]) * 1e6)
    margin, crossover = phase_margin(loop.k1, loop.k2)
    low, high = margin_spread(loop)
    print(f"K_s = {loop.K_s / 1e6:.1f} MHz/V, f0 = {loop.f0 / 1e6:.2f} MHz, "
          f"I_u = {loop.I_u * 1e9:.2f} nA, FS = {loop.full_scale * 1e3:.0f} mV")
    print(f"k1 = {loop.k1:.4f}, k2 = {loop.k2:.4f}, phase margin = {margin:.1f} deg "
          f"at {crossover * loop.fs / (2 * np.pi) / 1e3:.0f} kHz")
    print(f"phase margin over K_s +-40 % and R, C +-10 %: {low:.1f} to {high:.1f} deg")
    print("re-arm in lock, most forced clocks over the request instant:")
    for code in (1, 8, 15):
        print(f"  D = {code:2d}: {rearm_forced(loop, code)} with the 1/8-turn release, "
              f"{rearm_forced(loop, code, 'immediate')} with an immediate clear")
    print("beat locks from k fs/K_s on C_f, error of the last 64 clocks:")
    for k in (1, 2):
        for guard in (False, True):
            error, low, high = beat_lock(loop, k, guard)
            print(f"  k = {k}, {'with' if guard else 'without'} guard: {error:.3f} FS, "
                  f"codes {low} to {high}")
    print("K_s   R    C    step mV  overload clocks  beat 70 mV  beat 160 mV")
    for ks, r, c, case in spread(loop):
        print(f"{ks:4.1f} {r:4.1f} {c:4.1f} {step_swing(case) * 1e3:8.1f} "
              f"{str(overload_recovery(case)):>16} {str(beat_range(case, 0.07)):>11} "
              f"{str(beat_range(case, 0.16)):>12}")


if __name__ == "__main__":
    main(sys.argv)
