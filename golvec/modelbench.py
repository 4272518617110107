"""SNDR, SFDR and dynamic range of the model at one corner and seed.

Run as `python3 -m golvec.modelbench` in a signoff command bench, or with
`--params FILE` on a stored parameter set while designing.
"""

import argparse
import json
import os
from pathlib import Path
import sys

from golvec import model
from golvec.spectrum import analyse, dynamic_range_db, tone_bin

CLOCKS = 65536
FULL_SCALE_V = 0.2      # differential, maps to D = 8 +- 5
TONE_DBFS = -1.0
SMALL_DBFS = -60.0


def to_fs(codes):
    return (codes - 8) / 5


def measure(params, folder, seed):
    folder = Path(folder)
    binary = model.build(folder / "model")
    fs = params["fs_hz"]
    cycles = tone_bin(CLOCKS, fs, 1e3)
    tone_hz = cycles * fs / CLOCKS
    figures = {}

    # full-scale tone
    amplitude = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
    result = model.run(binary, params, folder, CLOCKS,
                       {"kind": "tone", "amplitude_v": amplitude, "tone_hz": tone_hz},
                       seed=seed)
    large = analyse(to_fs(result["codes"]), fs, cycles)
    figures["sndr_db"] = large["sndr_db"]
    figures["sfdr_db"] = large["sfdr_db"]
    figures["forced_clocks"] = int(result["forced"][16:].sum())

    # small tone for the noise floor
    amplitude = FULL_SCALE_V * 10 ** (SMALL_DBFS / 20)
    result = model.run(binary, params, folder, CLOCKS,
                       {"kind": "tone", "amplitude_v": amplitude, "tone_hz": tone_hz},
                       seed=seed + 1000)
    small = analyse(to_fs(result["codes"]), fs, cycles)
    figures["dr_db"] = dynamic_range_db(small["noise"])
    figures["noise_uvrms"] = small["noise"] ** 0.5 * FULL_SCALE_V * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="parameter set (JSON) in place of the characterization")
    parser.add_argument("--folder", help="work folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no SIGNOFF_DIR and no --folder", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    try:
        if args.params:
            params = json.loads(Path(args.params).read_text())
        else:
            from golvec.characterize import characterize
            params = characterize(folder)
        print(f"corner {params.get('corner', os.environ.get('SIGNOFF_CORNER', '?'))}, seed {seed}")
        figures = measure(params, folder, seed)
    except Exception as error:   # any failure must fail the bench
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
