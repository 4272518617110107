"""Direct ngspice runs outside signoff: the divergence reproducer and the diagnostic runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MOS_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
             "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib",
             "sg13g2_moslv_stat.lib")
SWIGATE = re.compile(r"(swigate\s*=\s*)1\.0")


def kit_ngspice():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerMOSlv.lib").is_file():
        raise FileNotFoundError(f"no IHP SG13G2 ngspice models under {root}")
    return root


def kit_models():
    return kit_ngspice() / "models"


def absolute_includes(text, folder_of):
    """Make every .include line absolute: folder_of(name) gives the folder of each file."""
    return re.sub(r"^(\s*\.include\s+)(\S+)",
                  lambda m: m.group(1) + str(Path(folder_of(m.group(2))) / m.group(2)),
                  text, flags=re.MULTILINE | re.IGNORECASE)


def diagnostic_models(folder):
    """Copy of the kit's low-voltage MOS library with gate tunnelling switched off.

    Only swigate changes. The .include lines are made absolute, because ngspice
    otherwise finds the kit's own files first.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = kit_models()
    for name in MOS_FILES:
        text = (source / name).read_text()
        if name == "sg13g2_moslv_parm.lib":
            text, count = SWIGATE.subn(r"\g<1>0.0", text)
            if count == 0:
                raise ValueError("swigate not found in the kit's MOS parameters")
        text = absolute_includes(text, lambda name: folder)
        (folder / name).write_text(text)
    return folder


def header(corner="tt", models=None, options="method=gear", temp=27, vdd=1.2, params=None):
    """Model and corner lines in the order signoff writes them."""
    kit = kit_models()
    mos = Path(models) if models else kit
    res, cap = {"tt": ("res_typ", "cap_typ"), "ss": ("res_wcs", "cap_wcs"),
                "ff": ("res_bcs", "cap_bcs")}[corner]
    lines = [f".lib {mos / 'cornerMOSlv.lib'} mos_{corner}",
             f".lib {kit / 'cornerRES.lib'} {res}",
             f".lib {kit / 'cornerCAP.lib'} {cap}",
             f".option {options}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = kit_ngspice() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck_text, folder, timeout=None):
    """Run one deck in its own folder; returns the log text."""
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return log
