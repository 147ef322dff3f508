"""Channel bench: calibration with the logic in the loop, then the response at the chosen code and at all 32,
the settling of the cells' servos after done, and the mute."""
import re
import sys

import numpy as np

from quedal import bench, measure

# after done the servos start from the state that the calibration left, and settle with the mute released
SETTLE_US = 30.0
SETTLE_SAMPLES = 60
SETTLE_PCT = 1.0
SERVO_NODES = ("xdut.vs1", "xdut.vs2")
FOLLOWER_GATES = "v(xdut.fg1) v(xdut.xcore.fg2)"
MUTE_BAND = (0.3e9, 3e9)
# the followers' gates at the start of the settling run against the state at done
START_TOLERANCE_V = 1e-3


def guess_deck(run, final):
    """The operating point at the final code, whose every node level starts the settling run's iterations."""
    control = [*bench.set_code(final, run.vdd), "op", "print all"]
    return bench.preamble(run, "operating point at the final code") + bench.channel_instance(nodeset=False) + bench.driven(control)


def settle_deck(run, final, state, guess):
    """A transient of the followers' gates from the levels at done, with the code at its final value and the
    logic's other outputs as it holds them after done. The clock is left out, because the logic no longer moves.
    The slow nodes are held at their levels at done by .ic for the operating point, and every other node is
    seeded from guess, the settled operating point, without which that point fell back to a transient at
    slow_cold, which drops the .ic."""
    start = " ".join(f"v({node})={level:.6g}" for node, level in state.items())
    seeds = [f"v({node})={level}" for node, level in guess.items() if node not in state]
    nodeset = "".join(".nodeset " + " ".join(seeds[i:i + 20]) + "\n" for i in range(0, len(seeds), 20))
    control = [*bench.set_code(final, run.vdd), f"tran 20n {SETTLE_US}u 0 20n", f"linearize {FOLLOWER_GATES}",
               "set wr_singlescale", f"wrdata settle.txt {FOLLOWER_GATES}"]
    return (bench.preamble(run, "servo settling after done") + bench.channel_instance(nodeset=False) + f".ic {start}\n"
            + nodeset + bench.driven(control))


def node_levels(log):
    """Node levels of an operating point's print all, without branch currents and device-internal nodes."""
    levels = {name: value for name, value in re.findall(r"(?m)^([A-Za-z][\w.]*) = (\S+)$", log) if "#" not in name}
    if len(levels) < 100:
        raise RuntimeError(f"the operating point at the final code printed {len(levels)} node levels")
    return levels


def delay_deck(run, code, levels):
    """The delay at 1 GHz with each follower's gate level forced through its servo's output, where the
    operating point puts the gate, since its bias resistor carries no dc current."""
    control = bench.set_code(code, run.vdd)
    for number, level in enumerate(levels):
        control += [f"alter vforce{k + 1} dc = {value}" for k, value in enumerate(level)]
        control += ["ac lin 3 0.99e9 1.01e9", "let h = v(out)/v(in)", f"wrdata delay_{number:03d}.txt cph(h)", "destroy all"]
    force = "".join(f"vforce{k + 1} force{k + 1} 0 dc 0\nrforce{k + 1} force{k + 1} {node} 1\n" for k, node in enumerate(SERVO_NODES))
    return bench.preamble(run, "delay at 1 ghz with the follower gates forced") + bench.channel_instance() + force + bench.driven(control)


