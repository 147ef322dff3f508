"""Divider ratio k of the calibration: the replica gain at the code of least ripple, from sweeps at each corner."""
import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from quedal import bench, measure, spice

LEAVES = ["inductor", "apcell", "follower", "frontend", "replica", "trimdac", "reference", "calnet", "comparator", "callogic"]


def prepare(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "header.spice").write_text(spice.header(corner))
    (folder / "cells.spice").write_text("".join((bench.ROOT / "cells" / f"{cell}.sp").read_text() for cell in LEAVES))
    values = spice.CORNERS[corner]
    return bench.Setting(corner, values["vdd"], values["temp"], folder, folder / "header.spice", folder / "cells.spice")


def replica_deck(run, codes):
    """The replica drain and the tap, step off and on, at each code."""
    control = []
    for code in codes:
        control += bench.set_code(code, run.vdd)
        for level, state in ((0, "off"), (run.vdd, "on")):
            control += [f"alter vstep dc = {level}", "op",
                        f"echo step {code} {state} $&v(xdut.rstep) $&v(xdut.d_r) $&v(xdut.xcal.tap)", "destroy all"]
    instance = bench.channel_instance().replace("xtiestep stepc vdd 0 sg13g2_tielo", "vstep stepraw 0 dc 0\nxbufstep stepc stepraw vdd 0 sg13g2_buf_2")
    return bench.preamble(run, "replica steps") + instance + f"""
vsig sig 0 dc 0
rsig sig in 50
.control
{chr(10).join(control)}
.endc
.end
"""


def sweep(corner, root):
    run = prepare(corner, (root / corner).resolve())
    codes = range(2 ** bench.CODE_BITS)
    bench.simulate(run, "response", bench.response_deck(run, codes))
    ripple = {}
    for code in codes:
        freq, gain, _ = bench.read_response(run.folder / f"response_{code:02d}.txt")
        ripple[code] = measure.ripple_db(freq, gain)
    log = bench.simulate(run, "replica", replica_deck(run, codes))
    levels = {}
    for code, state, rstep, drain, tap in re.findall(r"(?m)^step (\d+) (on|off) (\S+) (\S+) (\S+)", log):
        levels[(int(code), state)] = tuple(map(float, (rstep, drain, tap)))
    gain = {}
    for code in codes:
        (r0, d0, t0), (r1, d1, t1) = levels[(code, "off")], levels[(code, "on")]
        gain[code] = (d0 - d1) / (r1 - r0)
    best = measure.least_ripple_code(ripple)
    return corner, best, ripple, gain


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default="build/sizing/kratio")
    args = parser.parse_args()
    corners = args.corner or ["tt", "slow", "slow_cold", "fast", "fs", "sf"]
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda corner: sweep(corner, Path(args.out)), corners))
    for corner, best, ripple, gain in results:
        print(f"{corner:10s} least-ripple code {best:2d} ({ripple[best]:.3f} dB), replica gain there {gain[best]:.4f}, "
              f"per lsb {(gain[min(best + 1, 31)] - gain[max(best - 1, 0)]) / (min(best + 1, 31) - max(best - 1, 0)):.4f}")
        print("  gain by code: " + " ".join(f"{gain[code]:.3f}" for code in sorted(gain)))


if __name__ == "__main__":
    main()
