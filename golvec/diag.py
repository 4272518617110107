"""Complete whole-loop runs outside signoff, and diagnostic runs with gate tunnelling off.

Run as `python3 -m golvec.diag [dc_n08 dc_0 dc_p08 step ramp overload beat
beat_noguard qring_1.5 qring_8 qring_14.5] [--corner tt] [--cshunt FARAD] [--kit]`;
without names it runs the first five. The decks are the sign-off decks, run by
ngspice directly with no time-out. By default they run on a copy of the kit's low-voltage MOS library
that differs only in swigate; with --kit they run on the kit as installed. With
--cshunt the deck also gets ngspice's cshunt option, a capacitor of that value
from every node to ground, which the sign-off decks do not have. Figures of
runs with gate tunnelling off or with cshunt are diagnostics of the circuit's
function and never stand for a row.
"""

from concurrent.futures import ThreadPoolExecutor
import os
import re
from pathlib import Path
import subprocess
import sys

from golvec.loop import Loop
from golvec.sim import ROOT, absolute_includes, diagnostic_models, header, run_deck

CORNERS = {"tt": ("tt", 27, 1.2), "ss_cold": ("ss", -10, 1.08), "ff_hot": ("ff", 70, 1.32)}
RUNS = {"dc_n08": ("dc", {"vin_fs": -0.8}), "dc_0": ("dc", {"vin_fs": 0.0}),
        "dc_p08": ("dc", {"vin_fs": 0.8}), "step": ("step", {}), "ramp": ("ramp", {}),
        "overload": ("overload", {}), "beat": ("dc", {"vin_fs": 0.0}),
        "beat_noguard": ("dc", {"vin_fs": 0.0}), "qring_1.5": ("qring", {"lead": 1.5}),
        "qring_8": ("qring", {"lead": 8.0}), "qring_14.5": ("qring", {"lead": 14.5})}
# Figures that the decks print themselves: the qring bench prints all of its own, or the time
# at which it stopped, and the whole-loop decks print power and PVG swing beside golvec.measure.
DECK_FIGURES = ("code_errors", "forced_clocks", "lead_stages", "f0_mhz", "stopped at",
                "power_uw", "pvg_swing_mv", "pvg_peak_mv")
BEAT_RUNS = ("beat", "beat_noguard")

# BEAT LOCK
# A beat lock holds fs/K_s across C_f, where the rings differ by one turn a clock and
# the quantizer sees no error. The beat runs put that voltage on C_f right after the
# release with a current pulse across it, which exists only in the run's copy of the
# input network, and run the dc deck at 0 FS for 128 clocks after the release.
# beat_noguard also ties the guard's forces inactive in the run's copy of the quantizer.
K_S_TT = 24.5e6        # ring bench at tt
BEAT_CLOCKS = 128
BEAT_WIDTH = 200e-9
DEFAULT = ("dc_n08", "dc_0", "dc_p08", "step", "ramp")


def settings(cshunt, kit=False):
    """What the runs change against the sign-off decks, for titles and reports."""
    models = "kit as installed" if kit else "gate tunnelling off"
    return models + ("" if cshunt is None else f", cshunt {cshunt:g} F")


def deck_for(bench, corner, models, params, cshunt=None):
    """The sign-off deck with absolute includes and the corner's header; models None is the kit."""
    process, temp, vdd = CORNERS[corner]
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include":
            line = f".include {ROOT / parts[1]}"
        body.append(line)
    head = header(process, models=models, temp=temp, vdd=vdd, params=params)
    if cshunt is not None:
        head += f".option cshunt={cshunt:g}\n"
    title = f"{lines[0]} ({settings(cshunt, models is None)}, no time-out)"
    return "\n".join([title, head.rstrip()] + body) + "\n"


