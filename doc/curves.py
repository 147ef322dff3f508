"""The datasheet's curves, from the run folders of a signoff run of signoff/quedal.toml.

    python3 doc/curves.py build/signoff/quedal doc

Each PNG is generated; its run is named in the datasheet."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from quedal import bench, measure  # noqa: E402

CORNERS = ["tt", "slow", "slow_cold", "fast"]
STYLE = dict(figsize=(6.4, 3.6), dpi=110)


def figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing: run signoff run signoff/quedal.toml first")
    return {name: float(value) for name, value in bench.FIGURE.findall(log.read_text())}


def response(run, target):
    fig, (gain_axis, delay_axis) = plt.subplots(1, 2, **STYLE)
    for corner in CORNERS:
        folder = run / "spec/channel" / corner
        code = int(figures(folder)["code_cal"])
        freq, gain, phase = bench.read_response(folder / f"response_{code:02d}.txt")
        label = f"{corner} (code {code})"
        gain_axis.plot(freq / 1e9, gain, label=label)
        delay_axis.plot(freq / 1e9, measure.group_delay(freq, phase) * 1e12, label=label)
    for axis in (gain_axis, delay_axis):
        axis.axvspan(0.3, 3.0, color="0.93", zorder=0)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, color="0.85")
    gain_axis.set_ylabel("gain, pin to output (dB)")
    delay_axis.set_ylabel("group delay (ps)")
    delay_axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


def ripple(run, target):
    fig, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        found = figures(run / "spec/channel" / corner)
        codes = np.arange(32)
        values = [found[f"ripple_code_{code:02d}_db"] for code in codes]
        line, = axis.plot(codes, values, marker=".", label=corner)
        calibrated = int(found["code_cal"])
        axis.plot(calibrated, values[calibrated], marker="o", fillstyle="none", color=line.get_color())
    axis.axhline(1.5, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain ripple 0.3 to 3 GHz (dB)")
    axis.set_yscale("log")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


def agreement(run, target):
    fig, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        data = np.loadtxt(run / "spec/model" / corner / "model_response.txt")
        freq, delay_ac, delay_model = data[:, 0], data[:, 2], data[:, 4]
        line, = axis.plot(freq / 1e9, delay_ac * 1e12, label=f"{corner} netlist")
        axis.plot(freq / 1e9, delay_model * 1e12, linestyle="--", color=line.get_color(), label=f"{corner} model")
    axis.axvline(2.0, color="0.4", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("group delay at the least-ripple code (ps)")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(target)


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    response(run, out / "response.png")
    ripple(run, out / "ripple.png")
    agreement(run, out / "model_agreement.png")


if __name__ == "__main__":
    main()
