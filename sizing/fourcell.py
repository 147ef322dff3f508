"""Forced-code response of the four-cell delay at each corner, on the drawn core's extracted netlist: the
least-ripple code with its delay, deviation and ripple, and the in-band tilt over the code range."""
import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quedal import bench, measure
from sizing import calsweep

EXTRACTED = bench.ROOT / "build/extracted/core.spice"


def zero_tilt_code(tilts):
    """The code where the tilt crosses zero, interpolated between the two codes around it."""
    codes = sorted(tilts)
    for low, high in zip(codes, codes[1:]):
        if tilts[low] == 0 or tilts[low] * tilts[high] < 0:
            return low + tilts[low] / (tilts[low] - tilts[high])
    return float("nan")


def sweep(corner, root, long, channel):
    run = calsweep.prepare(corner, (root / corner).resolve(), EXTRACTED)
    deck = bench.response_deck(run, range(2 ** bench.CODE_BITS), long=long)
    if channel:
        # a variant of the channel replaces the project's own
        deck = deck.replace(f'.include "{bench.ROOT / "cells/channel.sp"}"', f'.include "{Path(channel).resolve()}"')
    bench.simulate(run, "response", deck, minutes=30)
    responses = {code: bench.read_response(run.folder / f"response_{code:02d}.txt") for code in range(2 ** bench.CODE_BITS)}
    ripple = {code: measure.ripple_db(freq, gain) for code, (freq, gain, _) in responses.items()}
    tilts = {code: measure.tilt_db(freq, gain) for code, (freq, gain, _) in responses.items()}
    best = measure.least_ripple_code(ripple)
    freq, gain, phase = responses[best]
    delay = measure.group_delay(freq, phase)
    return {
        "code_best": best,
        "gd_1g_ps": measure.at(freq, delay, 1e9) * 1e12,
        "gd_dev_pct": measure.delay_deviation_pct(freq, delay),
        "ripple_db": ripple[best],
        "gain_1g_db": measure.at(freq, gain, 1e9),
        "tilt_code_00_db": tilts[0],
        "tilt_code_31_db": tilts[31],
        "code_zero_tilt": zero_tilt_code(tilts),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default="build/sizing/fourcell")
    parser.add_argument("--long", type=int, default=1, help="1 for the four-cell delay, 0 for the two-cell one")
    parser.add_argument("--channel", help="a variant of cells/channel.sp to sweep in its place")
    args = parser.parse_args()
    if not EXTRACTED.is_file():
        parser.error(f"{EXTRACTED} does not exist; run make extract")
    corners = args.corner or ["slow", "slow_cold"]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda corner: sweep(corner, Path(args.out), args.long, args.channel), corners))
    for corner, figures in zip(corners, results):
        print(corner)
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}")


if __name__ == "__main__":
    main()
