"""Model bench: replica step gains and least-ripple code of the channel, and the offset of the stored
chain (calnet and comparator) through the zero, step and strobe sequence, turned into the code that the
SAR search picks. The comparator's own offset is found at its inputs, without the stored gain. At the
least-ripple code, the cells' operating point gives the channel model, which is held against an .ac of
the same netlist."""
import re
import sys

import numpy as np

from quedal import bench, measure, model, parameters

# ac grid for the least-ripple code: 50 MHz steps still resolve the 0.3 to 3 GHz ripple
SWEEP = dict(start=0.3e9, stop=3.0e9, points=55)
# the power-up code sets the bias levels that the offset deck copies
BIAS_CODE = bench.POWER_UP_CODE

# one bit of the logic's schedule in clock cycles. the run starts from the operating point with
# zero high, which stands for the settled end of the zero phase, so it begins half a cycle before zero falls.
ZERO_FALL = 0.5
STEP_RISE = ZERO_FALL + 1
STROBE_RISE = ZERO_FALL + 3
STROBE_FALL = ZERO_FALL + 4
DECIDE = ZERO_FALL + 5
EDGE_NS = 0.1
SEARCH_SPAN_MV = 4.0
SEARCH_TRIALS = 10
CMP_SPAN_MV = 12.0
# the last gain stage's outputs sit near half the supply, about 0.62 V at typical
STAGE_LEVEL = 0.5

# model against the netlist
RESPONSE = dict(start=0.1e9, stop=5e9, points=491)
AGREEMENT_HZ = 2e9
NOISE_HZ = 2e9
# the model ends at cell 2's drain, with the output select as a load on it, so it is compared there
MODEL_OUTPUT = "xdut.d2"


def channel_deck(run):
    """Replica and divider levels with the step off and on, and the response, at each code."""
    control = bench.hold_at(bench.POWER_UP_CODE, run.vdd)
    for code in range(model.CODES):
        off = [f"echo level {code} off $&v(xdut.rstep) $&v(xdut.d_r) $&v(xdut.xcal.tap)"]
        if code == BIAS_CODE:
            off += ["echo bias $&v(xdut.vbpf) $&v(xdut.vbr) $&v(xdut.d_r)"]
        off += [f"ac lin {SWEEP['points']} {SWEEP['start']} {SWEEP['stop']}", "let h = v(out)/v(in)",
                f"wrdata response_{code:02d}.txt mag(h) cph(h)"]
        on = [f"echo level {code} on $&v(xdut.rstep) $&v(xdut.d_r) $&v(xdut.xcal.tap)"]
        control += bench.set_code(code, run.vdd) + bench.replica_step(run.vdd, off, on)
    return (bench.preamble(run, "model bench: replica steps and code sweep") + bench.channel_instance(stepped=True)
            + bench.driven(control))


def read_channel(run, log):
    levels = {}
    for code, state, rstep, drain, tap in re.findall(r"(?m)^level (\d+) (on|off) (\S+) (\S+) (\S+)", log):
        levels[(int(code), state)] = tuple(map(float, (rstep, drain, tap)))
    bias = re.findall(r"(?m)^bias (\S+) (\S+) (\S+)", log)
    if len(levels) != 2 * model.CODES or len(bias) != 1:
        raise RuntimeError(f"the channel deck printed {len(levels)} levels and {len(bias)} bias lines")

    gains, ratios, steps = {}, [], []
    for code in range(model.CODES):
        (r0, d0, t0), (r1, d1, t1) = levels[(code, "off")], levels[(code, "on")]
        if not r1 - r0 > 0:
            raise RuntimeError(f"the replica step at code {code} is {(r1 - r0) * 1e3:.2f} mV")
        gains[code] = (d0 - d1) / (r1 - r0)
        ratios.append((t0 - t1) / (r1 - r0))
        steps.append(r1 - r0)

    ripple = {}
    for code in range(model.CODES):
        freq, gain, _ = bench.read_response(run.folder / f"response_{code:02d}.txt")
        ripple[code] = measure.ripple_db(freq, gain)
    vbpf, vbr, drain = map(float, bias[0])
    return dict(gains=gains, k=float(np.mean(ratios)), step=float(np.mean(steps)), ripple=ripple,
                vbpf=vbpf, vbr=vbr, drain=drain)


