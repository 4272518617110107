"""Bit-exact reference of the sinc3 decimator and its testbench runs.

    python3 -m golvec.decim bench     both logic benches, prints failures and unknown_outputs
"""

import argparse
import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RATIO = 64
WIDTH = 23
MASK = (1 << WIDTH) - 1
WORD = re.compile(r"[0-9a-fA-F]{4}")


# REFERENCE
def check_words(words):
    words = [int(w) for w in words]
    for index, word in enumerate(words):
        if not 0 <= word <= 0xFFFF:
            raise ValueError(f"word {index} is {word:#x}, outside 16 bits")
    return words


def popcount(word):
    return bin(word).count("1")


def reference(words):
    """(valid, out) after every clock edge, from the reset state, as the RTL registers them."""
    integ1 = integ2 = integ3 = 0
    delay1 = delay2 = delay3 = 0
    phase = out = 0
    result = []
    for word in check_words(words):
        comb1 = (integ3 - delay1) & MASK
        comb2 = (comb1 - delay2) & MASK
        comb3 = (comb2 - delay3) & MASK
        strobe = phase == RATIO - 1
        if strobe:
            delay1, delay2, delay3, out = integ3, comb1, comb2, comb3
        integ1, integ2, integ3 = ((integ1 + popcount(word)) & MASK,
                                  (integ2 + integ1) & MASK,
                                  (integ3 + integ2) & MASK)
        phase = (phase + 1) % RATIO
        result.append((int(strobe), out))
    return result


def outputs(words):
    return [out for valid, out in reference(words) if valid]


# STREAM FILES
def write_stream(path, words):
    Path(path).write_text("".join(f"{w:04x}\n" for w in check_words(words)))


def read_stream(path):
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not WORD.fullmatch(text):
            raise ValueError(f"{path}:{number}: expected four hex digits, got {text!r}")
        words.append(int(text, 16))
    return words


def write_expected(path, words):
    Path(path).write_text("".join(f"{valid << WIDTH | out:06x}\n"
                                  for valid, out in reference(words)))


# CODE STREAM
def run_word(code, theta_n):
    """Thermometer word of the quantizer: code ones in a row from ring N's sampled stage."""
    start = int(np.ceil(16 * ((2 * theta_n) % 1.0))) % 16
    ring = [(start + k) % 16 for k in range(code)]
    return sum(1 << k for k in ring)


@contextlib.contextmanager
def _edge_phases(module, record):
    # The sampled loop keeps its ring phases to itself, so its XOR count is wrapped to note
    # ring N's phase at every clock edge.
    count = module.xor_count

    def noting(theta_p, theta_n):
        record.append(theta_n)
        return count(theta_p, theta_n)

    module.xor_count = noting
    try:
        yield
    finally:
        module.xor_count = count


def loop_stream(clocks):
    """Words from the sampled loop: a 625 Hz tone at 0.8 FS, an overload and a full-scale step."""
    from golvec import loop

    settings = loop.Loop()
    fs = settings.full_scale
    tone = 0.8 * fs * np.sin(2 * np.pi * 625 / settings.fs * np.arange(clocks // 2))
    rest = clocks - len(tone)
    overload = np.r_[np.full(64, 1.5 * fs), np.full(64, -1.5 * fs)]
    step = np.r_[np.full((rest - 128) // 2, -fs), np.full(rest - 128 - (rest - 128) // 2, fs)]
    vin = np.r_[tone, overload, step]

    phases = []
    with _edge_phases(loop, phases):
        codes = loop.run(settings, np.r_[vin, 0.0])
    return [run_word(int(code), theta_n) for code, theta_n in zip(codes[1:], phases)]


def code_stream(clocks=8192):
    """The thermometer words that drive the decimator benches."""
    return loop_stream(clocks)


# BENCHES
def _run(command, cwd, log):
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(map(str, command)) + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        handle.write(done.stdout)
    if done.returncode:
        sys.stdout.write(done.stdout[-4000:])
        raise RuntimeError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def _figures(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise RuntimeError(f"no single '{name}' line in the bench output")
        found[name] = int(values[0])
    return found


def bench(work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "decim.log"
    log.write_text("")
    rtl = ROOT / "rtl" / "decim.sv"

    words = code_stream()
    write_stream(work / "stream.hex", words)
    write_expected(work / "expected.hex", words)
    files = [f"+stream={work / 'stream.hex'}", f"+expected={work / 'expected.hex'}",
             f"+clocks={len(words)}"]

    _run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wall", "-Wno-fatal", "--build-jobs", "2",
          "--Mdir", str(work / "verilator"), "--top-module", "decim_tb", "-o", "decim_tb",
          str(rtl), str(ROOT / "benches" / "decim_tb.sv")], work, log)
    main = _figures(_run([str(work / "verilator" / "decim_tb"), *files], work, log),
                    ["failures"])

    # The reset bench stops the stream with a reset, then plays it again from its start.
    _run(["iverilog", "-g2012", "-o", str(work / "decim_reset.vvp"), "-s", "decim_reset_tb",
          str(rtl), str(ROOT / "benches" / "decim_reset_tb.sv")], work, log)
    reset = _figures(_run(["vvp", "-n", str(work / "decim_reset.vvp"), *files,
                           f"+reset_after={len(words) // 3}"], work, log),
                     ["failures", "unknown_outputs"])

    print(f"clocks = {len(words)}")
    print(f"words_out = {len(outputs(words))}")
    print(f"failures = {main['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="golvec.decim")
    parser.add_argument("job", choices=["bench"])
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decim"))
    args = parser.parse_args(argv)
    try:
        bench(args.work)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"decim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
