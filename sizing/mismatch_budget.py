"""Share of each device group in the trim error at one corner: mismatch on for one group at a time, the rest
of the kit devices held at nominal with mm_ok=0, through the model bench's own decks."""
import argparse
import importlib.util
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quedal import bench, measure, model, spice
from sizing.calsweep import LEAVES
KIT = re.compile(r"^(x\S+\s[^;$]*?\b(?:sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|rsil|cap_cmim)\b[^;$]*)", re.IGNORECASE)

# subcircuit and instance names of each group; every other kit device keeps its nominal values
GROUPS = {
    "replica": [("replica", r"x"), ("reference", r"xvbr_"), ("trimdac", r"xmivbr$")],
    "servos": [("servo", r"x"), ("replica_servo", r"x")],
    "cells": [("apcell", r"x"), ("follower", r"x")],
    "divider k": [("calnet", r"xr_(s|c1|c1_tc|c2)$")],
    "comparator": [("calnet", r"x(a1|c1|c2|c3|cs|rst|cm)"), ("calnet_stage", r"x"), ("comparator", r"x")],
    "dac": [("trimdac", r"xm(fix|b\d|s\d|d\d|master|in)$|xcdec")],
}
EVERYTHING = "all groups"
KIT_MODEL = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|rsil|cap_cmim)$")

# kT/C and amplifier noise, an estimate: ngspice's transient has no noise
BOLTZMANN_T = 1.380649e-23 * 300.15
NOISE = dict(cs=2.0e-12 + 0.1e-12, coupling=0.25e-12, gm=426e-6, load=20e3, gamma=0.7, gain=6.8,
             tau_decide=2.2e-9, tau_store=6e-9)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", bench.ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def core_group(nets):
    """The group of a device of Magic's netlist of the core, from the nets that it touches. signoff names
    the core's inner nets after the schematic's instances, and the replica's R1 strings alone are unnamed."""
    nets = set(nets)
    if any(net.startswith("xservo") for net in nets) or nets & {"vs1", "vs2", "held", "hold", "vbr"}:
        return "servos"
    if any(net.startswith(("xrep_", "net_")) for net in nets) or nets & {"g_r", "d_r", "rstep", "ivbr"}:
        return "replica"
    if any(net.startswith(("xdac_", "code")) for net in nets) or nets <= {"vbp", "vdd", "vss", "ibias", "ivb"}:
        return "dac"
    if nets & {"g1", "g2", "d1", "out", "fg1", "fg2", "src1", "src2", "in"}:
        return "cells"
    raise ValueError(f"no group for a core device on {sorted(nets)}")


