"""Loop bench: calibration, then each cell's R1 loop by double injection at R1's gate end, and each
servo's loop by double injection at its output: the cells' servos at the follower's bias end of rb,
the replica's servo at vbr while it tracks, and the follower bias amplifier between its output and vbpf, through
which every path of that loop passes. The replica's servo is also run through its hold and the first step on
the channel, and its step gain at the strobe is held against the gain with an ideal hold."""
import re
import sys

import numpy as np

from quedal import bench, measure

WIRING = ("40f", "600f")
# name: (series source, node that the loop starts from, node that it returns to)
R1_LOOPS = {"cell1": ("vinj1", "g1", "fb1"), "cell2": ("vinj2", "g2", "fb2")}
SERVO_LOOPS = {"servo1": ("vinjs1", "vs1", "vs1s"), "servo2": ("vinjs2", "vs2", "vs2s"), "servor": ("vinjr", "vbr", "vbrs"),
               "bias": ("vinjf", "vbpf", "vbpf_drive")}


def injection(loops, name, sweep, wiring):
    """Control lines of one double injection: series voltage, then shunt current, every other source off."""
    source, start, back = loops[name]
    current = "i" + source[1:]
    off = [f"alter {other[0]} acmag = 0" for key, other in loops.items() if key != name]
    off += [f"alter {'i' + other[0][1:]} acmag = 0" for key, other in loops.items() if key != name]
    return off + [f"alter {source} acmag = 1", f"alter {current} acmag = 0", sweep,
                  f"let tv = -v({back})/v({start})",
                  f"wrdata voltage_{name}_{wiring}.txt real(tv) imag(tv)", "destroy all",
                  f"alter {source} acmag = 0", f"alter {current} acmag = 1", sweep,
                  f"let ib = -i({source})", "let ti = (1 - ib)/ib",
                  f"wrdata current_{name}_{wiring}.txt real(ti) imag(ti)", "destroy all",
                  f"alter {current} acmag = 0"]


def deck(run, code, wiring):
    control = bench.set_code(code, run.vdd)
    for name in R1_LOOPS:
        control += injection(R1_LOOPS, name, "ac dec 40 1e6 2e11", wiring)
    if wiring == WIRING[0]:
        for name in SERVO_LOOPS:
            control += injection(SERVO_LOOPS, name, "ac dec 40 1e2 1e9", wiring)
    buffers = "\n".join(f"vbit{b} bit{b} 0 dc 0\nxbuf{b} c{b} bit{b} vdd 0 sg13g2_buf_2" for b in range(bench.CODE_BITS))
    sources = "\n".join(f"{source} {start} {back} dc 0 ac 0\ni{source[1:]} 0 {back} dc 0 ac 0"
                        for source, start, back in [*R1_LOOPS.values(), *SERVO_LOOPS.values()])
    return bench.preamble(run, "r1 and servo loops opened by double injection") + buffers + f"""
xtiemute mute vdd 0 sg13g2_tielo
xtiezero zero vdd 0 sg13g2_tiehi
xtiestep stepc vdd 0 sg13g2_tielo
xtiehold hold vdd 0 sg13g2_tielo
vsig sig 0 dc 0
rsig sig in 50
xfront in mute 0 frontend
xfol1 in fg1 g1 vs1 vbpf vdd 0 follower
xcell1 g1 fb1 d1 src1 vbp vdd 0 apcell
xservo1 d1 g1 vs1s ibias vdd 0 servo
xfol2 d1 fg2 g2 vs2 vbpf vdd 0 follower
xcell2 g2 fb2 out src2 vbp vdd 0 apcell
xservo2 out g2 vs2s ibias vdd 0 servo
xrep rstep d_r g_r vbpf vbp vdd 0 replica
xservor d_r g_r hold held vbrs ibias vdd 0 replica_servo
xdac c4 c3 c2 c1 c0 ibias vbp ivb ivbr vdd 0 trimdac
xref ivb ivbr vb vbr vbpf ibias vbpf_drive vdd 0 reference
xcal stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd 0 calnet
xwd1 d1 0 cparasitic c=20f
xwout out 0 cparasitic c=20f
xl1 src1 0 inductor scale={{lscale}}
xl2 src2 0 inductor scale={{lscale}}
xw1 src1 0 cparasitic c={wiring}
xw2 src2 0 cparasitic c={wiring}
cload out 0 100f
* double injection points
{sources}
.nodeset {bench.STACK_NODESET.format(prefix="")}
.control
{bench.OP_FALLBACK}
{chr(10).join(control)}
.endc
.end
"""


