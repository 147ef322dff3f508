"""Running ngspice on the kit outside signoff: models, start-up file and the plain runs of the sizing scripts."""
import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", temp=27, vdd=1.2),
    "slow": dict(mos="ss", res="wcs", cap="wcs", temp=85, vdd=1.08),
    "slow_cold": dict(mos="ss", res="wcs", cap="wcs", temp=-40, vdd=1.08),
    "fast": dict(mos="ff", res="bcs", cap="bcs", temp=-40, vdd=1.32),
    "fs": dict(mos="fs", res="typ", cap="typ", temp=27, vdd=1.2),
    "sf": dict(mos="sf", res="typ", cap="typ", temp=27, vdd=1.2),
    "slow_bcs": dict(mos="ss", res="bcs", cap="bcs", temp=85, vdd=1.08),
    "fast_hot": dict(mos="ff", res="bcs", cap="bcs", temp=85, vdd=1.08),
    "tt_1v08_cold": dict(mos="tt", res="typ", cap="typ", temp=-40, vdd=1.08),
    "tt_1v08_hot": dict(mos="tt", res="typ", cap="typ", temp=85, vdd=1.08),
    "tt_1v32_cold": dict(mos="tt", res="typ", cap="typ", temp=-40, vdd=1.32),
    "tt_1v32_hot": dict(mos="tt", res="typ", cap="typ", temp=85, vdd=1.32),
    "slow_cold_1v32": dict(mos="ss", res="wcs", cap="wcs", temp=-40, vdd=1.32),
    "slow_1v32": dict(mos="ss", res="wcs", cap="wcs", temp=85, vdd=1.32),
    "fast_1v08": dict(mos="ff", res="bcs", cap="bcs", temp=-40, vdd=1.08),
    "fast_hot_1v32": dict(mos="ff", res="bcs", cap="bcs", temp=85, vdd=1.32),
}


def header(corner, seed=None):
    """Models of the corner; with a seed, their mismatch libraries and that seed."""
    c = CORNERS[corner]
    mismatch = "" if seed is None else "_mismatch"
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}{mismatch}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{mismatch}",
        *([] if seed is None else [f".option seed={seed}"]),
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=10):
    """Run a deck in folder and return its log. A failed run raises, so no figure is taken from it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted).*$", log)
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder / name}.sp: {bad[0] if bad else done.returncode}")
    return log
