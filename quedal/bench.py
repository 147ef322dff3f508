"""Decks of the command benches: calibration transient, forced-code sweeps, and their runs under signoff."""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from quedal import fingers

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["channel", "quedal"]
CLOCK_NS = 10.0
RAMP_US = 0.2
# minimum reset time after vdd is valid: twice the slowest bias settling (vbr, 257 ns at slow_cold)
RESET_US = 0.5
POWER_UP_CODE = 16
SUPPLY_PIN_OHM = 0.5
# calibration waveforms, in the order read_calibration takes them
WAVES = "v(clk) v(rst_n) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) v(vdd_src) v(vdd)"
CODE_BITS = 5
# starting guess for the vb and vbr stacks, which sit near 0.1 V behind their sink loops. from 0 V the
# operating point often fell back to a transient at ss, -40 C and 1.32 V; the guess only seeds the iterations
STACK_NODESET = "v({prefix}vbr)=0.08 v({prefix}vb)=0.08"
# where gmin and source stepping fail, ngspice finds the operating point by a 10 us transient. at ss, -40 C and
# 1.32 V that run stopped at code 31 with a timestep too small. with the supplies ramped over its first 2 us it
# finished at all 32 codes (11 of them by the transient), and codes 0 to 21 read within 0.03 dB and 2 mrad of
# the unramped run
OP_FALLBACK = "optran 1 1 1 100n 10u 2u"
# the slow state of the signal path: each follower's gate on its coupling capacitor, and each cell servo's
# output and integrator. the calibration writes it, and the settling after done starts from it
STATE_FILE = "servo_state.txt"
# the replica servo's held node is forced through rheld, which is open unless a step is being held
OPEN_OHM = 1e12
KRATIO = None  # the design value is the default in cells/quedal.sp and cells/channel.sp


@dataclass
class Setting:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    # where the benches of one run keep the decks that they share; None shares nothing
    store: Path | None = None


def setting():
    """The corner and files that signoff hands a command bench. Missing ones stop the bench. The shared store
    lies in the run's own folder (RUN/spec/BENCH/CORNER), which signoff empties at every run."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Setting(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder.parents[2] / "shared")
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


def preamble(run, title, supply=True, lscale=None):
    includes = [f'.include "{run.header}"', f'.include "{STDCELLS}"', f'.include "{run.netlist}"']
    includes += [f'.include "{ROOT / "cells" / (level + ".sp")}"' for level in LEVELS]
    scale = inductor_scale() if lscale is None else lscale
    lines = [title, *includes, ".options method=gear reltol=1e-4", f".param lscale={scale}"]
    lines += ["vdd vdd 0 {vdd}"] if supply else []
    return "\n".join(lines) + "\n"


def inductor_scale():
    """The off-core inductors' spread, a parameter of the crossings' corners."""
    return float(os.environ.get("SIGNOFF_LSCALE", "1"))


def simulate(run, name, deck, minutes=60):
    """Run one deck in the bench's folder. Any error voids the figures, so it raises. minutes only guards
    against a hung run: ngspice ends a run that fails to converge by its own iteration counts."""
    path = run.folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run.folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice ran past {minutes} minutes")
    log = done.stdout + done.stderr
    (run.folder / f"{name}.log").write_text(log)
    bad = re.search(r"(?im)^.*\b(error|timestep too small|aborted|no such vector|cannot open)\b.*$", log)
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)}), see {run.folder / name}.log")
    return log


# a figure line as report writes it
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$")


def report(figures):
    """Figures as signoff reads them, one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def table(path, columns):
    """Columns of an ngspice wrdata file, which repeats the scale before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise RuntimeError(f"{path} holds {data.shape} where {columns} vectors were written")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# calibration out of a supply ramp, logic in the loop

def servo_state_nodes(run, channel):
    """The slow nodes under the channel instance named channel. Magic names a net inside the drawn core
    by its path, joined with underscores."""
    inner = "_" if "xservo1_out" in run.netlist.read_text() else "."
    return [f"{channel}.fg1", f"{channel}.xcore.fg2", f"{channel}.vs1", f"{channel}.vs2",
            f"{channel}.xcore.xservo1{inner}out", f"{channel}.xcore.xservo2{inner}out"]


def calibration_deck(run, kratio=KRATIO):
    release = (RAMP_US + RESET_US) * 1e-6
    stop = release + 66 * CLOCK_NS * 1e-9 + 150e-9
    k = f" kratio={kratio}" if kratio is not None else ""
    state = " ".join(f"v({node})" for node in servo_state_nodes(run, "xdut.xchan"))
    return preamble(run, "calibration from a supply ramp", supply=False) + f"""
