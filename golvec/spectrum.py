"""Windowed FFT figures of a modulator code record."""

import math

import numpy as np

# 7-term Blackman-Harris, sidelobes near -180 dB
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE = len(WINDOW_TERMS)    # bins either side of a coherent tone that hold its power
LOBE_GAIN = 1 + 0.5 * sum(a * a for a in WINDOW_TERMS[1:]) / WINDOW_TERMS[0] ** 2


def window(n):
    x = 2 * math.pi * np.arange(n) / n
    return sum((-1) ** k * a * np.cos(k * x) for k, a in enumerate(WINDOW_TERMS))


def tone_bin(n, fs, near_hz):
    """Prime number of cycles in n samples closest to near_hz."""
    target = near_hz * n / fs
    best = None
    for cycles in range(2, int(2 * target) + 3):
        if all(cycles % d for d in range(2, int(math.isqrt(cycles)) + 1)):
            if best is None or abs(cycles - target) < abs(best - target):
                best = cycles
    return best


def power_spectrum(record):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2/2."""
    if isinstance(record, (str, bytes)):
        raise TypeError("record must be numbers")
    x = np.asarray(record, dtype=float)
    if x.ndim != 1 or len(x) < 1024 or len(x) & (len(x) - 1):
        raise ValueError("record must be one row of 2^N samples, N >= 10")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or infinity")
    w = window(len(x))
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    return 2 * spectrum / (len(x) * np.sum(w ** 2))


def analyse(record, fs, tone_cycles, band_hz=5e3):
    """SNDR, SFDR, in-band noise and distortion of a record with a coherent tone.

    tone_cycles is the tone's bin. Returns powers in the record's units squared.
    Bins left out (dc, tone and harmonic lobes) count at the mean of the noise bins.
    """
    power = power_spectrum(record)
    n = len(record)
    band = int(band_hz * n / fs)
    if band < 2 * LOBE + 2 or band >= len(power):
        raise ValueError("band too narrow for the record or beyond fs/2")
    if int(tone_cycles) != tone_cycles or not LOBE < tone_cycles <= band - LOBE:
        raise ValueError("tone must sit on a whole bin inside the band")
    tone_cycles = int(tone_cycles)

    def lobe(center):
        return slice(max(center - LOBE, 0), center + LOBE + 1)

    in_band = np.zeros(len(power), bool)
    in_band[:band + 1] = True
    noise_only = in_band.copy()
    noise_only[:LOBE + 1] = False
    tone = power[lobe(tone_cycles)].sum()
    noise_only[lobe(tone_cycles)] = False
    nd_bins = noise_only.copy()
    harmonics = []
    for order in range(2, band // tone_cycles + 1):
        center = order * tone_cycles
        harmonics.append(power[lobe(center)].sum())
        noise_only[lobe(center)] = False
    left_out = [k for k in range(1, LOBE + 1) if abs(k - tone_cycles) > LOBE]
    noise_mean = power[noise_only].mean()
    noise = noise_mean * sum(abs(k - tone_cycles) > LOBE for k in range(1, band + 1))
    distortion = sum(harmonics)
    nd = power[nd_bins].sum() + noise_mean * len(left_out)

    # a spur off the harmonics is taken as coherent, so its centre bin stands for its lobe
    spur = max(harmonics, default=0.0)
    others = np.flatnonzero(noise_only)
    if len(others):
        spur = max(spur, power[others].max() * LOBE_GAIN)
    return {
        "tone": tone,
        "noise": noise,
        "distortion": distortion,
        "sndr_db": 10 * math.log10(tone / nd),
        "sfdr_db": 10 * math.log10(tone / spur),
        "snr_db": 10 * math.log10(tone / noise),
    }


def dynamic_range_db(noise, full_scale_power=0.5):
    if not noise > 0:
        raise ValueError("noise must be positive")
    return 10 * math.log10(full_scale_power / noise)