def beat_netlist(run_folder, guard):
    """Copy of the channel netlist with the beat-lock current pulse across C_f."""
    spice = ROOT / "spice"
    loop = Loop()
    amps = loop.C_f * loop.fs / K_S_TT / BEAT_WIDTH
    pvg = (spice / "pvg.spice").read_text()
    pulse = (f"ibeat cfn cfp pulse(0 {amps:.4g} {{(hold + 1.5)*tclk + 20n}} 1n 1n {BEAT_WIDTH:g} 1) "
             "$ diagnostic only: puts fs/K_s on C_f\n.ends pvg")
    (run_folder / "pvg.spice").write_text(pvg.replace(".ends pvg", pulse))
    quant = (spice / "quant.spice").read_text()
    if not guard:
        quant, count = re.subn(r"^(xx[0-9]+ \S+ \S+ \S+ \S+) force_low force_high_n ",
                               r"\1 vss vdd ", quant, flags=re.MULTILINE)
        if count != 16:
            raise ValueError("quantizer output gates not found")
    (run_folder / "quant.spice").write_text(absolute_includes(quant, lambda name: spice))
    top = (spice / "golvec.spice").read_text()
    local = ("pvg.spice", "quant.spice")
    top = absolute_includes(top, lambda name: run_folder if name in local else spice)
    (run_folder / "golvec.spice").write_text(top)
    return run_folder / "golvec.spice"


def run_one(name, corner, models, folder, cshunt=None):
    bench, params = RUNS[name]
    run_folder = folder / corner / name
    deck = deck_for(bench, corner, models, params, cshunt)
    if name in BEAT_RUNS:
        run_folder.mkdir(parents=True, exist_ok=True)
        top = beat_netlist(run_folder, guard=name == "beat")
        for old, new in ((f".include {ROOT / 'spice' / 'golvec.spice'}", f".include {top}"),
                         (".tran 1n {(hold + 82)*tclk} 0 5n",
                          f".tran 1n {{(hold + {BEAT_CLOCKS})*tclk}} 0 5n")):
            if old not in deck:
                raise ValueError(f"dc deck has no line {old!r}")
            deck = deck.replace(old, new)
        bench = "beat"
    log = run_deck(deck, run_folder)
    printed = DECK_FIGURES
    if bench == "qring":
        figures = []
        printed += ("Total analysis time",)
    else:
        env = dict(os.environ, SIGNOFF_DIR=str(run_folder), SIGNOFF_VDD=str(CORNERS[corner][2]))
        env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
        post = subprocess.run([sys.executable, "-m", "golvec.measure", bench], cwd=ROOT,
                              env=env, capture_output=True, text=True)
        figures = post.stdout.strip().splitlines()
        if post.returncode != 0:
            figures.append(f"measure failed: {post.stderr.strip()}")
    figures += [line.strip() for line in log.splitlines() if line.startswith(printed)]
    return name, figures


def main(argv):
    corner, cshunt = "tt", None
    kit = "--kit" in argv
    argv = [arg for arg in argv if arg != "--kit"]
    if "--corner" in argv:
        corner = argv[argv.index("--corner") + 1]
        argv = [arg for arg in argv if arg not in ("--corner", corner)]
    if "--cshunt" in argv:
        value = argv[argv.index("--cshunt") + 1]
        cshunt = float(value)
        argv = [arg for arg in argv if arg not in ("--cshunt", value)]
    names = argv[1:] or list(DEFAULT)
    unknown = [name for name in names if name not in RUNS]
    if unknown:
        raise SystemExit(f"unknown runs {unknown}, known: {list(RUNS)}")
    folder = ROOT / "build" / ("full" if kit else "diag")
    if cshunt is not None:
        folder = folder.with_name(folder.name + "_cshunt")
    models = None if kit else diagnostic_models(folder / "models")
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        results = list(pool.map(lambda name: run_one(name, corner, models, folder, cshunt), names))
    use = "complete runs" if kit and cshunt is None else "diagnostic runs, not for any row"
    print(f"whole-loop runs at {corner}, {settings(cshunt, kit)}: {use}")
    for name, figures in results:
        for figure in figures:
            print(f"{name}: {figure}")


if __name__ == "__main__":
    main(sys.argv)
