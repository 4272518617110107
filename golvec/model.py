"""Build and run the Verilator real-number model of the channel."""

import os
from pathlib import Path
import subprocess

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "golvec.sv"
BAND_HZ = 5e3
SUBSTEPS = 64
RELEASE_STATE = {"v_cf": 0.0, "theta_p": 0.25 - 1e-9, "theta_n": -1e-9}


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["verilator", "--binary", "--no-timing", "-j", "2", "-O3", "-Wall",
                    "--top-module", "golvec", "-Mdir", str(folder / "obj"), str(SOURCE),
                    "-o", "golvec"], check=True, capture_output=True, text=True)
    binary = folder / "obj" / "golvec"
    if not binary.exists():
        raise RuntimeError("verilator made no binary")
    return binary


def white_density(params):
    """Flat density with the in-band power of the noise table (1 Hz to 5 kHz)."""
    if "noise_vrms" in params:
        return params["noise_vrms"] ** 2 / (BAND_HZ - 1.0)
    return 0.0


def check(params):
    for key in ("fs_hz", "r_in_ohm", "r_zf_ohm", "c_f_farad", "vcm_v"):
        value = float(params[key])
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{key} must be positive, not {value}")
    for table in ("vf_p", "vf_n"):
        v = np.asarray(params[table]["v"], float)
        f = np.asarray(params[table]["f_hz"], float)
        if len(v) < 2 or len(v) != len(f) or not np.all(np.diff(v) > 0) \
                or not np.all(np.isfinite(f)):
            raise ValueError(f"{table} must hold rising voltages with one frequency each")
    for key in ("i_source_a", "i_sink_a", "q_on_c", "q_off_c"):
        values = np.asarray(params[key], float)
        if values.shape != (16,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{key} must hold 16 numbers")


def parameter_lines(params, clocks, stimulus, guard, seed, start):
    lines = []

    def put(name, value, index=0):
        lines.append(f"{name} {index} {float(value):.17g}")

    for key in ("fs_hz", "r_in_ohm", "r_zf_ohm", "c_f_farad", "vcm_v"):
        put(key, params[key])
    put("eld_s", params.get("eld_s", 0.0))
    for side, table in (("p", params["vf_p"]), ("n", params["vf_n"])):
        for index, (v, f) in enumerate(zip(table["v"], table["f_hz"])):
            put(f"vf_{side}_v", v, index)
            put(f"vf_{side}_f", f, index)
    for key in ("i_source_a", "i_sink_a", "q_on_c", "q_off_c"):
        for index, value in enumerate(params[key]):
            put(key, value, index)
    put("noise_density", white_density(params))
    put("substeps", SUBSTEPS)
    put("clocks", clocks)
    put("guard", 1 if guard else 0)
    put("seed", seed)

    kind = stimulus.get("kind")
    if kind == "dc":
        put("level_v", stimulus["level_v"])
    elif kind == "tone":
        put("amplitude_v", stimulus["amplitude_v"])
        put("tone_hz", stimulus["tone_hz"])
        put("level_v", stimulus.get("level_v", 0.0))
    elif kind == "step":
        put("level_v", stimulus["from_v"])
        put("step_v", stimulus["to_v"] - stimulus["from_v"])
        put("step_s", stimulus["clock"] / params["fs_hz"])
    else:
        raise ValueError(f"unknown stimulus {stimulus!r}")

    state = dict(RELEASE_STATE, **(start or {}))
    put("start_v_cf", state["v_cf"])
    put("start_theta_p", state["theta_p"])
    put("start_theta_n", state["theta_n"])
    return "\n".join(lines) + "\n"


def run(binary, params, folder, clocks, stimulus, guard=True, seed=1, start=None):
    """Run the model from the reset release over clocks clocks.

    stimulus is {"kind": "dc", "level_v"}, {"kind": "tone", "amplitude_v", "tone_hz"}
    or {"kind": "step", "from_v", "to_v", "clock"}, all differential. start may give
    v_cf (differential voltage on C_f) and the ring phases theta_p, theta_n in turns.
    """
    check(params)
    if int(clocks) != clocks or clocks < 1:
        raise ValueError("clocks must be a positive count")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"run_{os.getpid()}_{seed}_{len(list(folder.glob('run_*.txt')))}"
    parameter_path = folder / f"{name}.txt"
    output_path = folder / f"{name}.out"
    parameter_path.write_text(parameter_lines(params, int(clocks), stimulus, guard, seed, start))
    subprocess.run([str(binary), f"+params={parameter_path}", f"+out={output_path}"],
                   check=True, capture_output=True, text=True)
    rows = output_path.read_text().split()
    if len(rows) != 4 * clocks:
        raise RuntimeError(f"model wrote {len(rows) // 4} of {clocks} clocks")
    rows = np.array(rows).reshape(-1, 4)
    return {
        "codes": rows[:, 0].astype(int),
        "words": np.array([int(word, 16) for word in rows[:, 1]]),
        "forced": rows[:, 2].astype(int),
        "peaks": rows[:, 3].astype(float),
    }


def ideal(R_in=300e3, R_zf=24e3, C_f=120e-12, K_s=25e6, f0=3.0e6, f_offset=0.0,
          vref=0.32, fs=2.56e6):
    """Parameters of golvec.loop.Loop with the same defaults, linear rings and no errors."""
    vcm = 0.6
    volts = vcm + np.linspace(-0.04, 0.04, 9)
    unit = vref / (2 * R_in) / 16
    return {
        "corner": "ideal", "fs_hz": fs, "r_in_ohm": R_in, "r_zf_ohm": R_zf,
        "c_f_farad": C_f, "vcm_v": vcm,
        "vf_p": {"v": list(volts), "f_hz": list(f0 + f_offset / 2 + K_s * (volts - vcm))},
        "vf_n": {"v": list(volts), "f_hz": list(f0 - f_offset / 2 + K_s * (volts - vcm))},
        "ring_offset_hz": f_offset,
        "i_source_a": [unit] * 16, "i_sink_a": [unit] * 16,
        "q_on_c": [0.0] * 16, "q_off_c": [0.0] * 16, "eld_s": 0.0,
    }
