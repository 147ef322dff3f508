"""Records too long for CI, from the channel model: ripple and delay at all 32 codes at each corner
and crossing, and the trim error over 200 mismatch draws from the spread that the model bench
measured. Writes a Markdown report; the operating points come from Magic's netlist of the drawn core."""
import argparse
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quedal import bench, measure, model, parameters, spice
from sizing.calsweep import prepare

EXTRACTED = bench.ROOT / "build/extracted/core.spice"
SIGNOFF_CORNERS = {name: (name, 1.0) for name in ("tt", "slow", "slow_cold", "fast")}
FREQ = np.linspace(0.1e9, 5e9, 491)
# the netlist's ripple on the model bench's grid
SWEEP = np.linspace(0.3e9, 3e9, 55)
DRAWS = 200
SEED = 1
MISMATCH_SAMPLES = 20


def crossings(path=bench.ROOT / "signoff/crossings.toml"):
    """Each crossing of the sign-off configuration as (corner of quedal.spice, inductor scale)."""
    found = {}
    for entry in tomllib.loads(path.read_text())["corner"]:
        values = dict(mos=entry["process"], res=entry.get("res", "typ"), cap=entry.get("cap", "typ"), temp=entry["temp"], vdd=entry["vdd"])
        names = [name for name, corner in spice.CORNERS.items() if corner == values]
        if not names:
            raise ValueError(f"{path}: corner {entry['name']} has no match in quedal.spice.CORNERS")
        found[entry["name"]] = (names[0], float(entry.get("params", {}).get("lscale", 1.0)))
    return found


CROSSINGS = crossings()


def code_sweep(name, root):
    """Model ripple, delay at 1 GHz and deviation at every code of one corner or crossing."""
    corner, scale = (SIGNOFF_CORNERS | CROSSINGS)[name]
    run = prepare(corner, (root / name).resolve(), EXTRACTED)
    circuit = parameters.bench_circuit(run)
    expressions = parameters.probes(circuit)
    keys = list(expressions)
    control = []
    for code in range(model.CODES):
        control += parameters.operating_point(run, code, keys, expressions)
        control += [f"ac lin {len(SWEEP)} {SWEEP[0]} {SWEEP[-1]}", "let h = v(out)/v(in)",
                    f"wrdata response_{code:02d}.txt mag(h) cph(h)", "destroy all"]
    deck = bench.preamble(run, "model records: operating points", lscale=scale) + bench.channel_instance() + bench.driven(control)
    log = spice.run(deck, run.folder, "operating", minutes=30)

    rows = {}
    for code in range(model.CODES):
        channel, _ = parameters.channel(circuit, parameters.read_values(log, keys, code), run.temp)
        response = model.response(FREQ, channel)
        gain, delay = 20 * np.log10(np.abs(response)), model.delay(FREQ, response)
        freq, netlist_gain, _ = bench.read_response(run.folder / f"response_{code:02d}.txt")
        rows[code] = dict(ripple=measure.ripple_db(FREQ, gain), gd_1g=measure.at(FREQ, delay, 1e9) * 1e12,
                          deviation=measure.delay_deviation_pct(FREQ, delay), netlist_ripple=measure.ripple_db(freq, netlist_gain))
    return name, rows


def mismatch_samples(root, jobs, taken=None):
    """The model bench's nominal run and its mismatch samples at tt, through signoff, or from the folder
    of a sign-off run that already made them."""
    out = Path(taken) if taken else root / "samples"
    if not taken:
        # signoff sim exits with 1 when a row misses, and trim_mismatch is one, so each run's figures are checked instead
        done = subprocess.run(["signoff", "sim", "signoff/quedal.toml", "model", "--corner", "tt", "--samples", str(MISMATCH_SAMPLES),
                               "-j", str(jobs), "--out", str(out)], cwd=bench.ROOT, capture_output=True, text=True)
        (root / "samples.log").write_text(done.stdout + done.stderr)
    runs = {}
    for log in sorted((out / "spec/model").glob("tt*/command.log")):
        runs[log.parent.name] = {key: float(value) for key, value in bench.FIGURE.findall(log.read_text())}
    wanted = ["replica_gain_err", "stored_offset_mv", "code_err_lsb", "code_best", "k_ratio", "step_mv"]
    complete = [name for name, figures in runs.items() if all(key in figures for key in wanted)]
    if "tt" not in complete or len(complete) != MISMATCH_SAMPLES + 1:
        raise RuntimeError(f"{len(complete)} complete model bench runs in {out}, not the nominal and {MISMATCH_SAMPLES} samples; see {root / 'samples.log'}")
    return runs


