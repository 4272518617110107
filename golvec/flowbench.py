"""Runs the decimator's OpenROAD flow and prints its slacks and DRC count.

    python3 -m golvec.flowbench [--no-run]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# One corner a session, so no generated latency mixes the two.
TIMING = """\
read_liberty {library}
read_verilog {results}/6_final.v
link_design decim
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
puts "setup_slack = [format %.4f [sta::worst_slack_cmd max]]"
puts "hold_slack = [format %.4f [sta::worst_slack_cmd min]]"
exit
"""


def slacks(results, work, corner):
    script = work / f"sta_{corner}.tcl"
    script.write_text(TIMING.format(library=LIBRARY / CORNERS[corner], results=results))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=work,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"sta_{corner}.log").write_text(done.stdout)
    found = {}
    for name in ("setup_slack", "hold_slack"):
        values = re.findall(rf"^{name} = (-?[0-9.]+)$", done.stdout, re.M)
        if done.returncode or len(values) != 1:
            raise RuntimeError(f"OpenSTA at the {corner} corner gave no {name}, "
                               f"see {work / f'sta_{corner}.log'}")
        found[name] = float(values[0])
    return found


def drc_violations(report):
    if not report.is_file():
        raise RuntimeError(f"{report} is missing")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.M))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="golvec.flowbench")
    parser.add_argument("--no-run", action="store_true", help="read the reports of the last run")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow = work / "orfs" if "SIGNOFF_DIR" in os.environ else work
    results = flow / "results/ihp-sg13g2/decim/base"
    report = flow / "reports/ihp-sg13g2/decim/base/5_route_drc.rpt"
    try:
        if not args.no_run:
            with open(work / "flow.log", "w") as log:
                done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log,
                                      stderr=subprocess.STDOUT,
                                      env={**os.environ, "FLOW_WORK": str(flow)})
            if done.returncode:
                raise RuntimeError(f"the flow exited with {done.returncode}, see {work / 'flow.log'}")
        corners = {corner: slacks(results, work, corner) for corner in CORNERS}
        violations = drc_violations(report)
    except (OSError, RuntimeError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack']:.4f}")
    print(f"setup_slack_ns = {min(c['setup_slack'] for c in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(c['hold_slack'] for c in corners.values()):.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
