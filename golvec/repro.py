"""Twelve runs of the SAFF divergence reproducer.

Run as `python3 -m golvec.repro [--diagnostic] [FOLDER]`. Each run reports
whether ngspice reached the stop time or stopped with a time step too small.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import os
from pathlib import Path
import re
import sys

from golvec.sim import ROOT, diagnostic_models, header, run_deck

DECK = ROOT / "benches" / "saff_divergence.sp"
DELAYS = (0.0, 0.31, 0.67)   # clock phase shift in clock periods
TSTOP = 40e-6
TCLK = 390.625e-9


@dataclass(frozen=True)
class Case:
    count: int
    inverted: bool
    delay: float
    tstop: float = TSTOP

    @property
    def name(self):
        return f"{self.count}saff_{'inv' if self.inverted else 'pos'}_phase{self.delay:.2f}"


@dataclass(frozen=True)
class Outcome:
    case: Case
    last_time: float
    stopped: bool

    @property
    def completed(self):
        return not self.stopped and self.last_time >= self.case.tstop * (1 - 1e-6)


def cases():
    return [Case(count, inverted, delay) for count in (1, 8) for inverted in (False, True)
            for delay in DELAYS]


def deck_for(case, models=None):
    body = DECK.read_text().splitlines()
    low, high = (1.2, 0.79) if case.inverted else (0.79, 1.2)
    values = {"count": case.count, "vlow": low, "vhigh": high, "tstop": f"{case.tstop:.6g}",
              "tdelay": f"{case.delay * TCLK:.6g}"}
    lines = [body[0], header("tt", models=models).rstrip()]
    for line in body[1:]:
        match = re.match(r"\.param (\w+) = ", line)
        if match and match.group(1) in values:
            line = f".param {match.group(1)} = {values[match.group(1)]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse(case, log):
    found = re.findall(r"last_time = ([0-9.eE+-]+)", log)
    if not found:
        raise ValueError(f"{case.name}: no last_time in the log")
    stopped = "Timestep too small" in log or "timestep too small" in log
    return Outcome(case, float(found[-1]), stopped)


def run_all(folder, diagnostic=False, jobs=None):
    folder = Path(folder)
    models = diagnostic_models(folder / "models") if diagnostic else None

    def one(case):
        return parse(case, run_deck(deck_for(case, models), folder / case.name, timeout=600))

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        return list(pool.map(one, cases()))


def main(argv):
    diagnostic = "--diagnostic" in argv
    rest = [arg for arg in argv[1:] if arg != "--diagnostic"]
    folder = Path(rest[0]) if rest else ROOT / "build" / ("repro_diag" if diagnostic else "repro")
    outcomes = run_all(folder, diagnostic)
    for outcome in outcomes:
        state = "completed" if outcome.completed else "stopped"
        print(f"{outcome.case.name:22s} {state:9s} at {outcome.last_time * 1e6:8.3f} us")
    done = sum(outcome.completed for outcome in outcomes)
    library = "gate tunnelling off (diagnostic)" if diagnostic else "kit as installed"
    print(f"{done} of {len(outcomes)} runs completed, {library}")


if __name__ == "__main__":
    main(sys.argv)