def quiet(text, group):
    """Append mm_ok=0 to every kit device outside the group: by (subcircuit, pattern) pairs in the
    schematics, and by the nets that it touches in Magic's netlist of the core."""
    keep = GROUPS[group]
    lines, inside = [], None
    for line in text.splitlines():
        opened = re.match(r"\.subckt (\S+)", line)
        if opened:
            inside = opened[1]
        elif line.startswith(".ends"):
            inside = None
        device = KIT.match(line)
        if device and inside is not None:
            words = line.split()
            if inside == "core" and words[0].startswith("X"):
                kept = core_group(word for word in words[1:] if "=" not in word and not KIT_MODEL.match(word)) == group
            else:
                kept = any(inside == subckt and re.match(pattern, words[0]) for subckt, pattern in keep)
            if not kept:
                line = f"{device[1].rstrip()} mm_ok=0 {line[len(device[1]):].lstrip()}".rstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def sample(model_bench, group, seed, root, nominal_cells, corner, extracted):
    folder = (root / group.replace(" ", "_") / f"seed_{seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "header.spice").write_text(spice.header(corner, seed))
    cells = "".join((Path(extracted) if extracted and cell == "core" else bench.ROOT / "cells" / f"{cell}.sp").read_text()
                    for cell in LEAVES)
    (folder / "cells.spice").write_text(cells if group == EVERYTHING else quiet(cells, group))
    values = spice.CORNERS[corner]
    run = bench.Setting(corner, values["vdd"], values["temp"], folder, folder / "header.spice", folder / "cells.spice")

    def own(deck):
        return deck if group == EVERYTHING else deck.replace(f'"{bench.STDCELLS}"', f'"{nominal_cells}"')

    levels = model_bench.read_channel(run, bench.simulate(run, "channel", own(model_bench.channel_deck(run))))
    offset = model_bench.read_offset(bench.simulate(run, "offset", own(model_bench.offset_deck(run, levels))), run.vdd)
    gains, k, step = levels["gains"], levels["k"], levels["step"]
    best = measure.least_ripple_code(levels["ripple"])
    picked = model.search(gains, k, step, offset)
    print(f"done {group} seed {seed}", flush=True)
    return dict(group=group, seed=seed, offset=offset, best=best, picked=picked,
                trim=model.crossing(gains, k, step, offset) - (best + 0.5),
                lsb=model.input_per_lsb(gains, step, best))


def noise_estimate():
    """rms noise between the comparator inputs in one decision, in volts, by source."""
    n = NOISE
    density = math.sqrt(2 * 4 * BOLTZMANN_T * (n["gamma"] / n["gm"] + 1 / (n["gm"] ** 2 * n["load"])))
    return {
        "kT/C on Cs": math.sqrt(2 * BOLTZMANN_T / n["cs"]),
        "kT/C on the first storage caps": math.sqrt(2 * BOLTZMANN_T / n["coupling"]) / n["gain"],
        "first stage while storing": density * math.sqrt(1 / (4 * n["tau_store"])),
        "first stage while deciding": density * math.sqrt(1 / (8 * n["tau_decide"])),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--all-seeds", type=int, default=20)
    parser.add_argument("--group", action="append", choices=[*GROUPS, EVERYTHING])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/sizing/mismatch")
    parser.add_argument("--extracted", help="netlist of the drawn core to use in place of its schematic")
    args = parser.parse_args()
    model_bench = load_bench()
    # the standard cells keep nominal devices too, except in the run with every group on
    root = (Path(args.out) / args.corner).resolve()
    root.mkdir(parents=True, exist_ok=True)
    nominal_cells = root / "stdcells_nominal.spice"
    nominal_cells.write_text(re.sub(r"(?m)^(X\S+ .*\bsg13_lv_[np]mos\b.*)$", r"\1 mm_ok=0", bench.STDCELLS.read_text()))
    groups = args.group or [*GROUPS, EVERYTHING]
    jobs = [(group, seed) for group in groups for seed in range(1, (args.all_seeds if group == EVERYTHING else args.seeds) + 1)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sample(model_bench, *job, root, nominal_cells, args.corner, args.extracted), jobs))

    lsb = np.median([result["lsb"] for result in results])
    print(f"{args.corner}, seeds 1 to {args.seeds} a group and 1 to {args.all_seeds} with every group on, "
          f"comparator input per lsb {lsb * 1e3:.3f} mV (median)")
    print(f"{'group':28s} {'sigma trim (lsb)':>17s} {'mean trim (lsb)':>16s} {'sigma offset (uV)':>18s}  code error by seed")
    for group in groups:
        rows = [result for result in results if result["group"] == group]
        trims = np.array([row["trim"] for row in rows])
        offsets = np.array([row["offset"] for row in rows])
        errors = " ".join(f"{row['picked'] - row['best']:+d}" for row in rows)
        print(f"{group:28s} {trims.std(ddof=1):17.2f} {trims.mean():16.2f} {offsets.std(ddof=1) * 1e6:18.1f}  {errors}")
    for row in results:
        if row["group"] == EVERYTHING:
            print(f"{EVERYTHING}, seed {row['seed']:2d}: stored_offset {row['offset'] * 1e3:+.4f} mV, code {row['picked']:2d}, "
                  f"least ripple {row['best']:2d}, error {abs(row['picked'] - row['best'])} lsb, trim {row['trim']:+.2f} lsb")
    total = 0.0
    for source, value in noise_estimate().items():
        total += value ** 2
        print(f"{'noise: ' + source:44s} {value * 1e6:6.1f} uV rms, {value / lsb:.2f} lsb (estimate)")
    print(f"{'noise: all, per decision':44s} {math.sqrt(total) * 1e6:6.1f} uV rms, {math.sqrt(total) / lsb:.2f} lsb (estimate)")


if __name__ == "__main__":
    main()