def design_k():
    """The divider ratio that the channel gives its calibration network."""
    found = re.search(r"(?m)^\.subckt channel .*\bkratio=(\S+)", (bench.ROOT / "cells/channel.sp").read_text())
    if not found:
        raise RuntimeError("cells/channel.sp gives no default kratio")
    return float(found[1])


def schedule():
    """Times of the logic's phases in ns, and their waveforms through kit buffers."""
    at = {name: tick * bench.CLOCK_NS for name, tick in
          dict(zero=ZERO_FALL, step=STEP_RISE, strobe=STROBE_RISE, strobe_end=STROBE_FALL, decide=DECIDE).items()}
    edge = EDGE_NS
    lines = f"""
* schedule, through kit buffers
vzero zero_src 0 pwl(0 {{vdd}} {at['zero']}n {{vdd}} {at['zero'] + edge}n 0)
vstep step_src 0 pwl(0 0 {at['step']}n 0 {at['step'] + edge}n {{vdd}})
vstrobe strobe_src 0 pwl(0 0 {at['strobe']}n 0 {at['strobe'] + edge}n {{vdd}} {at['strobe_end']}n {{vdd}} {at['strobe_end'] + edge}n 0)
xbzero zero zero_src vdd 0 sg13g2_buf_2
xbstep stepc step_src vdd 0 sg13g2_buf_2
xbstrobe strobe strobe_src vdd 0 sg13g2_buf_2
"""
    return at, lines


# the trials step at most 100 ps: at 250 ps one mismatch sample stopped with a timestep too small
# on the bracketing trial, while the gain stages slewed
def bisection(span, stop, vdd, apply, measure):
    """Control lines of a bisection over the trial $x, bracketed by -span and span, with a fixed count of trials.
    apply sets the trial up from $x, and measure leaves the vectors difference and decided."""
    return f"""
* bracket, then bisect
set low = {-span}
set high = {span}
let trial = 0
while trial < {SEARCH_TRIALS + 2}
  if trial = 0
    set x = $low
  else
    if trial = 1
      set x = $high
    else
      let value = ($low + $high) / 2
      set x = $&value
    end
  end
{apply}
  tran 50p {stop}n 0 100p
{measure}
  meas tran decided find v(dec) at={stop - 0.1}n
  echo trial $&trial $x $&difference $&decided
  if trial > 1
    if decided > {vdd / 2}
      set high = $x
    else
      set low = $x
    end
  end
  let next = trial + 1
  set count = $&next
  destroy all
  let trial = $count
end
"""


