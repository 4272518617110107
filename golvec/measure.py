"""Figures of the whole-loop benches, read from the traces that the decks write.

Run as `python3 -m golvec.measure dc|step|ramp|overload|beat` after a deck: it reads
trace.txt and run.log in $SIGNOFF_DIR and prints name = number lines.
"""

import math
import os
import re
import sys

import numpy as np

TS = 1 / 2.56e6
SETTLE = 16
WINDOW = 64


def read_trace(path):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path}: empty trace")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    return {name: data[:, i] for i, name in enumerate(names)}


def crossing_times(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    frac = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + frac * (t[index + 1] - t[index])


def period_codes(trace, vdd):
    """Code D applied in each clock period from the reset release on.

    Period 0 starts at the rising clock edge that releases rst and still
    carries the held code. Each code is read half a period after its edge.
    """
    t = trace["time"]
    edges = crossing_times(t, trace["v(clk)"], vdd / 2, rising=True)
    released = crossing_times(t, trace["v(xdut.rst)"], vdd / 2, rising=False)
    if len(released) == 0:
        raise ValueError("reset is never released")
    start = edges[edges <= released[0]]
    if len(start) == 0:
        raise ValueError("no clock edge before the release")
    edges = edges[edges >= start[-1]]
    middle = edges + TS / 2
    middle = middle[middle < t[-1]]
    codes = np.rint(np.interp(middle, t, trace["code"])).astype(int)
    return codes, middle


def to_fs(codes):
    return (np.asarray(codes, dtype=float) - 8) / 5


def dc_error(codes, vin_fs):
    """Mean code error over 64 clocks after 16 settling clocks, in FS."""
    if len(codes) < SETTLE + WINDOW:
        raise ValueError(f"only {len(codes)} clocks, need {SETTLE + WINDOW}")
    return abs(to_fs(codes[SETTLE:SETTLE + WINDOW]).mean() - vin_fs)


def ramp_inl(codes, inputs, window=32):
    """Largest deviation of sliding window means from their best line."""
    if len(codes) != len(inputs) or len(codes) < 2 * window:
        raise ValueError("ramp record too short or misaligned")
    kernel = np.ones(window) / window
    code_means = np.convolve(to_fs(codes), kernel, mode="valid")
    input_means = np.convolve(inputs, kernel, mode="valid")
    slope, offset = np.polyfit(input_means, code_means, 1)
    return float(np.max(np.abs(code_means - (slope * input_means + offset))))


def recovery_clocks(codes, level, band=0.05, window=16):
    """Clocks until the running mean of the code stays within band of level."""
    means = np.convolve(to_fs(codes), np.ones(window) / window, mode="valid")
    bad = np.flatnonzero(np.abs(means - level) >= band)
    if len(bad) and bad[-1] == len(means) - 1:
        raise ValueError("the code never settles at the level")
    return 0 if len(bad) == 0 else int(bad[-1]) + 1


def period_inputs(trace, middle, full_scale=0.2):
    """Differential input in FS at the middle of each period."""
    t = trace["time"]
    return np.interp(middle, t, trace["v(vinp)"] - trace["v(vinn)"]) / full_scale


def log_figure(log_path, pattern, what):
    with open(log_path) as handle:
        found = re.findall(pattern + r" = ([0-9.eE+-]+)", handle.read())
    if not found:
        raise ValueError(f"{log_path}: no {what}")
    return float(found[-1])


def sim_seconds(log_path):
    return log_figure(log_path, r"Total elapsed time \(seconds\)", "elapsed time")


def cpu_seconds(log_path):
    """CPU time of the transient analysis, as ngspice's rusage reports it."""
    return log_figure(log_path, r"Transient analysis time", "transient CPU time")


def newton_per_point(log_path):
    return (log_figure(log_path, r"Transient iterations", "transient iterations")
            / log_figure(log_path, r"Transient timepoints", "transient time points"))


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise ValueError(f"{name} is not set")
    return float(value)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dc", "step", "ramp", "overload", "beat"):
        raise SystemExit("usage: python3 -m golvec.measure dc|step|ramp|overload|beat")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    trace = read_trace(os.path.join(folder, "trace.txt"))
    vdd = env_float("SIGNOFF_VDD")
    codes, middle = period_codes(trace, vdd)
    kind = argv[1]

    if kind == "dc":
        vin_fs = env_float("SIGNOFF_VIN_FS")
        error = dc_error(codes, vin_fs)
        print(f"code_mean_fs = {to_fs(codes[SETTLE:SETTLE + WINDOW]).mean():.5f}")
        print(f"code_error_fs = {error:.5f}")
    elif kind == "ramp":
        lead, ramp = SETTLE, 128
        used = codes[:lead + ramp]
        if len(used) < lead + ramp:
            raise ValueError(f"only {len(codes)} clocks in the ramp")
        inputs = period_inputs(trace, middle[:lead + ramp])
        print(f"inl_fs = {ramp_inl(used[lead:], inputs[lead:]):.5f}")
    elif kind == "overload":
        start, end = 8, 40
        if len(codes) < end + 32:
            raise ValueError(f"only {len(codes)} clocks in the overload run")
        print(f"overload_code_mean_fs = {to_fs(codes[start + 8:end]).mean():.4f}")
        print(f"recovery_clocks = {recovery_clocks(codes[end:], 0.5)}")
    elif kind == "beat":
        # the diagnostic beat-lock runs: from fs/K_s on C_f at 0 FS
        if len(codes) < 128:
            raise ValueError(f"only {len(codes)} clocks in the beat-lock run")
        print(f"beat_last32_mean_fs = {to_fs(codes[96:128]).mean():.4f}")
        print(f"beat_recovery_clocks = {recovery_clocks(codes[:128], 0.0)}")
    print(f"clocks = {len(codes)}")
    log = os.path.join(folder, "run.log")
    print(f"sim_seconds = {sim_seconds(log):.1f}")
    print(f"cpu_seconds = {cpu_seconds(log):.1f}")
    print(f"newton_per_point = {newton_per_point(log):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
