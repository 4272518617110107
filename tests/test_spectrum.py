import math

import numpy as np
import pytest

from golvec.spectrum import analyse, dynamic_range_db, power_spectrum, tone_bin

N = 32768
FS = 2.56e6


def sine(cycles, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(N) / N + phase)


def test_prime_tone_near_one_kilohertz():
    assert tone_bin(65536, FS, 1e3) == 23
    assert tone_bin(N, FS, 1e3) == 13


def test_sine_power_is_half_amplitude_squared():
    power = power_spectrum(sine(11, 0.5))
    assert power[4:19].sum() == pytest.approx(0.125, rel=1e-6)


def test_sndr_of_known_harmonic():
    record = sine(13) + 1e-3 * sine(39)
    figures = analyse(record, FS, 13, band_hz=5e3)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["sndr_db"] > 0


@pytest.mark.parametrize("second, third", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_sfdr_picks_largest_spur(second, third):
    record = sine(13) + second * sine(26) + third * sine(39)
    assert analyse(record, FS, 13)["sfdr_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("spur, harmonic", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_sfdr_sees_spur_off_the_harmonics(spur, harmonic):
    record = sine(13) + spur * sine(62) + harmonic * sine(26)
    assert analyse(record, FS, 13)["sfdr_db"] == pytest.approx(60.0, abs=0.1)


def test_white_noise_in_band():
    rng = np.random.default_rng(3)
    record = sine(13, 0.5) + 1e-3 * rng.standard_normal(N)
    figures = analyse(record, FS, 13)
    expected = 1e-6 * 5e3 / (FS / 2)
    assert figures["noise"] == pytest.approx(expected, rel=0.25)
    assert figures["snr_db"] == pytest.approx(10 * math.log10(0.125 / expected), abs=1.0)


def test_dynamic_range():
    assert dynamic_range_db(0.5e-8) == pytest.approx(80.0)
    with pytest.raises(ValueError):
        dynamic_range_db(0.0)


@pytest.mark.parametrize("record", [[], np.zeros(1000), np.zeros((2, N)), "codes" * 8192])
def test_bad_record_raises(record):
    with pytest.raises((ValueError, TypeError)):
        analyse(record, FS, 13)


def test_nan_raises():
    record = sine(13)
    record[100] = np.nan
    with pytest.raises(ValueError):
        analyse(record, FS, 13)


@pytest.mark.parametrize("cycles", [70, 3, 13.5, 0])
def test_tone_outside_band_raises(cycles):
    with pytest.raises(ValueError):
        analyse(sine(13), FS, cycles)
