"""The design point of the all-pass cell, evaluated from the gm/ID tables before sizes are committed."""
import argparse
import csv
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# committed sizes, as in cells/apcell.sp and cells/follower.sp
M1 = dict(w_um=200, l_um=0.13, current=4.6e-3)
FOLLOWER = dict(w_um=600, l_um=0.13, current=1.74e-3)
LOAD = dict(w_um=200, l_um=0.13, current=4.6e-3)
R1 = 102.0
INDUCTOR = 0.4e-9
CC_BOTTOM = 60e-15
WIRING = 60e-15
SUPPLY = {"tt": 1.2, "fs": 1.2, "slow_cold": 1.08}
TEMP = {"tt": 27, "fs": 27, "slow_cold": -40}


def load_table(folder, device, corner):
    path = Path(folder) / f"gmid_{device}_{corner}.csv"
    with open(path) as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"{path} is empty")
    return rows


def at_density(rows, length, density):
    """Interpolate a row of the table at a current density, for one channel length."""
    rows = sorted((row for row in rows if abs(row["l_um"] - length) < 1e-6), key=lambda row: row["id_per_um"])
    if not rows or not rows[0]["id_per_um"] <= density <= rows[-1]["id_per_um"]:
        raise SystemExit(f"density {density:.3g} A/um at L = {length} um lies outside the table")
    x = np.log([row["id_per_um"] for row in rows])
    return {key: float(np.interp(math.log(density), x, [row[key] for row in rows])) for key in rows[0]}


def evaluate(folder, corner):
    nmos, pmos = load_table(folder, "nmos", corner), load_table(folder, "pmos", corner)
    m1 = at_density(nmos, M1["l_um"], M1["current"] / M1["w_um"])
    follower = at_density(pmos, FOLLOWER["l_um"], FOLLOWER["current"] / FOLLOWER["w_um"])
    load = at_density(pmos, LOAD["l_um"], LOAD["current"] / LOAD["w_um"])

    gm1 = m1["gm_id"] * M1["current"]
    gm_follower = follower["gm_id"] * FOLLOWER["current"]
    ro = 1 / gm_follower
    a1, a2 = gm1 * R1 - 1, 1 + gm1 * ro
    tau_l = INDUCTOR * gm1

    # cell 1 drain: m1 and load drains, and the second follower half bootstrapped
    cd_m1 = m1["cgd_per_um"] * M1["w_um"]
    cd_load = load["cgd_per_um"] * LOAD["w_um"]
    cd_follower = (follower["cgd_per_um"] + 0.5 * (follower["cgg_per_um"] - follower["cgd_per_um"])) * FOLLOWER["w_um"]
    cd = cd_m1 + cd_load + cd_follower + CC_BOTTOM + WIRING
    tau_c = cd * (R1 + ro)

    temperature = TEMP[corner] + 273.15
    noise_m1 = 4 * BOLTZMANN * temperature / gm1
    noise_follower = 4 * BOLTZMANN * temperature / gm_follower
    noise_load = 4 * BOLTZMANN * temperature * load["gm_id"] * LOAD["current"] / gm1 ** 2
    noise_r1 = 4 * BOLTZMANN * temperature * R1 / (gm1 * R1) ** 2
    cell_noise = math.sqrt(noise_m1 + noise_follower + noise_load + noise_r1)

    vdsat_load = 2 / load["gm_id"]
    return {
        "vgs_m1_v": m1["vgs"], "vsg_follower_v": follower["vgs"], "vb_v": m1["vgs"] - follower["vgs"],
        "gm1_ms": gm1 * 1e3, "ro_ohm": ro, "ro_over_r1": ro / R1, "a1": a1, "a2": a2,
        "flat_gm1_ms": 2 / (R1 - ro) * 1e3,
        "tau_l_ps": tau_l * 1e12, "cd1_ff": cd * 1e15, "tau_c_ps": tau_c * 1e12, "tau_c_over_tau_l": tau_c / tau_l,
        "peaking_balance": (a2 - 1) / (tau_c / (2 * tau_l)),
        "cell_noise_nv": cell_noise * 1e9, "two_cells_noise_nv": math.sqrt(2) * cell_noise * 1e9,
        "power_mw": SUPPLY[corner] * (2 * (M1["current"] + FOLLOWER["current"]) + 1.5e-3) * 1e3,
        "load_vdsat_v": vdsat_load,
        "load_margin_v": SUPPLY[corner] - m1["vgs"] - vdsat_load,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/sizing")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()
    corners = args.corner or ["tt", "fs", "slow_cold"]
    results = {corner: evaluate(args.tables, corner) for corner in corners}
    names = list(results[corners[0]])
    print(f"{'figure':20s}" + "".join(f"{corner:>12s}" for corner in corners))
    for name in names:
        print(f"{name:20s}" + "".join(f"{results[corner][name]:12.4g}" for corner in corners))


if __name__ == "__main__":
    main()