def offset_deck(run, levels):
    """calnet and comparator alone, run through one bit of the schedule from a held reset.

    d_r is driven through the replica drain's resistance, and steps with the ladder by the tap's
    own step plus the trial difference. A bounded bisection over that difference finds the point
    where dec turns to 1."""
    at, phases = schedule()
    stop = at["decide"] - 0.2
    before_step = (at["step"] - 2, at["step"] - 0.5)
    before_strobe = (at["strobe"] - 1.5, at["strobe"] - 0.2)
    pulse = f"{at['step'] + EDGE_NS}n 0.5n 0.5n 1u 2u"
    apply = f"""  let value = $drain + $tapstep + $x
  set level = $&value
  alter @vdrain[pulse] = [ $drain $level {pulse} ]"""
    measure = f"""  meas tran d0 avg v(d_r) from={before_step[0]}n to={before_step[1]}n
  meas tran d1 avg v(d_r) from={before_strobe[0]}n to={before_strobe[1]}n
  meas tran t0 avg v(xcal.tap) from={before_step[0]}n to={before_step[1]}n
  meas tran t1 avg v(xcal.tap) from={before_strobe[0]}n to={before_strobe[1]}n
  let difference = (d1 - d0) - (t1 - t0)"""
    return bench.preamble(run, "model bench: offset of the stored chain") + phases + f"""
* bias pins at the levels of the channel at code {BIAS_CODE}, through the impedances of their stacks
vvbpf vbpf_src 0 dc {levels['vbpf']}
rvbpf vbpf_src vbpf 10k
cvbpf vbpf vdd 1.5p
vvbr vbr_src 0 dc {levels['vbr']}
rvbr vbr_src vbr 1k
cvbr vbr 0 2p

* replica drain, stepped with the ladder
vdrain drain_src 0 pulse({levels['drain']} {levels['drain']} {pulse})
rdrain drain_src d_r 1k
xwdr d_r 0 cparasitic c=15f
xwrstep rstep 0 cparasitic c=15f

xcal stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd 0 calnet k={design_k()}
xcmp cmp_p cmp_n strobe dec vdd 0 comparator

.control
* search state lives in shell variables, which survive the destroy after each run
set drain = {levels['drain']}

* the tap's own step, with d_r held
tran 50p {stop}n 0 250p
meas tran tap0 avg v(xcal.tap) from={before_step[0]}n to={before_step[1]}n
meas tran tap1 avg v(xcal.tap) from={before_strobe[0]}n to={before_strobe[1]}n
let value = tap1 - tap0
set tapstep = $&value
echo tapstep $tapstep
destroy all
{bisection(SEARCH_SPAN_MV * 1e-3, stop, run.vdd, apply, measure)}.endc
.end
"""


def comparator_deck(run):
    """The comparator alone, driven as the last gain stage of calnet drives it: the stage's loads
    behind its coupling caps, with the inputs held at vcm_cmp until zero falls. The trial steps the
    stage's outputs apart when the replica step rises, and the difference at cmp_p and cmp_n before
    the strobe is recorded, with the time from the strobe to the latch's decision."""
    at, phases = schedule()
    stop = at["decide"] - 0.2
    before_strobe = (at["strobe"] - 1.5, at["strobe"] - 0.2)
    pulse = f"{at['step'] + EDGE_NS}n 0.5n 0.5n 1u 2u"
    level = STAGE_LEVEL * run.vdd
    half = run.vdd / 2
    apply = f"""  let value = {level} + $x / 2
  set plus = $&value
  let value = {level} - $x / 2
  set minus = $&value
  alter @vstage_p[pulse] = [ {level} $plus {pulse} ]
  alter @vstage_n[pulse] = [ {level} $minus {pulse} ]"""
    measure = f"""  meas tran cp avg v(cmp_p) from={before_strobe[0]}n to={before_strobe[1]}n
  meas tran cn avg v(cmp_n) from={before_strobe[0]}n to={before_strobe[1]}n
  let difference = cp - cn
  let split = abs(v(xcmp.lat_p) - v(xcmp.lat_n))
  meas tran strobed when v(strobe)={half} rise=1
  meas tran resolved when split={half} rise=1
  let took = resolved - strobed
  echo decision $&trial $&took"""
    return bench.preamble(run, "model bench: comparator offset at its own inputs") + phases + f"""
* last gain stage: its loads at its output level, and its coupling caps
vstage_p stage_p_src 0 pulse({level} {level} {pulse})
vstage_n stage_n_src 0 pulse({level} {level} {pulse})
xload_p stage_p_src stage_p 0 rppd w=0.5u l=50u
xload_n stage_n_src stage_n 0 rppd w=0.5u l=50u
xc_p stage_p cmp_p cap_cmim w=12.9u l=12.9u
xc_n stage_n cmp_n cap_cmim w=12.9u l=12.9u
xw_p cmp_p 0 cparasitic c=10f
xw_n cmp_n 0 cparasitic c=10f

* vcm_cmp through its divider's impedance, and the reset switches
vcm cm_src 0 dc {{0.2 * vdd}}
rcm cm_src vcm_cmp 8.7k
xcm_cap vcm_cmp 0 cap_cmim w=18u l=18u
xrst_p cmp_p zero vcm_cmp 0 sg13_lv_nmos w=0.5u l=0.13u
xrst_n cmp_n zero vcm_cmp 0 sg13_lv_nmos w=0.5u l=0.13u

xcmp cmp_p cmp_n strobe dec vdd 0 comparator

.control
{bisection(CMP_SPAN_MV * 1e-3, stop, run.vdd, apply, measure)}.endc
.end
"""