def settling_us(run, cal):
    """Time from done until the delay at 1 GHz stays within 1% of its final value, from the state at done."""
    if not cal.done:
        raise RuntimeError("calibration never finished, so there is no state at done to settle from")
    merged = bench.merged(run)
    state = bench.state_at(run.folder / bench.STATE_FILE, bench.servo_state_nodes(merged, "xdut.xchan"), cal.finish)
    channel_state = {node.replace("xdut.xchan.", "xdut.", 1): level for node, level in state.items()}
    guess = node_levels(bench.simulate(merged, "settle_guess", guess_deck(merged, cal.code)))
    bench.simulate(merged, "settle", settle_deck(merged, cal.code, channel_state, guess))
    data = np.loadtxt(run.folder / "settle.txt", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < SETTLE_SAMPLES:
        raise RuntimeError(f"settle.txt has shape {data.shape}")
    time, levels = data[:, 0], data[:, 1:]
    start = np.array([channel_state["xdut.fg1"], channel_state["xdut.xcore.fg2"]])
    if np.any(np.abs(levels[0] - start) > START_TOLERANCE_V):
        raise RuntimeError(f"the settling run starts the followers' gates at {levels[0]} V, not at the state at done "
                           f"{start} V, so its operating point did not hold the .ic")
    picks = np.unique(np.searchsorted(time, np.r_[0, np.geomspace(time[-1] / 1000, time[-1], SETTLE_SAMPLES)]).clip(0, len(time) - 1))
    # on the merged form, as the settling run: its delay at 1 GHz reads about 12% below the extracted form's
    # (the overlap terms), but its approach to its own final value is the same, and its operating points are
    # six times faster
    bench.simulate(merged, "delay", delay_deck(merged, cal.code, levels[picks]))
    delays = []
    for number in range(len(picks)):
        freq, (phase,) = bench.table(run.folder / f"delay_{number:03d}.txt", 1)
        delays.append(measure.at(freq, measure.group_delay(freq, phase), 1e9))
    delays = np.array(delays)
    if np.any(np.abs(delays[-3:] / delays[-1] - 1) * 100 > SETTLE_PCT):
        raise RuntimeError(f"the delay at 1 GHz is still moving by over {SETTLE_PCT}% near the end of the {SETTLE_US} us run")
    return measure.settled_after(time[picks], delays, SETTLE_PCT) * 1e6, float(abs(delays[0] / delays[-1] - 1) * 100)


def mute_deck(run, code, mute):
    """Gain from the source's emf to the output, with the mute at one level."""
    control = bench.set_code(code, run.vdd)
    control += [f"ac lin 55 {MUTE_BAND[0]:g} {MUTE_BAND[1]:g}", "let h = v(out)/v(sig)", f"wrdata mute_{mute}.txt mag(h)", "destroy all"]
    return bench.preamble(run, f"gain from the source, mute at {mute}") + bench.channel_instance(mute=mute) + bench.driven(control)


def mute_attenuation_db(run, code):
    gains = {}
    for mute in (0, 1):
        bench.simulate(run, f"mute_{mute}", mute_deck(run, code, mute))
        freq, (magnitude,) = bench.table(run.folder / f"mute_{mute}.txt", 1)
        gains[mute] = 20 * np.log10(magnitude)
    return measure.least_attenuation_db(freq, gains[0], gains[1], *MUTE_BAND)


def zero_tilt_code(tilts):
    """Below 0 or above the last code where the tilt keeps one sign, from the line through the two end codes.
    A tilt that keeps one sign and turns away from zero at both ends gives the code where it comes nearest
    zero, so the figure is still printed."""
    try:
        return measure.zero_code(tilts)
    except ValueError:
        return float(np.argmin(np.abs(tilts)))


def main():
    run = bench.setting()
    cal = bench.calibrate(run)
    responses = bench.code_sweep(run)
    ripple = {code: measure.ripple_db(freq, gain) for code, (freq, gain, _) in responses.items()}

    freq, gain, phase = responses[cal.code]
    delay = measure.group_delay(freq, phase)
    figures = {
        "gd_1g_ps": measure.at(freq, delay, 1e9) * 1e12,
        "gd_2g_ps": measure.at(freq, delay, 2e9) * 1e12,
        "gd_dev_pct": measure.delay_deviation_pct(freq, delay),
        "gd_dev_4g_pct": measure.delay_deviation_pct(freq, delay, high=4e9),
        "gain_1g_db": measure.at(freq, gain, 1e9),
    }
    best = measure.least_ripple_code(ripple)
    best_freq, _, best_phase = responses[best]
    figures["gd_dev_best_pct"] = measure.delay_deviation_pct(best_freq, measure.group_delay(best_freq, best_phase))
    figures |= {
        "ripple_db": ripple[cal.code],
        "ripple_untrimmed_db": ripple[bench.POWER_UP_CODE],
        "code_cal": cal.code,
        "code_best": best,
        "code_err_lsb": abs(cal.code - best),
        "cal_cycles": cal.cycles,
        "cal_done": cal.done,
        "power_mw": cal.power_mw,
    }
    figures["settle_after_done_us"], figures["delay_off_at_done_pct"] = settling_us(run, cal)
    figures["mute_atten_db"] = mute_attenuation_db(run, cal.code)
    figures |= {f"ripple_code_{code:02d}_db": value for code, value in ripple.items()}

    # trim range at the end codes
    tilt = {code: measure.tilt_db(freq, gain) for code, (freq, gain, _) in responses.items()}
    figures |= {
        "tilt_code00_db": tilt[0],
        "tilt_code31_db": tilt[31],
        "zero_tilt_code": zero_tilt_code([tilt[code] for code in sorted(tilt)]),
        "gain_1g_code00_db": measure.at(*responses[0][:2], 1e9),
        "gain_1g_code31_db": measure.at(*responses[31][:2], 1e9),
    }
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