.param tramp={RAMP_US}u trel={release}
vdd_ramp vdd_src 0 pwl(0 0 {{tramp}} {{vdd}})
* supply pin: bond and package resistance
rsupply vdd_src vdd {SUPPLY_PIN_OHM}
vclk clk_src 0 pulse(0 {{vdd}} 5n 100p 100p {CLOCK_NS / 2 - 0.1}n {CLOCK_NS}n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {{trel}} 0 {{trel+200p}} {{vdd}})
rrst rst_src rst_n 50
vsig sig 0 dc 0
rsig sig in 50
xdut in out src1 src2 clk rst_n done c4 c3 c2 c1 c0 vdd 0 quedal{k}
xl1 src1 0 inductor scale={{lscale}}
xl2 src2 0 inductor scale={{lscale}}
* inductor wiring
xw1 src1 0 cparasitic c=40f
xw2 src2 0 cparasitic c=40f
cload out 0 100f
.control
set wr_singlescale
set wr_vecnames
tran 100p {stop} 0 500p
linearize {WAVES} {state}
wrdata calibration.txt {WAVES}
wrdata {STATE_FILE} {state}
.endc
.end
"""


@dataclass
class Calibration:
    code: int
    done: int
    cycles: int
    power_mw: float
    finish: float | None = None


def read_calibration(path, vdd):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 11 or data.shape[0] < 100:
        raise RuntimeError(f"{path}: calibration waveform has shape {data.shape}")
    time, clk, rst_n, done, *bits, source, supply = data.T
    current = (source - supply) / SUPPLY_PIN_OHM
    half = vdd / 2
    release = _first_rise(time, rst_n, half)
    if release is None:
        raise RuntimeError("reset was never released")
    finish = _first_rise(time, done, half, after=release)
    code = sum(int(bit[-1] > half) << (CODE_BITS - 1 - n) for n, bit in enumerate(bits))
    if finish is None:
        # no end of calibration: the cycle count is the whole run, and power is taken over its last 100 ns
        tail = time > time[-1] - 100e-9
        return Calibration(code, 0, int(round((time[-1] - release) / (CLOCK_NS * 1e-9))), float(np.mean(current[tail] * source[tail]) * 1e3))
    rising = np.nonzero((clk[:-1] < half) & (clk[1:] >= half))[0]
    edges = time[rising + 1]
    cycles = int(np.sum((edges > release) & (edges <= finish)))
    stays = bool(np.all(done[time >= finish + 1e-9] > half))
    window = (time > finish + 20e-9) & (time <= time[-1])
    power = float(np.mean(current[window] * source[window]) * 1e3)
    return Calibration(code, int(stays), cycles, power, finish)


def state_at(path, nodes, when):
    """The slow nodes' levels at time when, from the calibration's state file."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(nodes) or data.shape[0] < 100:
        raise RuntimeError(f"{path}: state waveform has shape {data.shape}")
    if not data[0, 0] <= when <= data[-1, 0]:
        raise RuntimeError(f"{path}: {when:.4g} s lies outside the run")
    return {node: float(np.interp(when, data[:, 0], data[:, 1 + n])) for n, node in enumerate(nodes)}


def _first_rise(time, wave, level, after=0.0):
    above = (wave >= level) & (time > after)
    start = np.nonzero(above & np.concatenate([[False], wave[:-1] < level]))[0]
    return float(time[start[0]]) if len(start) else None