def draws(runs):
    """Trim error of 200 draws. Each draw shifts the nominal replica gain curve by a gain error and
    adds a comparator offset, both normal with the samples' mean and spread."""
    nominal = runs.pop("tt")
    gains = {code: nominal[f"replica_gain_{code:02d}"] for code in range(model.CODES)}
    k, step, best = nominal["k_ratio"], nominal["step_mv"] * 1e-3, int(nominal["code_best"])
    gain_errors = np.array([sample["replica_gain_err"] for sample in runs.values()])
    offsets = np.array([sample["stored_offset_mv"] * 1e-3 for sample in runs.values()])
    measured = np.array([sample["code_err_lsb"] for sample in runs.values()])

    generator = np.random.default_rng(SEED)
    drawn_gain = generator.normal(gain_errors.mean(), gain_errors.std(ddof=1), DRAWS)
    drawn_offset = generator.normal(offsets.mean(), offsets.std(ddof=1), DRAWS)
    errors = []
    for gain_error, offset in zip(drawn_gain, drawn_offset):
        shifted = {code: gain - gains[best] + k + gain_error for code, gain in gains.items()}
        errors.append(model.code_error(shifted, k, step, offset, best))
    return dict(errors=np.array(errors), measured=measured, gain_errors=gain_errors, offsets=offsets, best=best)


def report(sweeps, trim, names):
    lines = ["# Model records", "",
             "Generated by `make model-records` (sizing/model_records.py). Every figure below comes from the channel model,",
             "with its parameters taken from operating points of Magic's netlist of the drawn core and the other blocks' schematics.", "",
             "## Least-ripple code", "",
             "The last two columns come from an .ac of the same netlist at every code, on 55 points from 0.3 to 3 GHz.", "",
             "| corner | L | least-ripple code | ripple (dB) | delay at 1 GHz (ps) | deviation 0.3 to 3 GHz (%) | codes within 1.5 dB | netlist least-ripple code | netlist ripple there (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        _, scale = (SIGNOFF_CORNERS | CROSSINGS)[name]
        rows = sweeps[name]
        best = min(rows, key=lambda code: rows[code]["ripple"])
        netlist_best = min(rows, key=lambda code: rows[code]["netlist_ripple"])
        within = sum(row["ripple"] <= 1.5 for row in rows.values())
        lines.append(f"| {name} | {scale:g} L | {best} | {rows[best]['ripple']:.2f} | {rows[best]['gd_1g']:.1f} | "
                     f"{rows[best]['deviation']:.1f} | {within} | {netlist_best} | {rows[netlist_best]['netlist_ripple']:.2f} |")
    for title, key, form in (("Ripple at every code (dB)", "ripple", ".2f"), ("Delay at 1 GHz at every code (ps)", "gd_1g", ".1f"),
                             ("Delay deviation at every code (%)", "deviation", ".1f")):
        lines += ["", f"## {title}", "", "| code | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for code in range(model.CODES):
            lines.append(f"| {code} | " + " | ".join(f"{sweeps[name][code][key]:{form}}" for name in names) + " |")

    errors = trim["errors"]
    lines += ["", "## Trim error over mismatch", "",
              f"The model bench ran at tt on {MISMATCH_SAMPLES} mismatch samples. Their replica gain error at the least-ripple code",
              f"has mean {trim['gain_errors'].mean():+.4f} and spread {trim['gain_errors'].std(ddof=1):.4f}, and the offset of their stored chain",
              f"mean {trim['offsets'].mean() * 1e6:+.1f} uV and spread {trim['offsets'].std(ddof=1) * 1e6:.1f} uV. {DRAWS} draws from these normal",
              f"distributions (seed {SEED}) shift the nominal replica gain curve and offset the comparator, and the model's search",
              f"picks a code against the nominal least-ripple code {trim['best']}.", "",
              "| trim error (LSB) | draws | samples simulated |", "|---|---|---|"]
    for size in range(int(max(errors.max(), trim["measured"].max())) + 1):
        lines.append(f"| {size} | {int(np.sum(errors == size))} | {int(np.sum(trim['measured'] == size))} |")
    inside = np.mean(errors <= 2) * 100
    lines += ["", f"{inside:.1f}% of the draws lie within the specification's 2 LSB; the worst is {int(errors.max())} LSB."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default="doc/model_records.md")
    parser.add_argument("--samples-from", help="folder of a sign-off run whose model bench made the mismatch samples")
    args = parser.parse_args()
    if not EXTRACTED.is_file():
        parser.error(f"{EXTRACTED} does not exist; run make extract")
    root = Path(args.out).resolve()
    names = list(SIGNOFF_CORNERS) + list(CROSSINGS)
    with ThreadPoolExecutor(args.jobs) as pool:
        sweeps = dict(pool.map(lambda name: code_sweep(name, root), names))
    root.mkdir(parents=True, exist_ok=True)
    trim = draws(mismatch_samples(root, args.jobs, args.samples_from))
    Path(args.report).write_text(report(sweeps, trim, names))


if __name__ == "__main__":
    main()