def read_offset(log, vdd, span_mv=SEARCH_SPAN_MV):
    """The input difference at which dec turns to 1, in volts, from the bisection's trials."""
    trials = [(int(float(n)), float(x), float(difference), float(dec) > vdd / 2)
              for n, x, difference, dec in re.findall(r"(?m)^trial (\S+) (\S+) (\S+) (\S+)\s*$", log)]
    if len(trials) != SEARCH_TRIALS + 2:
        raise RuntimeError(f"the offset deck printed {len(trials)} of {SEARCH_TRIALS + 2} trials")
    (_, _, _, low_dec), (_, _, _, high_dec) = trials[0], trials[1]
    if low_dec or not high_dec:
        raise RuntimeError(f"the offset lies outside +-{span_mv} mV (dec {int(low_dec)} and {int(high_dec)} at the ends)")
    ones = [difference for _, _, difference, dec in trials if dec]
    zeros = [difference for _, _, difference, dec in trials if not dec]
    return (min(ones) + max(zeros)) / 2


def read_decision(log):
    """The longest time from the strobe to the latch's decision over the trials, in seconds."""
    times = [float(took) for took in re.findall(r"(?m)^decision \S+ (\S+)\s*$", log)]
    if len(times) != SEARCH_TRIALS + 2:
        raise RuntimeError(f"the comparator deck printed {len(times)} of {SEARCH_TRIALS + 2} decision times")
    if not all(0 < took < (STROBE_FALL - STROBE_RISE) * bench.CLOCK_NS * 1e-9 for took in times):
        raise RuntimeError(f"a decision took {max(times) * 1e9:.2f} ns, beyond the strobe")
    return max(times)


def operating_deck(run, code, keys, expressions):
    """Operating point, pin response and pin-referred noise at one code."""
    control = parameters.operating_point(run, code, keys, expressions) + [
               f"ac lin {RESPONSE['points']} {RESPONSE['start']} {RESPONSE['stop']}", f"let h = v({MODEL_OUTPUT})/v(in)",
               "wrdata response_model.txt mag(h) cph(h)",
               f"ac lin 1 {NOISE_HZ} {NOISE_HZ}", f"let pin = mag(v({MODEL_OUTPUT})/v(in))", "echo pin_gain $&pin",
               f"noise v({MODEL_OUTPUT}) vsig lin 1 {NOISE_HZ} {NOISE_HZ}", "echo output_noise $&onoise_spectrum"]
    return (bench.preamble(run, "model bench: operating point of the cells") + bench.channel_instance()
            + bench.driven(control, source_noise=False))


