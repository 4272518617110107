import math

import numpy as np
import pytest

from golvec.loop import (Loop, crossings, margin_spread, phase_margin,
                         release_state, run, to_fs, xor_count)


def test_scaling_of_plan_values():
    loop = Loop()
    assert loop.I_u == pytest.approx(33.33e-9, rel=1e-3)
    assert loop.full_scale == pytest.approx(0.2, rel=1e-9)


def test_first_order_margin_known_answer():
    # k2 = 1 crosses where 2 sin(w/2) = 1, so PM = 90 - 30 degrees
    margin, w = phase_margin(0.0, 1.0)
    assert w == pytest.approx(math.pi / 3, rel=1e-3)
    assert margin == pytest.approx(60.0, abs=0.1)


def test_margin_of_chosen_loop():
    loop = Loop()
    assert phase_margin(loop.k1, loop.k2)[0] >= 55
    low, high = margin_spread(loop)
    assert 50 < low < high < 70


def test_xor_count_is_phase_difference():
    assert xor_count(0.25, 0.0) == 8
    assert xor_count(0.0, 0.25) == 8
    assert xor_count(0.5, 0.0) == 16
    assert xor_count(0.1, 0.1) == 0
    assert xor_count(0.3 + 3 / 32, 0.3) == 3


def test_crossings_known_answer():
    assert crossings(0.9, 1.4, 0.25) == pytest.approx([0.7])
    assert crossings(0.3, 0.4, 0.25) == []
    assert len(crossings(0.0, 2.5, 0.25)) == 3


@pytest.mark.parametrize("level", [-0.8, 0.0, 0.8])
def test_dc_code_within_one_percent(level):
    loop = Loop()
    codes = run(loop, np.full(80, level * loop.full_scale))
    assert to_fs(codes[16:80]).mean() == pytest.approx(level, abs=0.01)


def test_code_follows_input_sign():
    loop = Loop()
    up = run(loop, np.full(40, 0.5 * loop.full_scale))
    down = run(loop, np.full(40, -0.5 * loop.full_scale))
    assert up[8:].mean() > 10 and down[8:].mean() < 6


def test_step_swing_below_limit():
    loop = Loop()
    fs = loop.full_scale
    _, peaks = run(loop, np.r_[np.full(16, -fs), np.full(48, fs)], trace=True)
    assert 0.010 < peaks[16:].max() < 0.030


def test_guard_breaks_beat_lock():
    loop = Loop()
    for guard, settles in ((False, False), (True, True)):
        start = release_state()
        start.v_c = 0.07
        tail = run(loop, np.zeros(200), state=start, guard=guard)[-64:]
        assert (tail.max() - tail.min() <= 2) == settles


def extra_forced(loop, code, rearm, second="p_rise_n_fall", instants=range(0, 64, 8)):
    """Forced clocks added by one re-arm request in lock, per request instant."""
    vin = np.full(100, (code - 8) / 5 * loop.full_scale)
    base = release_state()
    run(loop, vin, state=base, rearm=rearm, second=second)
    extra = []
    for step in instants:
        start = release_state()
        run(loop, vin, state=start, rearm=rearm, second=second, requests={(60, step)})
        extra.append(start.forced - base.forced)
    return extra


@pytest.mark.parametrize("code", [1, 8, 15])
def test_rearm_in_lock_is_silent(code):
    assert extra_forced(Loop(), code, "eighth") == [0] * 8


def test_immediate_rearm_forces_in_lock():
    # a detector cleared at an arbitrary instant can land in the wrong state
    extra = extra_forced(Loop(), 8, "immediate")
    assert max(extra) >= 2 and min(extra) == 0


def test_release_rule_needs_rising_pair_in_second_detector():
    # P falling against N rising mis-pairs after a release 1/8 turn past N's tap
    assert min(extra_forced(Loop(), 8, "eighth", second="p_fall_n_rise")) > 0


@pytest.mark.parametrize("k", [1, 2])
def test_beat_lock_needs_guard(k):
    loop = Loop()
    for guard in (False, True):
        start = release_state()
        start.v_c = k * loop.fs / loop.K_s
        tail = run(loop, np.zeros(300), state=start, guard=guard)[-64:]
        error = abs(to_fs(tail).mean())
        assert (error < 0.01) == guard