def compile_logic(folder):
    """The SAR logic for d_cosim, built from source into the run folder, where its model looks for it."""
    done = subprocess.run(["iverilog", "-g2012", "-s", "quedal_cal", "-o", str(folder / "quedal_cal.vvp"), str(ROOT / "rtl/quedal_cal.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")


def merged(run):
    """The run with the drawn core's parallel fingers merged into ng devices. The DC operating point is the
    same in both forms, and the merged transient is about ten times faster."""
    path = run.folder / "merged.spice"
    path.write_text(fingers.merge(run.netlist.read_text(), within="core"))
    return replace(run, netlist=path)


def calibrate(run, kratio=KRATIO, form="merged"):
    """Calibration out of a supply ramp, on the merged core unless form is "extracted". The benches of one
    signoff run share it at each corner: the first to reach the deck runs it, and the others wait for it and
    take its files."""
    compile_logic(run.folder)
    target = merged(run) if form == "merged" else run
    deck = calibration_deck(target, kratio)
    inputs = [run.header, target.netlist, ROOT / "rtl/quedal_cal.sv", STDCELLS, *(ROOT / "cells" / f"{level}.sp" for level in LEVELS)]
    with shared(run, "calibration", deck, inputs, ["calibration.sp", "calibration.log", "calibration.txt", STATE_FILE]) as fresh:
        if fresh:
            simulate(target, "calibration", deck)
    return read_calibration(run.folder / "calibration.txt", run.vdd)


def deck_key(run, deck, inputs):
    """A digest of the deck with its folder left out, and of every file that it reads but for comment lines,
    which name the bench."""
    digest = hashlib.sha256(deck.replace(str(run.folder), ".").encode())
    for path in inputs:
        text = Path(path).read_text()
        digest.update(b"\0" + "\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    return digest.hexdigest()[:16]


@contextmanager
def shared(run, name, deck, inputs, files):
    """Yields True where this bench must run the deck, and then keeps its files for the other benches of the
    run; yields False where another bench has run the same deck on the same inputs, and its files are copied
    into this folder, with NAME.shared naming the folder that ran it. A bench whose run fails keeps nothing,
    and the next one runs the deck itself."""
    if run.store is None:
        yield True
        return
    store = run.store / f"{run.corner}-{name}-{deck_key(run, deck, inputs)}"
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "complete").exists():
            for file in files:
                shutil.copy(store / file, run.folder / file)
            (run.folder / f"{name}.shared").write_text(f"{name} was run in {(store / 'complete').read_text()}\n")
            yield False
            return
        yield True
        for file in files:
            shutil.copy(run.folder / file, store / file)
        (store / "complete").write_text(str(run.folder))


# forced-code channel, logic outputs held by kit buffers

def channel_instance(kratio=KRATIO, mute=0, stepped=False, long=0, nodeset=True):
    """The channel with its code forced through kit buffers and the replica's servo tracking. With stepped,
    vstep drives the replica step and vhold the servo's hold, and vheld can force the held node through rheld.
    long=1 selects the four-cell delay. Without nodeset the stacks get no starting guess, for a deck whose
    .ic must hold: where the guess makes the operating point fall back to a transient, that drops the .ic."""
    k = f" kratio={kratio}" if kratio is not None else ""
    k += " long=1" if long else ""
    lines = [f"vbit{b} bit{b} 0 dc 0" for b in range(CODE_BITS)]
    lines += [f"xbuf{b} c{b} bit{b} vdd 0 sg13g2_buf_2" for b in range(CODE_BITS)]
    if stepped:
        step = ["vstep stepraw 0 dc 0", "xbufstep stepc stepraw vdd 0 sg13g2_buf_2",
                "vhold holdraw 0 dc 0", "xbufhold hold holdraw vdd 0 sg13g2_buf_2",
                "vheld heldforce 0 dc 0", f"rheld heldforce xdut.held {OPEN_OHM:g}"]
    else:
        step = ["xtiestep stepc vdd 0 sg13g2_tielo", "xtiehold hold vdd 0 sg13g2_tielo"]
    lines += ["xtiezero zero vdd 0 sg13g2_tiehi", *step, "xtiestrobe strobe vdd 0 sg13g2_tielo",
              f"xtiemute mute vdd 0 sg13g2_{'tiehi' if mute else 'tielo'}",
              f"xdut in out src1 src2 c4 c3 c2 c1 c0 stepc zero strobe hold mute dec vdd 0 channel{k}",
              "xl1 src1 0 inductor scale={lscale}", "xl2 src2 0 inductor scale={lscale}",
              "xw1 src1 0 cparasitic c=40f", "xw2 src2 0 cparasitic c=40f",
              "cload out 0 100f"]
    if nodeset:
        lines.append(f".nodeset {STACK_NODESET.format(prefix='xdut.')}")
    return "\n".join(lines) + "\n"


def driven(control, source_noise=True):
    """A 50 ohm source at the input, then the control lines. Without source_noise the source
    resistor is noiseless, so .noise refers the channel's own noise to the pin."""
    noisy = "" if source_noise else " noisy=0"
    return f"""
vsig sig 0 dc 0 ac 2
rsig sig in 50{noisy}
.control
{OP_FALLBACK}
{chr(10).join(control)}
.endc
.end
"""


def set_code(code, vdd):
    return [f"alter vbit{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(CODE_BITS)]



def hold_at(code, vdd):
    """Control lines that let the replica's servo track at code, then hold what it found, as the logic does
    from the first bit on. A held node floats in an operating point, so the level is forced there."""
    return [*set_code(code, vdd), "alter vstep dc = 0", "alter vhold dc = 0", f"alter rheld = {OPEN_OHM:g}", "op",
            "let held = v(xdut.held)", "alter vheld dc = $&held", "destroy all", f"alter vhold dc = {vdd}", "alter rheld = 1"]


def replica_step(vdd, off, on):
    """Control lines of the replica step with the servo held: an operating point with the step off, then
    one with it on. off and on are the lines to run after each."""
    return ["alter vstep dc = 0", "op", *off, "destroy all", f"alter vstep dc = {vdd}", "op", *on, "destroy all"]


def response_deck(run, codes, start=0.1e9, stop=5e9, points=491, kratio=KRATIO, long=0):
    """Pin-to-output response at each code, one file a code."""
    control = []
    for code in codes:
        control += set_code(code, run.vdd)
        control += [f"ac lin {points} {start} {stop}", "let h = v(out)/v(in)", f"wrdata response_{code:02d}.txt mag(h) cph(h)", "destroy all"]
    return preamble(run, "forced-code response") + channel_instance(kratio, long=long) + driven(control)


def read_response(path):
    freq, (magnitude, phase) = table(path, 2)
    return freq, 20 * np.log10(magnitude), phase


def code_sweep(run):
    """Frequency, gain in dB and phase at every code."""
    codes = range(2 ** CODE_BITS)
    simulate(run, "response", response_deck(run, codes))
    return {code: read_response(run.folder / f"response_{code:02d}.txt") for code in codes}