def loop_gain(folder, name, wiring):
    freq, (real, imag) = bench.table(folder / f"voltage_{name}_{wiring}.txt", 2)
    _, (real_i, imag_i) = bench.table(folder / f"current_{name}_{wiring}.txt", 2)
    return freq, measure.return_ratio(real + 1j * imag, real_i + 1j * imag_i)


def margins(folder):
    figures = {}
    for wiring in WIRING:
        for name in R1_LOOPS:
            freq, gain = loop_gain(folder, name, wiring)
            figures[f"pm_{name}_{wiring}_deg"] = measure.phase_margin_deg(freq, gain)
            figures[f"loop_dc_{name}_{wiring}"] = float(np.real(gain[0]))
    for name in SERVO_LOOPS:
        freq, gain = loop_gain(folder, name, WIRING[0])
        figures[f"pm_{name}_deg"] = measure.phase_margin_deg(freq, gain)
        figures[f"unity_{name}_mhz"] = measure.unity_crossing_hz(freq, gain) / 1e6
        figures[f"loop_dc_{name}"] = float(np.real(gain[0]))
    return figures


# the first bit of the logic's schedule at the power-up code: hold rises one cycle before zero falls,
# then the step and the strobe
HOLD_NS = 10.0
STEP_NS = HOLD_NS + 20.0
STROBE_NS = HOLD_NS + 40.0


def gain_deck(run, codes):
    """The replica's step gain at each code with an ideal hold of the level tracked at the power-up code."""
    control = bench.hold_at(bench.POWER_UP_CODE, run.vdd)
    for code in codes:
        off = [f"echo level {code} off $&v(xdut.rstep) $&v(xdut.d_r)"]
        on = [f"echo level {code} on $&v(xdut.rstep) $&v(xdut.d_r)"]
        control += bench.set_code(code, run.vdd) + bench.replica_step(run.vdd, off, on)
    return bench.preamble(run, "replica step gains") + bench.channel_instance(stepped=True) + bench.driven(control)


def read_gains(log, codes):
    levels = {(int(code), state): (float(step), float(drain)) for code, state, step, drain
              in re.findall(r"(?m)^level (\d+) (on|off) (\S+) (\S+)\s*$", log)}
    if len(levels) != 2 * len(codes):
        raise RuntimeError(f"the gain deck printed {len(levels)} of {2 * len(codes)} levels")
    return {code: (levels[(code, "off")][1] - levels[(code, "on")][1]) / (levels[(code, "on")][0] - levels[(code, "off")][0])
            for code in codes}


def bit_deck(run, code):
    """The first bit on the replica from a tracking operating point: hold, then the step."""
    instance = bench.channel_instance(stepped=True)
    for source, at in (("vhold holdraw", HOLD_NS), ("vstep stepraw", STEP_NS)):
        instance = instance.replace(f"{source} 0 dc 0", f"{source} 0 pwl(0 0 {at}n 0 {at + 0.1}n {{vdd}})")
    waves = "v(xdut.rstep) v(xdut.d_r)"
    control = [*bench.set_code(code, run.vdd), f"tran 50p {STROBE_NS}n 0 100p", f"linearize {waves}", "set wr_singlescale",
               f"wrdata bit.txt {waves}"]
    return bench.preamble(run, "replica servo through its hold") + instance + bench.driven(control)


def hold_step_lsb(run):
    """The replica's step gain at the strobe after a real hold, against the gain with an ideal hold, in lsb
    of its gain per code."""
    code = bench.POWER_UP_CODE
    ideal = read_gains(bench.simulate(run, "gains", gain_deck(run, (code - 1, code, code + 1))), (code - 1, code, code + 1))
    bench.simulate(run, "bit", bit_deck(run, code))
    data = np.loadtxt(run.folder / "bit.txt", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise RuntimeError(f"bit.txt has shape {data.shape}")
    time, step, drain = data[:, 0] * 1e9, data[:, 1], data[:, 2]
    before, after = STEP_NS - 0.5, STROBE_NS - 0.5
    gain = (np.interp(before, time, drain) - np.interp(after, time, drain)) / (np.interp(after, time, step) - np.interp(before, time, step))
    return abs(gain - ideal[code]) / (abs(ideal[code + 1] - ideal[code - 1]) / 2)


def main():
    run = bench.setting()
    cal = bench.calibrate(run)
    for wiring in WIRING:
        bench.simulate(run, f"loop_{wiring}", deck(run, cal.code, wiring))
    figures = {"code_cal": cal.code, **margins(run.folder)}
    figures["servor_hold_step_lsb"] = hold_step_lsb(bench.merged(run))
    figures["pm_deg"] = measure.worst({k: v for k, v in figures.items() if k.startswith("pm_cell")})[1]
    figures["pm_servo_deg"] = measure.worst({k: figures[k] for k in ("pm_servo1_deg", "pm_servo2_deg")})[1]
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
