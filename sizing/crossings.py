"""Each block's shortest bench at the crossings of the specification's ranges, run once outside CI.

The core is Magic's netlist of the drawn core as extracted. The reference runs its start-up deck, and the channel (cells, followers, replica, DAC, calibration network,
comparator and logic) runs the channel and loop benches, which calibrate with the logic in the loop."""
import argparse
import datetime
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from quedal import bench, spice
from sizing.calsweep import prepare

# name: (corner, inductor scale)
CROSSINGS = {
    "fs": ("fs", 1.0),
    "sf": ("sf", 1.0),
    "slow_bcs": ("slow_bcs", 1.0),
    "fast_hot": ("fast_hot", 1.0),
    "tt_l090": ("tt", 0.9),
    "tt_l110": ("tt", 1.1),
    "slow_cold_l090": ("slow_cold", 0.9),
    "slow_cold_l110": ("slow_cold", 1.1),
}
BENCHES = ["channel", "loop"]
EXTRACTED = bench.ROOT / "build/extracted/core.spice"
SHOWN = {
    "startup": ["iref_ua", "vb_v", "vbr_v"],
    "channel": ["code_cal", "code_best", "code_err_lsb", "gd_1g_ps", "gd_dev_pct", "ripple_db", "cal_cycles", "cal_done", "power_mw",
                "servo_settle_us"],
    "loop": ["pm_deg", "pm_servo_deg", "pm_servor_deg"],
}


def scaled_inductor(folder, scale):
    # the bench instances take the inductor's default value, so the copy's default is scaled
    cells = folder / "cells.spice"
    text, count = re.subn(r"(\.subckt inductor a b lval=)([0-9.]+)n", lambda m: f"{m[1]}{float(m[2]) * scale:.6g}n", cells.read_text())
    if count != 1:
        raise RuntimeError("the inductor's default value was not found in the cell netlist")
    cells.write_text(text)


def startup(run):
    deck = (bench.ROOT / "benches/startup.sp").read_text().split("\n", 1)
    text = "\n".join([deck[0], f'.include "{run.header}"', f'.include "{run.netlist}"', deck[1]])
    return dict(bench.FIGURE.findall(spice.run(text, run.folder, "startup")))


def command(run, name):
    environment = dict(os.environ, PYTHONPATH=str(bench.ROOT), SIGNOFF_CORNER=run.corner, SIGNOFF_VDD=str(run.vdd),
                       SIGNOFF_TEMP=str(run.temp), SIGNOFF_DIR=str(run.folder), SIGNOFF_HEADER=str(run.header),
                       SIGNOFF_NETLIST=str(run.netlist))
    done = subprocess.run(["python3", str(bench.ROOT / f"benches/{name}.py")], cwd=bench.ROOT, env=environment,
                          capture_output=True, text=True, timeout=40 * 60)
    (run.folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return {"failed": (done.stderr.strip().splitlines() or ["exit " + str(done.returncode)])[-1]}
    return dict(bench.FIGURE.findall(done.stdout))


def crossing(name, root):
    corner, scale = CROSSINGS[name]
    results = {}
    for bench_name in ["startup"] + BENCHES:
        run = prepare(corner, (root / name / bench_name).resolve(), EXTRACTED)
        if scale != 1.0:
            scaled_inductor(run.folder, scale)
        try:
            results[bench_name] = startup(run) if bench_name == "startup" else command(run, bench_name)
        except RuntimeError as error:
            results[bench_name] = {"failed": str(error)}
    return name, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not EXTRACTED.is_file():
        parser.error(f"{EXTRACTED} does not exist; run make extract")
    names = args.crossing or list(CROSSINGS)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda name: crossing(name, Path(args.out)), names))

    columns = [(bench_name, figure) for bench_name, figures in SHOWN.items() for figure in figures]
    print(f"crossings run on {datetime.date.today().isoformat()} (extracted core, the rest schematic)")
    print("| crossing | corner | L | " + " | ".join(figure for _, figure in columns) + " |")
    print("|---" * (len(columns) + 3) + "|")
    for name in names:
        corner, scale = CROSSINGS[name]
        cells = []
        for bench_name, figure in columns:
            found = results[name][bench_name]
            cells.append("failed" if "failed" in found else f"{float(found[figure]):.4g}" if figure in found else "missing")
        print(f"| {name} | {corner} | {scale:g} L | " + " | ".join(cells) + " |")
    for name in names:
        for bench_name, found in results[name].items():
            if "failed" in found:
                print(f"{name} {bench_name} failed: {found['failed']}")


if __name__ == "__main__":
    main()
