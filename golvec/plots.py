"""Datasheet plots, each drawn from the files that one run left in its folder.

    python3 -m golvec.plots step TRACE OUT.png       PVG during the full-scale step (step deck)
    python3 -m golvec.plots noise PARAMS OUT.png     input-referred noise density (params.json)
    python3 -m golvec.plots spectrum CODES OUT.png   output spectrum of the model (codes file)
"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from golvec.measure import TS, read_trace

SIZE = (6.0, 3.2)


def step(trace_path, out):
    trace = read_trace(trace_path)
    t = trace["time"]
    vin = trace["v(vinp)"] - trace["v(vinn)"]
    pvg = trace["v(xdut.pvgp)"] - trace["v(xdut.pvgn)"]

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(t * 1e6, pvg * 1e3, lw=0.6, label="pvgp - pvgn")
    axis.plot(t * 1e6, vin * 1e3 / 10, lw=0.8, label="input / 10")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential voltage (mV)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def noise(params_path, out):
    with open(params_path) as handle:
        params = json.load(handle)
    f = np.asarray(params["noise_f_hz"], dtype=float)
    density = np.sqrt(np.asarray(params["noise_v2_hz"], dtype=float))
    if len(f) == 0 or len(f) != len(density):
        raise ValueError(f"{params_path}: no noise table")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(f, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"{params['corner']}, {params['noise_vrms'] * 1e6:.1f} uVrms in 1 Hz to 5 kHz",
                   fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def spectrum(codes_path, out):
    codes = np.loadtxt(codes_path, dtype=float)
    if codes.ndim != 1 or len(codes) < 1024:
        raise ValueError(f"{codes_path}: too short for a spectrum")
    y = (codes - 8) / 5
    window = np.blackman(len(y))
    power = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    power /= power.max()
    f = np.fft.rfftfreq(len(y), TS)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(f[1:], 10 * np.log10(power[1:] + 1e-30), lw=0.5)
    axis.axvline(5e3, color="gray", lw=0.8, ls="--")
    axis.set_xlim(f[1], f[-1])
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power relative to the tone (dB)")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


PLOTS = {"step": step, "noise": noise, "spectrum": spectrum}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        raise SystemExit(__doc__)
    PLOTS[argv[0]](argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv[1:])
