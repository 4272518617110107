import numpy as np
import pytest

from golvec import measure
from golvec.measure import (crossing_times, dc_error, period_codes,
                            period_inputs, ramp_inl, read_trace, sim_seconds)

TS = measure.TS


def synthetic_trace(codes, release_period=3, vdd=1.2, vin=None, points=40):
    """Clock rising at (n + 0.5) Ts, rst falling 1 ns after the release edge."""
    total = len(codes) + release_period + 1
    t = np.arange(total * points) * TS / points
    phase = np.mod(t / TS, 1.0)
    clk = np.where(phase >= 0.5, vdd, 0.0)
    release = (release_period + 0.5) * TS + 1e-9
    rst = np.where(t < release, vdd, 0.0)
    period = np.floor(t / TS - 0.5).astype(int) - release_period
    code = np.where(period < 0, 8, np.asarray(codes)[np.clip(period, 0, len(codes) - 1)])
    diff = np.zeros_like(t) if vin is None else vin(t)
    return {"time": t, "v(clk)": clk, "v(xdut.rst)": rst, "code": code.astype(float),
            "v(vinp)": 0.6 + diff / 2, "v(vinn)": 0.6 - diff / 2}


def test_crossing_times_of_a_sine():
    t = np.linspace(0, 1, 10001)
    v = np.cos(2 * np.pi * 2 * t)
    # cos crosses 0.5 a sixth of a turn before and after each peak
    assert crossing_times(t, v, 0.5, rising=True) == pytest.approx([5 / 12, 11 / 12], abs=1e-4)
    assert crossing_times(t, v, 0.5, rising=False) == pytest.approx([1 / 12, 7 / 12], abs=1e-4)


def test_period_codes_start_at_release():
    codes = [8, 6, 5, 4, 3, 4, 3, 4, 3, 11]
    found, middle = period_codes(synthetic_trace(codes), 1.2)
    assert list(found[:len(codes)]) == codes
    assert middle[1] - middle[0] == pytest.approx(TS)


def test_period_codes_need_a_release():
    trace = synthetic_trace([8] * 10)
    trace["v(xdut.rst)"] = np.full_like(trace["time"], 1.2)
    with pytest.raises(ValueError):
        period_codes(trace, 1.2)


def test_dc_error_known_answer():
    codes = np.r_[np.full(16, 0), np.tile([12, 13], 32)]
    # mean code 12.5 is +0.9 FS
    assert dc_error(codes, 0.8) == pytest.approx(0.1)
    assert dc_error(codes, -0.8) == pytest.approx(1.7)
    with pytest.raises(ValueError):
        dc_error(codes[:70], 0.8)


def test_ramp_inl_known_answer():
    n = np.arange(128)
    inputs = -0.8 + 1.6 * n / 127
    straight = 8 + 5 * inputs
    assert ramp_inl(straight, inputs) == pytest.approx(0.0, abs=1e-9)

    # direct sum and least squares as the reference
    bow = 0.1 * np.sin(np.pi * n / 127)
    means = np.array([np.mean(inputs[i:i + 32] + bow[i:i + 32]) for i in range(97)])
    x = np.array([np.mean(inputs[i:i + 32]) for i in range(97)])
    fit = np.linalg.lstsq(np.c_[x, np.ones(97)], means, rcond=None)[0]
    expected = np.max(np.abs(means - np.c_[x, np.ones(97)] @ fit))
    assert ramp_inl(8 + 5 * (inputs + bow), inputs) == pytest.approx(expected, rel=1e-9)
    assert ramp_inl(8 + 5 * (inputs + 2 * bow), inputs) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(ValueError):
        ramp_inl(straight[:40], inputs[:40])
    with pytest.raises(ValueError):
        ramp_inl(straight, inputs[1:])


def test_period_inputs_follow_the_differential_input():
    trace = synthetic_trace([8] * 20, vin=lambda t: 0.2 * t / t[-1])
    _, middle = period_codes(trace, 1.2)
    inputs = period_inputs(trace, middle)
    assert np.all(np.diff(inputs) > 0)
    assert inputs[-1] == pytest.approx(1.0, abs=0.1)


def test_read_trace_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert read_trace(good)["v(a)"][1] == 2
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(ValueError):
        read_trace(ragged)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_trace(empty)


def test_sim_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("stuff\nTotal elapsed time (seconds) = 812.5 \n")
    assert sim_seconds(log) == 812.5
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        sim_seconds(log)


def test_cpu_and_newton_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = 1234.5\nTransient iterations = 9800\n"
                   "Transient timepoints = 1000\n")
    assert measure.cpu_seconds(log) == 1234.5
    assert measure.newton_per_point(log) == pytest.approx(9.8)
    log.write_text("Transient iterations = 9800\n")
    with pytest.raises(ValueError):
        measure.cpu_seconds(log)
    with pytest.raises(ValueError):
        measure.newton_per_point(log)


def test_recovery_clocks_known_answer():
    # 0.5 FS is code 10.5, so alternate 10 and 11 after 20 clocks of 16
    codes = [16] * 20 + [10, 11] * 30
    assert measure.recovery_clocks(codes, 0.5) == 20
    assert measure.recovery_clocks([10, 11] * 30, 0.5) == 0
    with pytest.raises(ValueError):
        measure.recovery_clocks([10, 11] * 30 + [16] * 20, 0.5)