def agreement(run, code):
    """The model built from the operating point at code, and the same netlist's .ac and .noise."""
    circuit = parameters.bench_circuit(run)
    expressions = parameters.probes(circuit)
    keys = list(expressions)
    log = bench.simulate(run, "operating", operating_deck(run, code, keys, expressions))
    channel, folded = parameters.channel(circuit, parameters.read_values(log, keys, code), run.temp)

    freq, gain_db, phase = bench.read_response(run.folder / "response_model.txt")
    pin_gain = float(re.search(r"(?m)^pin_gain (\S+)", log)[1])
    output_noise = float(re.search(r"(?m)^output_noise (\S+)", log)[1])
    predicted = model.response(freq, channel)
    noise, shares = model.input_noise(NOISE_HZ, channel)

    netlist_delay = measure.group_delay(freq, phase)
    model_delay = model.delay(freq, predicted)
    model_gain_db = 20 * np.log10(np.abs(predicted))
    figures = {
        "gd_2g_ac_ps": measure.at(freq, netlist_delay, AGREEMENT_HZ) * 1e12,
        "gd_2g_model_ps": measure.at(freq, model_delay, AGREEMENT_HZ) * 1e12,
    }
    figures["gd_err_pct"] = 100 * abs(figures["gd_2g_model_ps"] / figures["gd_2g_ac_ps"] - 1)
    for source, delay, gain in (("ac", netlist_delay, gain_db), ("model", model_delay, model_gain_db)):
        figures[f"gd_1g_{source}_ps"] = measure.at(freq, delay, 1e9) * 1e12
        figures[f"gd_dev_{source}_pct"] = measure.delay_deviation_pct(freq, delay)
        figures[f"ripple_{source}_db"] = measure.ripple_db(freq, gain)
    figures["folded_ff"] = folded * 1e15
    figures["noise_2g_ac_nv"] = measure.input_referred(output_noise, pin_gain) * 1e9
    figures["noise_2g_model_nv"] = noise * 1e9
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        figures[f"noise_share_{name}_pct"] = 100 * share
    for number, stage in enumerate(channel.stages, 1):
        figures |= {f"stage{number}_gm1_ms": stage.gm1 * 1e3, f"stage{number}_r1_ohm": stage.r1,
                    f"stage{number}_ro_ohm": stage.ro, f"stage{number}_follower_gain": stage.follower_gain,
                    f"stage{number}_c_d_ff": stage.c_d * 1e15, f"stage{number}_cgs1_ff": stage.cgs1 * 1e15}

    # the bare closed form with the same gm1, r1, ro, drain capacitance and inductance
    closed = np.prod([model.allpass(freq, stage.gm1, stage.r1, stage.ro, stage.c_d, stage.inductance)
                      for stage in channel.stages], axis=0)
    figures["gd_2g_closed_ps"] = measure.at(freq, model.delay(freq, closed), AGREEMENT_HZ) * 1e12

    # for the datasheet's curves
    np.savetxt(run.folder / "model_response.txt", np.column_stack([freq, gain_db, netlist_delay, model_gain_db, model_delay]),
               header="freq gain_ac_db delay_ac_s gain_model_db delay_model_s")
    return figures


def main():
    run = bench.setting()
    levels = read_channel(run, bench.simulate(run, "channel", channel_deck(run)))
    offset = read_offset(bench.simulate(run, "offset", offset_deck(run, levels)), run.vdd)
    log = bench.simulate(run, "comparator", comparator_deck(run))
    comparator = read_offset(log, run.vdd, CMP_SPAN_MV)

    gains, k, step = levels["gains"], levels["k"], levels["step"]
    best = measure.least_ripple_code(levels["ripple"])
    picked = model.search(gains, k, step, offset)
    figures = {
        "cmp_offset_mv": comparator * 1e3,
        "cmp_decide_ns": read_decision(log) * 1e9,
        "stored_offset_mv": offset * 1e3,
        "k_ratio": k,
        "step_mv": step * 1e3,
        "replica_gain_err": gains[best] - k,
        "lsb_at_comparator_mv": model.input_per_lsb(gains, step, best) * 1e3,
        "code_model": picked,
        "code_best": best,
        "code_err_lsb": model.code_error(gains, k, step, offset, best),
    }
    figures |= {f"replica_gain_{code:02d}": gain for code, gain in gains.items()}
    figures |= agreement(run, best)
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
