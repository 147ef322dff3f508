"""Spread of the trim over the model bench's mismatch samples of a sign-off run, as continuous values: the
crossing of the replica's gain with k, and the least-ripple point from a parabola through the three least
ripples around the least-ripple code."""
import argparse
import re
from pathlib import Path

import numpy as np

from quedal import bench, measure, model


def least_ripple_point(ripple, best):
    if best in (0, model.CODES - 1):
        return float(best)
    below, at, above = ripple[best - 1], ripple[best], ripple[best + 1]
    return best + 0.5 * (below - above) / (below - 2 * at + above)


def sample(folder):
    figures = {key: float(value) for key, value in bench.FIGURE.findall((folder / "command.log").read_text())}
    gains = {code: figures[f"replica_gain_{code:02d}"] for code in range(model.CODES)}
    ripple = {}
    for code in range(model.CODES):
        freq, gain, _ = bench.read_response(folder / f"response_{code:02d}.txt")
        ripple[code] = measure.ripple_db(freq, gain)
    best = int(figures["code_best"])
    crossing = model.crossing(gains, figures["k_ratio"], figures["step_mv"] * 1e-3, figures["stored_offset_mv"] * 1e-3)
    return dict(name=folder.name, best=best, point=least_ripple_point(ripple, best), crossing=crossing,
                error=int(figures["code_model"]) - best, k=figures["k_ratio"], gain=gains)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/quedal")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=10, help="code at which the replica's gain spread is given")
    args = parser.parse_args()
    folders = sorted(Path(args.run, "spec/model").glob(f"{args.corner}_sample_*"), key=lambda f: int(re.findall(r"\d+$", f.name)[0]))
    if not folders:
        raise SystemExit(f"no model bench samples at {args.corner} in {args.run}")
    rows = [sample(folder) for folder in folders]

    print(f"{'sample':16s} {'best':>4s} {'point':>6s} {'crossing':>8s} {'difference':>10s} {'error':>5s}")
    for row in rows:
        print(f"{row['name']:16s} {row['best']:4d} {row['point']:6.2f} {row['crossing']:8.2f} "
              f"{row['crossing'] - row['point']:10.2f} {row['error']:+5d}")
    point = np.array([row["point"] for row in rows])
    crossing = np.array([row["crossing"] for row in rows])
    difference = crossing - point
    # replica gain per code: the comparator input per lsb for a unit step
    slope = np.median([model.input_per_lsb(row["gain"], 1.0, args.code) for row in rows])
    print(f"crossing less least-ripple point: mean {difference.mean():+.2f}, sigma {difference.std(ddof=1):.2f} lsb over {len(rows)} samples")
    print(f"crossing sigma {crossing.std(ddof=1):.2f}, least-ripple point sigma {point.std(ddof=1):.2f}, "
          f"correlation {np.corrcoef(point, crossing)[0, 1]:.2f}")
    gains = np.array([row["gain"][args.code] for row in rows])
    ks = np.array([row["k"] for row in rows])
    print(f"replica gain at code {args.code}: sigma {gains.std(ddof=1):.4f} ({gains.std(ddof=1) / slope:.2f} lsb); "
          f"divider ratio sigma {ks.std(ddof=1):.5f} ({ks.std(ddof=1) / slope:.2f} lsb); one lsb is {slope:.4f} of gain there")


if __name__ == "__main__":
    main()
