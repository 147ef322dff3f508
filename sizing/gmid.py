"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps, written to build/sizing/."""
import argparse
import csv
import re
from pathlib import Path

from quedal import spice

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.6
FREQ = 1e8


def deck(device, corner, start, stop, step):
    sign = -1 if device == "pmos" else 1
    lines = [f"gm/ID sweep of sg13_lv_{device}", spice.header(corner)]
    for n, length in enumerate(LENGTHS_UM):
        lines += [f"vg{n} g{n} 0 dc {sign * start} ac 1",
                  f"vd{n} d{n} 0 dc {sign * VDS}",
                  f"xm{n} d{n} g{n} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u"]
    probes = " ".join(f"@n.xm{n}.nsg13_lv_{device}[{k}]" for n in range(len(LENGTHS_UM)) for k in ("gm", "ids", "gds", "vth"))
    probes += " " + " ".join(f"vg{n}#branch vd{n}#branch" for n in range(len(LENGTHS_UM)))
    lines += [".control", f"save {probes}", f"let vgs = {start}", f"while vgs < {stop + 1e-9}"]
    lines += [f"alter vg{n} dc = {sign}*vgs" for n in range(len(LENGTHS_UM))]
    lines += ["op"]
    for n in range(len(LENGTHS_UM)):
        dev = f"@n.xm{n}.nsg13_lv_{device}"
        lines += [f"let id{n} = abs({dev}[ids])", f"let vth{n} = abs({dev}[vth])",
                  f"echo dc {LENGTHS_UM[n]} $&vgs $&id{n} $&{dev}[gm] $&{dev}[gds] $&vth{n}"]
    lines += [f"ac lin 1 {FREQ} {FREQ}"]
    for n, length in enumerate(LENGTHS_UM):
        lines += [f"let cgg{n} = abs(imag(vg{n}#branch))/(2*pi*{FREQ})",
                  f"let cgd{n} = abs(imag(vd{n}#branch))/(2*pi*{FREQ})",
                  f"echo ac {length} $&vgs $&cgg{n} $&cgd{n}"]
    lines += ["destroy all", f"let vgs = vgs + {step}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, folder):
    log = spice.run(deck(device, corner, 0.15, 1.0, 0.025), folder, f"gmid_{device}_{corner}")
    rows = []
    dc = re.findall(r"(?m)^dc (.*)$", log)
    ac = re.findall(r"(?m)^ac (.*)$", log)
    if len(dc) != len(ac):
        raise RuntimeError(f"gm/ID sweep of {device} at {corner}: {len(dc)} operating points against {len(ac)} AC points")
    for first, second in zip(dc, ac):
        length, vgs, ids, gm, gds, vth = map(float, first.split())
        cgg, cgd = map(float, second.split()[2:])
        rows.append(dict(l_um=length, vgs=vgs, id_per_um=ids / WIDTH_UM, gm_id=gm / ids, gm_gds=gm / gds,
                         vth=vth, cgg_per_um=cgg / WIDTH_UM, cgd_per_um=cgd / WIDTH_UM, ft=gm / (6.2832 * cgg)))
    if len(rows) < len(LENGTHS_UM) * 10:
        raise RuntimeError(f"gm/ID sweep of {device} at {corner} returned {len(rows)} rows")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", default=None)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    out = Path(args.out)
    for corner in args.corner or ["tt"]:
        for device in ("nmos", "pmos"):
            rows = sweep(device, corner, out / "runs")
            with open(out / f"gmid_{device}_{corner}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"gmid_{device}_{corner}: {len(rows)} points")


if __name__ == "__main__":
    main()
