"""Loop bench: calibration, then each cell's R1 loop by double injection at R1's gate end."""
import sys

import numpy as np

from quedal import bench, measure

WIRING = ("40f", "600f")


def deck(run, code, wiring):
    control = bench.set_code(code, run.vdd)
    for cell in (1, 2):
        other = 3 - cell
        control += [f"alter vinj{cell} acmag = 1", f"alter iinj{cell} acmag = 0",
                    f"alter vinj{other} acmag = 0", f"alter iinj{other} acmag = 0",
                    "ac dec 40 1e6 2e11",
                    f"let tv = -v(fb{cell})/v(g{cell})",
                    f"wrdata voltage_{cell}_{wiring}.txt real(tv) imag(tv)",
                    "destroy all",
                    f"alter vinj{cell} acmag = 0", f"alter iinj{cell} acmag = 1",
                    "ac dec 40 1e6 2e11",
                    f"let ib = -i(vinj{cell})",
                    "let ti = (1 - ib)/ib",
                    f"wrdata current_{cell}_{wiring}.txt real(ti) imag(ti)",
                    "destroy all"]
    buffers = "\n".join(f"vbit{b} bit{b} 0 dc 0\nxbuf{b} c{b} bit{b} vdd 0 sg13g2_buf_2" for b in range(bench.CODE_BITS))
    return bench.preamble(run, "r1 loops opened at the gate end") + buffers + f"""
xtiemute mute vdd 0 sg13g2_tielo
vsig sig 0 dc 0
rsig sig in 50
xfront in fg1 vb mute 0 frontend
xfol1 in fg1 g1 vb vbpf vdd 0 follower
xcell1 g1 fb1 d1 src1 vbp vdd 0 apcell
xfol2 d1 fg2 g2 vb vbpf vdd 0 follower
xcell2 g2 fb2 out src2 vbp vdd 0 apcell
xrep vbr d_r vbpf vbp vdd 0 replica
xdac c4 c3 c2 c1 c0 ibias vbp ivb ivbr vdd 0 trimdac
xref ivb ivbr vb vbr vbpf ibias vdd 0 reference
* the calibration network's ladder current into vbr
xmladder vbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xwd1 d1 0 cparasitic c=20f
xwout out 0 cparasitic c=20f
xl1 src1 0 inductor
xl2 src2 0 inductor
xw1 src1 0 cparasitic c={wiring}
xw2 src2 0 cparasitic c={wiring}
cload out 0 100f
* injection at r1's gate end of each cell
vinj1 g1 fb1 dc 0 ac 0
iinj1 0 fb1 dc 0 ac 0
vinj2 g2 fb2 dc 0 ac 0
iinj2 0 fb2 dc 0 ac 0
.control
{chr(10).join(control)}
.endc
.end
"""


def loop_gain(folder, cell, wiring):
    freq, (real, imag) = bench.table(folder / f"voltage_{cell}_{wiring}.txt", 2)
    _, (real_i, imag_i) = bench.table(folder / f"current_{cell}_{wiring}.txt", 2)
    return freq, measure.return_ratio(real + 1j * imag, real_i + 1j * imag_i)


def main():
    run = bench.setting()
    cal = bench.calibrate(run)
    margins = {}
    for wiring in WIRING:
        bench.simulate(run, f"loop_{wiring}", deck(run, cal.code, wiring))
        for cell in (1, 2):
            freq, gain = loop_gain(run.folder, cell, wiring)
            margins[f"pm_cell{cell}_{wiring}_deg"] = measure.phase_margin_deg(freq, gain)
            margins[f"loop_dc_cell{cell}_{wiring}"] = float(np.real(gain[0]))
    _, worst_value = measure.worst({k: v for k, v in margins.items() if k.startswith("pm_")})
    figures = {"code_cal": cal.code, **margins, "pm_deg": worst_value}
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
