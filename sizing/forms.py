"""The channel on both forms of the drawn core's netlist: Magic's, finger by finger, and the same with its
parallel fingers merged into ng devices. Calibration and the 32-code sweep run on each form, outside CI."""
import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from quedal import bench, measure
from sizing.calsweep import prepare

FORMS = {"extracted": bench.ROOT / "build/extracted/core.spice", "merged": bench.ROOT / "build/extracted/core_merged.spice"}


def channel(corner, form, root):
    run = prepare(corner, (root / f"{corner}_{form}").resolve(), FORMS[form])
    cal = bench.calibrate(run, form="extracted")
    responses = bench.code_sweep(run)
    ripple = {code: measure.ripple_db(freq, gain) for code, (freq, gain, _) in responses.items()}
    freq, _, phase = responses[cal.code]
    delay = measure.group_delay(freq, phase)
    best = measure.least_ripple_code(ripple)
    return dict(corner=corner, form=form, code_cal=cal.code, code_best=best, done=cal.done, cycles=cal.cycles,
                gd_1g_ps=measure.at(freq, delay, 1e9) * 1e12, gd_dev_pct=measure.delay_deviation_pct(freq, delay),
                ripple_db=ripple[cal.code], ripple_best_db=ripple[best], power_mw=cal.power_mw)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default="build/forms")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    for path in FORMS.values():
        if not path.is_file():
            parser.error(f"{path} does not exist; run make extract")
    jobs = [(corner, form) for corner in args.corner or ["tt", "slow_cold"] for form in FORMS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: channel(*job, Path(args.out)), jobs))
    print("| Corner | Netlist | Calibrated code | Least-ripple code | Delay at 1 GHz (ps) | Deviation (%) | Ripple (dB) | Done | Cycles | Power (mW) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for r in results:
        print(f"| {r['corner']} | {r['form']} | {r['code_cal']} | {r['code_best']} | {r['gd_1g_ps']:.1f} | {r['gd_dev_pct']:.1f} | "
              f"{r['ripple_db']:.2f} | {r['done']} | {r['cycles']} | {r['power_mw']:.1f} |")


if __name__ == "__main__":
    main()
