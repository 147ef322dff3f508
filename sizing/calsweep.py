"""Calibration sweeps at each corner: the code of least ripple, the replica gain there (the divider ratio k),
the bias levels and the load margins over all 32 codes."""
import argparse
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from quedal import bench, measure, spice

with open(bench.ROOT / "signoff/quedal.toml", "rb") as handle:
    LEAVES = tomllib.load(handle)["library"]["cells"]


def prepare(corner, folder, extracted=None):
    """Corner header and leaf netlists in folder; with extracted, that netlist stands in for the core's schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "header.spice").write_text(spice.header(corner))
    sources = [Path(extracted) if extracted and cell == "core" else bench.ROOT / "cells" / f"{cell}.sp" for cell in LEAVES]
    (folder / "cells.spice").write_text("".join(source.read_text() for source in sources))
    values = spice.CORNERS[corner]
    return bench.Setting(corner, values["vdd"], values["temp"], folder, folder / "header.spice", folder / "cells.spice")


LOADS = {"cell1": "xdut.xcore.xcell1.xmload", "cell2": "xdut.xcore.xcell2.xmload", "replica": "xdut.xcore.xrep.xmload"}
PROBES = [f"$&@n.{path}.nsg13_lv_pmos[{item}]" for path in LOADS.values() for item in ("vds", "vdss")]
PROBES += ["$&v(xdut.g1)", "$&v(xdut.d1)", "$&@n.xdut.xcore.xrep.xmf.nsg13_lv_pmos[ids]"]
# an extracted core is flat, so its devices cannot be probed by name
NODE_PROBES = ["$&v(xdut.g1)", "$&v(xdut.d1)"]
R1_OHM = 102.0


def replica_deck(run, codes, probes):
    """The replica drain and the tap, step off and on, at each code."""
    control = bench.hold_at(bench.POWER_UP_CODE, run.vdd)
    for code in codes:
        echoes = {state: [f"echo step {code} {state} $&v(xdut.rstep) $&v(xdut.d_r) $&v(xdut.xcal.tap)",
                          f"echo bias {code} {state} $&v(xdut.vb) $&v(xdut.vbr) " + " ".join(probes)] for state in ("off", "on")}
        control += bench.set_code(code, run.vdd) + bench.replica_step(run.vdd, echoes["off"], echoes["on"])
    return bench.preamble(run, "replica steps") + bench.channel_instance(stepped=True) + f"""
vsig sig 0 dc 0
rsig sig in 50
.control
{chr(10).join(control)}
.endc
.end
"""


def sweep(corner, root, extracted=None):
    run = prepare(corner, (root / corner).resolve(), extracted)
    probes = NODE_PROBES if extracted else PROBES
    codes = range(2 ** bench.CODE_BITS)
    ripple = {code: measure.ripple_db(freq, gain) for code, (freq, gain, _) in bench.code_sweep(run).items()}
    log = bench.simulate(run, "replica", replica_deck(run, codes, probes))
    levels, bias = {}, {}
    for code, state, rstep, drain, tap in re.findall(r"(?m)^step (\d+) (on|off) (\S+) (\S+) (\S+)", log):
        levels[(int(code), state)] = tuple(map(float, (rstep, drain, tap)))
    for code, state, numbers in re.findall(r"(?m)^bias (\d+) (on|off) (.*)$", log):
        bias[(int(code), state)] = list(map(float, numbers.split()))
    if len(levels) != 2 * len(codes) or len(bias) != 2 * len(codes):
        raise RuntimeError(f"{corner}: the replica deck printed {len(levels)} step and {len(bias)} bias lines")

    gain, margin, r1_current, kept = {}, [], [], []
    for code in codes:
        (r0, d0, t0), (r1, d1, t1) = levels[(code, "off")], levels[(code, "on")]
        gain[code] = (d0 - d1) / (r1 - r0)
        for state in ("off", "on"):
            values = bias[(code, state)][2:]
            if not extracted:
                pairs = values[:2 * len(LOADS)]
                margin.append(min(abs(pairs[k]) - abs(pairs[k + 1]) for k in range(0, len(pairs), 2)))
                values = values[2 * len(LOADS):-1]
            g1, d1_node = values
            r1_current.append((g1 - d1_node) / R1_OHM)
        if not extracted:
            kept.append(abs(bias[(code, "on")][-1]) / abs(bias[(code, "off")][-1]))
    best = measure.least_ripple_code(ripple)
    span = [min(best + 1, codes[-1]), max(best - 1, 0)]
    return dict(corner=corner, best=best, ripple=ripple[best], gain=gain, k=gain[best],
                gain_per_lsb=(gain[span[0]] - gain[span[1]]) / (span[0] - span[1]),
                vb=[bias[key][0] for key in bias], vbr=[bias[key][1] for key in bias],
                step=[levels[key][0] for key in levels], margin=min(margin, default=None),
                r1_current=(min(r1_current), max(r1_current)), kept=min(kept, default=None))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default="build/sizing/calsweep")
    parser.add_argument("--extracted", help="netlist of the drawn core to sweep in place of its schematic")
    args = parser.parse_args()
    if args.extracted and not Path(args.extracted).is_file():
        parser.error(f"{args.extracted} does not exist; run make extract")
    corners = args.corner or ["tt", "slow", "slow_cold", "fast", "fs", "sf"]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda corner: sweep(corner, Path(args.out), args.extracted), corners))
    for result in results:
        print(f"{result['corner']:10s} least-ripple code {result['best']:2d} ({result['ripple']:.3f} dB), "
              f"replica gain there {result['k']:.4f}, per lsb {result['gain_per_lsb']:.4f}")
        print("  replica gain by code: " + " ".join(f"{result['gain'][code]:.3f}" for code in sorted(result['gain'])))
        print(f"  vb {min(result['vb']):.3f} to {max(result['vb']):.3f} V, vbr {min(result['vbr']):.3f} to {max(result['vbr']):.3f} V, "
              f"step levels {min(result['step']):.3f} to {max(result['step']):.3f} V")
        print(f"  r1 dc current {result['r1_current'][0] * 1e3:.3f} to {result['r1_current'][1] * 1e3:.3f} mA")
        if result["margin"] is None:
            print("  load margins and the replica follower's current are not probed on the extracted core")
        else:
            print(f"  least load vsd - vdsat {result['margin'] * 1e3:.0f} mV, replica follower keeps {result['kept'] * 100:.0f}% of its current in the step")


if __name__ == "__main__":
    main()
