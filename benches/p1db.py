"""Compression bench: calibration, then a 2 GHz tone stepped in power at the chosen code."""
import sys

import numpy as np

from quedal import bench, measure

FREQ = 2e9
LEVELS_DBM = [-30, -24, -20, -17, -15, -13, -11, -9, -7, -5, -3, 0]
PERIODS_SETTLE, PERIODS_READ = 4, 8


def deck(run, code):
    period = 1 / FREQ
    stop = (PERIODS_SETTLE + PERIODS_READ) * period
    control = bench.set_code(code, run.vdd)
    for n, level in enumerate(LEVELS_DBM):
        peak = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        control += [f"alter @vsig[sin] = [ 0 {peak:.6g} {FREQ:g} ]",
                    f"tran 2p {stop:.6g} 0 5p",
                    f"linearize v(out)",
                    f"wrdata tone_{n:02d}.txt v(out)",
                    "destroy all"]
    return bench.preamble(run, "2 GHz tone in power steps") + bench.channel_instance() + f"""
vsig sig 0 dc 0 sin(0 0.01 {FREQ:g})
rsig sig in 50
.control
{bench.OP_FALLBACK}
{chr(10).join(control)}
.endc
.end
"""


def fundamental_dbm(path):
    time, (wave,) = bench.table(path, 1)
    return measure.tone_dbm(time, wave, FREQ, start=PERIODS_SETTLE / FREQ)


def main():
    run = bench.setting()
    cal = bench.calibrate(run)
    # compression is a row on schematic transistors, which carry ng as the merged core does,
    # and the tone's transient runs about ten times faster on that form
    merged = bench.merged(run)
    bench.simulate(merged, "tone", deck(merged, cal.code))
    output = [fundamental_dbm(run.folder / f"tone_{n:02d}.txt") for n in range(len(LEVELS_DBM))]
    figures = {"code_cal": cal.code, "p1db_dbm": measure.compression_point_dbm(LEVELS_DBM, output),
               "gain_small_db": output[0] - LEVELS_DBM[0]}
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
